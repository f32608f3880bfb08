from pathlib import Path

import klayout.db as db
import pytest

from erdal import tile
from erdal.layout.__main__ import main

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


def labelled_pins(path, layer):
    """net -> pin box in um, for each label on layer (8 Metal1, 10 Metal2)."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    shapes = list(db.Region(top.begin_shapes_rec(layout.layer(layer, 2))).merged().each())
    pins = {}
    for text in top.shapes(layout.layer(layer, 25)).each():
        point = text.text.trans.disp
        boxes = [shape.bbox() for shape in shapes if shape.inside(db.Point(point.x, point.y))]
        assert len(boxes) == 1, f"label {text.text.string} on {len(boxes)} pin shapes"
        pins[text.text.string] = boxes[0].to_dtype(layout.dbu)
    return pins


def track(box):
    return round((box.center().x - tile.PIN_OFFSET) / tile.SITE_WIDTH)


@pytest.fixture(scope="module")
def buf_pins(buf_gds):
    return labelled_pins(buf_gds, 10)


def test_buf_signal_pins_on_metal2(buf_gds, buf_pins):
    assert set(buf_pins) == {"A", "A_N", "Y", "Y_N"}
    assert set(labelled_pins(buf_gds, 8)) == {"VCC", "VEE", "VCS", "VBB"}


@pytest.mark.parametrize("net", ["A", "A_N", "Y", "Y_N"])
def test_buf_pin_on_track(buf_pins, net):
    box = buf_pins[net]
    assert tile.on_pin_track(box.center().x)
    assert box.width() == pytest.approx(tile.PIN_WIDTH)


@pytest.mark.parametrize("true, complement", [("A", "A_N"), ("Y", "Y_N")])
def test_buf_complement_on_adjacent_track(buf_pins, true, complement):
    assert abs(track(buf_pins[true]) - track(buf_pins[complement])) == 1


def test_buf_width_whole_sites(buf_gds):
    layout = db.Layout()
    layout.read(str(buf_gds))
    top = layout.top_cell()
    boundary = db.Region(top.begin_shapes_rec(layout.layer(189, 4))).bbox().to_dtype(layout.dbu)
    assert (boundary.left, boundary.bottom) == (0, 0)
    assert boundary.height() == pytest.approx(tile.HEIGHT)
    assert tile.width_in_sites(round(boundary.width(), 3)) == 76


# CLI
def run(netlist, output, capsys):
    code = main(["erdal_buf_1", "--netlist", str(netlist), "-o", str(output)])
    return code, capsys.readouterr().err


def test_cli_writes_buf(pcells, tmp_path, capsys):
    code, _err = run(ROOT / "cells" / "erdal_buf_1.spice", tmp_path / "erdal_buf_1.gds", capsys)
    assert code == 0
    assert (tmp_path / "erdal_buf_1.gds").stat().st_size > 0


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
