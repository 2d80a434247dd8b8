# ------------------------------------------------------------------------------
# test_draw_sampler.py  placement of the drawn sampler
# ------------------------------------------------------------------------------
import pathlib
import re

import klayout.db as db
import pytest

import draw_sampler

ROOT = pathlib.Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def drawn():
    layout, top = draw_sampler.draw()
    return layout, top


@pytest.fixture(scope="module")
def side():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("side")
    devices, reach = draw_sampler.draw_side(draw_sampler.Canvas(layout, cell))
    return layout, cell, devices, reach


def region(drawn, layer):
    layout, top = drawn
    return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()


def boxes(drawn, layer):
    layout, top = drawn
    return sorted((round(b.left, 3), round(b.bottom, 3), round(b.right, 3), round(b.top, 3))
                  for b in (polygon.bbox().to_dtype(layout.dbu) for polygon in region(drawn, layer).each()))


def mirrored(box):
    x1, y1, x2, y2 = box
    return (x1, round(-y2, 3), x2, round(-y1, 3))


@pytest.mark.parametrize("layer", [draw_sampler.ACTIV, draw_sampler.GATPOLY, draw_sampler.MIM,
                                   draw_sampler.NWELL])
def test_sides_mirror_each_other(drawn, layer):
    found = boxes(drawn, layer)
    upper = sorted(box for box in found if box[1] > 0)
    lower = sorted(mirrored(box) for box in found if box[3] < 0)
    assert upper == lower
    assert len(upper) > 0


def test_shared_clock_devices_on_the_axis(side):
    _, _, devices, reach = side
    layout = db.Layout()
    cell = layout.create_cell("axis")
    axis = draw_sampler.draw_axis(draw_sampler.Canvas(layout, cell), reach)
    for name in ("XINVN", "XINVP", "XICN", "XICP"):
        activ = axis[name].activ
        assert activ.bottom == pytest.approx(-activ.top), name


def test_boost_capacitor_beside_its_switch(drawn, side):
    _, _, devices, _ = side
    switch = devices["XMS"].activ.moved(db.DVector(0, draw_sampler.ROW_Y))
    boost = [box for box in boxes(drawn, draw_sampler.MIM)
             if box[2] - box[0] == pytest.approx(draw_sampler.BOOST_SIDE)]
    assert len(boost) == 2
    upper = [box for box in boost if box[1] > 0][0]
    assert upper[0] < switch.left and switch.right < upper[2]
    assert 0 < upper[1] - switch.top < draw_sampler.BOOST_SIDE / 2


def test_gate_devices_next_to_the_switch(side):
    _, _, devices, _ = side
    right = devices["XMS"].activ.right
    for name in ("XMCP", "XMT", "XMZF", "XMB", "XMGP"):
        assert devices[name].activ.left - right < 7.0, name


def test_cross_dummy_shares_the_switch_source(side):
    _, _, devices, _ = side
    dummy, switch = devices["XD"], devices["XMS"]
    assert dummy.col(2) == pytest.approx(switch.col(0))
    assert dummy.activ.height() == pytest.approx(switch.activ.height())


def test_wells_of_cbt_apart_from_vdda(drawn):
    wells = list(region(drawn, draw_sampler.NWELL).each())
    assert len(wells) == 3
    for index, well in enumerate(wells):
        for other in wells[index + 1:]:
            apart = db.Region(well).separation_check(db.Region(other), 1800)
            assert apart.is_empty()


def test_ports_labelled_top_plates_facing_the_dac(drawn):
    layout, top = drawn
    labels = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                assert info.datatype == draw_sampler.TEXT_PURPOSE
                labels[shape.text_string] = shape.text_dpos
    header = re.search(r"^\.subckt sar_sampler (.*)$",
                       (ROOT / "spice" / "sar_sampler.spice").read_text(), re.M).group(1)
    assert set(labels) == set(header.split())
    devices = region(drawn, draw_sampler.ACTIV).bbox().to_dtype(layout.dbu)
    for name in ("TOPP", "TOPN"):
        assert labels[name].x < devices.left + 3.0
    for name in ("VINP", "VINN"):
        assert labels[name].x > devices.right
    assert labels["TOPP"].y > 0 > labels["TOPN"].y


def metal_nets(drawn):
    layout, top = drawn
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    order = [draw_sampler.METAL1, draw_sampler.VIA1, draw_sampler.METAL2, draw_sampler.VIA2,
             draw_sampler.METAL3, draw_sampler.VIA3, draw_sampler.METAL4, draw_sampler.VIA4,
             draw_sampler.METAL5]
    layers = [l2n.make_layer(layout.layer(*layer)) for layer in order]
    for layer in layers:
        l2n.connect(layer)
    for lower, upper in zip(layers, layers[1:]):
        l2n.connect(lower, upper)
    l2n.extract_netlist()
    return l2n, dict(zip(order, layers))


def test_top_plates_apart_or_shielded(drawn):
    l2n, layers = metal_nets(drawn)
    metals = draw_sampler.METALS
    m1, m4 = layers[draw_sampler.METAL1], layers[draw_sampler.METAL4]
    topp = l2n.probe_net(m4, db.DPoint(draw_sampler.X_STRAP_OWN, draw_sampler.ROW_Y - 1.0))
    topn = l2n.probe_net(m4, db.DPoint(draw_sampler.X_STRAP_OWN, -draw_sampler.ROW_Y + 1.0))
    vss = l2n.probe_net(m1, db.DPoint(draw_sampler.X_RING + 0.15, 0))
    assert len({topp.cluster_id, topn.cluster_id, vss.cluster_id}) == 3

    def shapes(net, metal):
        return l2n.shapes_of_net(net, layers[metal], True)

    # same metal: 0.5 um apart; where they cross, a VSS plate in between
    for index, lower in enumerate(metals):
        assert shapes(topp, lower).separation_check(shapes(topn, lower), 500).is_empty()
        for upper in metals[index + 1:]:
            for first, second in ((topp, topn), (topn, topp)):
                crossing = shapes(first, lower) & shapes(second, upper)
                if crossing.is_empty():
                    continue
                between = metals[index + 1:metals.index(upper)]
                covered = [crossing.sized(300) - shapes(vss, metal) for metal in between]
                assert any(rest.is_empty() for rest in covered), (lower, upper)


def test_long_xmb_drawn_with_contacts():
    layout = db.Layout()
    cell = layout.create_cell("nmos", "SG13_dev", {"w": "0.15u", "l": "4u", "ng": "1"})
    contacts = list(cell.shapes(layout.layer(*draw_sampler.CONT)).each())
    assert len(contacts) == 2


def test_main_writes_one_top_cell(tmp_path):
    output = tmp_path / "sar_sampler.gds"
    assert draw_sampler.main(["--output", str(output)]) == 0
    layout = db.Layout()
    layout.read(str(output))
    assert [cell.name for cell in layout.top_cells()] == ["sar_sampler"]
