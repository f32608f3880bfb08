import re

import pytest

from conftest import CASES, ROOT
from erdal import operating_point as op

LIMITS = ROOT / "signoff" / "erdal.limits.toml"
SHORT = CASES / "limits_short.toml"
SCHEMATIC_BUF = ROOT / "cells" / "erdal_buf_1.spice"
TYP = {"name": "typ", "vdd": 3.3, "temp": 27.0, "hbt": "hbt_typ", "res": "res_typ", "cap": "cap_typ"}
SLOW = {"name": "slow", "vdd": 3.135, "temp": 125.0, "hbt": "hbt_wcs", "res": "res_wcs", "cap": "cap_wcs"}


@pytest.fixture(scope="module")
def limits():
    return op.load_limits(LIMITS)


def netlists(**extracted):
    """Bias and buffer from their schematic netlists, in the extracted format, unless replaced."""
    paths = {"erdal_bias_1": ROOT / "cells" / "erdal_bias_1.spice", "erdal_buf_1": CASES / "extracted_buf.spice",
             "erdal_latch_1": CASES / "erdal_latch_1.spice"}
    paths.update(extracted)
    schematics = dict(paths, erdal_buf_1=SCHEMATIC_BUF, erdal_bias_1=ROOT / "cells" / "erdal_bias_1.spice")
    return paths, schematics


def bench(cells, limits, **extracted):
    paths, schematics = netlists(**extracted)
    return op.plan(cells, paths, schematics, limits)


def source(deck, net):
    """Levels of a PWL source on net, in time order."""
    line = next(line for line in deck.splitlines() if line.startswith(f"v{net} {net} 0 pwl("))
    return [float(level) for level in re.findall(r"n (\S+?)[ )]", line.split("pwl(")[1])]


# LIMITS FILE
def test_corners_come_from_the_limits(limits):
    assert op.corner_names(limits) == ["typ", "slow"]
    assert op.corner(limits, "slow") == SLOW
    assert op.corner(limits, "typ") == TYP


def test_a_corner_naming_one_model_keeps_the_others_typ():
    corner = op.corner(op.load_limits(SHORT), "fast")
    assert (corner["hbt"], corner["res"], corner["cap"]) == ("hbt_bcs", "res_typ", "cap_typ")


@pytest.mark.parametrize("name, message", [
    ("fast", "0 corners named fast"),
    ("hot", "corner hot has no temp"),
    ("worded", "corner worded: vdd = '3.3' is not a number"),
])
def test_a_missing_or_garbled_corner_fails(name, message):
    limits = op.load_limits(SHORT) if name != "fast" else op.load_limits(LIMITS)
    with pytest.raises(op.OperatingPointError, match=re.escape(message)):
        op.corner(limits, name)


@pytest.mark.parametrize("cell", ["erdal_bias_1", "erdal_buf_1", "erdal_or2_1", "erdal_latch_1"])
def test_vce_limits_come_from_the_headroom_rows(limits, cell):
    assert op.vce_limits(limits, cell) == (0.3, 1.6)


@pytest.mark.parametrize("cell", ["erdal_buf_1", "erdal_or2_1", "erdal_latch_1"])
def test_swing_window_comes_from_the_swing_row(limits, cell):
    assert op.swing_window(limits, cell) == (0.25, 0.35)


def test_a_stretch_swing_row_is_not_the_window():
    assert op.swing_window(op.load_limits(SHORT), "erdal_buf_1") == (0.25, 0.35)


@pytest.mark.parametrize("call, message", [
    (lambda limits: op.vce_limits(limits, "erdal_buf_1"), "0 rows of erdal_buf_1 with figure headroom.*_vce_min_v"),
    (lambda limits: op.vce_limits(limits, "erdal_or2_1"), "spec or2_vce_min has no min"),
    (lambda limits: op.swing_window(limits, "erdal_or2_1"), "0 rows of erdal_or2_1 with figure *.swing_mv"),
    (lambda limits: op.vce_limits(limits, "erdal_latch_1"), "0 rows of erdal_latch_1"),
])
def test_a_missing_row_fails(call, message):
    with pytest.raises(op.OperatingPointError, match=re.escape(message)):
        call(op.load_limits(SHORT))


