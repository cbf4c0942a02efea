# ---------------------------------------------------------------------------
# test_picture.py  PNG of a built layout
# ---------------------------------------------------------------------------

import klayout.db as kdb
import pytest

from angtrim.picture import PictureError, draw, main


def small_gds(path, boxes=((0, 0, 2000, 1000),)):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    layer = layout.layer(68, 20)
    for box in boxes:
        top.shapes(layer).insert(kdb.Box(*box))
    layout.write(str(path))
    return path


def test_picture_keeps_the_aspect_of_the_cell(tmp_path):
    gds = small_gds(tmp_path / "case.gds")
    png = tmp_path / "case.png"
    assert draw(gds, png, 400) == (400, 200)
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_a_missing_or_garbled_gds_fails(tmp_path, capsys):
    with pytest.raises(PictureError, match="GDS not found"):
        draw(tmp_path / "none.gds", tmp_path / "none.png")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream")
    assert main([str(garbled), "--out", str(tmp_path / "g.png")]) == 1
    assert "cannot be read" in capsys.readouterr().err


def test_an_empty_cell_fails(tmp_path):
    gds = small_gds(tmp_path / "empty.gds", boxes=())
    with pytest.raises(PictureError, match="the top cell is empty"):
        draw(gds, tmp_path / "empty.png")
