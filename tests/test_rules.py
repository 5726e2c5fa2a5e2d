import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "rules.py"
spec = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)

ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK = (1, 0), (14, 0), (7, 21), (31, 0), (46, 21)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
         "TopMetal2": (134, 0)}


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


def measure(capsys, path):
    status = rules.main([str(path)])
    output = capsys.readouterr()
    figures = {}
    for line in output.out.splitlines():
        found = re.match(r"(\S+)\s+(?:worst|smallest space) ([0-9.]+) um", line)
        if found:
            figures[found.group(1)] = float(found.group(2))
    return status, figures, output.out, output.err


def line(text, rule):
    return next(row for row in text.splitlines() if row.startswith(rule + " "))


# LU.b shapes

def n_active(left, bottom, width=2.0, height=1.0):
    return [(ACTIV, (left, bottom, left + width, bottom + height))]


def tie(left, bottom, width=1.0, height=1.0):
    return [(ACTIV, (left, bottom, left + width, bottom + height)),
            (PSD, (left - 0.03, bottom - 0.03, left + width + 0.03, bottom + height + 0.03))]


@pytest.mark.parametrize("distance, status", [(19.0, 0), (20.0, 0), (21.0, 1)])
def test_tie_beside_n_active(tmp_path, capsys, distance, status):
    # the far side of the N+ area is at x = 0, so the tie's near edge sits at the distance
    result, figures, text, _ = measure(capsys, write(tmp_path / "tie.gds", n_active(0, 0) + tie(distance, 0)))
    assert result == status, text
    assert figures["LU.b"] == pytest.approx(distance, abs=0.001)


@pytest.mark.parametrize("distance, status", [(19.0, 0), (19.99, 0), (21.0, 1)])
def test_tie_on_a_diagonal_is_measured_as_a_straight_line(tmp_path, capsys, distance, status):
    # the N+ corner at the origin faces the tie's lower left corner along a 3-4-5 diagonal.
    # at 21 um neither offset exceeds 16.8 um, so a box reach would pass it.
    shapes = n_active(0, 0) + tie(0.6 * distance, 0.8 * distance)
    result, figures, text, _ = measure(capsys, write(tmp_path / "diagonal.gds", shapes))
    assert result == status, text
    assert figures["LU.b"] == pytest.approx(distance, abs=0.001)


@pytest.mark.parametrize("length, worst, status", [(38.0, 20.0, 0), (38.02, 20.01, 1), (31.0, 16.5, 0)])
def test_worst_point_midway_between_two_ties(tmp_path, capsys, length, worst, status):
    shapes = n_active(0, 0, width=length) + tie(-2, 0) + tie(length + 1, 0)
    result, figures, text, _ = measure(capsys, write(tmp_path / "strip.gds", shapes))
    assert result == status, text
    assert figures["LU.b"] == pytest.approx(worst, abs=0.001)


def test_every_far_n_active_area_is_listed(tmp_path, capsys):
    shapes = n_active(0, 0) + n_active(0, 40) + tie(22, 20)
    result, figures, text, _ = measure(capsys, write(tmp_path / "two.gds", shapes))
    assert result == 1
    assert figures["LU.b"] == pytest.approx((22 ** 2 + 20 ** 2) ** 0.5, abs=0.001)
    assert text.count(" um at (") == 2
    assert "2 violations" in text


@pytest.mark.parametrize("name, shapes", [
    ("n_well", n_active(0, 0) + [(NWELL, (-1, -1, 3, 2))]),
    ("p_well_block", n_active(0, 0) + [(PWELL_BLOCK, (-1, -1, 3, 2))]),
    ("npn", n_active(0, 0) + [(NSD_BLOCK, (-0.1, -0.1, 2.1, 1.1))]),
])
def test_n_active_that_needs_no_substrate_tie(tmp_path, capsys, name, shapes):
    result, _, text, _ = measure(capsys, write(tmp_path / f"{name}.gds", shapes))
    assert result == 0, text
    assert "nothing to measure" in line(text, "LU.b")