def test_two_rows_for_one_figure_fail():
    limits = op.load_limits(SHORT)
    limits["spec"].append({"name": "or2_vce_max_again", "figure": "headroom.or2_vce_max_v", "max": 1.5,
                           "cell": "erdal_or2_1"})
    message = "2 rows of erdal_or2_1 with figure headroom.*_vce_max_v"
    with pytest.raises(op.OperatingPointError, match=re.escape(message)):
        op.vce_limits(limits, "erdal_or2_1")


def test_a_corner_without_a_name_fails():
    limits = op.load_limits(SHORT)
    del limits["corner"][1]["name"]
    with pytest.raises(op.OperatingPointError, match="a corner without a name"):
        op.corner_names(limits)


def test_a_garbled_limits_file_fails():
    with pytest.raises(op.OperatingPointError, match="not readable as TOML"):
        op.load_limits(CASES / "limits_garbled.toml")


def test_a_missing_limits_file_fails(tmp_path):
    with pytest.raises(op.OperatingPointError, match="No such file"):
        op.load_limits(tmp_path / "absent.toml")


# EXTRACTED NETLISTS
def test_every_npn13g2_is_read_with_the_subcircuit_ports():
    ports, transistors = op.read_extracted(CASES / "extracted_buf.spice", "erdal_buf_1")
    assert ports == ["A", "A_N", "Y", "Y_N", "VCC", "VEE", "VCS", "VBB"]
    assert sorted(transistors) == [("XQ1", "y_n_u", "A", "emitter"), ("XQ2", "y_u", "A_N", "emitter"),
                                   ("XQ3", "tail", "VCS", "tail_emitter"), ("XQ4", "VCC", "y_u", "Y"),
                                   ("XQ5", "VCC", "y_n_u", "Y_N")]


def test_transistors_come_from_the_named_subcircuit_only():
    _ports, transistors = op.read_extracted(CASES / "two_npn.spice", "two_npn")
    assert transistors == [("XQ1", "c1", "b", "e"), ("XQ2", "VCC", "c1", "y")]


@pytest.mark.parametrize("case", ["extracted_buf_three_nodes.spice", "extracted_buf_parameter_first.spice"])
def test_a_garbled_transistor_line_fails(case):
    with pytest.raises(op.OperatingPointError, match="cannot read the npn13G2 line 'XQ4 VCC y_u"):
        op.read_extracted(CASES / case, "erdal_buf_1")


def test_a_netlist_without_npn_fails():
    with pytest.raises(op.OperatingPointError, match="no npn13G2"):
        op.read_extracted(CASES / "resistors_only.spice", "resistors_only")


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(op.OperatingPointError, match="No such file"):
        op.read_extracted(tmp_path / "none.spice", "erdal_buf_1")


def test_a_missing_subcircuit_fails():
    with pytest.raises(op.OperatingPointError, match="no subcircuit erdal_or2_1"):
        op.read_extracted(CASES / "extracted_buf.spice", "erdal_or2_1")


def test_the_schematic_has_five_npn13g2():
    assert op.schematic_transistors(SCHEMATIC_BUF, "erdal_buf_1") == {"Q1", "Q2", "Q3", "Q4", "Q5"}


def test_extracted_transistors_match_the_schematic():
    _ports, transistors = op.read_extracted(CASES / "extracted_buf.spice", "erdal_buf_1")
    op.match_schematic("erdal_buf_1", transistors, op.schematic_transistors(SCHEMATIC_BUF, "erdal_buf_1"))


@pytest.mark.parametrize("case, message", [
    ("extracted_buf_renamed.spice", "missing Q4, not in the schematic 8"),
    ("extracted_buf_no_q5.spice", "missing Q5, not in the schematic none"),
    ("extracted_buf_extra_q6.spice", "missing none, not in the schematic Q6"),
])
def test_a_transistor_renamed_missing_or_added_fails(case, message):
    _ports, transistors = op.read_extracted(CASES / case, "erdal_buf_1")
    with pytest.raises(op.OperatingPointError, match=message):
        op.match_schematic("erdal_buf_1", transistors, op.schematic_transistors(SCHEMATIC_BUF, "erdal_buf_1"))


