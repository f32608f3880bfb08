import dataclasses
import os
import re
from pathlib import Path

import pytest

from conftest import CASES, ROOT
from erdal import config, kit, netlist
from erdal.benches import cell, darlington, runner
from erdal.characterize import spice

EXTRACTED = ROOT / "build" / "extracted"
LIMITS = ROOT / "signoff" / "erdal.limits.toml"
SCHEMATIC = ROOT / "cells" / "erdal_dbuf_1.spice"


# ARITHMETIC
def test_the_gain_is_taken_on_the_conventional_figure():
    assert darlington.gain_pct(80.0, 40.0) == pytest.approx(50.0)
    assert darlington.gain_pct(40.0, 80.0) == pytest.approx(-100.0)


@pytest.mark.parametrize("conventional, darl", [(0.0, 40.0), (-80.0, 40.0), (80.0, 0.0), (float("nan"), 40.0),
                                                 (80.0, float("inf"))])
def test_a_gain_of_a_missing_or_garbled_figure_fails(conventional, darl):
    with pytest.raises(darlington.StudyError):
        darlington.gain_pct(conventional, darl)


def test_the_slope_runs_from_the_lighter_load_in_either_order():
    forward = darlington.slope({0.1e-12: 30e-12, 0.5e-12: 120e-12})
    backward = darlington.slope({0.5e-12: 120e-12, 0.1e-12: 30e-12})
    assert forward == backward == pytest.approx(225.0)  # s/F, which reads as ps/pF
    assert darlington.slope({0.1e-12: 120e-12, 0.5e-12: 30e-12}) == pytest.approx(-225.0)


@pytest.mark.parametrize("delays", [{0.1e-12: 30e-12}, {0.1e-12: 30e-12, 0.5e-12: float("nan")}, {},
                                    {0.1e-12: 30e-12, 0.2e-12: 40e-12, 0.5e-12: 120e-12}])
def test_a_slope_of_missing_or_garbled_delays_fails(delays):
    with pytest.raises(darlington.StudyError):
        darlington.slope(delays)


@pytest.mark.parametrize("drops, resistances", [((0.29, 0.01), (290.0, 10.0)), ((0.01, 0.29), (10.0, 290.0))])
def test_each_side_of_the_switch_current_takes_its_own_resistance_in_either_order(drops, resistances):
    assert darlington.switch_current(list(drops), list(resistances)) == pytest.approx(2e-3)


@pytest.mark.parametrize("drops, resistances", [([0.3], [300.0, 300.0]), ([0.3, float("nan")], [300.0, 300.0]),
                                                ([0.3, -0.01], [300.0, 300.0]), ([0.3, 0.0], [300.0, 0.0]),
                                                ([0.3, 0.0], [float("inf"), 300.0]), ([0.3, 0.0], [300.0])])
def test_garbled_drops_or_resistances_fail(drops, resistances):
    with pytest.raises(darlington.StudyError):
        darlington.switch_current(drops, resistances)


def test_each_drop_is_taken_over_its_own_load_in_both_orders():
    # erdal_dbuf_1's R_L2 is longer than its R_L1
    first = darlington.switch_current([0.33, 0.03], [330.0, 300.0])
    second = darlington.switch_current([0.03, 0.33], [300.0, 330.0])
    assert first == pytest.approx(second) == pytest.approx(0.33 / 330.0 + 0.03 / 300.0)


def tail_ratio_row():
    rows = [row for row in config.load_limits(LIMITS)["spec"] if row["name"] == "study_tail_ratio"]
    assert len(rows) == 1
    return rows[0]


@pytest.mark.parametrize("side", ["min", "max"])
def test_a_ratio_just_past_each_limit_is_printed_past_it(side):
    """The figure line must carry a ratio just outside the row, not one rounded onto its limit."""
    limit = tail_ratio_row()[side]
    past = limit * (0.999 if side == "min" else 1.001)
    value = darlington.ratio(past * 1.0e-3, 1.0e-3)
    (line,) = runner.figure_lines([("tail_ratio", value)])
    printed = float(line.split("=")[1])
    assert (printed < limit) if side == "min" else (printed > limit)


@pytest.mark.parametrize("numerator, denominator", [(1e-3, 0.0), (1e-3, -1e-3), (float("nan"), 1e-3)])
def test_a_garbled_ratio_fails(numerator, denominator):
    with pytest.raises(darlington.StudyError):
        darlington.ratio(numerator, denominator)