@pytest.mark.parametrize("name, shapes", [
    ("no_tie", n_active(0, 0)),
    ("tie_in_n_well", n_active(0, 0) + tie(5, 0) + [(NWELL, (4, -1, 7, 2))]),
    ("tie_in_p_well_block", n_active(0, 0) + tie(5, 0) + [(PWELL_BLOCK, (4, -1, 7, 2))]),
    ("p_select_alone", n_active(0, 0) + [(PSD, (5, 0, 6, 1))]),
])
def test_only_p_active_in_the_substrate_ties(tmp_path, capsys, name, shapes):
    result, _, text, _ = measure(capsys, write(tmp_path / f"{name}.gds", shapes))
    assert result == 1, text
    assert "no substrate tie" in line(text, "LU.b")


def test_n_active_under_part_of_a_tie_is_measured(tmp_path, capsys):
    # one active area, p+ on its right half, so the left half is N+ abutting its own tie
    shapes = [(ACTIV, (0, 0, 30, 1)), (PSD, (25, -0.5, 31, 1.5))]
    result, figures, text, _ = measure(capsys, write(tmp_path / "butted.gds", shapes))
    assert result == 1, text
    assert figures["LU.b"] == pytest.approx(25.0, abs=0.001)


# spacing beside wide lines

SPACING_ROWS = [(rule, name, width, run, space) for rule, name, _, width, run, space in rules.WIDE_SPACING]


def pair(name, space, wide_width, narrow_width, wide_on_left, run):
    number = METAL[name]
    length = max(3.0, 1.2 * run)
    if wide_on_left:
        return [(number, (0, 0, wide_width, length)),
                (number, (wide_width + space, 0, wide_width + space + narrow_width, length))]
    return [(number, (0, 0, narrow_width, length)),
            (number, (narrow_width + space, 0, narrow_width + space + wide_width, length))]


# row width to the wide line and its neighbour
WIDTHS = {0.3: (0.5, 0.2), 0.39: (0.5, 0.2), 10.0: (12.0, 1.0), 5.0: (7.0, 2.0)}


@pytest.mark.parametrize("wide_on_left", [True, False], ids=["wide_left", "wide_right"])
@pytest.mark.parametrize("offset, status", [(-0.01, 1), (0.0, 0), (0.01, 0)], ids=["inside", "at", "outside"])
@pytest.mark.parametrize("rule, name, width, run, space", SPACING_ROWS, ids=[row[0] for row in SPACING_ROWS])
def test_space_beside_a_wide_line(tmp_path, capsys, rule, name, width, run, space, offset, status, wide_on_left):
    wide_width, narrow_width = WIDTHS[width]
    measured = round(space + offset, 3)
    shapes = pair(name, measured, wide_width, narrow_width, wide_on_left, run)
    result, figures, text, _ = measure(capsys, write(tmp_path / "pair.gds", shapes))
    assert result == status, text
    assert figures[rule] == pytest.approx(measured, abs=1e-6)
    assert ("  " + f"{measured:.3f} um at" in text) == bool(status)


@pytest.mark.parametrize("rule, name, width, space", [
    ("M1.e", "Metal1", 0.3, 0.2), ("M2.e", "Metal2", 0.39, 0.2), ("M4.f", "Metal4", 10.0, 0.5),
    ("TM2.bR", "TopMetal2", 5.0, 4.0),
])
@pytest.mark.parametrize("extra, status", [(0.0, 0), (0.01, 1)], ids=["at_width", "wider"])
def test_only_lines_wider_than_the_row_width_count(tmp_path, capsys, rule, name, width, space, extra, status):
    shapes = pair(name, space, width + extra, WIDTHS[width][1], True, 60.0 if rule == "TM2.bR" else 12.0)
    result, figures, text, _ = measure(capsys, write(tmp_path / "width.gds", shapes))
    assert result == status, text
    if status:
        assert figures[rule] == pytest.approx(space, abs=1e-6)
    else:
        assert f"no {name} wider than {width:g} um" in line(text, rule)


