#!/usr/bin/env python3
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/dev_bias.toml"
CELL = ROOT / "cells/core/rref.spice"
RUN_DIR = ROOT / "build/signoff/dev_bias.sim.rref_tc/spec/rref_tc"
TARGET_OHM = 250e3
TEMP_NOMINAL = 27.0


def sweep(corner):
    result = subprocess.run(["signoff", "sim", CONFIG, "rref_tc", "--corner", corner],
                            cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0 or "tc_residual_pct" not in result.stdout:
        sys.exit(f"rref_tc failed at {corner}:\n{result.stdout}{result.stderr}")
    rows = []
    for line in (RUN_DIR / corner / "rref_tc.txt").read_text().splitlines()[1:]:
        if line.strip():
            temp, r_high, r_ppd = (float(x) for x in line.split())
            rows.append((temp, r_high, r_ppd))
    return rows


def slope(temps, values):
    mean_t = sum(temps) / len(temps)
    mean_v = sum(values) / len(values)
    return (sum((t - mean_t) * (v - mean_v) for t, v in zip(temps, values))
            / sum((t - mean_t) ** 2 for t in temps))


def at_nominal(rows, column):
    return min(rows, key=lambda row: abs(row[0] - TEMP_NOMINAL))[column]


def tc1(rows, k_high, k_ppd):
    temps = [row[0] for row in rows]
    total = [k_high * row[1] + k_ppd * row[2] for row in rows]
    return slope(temps, total) / (k_high * at_nominal(rows, 1) + k_ppd * at_nominal(rows, 2))


def geometry():
    text = CELL.read_text()
    high = re.search(r"^xrhigh .* rhigh w=(\S+)u l=(\S+)u", text, re.M)
    ppd = re.findall(r"^xrppd\d .* rppd w=(\S+)u l=(\S+)u", text, re.M)
    return float(high.group(2)), float(ppd[0][1]), len(ppd)


def main():
    sweeps = {corner: sweep(corner) for corner in ("tt", "slow_cold", "fast_hot")}
    typical = sweeps["tt"]

    # scale each part so the tc1 mean of wcs and bcs is zero and R is 250 kOhm at tt
    def mean_tc(k_high):
        k_ppd = (TARGET_OHM - k_high * at_nominal(typical, 1)) / at_nominal(typical, 2)
        return 0.5 * (tc1(sweeps["slow_cold"], k_high, k_ppd) + tc1(sweeps["fast_hot"], k_high, k_ppd))

    low, high = 0.2, 3.0
    for _ in range(60):
        middle = 0.5 * (low + high)
        if (mean_tc(low) > 0) == (mean_tc(middle) > 0):
            low = middle
        else:
            high = middle
    k_high = 0.5 * (low + high)
    k_ppd = (TARGET_OHM - k_high * at_nominal(typical, 1)) / at_nominal(typical, 2)

    l_high, l_ppd, segments = geometry()
    print(f"r_high_kohm = {k_high * at_nominal(typical, 1) / 1e3:.2f}")
    print(f"r_ppd_kohm = {k_ppd * at_nominal(typical, 2) / 1e3:.2f}")
    for corner, rows in sweeps.items():
        print(f"tc1_{corner}_ppm = {1e6 * tc1(rows, k_high, k_ppd):.1f}")
    # heads are a small part of each segment, so body length scales almost with R
    print(f"rhigh l = {l_high * k_high:.2f}u, {segments} x rppd l = {l_ppd * k_ppd:.2f}u")


if __name__ == "__main__":
    main()
