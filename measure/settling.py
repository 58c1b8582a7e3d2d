from .waveform import WaveformError


def _deviation(value, final):
    if final == 0:
        raise WaveformError("final value is zero")
    return value / final - 1.0


def settle_time(time, value, final, tolerance, start):
    """Time from start until value stays within tolerance (relative) of final.

    Returns 0 when it is already there at start and None when the last sample
    is still outside, so the caller can tell a run that never settled.
    """
    if start < time[0] or start > time[-1]:
        raise WaveformError("settling start outside the data")
    last_out = None
    for k, (t, v) in enumerate(zip(time, value)):
        if t >= start and abs(_deviation(v, final)) > tolerance:
            last_out = k
    if last_out is None:
        return 0.0
    if last_out == len(time) - 1:
        return None

    # interpolate the final entry into the band
    a = abs(_deviation(value[last_out], final)) - tolerance
    b = abs(_deviation(value[last_out + 1], final)) - tolerance
    t0, t1 = time[last_out], time[last_out + 1]
    entry = t0 + (t1 - t0) * a / (a - b) if a != b else t1
    return max(entry - start, 0.0)


def settle_cycles(edges, final_period, tolerance, start):
    """Cycles after start until every period stays within tolerance of final.

    Counts the periods that end after start, up to and including the last one
    outside the band. None when the last period is still outside.
    """
    ends = edges[1:]
    lengths = [b - a for a, b in zip(edges, edges[1:])]
    judged = [k for k, end in enumerate(ends) if end > start]
    if not judged:
        raise WaveformError("no cycle after the start")
    bad = [k for k in judged if abs(_deviation(lengths[k], final_period)) > tolerance]
    if not bad:
        return 0
    if bad[-1] == judged[-1]:
        return None
    return bad[-1] - judged[0] + 1


def start_time(edges, final_period, tolerance, start):
    """Time from start to the first cycle after which every period is within tolerance."""
    lengths = [b - a for a, b in zip(edges, edges[1:])]
    if not lengths:
        return None
    bad = [k for k, length in enumerate(lengths) if abs(_deviation(length, final_period)) > tolerance]
    if bad and bad[-1] == len(lengths) - 1:
        return None
    first_good = bad[-1] + 1 if bad else 0
    return max(edges[first_good] - start, 0.0)


def excursion(deviations, sign):
    """First opposite excursion as a share of the peak, in per cent.

    deviations are per-cycle relative errors after a step whose own direction
    is sign (+1 or -1). The peak is the largest deviation in that direction;
    the opposite excursion is the largest one of the other sign between the
    peak and the next return to the step's side. Returns 0 when there is none.
    """
    if sign not in (1, -1):
        raise ValueError("sign must be +1 or -1")
    signed = [sign * d for d in deviations]
    if not signed or max(signed) <= 0:
        raise WaveformError("no deviation in the step's direction")
    largest = max(abs(d) for d in signed)
    first = next(d for d in signed if abs(d) > 0.25 * largest)
    if first < 0:
        raise WaveformError("the step moved the frequency the other way")
    peak_index = max(range(len(signed)), key=signed.__getitem__)
    peak = signed[peak_index]

    opposite = 0.0
    seen_opposite = False
    for d in signed[peak_index + 1:]:
        if d < 0:
            seen_opposite = True
            opposite = max(opposite, -d)
        elif seen_opposite:
            break
    return 100.0 * opposite / peak
