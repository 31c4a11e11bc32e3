import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "rules"))
import areas  # noqa: E402


def gds(path, boxes):
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for box in boxes:
        top.shapes(layout.layer(31, 0)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


# Two shapes, 0..10 x 0..5 and 20..30 x 15..20, span 30 x 20 um.
def test_area_of_the_top_cell_by_hand(tmp_path):
    width, height, area = areas.cell_area(gds(tmp_path / "two.gds", [(0, 0, 10, 5), (20, 15, 30, 20)]))
    assert (width, height, area) == (pytest.approx(30), pytest.approx(20), pytest.approx(600))


def test_missing_layout_fails(tmp_path):
    assert areas.main(["--gds", str(tmp_path), "--out", str(tmp_path / "out.tsv"), "none"]) == 2
    assert not (tmp_path / "out.tsv").exists()


def test_garbled_layout_fails(tmp_path):
    (tmp_path / "bad.gds").write_bytes(b"not a layout")
    with pytest.raises(areas.AreaError, match="does not read as GDS"):
        areas.cell_area(tmp_path / "bad.gds")


def test_table_first_line_names_its_generator(tmp_path):
    gds(tmp_path / "cell.gds", [(0, 0, 4, 5)])
    assert areas.main(["--gds", str(tmp_path), "--out", str(tmp_path / "areas.tsv"), "cell"]) == 0
    lines = (tmp_path / "areas.tsv").read_text().splitlines()
    assert lines[0] == "# written by rules/areas.py cell" and lines[2] == "cell\t4\t5\t20"
