#!/usr/bin/env python3
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from sweep_gmid import load

THERMAL_VOLTAGE = 0.02585
PMOS_UNIT_CURRENT = 0.1e-6
PAIR_UNITS = 4
RATIO = 4
NMOS_UNIT_CURRENT = 0.4e-6
IOTA_UNIT_CURRENT = 12.5e-9
RPPD_SHEET = 260.0
RPPD_WIDTH_UM = 0.5
RS_SEGMENTS = 2


def pick(device, length_um, gm_id):
    """Row at the given length whose gm/ID is closest to the target."""
    rows = [row for row in load(device) if row["l_um"] == length_um]
    return min(rows, key=lambda row: abs(row["gm_id_per_v"] - gm_id))


def at_width(device, length_um, width, current):
    """Row at the given length whose current density is closest to current/width."""
    rows = [row for row in load(device) if row["l_um"] == length_um]
    return min(rows, key=lambda row: abs(math.log(row["id_a_per_um"] * width / current)))


def main():
    # pmos pair deep in weak inversion, well above the nmos threshold so nothing leaves saturation at fast_hot
    pmos = pick("pmos", 2.0, 29.0)
    width = PMOS_UNIT_CURRENT / pmos["id_a_per_um"]
    n_factor = 1 / (pmos["gm_id_per_v"] * THERMAL_VOLTAGE)
    core_current = PAIR_UNITS * PMOS_UNIT_CURRENT
    r_source = n_factor * THERMAL_VOLTAGE * math.log(RATIO) / core_current
    squares = r_source / RPPD_SHEET
    print(f"pmos unit: L=2u W={width:.2f}u gm/ID={pmos['gm_id_per_v']:.1f} vsg={pmos['vgs_v']:.2f}")
    print(f"n = {n_factor:.3f}, R_S = {r_source / 1e3:.1f} kOhm, rppd {squares:.0f} squares,"
          f" {RS_SEGMENTS} segments of L={squares * (RPPD_WIDTH_UM + 0.006) / RS_SEGMENTS:.1f}u")

    # nmos mirror and iota units at a vgs that keeps diodes saturated at 85 C
    for name, w, l, current in (("nmos unit", 1.0, 10.0, NMOS_UNIT_CURRENT),
                                ("iota unit", 0.15, 10.0, IOTA_UNIT_CURRENT)):
        row = at_width("nmos", l, w, current)
        print(f"{name}: L={l:g}u W={w:g}u vgs={row['vgs_v']:.2f} gm/ID={row['gm_id_per_v']:.1f} gm/gds={row['gm_gds']:.0f}")


if __name__ == "__main__":
    main()
