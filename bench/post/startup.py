import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
from measure import WaveformError, clock_edges, emit, locked_frequency, periods, start_time, supply  # noqa: E402

# the deck stops a case once its last two windows of 16 cycles agree within
# 0.1 % at two pauses in a row; a case that never shows it, or never comes
# within 1 % of its final frequency, is charged its whole length, which is
# longer than the row's limit
TOLERANCE = 0.01
CYCLES = 16
AGREEMENT = 1e-3

# file, time at which the case starts, whole length
HIGH_RANGE = [("startup_ramp.txt", 0.0, 150e-6), ("startup_enable.txt", 2e-6, 152e-6)]
LOW_RANGE = [("startup_low_ramp.txt", 0.0, 960e-6)]


def peak_frequency(edges, start):
    lengths = periods([t for t in edges if t >= start])
    return max(1 / length for length in lengths) if lengths else 0.0


def start_up(name, start, stop):
    """Final frequency from the last 16 cycles, and the time to within 1 % of it on the cycles before them."""
    edges = clock_edges(name, supply() / 2)
    try:
        final = locked_frequency(edges, CYCLES, AGREEMENT)
    except WaveformError as error:
        print(f"{name}: {error}")
        return None, stop - start, peak_frequency(edges, start), edges[-1] if edges else 0.0
    judged = edges[:-CYCLES]
    found = start_time(judged, 1 / final, TOLERANCE, start)
    time = stop - start if found is None else found
    return final, time, peak_frequency(judged, start), edges[-1]


if __name__ == "__main__":
    for name, start, stop in LOW_RANGE if sys.argv[1:] == ["low"] else HIGH_RANGE:
        final, time, peak, last_edge = start_up(name, start, stop)
        if final is not None:
            emit("final_khz", final / 1e3)
        emit("time_us", 1e6 * time)
        emit("peak_khz", peak / 1e3)
        emit("last_edge_us", 1e6 * last_edge)
