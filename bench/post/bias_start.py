import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
from measure import average, emit, log_value, read_wrdata, run_path, settle_time  # noqa: E402

# final is the current of a separate run whose reference was kicked into its
# running state; a start-up run that ends more than 2 % away is charged its whole length
TOLERANCE = 0.02

time, (current,) = read_wrdata(run_path("bias_reference.txt"), 1)
final = average(time, current, time[-1] * 0.9, time[-1])
emit("final_ua", final * 1e6)

for name, start in (("bias_ramp.txt", log_value("ramp_end_us") * 1e-6),
                    ("bias_enable.txt", log_value("enable_edge_us") * 1e-6)):
    time, (current,) = read_wrdata(run_path(name), 1)
    end = average(time, current, time[-1] * 0.98, time[-1])
    settled = settle_time(time, current, final, TOLERANCE, start)
    if settled is None or abs(end / final - 1) > TOLERANCE:
        settled = time[-1] - start
    emit("settle_us", settled * 1e6)
