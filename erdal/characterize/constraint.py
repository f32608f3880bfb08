import math
import os

from erdal import cells
from erdal.characterize import measure, spice, waveform

TRANSITIONS = (measure.TRANSITIONS[0], measure.TRANSITIONS[-1])  # clock and data, both ends of the index
# Q and Q_N are the latch's storage nodes, so a heavy load lengthens its setup: at 120 fF the data
# must arrive about 28 ps before the clock closes against 6 ps at 5 fF. Liberty's constraint tables
# have no load axis; they are taken at the lightest load of the index, as signoff's arcs check takes them.
LOAD = measure.LOADS[0]

# SEARCH
# Each search first proves its bracket and then halves it until a constraint is known to 1 ps. The
# bracket widens by half of both ramps, because slow edges move the point at which the latch decides.
RANGES = {"setup": (-24e-12, 40e-12), "hold": (-32e-12, 32e-12)}
RESOLUTION = 1e-12

# JUDGEMENT
# Every trial is judged on V(Q) - V(Q_N), the difference that the next stage reads.
CLOSE = 600e-12  # 50 % time of the closing clock edge, after the earliest data edge of any trial
AFTER = 500e-12  # simulated after it
PUSH_OUT = 0.1  # share by which the delay from D to the zero crossing may grow over its value with D far ahead
# A late D may move the difference towards itself by a quarter of its swing beyond what the closing edge
# alone does. Half of the held value is left, and the next stage's pair still steers nearly all of its tail.
# A captured output must end within the same share of the swing from its new value.
GLITCH = 0.25


class ConstraintError(RuntimeError):
    pass


def drives(cell, kind, data_rising, offset, clock_slew, data_slew):
    """Stimulus of one trial: the latch closes at CLOSE, and D moves offset before it (setup) or after it (hold).

    With no offset D never moves, which gives the disturbance of the closing edge alone."""
    latch = cells.CELLS[cell]["latch"]
    enable, data = latch["enable"], latch["data_in"]
    new = 1 if data_rising else 0
    clock = spice.Drive(enable, 1).to(CLOSE, 0, clock_slew)
    signal = spice.Drive(data, 1 - new)
    if offset is not None:
        signal.to(CLOSE - offset if kind == "setup" else CLOSE + offset, new, data_slew)
    return {enable: clock, data: signal}


def _check(time, values, name):
    if values is None or len(values) != len(time):
        found = "no" if values is None else len(values)
        raise ConstraintError(f"the trial has {found} values of {name} for {len(time)} time points")
    if not all(math.isfinite(value) for value in values):
        raise ConstraintError(f"a value of {name} is not finite")


def difference(time, output, complement):
    """V(Q) - V(Q_N) of one trial."""
    _check(time, output, "Q")
    _check(time, complement, "Q_N")
    return [high - low for high, low in zip(output, complement)]


def judge(time, data, output, complement, data_level, kind, data_rising, swing, reference=None, quiet=None):
    """Whether the latch kept the right value, and the delay from D to the zero crossing of a setup trial.

    output and complement are Q, which follows D, and Q_N. In a setup trial the difference must end at
    the new value, in a hold trial it must keep the value it held. swing is the static swing of the
    difference, from one value to the other, and reference the setup delay with D far ahead. quiet is
    the (time, difference) of a hold trial whose data never moves, so that only what the late D adds
    is judged."""
    if swing is None or not swing > 0:
        raise ConstraintError("a trial needs the static swing of Q - Q_N")
    sense = 1 if data_rising else -1
    moved = difference(time, output, complement)
    if moved[0] * sense >= 0:
        raise ConstraintError(f"Q - Q_N starts at {moved[0] * 1000:+.1f} mV, not at the old value")

    if kind == "setup":
        if (moved[-1] - moved[0]) * sense < (1 - GLITCH) * swing:
            return False, None
        _check(time, data, "D")
        try:
            data_time = waveform.crossing(time, data, data_level, data_rising, time[0], time[-1])
        except waveform.WaveformError as error:
            raise ConstraintError(f"D has no edge in the setup trial: {error}") from None
        delay = waveform.last_crossing(time, moved, 0.0, data_rising) - data_time
        if reference is not None and delay > reference * (1 + PUSH_OUT):
            return False, delay
        return True, delay

    if quiet is None:
        raise ConstraintError("a hold trial needs the run whose data never moves")
    quiet_time, quiet_moved = quiet
    if len(quiet_time) != len(quiet_moved) or len(quiet_time) < 2 or quiet_moved[-1] * sense >= 0:
        raise ConstraintError("the run whose data never moves does not hold the old value")
    towards = [(value - waveform.at(quiet_time, quiet_moved, moment)) * sense
               for moment, value in zip(time, moved) if quiet_time[0] <= moment <= quiet_time[-1]]
    if not towards:
        raise ConstraintError("the hold trial and its quiet run share no time")
    return max(towards) < GLITCH * swing, None


