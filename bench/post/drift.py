import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
from measure import clock_edges, emit, locked_frequency, supply  # noqa: E402

# the low range (below 500 kHz) judges 16 locked cycles after 16 that agree,
# the high range 32
point_edges = clock_edges("drift_point.txt", supply() / 2)
cycles = 16 if len(point_edges) / point_edges[-1] < 500e3 else 32
point = locked_frequency(point_edges, cycles)
reference = locked_frequency(clock_edges("drift_reference.txt", 0.6), cycles)
emit("f_point_khz", point / 1e3)
emit("f_reference_khz", reference / 1e3)
emit("drift_pct", 100 * (point / reference - 1))
