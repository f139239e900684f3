#!/usr/bin/env python3
"""Write the repetitive levels of the macro: macro/vt_array.spice, macro/vt_replica.spice and macro/vantram.spice."""

import argparse
from pathlib import Path

ROWS, COLUMNS, BITS = 16, 16, 4
REPLICA_ACTIVE = 8

# estimated wire loads, fF
WIRE = {"bitline": 5, "wordline": 8, "dataline": 4, "predecode": 5, "select": 8,
        "DET": 10, "SAE": 15, "PRE_B": 20, "WLEN": 10, "WEN": 10, "LAT": 10, "GCLK": 15}

# Share of each estimate on a port of the drawn slice that lies outside it, since the extracted slice
# carries its own wire: 2 of 16 rows of bit 0's bitlines, 2 of the 17 cells on WL0 and WL1, bit 0's
# quarter of the shared controls, and of bit 0's data lines all but the run to its write driver.
SLICE_OUTSIDE = {**{f"{line}{column}": 14 / 16 for line in ("BL", "BLB") for column in range(4)},
                 "WL0": 15 / 17, "WL1": 15 / 17, "DL0": 1 / 4, "DLB0": 1 / 4, "SAE": 3 / 4, "PRE_B": 3 / 4,
                 **{f"{select}{i}": 3 / 4 for select in ("RSEL_B", "WSEL") for i in range(4)}}

# The replica's data-line stub runs through a whole column mux to a write driver, with no dummy SA input:
# the detector's input on RBL is about as much gate as an SA input device, and takes its place. The
# stub's wire is what then makes the replica's sense capacitance equal to a real column's with the
# drawn data line; row replica_cap_match checks it at every corner.
REPLICA_STUB = 3.5


def in_tile(row, column):
    """The 2x2 tile of rows 0 and 1, columns 0 and 1 of each bit, lives in the slice or column group."""
    return row < 2 and column % 4 < 2


def array():
    bitlines = " ".join(f"BL{c}" for c in range(COLUMNS)) + " " + " ".join(f"BLB{c}" for c in range(COLUMNS))
    lines = ["* vt_array: the bitcells outside the slice tiles",
             "* written by scripts/gen_macro.py; do not edit",
             f".subckt vt_array {bitlines}",
             "+ " + " ".join(f"WL{r}" for r in range(ROWS)) + " VDD VSS", ""]
    for row in range(ROWS):
        for column in range(COLUMNS):
            if not in_tile(row, column):
                lines.append(f"xc{row}_{column} BL{column} BLB{column} WL{row} VDD VSS vt_bitcell")
    lines.append(".ends vt_array")
    return "\n".join(lines) + "\n"


def replica(wire_scale=1.0, name="vt_replica", bitline="RBL"):
    """The replica column and RWL's wire, which the macro and the self-timer benches share.

    The model's block runs write a copy under another name whose active cells have their bitline side
    at VDD, so that a sink stands in for their current while their gates still load RWL.
    """
    lines = [f"* {name}: the replica column, {REPLICA_ACTIVE} cells reading 0 onto {bitline} and the rest holding 1 on RBL,",
             "* and the replica word line's wire", "* written by scripts/gen_macro.py; do not edit",
             f".subckt {name} RBL RWL VDD VSS", ""]
    lines += [f"xr{row} {bitline} RWL VDD VSS vt_rbitcell" for row in range(REPLICA_ACTIVE)]
    lines += [f"xr{row} RBL RWL VDD VSS vt_rbitcell_off" for row in range(REPLICA_ACTIVE, ROWS)]
    lines += ["", f"cw_rwl RWL VSS {WIRE['wordline'] * wire_scale:.4g}f", f".ends {name}"]
    return "\n".join(lines) + "\n"


def column_ports(bit):
    """Ports of the slice (bit 0) or a column group, as nets of the macro."""
    columns = range(4 * bit, 4 * bit + 4)
    return ([f"BL{c}" for c in columns] + [f"BLB{c}" for c in columns] + ["WL0", "WL1"] + (["RBL"] if bit == 0 else [])
            + [f"RSEL_B{i}" for i in range(4)] + [f"WSEL{i}" for i in range(4)]
            + ["PRE_B", f"DL{bit}", f"DLB{bit}", "SAE", f"OUT{bit}", f"OUTB{bit}"] + (["DET"] if bit == 0 else []) + ["VVDD", "VDD", "VSS"])


