"""Reading ngspice wrdata tables"""

import math
from pathlib import Path


class WaveformError(Exception):
    pass


def read_table(path, ordered=True):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name.

    With ordered, the first column (time) must never step back.
    """
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise WaveformError(f"{path}: {error.strerror}") from error
    if len(lines) < 2:
        raise WaveformError(f"{path}: no data")
    names = lines[0]
    columns = {name: [] for name in names}
    if len(columns) != len(names):
        raise WaveformError(f"{path}: repeated column names")
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise WaveformError(f"{path}:{number}: {len(words)} values where {len(names)} are named")
        for name, word in zip(names, words):
            try:
                value = float(word)
            except ValueError as error:
                raise WaveformError(f"{path}:{number}: {word!r} is not a number") from error
            if not math.isfinite(value):
                raise WaveformError(f"{path}:{number}: {name} is {word}")
            columns[name].append(value)
    time = columns[names[0]]
    # ngspice repeats a time point at some breakpoints, so only a step back is an error
    if ordered and any(later < earlier for earlier, later in zip(time, time[1:])):
        raise WaveformError(f"{path}: time steps back")
    return columns


def crossings(time, values, level, rising=True):
    """Times at which values cross level in one direction, linearly interpolated."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1] - level, values[index] - level
        if (rising and before < 0 <= after) or (not rising and before >= 0 > after):
            share = before / (before - after)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def value_at(time, values, moment):
    """Value at a moment, linearly interpolated."""
    if not time[0] <= moment <= time[-1]:
        raise WaveformError(f"{moment:g} s is outside the run")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= moment:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    share = (moment - time[low]) / span if span else 0.0
    return values[low] + share * (values[high] - values[low])


def window(time, values, start, stop):
    """Samples within start and stop, with interpolated ends."""
    inside = [(t, v) for t, v in zip(time, values) if start < t < stop]
    return [(start, value_at(time, values, start))] + inside + [(stop, value_at(time, values, stop))]


def mean(time, values, start, stop):
    """Time average over a window, by the trapezoid rule."""
    points = window(time, values, start, stop)
    area = sum((t1 - t0) * (v0 + v1) / 2.0 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)
