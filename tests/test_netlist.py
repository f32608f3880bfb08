import pytest

from conftest import CASES, ROOT
from erdal import netlist

BUF = ROOT / "cells" / "erdal_buf_1.spice"


@pytest.mark.parametrize("text, number", [
    ("2e-6", 2e-6),
    ("2u", 2e-6),
    ("1.5k", 1500.0),
    ("3meg", 3e6),
    ("3MEG", 3e6),
    ("3m", 3e-3),
])
def test_value(text, number):
    assert netlist.value(text) == pytest.approx(number, rel=1e-6, abs=0)


def test_value_rejects_garbled_number():
    with pytest.raises(netlist.NetlistError, match="'2x' is not a number"):
        netlist.value("2x")


def test_read_buf_ports_in_order():
    circuit = netlist.read(BUF, "erdal_buf_1")
    assert circuit.ports == ["A", "A_N", "Y", "Y_N", "VCC", "VEE", "VCS", "VBB"]


def test_read_buf_tail_resistor_width():
    circuit = netlist.read(BUF, "erdal_buf_1")
    assert circuit.size_um("R_E", "w") == 2.0


def test_read_buf_transistor_count():
    circuit = netlist.read(BUF, "erdal_buf_1")
    assert circuit.size_um("Q3", "Nx") == 1
    assert circuit.device("Q3")[0] == "npn13G2"


def test_read_missing_subcircuit():
    with pytest.raises(netlist.NetlistError, match="no subcircuit erdal_or2_1"):
        netlist.read(BUF, "erdal_or2_1")


def test_read_missing_file(tmp_path):
    path = tmp_path / "absent.spice"
    with pytest.raises(netlist.NetlistError, match="absent.spice: No such file"):
        netlist.read(path, "erdal_buf_1")


def test_read_rejects_device_that_is_not_subcircuit():
    with pytest.raises(netlist.NetlistError, match="erdal_load has a device that is not a subcircuit: 'R1 A VCC 300'"):
        netlist.read(CASES / "plain_resistor.spice", "erdal_load")


def test_missing_device():
    circuit = netlist.read(CASES / "erdal_buf_1_no_re.spice", "erdal_buf_1")
    with pytest.raises(netlist.NetlistError, match="erdal_buf_1 has no device R_E"):
        circuit.size_um("R_E", "w")


def test_garbled_width():
    circuit = netlist.read(CASES / "erdal_buf_1_garbled_width.spice", "erdal_buf_1")
    with pytest.raises(netlist.NetlistError, match="'2x' is not a number"):
        circuit.size_um("R_E", "w")


def test_read_fails_on_a_continuation_before_any_line():
    with pytest.raises(netlist.NetlistError, match="continuation_first.spice: a continuation line comes first"):
        netlist.read(CASES / "continuation_first.spice", "erdal_buf_1")
