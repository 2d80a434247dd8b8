# ------------------------------------------------------------------------------
# test_draw_comparator.py  placement and symmetry of the drawn comparator
# ------------------------------------------------------------------------------
import pathlib
import re
from collections import Counter

import klayout.db as db
import pytest

import draw_comparator as drawing

ROOT = pathlib.Path(__file__).resolve().parent.parent
NM = 1000


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    library, fingers = drawing.draw()
    path = tmp_path_factory.mktemp("comparator") / "sar_comparator.gds"
    library.write_gds(str(path))
    layout = db.Layout()
    layout.read(str(path))
    return layout, fingers


def region(layout, layer, datatype=0):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(layout.top_cell().begin_shapes_rec(index)).merged()


def box(x1, y1, x2, y2):
    return db.Region(db.Box(round(x1 * NM), round(y1 * NM), round(x2 * NM), round(y2 * NM)))


# mask layers; the PCells' pin markers (Substrate, 40/0) are left out
MASKS = [drawing.ACTIV, drawing.GATPOLY, drawing.CONT, drawing.PSD, drawing.NWELL, *drawing.METALS,
         *drawing.VIAS, drawing.TOPVIA1, drawing.TOPMETAL1, (36, 0), (129, 0)]


def drawn_layers(layout):
    present = {(layout.get_info(index).layer, layout.get_info(index).datatype) for index in layout.layer_indexes()}
    assert set(MASKS) <= present
    return MASKS


def centroid(fingers, name):
    points = [(x, y) for device, x, y in fingers if device == name]
    return (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points), len(points))


# ------------------------------------------------------------------------------
# input pair
# ------------------------------------------------------------------------------
def test_pair_centroids_coincide(drawn):
    _, fingers = drawn
    xp, yp, count_p = centroid(fingers, "XMIP")
    xn, yn, count_n = centroid(fingers, "XMIN")
    assert count_p == count_n == 4
    assert (xp, yp) == pytest.approx((0.0, 0.0), abs=1e-6)
    assert (xn, yn) == pytest.approx((0.0, 0.0), abs=1e-6)


def test_rows_are_abba_and_baab_with_dummies(drawn):
    _, fingers = drawn
    upper = [device for device, x, y in sorted(fingers, key=lambda finger: finger[1]) if y > 0]
    lower = [device for device, x, y in sorted(fingers, key=lambda finger: finger[1]) if y < 0]
    assert upper == ["XMDP", "XMIP", "XMIN", "XMIN", "XMIP", "XMDP"]
    assert lower == ["XMDN", "XMIN", "XMIP", "XMIP", "XMIN", "XMDN"]


def test_fingers_are_the_drawn_gates(drawn):
    layout, fingers = drawn
    inner = drawing.RING_INNER
    gates = (region(layout, *drawing.GATPOLY) & region(layout, *drawing.ACTIV)) & box(-inner, -inner, inner, inner)
    centres = sorted((round(polygon.bbox().center().x / NM, 3), round(polygon.bbox().center().y / NM, 3))
                     for polygon in gates.each())
    assert centres == sorted((round(x, 3), round(y, 3)) for _, x, y in fingers)
    widths = {round(polygon.bbox().width() / NM, 3) for polygon in gates.each()}
    assert widths == {drawing.PAIR_LENGTH}


def test_pair_is_its_own_turned_image(drawn):
    """Inside the ring, every shape of DP and INP has a turned twin in DN and INN."""
    layout, _ = drawn
    inside = box(-drawing.DRAIN_REACH, -drawing.RING_TOP, drawing.DRAIN_REACH, drawing.RING_TOP)
    turn = db.ICplxTrans(1, 180, False, 0, 0)
    for layer in drawn_layers(layout):
        shapes = region(layout, *layer)
        assert ((shapes & inside) ^ (shapes.transformed(turn) & inside)).is_empty(), layer


