#!/usr/bin/env python3
"""vantram ctrl_bench: the controller's Icarus bench on its RTL and on the Yosys netlist."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "ctrl" / "vt_ctrl_tb.sv"
RTL = ROOT / "rtl" / "vt_ctrl.sv"
ARBITER = ROOT / "cells" / "vt_arbiter.v"
SYNTH = ROOT / "scripts" / "synth_ctrl.tcl"
CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"

# The kit's flops put `UNIT_DELAY before their primitive. One picosecond under the
# cells' 1ns/1ps timescale keeps a flop's output from changing in the same step as
# its clock, and stays below the bench's 3 ps settling time.
DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#0.001"]
SUMMARY = ("failures", "unknown_outputs")


class BenchError(Exception):
    pass


def tool(name):
    path = shutil.which(name)
    if not path:
        raise BenchError(f"{name} is not on PATH")
    return path


def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set, so the kit's hd cell models cannot be found")
    folder = Path(root, CELLS)
    models = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for model in models:
        if not model.is_file():
            raise BenchError(f"{model} is missing")
    return models


def run(command, log, env=None):
    result = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stdout.write(result.stdout + result.stderr)
        raise BenchError(f"{Path(command[0]).name} exited with {result.returncode}, see {log}")
    return result.stdout


def summary(text, log):
    counts = {}
    for name in SUMMARY:
        found = re.findall(rf"^{name}: (\d+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"the bench printed {len(found)} '{name}' lines, see {log}")
        counts[name] = int(found[0])
    return counts


def bench_pass(label, design, work, extra_defines=()):
    image = work / f"{label}.vvp"
    run([tool("iverilog"), "-g2012", *DEFINES, *extra_defines, "-o", str(image), str(BENCH),
         str(ARBITER), str(design), *map(str, kit_models())], work / f"{label}_compile.log")
    log = work / f"{label}.log"
    text = run([tool("vvp"), "-n", str(image)], log)
    counts = summary(text, log)
    heads = tuple(f"{name}:" for name in SUMMARY)
    print(f"{label} pass")
    print("\n".join(line for line in text.splitlines() if not line.startswith(heads)))
    return counts


def netlist(work):
    folder = work / "netlist"
    folder.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, TMPDIR="/tmp")
    run([tool("yosys"), "-q", "-l", str(folder / "yosys.log"), "-c", str(SYNTH), "--",
         str(folder)], folder / "yosys_run.log", env)
    design = folder / "vt_ctrl.v"
    if not design.is_file():
        raise BenchError(f"Yosys wrote no {design}")
    return design


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "ctrl_bench").resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        rtl = bench_pass("rtl", RTL, work)
        gates = bench_pass("netlist", netlist(work), work, ["-DNETLIST"])
    except BenchError as error:
        print(f"ctrl_bench: {error}", file=sys.stderr)
        return 1
    for name in SUMMARY:
        print(f"{name} = {rtl[name]}")
    for name in SUMMARY:
        print(f"netlist_{name} = {gates[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
