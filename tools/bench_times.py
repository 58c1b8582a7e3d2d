#!/usr/bin/env python3
"""CPU time of one run of every bench at tt, as a Markdown table for the README.

Each bench runs once through `signoff sim` at the tt corner (a row's first
`at` point where it needs one), four at a time. The time is the user and
system time of the command and every process under it. A bench whose run
fails is listed with its time and marked as failed.
"""
import concurrent.futures
import os
import subprocess
import sys
import time

CONFIG = "signoff/funtick.toml"
POINTS = {
    "drift": ["--at", "temp=85", "--at", "vdd=1.08", "--at", "low_range=0"],
    "step": ["--at", "low_range=0"],
    "mismatch": ["--at", "low_range=0"],
    "review_duty": ["--at", "low_range=0"],
    "review_switch": ["--at", "temp=85", "--at", "vdd=1.08"],
    "ota_op": ["--at", "low_range=0"],
    "ota_range": ["--at", "low_range=0"],
    "vco_tune": ["--at", "low_range=0"],
    "phases_timing": ["--at", "low_range=0"],
}
BENCHES = ["lock", "drift", "startup", "startup_low", "step", "bias_start", "mismatch", "review_duty",
           "review_switch", "rref_tc", "ota_op", "ota_range", "vco_tune", "phases_timing"]


def run(bench):
    argv = ["signoff", "sim", CONFIG, bench, "--corner", "tt", "--out", f"build/times/{bench}"]
    argv += POINTS.get(bench, [])
    start = time.monotonic()
    process = subprocess.Popen(argv, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    output = process.stdout.read()
    _, status, usage = os.wait4(process.pid, 0)
    failed = status != 0 or "ngspice:" in output or "no line" in output
    return bench, usage.ru_utime + usage.ru_stime, time.monotonic() - start, failed, output


def main():
    benches = sys.argv[1:] or BENCHES
    with concurrent.futures.ThreadPoolExecutor(4) as pool:
        results = list(pool.map(run, benches))
    print("| Bench | Point | CPU time at tt (s) |")
    print("|---|---|---|")
    for bench, cpu, _, failed, output in results:
        point = " ".join(POINTS.get(bench, [])[1::2]) or "-"
        note = " (run failed)" if failed else ""
        print(f"| {bench} | {point} | {cpu:.0f}{note} |")
        if failed:
            print(output, file=sys.stderr)
    print(f"\nTotal: {sum(r[1] for r in results):.0f} s")


if __name__ == "__main__":
    main()
