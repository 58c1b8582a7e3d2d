import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
from measure import (WaveformError, crossings, emit, excursion, log_value, periods, read_wrdata,  # noqa: E402
                     run_path, settle_cycles, supply)

level = supply() / 2
step = log_value("step_time_s")
time, (clk, copy) = read_wrdata(run_path("step.txt"), 2, log_value("step_stop_s"))
edges = crossings(time, clk, level)
copy_edges = crossings(time, copy, level)

# final: the 32 locked periods before the step
before = [t for t in edges if t < step]
if len(before) < 33:
    raise WaveformError("fewer than 32 cycles before the step")
final_period = (before[-1] - before[-33]) / 32

# the copy shows what the calibrated step does to a free-running vco
copy_before = [t for t in copy_edges if t < step][-11:]
copy_after = [t for t in copy_edges if t > step][4:15]
moved = (copy_before[-1] - copy_before[0]) / (copy_after[-1] - copy_after[0]) - 1
emit("step_pct", 100 * moved)
if abs(moved - 0.05) > 0.0025:
    raise WaveformError(f"calibrated step moved the copy by {100 * moved:.3f} %, not 5.0 +- 0.25 %")

after = [t for t in edges if t > step]
if len(after) < 90:
    raise WaveformError(f"{len(after)} cycles after the step, need 90")
lengths = periods([before[-1]] + after)
cycles = settle_cycles([before[-1]] + after, final_period, 0.002, step)
emit("settle_cycles", len(lengths) if cycles is None else cycles)
emit("excursion_pct", excursion([final_period / length - 1 for length in lengths], +1))
