#!/usr/bin/env python3
"""Time of every run of a sign-off run, from its run folders, as Markdown tables.

Each run is one single-threaded ngspice process (with its post script), and
signoff starts no more runs than there are cores, so the time from a run's
deck being written to its log's last write is close to its CPU time.
"""
import collections
import pathlib
import sys

SPEC = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/funtick/spec")


def main():
    if not SPEC.is_dir():
        sys.exit(f"{SPEC} does not exist: run signoff first")
    per_bench = collections.defaultdict(list)
    for deck in sorted(SPEC.glob("*/*/run.sp")):
        folder = deck.parent
        end = max(path.stat().st_mtime for path in folder.iterdir())
        per_bench[folder.parent.name].append((folder.name, end - deck.stat().st_mtime))
    if not per_bench:
        sys.exit(f"no runs under {SPEC}")

    print("| Bench | Runs | One run at tt (s) | All runs (s) |")
    print("|---|---|---|---|")
    total = 0.0
    for bench, runs in sorted(per_bench.items()):
        typical = [seconds for name, seconds in runs if name.startswith("tt")]
        tt = f"{typical[0]:.0f}" if typical else "-"
        spent = sum(seconds for _, seconds in runs)
        total += spent
        print(f"| {bench} | {len(runs)} | {tt} | {spent:.0f} |")
    print(f"\nAll runs: {total / 60:.0f} min of single-core time, {total / 60 / 8:.0f} min on 8 cores.")


if __name__ == "__main__":
    main()
