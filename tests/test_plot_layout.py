import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import plot_layout  # noqa: E402


def write_box(path, width_um, height_um, tops=1):
    layout = db.Layout()
    layout.dbu = 0.001
    metal = layout.layer(68, 20)
    for index in range(tops):
        cell = layout.create_cell(f"leaf{index}")
        cell.shapes(metal).insert(db.DBox(0, 0, width_um, height_um))
    layout.write(str(path))


def test_size_and_picture_of_a_known_box(tmp_path):
    gds = tmp_path / "leaf.gds"
    write_box(gds, 40.0, 10.0)
    name, width, height = plot_layout.picture(gds, tmp_path / "leaf.png", width=200)
    assert (name, width, height) == ("leaf0", pytest.approx(40.0), pytest.approx(10.0))
    assert (tmp_path / "leaf.png").stat().st_size > 0


def test_missing_file_fails(tmp_path):
    assert plot_layout.main([str(tmp_path / "none.gds"), "--out", str(tmp_path)]) == 1


def test_two_top_cells_fail(tmp_path):
    gds = tmp_path / "two.gds"
    write_box(gds, 5.0, 5.0, tops=2)
    assert plot_layout.main([str(gds), "--out", str(tmp_path)]) == 1
