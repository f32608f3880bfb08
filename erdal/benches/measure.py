import math

from erdal.characterize import waveform

PASS_SHARE = 0.8  # of the static swing, for a toggle rate to pass


class MeasureError(RuntimeError):
    pass


# TOGGLE SEARCH
def toggle_search(passes, grid, steps):
    """Highest passing rate: up the grid to the first failure, then bisection towards it.

    The grid is walked from its lowest rate, so a failing band below the top stops the search at
    the band. Bisection runs a fixed count of steps between the last pass and the first failure.
    Returns the rate and a list of (rate, passed) in the order they were tried."""
    grid = list(grid)
    if not grid or any(later <= earlier for earlier, later in zip(grid, grid[1:])) or grid[0] <= 0:
        raise MeasureError(f"the rate grid {grid} does not rise from above zero")
    if steps < 0:
        raise MeasureError(f"{steps} bisection steps")
    tried = []

    def attempt(rate):
        result = passes(rate)
        if not isinstance(result, bool):
            raise MeasureError(f"the test at {rate:g} gave {result!r}, not a pass or a fail")
        tried.append((rate, result))
        return result

    last_pass = None
    for rate in grid:
        if not attempt(rate):
            break
        last_pass = rate
    else:
        raise MeasureError(f"every rate of the grid passed, up to {grid[-1]:g}; the grid stops too low")
    if last_pass is None:
        raise MeasureError(f"the lowest rate of the grid, {grid[0]:g}, already fails")
    failed = tried[-1][0]
    for _step in range(steps):
        middle = (last_pass + failed) / 2
        if attempt(middle):
            last_pass = middle
        else:
            failed = middle
    return last_pass, tried


# STATIC LEVELS
def swings(levels, expected):
    """Smallest and largest single-ended swing of each output over the static states.

    levels maps each state to {output: volts}, and expected each state to {output: 0 or 1}. The
    smallest swing is the lowest high level less the highest low level."""
    result = {}
    outputs = {output for values in expected.values() for output in values}
    for output in sorted(outputs):
        highs = [levels[state][output] for state, values in expected.items() if values.get(output) == 1]
        lows = [levels[state][output] for state, values in expected.items() if values.get(output) == 0]
        if not highs or not lows:
            raise MeasureError(f"{output} is not both high and low over the states")
        result[output] = (min(highs) - max(lows), max(highs) - min(lows))
    return result


def tail_current(drops, resistances):
    """Tail current in one state: the drops over both load resistors of the switch, each over its own
    resistance (or one resistance for both), summed. A single-ended input against VBB leaves a few % of
    the tail on the off side, and all of the tail flows through the two loads."""
    if not isinstance(resistances, (list, tuple)):
        resistances = (resistances, resistances)
    if len(resistances) != 2 or not all(math.isfinite(value) and value > 0 for value in resistances):
        raise MeasureError(f"load resistances {resistances!r} ohm")
    if len(drops) != 2 or not all(math.isfinite(drop) and drop >= 0 for drop in drops):
        raise MeasureError(f"drops {drops!r} are not two numbers of at least zero")
    return sum(drop / resistance for drop, resistance in zip(drops, resistances))


# CURRENTS
def peak(time, values, start, stop):
    """Greatest value in [start, stop] and its time, linear between points."""
    if len(time) != len(values) or len(time) < 2:
        raise MeasureError(f"{len(time)} times and {len(values)} values")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s lies outside the waveform")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("the waveform holds a value that is not finite")
    found = [(waveform.at(time, values, start), start), (waveform.at(time, values, stop), stop)]
    found += [(value, moment) for moment, value in zip(time, values) if start < moment < stop]
    value, moment = max(found, key=lambda item: item[0])
    return value, moment


# EDGES
def worst_edges(edges):
    """The slower rising and slower falling edge, and the slower of the two.

    edges is a list of (label, output rising, delay in s). Returns {'rise': (label, delay),
    'fall': (label, delay), 'worst': (label, delay)}."""
    picked = {}
    for label, rising, delay in edges:
        if not math.isfinite(delay):
            raise MeasureError(f"{label}: delay {delay!r}")
        if delay <= 0:
            raise MeasureError(f"{label}: the output moves {-delay * 1e12:.2f} ps before its input")
        sense = "rise" if rising else "fall"
        if sense not in picked or delay > picked[sense][1]:
            picked[sense] = (label, delay)
    missing = [sense for sense in ("rise", "fall") if sense not in picked]
    if missing:
        raise MeasureError(f"no {' or '.join(missing)} edge was measured")
    picked["worst"] = max(picked["rise"], picked["fall"], key=lambda item: item[1])
    return picked


# TOGGLING
def crossings(time, values, level, start, stop):
    """Times at which a waveform crosses a level in [start, stop], either way, linear between points."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s lies outside the waveform")
    found = []
    previous_time, previous = start, waveform.at(time, values, start)
    for moment, value in zip(time, values):
        if moment <= start:
            continue
        if moment > stop:
            moment, value = stop, waveform.at(time, values, stop)
        if (previous < level) != (value < level):
            found.append(previous_time + (level - previous) * (moment - previous_time) / (value - previous))
        if moment >= stop:
            break
        previous_time, previous = moment, value
    return found


def peak_to_peak(time, values, start, stop):
    inside = [value for moment, value in zip(time, values) if start <= moment <= stop]
    inside += [waveform.at(time, values, start), waveform.at(time, values, stop)]
    return max(inside) - min(inside)


def regular(times, spacing, count, tolerance=0.25):
    """Whether crossings come once every spacing: count of them, give or take one, and every gap
    within the tolerance (a share of the spacing)."""
    if abs(len(times) - count) > 1 or len(times) < 2:
        return False
    return all(abs(later - earlier - spacing) <= tolerance * spacing for earlier, later in zip(times, times[1:]))


def period(times):
    """Mean period of a waveform from its crossings either way, two to a period."""
    if len(times) < 3:
        raise MeasureError(f"{len(times)} crossings are too few for a period")
    return 2 * (times[-1] - times[0]) / (len(times) - 1)


def toggle_verdict(swing_shares, follows):
    """A rate passes when the output keeps its rhythm and every output makes PASS_SHARE of its swing."""
    if not swing_shares:
        raise MeasureError("no output swing to judge")
    for output, share in swing_shares.items():
        if not math.isfinite(share):
            raise MeasureError(f"{output}: swing share {share!r}")
    return follows and min(swing_shares.values()) >= PASS_SHARE
