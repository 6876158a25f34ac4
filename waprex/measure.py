"""Crossings, transitions and charge read from ngspice waveforms."""

import math


class MeasureError(ValueError):
    pass


def read_wrdata(path, names):
    """Columns of a file written by wrdata with wr_singlescale and wr_vecnames set."""
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from error
    if not lines:
        raise MeasureError(f"{path}: empty")
    header = lines[0].split()
    wanted = ["time"] + list(names)
    if [word.lower() for word in header] != [word.lower() for word in wanted]:
        raise MeasureError(f"{path}: columns {header}, expected {wanted}")
    columns = [[] for _ in wanted]
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(wanted):
            raise MeasureError(f"{path}:{number}: {len(words)} values, expected {len(wanted)}")
        try:
            values = [float(word) for word in words]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {line.strip()!r} is not a row of numbers") from error
        if any(math.isnan(value) for value in values):
            raise MeasureError(f"{path}:{number}: not a number")
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    return columns


def crossing(times, values, level, rising, after=0.0):
    """First time after `after` at which the waveform passes `level` in the given sense."""
    for k in range(1, len(times)):
        if times[k] < after:
            continue
        a, b = values[k - 1], values[k]
        if rising and a < level <= b or not rising and a > level >= b:
            t0, t1 = times[k - 1], times[k]
            return t0 + (level - a) * (t1 - t0) / (b - a)
    raise MeasureError(f"the waveform never {'rises' if rising else 'falls'} through {level:.4g}")


def transition(times, values, low, high, rising, after=0.0):
    """Time between the low and high levels, in the sense of the edge."""
    if rising:
        return crossing(times, values, high, True, after) - crossing(times, values, low, True, after)
    return crossing(times, values, low, False, after) - crossing(times, values, high, False, after)


def integral(times, values, start=None, stop=None):
    """Trapezoidal integral between two times, which must lie inside the waveform."""
    start = times[0] if start is None else start
    stop = times[-1] if stop is None else stop
    if start < times[0] - 1e-18 or stop > times[-1] + 1e-18 or stop < start:
        raise MeasureError(f"integral from {start:.4g} to {stop:.4g} outside {times[0]:.4g} to {times[-1]:.4g}")
    total = 0.0
    for k in range(1, len(times)):
        t0, t1 = max(times[k - 1], start), min(times[k], stop)
        if t1 <= t0:
            continue
        span = times[k] - times[k - 1]
        v0 = values[k - 1] + (values[k] - values[k - 1]) * (t0 - times[k - 1]) / span
        v1 = values[k - 1] + (values[k] - values[k - 1]) * (t1 - times[k - 1]) / span
        total += (v0 + v1) / 2 * (t1 - t0)
    return total


def value_at(times, values, when):
    if when < times[0] or when > times[-1]:
        raise MeasureError(f"{when:.4g} is outside the waveform")
    for k in range(1, len(times)):
        if times[k] >= when:
            span = times[k] - times[k - 1]
            if span <= 0:
                return values[k]
            return values[k - 1] + (values[k] - values[k - 1]) * (when - times[k - 1]) / span
    return values[-1]
