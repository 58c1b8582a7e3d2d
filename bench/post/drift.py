import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
from measure import clock_edges, emit, locked_frequency, supply  # noqa: E402

# 16 locked cycles after 16 that agree, as in the lock bench
cycles = 16
point = locked_frequency(clock_edges("drift_point.txt", supply() / 2), cycles)
reference = locked_frequency(clock_edges("drift_reference.txt", 0.6), cycles)
emit("f_point_khz", point / 1e3)
emit("f_reference_khz", reference / 1e3)
emit("drift_pct", 100 * (point / reference - 1))