def test_a_transistor_fewer_than_the_schematic_fails_the_bench(limits):
    with pytest.raises(op.OperatingPointError, match="missing Q5"):
        bench(["erdal_bias_1", "erdal_buf_1"], limits, erdal_buf_1=CASES / "extracted_buf_no_q5.spice")


# STATES
@pytest.mark.parametrize("cell, count", [("erdal_buf_1", 2), ("erdal_or2_1", 4), ("erdal_latch_1", 6)])
def test_logic_cells_have_their_states(cell, count):
    assert len(op.states(cell)) == count


def test_latch_holds_both_values_against_both_data_values():
    holds = {(expected["Q"], driven["D"]) for _name, driven, expected in op.states("erdal_latch_1")
             if driven["CLK"] == 0}
    assert holds == {(0, 0), (0, 1), (1, 0), (1, 1)}


def test_bias_has_no_states():
    with pytest.raises(op.OperatingPointError, match="erdal_bias_1 has no static states"):
        op.states("erdal_bias_1")


def test_a_state_that_leaves_an_input_open_fails(monkeypatch):
    monkeypatch.setitem(op.cells.CELLS["erdal_or2_1"], "states", (("A=1", {"A": 1}, {"Y": 1}),))
    with pytest.raises(op.OperatingPointError, match="state 'A=1' must set inputs A B"):
        op.states("erdal_or2_1")


# BENCH DECK
def test_slow_deck_runs_at_the_corner_supply_and_temperature(limits):
    deck = op.deck(bench(["erdal_bias_1", "erdal_buf_1"], limits), op.corner(limits, "slow"))
    lines = deck.splitlines()
    assert ".temp 125" in lines
    assert "vcc vcc 0 3.135" in lines
    assert [line for line in lines if line.startswith(".lib")] == [
        ".lib cornerHBT.lib hbt_wcs", ".lib cornerRES.lib res_wcs", ".lib cornerCAP.lib cap_wcs"]


def test_instances_follow_their_own_subckt_port_order(limits):
    deck = op.deck(bench(["erdal_bias_1", "erdal_buf_1"], limits,
                         erdal_buf_1=CASES / "extracted_buf_ports_reordered.spice"), TYP)
    assert "xbuf_1 vcc 0 vcs vbb buf_1_y_n buf_1_y buf_1_a_n buf_1_a erdal_buf_1" in deck.splitlines()
    assert "xbias vcc 0 vcs vbb erdal_bias_1" in deck.splitlines()


def test_extracted_ports_other_than_the_library_fail(limits):
    with pytest.raises(op.OperatingPointError, match="extracted ports A A_B Y Y_N VCC VEE VCS VBB are not the"):
        bench(["erdal_bias_1", "erdal_buf_1"], limits, erdal_buf_1=CASES / "extracted_buf_port_renamed.spice")


def test_a_listed_cell_without_extracted_netlist_fails(limits, tmp_path):
    with pytest.raises(op.OperatingPointError, match="erdal_latch_1.spice: No such file"):
        bench(["erdal_bias_1", "erdal_latch_1"], limits, erdal_latch_1=tmp_path / "erdal_latch_1.spice")


def test_a_cell_not_in_the_library_fails(limits):
    with pytest.raises(op.OperatingPointError, match="no cell erdal_nand2_1 in the library"):
        bench(["erdal_bias_1", "erdal_nand2_1"], limits)


def test_u_inputs_are_driven_at_vcc_and_300_mv_under(limits):
    deck = op.deck(bench(["erdal_buf_1"], limits), SLOW)
    assert source(deck, "buf_1_a") == [3.135, 3.135, 2.835]
    assert source(deck, "buf_1_a_n") == [2.835, 2.835, 3.135]


