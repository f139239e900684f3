#!/usr/bin/env python3
"""The README's results: every row of each configuration at its worst point, and the run times, from one run.

Reads each configuration's spec/values.csv under a run's build/signoff folder and
the rows' limits from the configuration and the files that it includes.
"""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

import run_times


class TableError(Exception):
    pass


def rows_of(config):
    """{row name: spec table} of a configuration and its includes, in their order."""
    data = tomllib.loads(Path(config).read_text())
    rows = {}
    for include in ([data["include"]] if isinstance(data.get("include"), str) else data.get("include", [])):
        rows.update(rows_of(include))
    for spec in data.get("spec", []):
        rows[spec["name"]] = spec
    return rows


def read_values(path):
    """{row: [(where, value, unit, netlist)]} from a values.csv; an unparsed value is an error."""
    found = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value", "unit", "netlist"} - set(reader.fieldnames or [])
        if missing:
            raise TableError(f"{path} lacks the columns {sorted(missing)}")
        for line in reader:
            try:
                value = float(line["value"])
            except ValueError:
                raise TableError(f"{path}: row {line['row']} has the value {line['value']!r}") from None
            found.setdefault(line["row"], []).append((line["where"], value, line["unit"], line["netlist"]))
    return found


def worst(spec, points):
    """The point nearest its bound: the largest value under a max, the smallest over a min."""
    if "max" in spec and "min" not in spec:
        return max(points, key=lambda point: point[1])
    if "min" in spec and "max" not in spec:
        return min(points, key=lambda point: point[1])
    low, high = spec["min"], spec["max"]
    return min(points, key=lambda point: min(point[1] - low, high - point[1]))


def bound(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return " and ".join(parts)


def status(spec, value):
    met = spec.get("min", -float("inf")) <= value <= spec.get("max", float("inf"))
    word = "met" if met else "not met"
    return f"stretch, {word}" if spec.get("stretch") else word


def table(configs, run):
    lines = ["| Row | Limit | Worst | Where | Netlist | Status |", "|---|---|---|---|---|---|"]
    for config in configs:
        name = Path(config).stem
        values = read_values(Path(run, name, "spec", "values.csv"))
        for row, spec in rows_of(config).items():
            if row not in values:
                lines.append(f"| {row} | {bound(spec)} {spec.get('unit', '')} | no figure | | | not run |")
                continue
            where, value, unit, netlist = worst(spec, values[row])
            lines.append(f"| {row} | {bound(spec)} {unit} | {value:.4g} {unit} | {where} | {netlist} | "
                         f"{status(spec, value)} |")
    return lines


def times(configs, run):
    lines = ["| Configuration | Bench | Runs | Longest run (min) | All runs (CPU min) |", "|---|---|---|---|---|"]
    total = 0.0
    for config in configs:
        name = Path(config).stem
        for bench, runs in sorted(run_times.run_times(Path(run, name, "spec")).items()):
            seconds = [s for _, s in runs]
            total += sum(seconds)
            lines.append(f"| {name} | {bench} | {len(runs)} | {max(seconds) / 60:.1f} | {sum(seconds) / 60:.1f} |")
    lines.append(f"| all | | | | {total / 60:.0f} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("configs", nargs="+", help="configurations, such as signoff/vantram.toml")
    parser.add_argument("--run", default="build/signoff", help="the folder holding each configuration's run")
    parser.add_argument("--label", required=True, help="the run, as the README names it")
    args = parser.parse_args(argv)
    try:
        body = table(args.configs, args.run) + [""] + times(args.configs, args.run)
    except (TableError, OSError, KeyError) as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    print(f"<!-- written by scripts/results_table.py from the {args.label}; do not edit -->")
    print("\n".join(body))
    return 0


if __name__ == "__main__":
    sys.exit(main())