def macro(wire_scale=1.0, replica_scale=None):
    """The scales move every wire estimate, and the replica column's apart, for the crossings."""
    pins = ([f"A{i}" for i in range(6)] + [f"D{i}" for i in range(BITS)] + ["WE", "SLEEP"]
            + [f"Q{i}" for i in range(BITS)] + ["READY", "VDD", "VDDC", "VSS"])
    lines = ["* vantram: 64 x 4 SRAM macro", "* written by scripts/gen_macro.py; do not edit",
             ".include build/ctrl/vt_ctrl.spice", ".include macro/vt_slice.spice", ".include macro/vt_colgroup.spice",
             ".include macro/vt_array.spice", ".include macro/vt_replica.spice"]
    for cell in ("arbiter", "bitcell", "rbitcell", "rbitcell_off", "precharge", "colmux", "coldec", "wdrv", "sa", "predec", "wldrv",
                 "detector", "timer", "dff", "dout", "header", "clamps", "pgood"):
        lines.append(f".include cells/vt_{cell}.spice")
    lines += ["", f".subckt vantram CLK {' '.join(pins)}", ""]

    lines += ["* control and its clock arbiter, on their own supply pin",
              "xarbiter CLK SLEEP CLK_GRANT STOP_GRANT VDDC VSS vt_arbiter",
              "xctrl CLK GCLK SLEEP VGOOD RGOOD IDLE CLK_GRANT STOP_GRANT READY HDR_OFF CLAMP ISO PRST VDDC VSS vt_ctrl", ""]

    lines += ["* sleep",
              "xheader HDR_OFF LAST VVDD VDD VSS vt_header",
              "xpgood HDR_OFF LAST VVDD RBL VGOOD RGOOD VDD VSS vt_pgood",
              "xclamps CLAMP " + " ".join(f"WL{r}" for r in range(ROWS)) + " RWL VDD VSS vt_clamps", ""]

    lines.append("* input registers")
    for name in [f"A{i}" for i in range(6)] + [f"D{i}" for i in range(BITS)] + ["WE"]:
        lines.append(f"xreg_{name.lower()} {name} GCLK {name}Q VVDD VDD VSS vt_dff")
    lines.append("")

    lines += ["* row decoder",
              "xpredec_a A5Q A4Q PA0 PA1 PA2 PA3 VVDD VDD VSS vt_predec",
              "xpredec_b A3Q A2Q PB0 PB1 PB2 PB3 VVDD VDD VSS vt_predec"]
    for row in range(ROWS):
        lines.append(f"xwl{row} PA{row >> 2} PB{row & 3} WLEN WL{row} VVDD VDD VSS vt_wldrv")
    lines += ["", "* replica word line, its predecode inputs held selected",
              "xrwl VVDD VVDD WLEN RWL VVDD VDD VSS vt_wldrv", ""]

    lines += ["* column decode and timing",
              "xcoldec A1Q A0Q WEQ " + " ".join(f"RSEL_B{i}" for i in range(4)) + " "
              + " ".join(f"WSEL{i}" for i in range(4)) + " VVDD VDD VSS vt_coldec",
              "xtimer GCLK WEQ DET PRST PRE_B WLEN SAE WEN LAT IDLE VVDD VDD VSS vt_timer", ""]

    lines.append("* columns, bit 0 in the slice beside the replica")
    lines.append("xslice " + " ".join(column_ports(0)) + " vt_slice")
    for bit in range(1, BITS):
        lines.append(f"xgroup{bit} " + " ".join(column_ports(bit)) + " vt_colgroup")
    lines.append("xarray " + " ".join(f"BL{c}" for c in range(COLUMNS)) + " " + " ".join(f"BLB{c}" for c in range(COLUMNS))
                 + " " + " ".join(f"WL{r}" for r in range(ROWS)) + " VDD VSS vt_array")
    lines.append("xreplica RBL RWL VDD VSS vt_replica")
    lines += ["", "* replica sense path: RBL sees the mux, data line and write driver of a bit",
              "xrmux RBL VVDD VVDD VVDD VVDD VVDD VVDD VVDD VSS VVDD VVDD VVDD VSS VSS VSS VSS PRE_B RDL RDLB VVDD VDD VSS vt_colmux",
              "xrwdrv VSS VSS RDL RDLB VVDD VDD VSS vt_wdrv", ""]

    lines.append("* write drivers and outputs")
    for bit in range(BITS):
        lines.append(f"xwdrv{bit} D{bit}Q WEN DL{bit} DLB{bit} VVDD VDD VSS vt_wdrv")
    for bit in range(BITS):
        lines.append(f"xdout{bit} OUT{bit} OUTB{bit} LAT PRST ISO Q{bit} VVDD VDD VSS vt_dout")
    lines.append("")

    lines.append("* estimated wire loads")
    loads = [(f"BL{c}", "bitline") for c in range(COLUMNS)] + [(f"BLB{c}", "bitline") for c in range(COLUMNS)]
    loads += [("RBL", "bitline")] + [(f"WL{r}", "wordline") for r in range(ROWS)]
    loads += [(f"DL{b}", "dataline") for b in range(BITS)] + [(f"DLB{b}", "dataline") for b in range(BITS)]
    loads += [(f"P{half}{i}", "predecode") for half in "AB" for i in range(4)]
    loads += [(net, net) for net in ("GCLK", "PRE_B", "WLEN", "SAE", "WEN", "LAT", "DET")]
    loads += [(f"RSEL_B{i}", "select") for i in range(4)] + [(f"WSEL{i}", "select") for i in range(4)]
    estimates = [(net, WIRE[kind] * SLICE_OUTSIDE.get(net, 1)) for net, kind in loads]
    estimates += [("RDL", REPLICA_STUB), ("RDLB", REPLICA_STUB)]
    replica_scale = wire_scale if replica_scale is None else replica_scale
    for net, value in estimates:
        value *= replica_scale if net in ("RBL", "RDL", "RDLB") else wire_scale
        if value:
            lines.append(f"cw_{net.lower()} {net} VSS {value:.4g}f")
    lines.append(".ends vantram")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="macro")
    parser.add_argument("--wire-scale", type=float, default=1.0, help="every wire estimate times this")
    parser.add_argument("--replica-scale", type=float, help="the replica column's estimates times this instead")
    args = parser.parse_args()
    Path(args.out, "vt_array.spice").write_text(array())
    Path(args.out, "vt_replica.spice").write_text(replica(args.wire_scale))
    Path(args.out, "vantram.spice").write_text(macro(args.wire_scale, args.replica_scale))


if __name__ == "__main__":
    main()
