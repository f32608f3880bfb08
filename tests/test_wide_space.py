import os
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT
from erdal import tile, wide_space
from erdal.layout.draw import Cell

RULE = {"space": 0.22, "width": 0.3, "run": 1.0}
FAULT_LINE = ("erdal_buf_1: FAIL, 1 of 'Min. space beside a line wider than 0.3 um, over a run of more than 1 um, "
              "is 0.22 um' at (20.503, 11.470)")


def region(*boxes):
    """Metal1 of boxes in um."""
    metal = db.Region()
    for x0, y0, x1, y1 in boxes:
        metal.insert(db.Box(round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000)))
    return metal


def pair(width, space, run, narrow=0.2, wide_first=True):
    """A line of a width beside a narrow one, a space apart, both as long as the run."""
    wide = (0.0, 0.0, width, run)
    other = (width + space, 0.0, width + space + narrow, run)
    if not wide_first:
        wide = (narrow + space, 0.0, narrow + space + width, run)
        other = (0.0, 0.0, narrow, run)
    return region(wide, other)


# RULE VALUES
def test_the_kit_gives_the_rule():
    assert wide_space.read_rule() == RULE


def test_a_missing_rule_file_fails(tmp_path):
    with pytest.raises(wide_space.WideSpaceError, match="no such file"):
        wide_space.read_rule(tmp_path / "rules.json")


def test_a_rule_file_that_cannot_be_read_fails(tmp_path):
    with pytest.raises(wide_space.WideSpaceError, match="not read"):
        wide_space.read_rule(tmp_path)


@pytest.mark.parametrize("text, says", [
    ('{"drc_rules": {"M1_e": 0.22, "M1_e_w": 0.3}}', "no rule value M1_e_cr"),
    ('{"drc_rules": {"M1_e": "0.22", "M1_e_w": 0.3, "M1_e_cr": 1.0}}', "M1_e = '0.22' is not a positive number"),
    ('{"drc_rules": {"M1_e": 0.22, "M1_e_w": 0, "M1_e_cr": 1.0}}', "M1_e_w = 0 is not a positive number"),
    ('{"rules": {}}', "no drc_rules table"),
    ('{"drc_rules": {"M1_e": 0.22,', "no drc_rules table"),
    ('{"drc_rules": ["M1_e", "M1_e_w", "M1_e_cr"]}', "drc_rules is not a table"),
])
def test_a_garbled_rule_file_fails(tmp_path, text, says):
    path = tmp_path / "rules.json"
    path.write_text(text)
    with pytest.raises(wide_space.WideSpaceError, match=says):
        wide_space.read_rule(path)


# GEOMETRY AT THE LIMITS
@pytest.mark.parametrize("space, found", [(0.215, 1), (0.22, 0)])
def test_space_at_and_just_under_the_rule(space, found):
    assert len(wide_space.violations(pair(0.5, space, 3.0), RULE)) == found


@pytest.mark.parametrize("width, found", [(0.3, 0), (0.305, 1)])
def test_width_at_and_just_over_the_rule(width, found):
    assert len(wide_space.violations(pair(width, 0.2, 3.0), RULE)) == found


@pytest.mark.parametrize("run, found", [(1.0, 0), (1.005, 1)])
def test_run_at_and_just_over_the_rule(run, found):
    assert len(wide_space.violations(pair(0.5, 0.2, run), RULE)) == found


@pytest.mark.parametrize("wide_first", [True, False])
def test_the_wide_line_is_found_on_either_side(wide_first):
    assert len(wide_space.violations(pair(0.5, 0.2, 3.0, wide_first=wide_first), RULE)) == 1


def test_two_wide_lines_are_found_once():
    # the kit deck's shielded separation does not report this pair
    metal = region((19.005, 9.5, 20.405, 13.44), (20.6, 9.5, 22.0, 13.44))
    assert wide_space.violations(metal, RULE) == [(20502.5, 11470.0)]


def test_places_are_lowest_first_in_either_drawing_order():
    low = (0.0, 0.0, 0.5, 2.0), (0.7, 0.0, 0.9, 2.0)
    high = (0.0, 5.0, 0.5, 7.0), (0.7, 5.0, 0.9, 7.0)
    first = wide_space.violations(region(*low, *high), RULE)
    second = wide_space.violations(region(*high, *low), RULE)
    assert first == second == [(600.0, 1000.0), (600.0, 6000.0)]


# ABUTMENT
def row_cell(folder, name, sites, boxes, rails=True):
    cell = Cell(name, sites)
    if rails:
        cell.rails()
    cell.boundary()
    for box in boxes:
        cell.rect("Metal1", *box)
    path = folder / f"{name}.gds"
    cell.write(str(path))
    return path


def loaded(folder, names):
    cells = {}
    for name in names:
        path = folder / f"{name}.gds"
        layout, cell, metal = wide_space.read_layout(path, name)
        width, height = wide_space.frame(layout, cell, path)
        cells[name] = (metal, width, height)
    return cells


