import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
from measure import clock_edges, emit, locked_frequency, supply  # noqa: E402

point = locked_frequency(clock_edges("drift_point.txt", supply() / 2))
reference = locked_frequency(clock_edges("drift_reference.txt", 0.6))
emit("f_point_khz", point / 1e3)
emit("f_reference_khz", reference / 1e3)
emit("drift_pct", 100 * (point / reference - 1))
