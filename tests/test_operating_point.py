import pytest

from erdal import operating_point as op


def rows(*entries):
    return [(state, device, vce, vbe) for state, device, vce, vbe in entries]


def test_limits_hold_at_their_values():
    worst, faults = op.judge(rows(("a_high", "q1", 1.6, 0.9), ("a_low", "q1", 0.3, 0.9)))
    assert faults == []
    assert worst["q1"]["max"][0] == 1.6


def test_vce_just_over_the_maximum_fails():
    _, faults = op.judge(rows(("a_high", "q1", 1.601, 0.9)))
    assert len(faults) == 1 and "over 1.6" in faults[0]


def test_vce_just_under_the_minimum_fails_while_on():
    _, faults = op.judge(rows(("a_high", "q1", 0.299, 0.8)))
    assert len(faults) == 1 and "under 0.3" in faults[0]


def test_low_vce_of_an_off_transistor_passes():
    worst, faults = op.judge(rows(("a_high", "q1", 0.1, 0.5)))
    assert faults == [] and worst["q1"]["min"] is None


@pytest.mark.parametrize("order", [0, 1])
def test_worst_is_taken_whatever_the_order(order):
    entries = [("a_high", "q1", 0.9, 0.8), ("a_low", "q1", 0.5, 0.8)]
    if order:
        entries.reverse()
    worst, _ = op.judge(rows(*entries))
    assert worst["q1"]["max"] == (0.9, "a_high")
    assert worst["q1"]["min"] == (0.5, "a_low")


def test_parse_reads_result_lines():
    text = "noise\nOP a_high xbuf.XQ1 5.820000e-01 8.8e-01\nmore\n"
    assert op.parse(text) == [("a_high", "xbuf.XQ1", 0.582, 0.88)]


def test_parse_fails_on_a_garbled_line():
    with pytest.raises(op.OperatingPointError, match="unreadable"):
        op.parse("OP a_high xbuf.XQ1 nan?\n")


def test_parse_fails_when_nothing_was_printed():
    with pytest.raises(op.OperatingPointError, match="no operating point"):
        op.parse("ngspice stopped\n")


def test_transistors_of_a_missing_netlist_fail(tmp_path):
    with pytest.raises(op.OperatingPointError):
        op.transistors(str(tmp_path / "none.spice"), "erdal_buf_1")


def test_transistors_of_a_netlist_without_npn_fail():
    with pytest.raises(op.OperatingPointError, match="no npn13G2"):
        op.transistors("tests/cases/resistors_only.spice", "resistors_only")


def test_transistors_are_read_from_the_subcircuit():
    found = op.transistors("tests/cases/two_npn.spice", "two_npn")
    assert found == [("XQ1", "c1", "b", "e"), ("XQ2", "VCC", "c1", "y")]


def follower_rows(high_vce, high_vbe, low_vce):
    return rows(("a_high", "xbuf.XQ4", high_vce, high_vbe), ("a_low", "xbuf.XQ4", low_vce, high_vbe))


def test_cross_check_passes_a_follower_on_its_own_vbe():
    assert op.cross_check(follower_rows(0.856, 0.856, 1.147)) == []


def test_cross_check_catches_swapped_states():
    faults = op.cross_check(follower_rows(1.147, 0.856, 0.856))
    assert len(faults) == 2


def test_cross_check_catches_a_doubled_swing():
    faults = op.cross_check(follower_rows(0.856, 0.856, 0.856 + 0.58))
    assert len(faults) == 1 and "swing" in faults[0]


def test_cross_check_fails_without_both_states():
    with pytest.raises(op.OperatingPointError, match="lacks a state"):
        op.cross_check(rows(("a_high", "xbuf.XQ4", 0.856, 0.856)))
