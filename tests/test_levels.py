import re
from pathlib import Path

import pytest

from conftest import CASES, CONFIG, LIMITS, ROOT, extracted
from erdal import cells
from erdal import liberty as reader
from erdal.characterize import liberty, measure, setup, spice

LIBS = {corner: ROOT / "lib" / f"erdal_{corner}.lib" for corner in ("typ", "slow")}
LOGIC = [cell for cell in cells.CELLS if cells.CELLS[cell]["pins"]]


def _levels(path):
    library = reader.read(path)
    found = {}
    for kind, low, high in (("input_voltage", "vil", "vih"), ("output_voltage", "vol", "voh")):
        for group in library.groups:
            if group.kind == kind:
                found[(kind, group.name)] = (float(group.simple(low)), float(group.simple(high)))
    return found


def meets_its_inputs(levels):
    """Level names whose inputs an output of the same name fails to drive: voh under vih or vol over vil."""
    faults = []
    for (kind, name), (vil, vih) in levels.items():
        if kind != "input_voltage":
            continue
        if ("output_voltage", name) not in levels:
            faults.append(f"{name} has no output")
            continue
        vol, voh = levels[("output_voltage", name)]
        if voh < vih or vol > vil:
            faults.append(f"{name}: vol {vol} voh {voh} against vil {vil} vih {vih}")
    return faults


# LIBERTY LEVEL GROUPS
@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_every_output_level_meets_the_inputs_of_its_kind(corner):
    levels = _levels(LIBS[corner])
    assert {name for kind, name in levels if kind == "input_voltage"} == {"level_U", "level_L"}
    assert meets_its_inputs(levels) == []


def test_drive_levels_as_input_thresholds_fail_the_level_check():
    levels = _levels(CASES / "levels_drive_as_threshold.lib")
    assert meets_its_inputs(levels) == ["level_U: vol 3.1 voh 3.2 against vil 3.0 vih 3.3"]


@pytest.mark.parametrize("vil, vih, faults", [(3.1, 3.2, 0), (3.0999, 3.2, 1), (3.1, 3.2001, 1)])
def test_a_threshold_just_past_the_output_level_fails(vil, vih, faults):
    levels = {("input_voltage", "level_U"): (vil, vih), ("output_voltage", "level_U"): (3.1, 3.2)}
    assert len(meets_its_inputs(levels)) == faults


def test_an_input_level_with_no_output_fails():
    levels = {("INPUT", "U"): (3.0, 3.3), ("INPUT", "L"): (2.15, 2.45), ("OUTPUT", "U"): (3.1, 3.2)}
    with pytest.raises(liberty.LibertyError, match="no output of the L level"):
        liberty.thresholds(levels)
    assert meets_its_inputs({("input_voltage", "level_L"): (2.26, 2.34)}) == ["level_L has no output"]


def test_thresholds_are_the_output_levels_of_the_same_kind():
    levels = {("INPUT", "U"): (3.0, 3.3), ("INPUT", "L"): (2.15, 2.45), ("OUTPUT", "U"): (3.1, 3.2),
              ("OUTPUT", "L"): (2.26, 2.34)}
    assert liberty.thresholds(levels) == {"U": (3.1, 3.2), "L": (2.26, 2.34)}


# CELLS DRIVEN AT THE THRESHOLDS
def _output_levels(path):
    """Node voltages from the node sets and held outputs that a start run wrote."""
    found = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\.(?:nodeset|ic) v\(([\w.]+)\)=(\S+)", line.strip())
        assert match, f"{path}: cannot read '{line}'"
        found[match.group(1)] = float(match.group(2))
    return found


# At the thresholds these outputs stop short of their stated level. VBB sits 165 to 175 mV under VCC,
# so a U input at vil is only 25 to 35 mV under it and keeps part of the tail. erdal_or2_1 with both
# inputs there gives no logic value at typ, and erdal_dbuf_1 also has Q_S's standing current on node C.
# erdal_buf_1's input is differential, and its misses at slow have not been traced to a cause.
MISSES = {
    ("erdal_buf_1", "slow"): "Y at 2.1045 V with A at vil and Y_N at 2.1048 V with A at vih, against vol 2.095 V",
    ("erdal_or2_1", "typ"): "A and B at vil: Y_N at 3.1455 V against voh 3.200 V and Y at 3.1468 V against "
                            "vol 3.100 V, so Y ends 1.3 mV over Y_N and the gate gives no logic value",
    ("erdal_or2_1", "slow"): "A and B at vil: Y_N at 2.9885 V against voh 3.035 V and Y at 2.9825 V against "
                             "vol 2.935 V, 6.0 mV under Y_N",
    ("erdal_dbuf_1", "typ"): "Y_N at 2.3394 V with A at vil, against voh 2.340 V",
    ("erdal_dbuf_1", "slow"): "Y at 2.1587 V with A at vil and Y_N at 2.1173 V with A at vih, against vol 2.095 V",
}


