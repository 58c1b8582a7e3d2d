"""Plate capacitance of the eight slices in the extracted core.

A plate is the net between a share switch (gate share_a or share_b) and its
reset switch. Its capacitance is the MIM's own (area and edge) and every
extracted capacitor on the net.
"""
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

AREA_FF = 1.5     # per um2
EDGE_FF = 0.04    # per um of edge


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    found = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?[a-z]*", text.lower())
    if found[2] == "meg":
        return float(found[1]) * 1e6
    return float(found[1]) * scale.get(found[2], 1.0)


def netlist():
    path = os.environ.get("SIGNOFF_NETLIST") or Path(os.environ["SIGNOFF_DIR"]) / "cells.spice"
    lines = Path(path).read_text().replace("\n+", " ").splitlines()
    start = next(n for n, line in enumerate(lines) if line.lower().startswith(".subckt funtick_core "))
    end = next(n for n in range(start, len(lines)) if lines[n].lower().startswith(".ends"))
    return [line.split() for line in lines[start + 1:end] if line and line[0] not in "*"]


def main():
    elements = netlist()
    plates = set()
    for words in elements:
        if len(words) > 5 and words[5].lower() == "sg13_lv_nmos" and words[2] in ("share_a", "share_b"):
            plates.add(words[3] if words[1] == "vc" else words[1])
    if len(plates) != 8:
        sys.exit(f"found {len(plates)} plates, not 8: {sorted(plates)}")

    farads = defaultdict(float)
    for words in elements:
        name = words[0].lower()
        if name.startswith("c"):
            for net in words[1:3]:
                if net in plates and words[1] != words[2]:
                    farads[net] += number(words[3])
        elif words[-3:-2] == ["cap_cmim"] or "cap_cmim" in words:
            values = dict(word.split("=", 1) for word in words if "=" in word)
            w, l = number(values["w"]) * 1e6, number(values["l"]) * 1e6
            own = (AREA_FF * w * l + EDGE_FF * 2 * (w + l)) * 1e-15
            for net in words[1:3]:
                if net in plates:
                    farads[net] += own

    values = [farads[net] * 1e15 for net in sorted(plates)]
    print(f"plate_ff = {sum(values) / len(values):.4f}")
    print(f"plate_spread_ff = {max(values) - min(values):.4f}")


main()
