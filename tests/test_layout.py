import os
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import CASES, DRAWN, ROOT
from erdal import kit, lef, netlist, tile
from erdal.cells import CELLS, directions
from erdal.layout.__main__ import main
from erdal.layout.draw import Cell, LayoutError


def labelled_pins(path, layer):
    """net -> pin box in um, for each label on layer (Metal1, Metal2)."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    shapes = list(db.Region(top.begin_shapes_rec(layout.layer(*kit.LAYERS[f"{layer}.pin"]))).merged().each())
    pins = {}
    for text in top.shapes(layout.layer(*kit.LAYERS[f"{layer}.text"])).each():
        point = text.text.trans.disp
        boxes = [shape.bbox() for shape in shapes if shape.inside(db.Point(point.x, point.y))]
        assert len(boxes) == 1, f"label {text.text.string} on {len(boxes)} pin shapes"
        pins[text.text.string] = boxes[0].to_dtype(layout.dbu)
    return pins


def track(box):
    return round((box.center().x - tile.PIN_OFFSET) / tile.SITE_WIDTH)


@pytest.fixture(scope="module", params=DRAWN)
def drawn(request, drawn_gds):
    return request.param, drawn_gds(request.param)


def test_drawn_cells_include_the_first_two():
    assert {"erdal_bias_1", "erdal_buf_1"} <= set(DRAWN)


def test_signal_pins_on_metal2_and_rails_on_metal1(drawn):
    cell, gds = drawn
    assert set(labelled_pins(gds, "Metal2")) == set(CELLS[cell]["pins"])
    assert set(labelled_pins(gds, "Metal1")) == {"VCC", "VEE", "VCS", "VBB"}


def test_signal_pins_on_tracks(drawn):
    _cell, gds = drawn
    for net, box in labelled_pins(gds, "Metal2").items():
        assert tile.on_pin_track(box.center().x), f"{net} at x {box.center().x} is off its track"
        assert box.width() == pytest.approx(tile.PIN_WIDTH), net


def test_complements_on_adjacent_tracks(drawn):
    cell, gds = drawn
    pins = labelled_pins(gds, "Metal2")
    pairs = [(net, f"{net}_N") for net in CELLS[cell]["pins"] if f"{net}_N" in CELLS[cell]["pins"]]
    for true, complement in pairs:
        assert abs(track(pins[true]) - track(pins[complement])) == 1, (true, complement)


def test_buf_pins_on_their_tracks(drawn_gds):
    pins = labelled_pins(drawn_gds("erdal_buf_1"), "Metal2")
    assert {net: track(box) for net, box in pins.items()} == {"A_N": 29, "A": 30, "Y": 31, "Y_N": 32}


def test_or2_pins_on_their_tracks(drawn_gds):
    pins = labelled_pins(drawn_gds("erdal_or2_1"), "Metal2")
    assert {net: track(box) for net, box in pins.items()} == {"Y": 13, "Y_N": 14, "A": 27, "B": 28}


def test_latch_pins_on_their_tracks(drawn_gds):
    pins = labelled_pins(drawn_gds("erdal_latch_1"), "Metal2")
    assert {net: track(box) for net, box in pins.items()} == {
        "Q_N": 27, "Q": 28, "D": 41, "D_N": 42, "CLK": 69, "CLK_N": 70}


@pytest.mark.parametrize("cell, sites", [
    ("erdal_bias_1", 57), ("erdal_buf_1", 76), ("erdal_or2_1", 57), ("erdal_latch_1", 98)])
def test_width_whole_sites(drawn_gds, cell, sites):
    layout = db.Layout()
    layout.read(str(drawn_gds(cell)))
    top = layout.top_cell()
    boundary = db.Region(top.begin_shapes_rec(layout.layer(*kit.LAYERS["prBoundary"]))).bbox().to_dtype(layout.dbu)
    assert (boundary.left, boundary.bottom) == (0, 0)
    assert boundary.height() == pytest.approx(tile.HEIGHT)
    assert tile.width_in_sites(round(boundary.width(), 3)) == sites


# REFERENCE BASE ON VBB
@pytest.fixture
def reference(pcells):
    cell = Cell("probe", 28, netlist.read(ROOT / "cells" / "erdal_or2_1.spice", "erdal_or2_1"))
    return cell, cell.npn("Q3", tile.NPN_PITCH * 1.5)


def metal2_at(cell, x, y):
    region = db.Region(cell.top.begin_shapes_rec(cell.layer("Metal2")))
    return not region.interacting(db.Region(db.Box(round(x * 1000), round(y * 1000), round(x * 1000) + 1,
                                                   round(y * 1000) + 1))).is_empty()


@pytest.mark.parametrize("side", ["left", "right"])
def test_vbb_drop_clear_of_the_core_reaches_the_rail(reference, side):
    cell, transistor = reference
    base = transistor.pin("B")
    x = base.x0 - 0.305 if side == "left" else base.x1 + 0.305
    cell.base_on_vbb(transistor, x)
    vbb, _width = tile.rail("VBB")
    assert metal2_at(cell, x, vbb) and metal2_at(cell, x, base.cy)


@pytest.mark.parametrize("side", ["left", "right"])
def test_vbb_drop_under_the_core_is_refused(reference, side):
    cell, transistor = reference
    base = transistor.pin("B")
    x = base.x0 - 0.295 if side == "left" else base.x1 + 0.295
    with pytest.raises(LayoutError, match="under its core"):
        cell.base_on_vbb(transistor, x)


# CLI
def run(netlist, output, capsys):
    code = main(["erdal_buf_1", "--netlist", str(netlist), "-o", str(output)])
    return code, capsys.readouterr().err


def test_cli_writes_the_buf_of_the_committed_lef(pcells, tmp_path, capsys):
    code, err = run(ROOT / "cells" / "erdal_buf_1.spice", tmp_path / "erdal_buf_1.gds", capsys)
    assert (code, err) == (0, "")
    text = lef.cell_lef(str(tmp_path / "erdal_buf_1.gds"), directions("erdal_buf_1"), "erdal_buf_1")
    assert text == (ROOT / "lef" / "erdal_buf_1.lef").read_text()


@pytest.mark.parametrize("case, message", [
    ("erdal_buf_1_ports_swapped.spice", "ports A_N A Y Y_N VCC VEE VCS VBB are not the library's A A_N Y Y_N"),
    ("erdal_buf_1_no_re.spice", "erdal_buf_1 has no device R_E"),
    ("erdal_buf_1_garbled_width.spice", "'2x' is not a number"),
])
def test_cli_rejects_a_bad_netlist(pcells, tmp_path, capsys, case, message):
    code, err = run(CASES / case, tmp_path / "out.gds", capsys)
    assert code == 1
    assert err.startswith("layout: ")
    assert message in err
    assert not (tmp_path / "out.gds").exists()


def test_cli_rejects_missing_netlist(tmp_path, capsys):
    code, err = run(tmp_path / "absent.spice", tmp_path / "out.gds", capsys)
    assert code == 1
    assert "absent.spice: No such file" in err


# SHARED ROUTINES
def psd_box(cell):
    return db.Region(cell.top.begin_shapes_rec(cell.layer("pSD"))).merged().bbox().to_dtype(cell.layout.dbu)


@pytest.mark.parametrize("x, left, right", [(10.9, 7.55, 14.4), (3.5, 0.0, 6.85)])
def test_ring_to_side_fills_the_gap_to_the_nearer_side(pcells, x, left, right):
    cell = Cell("erdal_rings", 30)
    transistor = cell.device("Q", "npn13G2", {"Nx": 1}, x, tile.TRANSISTOR_Y)
    cell.ring_to_side(transistor)
    box = psd_box(cell)
    assert (box.left, box.right) == (pytest.approx(left), pytest.approx(right))
    assert (box.bottom, box.top) == (pytest.approx(transistor.bbox.y0), pytest.approx(transistor.bbox.y1))


def test_ring_to_side_leaves_a_ring_on_the_side_alone(pcells):
    cell = Cell("erdal_rings", 14)
    transistor = cell.device("Q", "npn13G2", {"Nx": 1}, 3.35, tile.TRANSISTOR_Y)
    before = cell.top.shapes(cell.layer("pSD")).size()
    cell.ring_to_side(transistor)
    assert cell.top.shapes(cell.layer("pSD")).size() == before


def test_emitter_bus_spans_the_pads_and_runs_on(pcells):
    cell = Cell("erdal_bus", 30)
    left = cell.device("Q1", "npn13G2", {"Nx": 1}, 3.35, tile.TRANSISTOR_Y)
    right = cell.device("Q2", "npn13G2", {"Nx": 1}, 10.05, tile.TRANSISTOR_Y)
    bus = cell.emitter_bus((right, left), 0.9, x1=12.0)
    assert (bus.x0, bus.x1) == (pytest.approx(3.35), pytest.approx(12.0))
    assert bus.cy == pytest.approx(left.pin("E", "Metal2").cy)


def test_emitter_bus_refuses_emitters_off_one_line(pcells):
    cell = Cell("erdal_bus", 30)
    left = cell.device("Q1", "npn13G2", {"Nx": 1}, 3.35, tile.TRANSISTOR_Y)
    right = cell.device("Q2", "npn13G2", {"Nx": 1}, 10.05, tile.TRANSISTOR_Y + 0.42)
    with pytest.raises(LayoutError, match="not on one line"):
        cell.emitter_bus((left, right), 0.9)


def test_the_pcell_import_keeps_off_the_shared_temporary_folder(tmp_path):
    # The kit writes its preprocessed modules under fixed names there; a folder in the way of one
    # stands for another process's file, which made a parallel build fail.
    (tmp_path / "bondpad_code_pre.py").mkdir()
    environment = dict(os.environ, TMPDIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-c", "from erdal import kit; kit.pcell_library()"], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    assert sorted(path.name for path in tmp_path.iterdir()) == ["bondpad_code_pre.py"]