def test_means_of_nothing_or_nan_fail():
    assert darlington.mean([1.0, 3.0]) == 2.0
    for values in ([], [1.0, float("nan")]):
        with pytest.raises(darlington.StudyError):
            darlington.mean(values)


# EDGES ON MADE-UP WAVEFORMS
LEVELS = (3.0, 3.3)
TIMES = (100e-12, 400e-12, 700e-12)


def ramp(time, start, stop, middle, length):
    """A straight ramp from start to stop centred on middle."""
    if time <= middle - length / 2:
        return start
    if time >= middle + length / 2:
        return stop
    return start + (stop - start) * (time - middle + length / 2) / length


def made_up(delays):
    """Waveforms of A and of each output with the given delays, {prefix: {edge: s}}."""
    rise, fall, stop = TIMES
    time = [step * 1e-12 for step in range(int(stop * 1e12) + 1)]
    data = {"time": time, "v(a)": [ramp(moment, *LEVELS, rise, 20e-12) if moment < (rise + fall) / 2
                                   else ramp(moment, *reversed(LEVELS), fall, 20e-12) for moment in time]}
    for prefix, edges in delays.items():
        for output in ("Y", "Y_N"):
            low, high = 2.15, 2.45
            first, second = (low, high) if output == "Y" else (high, low)
            after_rise = edges[f"{output.lower()}_{'rise' if output == 'Y' else 'fall'}"]
            after_fall = edges[f"{output.lower()}_{'fall' if output == 'Y' else 'rise'}"]
            data[f"v({prefix}_{output.lower()})"] = [
                ramp(moment, first, second, rise + after_rise, 10e-12) if moment < (rise + fall) / 2
                else ramp(moment, second, first, fall + after_fall, 10e-12) for moment in time]
    return data


@pytest.mark.parametrize("faster", ["fall", "rise"])
def test_each_edge_keeps_its_own_delay_in_either_order(faster):
    slow, fast = 70e-12, 15e-12
    delays = {}
    for index, prefix in enumerate(darlington.GATES):
        extra = index * 3e-12  # the two gates differ too
        delays[prefix] = {"y_rise": 16e-12 + extra, "y_fall": 72e-12 + extra,
                          "y_n_fall": (fast if faster == "fall" else slow) + extra,
                          "y_n_rise": (slow if faster == "fall" else fast) + extra}
    found = darlington.edges(made_up(delays), LEVELS, TIMES)
    for prefix, edges in delays.items():
        assert found[prefix].keys() == edges.keys()
        for edge, delay in edges.items():
            assert found[prefix][edge] == pytest.approx(delay, abs=0.2e-12), (prefix, edge)


def test_an_output_that_does_not_move_fails():
    delays = {prefix: {"y_rise": 16e-12, "y_fall": 72e-12, "y_n_fall": 40e-12, "y_n_rise": 14e-12}
              for prefix in darlington.GATES}
    data = made_up(delays)
    data["v(darl_y_n)"] = [2.3] * len(data["time"])
    with pytest.raises(darlington.StudyError, match="darl A rise to Y_N"):
        darlington.edges(data, LEVELS, TIMES)


def test_an_output_before_its_input_fails():
    delays = {prefix: {"y_rise": 16e-12, "y_fall": 72e-12, "y_n_fall": 40e-12, "y_n_rise": 14e-12}
              for prefix in darlington.GATES}
    delays["conv"]["y_rise"] = -5e-12
    with pytest.raises(darlington.StudyError, match="before A"):
        darlington.edges(made_up(delays), LEVELS, TIMES)


