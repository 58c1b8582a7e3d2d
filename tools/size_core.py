#!/usr/bin/env python3
"""Sizes of the core's mirror, switches and holds, from the gm/ID tables."""
import math
import sys

sys.path.insert(0, __file__.rsplit("/", 1)[0])
from sweep_gmid import load  # noqa: E402

BRANCH_A = 1.2e-6
MIRROR_GM_ID = 8.0
MIRROR_AREA_UM2 = 275.0
FINGERS = 4
CAP_AREA_F_PER_UM2 = 1.5e-15
CAP_EDGE_F_PER_UM = 0.04e-15


def interpolate(rows, length, key, target, out):
    """Value of column out where column key crosses target, at one length."""
    points = sorted((r[key], r[out]) for r in rows if r["l_um"] == length)
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 <= target <= x1 or x1 <= target <= x0:
            return y0 + (y1 - y0) * (target - x0) / (x1 - x0)
    raise ValueError(f"{key}={target} outside the table at L={length} um")


def cap_side(farads):
    """Side of a square cap_cmim of the given value."""
    a, b, c = CAP_AREA_F_PER_UM2, 4 * CAP_EDGE_F_PER_UM, -farads
    return (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)


def main():
    pmos = load("pmos")

    # mirror: current density at the wanted gm/ID, long channel, area for matching
    density = interpolate(pmos, 10.0, "gm_id_per_v", MIRROR_GM_ID, "id_a_per_um")
    aspect = BRANCH_A / density / 10.0
    width = math.sqrt(MIRROR_AREA_UM2 * aspect)
    length = MIRROR_AREA_UM2 / width
    print(f"mirror: W/L {aspect:.3f}, {FINGERS} fingers of W={width / FINGERS:.3f}u L={length:.2f}u")

    # capacitors
    for name, farads in (("slice", 2e-12), ("hold1", 1e-12), ("hold2", 0.1e-12), ("c_r", 5e-12)):
        side = cap_side(farads)
        print(f"{name}: cap_cmim w=l={side:.2f}u")

    # track switch: half the share width at the same length doubles R_on for half the capacitance
    share_w = 2.0
    print(f"track switch: W={share_w / 2 + 0.09:.2f}u (half of {share_w}u, plus the fixed edge width)")


if __name__ == "__main__":
    main()