def test_latch_clock_comes_from_a_buffer(limits):
    deck = op.deck(bench(["erdal_bias_1", "erdal_latch_1"], limits), TYP)
    lines = deck.splitlines()
    assert ("xlatch_1_clk_buffer latch_1_clk_buffer_a latch_1_clk_buffer_a_n latch_1_clk latch_1_clk_n "
            "vcc 0 vcs vbb erdal_buf_1") in lines
    assert not [line for line in lines if re.match(r"v\S* latch_1_clk(_n)? ", line)]
    assert f".include {CASES / 'extracted_buf.spice'}" in lines


def test_latch_steps_through_its_states_in_order(limits):
    deck = op.deck(bench(["erdal_bias_1", "erdal_buf_1", "erdal_latch_1"], limits), TYP)
    high, low = 3.3, 3.0
    # levels at each breakpoint: a changed input adds two points
    assert source(deck, "latch_1_d") == [high, high, low, low, high]
    assert source(deck, "latch_1_clk_buffer_a") == [high, high, low, low, high, high, low]
    assert source(deck, "buf_1_a") == [high, high, low]


def test_every_transistor_is_sampled_at_the_end_of_each_of_its_states(limits):
    built = bench(["erdal_bias_1", "erdal_buf_1", "erdal_latch_1"], limits)
    deck = op.deck(built, TYP)
    assert built["steps"] == 6
    assert "tran 0.1n 300n" in deck
    probes = re.findall(r"^echo OP (\d) (\S+) ", deck, re.MULTILINE)
    assert len(probes) == 4 * 6 + 5 * 2 + 7 * 6
    assert {step for step, name in probes if name.startswith("xbuf_1.")} == {"0", "1"}
    assert not [name for _step, name in probes if name.startswith("xlatch_1_clk_buffer.")]
    assert "meas tran vce_at find vce at=299.9n" in deck


def test_latch_outputs_are_judged_in_each_state(limits):
    built = bench(["erdal_latch_1"], limits)
    assert [(output["state"], output["expected"]) for output in built["outputs"]] == [
        ("transparent D=1", 1), ("hold Q=1 D=1", 1), ("hold Q=1 D=0", 1),
        ("transparent D=0", 0), ("hold Q=0 D=0", 0), ("hold Q=0 D=1", 0)]
    assert "let out = v(latch_1_q) - v(latch_1_q_n)" in op.deck(built, TYP)


def test_bias_not_listed_feeds_but_is_not_judged(limits):
    built = bench(["erdal_buf_1"], limits)
    assert built["instances"][0]["cell"] == "erdal_bias_1"
    assert {probe["cell"] for probe in built["probes"]} == {"erdal_buf_1"}


def test_transistor_nodes_inside_an_instance_are_hierarchical(limits):
    deck = op.deck(bench(["erdal_buf_1"], limits), TYP)
    assert "let vce = v(buf_1_y_n_u) - v(buf_1_emitter)" not in deck
    assert "let vce = v(xbuf_1.y_n_u) - v(xbuf_1.emitter)" in deck
    assert "let vce = v(xbuf_1.tail) - v(xbuf_1.tail_emitter)" in deck


# RESULTS
def printed(built, values=None, outputs=None):
    lines = [f"OP {probe['step']} {probe['probe']} {(values or {}).get(probe['probe'], (0.9, 0.9))[0]:e} "
             f"{(values or {}).get(probe['probe'], (0.9, 0.9))[1]:e}" for probe in built["probes"]]
    lines += [f"OUT {output['step']} {output['probe']} {(outputs or 0.3) * (1 if output['expected'] else -1):e}"
              for output in built["outputs"]]
    return "noise\n" + "\n".join(lines) + "\nmore\n"


def test_parse_reads_every_result(limits):
    built = bench(["erdal_bias_1", "erdal_buf_1"], limits)
    rows, outputs = op.parse(printed(built, {"xbuf_1.XQ4": (0.856, 0.85)}), built)
    assert len(rows) == 4 * 2 + 5 * 2
    assert ("erdal_buf_1", "A=0", "Q4", 0.856, 0.85) in rows
    assert ("erdal_bias_1", "step 2", "Q1", 0.9, 0.9) in rows
    assert [(output["state"], value) for output, value in outputs] == [("A=1", 0.3), ("A=0", -0.3)]


