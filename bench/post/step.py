import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
from measure import WaveformError, clock_edges, emit, excursion, log_value, periods, settle_cycles, supply  # noqa: E402

BAND = 0.002
FINAL_CYCLES = 16
LOCKED = 2e-4
COPY_PERIODS = 5
AFTER = 120
level = supply() / 2


def copy_frequency(edges, start):
    window = [t for t in edges if t > start][:COPY_PERIODS + 1]
    if len(window) < COPY_PERIODS + 1:
        raise WaveformError(f"the copy has fewer than {COPY_PERIODS} periods after {start:.6g} s")
    return COPY_PERIODS / (window[-1] - window[0])


# the calibrated step on a free-running copy of the vco
copy_edges = clock_edges("copy.txt", level, log_value("copy_stop_s"))
reference = copy_frequency(copy_edges, log_value("copy_reference_s"))
moved = copy_frequency(copy_edges, log_value("copy_step_s")) / reference - 1
emit("step_pct", 100 * moved)
if abs(moved - 0.05) > 0.0025:
    raise WaveformError(f"calibrated step moved the copy by {100 * moved:.3f} %, not 5.0 +- 0.25 %")

# final: the 16 periods that the deck checked before it took the step (the first 17 edges after
# 17.5 nominal cycles before it), refused unless each four of them agree with their mean
step = log_value("step_time_s")
edges = clock_edges("step.txt", level, log_value("step_stop_s"))
window = [t for t in edges if t > step - 17.5 / log_value("lock_hz")][:FINAL_CYCLES + 1]
before = [t for t in edges if t < step]
if len(window) < FINAL_CYCLES + 1 or window[-1] > step:
    raise WaveformError(f"fewer than {FINAL_CYCLES} cycles in the window before the step")
final_period = (window[-1] - window[0]) / FINAL_CYCLES
spread = max(abs((window[k + 4] - window[k]) / (4 * final_period) - 1) for k in range(0, FINAL_CYCLES, 4))
emit("lock_spread_pct", 100 * spread)
if spread > LOCKED:
    raise WaveformError(f"not locked before the step: four of its last {FINAL_CYCLES} periods differ from their mean by {100 * spread:.4f} %")
emit("copy_offset_pct", 100 * (reference * final_period - 1))
# printed, not judged: the lock bench's frequency at the corner, which the box points borrow
emit("lock_offset_pct", 100 * (1 / (final_period * log_value("lock_hz")) - 1))

# the deck runs 122 nominal cycles after the step; at least 120 of them must be there
after = [t for t in edges if t > step]
lengths = periods([before[-1]] + after)
if len(lengths) < AFTER:
    raise WaveformError(f"the run ended {len(lengths)} cycles after the step, short of {AFTER}")
cycles = settle_cycles([before[-1]] + after, final_period, BAND, step)
# a run still outside the band at its last cycle is charged every cycle after the step and one more
emit("settle_cycles", len(lengths) + 1 if cycles is None else cycles)
emit("excursion_pct", excursion([final_period / length - 1 for length in lengths], +1))
