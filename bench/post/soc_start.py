import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
from measure import WaveformError, clock_edges, emit, locked_frequency, periods, start_time, supply  # noqa: E402

# the last 64 cycles show lock and give the final frequency, so the
# judged start-up must end before them
TOLERANCE = 0.01
STOP = 160e-6

edges = clock_edges("soc_start.txt", supply() / 2, STOP, signals=2)
final = locked_frequency(edges)
judged = edges[:-64]
if len(judged) < 2:
    raise WaveformError("no cycles before the final window")
found = start_time(judged, 1 / final, TOLERANCE, 0.0)
emit("final_khz", final / 1e3)
emit("time_us", 1e6 * (STOP if found is None else found))
emit("peak_khz", max(1 / length for length in periods(judged)) / 1e3)
