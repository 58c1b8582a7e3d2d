#!/usr/bin/env python3
"""OTA tail, pair and load sizes from the gm/ID tables and the loop's crossover."""
import math
import sys

sys.path.insert(0, __file__.rsplit("/", 1)[0])
from sweep_gmid import load  # noqa: E402

F_HIGH = 2e6
CROSSOVER = 50          # crossover at F/50
K_V = 8.0               # vco fractional gain near lock, /V
V_R = 0.3
C_OUT = 20e-12
TAIL_A = 100e-9
LOW_DIVIDE = 8
LOAD_VGS_MIN = 0.2      # load gate voltage at the low-range bias, tt


def at(rows, length, vgs, column):
    points = sorted((r["vgs_v"], r[column]) for r in rows if r["l_um"] == length)
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 <= vgs <= x1:
            return y0 + (y1 - y0) * (vgs - x0) / (x1 - x0)
    raise ValueError(f"vgs {vgs} outside the table")


def main():
    nmos, pmos = load("nmos"), load("pmos")

    # transconductance the loop asks for
    gm_needed = 2 * math.pi * F_HIGH / CROSSOVER * C_OUT / (K_V * V_R)
    print(f"loop G_m: {gm_needed * 1e6:.2f} uS high range, {gm_needed / LOW_DIVIDE * 1e6:.3f} uS low range")

    # pair in weak inversion: the table's highest gm/ID at L = 5 um
    pair_gm_id = max(r["gm_id_per_v"] for r in pmos if r["l_um"] == 5.0)
    gm_pair = pair_gm_id * TAIL_A / 2
    print(f"pair gm/ID {pair_gm_id:.1f} /V, G_m with unity mirrors {gm_pair * 1e6:.2f} uS")

    # loads: w/l that keeps v_gs above the minimum at the low-range bias
    per_square = at(nmos, 10.0, LOAD_VGS_MIN, "id_a_per_um") * 10.0
    aspect = TAIL_A / 2 / LOW_DIVIDE / per_square
    print(f"loads: W/L {aspect:.4f} (for example W=1.2u L={1.2 / aspect:.0f}u)")


if __name__ == "__main__":
    main()
