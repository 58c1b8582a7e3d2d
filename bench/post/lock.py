import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
from measure import (average, crossings, emit, locked_frequency, log_value, period_scatter, read_wrdata,  # noqa: E402
                     run_path, supply)


def locked(name, t_end, cycles):
    vdd = supply()
    time, (clk, current, held_c, held_r) = read_wrdata(run_path(name), 4, t_end)
    edges = crossings(time, clk, vdd / 2)
    frequency = locked_frequency(edges, cycles)
    window = edges[-1 - cycles], edges[-1]
    power = -vdd * average(time, current, *window)
    reference = average(time, held_r, *window)
    held = (average(time, held_c, *window) - reference) / reference
    return frequency, power, held, period_scatter(edges, cycles)


high, power_high, held_high, scatter_high = locked("lock_high.txt", log_value("stop_high_s"), 16)
low, power_low, held_low, scatter_low = locked("lock_low.txt", log_value("stop_low_s"), 12)
emit("f_high_khz", high / 1e3)
emit("f_low_khz", low / 1e3)
emit("range_ratio", high / low)
emit("power_uw", power_high * 1e6)
emit("power_low_uw", power_low * 1e6)
emit("hold2_error_high_pct", 100 * held_high)
emit("hold2_error_low_pct", 100 * held_low)
emit("scatter_high_pct", 100 * scatter_high)
emit("scatter_low_pct", 100 * scatter_low)
