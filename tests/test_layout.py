import klayout.db as db
import pytest

from conftest import CASES, DRAWN, ROOT
from erdal import kit, lef, tile
from erdal.cells import CELLS, directions
from erdal.layout.__main__ import main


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


@pytest.mark.parametrize("cell, sites", [("erdal_bias_1", 57), ("erdal_buf_1", 76)])
def test_width_whole_sites(drawn_gds, cell, sites):
    layout = db.Layout()
    layout.read(str(drawn_gds(cell)))
    top = layout.top_cell()
    boundary = db.Region(top.begin_shapes_rec(layout.layer(*kit.LAYERS["prBoundary"]))).bbox().to_dtype(layout.dbu)
    assert (boundary.left, boundary.bottom) == (0, 0)
    assert boundary.height() == pytest.approx(tile.HEIGHT)
    assert tile.width_in_sites(round(boundary.width(), 3)) == sites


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