@pytest.mark.parametrize("rule, name, width, run, space", [
    ("M1.e", "Metal1", 0.3, 1.0, 0.2), ("M3.e", "Metal3", 0.39, 1.0, 0.2), ("M3.f", "Metal3", 10.0, 10.0, 0.5),
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 4.0),
])
@pytest.mark.parametrize("offset, status", [(-0.01, 0), (0.0, 0), (0.01, 1)], ids=["below", "at", "above"])
def test_run_beside_a_wide_line(tmp_path, capsys, rule, name, width, run, space, offset, status):
    wide_width, narrow_width = WIDTHS[width]
    number = METAL[name]
    length = round(run + offset, 3)
    shapes = [(number, (0, 0, wide_width, run + 5)),
              (number, (wide_width + space, 2, wide_width + space + narrow_width, 2 + length))]
    result, figures, text, _ = measure(capsys, write(tmp_path / "run.gds", shapes))
    assert result == status, text
    if status:
        assert figures[rule] == pytest.approx(space, abs=1e-6)
    else:
        assert "nothing to measure" in line(text, rule)


def test_gap_between_two_wide_lines_counts_once(tmp_path, capsys):
    shapes = [((8, 0), (0, 0, 0.5, 3)), ((8, 0), (0.7, 0, 1.2, 3))]
    result, figures, text, _ = measure(capsys, write(tmp_path / "both_wide.gds", shapes))
    assert result == 1
    assert figures["M1.e"] == pytest.approx(0.2, abs=1e-6)
    assert text.rstrip().endswith("1 violation")


def test_empty_layers_have_nothing_to_measure(tmp_path, capsys):
    shapes = n_active(0, 0) + tie(10, 0) + [((8, 0), (0, 5, 0.2, 8))]
    result, figures, text, _ = measure(capsys, write(tmp_path / "sparse.gds", shapes))
    assert result == 0, text
    assert figures == {"LU.b": pytest.approx(10.0, abs=0.001)}
    assert "no Metal1 wider than 0.3 um" in line(text, "M1.e")
    for rule, name in (("M2.e", "Metal2"), ("M5.f", "Metal5"), ("TM2.bR", "TopMetal2")):
        assert f"nothing to measure, {name} is empty" in line(text, rule)
    assert text.rstrip().endswith("rules hold")


# the command

def test_clean_layout_passes_from_the_command_line(tmp_path):
    shapes = (n_active(0, 0) + tie(15, 0)
              + [((8, 0), (0, 5, 0.5, 8)), ((8, 0), (0.72, 5, 1.0, 8)),
                 ((10, 0), (0, 10, 0.5, 13)), ((10, 0), (0.74, 10, 1.0, 13))])
    result = run(write(tmp_path / "clean.gds", shapes))
    assert result.returncode == 0, result.stdout
    assert result.stdout.rstrip().endswith("rules hold")


def test_violation_fails_from_the_command_line(tmp_path):
    result = run(write(tmp_path / "far.gds", n_active(0, 0) + tie(25, 0)))
    assert result.returncode == 1, result.stdout
    assert "LU.b    worst 25.000 um" in result.stdout


def truncated(path):
    write(path, n_active(0, 0) + tie(15, 0))
    path.write_bytes(path.read_bytes()[:100])


def two_top_cells(path):
    layout = db.Layout()
    for name in ("first", "second"):
        layout.create_cell(name).shapes(layout.layer(1, 0)).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(path))


@pytest.mark.parametrize("make", [
    None,
    lambda path: path.write_bytes(b""),
    lambda path: path.write_bytes(b"not a layout"),
    truncated,
    two_top_cells,
    lambda path: write(path, [((63, 0), (0, 0, 5, 5)), ((200, 0), (0, 0, 5, 5))]),
    lambda path: write(path, []),
], ids=["missing", "empty_file", "garbled", "truncated", "two_top_cells", "other_layers", "no_shapes"])
def test_layout_that_cannot_be_checked_fails(tmp_path, make):
    path = tmp_path / "broken.gds"
    if make is not None:
        make(path)
    result = run(path)
    assert result.returncode == 2, result.stdout
    assert "cannot read" in result.stderr
    assert "rules hold" not in result.stdout


def test_without_a_layout_argument_fails():
    assert subprocess.run([sys.executable, str(SCRIPT)], capture_output=True).returncode == 2
