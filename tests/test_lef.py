import klayout.db as db
import pytest

from conftest import DRAWN, ROOT
from erdal import cells, lef
from erdal.layout.draw import Cell


def tiny(path, name="erdal_tiny", boundary=True, pin_layer="Metal2", stray_label=False, bare_pin=False):
    cell = Cell(name, 6)
    cell.rails()
    if boundary:
        cell.boundary()
    pin = cell.rect(pin_layer, 1.07, 6.0, 1.33, 7.0)
    cell.label("A", pin_layer, pin)
    cell.rect("Metal1", 0.5, 8.0, 2.0, 8.3)
    cell.rect("Metal2", 0.11, 9.0, 0.37, 10.0)
    if stray_label:
        cell.top.shapes(cell.layer("Metal2.text")).insert(db.Text("B", db.Trans(2000, 12000)))
    if bare_pin:
        cell.top.shapes(cell.layer("Metal2.pin")).insert(db.Box(2000, 12000, 2260, 13000))
        cell.top.shapes(cell.layer("Metal2.text")).insert(db.Text("C", db.Trans(2130, 12500)))
    cell.write(str(path))
    return path


@pytest.fixture
def tiny_lef(pcells, tmp_path):
    return lef.cell_lef(str(tiny(tmp_path / "tiny.gds")), {"A": "INPUT"})


def run(argv, capsys):
    code = lef.main([str(word) for word in argv])
    return code, capsys.readouterr().err


# WRITER
def test_size_is_cell_boundary(tiny_lef):
    assert "  SIZE 2.880 BY 17.640 ;" in tiny_lef.splitlines()


def test_site(tiny_lef):
    assert "  SITE erdal_site ;" in tiny_lef.splitlines()


def test_signal_pin_rect_and_net(tiny_lef):
    pin = tiny_lef[tiny_lef.index("  PIN A\n"):tiny_lef.index("  END A\n")]
    assert "DIRECTION INPUT ;" in pin
    assert "LAYER Metal2 ;" in pin
    assert "RECT 1.070 6.000 1.330 7.000 ;" in pin


def test_rail_pins(tiny_lef):
    vee = tiny_lef[tiny_lef.index("  PIN VEE\n"):tiny_lef.index("  END VEE\n")]
    assert "USE GROUND ;" in vee
    assert "RECT 0.000 -0.840 2.880 0.840 ;" in vee


def test_obs_covers_unlabelled_metal(tiny_lef):
    obs = tiny_lef[tiny_lef.index("  OBS\n"):]
    metal1 = obs[obs.index("LAYER Metal1"):obs.index("LAYER Metal2")]
    metal2 = obs[obs.index("LAYER Metal2"):]
    assert "RECT 0.500 8.000 2.000 8.300 ;" in metal1
    assert "RECT 0.110 9.000 0.370 10.000 ;" in metal2
    assert "1.070 6.000" not in obs


def test_site_lef_matches_committed():
    assert lef.site_lef() == (ROOT / "lef" / "erdal_site.lef").read_text()


@pytest.mark.parametrize("cell", DRAWN)
def test_committed_lef_matches_generated_layout(drawn_gds, cell):
    text = lef.cell_lef(str(drawn_gds(cell)), cells.directions(cell), cell)
    assert text == (ROOT / "lef" / f"{cell}.lef").read_text()


# CLI ERRORS
def test_cli_missing_gds(tmp_path, capsys):
    code, err = run(["--cell", "erdal_buf_1", "--gds", tmp_path / "absent.gds", "-o", tmp_path / "out.lef"], capsys)
    assert code == 1
    assert "absent.gds" in err
    assert not (tmp_path / "out.lef").exists()


def test_cli_gds_without_boundary(pcells, tmp_path, capsys):
    gds = tiny(tmp_path / "tiny.gds", "erdal_buf_1", boundary=False)
    code, err = run(["--cell", "erdal_buf_1", "--gds", gds, "-o", tmp_path / "out.lef"], capsys)
    assert code == 1
    assert "prBoundary" in err


def test_cli_label_on_no_pin_shape(pcells, tmp_path, capsys):
    gds = tiny(tmp_path / "tiny.gds", "erdal_buf_1", stray_label=True)
    code, err = run(["--cell", "erdal_buf_1", "--gds", gds, "-o", tmp_path / "out.lef"], capsys)
    assert code == 1
    assert "label B on Metal2 lies on no pin shape" in err


def test_cli_pin_shape_off_metal(pcells, tmp_path, capsys):
    gds = tiny(tmp_path / "tiny.gds", "erdal_buf_1", bare_pin=True)
    code, err = run(["--cell", "erdal_buf_1", "--gds", gds, "-o", tmp_path / "out.lef"], capsys)
    assert code == 1
    assert "Metal2 pin shape of C is not on metal" in err


def test_read_cell_rejects_a_file_that_is_not_gds(tmp_path):
    path = tmp_path / "erdal_buf_1.gds"
    path.write_text("* erdal_buf_1\n.subckt erdal_buf_1 A A_N Y Y_N VCC VEE VCS VBB\n.ends\n")
    with pytest.raises(lef.LefError, match="not a readable layout"):
        lef.read_cell(str(path))


def test_macro_text_rejects_a_width_of_part_sites(pcells, tmp_path):
    cell = lef.read_cell(str(tiny(tmp_path / "tiny.gds")))
    cell["width"] += 0.24
    with pytest.raises(lef.LefError, match="erdal_tiny: width 3.12 um is not a whole number of 0.48 um sites"):
        lef.macro_text(cell, {"A": "INPUT"})


def test_cli_signal_pin_on_metal1(pcells, tmp_path, capsys):
    gds = tiny(tmp_path / "tiny.gds", "erdal_buf_1", pin_layer="Metal1")
    code, err = run(["--cell", "erdal_buf_1", "--gds", gds, "-o", tmp_path / "out.lef"], capsys)
    assert code == 1
    assert "signal pin A is on Metal1, not Metal2" in err


def test_cli_cell_not_in_library(pcells, tmp_path, capsys):
    gds = tiny(tmp_path / "tiny.gds")
    code, err = run(["--cell", "erdal_tiny", "--gds", gds, "-o", tmp_path / "out.lef"], capsys)
    assert code == 1
    assert "no cell erdal_tiny in the library" in err
    assert not (tmp_path / "out.lef").exists()


def test_cli_writes_buf_lef(buf_gds, tmp_path):
    assert lef.main(["--cell", "erdal_buf_1", "--gds", str(buf_gds), "-o", str(tmp_path / "out.lef")]) == 0
    assert (tmp_path / "out.lef").read_text() == (ROOT / "lef" / "erdal_buf_1.lef").read_text()
