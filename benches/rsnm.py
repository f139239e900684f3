#!/usr/bin/env python3
"""vantram rsnm: read static noise margin of vt_bitcell, butterfly with word line and bitlines at vdd.

The cell's loop is opened by taking its two halves apart: the devices that
drive Q form the left half and those that drive QB the right, each copied from
the vt_bitcell of the netlist that signoff simulates.
"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import subckt  # noqa: E402

# cell nodes onto bench nodes, for each half; the other storage node of a half is its input
HALVES = {"q": {"Q": "q", "QB": "qb_in", "BL": "line", "BLB": "line", "WL": "line", "VDD": "vdd", "VSS": "0"},
          "qb": {"QB": "qb", "Q": "q_in", "BL": "line", "BLB": "line", "WL": "line", "VDD": "vdd", "VSS": "0"}}
DRAIN_SOURCE = (0, 2)


def half_cells(netlist_text):
    """Device lines of the two halves, renamed onto the bench's nodes."""
    found = subckt.devices(netlist_text, "vt_bitcell")
    lines = {output: [] for output in HALVES}
    for name, (nodes, model, parameters) in sorted(found.items()):
        if len(nodes) != 4:
            raise ValueError(f"vt_bitcell device {name} has {len(nodes)} nodes, not 4")
        driven = {nodes[i].upper() for i in DRAIN_SOURCE} & {"Q", "QB"}
        if len(driven) != 1:
            raise ValueError(f"vt_bitcell device {name} does not drive exactly one storage node")
        output = driven.pop().lower()
        mapping = HALVES[output]
        renamed = [mapping[node.upper()] for node in nodes]
        sizes = " ".join(f"{key}={value}" for key, value in parameters.items())
        lines[output].append(f"{name}_{output} {' '.join(renamed)} {model} {sizes}")
    for output, devices in lines.items():
        if len(devices) != 3:
            raise ValueError(f"the half driving {output.upper()} has {len(devices)} devices, not 3")
    return lines


def deck(header, netlist_text):
    halves = half_cells(netlist_text)
    lines = ["read static noise margin of vt_bitcell, wordline and both bitlines at vdd", f".include {header}", "",
             "Vsupply supply 0 {vdd}", "Rvdd supply vdd 1", "Vline line 0 {vdd}", "", "* half driving q, input qb_in"]
    lines += halves["q"] + ["", "* half driving qb, input q_in"] + halves["qb"]
    lines += ["", "* 45-degree rotation: the sweep sets q - qb as a fraction of vdd, and each half is solved on that line",
              "Vsweep sweep 0 0", "Bright q_in 0 V = v(sweep) * {vdd} + v(qb)", "Bleft qb_in 0 V = v(q) - v(sweep) * {vdd}",
              "", ".control", "dc Vsweep -1 1 0.001",
              "let vright = (v(q_in) + v(qb)) / sqrt(2)", "let vleft = (v(q) + v(qb_in)) / sqrt(2)", "let gap = vright - vleft",
              "let lobe_high = vecmax(gap) / sqrt(2) * 1e3", "let lobe_low = vecmax(-gap) / sqrt(2) * 1e3",
              "let snm_mv = lobe_high lt lobe_low ? lobe_high : lobe_low",
              'echo "snm_high_mv = $&lobe_high"', 'echo "snm_low_mv = $&lobe_low"', 'echo "snm_mv = $&snm_mv"',
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not (args.header and args.netlist and args.dir):
        parser.error("needs the header, the netlist and a folder (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR)")
    path = Path(args.dir, "rsnm.sp")
    path.write_text(deck(Path(args.header).resolve(), Path(args.netlist).read_text()))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=args.dir, capture_output=True, text=True)
    log = done.stdout + done.stderr
    Path(args.dir, "rsnm.log").write_text(log)
    figures = [line for line in log.split("\n") if line.startswith(("snm_mv =", "snm_high_mv =", "snm_low_mv ="))]
    if done.returncode or len(figures) != 3 or "rror" in log:
        raise RuntimeError(f"ngspice failed on the butterfly; see {path.with_suffix('.log')}")
    print("\n".join(figures))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError) as error:
        print(f"rsnm: {error}", file=sys.stderr)
        sys.exit(1)