def test_parse_fails_on_a_garbled_line(limits):
    built = bench(["erdal_buf_1"], limits)
    with pytest.raises(op.OperatingPointError, match="unreadable"):
        op.parse(printed(built) + "OP 0 xbuf_1.XQ1 nan?\n", built)


def test_parse_fails_on_a_missing_result(limits):
    built = bench(["erdal_buf_1"], limits)
    text = printed(built).replace("OP 1 xbuf_1.XQ3", "OP 1 xbuf_1.XQ9")
    with pytest.raises(op.OperatingPointError, match="no xbuf_1.xq3 at step 2"):
        op.parse(text, built)


def test_parse_fails_on_a_repeated_result(limits):
    built = bench(["erdal_buf_1"], limits)
    with pytest.raises(op.OperatingPointError, match="twice"):
        op.parse(printed(built) + "OP 0 xbuf_1.XQ1 1 1\n", built)


def test_parse_fails_when_nothing_was_printed(limits):
    with pytest.raises(op.OperatingPointError, match="no operating point"):
        op.parse("ngspice stopped\n", bench(["erdal_buf_1"], limits))


# HEADROOM
LIMIT = {"erdal_buf_1": (0.3, 1.6), "erdal_or2_1": (0.4, 1.5)}


def rows(*entries, cell="erdal_buf_1"):
    return [(cell, state, device, vce, vbe) for state, device, vce, vbe in entries]


def test_limits_hold_at_their_values():
    worst, faults = op.judge(rows(("A=1", "Q1", 1.6, 0.9), ("A=0", "Q1", 0.3, 0.9)), LIMIT)
    assert faults == []
    assert worst[("erdal_buf_1", "Q1")]["max"] == (1.6, "A=1")


def test_vce_just_over_the_maximum_fails():
    _, faults = op.judge(rows(("A=1", "Q1", 1.601, 0.9)), LIMIT)
    assert faults == ["erdal_buf_1 Q1: Vce 1.601 V over 1.6 V (A=1)"]


def test_vce_just_under_the_minimum_fails_while_on():
    _, faults = op.judge(rows(("A=1", "Q1", 0.299, 0.8)), LIMIT)
    assert faults == ["erdal_buf_1 Q1: Vce 0.299 V under 0.3 V while on (A=1)"]


def test_each_cell_is_held_to_its_own_rows():
    _, faults = op.judge(rows(("A=1 B=1", "Q1", 1.55, 0.9), cell="erdal_or2_1"), LIMIT)
    assert faults == ["erdal_or2_1 Q1: Vce 1.550 V over 1.5 V (A=1 B=1)"]


def test_a_transistor_just_below_the_on_threshold_is_off():
    worst, faults = op.judge(rows(("A=1", "Q1", 0.1, 0.599)), LIMIT)
    assert faults == [] and worst[("erdal_buf_1", "Q1")]["min"] is None


def test_a_transistor_at_the_on_threshold_is_on():
    _, faults = op.judge(rows(("A=1", "Q1", 0.1, 0.6)), LIMIT)
    assert faults == ["erdal_buf_1 Q1: Vce 0.100 V under 0.3 V while on (A=1)"]


@pytest.mark.parametrize("order", [0, 1])
def test_worst_is_taken_whatever_the_order(order):
    entries = [("A=1", "Q1", 0.9, 0.8), ("A=0", "Q1", 0.5, 0.8)]
    if order:
        entries.reverse()
    worst, _ = op.judge(rows(*entries), LIMIT)
    assert worst[("erdal_buf_1", "Q1")]["max"] == (0.9, "A=1")
    assert worst[("erdal_buf_1", "Q1")]["min"] == (0.5, "A=0")


# OUTPUT STATES
WINDOW = {"erdal_latch_1": (0.25, 0.35)}


def output(expected):
    return {"cell": "erdal_latch_1", "state": "hold Q=1 D=0", "pin": "Q", "complement": "Q_N", "expected": expected}