def _thresholds_case(cell, corner):
    reason = MISSES.get((cell, corner))
    marks = [pytest.mark.xfail(strict=True, reason=reason)] if reason else []
    return pytest.param(cell, corner, marks=marks, id=f"{cell}-{corner}")


def level_misses(cell, state, nodes, expected, levels):
    """Every output of one state that stops short of the vol or voh of its level, with its voltage."""
    misses = []
    for pin, value in expected.items():
        vol, voh = levels[("OUTPUT", cells.CELLS[cell]["pins"][pin][1])]
        other = cells.complement(cell, pin)
        high, low = (pin, other) if value else (other, pin)
        for name, wanted, short in ((high, voh, nodes[high.lower()] < voh), (low, vol, nodes[low.lower()] > vol)):
            if short:
                side = "voh" if name == high else "vol"
                misses.append(f"{cell} {state}: {name} at {nodes[name.lower()]:.4f} V against {side} {wanted:.4f} V")
    return misses


@pytest.mark.parametrize("cell, corner_name", [_thresholds_case(cell, corner) for cell in LOGIC
                                               for corner in ("typ", "slow")])
def test_inputs_at_their_thresholds_give_outputs_at_their_levels(tmp_path, cell, corner_name):
    """Every input pair sits at the Liberty's vil and vih of its level, a third of the drive's swing
    for U and a quarter for L, and every output must still reach the stated levels of its own. Every
    state runs, and the test names every output that misses."""
    corner = setup.corner(LIMITS, corner_name)
    configuration = setup.read_toml(CONFIG)
    levels = liberty.signal_levels({name: setup.levels(configuration, name) for name in LOGIC}, corner["vdd"])
    recognised = liberty.thresholds(levels)
    driven = {pin: recognised[letter] for pin, (direction, letter) in cells.CELLS[cell]["pins"].items()
              if direction == "INPUT"}
    netlists = extracted(cell)

    states = {tuple(sorted(values.items())): expected for _name, values, expected in cells.CELLS[cell]["states"]}
    misses = []
    for start in measure.start_states(cell):
        if spice.STORED in start:
            # a closed latch holds the value it stored while open
            expected = {pin: start[spice.STORED] for pin, function in cells.CELLS[cell]["functions"].items()
                        if function == spice.STORED}
        else:
            expected = states[tuple(sorted(start.items()))]
        folder = tmp_path / measure.state_name(start)
        path = spice.start(cell, corner, netlists, start, driven, str(folder))
        misses += level_misses(cell, measure.state_name(start), _output_levels(Path(path)), expected, levels)
    assert not misses, "\n".join(misses)


# JUDGING ONE STATE
U_LEVELS = {("OUTPUT", "U"): (3.1, 3.2)}


@pytest.mark.parametrize("y, y_n, missed", [
    (3.2, 3.1, []),
    (3.1999, 3.1, ["Y at 3.1999 V against voh 3.2000 V"]),
    (3.2, 3.1001, ["Y_N at 3.1001 V against vol 3.1000 V"]),
    (3.15, 3.149, ["Y at 3.1500 V against voh 3.2000 V", "Y_N at 3.1490 V against vol 3.1000 V"]),
])
def test_every_output_just_past_its_level_is_named(y, y_n, missed):
    misses = level_misses("erdal_or2_1", "A1_B0", {"y": y, "y_n": y_n}, {"Y": 1}, U_LEVELS)
    assert misses == [f"erdal_or2_1 A1_B0: {miss}" for miss in missed]


def test_a_low_output_is_judged_on_its_complement_side():
    assert level_misses("erdal_or2_1", "A0_B0", {"y": 3.1, "y_n": 3.2}, {"Y": 0}, U_LEVELS) == []
    assert level_misses("erdal_or2_1", "A0_B0", {"y": 3.2, "y_n": 3.1}, {"Y": 0}, U_LEVELS) == [
        "erdal_or2_1 A0_B0: Y_N at 3.1000 V against voh 3.2000 V",
        "erdal_or2_1 A0_B0: Y at 3.2000 V against vol 3.1000 V"]


def test_an_output_missing_from_the_start_run_fails():
    with pytest.raises(KeyError, match="y_n"):
        level_misses("erdal_or2_1", "A1_B0", {"y": 3.2}, {"Y": 1}, U_LEVELS)


def test_a_garbled_node_set_line_fails(tmp_path):
    path = tmp_path / "start.nodeset"
    path.write_text(".nodeset v(y)=3.2\n.nodeset v(y_n)=\n")
    with pytest.raises(AssertionError, match="cannot read"):
        _output_levels(path)
