import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
from measure import clock_edges, emit, locked_frequency, mean_frequency, start_time, supply  # noqa: E402

# final comes from its own near-lock run; a start-up run that ends more
# than 1 % away never reached it, and is charged its whole length
TOLERANCE = 0.01


def time_to_lock(name, start, stop, final):
    edges = clock_edges(name, supply() / 2, stop)
    if len(edges) < 33 or abs(mean_frequency(edges, 32) / final - 1) > TOLERANCE:
        return stop - start
    found = start_time(edges, 1 / final, TOLERANCE, start)
    return stop - start if found is None else found


def report(cases, reference, reference_stop):
    final = locked_frequency(clock_edges(reference, supply() / 2, reference_stop))
    emit("final_khz", final / 1e3)
    for name, start, stop in cases:
        emit("time_us", 1e6 * time_to_lock(name, start, stop, final))


if __name__ == "__main__":
    if sys.argv[1:] == ["low"]:
        report([("startup_low_ramp.txt", 0.0, 1000e-6)], "startup_low_reference.txt", 320e-6)
    else:
        report([("startup_ramp.txt", 0.0, 200e-6), ("startup_enable.txt", 2e-6, 152e-6)],
               "startup_reference.txt", 60e-6)