@pytest.mark.parametrize("expected, difference", [(1, 0.25), (1, 0.35), (0, -0.25), (0, -0.35), (1, 0.29)])
def test_outputs_in_their_state_pass(expected, difference):
    assert op.check_outputs([(output(expected), difference)], WINDOW) == []


@pytest.mark.parametrize("expected, difference", [(1, -0.3), (0, 0.3), (1, 0.249), (1, 0.351), (0, -0.249),
                                                  (0, -0.351), (1, 0.0)])
def test_an_output_off_its_state_fails(expected, difference):
    faults = op.check_outputs([(output(expected), difference)], WINDOW)
    assert len(faults) == 1 and faults[0].startswith("erdal_latch_1 hold Q=1 D=0: V(Q) - V(Q_N) is")


# FOLLOWER CROSS-CHECK
SWING = (0.25, 0.35)


def follower_rows(high_vce, high_vbe, low_vce):
    return rows(("A=1", "Q4", high_vce, high_vbe), ("A=0", "Q4", low_vce, high_vbe))


def test_cross_check_passes_a_follower_on_its_own_vbe():
    assert op.cross_check(follower_rows(0.856, 0.856, 1.147), SWING) == []


@pytest.mark.parametrize("offset", [0.019, -0.019])
def test_cross_check_passes_just_inside_its_tolerance(offset):
    assert op.cross_check(follower_rows(0.856 + offset, 0.856, 1.147 + offset), SWING) == []


@pytest.mark.parametrize("offset", [0.021, -0.021])
def test_cross_check_fails_just_past_its_tolerance(offset):
    faults = op.cross_check(follower_rows(0.856 + offset, 0.856, 1.147 + offset), SWING)
    assert len(faults) == 1 and "differs from its Vbe" in faults[0]


@pytest.mark.parametrize("rise", [0.251, 0.349])
def test_cross_check_passes_a_swing_inside_the_window(rise):
    assert op.cross_check(follower_rows(0.856, 0.856, 0.856 + rise), SWING) == []


@pytest.mark.parametrize("rise", [0.249, 0.351])
def test_cross_check_fails_just_past_each_end_of_the_window(rise):
    faults = op.cross_check(follower_rows(0.856, 0.856, 0.856 + rise), SWING)
    assert len(faults) == 1 and "not the 0.25 to 0.35 V swing" in faults[0]


def test_cross_check_catches_swapped_states():
    assert len(op.cross_check(follower_rows(1.147, 0.856, 0.856), SWING)) == 2


def test_cross_check_fails_without_both_states():
    with pytest.raises(op.OperatingPointError, match="lacks a state"):
        op.cross_check(rows(("A=1", "Q4", 0.856, 0.856)), SWING)


# TABLE AND COMMAND LINE
def test_table_names_the_corner_and_the_state_of_each_extreme(limits):
    built = bench(["erdal_bias_1", "erdal_buf_1"], limits)
    worst, _ = op.judge(rows(("A=1", "Q1", 0.582, 0.88), ("A=0", "Q1", 0.88, 0.58)), built["vce"])
    text = op.table(worst, built, SLOW)
    assert text.startswith("Corner slow: VCC 3.135 V, 125 °C, models hbt_wcs, res_wcs, cap_wcs")
    assert "| erdal_buf_1 | Q1 | 0.582 (A=1) | 0.880 (A=0) |" in text
    assert "| 2 | A=0 |" in text


def test_cli_fails_on_a_cell_without_extracted_netlist(tmp_path, capsys):
    code = op.main(["erdal_bias_1", "erdal_buf_1", "--limits", str(LIMITS), "--extracted", str(tmp_path),
                    "--folder", str(tmp_path / "op")])
    assert code == 1
    assert "erdal_bias_1.spice: No such file" in capsys.readouterr().err
    assert not (tmp_path / "op").exists()


def test_cli_fails_on_a_garbled_limits_file(tmp_path, capsys):
    code = op.main(["erdal_buf_1", "--limits", str(CASES / "limits_garbled.toml"), "--folder", str(tmp_path)])
    assert code == 1
    assert "not readable as TOML" in capsys.readouterr().err
