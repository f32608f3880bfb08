import math
import os

from erdal import cells
from erdal.characterize import measure, spice, waveform

TRANSITIONS = (measure.TRANSITIONS[0], measure.TRANSITIONS[-1])  # clock and data, both ends of the index
# Q and Q_N are the latch's storage nodes, so a heavy load lengthens its setup: at 120 fF the data
# must arrive about 30 ps before the clock closes against 5 ps at 5 fF. Liberty's constraint tables
# have no load axis; they are taken at the lightest load of the index, as signoff's arcs check takes them.
LOAD = measure.LOADS[0]

# SEARCH
# Each search first proves its bracket and then halves it until a constraint is known to 1 ps. The
# bracket widens by half of both ramps, because slow edges move the point at which the latch decides.
RANGES = {"setup": (-24e-12, 40e-12), "hold": (-32e-12, 32e-12)}
RESOLUTION = 1e-12

# JUDGEMENT
CLOSE = 600e-12  # 50 % time of the closing clock edge, after the earliest data edge of any trial
AFTER = 500e-12  # simulated after it
GLITCH = 0.5  # share of the swing that an output may move towards the wrong value
PUSH_OUT = 0.01  # share by which the data-to-output delay may grow over its value at the bracket's top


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


def judge(time, data, output, data_level, kind, data_rising, swing, reference=None, quiet=None):
    """Whether the latch kept the right value, and the data-to-output delay of a setup trial.

    output is the true output, which follows D. In a setup trial it must end at the new value; in a hold
    trial it must keep the value it held. swing is the output's static swing, and reference the setup
    trial's delay at the top of the bracket. quiet is the (time, output) of a hold trial whose data
    never moves: the closing edge alone dips the output, and only what the late data adds is judged."""
    if swing is None or swing <= 0:
        raise ConstraintError("a trial needs the static swing of the output")
    start, stop = time[0], time[-1]
    began, ended = output[0], output[-1]
    if kind == "setup":
        moved = (ended - began) if data_rising else (began - ended)
        if moved < (1 - GLITCH) * swing:
            return False, None
        try:
            delay = waveform.edge(time, data, output, data_level, data_rising, data_rising, (start, stop))["delay"]
        except waveform.WaveformError:
            return False, None
        if reference is not None and delay > reference * (1 + PUSH_OUT):
            return False, delay
        return True, delay
    # hold: the output holds the old value and must not move towards the late data by more than GLITCH
    if quiet is None:
        raise ConstraintError("a hold trial needs the run whose data never moves")
    quiet_time, quiet_output = quiet
    towards = [(value - waveform.at(quiet_time, quiet_output, moment)) * (1 if data_rising else -1)
               for moment, value in zip(time, output) if quiet_time[0] <= moment <= quiet_time[-1]]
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


def measure_one(cell, corner, netlists, folder, vdd_levels, kind, data_rising, clock_slew, data_slew, load, swing,
                starts):
    """One constraint at one pair of slews and one load, in s."""
    entry = cells.CELLS[cell]
    data = entry["latch"]["data_in"]
    output = [pin for pin, function in entry["functions"].items() if function == "IQ"][0]
    data_level = sum(vdd_levels[data]) / 2
    count = [0]
    reference = {}

    def simulate(offset):
        count[0] += 1
        name = f"trial{count[0]}"
        stimulus = drives(cell, kind, data_rising, offset, clock_slew, data_slew)
        text, names = spice.deck(cell, corner, netlists, stimulus, [load], CLOSE + AFTER, vdd_levels,
                                 [f"{name}.txt"], starts[measure.start_key(stimulus)])
        spice.run(text, folder, name)
        wave = spice.read(folder, [f"{name}.txt"], names)[0]
        return wave["time"], wave[f"v({spice.node(data)})"], wave[f"v({spice.node(output)})"]

    def trial(offset):
        time, signal, out = simulate(offset)
        return judge(time, signal, out, data_level, kind, data_rising, swing, reference.get("delay"),
                     reference.get("quiet"))[0]

    os.makedirs(folder, exist_ok=True)
    if kind == "hold":
        time, _signal, out = simulate(None)
        reference["quiet"] = (time, out)
    else:
        # the reference delay comes from data far ahead of both ramps
        _low, high, _steps = bracket(kind, clock_slew, data_slew)
        time, signal, out = simulate(high + (clock_slew + data_slew) / spice.SLEW_SHARE)
        works, delay = judge(time, signal, out, data_level, kind, data_rising, swing)
        if not works:
            raise ConstraintError("setup: the latch does not take data far ahead of the clock")
        reference["delay"] = delay
    return search(trial, kind, clock_slew, data_slew)
