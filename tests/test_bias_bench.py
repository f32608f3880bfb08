import math
import os
import re

import pytest

from conftest import CASES, ROOT
from erdal import cells, kit, netlist, ngspice
from erdal.benches import bias, runner
from erdal.characterize import setup, spice

RAMP_OUTPUT = CASES / "bias_ramp_typ.out"
COLD_OUTPUT = CASES / "bias_op_slow_cold.out"
LIMITS = ROOT / "signoff" / "erdal.limits.toml"
RATING = cells.CELLS[cells.BIAS]["rating"]
TYP = setup.corner(LIMITS, "typ")
SLOW = setup.corner(LIMITS, "slow")
SCHEMATIC = netlist.read(ROOT / "cells" / "erdal_bias_1.spice", cells.BIAS)


def ramp_text():
    return RAMP_OUTPUT.read_text()


def ramp_values():
    return runner.results(ramp_text(), ["points", *bias.QUANTITIES])


def floor_at(corner):
    return bias.FLOOR_SHARE * bias.hand_loop(corner["vdd"])[0]


def cold_names():
    return bias.operating_point_deck(runner.Run("slow", -40.0, SLOW["vdd"], ".", "header", "cells"), [],
                                     bias.hand_loop(SLOW["vdd"])[1])[1]


def environment(tmp_path, **changes):
    header, cells = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* typ\n")
    cells.write_text("* cells\n")
    values = {"SIGNOFF_CORNER": "typ", "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "3.3", "SIGNOFF_DIR": str(tmp_path),
              "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(cells)}
    values.update(changes)
    return {name: value for name, value in values.items() if value is not None}


# RUNNER
def test_the_environment_gives_the_run(tmp_path):
    run = runner.from_environment(environment(tmp_path))
    assert (run.corner, run.temp, run.vdd, run.folder) == ("typ", 27.0, 3.3, str(tmp_path))


@pytest.mark.parametrize("changes, message", [
    ({"SIGNOFF_DIR": None}, "SIGNOFF_DIR is not set"),
    ({"SIGNOFF_TEMP": "hot"}, "SIGNOFF_TEMP = 'hot' is not a number"),
    ({"SIGNOFF_VDD": "nan"}, "SIGNOFF_VDD = 'nan' is not a finite number"),
    ({"SIGNOFF_NETLIST": "/nonexistent/cells.spice"}, "/nonexistent/cells.spice: no such file"),
])
def test_a_missing_or_garbled_environment_fails(tmp_path, changes, message):
    with pytest.raises(runner.BenchError, match=re.escape(message)):
        runner.from_environment(environment(tmp_path, **changes))


def test_results_are_read_from_the_ramp():
    values = ramp_values()
    assert values["points"] == 417
    assert values["drop_free"] == pytest.approx(0.149754)
    assert values["tail_rated"] == pytest.approx(0.000995771)


@pytest.mark.parametrize("old, new, message", [
    ("RESULT tail_free 0.000999827", "RESULT tail_free nan", "unreadable result line: 'RESULT tail_free nan'"),
    ("RESULT tail_free 0.000999827", "RESULT tail_free 1e999", "tail_free is not a finite number"),
    ("RESULT tail_rated 0.000995771\n", "", "ngspice printed no tail_rated"),
    ("RESULT icc_free 0.00235756", "RESULT icc_free 2.35756m", "unreadable result line"),
    ("RESULT icc_free 0.00235756", "RESULT icc_free = 0.00235756", "unreadable result line"),
    ("RESULT points 417", "RESULT points 417\nRESULT points 417", "points was printed twice"),
])
def test_a_nan_missing_or_garbled_result_fails(old, new, message):
    text = ramp_text()
    assert old in text
    with pytest.raises(runner.BenchError, match=re.escape(message)):
        runner.results(text.replace(old, new), ["points", *bias.QUANTITIES])


def test_a_clean_run_passes_the_output_check():
    runner.check_output(ramp_text(), "ramp")


@pytest.mark.parametrize("text, message", [
    ((CASES / "bias_op_rescued_slow.out").read_text(), "needed a rescue to find its start"),
    ((CASES / "bias_op_refused_slow.out").read_text(), "needed a rescue to find its start"),
    ("Using SPARSE 1.3\nThe temperature limiting function received NaN.\n", "printed a NaN"),
    ("Note: Starting source stepping\n", "needed a rescue to find its start"),
    ("vcs_free    -nan    -nan\n", "printed a NaN"),
    ("doAnalyses: TRAN:  Timestep too small; initial timepoint\n", "did not converge"),
    ("Error: unknown subckt: xbias_free vcc_free 0 vcs_free vbb_free erdal_bias_2\n", "reported an error"),
])
def test_a_rescued_or_failed_run_fails(text, message):
    with pytest.raises(runner.BenchError, match=re.escape(message)):
        runner.check_output(text, "operating_point")


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_a_figure_that_is_not_finite_is_not_printed(value):
    with pytest.raises(runner.BenchError, match="figure icc_ma is"):
        runner.figure_lines({"vbb_drop_mv": 149.754, "icc_ma": value})


def test_figures_print_as_signoff_reads_them():
    assert runner.figure_lines({"vbb_drop_mv": 149.7538, "startup_ratio": 0.9999999}) == [
        "vbb_drop_mv = 149.754", "startup_ratio = 1"]


def test_a_deck_that_ngspice_cannot_read_fails(tmp_path):
    text = "* broken\nv1 a 0 1\nxbroken a 0 no_such_cell\n.control\nop\nquit\n.endc\n.end\n"
    with pytest.raises(runner.BenchError):
        runner.simulate(text, str(tmp_path), "broken")
    assert (tmp_path / "broken.log").exists()


# LIMITS AND NETLISTS
def test_startup_runs_at_the_rows_temperatures():
    assert bias.startup_temperatures(LIMITS) == {-40.0}


@pytest.mark.parametrize("path, message", [
    (CASES / "limits_short.toml", "no row with figure bias.startup_ratio"),
    (CASES / "limits_startup_no_temp.toml", "row bias_startup gives no temperatures in at"),
    (CASES / "limits_startup_empty_temp.toml", "row bias_startup gives no temperatures in at"),
    (CASES / "limits_garbled.toml", "not readable as TOML"),
    (CASES / "no_such_limits.toml", "No such file"),
])
def test_startup_temperatures_that_cannot_be_read_fail(path, message):
    with pytest.raises(bias.BiasBenchError, match=re.escape(message)):
        bias.startup_temperatures(path)


def test_bias_ports_follow_the_netlist():
    assert bias.bias_ports(CASES / "bias_ports_reordered.spice") == ["VEE", "VBB", "VCC", "VCS"]


@pytest.mark.parametrize("path, message", [
    (CASES / "bias_ports_no_vbb.spice", "has ports VCC VEE VCS, not VCC VEE VCS VBB"),
    (CASES / "plain_resistor.spice", "no subcircuit erdal_bias_1"),
    (CASES / "continuation_first.spice", "a continuation line comes first"),
])
def test_bias_ports_that_cannot_be_read_fail(path, message):
    with pytest.raises(bias.BiasBenchError, match=re.escape(message)):
        bias.bias_ports(path)


def test_the_tail_stage_is_erdal_buf_1_with_its_pair_on():
    circuit = netlist.read(ROOT / "cells" / "erdal_buf_1.spice", "erdal_buf_1")
    assert bias.stage("tail", circuit, *bias.TAIL_STAGE[1:]) == [
        ".subckt tail VCC VEE VCS VBB LOAD TAIL SOURCE",
        "XR_L1 VCC LOAD VEE rppd w=2e-6 l=2.04e-6 m=1 b=0",
        "XQ1 LOAD VCC EMITTER VEE npn13G2 Nx=1",
        "XR_SPLIT EMITTER TAIL VEE rppd w=2e-6 l=6.29e-6 m=1 b=0",
        "XQ3 SOURCE VCS TAIL_EMITTER VEE npn13G2 Nx=1",
        "XR_E TAIL_EMITTER VEE VEE rppd w=2e-6 l=4.36e-6 m=1 b=0",
        ".ends"]


def test_the_reference_stage_has_its_base_on_vbb():
    circuit = netlist.read(ROOT / "cells" / "erdal_or2_1.spice", "erdal_or2_1")
    lines = bias.stage("reference", circuit, *bias.REFERENCE_STAGE[1:])
    assert "XQ3 LOAD VBB EMITTER VEE npn13G2 Nx=1" in lines
    assert "XQ4 SOURCE VCS TAIL_EMITTER VEE npn13G2 Nx=1" in lines
    assert "XR_E TAIL_EMITTER VEE VEE rppd w=2e-6 l=4.36e-6 m=1 b=0" in lines


@pytest.mark.parametrize("path, ties, message", [
    (CASES / "erdal_buf_1_two_sources.spice", {"A": "VCC"}, "found Q1 Q3"),
    (ROOT / "cells" / "erdal_buf_1.spice", {}, "Q1 of the stage reaches pin A"),
])
def test_a_stage_that_cannot_be_built_fails(path, ties, message):
    circuit = netlist.read(path, "erdal_buf_1")
    with pytest.raises(bias.BiasBenchError, match=re.escape(message)):
        bias.stage("tail", circuit, bias.TAIL_STAGE[1], ties)


@pytest.mark.parametrize("rating, counts", [
    ({"VBB": 16, "VCS": 40}, (16, 24)),
    ({"VBB": 16, "VCS": 16}, (16, 0)),
])
def test_the_rated_load_is_built_from_stages(rating, counts):
    assert bias.load_counts(rating) == counts


def test_more_vbb_bases_than_tail_bases_fail():
    with pytest.raises(bias.BiasBenchError, match="17 VBB bases and 16 VCS bases"):
        bias.load_counts({"VBB": 17, "VCS": 16})


def test_the_circuit_places_the_rated_load_on_one_copy():
    lines = bias.circuit(["VEE", "VBB", "VCC", "VCS"], ROOT / "cells", RATING)
    assert "xbias_free 0 vbb_free vcc_free vcs_free erdal_bias_1" in lines
    assert "xbias_rated 0 vbb_rated vcc_rated vcs_rated erdal_bias_1" in lines
    references = [line for line in lines if line.endswith(" erdal_bias_reference_stage")]
    tails = [line for line in lines if line.startswith("xtail_")]
    assert len(references) == 16 and len(tails) == 24
    assert all(" vcs_rated vbb_rated " in line for line in references + tails)
    assert "vprobe_free tail_free source_free 0" in lines
    assert "vprobe_rated tail_rated source_rated 0" in lines


# FIGURES
def test_figures_of_the_typ_ramp():
    figures = bias.figures(ramp_values(), floor_at(TYP))
    assert figures["vbb_drop_mv"] == pytest.approx(149.754)
    assert figures["vbb_load_mv"] == pytest.approx(3.146)
    assert figures["tail_load_pct"] == pytest.approx((0.000999827 - 0.000995771) / 0.000999827 * 100)
    assert figures["icc_ma"] == pytest.approx(2.35756)
    assert "startup_ratio" not in figures


@pytest.mark.parametrize("drop_rated", [0.149754 + 0.002, 0.149754 - 0.002])
def test_a_vbb_shift_either_way_is_its_size(drop_rated):
    values = dict(ramp_values(), drop_rated=drop_rated, drop_rated_check=drop_rated)
    assert bias.figures(values, floor_at(TYP))["vbb_load_mv"] == pytest.approx(2.0)


@pytest.mark.parametrize("tail_rated", [0.000999827 * 1.03, 0.000999827 * 0.97])
def test_a_tail_change_either_way_is_its_size(tail_rated):
    values = dict(ramp_values(), tail_rated=tail_rated, tail_rated_check=tail_rated)
    assert bias.figures(values, floor_at(TYP))["tail_load_pct"] == pytest.approx(3.0)


def test_points_up_to_the_limit_pass():
    bias.check_ramp(dict(ramp_values(), points=bias.MAX_POINTS))


def test_points_past_the_limit_fail():
    with pytest.raises(bias.BiasBenchError, match="time points, over the limit"):
        bias.check_ramp(dict(ramp_values(), points=bias.MAX_POINTS + 1))


@pytest.mark.parametrize("name, share", [("drop_rated", 0.99), ("load_free", -0.99)])
def test_a_voltage_that_moved_up_to_the_limit_passes(name, share):
    values = ramp_values()
    values[f"{name}_check"] = values[name] + share * bias.SETTLED_VOLTS
    bias.check_ramp(values)


@pytest.mark.parametrize("name, share", [("drop_rated", 1.01), ("load_free", -1.01)])
def test_a_voltage_that_moved_past_the_limit_fails(name, share):
    values = ramp_values()
    values[f"{name}_check"] = values[name] + share * bias.SETTLED_VOLTS
    with pytest.raises(bias.BiasBenchError, match=f"{name} moved .* it has not settled"):
        bias.check_ramp(values)


@pytest.mark.parametrize("share, settled", [(0.99, True), (1.01, False), (-1.01, False)])
def test_a_current_must_settle_to_its_share(share, settled):
    values = ramp_values()
    values["tail_free_check"] = values["tail_free"] * (1 + share * bias.SETTLED_SHARE)
    if settled:
        bias.check_ramp(values)
    else:
        with pytest.raises(bias.BiasBenchError, match="tail_free moved"):
            bias.check_ramp(values)


@pytest.mark.parametrize("name", ["tail_free", "tail_rated", "icc_free"])
def test_no_current_fails(name):
    values = dict(ramp_values(), **{name: 0.0, f"{name}_check": 0.0})
    with pytest.raises(bias.BiasBenchError, match=f"{name} is 0 A; no current flows"):
        bias.figures(values, floor_at(TYP))


@pytest.mark.parametrize("free, rated, worst", [
    (0.97, 1.02, 0.97), (1.02, 0.97, 0.97), (1.04, 0.97, 1.04), (0.97, 1.04, 1.04)])
def test_the_startup_ratio_is_the_one_farthest_from_one(free, rated, worst):
    values = ramp_values()
    dc = {"tail_free": values["tail_free"] / free, "tail_rated": values["tail_rated"] / rated}
    assert bias.figures(values, floor_at(TYP), dc)["startup_ratio"] == pytest.approx(worst)


def test_no_current_at_the_operating_point_fails():
    with pytest.raises(bias.BiasBenchError, match="tail_rated is 0 A at the operating point"):
        bias.figures(ramp_values(), floor_at(TYP), {"tail_free": 0.001, "tail_rated": 0.0})


# START-UP
def test_a_stuck_start_fails():
    """Both solves stuck at 2 nA: their ratio is 1, and the floor must still fail the run."""
    values = runner.results((CASES / "bias_ramp_stuck.out").read_text(), ["points", *bias.QUANTITIES])
    dc = runner.results((CASES / "bias_op_stuck.out").read_text(), list(bias.TAILS))
    assert [values[name] / dc[name] for name in bias.TAILS] == [1.0, 1.0]
    with pytest.raises(bias.BiasBenchError, match="tail_free is 2e-09 A after the ramp, under the floor"):
        bias.figures(values, floor_at(SLOW), dc)


@pytest.mark.parametrize("name", bias.TAILS)
@pytest.mark.parametrize("share, passes", [(0.99, False), (1.01, True)])
def test_a_ramp_tail_near_the_floor(name, share, passes):
    floor = floor_at(TYP)
    values = dict(ramp_values(), **{name: share * floor, f"{name}_check": share * floor})
    if passes:
        bias.figures(values, floor)
    else:
        with pytest.raises(bias.BiasBenchError, match=f"{name} is .* after the ramp, under the floor"):
            bias.figures(values, floor)


@pytest.mark.parametrize("name", bias.TAILS)
@pytest.mark.parametrize("share, passes", [(0.99, False), (1.01, True)])
def test_an_operating_point_tail_near_the_floor(name, share, passes):
    floor = floor_at(TYP)
    values = ramp_values()
    dc = dict({tail: values[tail] for tail in bias.TAILS}, **{name: share * floor})
    if passes:
        ratio = bias.figures(values, floor, dc)["startup_ratio"]
        assert ratio == pytest.approx(values[name] / (share * floor))
    else:
        with pytest.raises(bias.BiasBenchError, match=f"{name} is .* at the operating point, under the floor"):
            bias.figures(values, floor, dc)


def test_the_floor_is_a_share_of_the_hand_tail():
    # hand inputs: 260 ohm per square and 17.5 ohm at each end of a 2 um wide rppd, Vbe 0.85 V
    reference = 260 * 7.4 / 2 + 2 * 17.5
    emitter = 260 * 4.36 / 2 + 2 * 17.5
    tail = (3.3 - 2 * 0.85) / (reference + emitter)
    assert bias.hand_loop(3.3)[0] == pytest.approx(tail, rel=1e-6)
    assert bias.resistance(SCHEMATIC, "R_BLEED") == pytest.approx(260 * 8 / 0.5 + 2 * 70)



def test_the_coldest_slow_tails_clear_the_floor():
    dc = runner.results(COLD_OUTPUT.read_text(), cold_names())
    bias.check_floor(dc, floor_at(SLOW), "at the operating point")


def test_a_supply_under_two_vbe_has_no_hand_tail():
    with pytest.raises(bias.BiasBenchError, match="no headroom for two Vbe"):
        bias.hand_loop(2 * bias.VBE)


def test_the_start_up_solve_sets_the_loop_of_both_copies():
    tail, voltages = bias.hand_loop(TYP["vdd"])
    run = runner.Run("typ", -40.0, TYP["vdd"], ".", "header", "cells")
    text, names = bias.operating_point_deck(run, ["* body"], voltages)
    nodeset = [line for line in text.splitlines() if line.startswith(".nodeset")]
    assert len(nodeset) == 1
    for copy in bias.COPIES:
        assert f"v(vcs_{copy})={voltages['VCS']:.4f}" in nodeset[0]
        assert f"v(xbias_{copy}.drive)={voltages['DRIVE']:.4f}" in nodeset[0]
        assert f"drive_{copy}" in names and f"reference_emitter_{copy}" in names
    assert voltages["VCS"] - voltages["REFERENCE_EMITTER"] == pytest.approx(bias.VBE)
    assert voltages["REFERENCE_EMITTER"] == pytest.approx(tail * bias.resistance(SCHEMATIC, "R_E1"))
    assert TYP["vdd"] - voltages["DRIVE"] == pytest.approx(tail * bias.resistance(SCHEMATIC, "R_REF"))


def test_an_operating_point_is_read_with_its_loop():
    dc = runner.results(COLD_OUTPUT.read_text(), cold_names())
    assert dc["tail_free"] == pytest.approx(0.000758402)
    assert dc["vcs_rated"] == pytest.approx(1.41941)


@pytest.mark.parametrize("old, new, message", [
    ("RESULT tail_rated 0.000755885\n", "", "ngspice printed no tail_rated"),
    ("RESULT drive_free 2.31306", "RESULT drive_free", "unreadable result line: 'RESULT drive_free'"),
    ("RESULT vcs_rated 1.41941", "RESULT vcs_rated 1.41941 V", "unreadable result line"),
    ("RESULT tail_free 0.000758402", "RESULT tail_free -nan", "unreadable result line"),
])
def test_a_missing_or_garbled_operating_point_fails(old, new, message):
    text = COLD_OUTPUT.read_text()
    assert old in text
    with pytest.raises(runner.BenchError, match=re.escape(message)):
        runner.results(text.replace(old, new), cold_names())


def test_an_empty_operating_point_fails():
    with pytest.raises(runner.BenchError, match="ngspice printed no tail_free, tail_rated, drive_free"):
        runner.results("", cold_names())


def test_the_command_fails_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_DIR", "SIGNOFF_HEADER",
                 "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert bias.main([]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "SIGNOFF_CORNER is not set" in captured.err


# NGSPICE
@pytest.fixture(scope="module")
def typ_run(tmp_path_factory):
    """The bench at typ, with its start-up runs, on the schematic netlist of the bias cell."""
    folder = tmp_path_factory.mktemp("bias")
    try:
        models = os.path.join(kit.kit_root(), "libs.tech", "ngspice", "models")
    except kit.KitError as error:
        pytest.fail(f"the bench needs the kit: {error}")
    header = folder / "header.spice"
    header.write_text("* typ\n" + "".join(f".lib {models}/corner{library}.lib {section}\n" for library, section in
                                          (("HBT", "hbt_typ"), ("RES", "res_typ"), ("CAP", "cap_typ")))
                      + ".temp 27\n.param vdd=3.3\n")
    run = runner.Run(corner="typ", temp=27.0, vdd=3.3, folder=str(folder), header=str(header),
                     netlist=str(ROOT / "cells" / "erdal_bias_1.spice"))
    values, dc, floor = bias.measure(run, rating=RATING, startup=True)
    return values, dc, bias.figures(values, floor, dc)


def test_vbb_drop_is_the_half_load_times_the_tail(typ_run):
    values, _dc, figures = typ_run
    half_load = bias.resistance(SCHEMATIC, "R_HALF")
    assert figures["vbb_drop_mv"] == pytest.approx(values["tail_free"] * half_load * 1e3, rel=0.05)
    assert figures["vbb_drop_mv"] == pytest.approx(values["load_free"] / 2 * 1e3, rel=0.05)


def test_the_tail_against_the_hand_tail(typ_run):
    _values, _dc, figures = typ_run
    assert figures["tail_ma"] == pytest.approx(bias.hand_loop(TYP["vdd"])[0] * 1e3, rel=0.03)


def test_supply_current_against_a_hand_calculation(typ_run):
    """The reference loop and the replica each carry the hand tail, and Q2 the bleed current of VCS.
    Base currents are left out."""
    _values, _dc, figures = typ_run
    tail, voltages = bias.hand_loop(TYP["vdd"])
    bleed = voltages["VCS"] / bias.resistance(SCHEMATIC, "R_BLEED")
    assert figures["icc_ma"] == pytest.approx((2 * tail + bleed) * 1e3, rel=0.03)


def test_the_start_up_solve_lands_near_its_node_sets(typ_run):
    _values, dc, figures = typ_run
    _tail, voltages = bias.hand_loop(TYP["vdd"])
    for copy in bias.COPIES:
        for net in bias.LOOP_NETS:
            assert dc[bias.loop_result(copy, net)] == pytest.approx(voltages[net], abs=0.05), (copy, net)
    assert figures["startup_ratio"] == pytest.approx(1, abs=1e-3)


def test_load_figures_against_current_sinks(typ_run, tmp_path):
    """A second solve loads one bias cell with current sources in place of the rated load. Each sink
    copies, by a current-controlled source, the base current of one reference or tail stage fed by a
    third bias cell, times the stage counts of the rating."""
    _values, _dc, figures = typ_run
    references, tails = bias.load_counts(RATING)
    ports = bias.bias_ports(ROOT / "cells" / "erdal_bias_1.spice")
    body = [f".options {ngspice.OPTIONS} {ngspice.NO_RESCUE}", *bias.stages(ROOT / "cells"), f"vcc vcc 0 {TYP['vdd']:g}"]
    for copy in ("free", "sunk", "meter"):
        body += bias.probed_copy(copy, ports, f"{TYP['vdd']:g}")
    body += ["vreference_vbb vbb_meter reference_vbb 0", "vreference_vcs vcs_meter reference_vcs 0",
             "xreference vcc 0 reference_vcs reference_vbb reference_load reference_tail reference_tail "
             "erdal_bias_reference_stage",
             "vtail_vcs vcs_meter tail_vcs 0",
             "xtail vcc 0 tail_vcs vbb_meter tail_load tail_tail tail_tail erdal_bias_tail_stage",
             f"fsink_vbb vbb_sunk 0 vreference_vbb {references}",
             f"fsink_vcs_reference vcs_sunk 0 vreference_vcs {references}",
             f"fsink_vcs_tail vcs_sunk 0 vtail_vcs {tails}"]
    _tail, voltages = bias.hand_loop(TYP["vdd"])
    body.append(".nodeset " + " ".join(f"v({bias.loop_node(copy, net)})={voltages[net]:.4f}"
                                       for copy in ("free", "sunk", "meter") for net in bias.LOOP_NETS))
    quantities = {"drop_free": "v(vcc_free)-v(vbb_free)", "drop_sunk": "v(vcc_sunk)-v(vbb_sunk)",
                  "tail_free": "i(vprobe_free)", "tail_sunk": "i(vprobe_sunk)", "base": "i(vreference_vbb)"}
    control = ["op", *(f"let {name} = {expression}" for name, expression in quantities.items()),
               *runner.report(quantities)]
    header = tmp_path / "header.spice"
    header.write_text("\n".join(["* typ", *spice._models(TYP), f".temp {TYP['temp']:g}", ""]))
    run = runner.Run("typ", TYP["temp"], TYP["vdd"], str(tmp_path), str(header),
                     str(ROOT / "cells" / "erdal_bias_1.spice"))
    text = runner.deck(f"{cells.BIAS} loaded by current sinks", run, body, control)
    sunk = runner.results(runner.simulate(text, str(tmp_path), "sinks"), list(quantities))

    assert sunk["base"] > 0
    assert sunk["drop_sunk"] > sunk["drop_free"] and sunk["tail_sunk"] < sunk["tail_free"]
    vbb_load = (sunk["drop_sunk"] - sunk["drop_free"]) * 1e3
    tail_load = (sunk["tail_free"] - sunk["tail_sunk"]) / sunk["tail_free"] * 100
    assert figures["vbb_load_mv"] == pytest.approx(vbb_load, rel=0.03)
    assert figures["tail_load_pct"] == pytest.approx(tail_load, rel=0.03)


def test_a_loop_net_missing_from_the_netlist_fails(tmp_path):
    """ngspice ignores a node set on a net that does not exist; the start-up solve must not."""
    header = tmp_path / "header.spice"
    header.write_text("\n".join(["* typ", *spice._models(TYP), f".temp {TYP['temp']:g}",
                                  f".param vdd={TYP['vdd']:g}", ""]))
    run = runner.Run("typ", TYP["temp"], TYP["vdd"], str(tmp_path), str(header),
                     str(CASES / "bias_drive_renamed.spice"))
    with pytest.raises(runner.BenchError, match=re.escape("v(xbias_free.drive)")):
        bias.measure(run, rating=RATING, startup=True)
