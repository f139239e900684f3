#!/usr/bin/env python3
"""Each block's shortest bench at the crossings of the specification's ranges, outside CI.

Every crossing runs in a copy of the working tree under build/crossings/NAME,
with its wire estimates scaled there, so crossings can run side by side and the
tree itself is never changed. Benches of signoff/vantram.toml run through
`signoff sim`; the block benches that signoff does not list run through
scripts/ngrun. The report lists every printed row and figure.
"""

import argparse
import concurrent.futures
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SIGNOFF_BENCHES = ["timer", "bitcell", "wmargin", "rsnm", "offset", "read", "wake"]
BLOCK_DECKS = ["benches/block/column.sp", "benches/block/header.sp", "benches/block/io.sp"]
WIRE_DECKS = ["benches/block/column.sp", "benches/block/timer.sp", "benches/offset.sp"]
REPLICA_NETS = re.compile(r"(?i)^c\w*\s+(rbl|rdl|rdlb)\s")
WIRE_LINE = re.compile(r"(?im)^(c\w+\s+\S+\s+\S+\s+)(\d+(?:\.\d+)?)f\s*$")


@dataclass
class Crossing:
    name: str
    corner: str
    vdd: float = None
    wire: float = 1.0
    replica: float = None  # the replica column's own scale, where it differs from the bitlines'
    extra: list = field(default_factory=list)


CROSSINGS = [Crossing("ff_085C_1v62", "ff_085C_1v98", vdd=1.62, extra=["march"]),
             Crossing("ss_m20C_1v62_wire_high", "ss_m20C_1v62", wire=1.3),
             Crossing("ff_085C_1v98_wire_low", "ff_085C_1v98", wire=0.7),
             Crossing("tt_025C_1v80_replica_light", "tt_025C_1v80", wire=1.15, replica=0.85)]


def scale_deck(text, wire, replica):
    """Every literal wire capacitor of a block deck scaled, the replica's by its own factor."""
    def scaled(match):
        factor = replica if replica is not None and REPLICA_NETS.match(match[0]) else wire
        return f"{match[1]}{float(match[2]) * factor:.4g}f"
    return WIRE_LINE.sub(scaled, text)


def copy_tree(crossing, top):
    folder = top / crossing.name
    if folder.exists():
        shutil.rmtree(folder)
    files = subprocess.run(["git", "ls-files", "-co", "--exclude-standard"], cwd=ROOT, check=True,
                           capture_output=True, text=True).stdout.split()
    for name in files:
        if (ROOT / name).is_file():
            (folder / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / name, folder / name)
    arguments = ["--wire-scale", str(crossing.wire)]
    if crossing.replica is not None:
        arguments += ["--replica-scale", str(crossing.replica)]
    subprocess.run([sys.executable, "scripts/gen_macro.py", *arguments], cwd=folder, check=True)
    for deck in WIRE_DECKS:
        path = folder / deck
        path.write_text(scale_deck(path.read_text(), crossing.wire, crossing.replica))
    subprocess.run(["make", "-s", "ctrl", "benches"], cwd=folder, check=True, capture_output=True)
    if (folder / "layout").is_dir():
        subprocess.run(["make", "-s", "layout"], cwd=folder, check=True, capture_output=True)
    return folder


def run_signoff(folder, crossing, bench):
    command = ["signoff", "sim", "signoff/vantram.toml", bench, "--corner", crossing.corner]
    if crossing.vdd is not None:
        command += ["--at", f"vdd={crossing.vdd}"]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    rows = [line for line in done.stdout.split("\n") if line.startswith("row ")]
    figures = [line for line in done.stdout.split("\n") if line.startswith(f"{bench} ")]
    status = "ran" if done.returncode == 0 else f"failed (exit {done.returncode})"
    return bench, status, figures + rows


def run_block(folder, crossing, deck):
    environment = dict(os.environ)
    if crossing.vdd is not None:
        environment["NGRUN_VDD"] = str(crossing.vdd)
    done = subprocess.run(["scripts/ngrun", crossing.corner, deck], cwd=folder, capture_output=True, text=True,
                          env=environment)
    status = "ran" if done.returncode == 0 else f"failed (exit {done.returncode})"
    figures = [line.strip() for line in done.stdout.split("\n") if re.match(r"^[A-Za-z_]\w* += ", line)]
    return deck, status, figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--only", nargs="*", help="crossing names")
    parser.add_argument("--out", default="build/crossings")
    args = parser.parse_args(argv)
    top = ROOT / args.out
    chosen = [crossing for crossing in CROSSINGS if not args.only or crossing.name in args.only]
    if not chosen:
        print("crossings: no crossing chosen", file=sys.stderr)
        return 2
    work = []
    for crossing in chosen:
        folder = copy_tree(crossing, top)
        work += [(run_signoff, folder, crossing, bench) for bench in SIGNOFF_BENCHES + crossing.extra]
        work += [(run_block, folder, crossing, deck) for deck in BLOCK_DECKS]
    report, failed = [], 0
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        futures = {pool.submit(function, folder, crossing, item): crossing for function, folder, crossing, item in work}
        results = {}
        for future in concurrent.futures.as_completed(futures):
            item, status, lines = future.result()
            results.setdefault(futures[future].name, []).append((item, status, lines))
    for crossing in chosen:
        report.append(f"## {crossing.name}")
        for item, status, lines in sorted(results[crossing.name]):
            failed += status != "ran" or any(line.startswith("row ") and ", met" not in line for line in lines)
            report.append(f"- {item}: {status}")
            report += [f"    {line}" for line in lines]
    text = "\n".join(report) + "\n"
    (top / "report.md").write_text(text)
    print(text)
    print(f"crossings: {failed} bench runs failed or missed a row; report in {top / 'report.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
