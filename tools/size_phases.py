#!/usr/bin/env python3
"""Channel length of the phase generator's gap inverters from the gm/ID tables."""
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sweep_gmid import load  # noqa: E402

VDD = 1.2
WIDTH_UM = 0.15
STAGES = 2
GAP_NS = (5.0, 20.0)
# junction and wire on each gap node, fF
NODE_FF = 2.0


def at_full_drive(rows):
    """(length, drive current per um, gate capacitance per um) at vgs = vdd, by length."""
    points = {}
    for row in rows:
        if abs(row["vgs_v"] - VDD) < 1e-6:
            points[row["l_um"]] = (row["id_a_per_um"], row["cgg_f_per_um"])
    return sorted((length, *values) for length, values in points.items())


def interpolate(points, length):
    # drive and gate capacitance are near power laws of length, so interpolate in log-log
    for (l0, i0, c0), (l1, i1, c1) in zip(points, points[1:]):
        if l0 <= length <= l1:
            x = math.log(length / l0) / math.log(l1 / l0)
            return i0 * (i1 / i0) ** x, c0 * (c1 / c0) ** x
    raise ValueError(f"length {length} um outside the table")


def gap_ns(nmos, pmos, length):
    i_n, c_n = interpolate(nmos, length)
    i_p, c_p = interpolate(pmos, length)
    load = (c_n + c_p) * WIDTH_UM + NODE_FF * 1e-15
    # one edge of each polarity per stage, each to vdd/2
    stage = 0.5 * load * VDD / 2 * (1 / (i_n * WIDTH_UM) + 1 / (i_p * WIDTH_UM))
    return 1e9 * STAGES * stage


def main():
    nmos, pmos = at_full_drive(load("nmos")), at_full_drive(load("pmos"))
    target = math.sqrt(GAP_NS[0] * GAP_NS[1])
    print(f"gap target {target:.1f} ns (window {GAP_NS[0]:g} to {GAP_NS[1]:g} ns), tt, {VDD} V")
    best = None
    for length in (1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 8.0):
        gap = gap_ns(nmos, pmos, length)
        print(f"L = {length:4.1f} um  gap {gap:6.2f} ns")
        if best is None or abs(math.log(gap / target)) < abs(math.log(best[1] / target)):
            best = (length, gap)
    print(f"chosen L = {best[0]:g} um ({best[1]:.1f} ns); the cell uses 4 um")


if __name__ == "__main__":
    main()