def test_a_wide_line_beside_the_neighbour_fails_only_where_they_meet(pcells, tmp_path):
    width = 10 * tile.SITE_WIDTH
    row_cell(tmp_path, "left", 10, [(width - 0.6, 8.0, width - 0.1, 11.0)])
    row_cell(tmp_path, "right", 10, [(0.1, 8.0, 0.3, 11.0)])
    results = wide_space.junctions(loaded(tmp_path, ["left", "right"]), RULE)
    failed = [(left, left_flip, right, right_flip) for left, left_flip, right, right_flip, places in results if places]
    assert len(results) == 16
    assert failed == [("left", "R0", "left", "MY"), ("left", "R0", "right", "R0"), ("right", "MY", "left", "MY")]


def test_a_cell_fault_is_not_repeated_at_every_junction(pcells, tmp_path):
    row_cell(tmp_path, "gate", 10, [(1.0, 8.0, 1.5, 11.0), (1.7, 8.0, 1.9, 11.0)])
    results = wide_space.junctions(loaded(tmp_path, ["gate"]), RULE)
    assert [places for *_names, places in results] == [[], [], [], []]


def test_rows_stacked_on_a_rail_are_judged(pcells, tmp_path):
    # a wide bar under the top edge, with no rail between, faces its mirror image in the row above
    top = tile.HEIGHT
    row_cell(tmp_path, "gate", 10, [(1.0, top - 0.6, 3.0, top - 0.1)], rails=False)
    alone = wide_space.violations(loaded(tmp_path, ["gate"])["gate"][0], RULE)
    results = wide_space.junctions(loaded(tmp_path, ["gate"]), RULE)
    assert alone == []
    assert all(places for *_names, places in results)


# COMMAND
def run(*args):
    return subprocess.run([sys.executable, "-m", "erdal.wide_space", *args], cwd=ROOT, capture_output=True,
                          text=True, env={**os.environ, "PYTHONDONTWRITEBYTECODE": "1"})


def test_clean_cells_and_block_pass(pcells, tmp_path):
    row_cell(tmp_path, "gate", 10, [(1.0, 8.0, 1.5, 11.0), (1.8, 8.0, 2.0, 11.0)])
    block = row_cell(tmp_path, "block", 20, [])
    result = run("gate", "--gds", str(tmp_path), "--block", str(block))
    lines = result.stdout.splitlines()
    assert result.returncode == 0, result.stdout + result.stderr
    assert lines[1:] == ["gate: PASS", "abutment: 4 junctions of 1 cells in R0 and MY, rows stacked on both rails: PASS",
                         "block: PASS", "WIDE SPACE PASS"]


def test_a_fault_in_a_block_fails(pcells, tmp_path):
    row_cell(tmp_path, "gate", 10, [])
    block = row_cell(tmp_path, "block", 20, [(1.0, 8.0, 1.5, 11.0), (1.7, 8.0, 1.9, 11.0)])
    result = run("gate", "--gds", str(tmp_path), "--block", str(block))
    assert result.returncode == 1
    assert result.stdout.splitlines()[-2].startswith("block: FAIL, 1 of ")


@pytest.mark.parametrize("case, says", [
    ("missing", "no such file"),
    ("no top", "no cell gate"),
    ("no metal", "has no Metal1"),
    ("no boundary", "has no prBoundary"),
    ("garbled", "not read"),
])
def test_a_layout_that_cannot_be_judged_fails(pcells, tmp_path, case, says):
    if case == "no top":
        row_cell(tmp_path, "other", 10, []).rename(tmp_path / "gate.gds")
    elif case == "no metal":
        cell = Cell("gate", 10)
        cell.boundary()
        cell.write(str(tmp_path / "gate.gds"))
    elif case == "garbled":
        (tmp_path / "gate.gds").write_bytes(b"not a stream file")
    elif case == "no boundary":
        cell = Cell("gate", 10)
        cell.rails()
        cell.write(str(tmp_path / "gate.gds"))
    result = run("gate", "--gds", str(tmp_path))
    assert result.returncode == 1
    assert result.stdout.splitlines()[-1] == "WIDE SPACE FAIL"
    assert says in result.stderr


# THE PLANTED FAULT
def test_the_riser_drawn_back_on_its_head_fails(pcells, tmp_path):
    copy = tmp_path / "project"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns(".git", ".venv", "build", "__pycache__", ".pytest_cache"))
    patch = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", "tests/faults/wide_space_riser.patch"],
                           cwd=copy, capture_output=True, text=True)
    assert patch.returncode == 0, patch.stdout + patch.stderr
    draw = subprocess.run([sys.executable, "-m", "erdal.layout", "erdal_buf_1", "--netlist", "cells/erdal_buf_1.spice",
                           "-o", "build/gds/erdal_buf_1.gds"], cwd=copy, capture_output=True, text=True)
    assert draw.returncode == 0, draw.stderr
    result = subprocess.run([sys.executable, "-m", "erdal.wide_space", "erdal_buf_1", "--gds", "build/gds"], cwd=copy,
                            capture_output=True, text=True, env={**os.environ, "PYTHONDONTWRITEBYTECODE": "1"})
    assert result.returncode == 1
    assert FAULT_LINE in result.stdout.splitlines()


def test_the_fault_patch_says_it_is_a_test_bug():
    first = (ROOT / "tests" / "faults" / "wide_space_riser.patch").read_text().splitlines()[0]
    assert first.startswith("Deliberate test bug")
