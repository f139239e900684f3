#!/usr/bin/env python3
"""Wall time of each bench run of a signoff run, from its deck's and its log's file times.

Each run is one single-threaded ngspice, and the run never has more runs than
cores, so a run's wall time stands for its CPU time.
"""

import argparse
import sys
from pathlib import Path


def run_times(spec):
    """{bench: [(point, seconds)]} for every run folder under spec/BENCH/POINT that has a deck and a log."""
    found = {}
    for folder in sorted(path for path in Path(spec).glob("*/*") if path.is_dir()):
        deck = next((folder / name for name in ("run.sp", "cells.spice") if (folder / name).is_file()), None)
        log = next((folder / name for name in ("run.log", "command.log") if (folder / name).is_file()), None)
        if deck is None or log is None:
            continue
        seconds = log.stat().st_mtime - deck.stat().st_mtime
        found.setdefault(folder.parent.name, []).append((folder.name, seconds))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("spec", help="the spec folder of a run, such as build/signoff/vantram/spec")
    args = parser.parse_args(argv)
    times = run_times(args.spec)
    if not times:
        print(f"run_times: no runs under {args.spec}", file=sys.stderr)
        return 1
    print("| Bench | Runs | Longest run (min) | All runs (CPU min) |")
    print("|---|---|---|---|")
    for bench, runs in sorted(times.items()):
        longest = max(seconds for _, seconds in runs)
        print(f"| {bench} | {len(runs)} | {longest / 60:.1f} | {sum(s for _, s in runs) / 60:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
