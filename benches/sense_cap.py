#!/usr/bin/env python3
"""Sense capacitance of bit 0's column 3 and of the replica, by a 1 MHz AC run on the macro's own wiring.

The deck holds the macro's slice, array, replica column and sense path and bit 0's write
driver as the macro instances them, with the macro's estimated wire loads and
the cells of the netlist that signoff simulates. Every control is tied idle
with the precharge off, each sense net sits at vdd through 10 Mohm, and C is
Im(1/V) / omega for 1 A of AC into the net, so the bias resistors do not enter.
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import subckt  # noqa: E402

KEPT = ("xslice", "xarray", "xreplica", "xrmux", "xrwdrv", "xwdrv0")
REPLICA_SELECT = 8  # the RSEL_B0 port of the replica's mux, tied to VSS in the macro
FREQUENCY = 1e6
BIASED = re.compile(r"(BLB?\d+|RBL|DLB?0|RDLB?)$")
OUTPUTS = {"OUT0", "OUTB0", "DET"}
TIED = [(re.compile(r"(WL\d+|RWL|WSEL\d|SAE|WEN|D0Q|VSS|RSEL_REPLICA)$"), "0"),
        (re.compile(r"(VDD|VVDD|PRE_B|RSEL_B\d)$"), "{vdd}")]

# figure, net driven, column 3 selected, replica mux selected
MEASURES = [("c_bl3_ff", "BL3", False, True), ("c_dl0_ff", "DL0", False, True), ("c_sense_ff", "BL3", True, True),
            ("c_rbl_ff", "RBL", False, False), ("c_stub_ff", "RDL", False, False), ("c_replica_ff", "RBL", False, True)]


def partial_macro(macro_text):
    """The kept instances and the wire loads on their nets, as lines of the macro, and the nets they use."""
    kept, nets = [], set()
    elements = subckt.lines(macro_text, "vantram")
    for line in elements:
        words = line.split()
        if words[0].lower() in KEPT:
            if words[0].lower() == "xrmux":
                words[1 + REPLICA_SELECT] = "RSEL_REPLICA"
            kept.append(" ".join(words))
            nets.update(word.upper() for word in words[1:-1])
    missing = set(KEPT) - {line.split()[0].lower() for line in kept}
    if missing:
        raise ValueError(f"the macro has no {sorted(missing)}")
    loads = [line for line in elements if line.lower().startswith("cw_") and line.split()[1].upper() in nets]
    return kept + loads, nets


def ties(nets):
    lines = ["vbias bias 0 {vdd}"]
    for net in sorted(nets):
        if BIASED.match(net):
            lines.append(f"rbias_{net.lower()} {net} bias 10meg")
            continue
        if net in OUTPUTS:
            continue
        level = next((value for pattern, value in TIED if pattern.match(net)), None)
        if level is None:
            raise ValueError(f"net {net} of the partial macro has no tie")
        lines.append(f"vtie_{net.lower()} {net} 0 {level}")
    return lines


def deck(header, netlist, macro_text):
    body, nets = partial_macro(macro_text)
    nets.add("RSEL_REPLICA")
    drives = sorted({net for _, net, _, _ in MEASURES})
    # the netlist comes first, so that its vt_slice (extracted, once drawn) is the one kept
    lines = ["vantram sense capacitance", f".include {header}", f".include {netlist}",
             f".include {ROOT / 'macro' / 'vt_slice.spice'}", f".include {ROOT / 'macro' / 'vt_array.spice'}",
             f".include {ROOT / 'macro' / 'vt_replica.spice'}", ""]
    lines += ties(nets)
    lines += [f"iac_{net.lower()} 0 {net} dc 0 ac 0" for net in drives] + [""] + body + ["", ".control"]
    for figure, net, column, replica in MEASURES:
        lines += [f"alter @iac_{other.lower()}[acmag] = {int(other == net)}" for other in drives]
        lines += [f"alter vtie_rsel_b3 dc = {'0' if column else '$vdd_volts'}",
                  f"alter vtie_rsel_replica dc = {'0' if replica else '$vdd_volts'}"]
        lines += [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                  f"let {figure} = imag(1 / v({net})) / (2 * pi * {FREQUENCY:g}) * 1e15", f"print {figure}"]
    lines += [".endc", ".end"]
    text = "\n".join(lines) + "\n"
    # the control block reads vdd from the bias source, whose value the corner sets; a variable outlives the plot
    return text.replace(".control\n", ".control\nop\nlet vdd_level = v(bias)\nset vdd_volts = $&vdd_level\n", 1)


def figures(log):
    """The six capacitances (fF) from the run's log, and the replica's mismatch (%)."""
    found = {}
    for figure, *_ in MEASURES:
        values = re.findall(rf"(?m)^{figure}\s*=\s*(\S+)", log)
        if len(values) != 1:
            raise RuntimeError(f"the sense capacitance run printed {figure} {len(values)} times")
        found[figure] = float(values[0])
        if not found[figure] > 0:
            raise RuntimeError(f"{figure} = {found[figure]} is not a capacitance")
    found["replica_mismatch_pct"] = 100 * abs(found["c_replica_ff"] - found["c_sense_ff"]) / found["c_sense_ff"]
    return found


def slice_wire_caps(netlist_text):
    """Capacitors inside the vt_slice that is simulated: none on the schematic, many once extracted.

    A netlist without vt_slice leaves the macro's own schematic of it in force.
    """
    if not re.search(r"(?im)^\.subckt\s+vt_slice\b", netlist_text):
        netlist_text = (ROOT / "macro" / "vt_slice.spice").read_text()
    return sum(1 for line in subckt.lines(netlist_text, "vt_slice") if line[0].lower() == "c")