def bracket(kind, clock_slew, data_slew):
    """Search range and count of halvings for a pair of slews."""
    widen = (clock_slew + data_slew) / spice.SLEW_SHARE / 2
    low, high = RANGES[kind]
    low, high = low - widen, high + widen
    return low, high, math.ceil(math.log2((high - low) / RESOLUTION))


def search(trial, kind, clock_slew, data_slew):
    """The least offset at which trial(offset) works, by a bracketed bisection."""
    low, high, steps = bracket(kind, clock_slew, data_slew)
    if not trial(high):
        raise ConstraintError(f"{kind}: the latch fails even at {high * 1e12:g} ps")
    if trial(low):
        raise ConstraintError(f"{kind}: the latch still works at {low * 1e12:g} ps, below the search")
    for _step in range(steps):
        middle = (low + high) / 2
        if trial(middle):
            high = middle
        else:
            low = middle
    return high


def far_ahead(clock_slew, data_slew):
    """Lead of D at which the setup trial gives its reference delay, ahead of both ramps."""
    _low, high, _steps = bracket("setup", clock_slew, data_slew)
    return high + (clock_slew + data_slew) / spice.SLEW_SHARE


def simulator(cell, corner, netlists, folder, vdd_levels, kind, data_rising, clock_slew, data_slew, load, starts):
    """A function that runs one trial at an offset (None: D never moves) and returns its time, D, Q and Q_N."""
    entry = cells.CELLS[cell]
    data = entry["latch"]["data_in"]
    output, complement = [[pin for pin, function in entry["functions"].items() if function == name][0]
                          for name in ("IQ", "IQN")]
    count = [0]
    os.makedirs(folder, exist_ok=True)

    def simulate(offset):
        count[0] += 1
        name = f"trial{count[0]}"
        stimulus = drives(cell, kind, data_rising, offset, clock_slew, data_slew)
        text, names = spice.deck(cell, corner, netlists, stimulus, [load], CLOSE + AFTER, vdd_levels,
                                 [f"{name}.txt"], starts[measure.start_key(stimulus)])
        spice.run(text, folder, name)
        wave = spice.read(folder, [f"{name}.txt"], names)[0]
        return (wave["time"], *(wave[f"v({spice.node(pin)})"] for pin in (data, output, complement)))

    return simulate


def measure_one(cell, corner, netlists, folder, vdd_levels, kind, data_rising, clock_slew, data_slew, load, swing,
                starts):
    """One constraint at one pair of slews and one load, in s. swing is that of Q - Q_N."""
    data_level = sum(vdd_levels[cells.CELLS[cell]["latch"]["data_in"]]) / 2
    simulate = simulator(cell, corner, netlists, folder, vdd_levels, kind, data_rising, clock_slew, data_slew,
                         load, starts)
    reference = {}
    if kind == "hold":
        time, _signal, output, complement = simulate(None)
        reference["quiet"] = (time, difference(time, output, complement))
    else:
        works, delay = judge(*simulate(far_ahead(clock_slew, data_slew)), data_level, kind, data_rising, swing)
        if not works:
            raise ConstraintError("setup: the latch does not take data far ahead of the clock")
        reference["delay"] = delay

    def trial(offset):
        return judge(*simulate(offset), data_level, kind, data_rising, swing, reference.get("delay"),
                     reference.get("quiet"))[0]

    return search(trial, kind, clock_slew, data_slew)
