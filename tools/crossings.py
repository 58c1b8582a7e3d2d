"""Runs each block bench once at the crossings of tools/crossings.toml and writes doc/crossings.rst."""
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

CONFIG = "tools/crossings.toml"
CORNERS = ["ss_cold_low", "ss_cold_high", "ff_hot_low", "ff_mos_wcs_passives", "ss_mos_bcs_passives"]
SINGLE = ["bias_start", "mirror_ratio", "rref_tc", "review_switch"]
RANGED = ["ota_op", "ota_range", "ota_assist", "phases_timing", "vco_tune", "review_duty", "leakage"]


def run(job):
    bench, corner, low_range = job
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out",
               f"build/crossings/{bench}_{corner}_{low_range}"]
    if low_range is not None:
        command += ["--at", f"low_range={low_range}"]
    result = subprocess.run(command, capture_output=True, text=True)
    lines = [line for line in result.stdout.splitlines() if line and not line.startswith("Not a sign-off")]
    errors = result.stderr.strip().splitlines()
    text = " ".join(lines) if lines else (errors[-1] if errors else "no output")
    text = re.sub(r"^\S+ \S+( low_range=\S+)?: ", "", text)
    return " ".join(command), corner, bench, low_range, text


def main(workers):
    jobs = [(bench, corner, None) for corner in CORNERS for bench in SINGLE]
    jobs += [(bench, corner, low_range) for corner in CORNERS for bench in RANGED for low_range in (0, 1)]
    with ThreadPoolExecutor(workers) as pool:
        results = list(pool.map(run, jobs))
    lines = ["Crossings", "=========", "",
             "Each block bench was run once with ``signoff sim tools/crossings.toml BENCH --corner CORNER``",
             "(and ``--at low_range=R``) at the crossings of the specification's supply, temperature and",
             "process ranges that the nominal corners leave out. This file is written by",
             "``python3 tools/crossings.py``; a run that printed no figure shows ngspice's last message.", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - Corner", "     - Bench", "     - Range", "     - Figures"]
    for command, corner, bench, low_range, text in results:
        lines += [f"   * - {corner}", f"     - {bench}", f"     - {'' if low_range is None else ('low' if low_range else 'high')}",
                  f"     - {text}"]
    with open("doc/crossings.rst", "w") as out:
        out.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(int(sys.argv[1]) if len(sys.argv) > 1 else 2)
