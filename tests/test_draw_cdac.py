# ------------------------------------------------------------------------------
# test_draw_cdac.py  placement of the DAC unit array
# ------------------------------------------------------------------------------
import math
import pathlib
import re
from collections import Counter

import numpy as np
import pytest

import draw_cdac
import gen_cdac

ROOT = pathlib.Path(__file__).resolve().parent.parent
SMALL = {"C0", "C1", "C2", "C3", "C4", "C5", "C6", "MG"}


def centroids(centres, side):
    sums = {}
    for name, x, y in centres[side]:
        total = sums.setdefault(name, [0.0, 0.0, 0])
        total[0] += x
        total[1] += y
        total[2] += 1
    return {name: (sx / n, sy / n, n) for name, (sx, sy, n) in sums.items()}


@pytest.mark.parametrize("gain_units", [6, 15, 20, 25])
def test_unit_counts_follow_the_netlist_table(gain_units):
    expected = {name: units for name, _, units in gen_cdac.group_table(gain_units)}
    centres = draw_cdac.unit_centres(gain_units)
    for side in "PN":
        assert Counter(name for name, _, _ in centres[side]) == expected


@pytest.mark.parametrize("gain_units", [6, 15, 25])
def test_centroids_at_the_half_centre(gain_units):
    centres = draw_cdac.unit_centres(gain_units)
    for side in "PN":
        cx, cy = draw_cdac.half_centre(side)
        for name, (x, y, n) in centroids(centres, side).items():
            offset = math.hypot(x - cx, y - cy)
            if n % 2 == 0:
                assert offset < 1e-6, (side, name, offset)
            elif n == 1:
                assert offset <= draw_cdac.PITCH_Y / 2 + 1e-6, (side, name, offset)
            else:
                assert offset <= draw_cdac.PITCH_X / n * 1.5, (side, name, offset)


def test_single_units_beside_the_centre():
    centres = draw_cdac.unit_centres()
    cx, cy = draw_cdac.half_centre("P")
    found = centroids(centres, "P")
    for name in ("C1", "C0"):
        x, y, _ = found[name]
        assert x == pytest.approx(cx)
        assert abs(y - cy) == pytest.approx(draw_cdac.PITCH_Y / 2)


def test_small_groups_inside_the_large_ones():
    centres = draw_cdac.unit_centres()
    cx, cy = draw_cdac.half_centre("P")
    small = [math.hypot(x - cx, y - cy) for name, x, y in centres["P"] if name in SMALL]
    large = [math.hypot(x - cx, y - cy) for name, x, y in centres["P"] if name not in SMALL]
    assert max(small) < np.median(large)
    assert max(large) > 3 * max(small)


def test_small_tracks_under_the_plates():
    groups = draw_cdac.placement()
    units = {name: count for name, _, count in gen_cdac.group_table()}
    slots = draw_cdac.row_slots(groups, units, {"C0"})
    assert len(slots) == len({(row, name) for (_, row), name in groups.items()})
    for (row, name), (y, _) in slots.items():
        if name in SMALL - {"C0"}:
            assert y - draw_cdac.TRACK_WIDTH / 2 >= draw_cdac.PLATE_BODY, (row, name, y)


def test_halves_mirror_each_other():
    centres = draw_cdac.unit_centres(15)
    side_p = sorted((name, round(x, 4), round(y, 4)) for name, x, y in centres["P"])
    side_n = sorted((name, round(x, 4), round(-y, 4)) for name, x, y in centres["N"])
    assert side_p == side_n
    assert draw_cdac.half_centre("N")[1] == pytest.approx(-draw_cdac.half_centre("P")[1])


def test_no_two_mims_overlap():
    library = draw_cdac.draw()
    cell = library.top_level()[0]
    boxes = np.array([np.concatenate(polygon.bounding_box()) for polygon in cell.polygons
                      if (polygon.layer, polygon.datatype) == draw_cdac.MIM])
    assert len(boxes) > 2 * 512
    order = np.lexsort((boxes[:, 0], boxes[:, 1]))
    boxes = boxes[order]
    for index, (x1, y1, x2, y2) in enumerate(boxes):
        others = boxes[index + 1:]
        near = others[others[:, 1] < y2 + 0.6]
        apart = ((near[:, 0] >= x2 + 0.6) | (near[:, 2] <= x1 - 0.6)
                 | (near[:, 1] >= y2 + 0.6))
        assert apart.all(), (x1, y1)


def test_every_port_labelled():
    library = draw_cdac.draw(15)
    cell = library.top_level()[0]
    labels = {label.text for label in cell.labels}
    header = re.search(r"^\.subckt sar_cdac (.*)$", gen_cdac.netlist(15), re.M).group(1)
    assert labels == set(header.split())


def test_bench_gain_units_match_the_netlist():
    deck = (ROOT / "bench" / "cdac.spice").read_text()
    assert int(re.search(r"^let gain = (\d+)$", deck, re.M).group(1)) == gen_cdac.GAIN_UNITS


@pytest.mark.parametrize("gain_units", [-1, 128, 200])
def test_wrong_gain_units_refused(gain_units):
    with pytest.raises(ValueError):
        draw_cdac.placement(gain_units)


def test_wrong_gain_units_refused_on_the_command_line(tmp_path):
    output = tmp_path / "sar_cdac.gds"
    with pytest.raises(ValueError):
        draw_cdac.main(["--gain-units", "130", "--output", str(output)])
    assert not output.exists()
