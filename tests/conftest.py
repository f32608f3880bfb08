import importlib
from pathlib import Path

import pytest

from erdal import kit, netlist
from erdal.cells import CELLS

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"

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
