import math


class WaveformError(RuntimeError):
    pass


# NGSPICE WRDATA FILES
def read(path, names):
    """Columns of a wrdata file written with 'set wr_singlescale', as {name: [values]} with 'time'."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise WaveformError(f"{path}: {error.strerror}") from None
    if not lines:
        raise WaveformError(f"{path}: empty")
    columns = ["time", *names]
    header = lines[0].split()
    if [word.lower() for word in header] != [name.lower() for name in columns]:
        raise WaveformError(f"{path}: header {' '.join(header)} is not {' '.join(columns)}")
    data = {name: [] for name in columns}
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(columns):
            raise WaveformError(f"{path}:{number}: {len(words)} values, {len(columns)} expected")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in '{line}'") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path}:{number}: a value is not finite in '{line}'")
        for name, value in zip(columns, values):
            data[name].append(value)
    time = data["time"]
    if len(time) < 2:
        raise WaveformError(f"{path}: fewer than two time points")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise WaveformError(f"{path}: time does not increase")
    return data


# SAMPLING
def at(time, values, instant):
    """Value at an instant, linear between points."""
    if not time[0] <= instant <= time[-1]:
        raise WaveformError(f"{instant:.4g} s lies outside the waveform ({time[0]:.4g} to {time[-1]:.4g} s)")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= instant:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    share = (instant - time[low]) / span
    return values[low] + share * (values[high] - values[low])


def crossing(time, values, level, rising, start, stop):
    """First time in [start, stop] at which the waveform crosses level in the given direction."""
    previous_time, previous = start, at(time, values, start)
    for index in range(len(time)):
        if time[index] <= start:
            continue
        moment = min(time[index], stop)
        value = values[index] if time[index] <= stop else at(time, values, stop)
        crossed = previous < level <= value if rising else previous > level >= value
        if crossed:
            return previous_time + (level - previous) * (moment - previous_time) / (value - previous)
        if time[index] >= stop:
            break
        previous_time, previous = moment, value
    sense = "rise" if rising else "fall"
    raise WaveformError(f"no {sense} through {level:.4f} V between {start * 1e12:.1f} and {stop * 1e12:.1f} ps")


def last_crossing(time, values, level, rising):
    """Last time at which the waveform crosses level in the given direction, or None."""
    found = None
    for index in range(1, len(time)):
        previous, value = values[index - 1], values[index]
        crossed = previous < level <= value if rising else previous > level >= value
        if crossed:
            found = time[index - 1] + (level - previous) * (time[index] - time[index - 1]) / (value - previous)
    return found


def integral(time, values, start, stop):
    """Trapezoidal integral over [start, stop]."""
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError(f"integral over {start:.4g} to {stop:.4g} s lies outside the waveform")
    points = [(start, at(time, values, start))]
    points += [(moment, value) for moment, value in zip(time, values) if start < moment < stop]
    points.append((stop, at(time, values, stop)))
    return sum((later[0] - earlier[0]) * (later[1] + earlier[1]) / 2 for earlier, later in zip(points, points[1:]))


# EDGES
def edge(time, stimulus, output, input_level, input_rising, output_rising, window):
    """Delay and 20-80 % transition of one output edge.

    The input is taken at input_level, its 50 % point. The output is taken at 50 % and 20/80 % of its own
    swing, from its value at the start of the window to its value at the end. window is (start, stop) in s,
    and the input edge must lie inside it."""
    start, stop = window
    began = at(time, output, start)
    ended = at(time, output, stop)
    swing = ended - began
    if (swing > 0) != output_rising or swing == 0:
        wanted = "rise" if output_rising else "fall"
        raise WaveformError(f"the output should {wanted} but moves {swing * 1000:+.1f} mV over the window")
    input_time = crossing(time, stimulus, input_level, input_rising, start, stop)
    middle = crossing(time, output, began + 0.5 * swing, output_rising, start, stop)
    low = crossing(time, output, began + 0.2 * swing, output_rising, start, stop)
    high = crossing(time, output, began + 0.8 * swing, output_rising, start, stop)
    return {"delay": middle - input_time, "transition": high - low, "swing": abs(swing),
            "input_time": input_time, "output_time": middle}

