from pathlib import Path

import pytest

from erdal import kit, netlist
from erdal.layout import erdal_buf_1

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def pcells():
    # no kit is a failure, never a skip
    try:
        return kit.pcell_library()
    except kit.KitError as error:
        pytest.fail(f"drawing needs the kit: {error}")


@pytest.fixture(scope="session")
def buf_gds(pcells, tmp_path_factory):
    circuit = netlist.read(ROOT / "cells" / "erdal_buf_1.spice", "erdal_buf_1")
    path = tmp_path_factory.mktemp("buf") / "erdal_buf_1.gds"
    erdal_buf_1.build(circuit).write(str(path))
    return path
