import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
from measure import WaveformError, clock_edges, emit, locked_frequency, periods, start_time, supply  # noqa: E402

# a run that never comes within 1 % of its final frequency is charged its
# whole length, which is longer than the row's limit
TOLERANCE = 0.01
FINAL_CYCLES = 64


def time_to_lock(edges, start, stop, final):
    found = start_time(edges, 1 / final, TOLERANCE, start)
    return stop - start if found is None else found


def peak_frequency(edges, start):
    lengths = periods([t for t in edges if t >= start])
    return max(1 / length for length in lengths) if lengths else 0.0


def own_tail(name, start, stop):
    """Final frequency from the run's last 64 cycles, judged on the cycles before them."""
    edges = clock_edges(name, supply() / 2, stop)
    try:
        final = locked_frequency(edges)
    except WaveformError as error:
        print(f"{name}: {error}")
        return None, stop - start, peak_frequency(edges, start)
    judged = edges[:-FINAL_CYCLES]
    return final, time_to_lock(judged, start, stop, final), peak_frequency(judged, start)


if __name__ == "__main__":
    if sys.argv[1:] == ["low"]:
        cases = [own_tail("startup_low_ramp.txt", 0.0, 850e-6)]
    else:
        cases = [own_tail("startup_ramp.txt", 0.0, 150e-6), own_tail("startup_enable.txt", 30e-6, 170e-6)]
    for final, time, peak in cases:
        if final is not None:
            emit("final_khz", final / 1e3)
        emit("time_us", 1e6 * time)
        emit("peak_khz", peak / 1e3)