# HEADER
def test_the_temperature_replaces_the_one_temp_line(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* typ\n.temp 27\n.param vdd=3.3\n")
    written = darlington.temperature_header(header, -40.0, tmp_path / "run")
    assert open(written).read() == "* typ\n.temp -40\n.param vdd=3.3\n"
    assert os.path.basename(written) == "header_m40c.spice"


@pytest.mark.parametrize("text", ["* typ\n.param vdd=3.3\n", "* typ\n.temp 27\n.TEMP 125\n"])
def test_a_header_without_one_temp_line_fails(tmp_path, text):
    header = tmp_path / "header.spice"
    header.write_text(text)
    with pytest.raises(darlington.StudyError, match=".temp lines, not one"):
        darlington.temperature_header(header, 125.0, tmp_path)


def test_a_missing_header_fails(tmp_path):
    with pytest.raises(darlington.StudyError, match="nowhere.spice"):
        darlington.temperature_header(tmp_path / "nowhere.spice", 125.0, tmp_path)


# BENCH SET-UP
def environment(tmp_path, netlist=None):
    header = tmp_path / "header.spice"
    header.write_text("* typ\n.temp 27\n.param vdd=3.3\n")
    return {"SIGNOFF_CORNER": "typ", "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "3.3", "SIGNOFF_DIR": str(tmp_path),
            "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist or SCHEMATIC)}


def run_of(tmp_path, netlist=None):
    return runner.from_environment(environment(tmp_path, netlist))


def test_a_netlist_missing_a_port_fails(tmp_path):
    with pytest.raises(darlington.StudyError, match="has ports A Y Y_N VCC VEE VCS, not"):
        darlington.Study(run_of(tmp_path, CASES / "dbuf_ports_no_vbb.spice"))


# Every netlist that the cell bench's source_parts refuses, with its message.
REFUSED = [
    ("dbuf_no_cb.spice", "no sg13_hv_nmos with its gate on NODE_B and the rest on VEE in erdal_dbuf_1 (C_B)"),
    ("dbuf_two_rs1.spice", "2 rppd from NODE_A to NODE_B in erdal_dbuf_1, not one (R_S1)"),
    ("dbuf_cb_finger_off_vee.spice", "XC_B3 of erdal_dbuf_1 touches NODE_B and is none of Q_S, R_S1, R_S2, C_B"),
    ("dbuf_qs_emitter_off_b.spice", "0 npn13G2 with the emitter on NODE_B in erdal_dbuf_1, not one (Q_S)"),
]


@pytest.mark.parametrize("name, message", REFUSED)
def test_a_netlist_that_the_cell_bench_refuses_fails_the_study(tmp_path, name, message):
    with pytest.raises(cell.CellBenchError, match=re.escape(message)):
        cell.source_parts(CASES / name, "erdal_dbuf_1")
    with pytest.raises(darlington.StudyError, match=re.escape(message)):
        darlington.Study(run_of(tmp_path, CASES / name))


def test_a_refused_netlist_fails_the_bench_and_prints_nothing(tmp_path, monkeypatch, capsys):
    for name, value in environment(tmp_path, CASES / "dbuf_qs_emitter_off_b.spice").items():
        monkeypatch.setenv(name, value)
    assert darlington.main([]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "darlington bench:" in captured.err and "(Q_S)" in captured.err


def replicas_of(study):
    lines, total, resistor = study.source_replicas()
    return {line.split()[0]: line.split()[1:] for line in lines}, total, resistor


def test_the_replicas_at_node_b_are_driven_from_the_darlington_gate(tmp_path):
    found, total, resistor = replicas_of(darlington.Study(run_of(tmp_path)))
    assert total == "i(vqs_node_b)"
    assert resistor == "-i(vqs_r_s1)"
    assert found["eqs_node_a"] == ["qs_node_a", "0", "xdarl.node_a", "0", "1"]
    assert found["eqs_node_b"] == ["qs_drive", "0", "xdarl.node_b", "0", "1"]
    assert found["xqs_r_s1"] == ["qs_node_a", "qs_r_s1", "0", "rppd", "w=2e-6", "l=5.4e-6", "m=1", "b=0"]
    assert found["xqs_r_s2"] == ["qs_r_s2", "0", "0", "rppd", "w=2e-6", "l=11.6e-6", "m=1", "b=0"]
    assert found["xqs_c_b"] == ["0", "qs_c_b", "0", "0", "sg13_hv_nmos", "w=20u", "l=1u", "ng=4", "m=1"]


def test_c_b_split_into_fingers_is_copied_finger_by_finger(tmp_path):
    found, _total, _resistor = replicas_of(darlington.Study(run_of(tmp_path, CASES / "dbuf_cb_fingers.spice")))
    fingers = {name: words for name, words in found.items() if name.startswith("xqs_c_b")}
    assert sorted(fingers) == [f"xqs_c_b_{index}" for index in range(4)]
    assert all(words[4:] == ["sg13_hv_nmos", "w=5u", "l=1u"] for words in fingers.values())


def test_the_wiring_of_an_extraction_is_copied_from_the_gate_ports(tmp_path):
    """A wiring capacitor from node B to a port hangs from a copy of that port of the Darlington gate."""
    study = darlington.Study(run_of(tmp_path, EXTRACTED / "erdal_dbuf_1.spice"))
    found, _total, _resistor = replicas_of(study)
    copies = {name[len("eqs_copy_"):]: words[2] for name, words in found.items() if name.startswith("eqs_copy_")}
    ports = {port.lower(): net for port, net in darlington.Study.nets("darl").items()}
    assert copies["vcc"] == "vcc_darl" and copies["y_n"] == "darl_y_n"
    for net, driver in copies.items():
        assert driver == ports.get(net, f"xdarl.{net}"), net
    assert any(name.startswith("rqs_wire") for name in found)
    assert not any("xdut" in word for words in found.values() for word in words)


@pytest.mark.parametrize("currents, count", [(["i(vqs_r_s2)", "i(vqs_c_b)"], 0),
                                             (["i(vqs_r_s1)", "i(vqs_r_s1)", "i(vqs_c_b)"], 2)])
def test_a_replica_set_without_one_r_s1_fails(tmp_path, monkeypatch, currents, count):
    study = darlington.Study(run_of(tmp_path))
    monkeypatch.setattr(cell, "source_replicas", lambda gate: (["vqs_node_b qs_drive qs_node_b 0"], "i(vqs_node_b)",
                                                               currents))
    with pytest.raises(darlington.StudyError, match=f"have {count} i\\(vqs_r_s1\\), not one"):
        study.source_replicas()


def test_a_replica_error_of_the_cell_bench_fails_the_study(tmp_path):
    study = darlington.Study(run_of(tmp_path))
    parts, nodes = study.source
    finger = parts["C_B"][0].__class__("XC_B", ("QS_C", "NODE_B", "VEE", "VEE"), model="sg13_hv_nmos")
    study.source = ({**parts, "C_B": [finger]}, nodes)
    with pytest.raises(darlington.StudyError, match="C_B \\(XC_B\\) has a terminal on QS_C"):
        study.source_replicas()


def test_a_missing_helper_netlist_fails(tmp_path):
    with pytest.raises(darlington.StudyError, match="no such file"):
        darlington.Study(run_of(tmp_path), extracted=tmp_path / "nowhere")


def test_the_replicas_are_the_drawn_parts():
    parts = darlington.replica_parts(SCHEMATIC)
    assert parts == {"Q_D": "npn13G2 Nx=1", "R_D": "rppd w=1e-6 l=8.9e-6 m=1 b=0"}
    assert len(darlington.sink_parts(EXTRACTED / "erdal_buf_1.spice")) == 2


def test_a_load_drop_is_taken_across_the_resistor_in_either_orientation():
    path = CASES / "extracted_load_rc.spice"
    assert darlington.load_resistor(path, "erdal_buf_1", "Y_U") == (["l=2.04u", "w=2u", "b=0"], "VCC__label4xt3", "y_u")
    assert darlington.load_resistor(path, "erdal_buf_1", "Y_N_U")[1:] == ("VCC__label4xt2", "y_n_u__a_1_2t0")


def test_a_load_net_without_its_resistor_fails():
    with pytest.raises(darlington.StudyError, match="0 rppd from VCC to Y"):
        darlington.load_resistor(CASES / "extracted_load_rc.spice", "erdal_buf_1", "Y")


def test_a_missing_or_garbled_waveform_fails(tmp_path, monkeypatch):
    study = darlington.Study(run_of(tmp_path))
    monkeypatch.setattr(study, "simulate", lambda *args: "")
    with pytest.raises(darlington.StudyError, match="No such file"):
        study.waves("", [], [], "missing", ["v(a)"])
    (tmp_path / "garbled.data").write_text("time v(a)\n0 3.3\n1e-12 three\n")
    with pytest.raises(darlington.StudyError, match="not a number"):
        study.waves("", [], [], "garbled", ["v(a)"])


def test_a_missing_or_garbled_result_line_fails():
    with pytest.raises(runner.BenchError, match="printed no peak"):
        runner.results("RESULT rest 1e-6\n", ["peak", "rest"])
    with pytest.raises(runner.BenchError, match="unreadable result line"):
        runner.results("RESULT peak 5e-4 A\nRESULT rest 1e-6\n", ["peak", "rest"])


def test_static_figures_need_a_live_replica():
    values = {"conv_replica0": -1e-3, "conv_replica1": 1e-3}
    with pytest.raises(darlington.StudyError, match="replica load 1 carries"):
        darlington.static_figures(values)


def test_a_failed_ngspice_run_fails_the_bench_and_prints_nothing(tmp_path, monkeypatch, capsys):
    header = tmp_path / "header.spice"
    header.write_text("* typ\n.lib /nonexistent/cornerHBT.lib hbt_typ\n.temp 27\n.param vdd=3.3\n")
    for name, value in dict(environment(tmp_path), SIGNOFF_HEADER=str(header)).items():
        monkeypatch.setenv(name, value)
    assert darlington.main([]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "darlington bench:" in captured.err


# CROSS-CHECKS AT TYP
# Each kind of study figure against a hand calculation or a second simulation.
def typ_run(folder, netlist):
    paths = [EXTRACTED / f"{name}.spice" for name in ("erdal_bias_1", "erdal_buf_1", "erdal_latch_1")] + [netlist]
    missing = [str(path) for path in paths if not path.exists()]
    assert not missing, f"build the extracted netlists first (make all): {missing}"
    limits = config.load_limits(LIMITS)
    corner = config.corner(limits, "typ")
    process = next(table["process"] for table in limits["corner"] if table["name"] == "typ")
    models = spice._models(corner)
    if not any("cornerMOShv.lib" in line for line in models):  # C_B and C_D are thick-oxide MOS
        folder_of_models = os.path.join(kit.kit_root(), "libs.tech", "ngspice", "models")
        models.append(f".lib {os.path.join(folder_of_models, 'cornerMOShv.lib')} mos_{process}")
    header = folder / "header.spice"
    header.write_text("\n".join(["* typ", *models, f".temp {corner['temp']:g}", f".param vdd={corner['vdd']:g}", ""]))
    run_folder = folder / "run"
    run_folder.mkdir()
    return runner.Run(corner="typ", temp=corner["temp"], vdd=corner["vdd"], folder=str(run_folder),
                      header=str(header), netlist=str(netlist))


@pytest.fixture(scope="module")
def study(tmp_path_factory):
    return darlington.Study(typ_run(tmp_path_factory.mktemp("study"), EXTRACTED / "erdal_dbuf_1.spice"))


@pytest.fixture(scope="module")
def static(study):
    return darlington.static_run(study)


@pytest.fixture(scope="module")
def delays(study):
    return {load: darlington.delay_run(study, load) for load in darlington.SLOPE_LOADS}


@pytest.fixture(scope="module")
def slopes(delays):
    return {prefix: {edge: darlington.slope({load: delays[load][prefix][edge] for load in delays})
                     for edge in delays[darlington.SLOPE_LOADS[0]][prefix]} for prefix in darlington.GATES}


# A factor of 2 is 100 % off, and the rise slope of either gate is under a fifth of its fall slope.
HAND_TOLERANCE = 0.15


def test_conventional_fall_slope_against_its_sink(static, slopes):
    """While Y_N falls, Q5 is cut off and R_F3 + R_F4 alone discharge C_L through half the swing."""
    swing = static["conv"]["swings"]["Y_N"]
    estimate = swing / 2 / darlington.mean(static["sink"])
    assert slopes["conv"]["y_n_fall"] == pytest.approx(estimate, rel=HAND_TOLERANCE)
    assert slopes["conv"]["y_n_rise"] != pytest.approx(estimate, rel=HAND_TOLERANCE)


def test_darlington_fall_slope_under_the_standing_qd_bound(static, slopes):
    """Q_D's standing current alone would give this slope, and its burst can only make the fall faster."""
    swing = static["darl"]["swings"]["Y_N"]
    bound = swing / 2 / darlington.mean(static["qd"])
    assert 0 < slopes["darl"]["y_n_fall"] < bound * (1 + HAND_TOLERANCE / 3)


def measured_by_ngspice(study, static, load, folder):
    """50 % delays of Y_N of both gates from ngspice's own meas, in a second run at one load."""
    rise, fall, stop = darlington.SETTLE, darlington.SETTLE + darlington.EDGE_GAP, \
        darlington.SETTLE + 2 * darlington.EDGE_GAP
    drive = spice.Drive("A", 0).to(rise, 1, darlington.SLEW).to(fall, 0, darlington.SLEW)
    input_middle = sum(study.input) / 2
    control = [f"tran 2p {stop:g} 0 {darlington.FAST_STEP:g} uic"]
    names = []
    for prefix in darlington.GATES:
        levels = [static[prefix]["levels"][index]["Y_N"] for index in (0, 1)]
        middle = sum(levels) / 2
        for edge, sense, start in (("fall", "rise", rise - darlington.LEAD), ("rise", "fall", fall - darlington.LEAD)):
            name = f"{prefix}_{edge}"
            control.append(f"meas tran {name} trig v(a) val={input_middle:.6f} td={start:g} {sense}=1 "
                           f"targ v({prefix}_y_n) val={middle:.6f} td={start:g} {edge}=1")
            names.append(name)
    second = dataclasses.replace(study.run, folder=str(folder))
    os.makedirs(folder, exist_ok=True)
    text = runner.deck("Darlington study: second run of Y_N", second, study.body(darlington.GATES, load, drive),
                       control + runner.report(names))
    return runner.results(runner.simulate(text, str(folder), "second"), names)


def test_y_n_delays_and_slopes_against_ngspice_meas(study, static, delays, slopes, tmp_path):
    second = {load: measured_by_ngspice(study, static, load, tmp_path / f"load_{index}")
              for index, load in enumerate(darlington.SLOPE_LOADS)}
    for prefix in darlington.GATES:
        for edge in ("fall", "rise"):
            for load in darlington.SLOPE_LOADS:
                assert delays[load][prefix][f"y_n_{edge}"] == pytest.approx(second[load][f"{prefix}_{edge}"],
                                                                            rel=0.05, abs=0.5e-12), (prefix, edge, load)
            lighter, heavier = darlington.SLOPE_LOADS
            other = (second[heavier][f"{prefix}_{edge}"] - second[lighter][f"{prefix}_{edge}"]) / (heavier - lighter)
            assert slopes[prefix][f"y_n_{edge}"] == pytest.approx(other, rel=0.1), (prefix, edge)
        assert slopes[prefix]["y_n_rise"] < slopes[prefix]["y_n_fall"] / 2


def test_darlington_switch_current_against_r_s1_and_q_s(static):
    """The switch current through both loads is R_S1's current and Q_S's, less base currents."""
    for index, switch in enumerate(static["darl"]["tails"]):
        assert switch == pytest.approx(static["rs1"][index] + static["qs"][index], rel=0.02), index


def test_conventional_supply_current_against_its_parts(static):
    """The conventional gate's supply is its switch current and the two follower sinks. Y's sink in one
    state is Y_N's in the other, because both followers are drawn alike."""
    for index, supply in enumerate(static["conv"]["supplies"]):
        parts = static["conv"]["tails"][index] + static["sink"][index] + static["sink"][1 - index]
        assert supply == pytest.approx(parts, rel=0.02), index


# Q_S AGAINST THE DEVICE
# The study's own burst run on a copy of the netlist with a 0 V source in series with the emitters of
# Q_S and Q_D, the parts read from the netlist as drawn. The figure is set against the device's
# emitter current in the same run, on the schematic and on the extraction. A second run with A rising
# and then falling gives the device's peak while A falls and Q_D's standing current.
# In the runs of 1204f3b at typ and 27 C the figure on the extraction was 0.2832 mA against 0.2819 mA
# through the emitter, at rest 8.89 against 8.76 uA, and the device peaked at 0.038 mA while A fell.
# The study's replicas of 1feef85, without the wires, read 0.422 mA and 2.70 uA on the same extraction.
ACROSS_DEVICE = 0.02
REST_ACROSS = 1e-6  # A, the resting figure against the device
QD_ACROSS = 0.03


def probed(source, folder):
    """A copy of a netlist of erdal_dbuf_1 with vqs_probe and vqd_probe in series with the emitters of Q_S
    and Q_D, each found by its nets."""
    circuit = netlist.read(source, darlington.DARLINGTON, netlist.EXTRACTED)
    node_a, output = circuit.net_nodes("NODE_A"), circuit.net_nodes("Y_N")
    found = {"qs": [element for element in circuit.instances("npn13g2") if element.nets[2].lower() == "node_b"],
             "qd": [element for element in circuit.instances("npn13g2")
                    if element.nets[0].lower() in output and element.nets[1].lower() in node_a]}
    text = Path(source).read_text()
    for name, elements in found.items():
        assert len(elements) == 1, f"{source}: {name} is {[element.name for element in elements]}"
        line = elements[0].line
        assert text.count(line + "\n") == 1, line
        words = line.split()
        emitter, words[3] = words[3], f"{name}_emitter"
        text = text.replace(line + "\n", f"{' '.join(words)}\nv{name}_probe {name}_emitter {emitter} 0\n")
    path = folder / "erdal_dbuf_1_probed.spice"
    path.write_text(text)
    return path


def both_edges(study, folder):
    """Q_S's emitter current at its peak while A rises and while it falls, and Q_D's standing current
    from its replica and from the device, all with A low."""
    rise, fall = darlington.SETTLE, darlington.SETTLE + darlington.EDGE_GAP
    stop = fall + darlington.BURST_WINDOW
    drive = spice.Drive("A", 0).to(rise, 1, darlington.SLEW).to(fall, 0, darlington.SLEW)
    source, total, _resistor = study.source_replicas()
    body = study.body(darlington.GATES, darlington.LOAD, drive, [*study._static_replicas(), *source])
    start = rise - darlington.LEAD
    control = [f"tran {darlington.BURST_STEP / 5:g} {stop:g} 0 {darlington.BURST_STEP:g} uic",
               f"let replica = {total}", "let device = i(v.xdarl.vqs_probe)",
               f"meas tran device_rising max device from={start:g} to={fall - darlington.LEAD:g}",
               f"meas tran device_falling max device from={fall - darlington.LEAD:g} to={stop:g}",
               f"meas tran replica_falling max replica from={fall - darlington.LEAD:g} to={stop:g}",
               f"meas tran qd_replica find i(vqd) at={start:g}",
               f"meas tran qd_device find i(v.xdarl.vqd_probe) at={start:g}"]
    names = ["device_rising", "device_falling", "replica_falling", "qd_replica", "qd_device"]
    os.makedirs(folder, exist_ok=True)
    run = dataclasses.replace(study.run, folder=str(folder))
    text = runner.deck("Darlington study: Q_S with A rising and falling", run, body, control + runner.report(names))
    return runner.results(runner.simulate(text, str(folder), "both_edges"), names)


@pytest.fixture(scope="module", params=["schematic", "extraction"])
def against_device(request, tmp_path_factory):
    source = SCHEMATIC if request.param == "schematic" else EXTRACTED / "erdal_dbuf_1.spice"
    folder = tmp_path_factory.mktemp(request.param)
    study = darlington.Study(typ_run(folder, source))
    study.run = dataclasses.replace(study.run, netlist=str(probed(source, folder)))
    (peak, rest), (device_peak, device_rest) = darlington.burst_run(study, study.run.temp,
                                                                    probes=["i(v.xdarl.vqs_probe)"])
    return {"peak": peak, "rest": rest, "device_peak": device_peak, "device_rest": device_rest,
            **both_edges(study, folder / "edges")}


def test_qs_peak_against_the_device(against_device):
    found = against_device
    assert found["peak"] == pytest.approx(found["device_peak"], rel=ACROSS_DEVICE)
    assert found["device_rising"] == pytest.approx(found["device_peak"], rel=ACROSS_DEVICE)


def test_qs_rest_against_the_device(against_device):
    found = against_device
    assert found["rest"] == pytest.approx(found["device_rest"], abs=REST_ACROSS)


def test_the_peak_while_a_falls_does_not_pass_for_the_rise(against_device):
    """A figure taken while A falls, or half the burst, falls outside the comparison above."""
    found = against_device
    assert found["device_falling"] < (1 - ACROSS_DEVICE) * found["peak"] / 2
    assert found["replica_falling"] < (1 - ACROSS_DEVICE) * found["peak"] / 2
    assert found["peak"] - found["rest"] > 10 * REST_ACROSS


def test_qd_replica_against_the_device(against_device):
    found = against_device
    assert found["qd_replica"] == pytest.approx(found["qd_device"], rel=QD_ACROSS)
