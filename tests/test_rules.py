import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "rules.py"


def write(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("sample")
    for (layer, datatype), box in shapes:
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


def n_active(left, bottom):
    return [((1, 0), (left, bottom, left + 2, bottom + 1))]


def tie(left, bottom):
    return [((1, 0), (left, bottom, left + 1, bottom + 1)), ((14, 0), (left - 0.03, bottom - 0.03, left + 1.03, bottom + 1.03))]


def metal(number, left, bottom, right, top):
    return [(number, (left, bottom, right, top))]


CLEAN = (n_active(0, 0) + tie(15, 0)
         + metal((8, 0), 0, 5, 0.5, 8) + metal((8, 0), 0.72, 5, 1.0, 8)
         + metal((10, 0), 0, 10, 0.5, 13) + metal((10, 0), 0.74, 10, 1.0, 13))


def test_clean_layout_passes(tmp_path):
    result = run(write(tmp_path / "clean.gds", CLEAN))
    assert result.returncode == 0, result.stdout
    assert "rules hold" in result.stdout


def test_n_active_in_a_well_needs_no_substrate_tie(tmp_path):
    shapes = n_active(0, 0) + [((31, 0), (-1, -1, 3, 2))]
    assert run(write(tmp_path / "well.gds", shapes)).returncode == 0


@pytest.mark.parametrize("name, shapes, rule", [
    ("far_tie", n_active(0, 0) + tie(25, 0), "LU.b"),
    ("no_tie", n_active(0, 0), "LU.b"),
    ("metal1", metal((8, 0), 0, 0, 0.5, 3) + metal((8, 0), 0.7, 0, 1.0, 3), "Metal1 at"),
    ("metal2", metal((10, 0), 0, 0, 0.5, 3) + metal((10, 0), 0.72, 0, 1.0, 3), "Metal2 at"),
    ("metal1_wide", metal((8, 0), 0, 0, 12, 12) + metal((8, 0), 12.5, 0, 13, 12), "Metal1 at"),
    ("metal4_wide", metal((50, 0), 0, 0, 12, 12) + metal((50, 0), 12.5, 0, 13, 12), "Metal4 at"),
    ("topmetal2", metal((134, 0), 0, 0, 6, 60) + metal((134, 0), 10, 0, 16, 60), "TopMetal2 at"),
])
def test_violation_fails(tmp_path, name, shapes, rule):
    result = run(write(tmp_path / f"{name}.gds", shapes))
    assert result.returncode == 1, result.stdout
    assert rule in result.stdout


def test_short_run_beside_a_wide_line_passes(tmp_path):
    shapes = metal((8, 0), 0, 0, 0.5, 3) + metal((8, 0), 0.7, 0, 1.0, 0.9)
    assert run(write(tmp_path / "short.gds", shapes)).returncode == 0


@pytest.mark.parametrize("content", [None, b"not a layout"])
def test_unreadable_layout_fails(tmp_path, content):
    path = tmp_path / "broken.gds"
    if content is not None:
        path.write_bytes(content)
    result = run(path)
    assert result.returncode == 2
    assert "cannot read" in result.stderr
