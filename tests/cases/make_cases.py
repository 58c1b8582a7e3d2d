#!/usr/bin/env python3
"""Writes the synthetic waveform files in tests/cases (wrdata layout)."""
import math
import os

HERE = os.path.dirname(os.path.abspath(__file__))
VDD = 1.2
EDGE = 2e-9


def clock(periods, first_rise, duty):
    """Edge times of a clock whose cycle k lasts periods[k]."""
    rises = [first_rise]
    for length in periods:
        rises.append(rises[-1] + length)
    falls = [r + duty * length for r, length in zip(rises, periods)]
    return rises, falls


def sample(rises, falls, stop, step=10e-9):
    """Clock voltage with linear edges, sampled every step plus the edge corners."""
    corners = set()
    for t in rises + falls:
        corners.update((t - EDGE / 2, t + EDGE / 2))
    times = sorted(set(round(k * step, 15) for k in range(int(stop / step) + 1)) | {c for c in corners if 0 < c < stop})
    edges = sorted([(t, 1) for t in rises] + [(t, -1) for t in falls])
    out = []
    for t in times:
        level = 0.0
        for edge, direction in edges:
            if t >= edge + EDGE / 2:
                level = VDD if direction > 0 else 0.0
            elif t > edge - EDGE / 2:
                part = (t - edge + EDGE / 2) / EDGE
                level = VDD * part if direction > 0 else VDD * (1 - part)
            else:
                break
        out.append((t, level))
    return out


def write(name, rows):
    with open(os.path.join(HERE, name), "w") as handle:
        for row in rows:
            handle.write(" ".join(f"{x:.9e}" for x in row) + "\n")


def main():
    # 2 MHz clock, duty 0.3, first rising edge at 100 ns
    rises, falls = clock([500e-9] * 40, 100e-9, 0.3)
    square = sample(rises, falls, 20.2e-6)
    write("square_2mhz.txt", square)

    # cut short and garbled copies
    lines = [f"{t:.9e} {v:.9e}" for t, v in square]
    cut = lines[: int(len(lines) * 0.6)]
    cut[-1] = cut[-1][: len(cut[-1]) // 2]
    with open(os.path.join(HERE, "square_truncated.txt"), "w") as handle:
        handle.write("\n".join(cut))
    garbled = list(lines)
    garbled[50] = garbled[50].replace("e", "O", 1)
    with open(os.path.join(HERE, "square_garbled.txt"), "w") as handle:
        handle.write("\n".join(garbled) + "\n")

    # supply current beside the clock: 2 uA plus 1 uA while clk is high
    write("clock_and_current.txt", [(t, v, t, 2e-6 + 1e-6 * v / VDD) for t, v in square])

    # locked clock stepped by 5 %, ringing back with one opposite lobe
    after = [0.05, 0.03, 0.012, 0.002, -0.004, -0.006, -0.005, -0.003, -0.001, 0.0005, 0.0008, 0.0005, 0.0001]
    deviations = [0.0] * 40 + after + [0.0] * 30
    rises, falls = clock([500e-9 / (1 + d) for d in deviations], 100e-9, 0.5)
    write("step_one_lobe.txt", sample(rises, falls, rises[-1] + 100e-9))

    # two opposite lobes, the later one larger, so only the first may count
    after = [0.04, 0.01, -0.004, 0.001, -0.012, 0.0003, 0.0]
    deviations = [0.0] * 40 + after + [0.0] * 30
    rises, falls = clock([500e-9 / (1 + d) for d in deviations], 100e-9, 0.5)
    write("step_two_lobes.txt", sample(rises, falls, rises[-1] + 100e-9))

    # the same lobes in the other order
    after = [0.04, 0.01, -0.012, 0.001, -0.004, 0.0003, 0.0]
    deviations = [0.0] * 40 + after + [0.0] * 30
    rises, falls = clock([500e-9 / (1 + d) for d in deviations], 100e-9, 0.5)
    write("step_two_lobes_reversed.txt", sample(rises, falls, rises[-1] + 100e-9))

    # branch current that reaches its final value, leaves it late and returns
    rows = []
    for k in range(2001):
        t = k * 0.5e-6
        current = 1.2e-6 * (1 - math.exp(-t / 20e-6))
        if 700e-6 <= t < 760e-6:
            current *= 0.9
        rows.append((t, current))
    write("current_late.txt", rows)


if __name__ == "__main__":
    main()
