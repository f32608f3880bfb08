import importlib
from pathlib import Path

import pytest

from erdal import cells, kit, netlist
from erdal.cells import CELLS
from erdal.characterize import measure, setup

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