# ------------------------------------------------------------------------------
# mirror symmetry
# ------------------------------------------------------------------------------
def allowed_asymmetry():
    """The turned cores and the ends of the input joins, the only places off the mirror."""
    pair = box(-drawing.DRAIN_REACH, -drawing.RING_INNER, drawing.DRAIN_REACH, drawing.RING_INNER)
    cores = [box(x - 1.0, -0.75, x + 1.0, 0.75) for x in (drawing.NPAIR_X, drawing.PPAIR_X)]
    left, right = drawing.INN_JOIN_X - drawing.RISER_PITCH, drawing.INP_JOIN_X + drawing.RISER_PITCH
    low, high = drawing.NEAR_LINE - 0.45, drawing.FAR_LINE + drawing.PAD_LINE
    allowed = pair + box(left, low, right, high) + box(left, -high, right, -low)
    for core in cores:
        allowed += core
    return allowed.merged()


def test_sides_mirror_each_other(drawn):
    layout, _ = drawn
    mirror = db.ICplxTrans(1, 0, True, 0, 0)
    allowed = allowed_asymmetry()
    for layer in drawn_layers(layout):
        shapes = region(layout, *layer)
        outside = (shapes ^ shapes.transformed(mirror)) - allowed
        assert outside.is_empty(), (layer, [str(polygon.bbox()) for polygon in outside.each()][:3])


def test_allowed_regions_are_small(drawn):
    layout, _ = drawn
    cell = layout.top_cell().bbox()
    assert allowed_asymmetry().area() < 0.2 * cell.area()


def test_mims_are_mirror_images(drawn):
    layout, _ = drawn
    mims = sorted(((polygon.bbox().left, polygon.bbox().bottom, polygon.bbox().right, polygon.bbox().top)
                   for polygon in region(layout, 36, 0).each()), key=lambda item: item[1])
    assert len(mims) == 2
    low, high = mims
    assert (low[0], low[2]) == (high[0], high[2])
    assert (low[1], low[3]) == (-high[3], -high[1])
    side = round(drawing.MIM_SIDE * NM)
    assert (high[2] - high[0], high[3] - high[1]) == (side, side)


# ------------------------------------------------------------------------------
# ports
# ------------------------------------------------------------------------------
def ports_of_schematic():
    netlist = (ROOT / "spice" / "sar_comparator.spice").read_text()
    return re.search(r"^\.subckt sar_comparator (.*)$", netlist, re.M).group(1).split()


def labels(layout):
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in layout.top_cell().shapes(index).each():
            if shape.is_text():
                found.append((shape.text_string, info.layer, info.datatype, shape.text_pos))
    return found


def test_every_port_labelled_on_metal(drawn):
    layout, _ = drawn
    found = labels(layout)
    assert Counter(text for text, _, _, _ in found) == Counter(ports_of_schematic())
    metals = {layer for layer, _ in drawing.METALS} | {drawing.TOPMETAL1[0]}
    for text, layer, datatype, position in found:
        assert layer in metals and datatype == drawing.TEXT_PURPOSE, text
        pins = region(layout, layer, drawing.PIN_PURPOSE)
        metal = region(layout, layer, 0)
        point = db.Region(db.Box(position.x - 1, position.y - 1, position.x + 1, position.y + 1))
        assert not (pins & point).is_empty() and not (metal & point).is_empty(), text


def test_input_ports_face_the_dac_as_mirror_images(drawn):
    layout, _ = drawn
    positions = {text: position for text, _, _, position in labels(layout)}
    inp, inn = positions["INP"], positions["INN"]
    assert inp.x == inn.x == min(position.x for position in positions.values())
    assert inp.y == -inn.y > 0
    assert positions["OUTP"].y == -positions["OUTN"].y > 0
    assert positions["CCLK"].y == 0


def test_rails_span_the_cell(drawn):
    layout, _ = drawn
    cell = layout.top_cell().bbox()
    positions = {text: position for text, _, _, position in labels(layout)}
    rails = region(layout, *drawing.METAL4)
    for name in ("VDDA", "VSS"):
        rail = [polygon.bbox() for polygon in rails.each() if polygon.bbox().contains(positions[name])]
        assert rail and rail[0].bottom == cell.bottom and rail[0].top == cell.top, name


# ------------------------------------------------------------------------------
# size
# ------------------------------------------------------------------------------
def test_compact(drawn):
    layout, _ = drawn
    cell = layout.top_cell().dbbox()
    assert cell.width() < 25 and cell.height() < 15
