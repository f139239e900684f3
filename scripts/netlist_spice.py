#!/usr/bin/env python3
"""Write a Yosys JSON netlist of sky130_fd_sc_hd cells as one ngspice subcircuit.

Yosys's netlists carry no supply pins, so every cell's VPWR and VPB go to the
supply port and VGND and VNB to the ground port, in the order of the kit's own
subcircuit.
"""

import argparse
import json
import re
import sys
from pathlib import Path

SUPPLIES = {"VPWR": "supply", "VPB": "supply", "VGND": "ground", "VNB": "ground"}


def subcircuit_ports(text):
    """{cell name: [ports in order]} of every .subckt in a SPICE text."""
    ports = {}
    for line in re.sub(r"\n\+", " ", text).split("\n"):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            ports[words[1]] = words[2:]
    return ports


def net_names(module):
    """{bit number: net name}, preferring the names that the RTL gave."""
    names = {}
    for name, net in sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0), reverse=True):
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, int):
                if net.get("hide_name"):
                    names[bit] = f"n{bit}"
                else:
                    clean = re.sub(r"[^A-Za-z0-9_]", "_", name)
                    names[bit] = clean if len(net["bits"]) == 1 else f"{clean}_{index}"
    return names


def convert(design, top, ports, supply="VDDC", ground="VSS"):
    """The SPICE text of module top. Raises ValueError for anything it can't write."""
    if top not in design.get("modules", {}):
        raise ValueError(f"no module {top} in the netlist")
    module = design["modules"][top]
    names = net_names(module)
    constants = {"0": ground, "1": supply}

    def net(bit):
        if isinstance(bit, str):
            if bit not in constants:
                raise ValueError(f"undriven bit {bit!r} in {top}")
            return constants[bit]
        return names[bit]

    pins, taken = [], {}
    for name, port in module["ports"].items():
        if len(port["bits"]) != 1:
            raise ValueError(f"port {name} is a bus; only single-bit ports are written")
        if not isinstance(port["bits"][0], int):
            raise ValueError(f"port {name} is tied to a constant; give it a driver cell")
        if port["bits"][0] in taken:
            raise ValueError(f"ports {taken[port['bits'][0]]} and {name} are one net; give each a driver cell")
        taken[port["bits"][0]] = name
        names[port["bits"][0]] = name
        pins.append(name)
    lines = [f"* {top}: written by scripts/netlist_spice.py from the Yosys netlist; do not edit",
             f".subckt {top} {' '.join(pins)} {supply} {ground}"]
    for index, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in ports:
            raise ValueError(f"cell {name} is a {kind}, which the cell library does not define")
        nodes = []
        for pin in ports[kind]:
            if pin in SUPPLIES:
                nodes.append(supply if SUPPLIES[pin] == "supply" else ground)
            elif pin in cell["connections"]:
                bits = cell["connections"][pin]
                if len(bits) != 1:
                    raise ValueError(f"pin {pin} of {name} is not one bit")
                nodes.append(net(bits[0]))
            else:
                raise ValueError(f"pin {pin} of {name} ({kind}) is not connected")
        lines.append(f"x{index} {' '.join(nodes)} {kind}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("json")
    parser.add_argument("cells", help="the cell library's SPICE file")
    parser.add_argument("--top", required=True)
    parser.add_argument("--supply", default="VDDC")
    parser.add_argument("--ground", default="VSS")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        design = json.loads(Path(args.json).read_text())
        text = convert(design, args.top, subcircuit_ports(Path(args.cells).read_text()), args.supply, args.ground)
    except (OSError, ValueError) as error:
        print(f"netlist_spice: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
