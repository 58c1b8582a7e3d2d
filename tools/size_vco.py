#!/usr/bin/env python3
"""Starving currents of the VCO ring from tables/delay_starved.csv."""
import csv
import math
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STAGES = 5
F_HIGH = 2e6
COVER = (0.2, 0.4, 2.5)

# cell values, nA at tt
TAIL_NA = 750
OUTPUT_RATIO = 0.9 / 4
# floor sink (0.15/16) against the tail diode (1/2); the narrow sink carries about 2.2 times its W/L share
FLOOR_RATIO = (0.15 / 16) / (1 / 2) * 2.2


def load(path):
    rows = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    table = {}
    for row in csv.DictReader(rows):
        table.setdefault(row["corner"], []).append((float(row["current_na"]), float(row["delay_ns"])))
    return {corner: sorted(points) for corner, points in table.items()}


def current_for(points, delay_ns):
    # delay falls as 1/I, so interpolate in log-log
    for (i0, d0), (i1, d1) in zip(points, points[1:]):
        if d1 <= delay_ns <= d0:
            slope = math.log(i1 / i0) / math.log(d1 / d0)
            return i0 * (delay_ns / d0) ** slope
    raise ValueError(f"delay {delay_ns} ns outside the table")


def main():
    table = load(ROOT / "tables/delay_starved.csv")
    delay_ns = 1e9 / (2 * STAGES * F_HIGH)
    print(f"stage delay at {F_HIGH / 1e6:g} MHz: {delay_ns:.1f} ns")
    for corner, points in table.items():
        nominal = current_for(points, delay_ns)
        floor, low, high = (fraction * nominal for fraction in COVER)
        print(f"{corner:10s} ictl {nominal:6.1f} nA  floor >= {floor:5.1f}  at 0.4 V <= {low:5.1f}"
              f"  at top >= {high:6.1f}  tail for top {high / OUTPUT_RATIO:6.0f} nA")
    floor_na = TAIL_NA * FLOOR_RATIO * OUTPUT_RATIO
    print(f"cell tail {TAIL_NA} nA, output ratio {OUTPUT_RATIO:.3f}, top ictl {TAIL_NA * OUTPUT_RATIO:.0f} nA,"
          f" floor ictl {floor_na:.1f} nA")


if __name__ == "__main__":
    main()
