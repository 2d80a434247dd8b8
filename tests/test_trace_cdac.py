# ------------------------------------------------------------------------------
# test_trace_cdac.py  group centroids traced from the DAC layout
# ------------------------------------------------------------------------------
import pathlib

import pytest

import draw_cdac
import trace_cdac

SWAPPED = ((16, 1), (17, 1))
SCHEMATIC = pathlib.Path(__file__).resolve().parent.parent / "spice/sar_cdac.spice"


def build(path, monkeypatch=None, swap=None):
    if swap:
        placement = draw_cdac.placement

        def swapped(gain_units=draw_cdac.gen_cdac.GAIN_UNITS):
            groups = placement(gain_units)
            first, second = swap
            groups[first], groups[second] = groups[second], groups[first]
            return groups

        monkeypatch.setattr(draw_cdac, "placement", swapped)
    draw_cdac.draw().write_gds(str(path))
    return path


def test_drawn_array_is_centred(tmp_path):
    offsets = trace_cdac.centroid_offsets(trace_cdac.unit_nets(build(tmp_path / "a.gds")))
    # MB (121 units), MG (7) and C1 (1) are odd and left out
    assert set(offsets) == {f"B{side}{group}" for side in "PN"
                            for group in ("9", "7", "6", "5", "4", "3", "2", "1")}
    assert max(offsets.values()) < 1e-6


def test_swapped_stacks_move_both_groups(tmp_path, monkeypatch):
    groups = draw_cdac.placement()
    assert (groups[SWAPPED[0]], groups[SWAPPED[1]]) == ("MB", "MA")
    path = build(tmp_path / "b.gds", monkeypatch, SWAPPED)
    offsets = trace_cdac.centroid_offsets(trace_cdac.unit_nets(path))
    for side in "PN":
        assert f"B{side}8" not in offsets
        assert offsets[f"B{side}9"] == pytest.approx(draw_cdac.PITCH_X / 128, abs=1e-6)
        assert offsets[f"B{side}7"] < 1e-6
    assert trace_cdac.main([str(path), "--netlist", str(SCHEMATIC)]) == 0


def test_printed_figure_is_the_worst_group(tmp_path, monkeypatch, capsys):
    path = build(tmp_path / "c.gds", monkeypatch, SWAPPED)
    assert trace_cdac.main([str(path), "--netlist", str(SCHEMATIC)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == f"centroid_nm = {draw_cdac.PITCH_X / 128 * 1e3:.4f}"


@pytest.mark.parametrize("first, second", [(0.3, 0.1), (0.1, 0.3)])
def test_worst_in_either_order(first, second):
    offsets = {"BP9": first, "BN9": second, "BP1": 0.0}
    assert trace_cdac.worst(offsets) == (("BP9", 0.3) if first > second else ("BN9", 0.3))


def test_odd_groups_and_dummies_are_left_out():
    units = [(-1.0, 1.0, 1.0, 1.0, "BP0"), (3.0, 1.0, 1.0, 1.0, "dummy"),
             (0.0, 1.0, 1.0, 1.0, "BP1"), (2.0, 1.0, 1.0, 1.0, "BP1"),
             (0.0, -2.0, 1.0, 1.0, "BN1"), (1.0, -2.0, 1.0, 1.0, "BN1")]
    offsets = trace_cdac.centroid_offsets(units)
    assert set(offsets) == {"BP1", "BN1"}
    assert offsets["BP1"] == pytest.approx(0.0)
    assert offsets["BN1"] == pytest.approx(0.0)


def test_schematic_counts_match_the_drawing(tmp_path):
    units = trace_cdac.unit_nets(build(tmp_path / "d.gds"))
    netlist = trace_cdac.netlist_units(SCHEMATIC)
    assert netlist["BP9"] == 128 and netlist["BNG"] == 7 and netlist["BP0"] == 1
    trace_cdac.check_against_netlist(units, netlist)


def test_unit_on_another_port_fails(tmp_path):
    units = trace_cdac.unit_nets(build(tmp_path / "e.gds"))
    netlist = trace_cdac.netlist_units(SCHEMATIC)
    netlist["BP7"] -= 1
    netlist["BP6"] += 1
    with pytest.raises(trace_cdac.TraceError, match="BP6 .64 against 65.*BP7 .128 against 127"):
        trace_cdac.check_against_netlist(units, netlist)


def test_missing_netlist_fails(tmp_path, monkeypatch):
    path = build(tmp_path / "f.gds")
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert trace_cdac.main([str(path)]) == 1
    assert trace_cdac.main([str(path), "--netlist", str(tmp_path / "none.spice")]) == 1
    (tmp_path / "empty.spice").write_text("* no units\n")
    assert trace_cdac.main([str(path), "--netlist", str(tmp_path / "empty.spice")]) == 1


def test_missing_gds_fails(tmp_path):
    with pytest.raises(trace_cdac.TraceError):
        trace_cdac.unit_nets(tmp_path / "none.gds")
    assert trace_cdac.main([str(tmp_path / "none.gds"), "--netlist", str(SCHEMATIC)]) == 1


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is no stream file\n" * 40)
    assert trace_cdac.main([str(path), "--netlist", str(SCHEMATIC)]) == 1


def test_gds_without_trunks_fails(tmp_path):
    library = draw_cdac.gdstk.Library()
    cell = library.new_cell("sar_cdac")
    cell.add(draw_cdac.gdstk.rectangle((0, 5), (2, 7), layer=draw_cdac.MIM[0]))
    library.write_gds(str(tmp_path / "bare.gds"))
    with pytest.raises(trace_cdac.TraceError, match="trunk"):
        trace_cdac.unit_nets(tmp_path / "bare.gds")
