import math


class WaveformError(ValueError):
    pass


def read_wrdata(path, signals, t_end=None):
    """Read an ngspice wrdata file holding `signals` vectors against time.

    wrdata writes a time column before every vector, so a row of n vectors has
    2n numbers. The file is refused when a row is short, a number is not
    finite, time runs backwards, or the data stops before t_end.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise WaveformError(f"{path}: {error}") from error

    columns = 2 * signals
    time = []
    values = [[] for _ in range(signals)]
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, expected {columns}")
        try:
            row = [float(field) for field in fields]
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: {error}") from error
        if not all(math.isfinite(x) for x in row):
            raise WaveformError(f"{path}:{number}: value not finite")
        if any(row[2 * k] != row[0] for k in range(signals)):
            raise WaveformError(f"{path}:{number}: time columns differ")
        if time and row[0] < time[-1]:
            raise WaveformError(f"{path}:{number}: time runs backwards")
        time.append(row[0])
        for k in range(signals):
            values[k].append(row[2 * k + 1])

    if len(time) < 2:
        raise WaveformError(f"{path}: fewer than two samples")
    if t_end is not None and time[-1] < t_end * (1 - 1e-6):
        raise WaveformError(f"{path}: data ends at {time[-1]:.6g} s, before {t_end:.6g} s")
    return time, values


def crossings(time, value, level, rising=True):
    """Times at which value crosses level in one direction, by linear interpolation."""
    found = []
    for k in range(1, len(time)):
        a, b = value[k - 1] - level, value[k] - level
        if rising and a < 0 <= b or not rising and a > 0 >= b:
            found.append(time[k - 1] + (time[k] - time[k - 1]) * a / (a - b))
    return found


def periods(edges):
    return [b - a for a, b in zip(edges, edges[1:])]


def mean_frequency(edges, cycles):
    """Mean frequency over the last `cycles` periods of a list of edge times."""
    if len(edges) < cycles + 1:
        raise WaveformError(f"{len(edges) - 1} cycles, need {cycles}")
    return cycles / (edges[-1] - edges[-1 - cycles])


def average(time, value, start, stop):
    """Time average of value between start and stop (trapezoids, clipped)."""
    if stop <= start:
        raise WaveformError("empty averaging window")
    if start < time[0] or stop > time[-1]:
        raise WaveformError("averaging window outside the data")
    total = 0.0
    for k in range(1, len(time)):
        t0, t1 = max(time[k - 1], start), min(time[k], stop)
        if t1 <= t0:
            continue
        span = time[k] - time[k - 1]
        v0 = value[k - 1] + (value[k] - value[k - 1]) * (t0 - time[k - 1]) / span
        v1 = value[k - 1] + (value[k] - value[k - 1]) * (t1 - time[k - 1]) / span
        total += 0.5 * (v0 + v1) * (t1 - t0)
    return total / (stop - start)


def period_scatter(edges, cycles, span=5):
    """Peak-to-peak spread of the last periods about their centred moving average, relative.

    The moving average over span periods is the trend, so the loop's own slow
    settling is left out and what remains is cycle-to-cycle edge scatter.
    """
    lengths = periods(edges)[-cycles:]
    if len(lengths) < cycles or cycles < span + 2:
        raise WaveformError(f"{len(lengths)} periods, need {cycles}")
    half = span // 2
    residuals = [lengths[k] - sum(lengths[k - half:k + half + 1]) / span
                 for k in range(half, len(lengths) - half)]
    return (max(residuals) - min(residuals)) * len(lengths) / sum(lengths)
