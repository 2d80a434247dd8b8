# ------------------------------------------------------------------------------
# test_plot_layout.py  block pictures from a GDS
# ------------------------------------------------------------------------------
import struct

import gdstk
import pytest

import plot_layout


def gds_with(tmp_path, boxes, cells=1):
    library = gdstk.Library()
    for index in range(cells):
        cell = library.new_cell(f"block{index}")
        for (x1, y1, x2, y2) in boxes:
            cell.add(gdstk.rectangle((x1, y1), (x2, y2), layer=8))
    path = tmp_path / "block.gds"
    library.write_gds(str(path))
    return path


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def test_size_and_picture(tmp_path):
    gds = gds_with(tmp_path, [(0, 0, 40, 10), (0, 0, 2, 20)])
    png = tmp_path / "block.png"
    assert plot_layout.render(gds, png, 400) == (pytest.approx(40.0), pytest.approx(20.0))
    assert png_size(png) == (400, 200)


def test_main_prints_the_size(tmp_path, capsys):
    gds = gds_with(tmp_path, [(0, 0, 12.5, 30)])
    assert plot_layout.main([str(gds), str(tmp_path / "b.png"), "--width", "100"]) == 0
    assert capsys.readouterr().out.strip() == "block: 12.50 x 30.00 um"


def test_missing_gds_fails(tmp_path):
    assert plot_layout.main([str(tmp_path / "none.gds"), str(tmp_path / "b.png")]) == 1


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"no stream data here\n" * 20)
    assert plot_layout.main([str(path), str(tmp_path / "b.png")]) == 1


def test_two_top_cells_fail(tmp_path):
    gds = gds_with(tmp_path, [(0, 0, 1, 1)], cells=2)
    with pytest.raises(plot_layout.PlotError, match="one top cell"):
        plot_layout.render(gds, tmp_path / "b.png", 100)
