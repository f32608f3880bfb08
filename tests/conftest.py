import importlib
import re
from pathlib import Path

import pytest

from erdal import cells, kit, netlist
from erdal.cells import CELLS
from erdal.characterize import measure, setup, spice

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
EXTRACTED = ROOT / "build" / "extracted"
LIMITS = ROOT / "signoff" / "erdal.limits.toml"
CONFIG = ROOT / "signoff" / "erdal.toml"

# every cell of the library that has a layout generator
DRAWN = sorted(cell for cell in CELLS if (ROOT / "erdal" / "layout" / f"{cell}.py").exists())


@pytest.fixture(scope="session")
def pcells():
    # no kit is a failure, never a skip
    try:
        return kit.pcell_library()
    except kit.KitError as error:
        pytest.fail(f"drawing needs the kit: {error}")


@pytest.fixture(scope="session")
def drawn_gds(pcells, tmp_path_factory):
    """Builds a cell's layout from its committed netlist, once per session."""
    built = {}

    def build(cell):
        if cell not in built:
            circuit = netlist.read(ROOT / "cells" / f"{cell}.spice", cell)
            generator = importlib.import_module(f"erdal.layout.{cell}")
            path = tmp_path_factory.mktemp(cell) / f"{cell}.gds"
            generator.build(circuit).write(str(path))
            built[cell] = path
        return built[cell]

    return build


@pytest.fixture(scope="session")
def buf_gds(drawn_gds):
    return drawn_gds("erdal_buf_1")


def extracted(cell):
    """The extracted netlists of a cell and of erdal_bias_1, which `make all` writes."""
    paths = [EXTRACTED / f"{cell}.spice", EXTRACTED / f"{cells.BIAS}.spice"]
    missing = [str(path) for path in paths if not path.exists()]
    assert not missing, f"build the extracted netlists first (make all): {missing}"
    return paths


def stated(cell, corner_name):
    """A corner of the limits, and the levels in V at its supply that the configuration states for each
    pin of the cell."""
    corner = setup.corner(LIMITS, corner_name)
    return corner, measure.volts(setup.levels(setup.read_toml(CONFIG), cell), corner["vdd"])


def buf_operating_point(tmp_path, value):
    """V(Y) and the supply current of erdal_buf_1 at typ with A at a logic value, from an ngspice
    operating point of the extracted cell with its own supply source."""
    paths = extracted("erdal_buf_1")
    corner, levels = stated("erdal_buf_1", "typ")
    models = "\n".join(spice._models(corner))
    deck = "\n".join([
        "* erdal_buf_1 operating point", models, *(f".include {path}" for path in paths),
        f".temp {corner['temp']:g}", f"vcc vcc 0 {corner['vdd']:g}", f"vbias vccb 0 {corner['vdd']:g}",
        "xbias vccb 0 vcs vbb erdal_bias_1", "xdut a a_n y y_n vcc 0 vcs vbb erdal_buf_1",
        f"va a 0 {levels['A'][value]:g}", f"van a_n 0 {levels['A_N'][1 - value]:g}",
        ".control", "op", "print v(y)", "print -i(vcc)", "quit", ".endc", ".end", ""])
    log = spice.run(deck, str(tmp_path / f"op{value}"), "op")
    found = {}
    for name in ("v(y)", "-i(vcc)"):
        match = re.search(rf"{re.escape(name)} = ([-+\d.eE]+)", log)
        assert match, f"ngspice printed no {name}"
        found[name] = float(match.group(1))
    return found["v(y)"], found["-i(vcc)"]


# A cell that has no layout generator yet is simulated from its schematic netlist, and one that has a
# generator only from its extraction.
def simulated(cell):
    """The netlist that the tests simulate for a cell, and whether it is the schematic."""
    if cell not in DRAWN:
        return ROOT / "cells" / f"{cell}.spice", True
    return EXTRACTED / f"{cell}.spice", False


def header_lines(corner_name):
    """Model, temperature and supply lines of a corner of the limits, as signoff's header gives them to a
    bench."""
    corner = setup.corner(LIMITS, corner_name)
    return [f"* {corner_name}", *spice._models(corner), f".temp {corner['temp']:g}", f".param vdd={corner['vdd']:g}"]
