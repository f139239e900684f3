#!/usr/bin/env python3
"""vantram read model against the transistors, at one corner.

Block runs give the model its parameters: the cells' read current against the
bitline voltage, the detector's trip point, the charge that the replica bitline
and a data column give up from VDD, and the untracked delay from the trip to SAE.
A short transistor read of rows 0 and 15 on bit 0's column group, with the drawn
slice's loads as in the timer bench, is the reference. The sense offset comes
from the SA's sensitivities and the kit's mismatch, and the sense noise is a
.noise estimate of the SA before its latch regenerates.
"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
from model import read_model as rm  # noqa: E402
import read  # noqa: E402
import gen_macro  # noqa: E402
import subckt  # noqa: E402

K = gen_macro.REPLICA_ACTIVE
REPLICA = ROOT / "macro" / "vt_replica.spice"
ROWS = 16
STEP = 0.01  # threshold step of the finite differences, V
READS = {0: 5e-9, 15: 25e-9}  # row read and its clock edge
PERIOD = 20e-9
SA_DEVICES = {"xinp": "nfet", "xinn": "nfet", "xnl": "nfet", "xnlb": "nfet", "xpl": "pfet", "xplb": "pfet"}
CELL_DEVICES = {"xpgl": "nfet", "xpdl": "nfet"}
DETECTOR_DEVICES = {"xtn": "nfet", "xtp": "pfet"}
WL_DRIVER_DEVICES = {"xnc": "nfet", "xnb": "nfet", "xna": "nfet", "xpc": "pfet", "xdn": "nfet", "xdp": "pfet"}
WL_DRIVERS = ("xwd", "xrwd")
KIT_CELLS = ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dlxtp_1",
             "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__lpflow_inputiso1p_1")
RUN_TIMES = {}
MODELS = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}


def delvto(path, kind):
    return f"@m.{path}.m{MODELS[kind]}[delvto]"


def shift_lines(path, kind, step):
    # the instance's delvto holds the corner's shift, so the step is added to it and later taken off
    return [f"let moved = {delvto(path, kind)} + {step:.6g}", f"alter {delvto(path, kind)} = $&moved"]


def opening(title, header, netlist, cells=None):
    lines = [title, f".include {header}", f".include {netlist}"]
    return lines + ([f".include {cells}"] if cells else [])


def run(deck, folder, name):
    """One ngspice run through the read bench's runner, with its CPU time added to RUN_TIMES."""
    before = os.times()
    log = read.run(deck, folder, name)
    after = os.times()
    RUN_TIMES[name] = after.children_user - before.children_user + after.children_system - before.children_system
    return log


def kit_subset(folder, names=KIT_CELLS):
    """The named hd cells alone, written to the run's folder: the whole library takes a minute to expand."""
    text = read.kit_cells().read_text()
    blocks = []
    for name in names:
        found = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends[^\n]*", text)
        if not found:
            raise ValueError(f"the kit has no {name}")
        blocks.append(found[0])
    path = Path(folder, "kit_cells.spice")
    path.write_text("\n\n".join(blocks) + "\n")
    return path.resolve()


def sizes(netlist_text, cell, devices):
    """{device: (kind, w, l)} in um, from the netlist that is simulated."""
    found = subckt.devices(netlist_text, cell)
    missing = sorted(set(devices) - set(found))
    if missing:
        raise ValueError(f"{cell} lacks {missing}")
    return {name: (kind, float(found[name][2]["w"]), float(found[name][2]["l"])) for name, kind in devices.items()}


# cell read current against bitline voltage

def cells_deck(header, netlist, vdd):
    """Read current of a bitcell holding 0 and of a replica cell over word-line and bitline voltage, and the
    current of a selected column mux over bitline and data-line voltage."""
    lines = opening("model: read current of a bitcell and a replica cell", header, netlist)
    lines += ["vdd vdd 0 {vdd}", "vwl wl 0 {vdd}", "vbl bl 0 {vdd}", "vblb blb 0 {vdd}", "vrbl rbl 0 {vdd}",
              "x1 bl blb wl vdd 0 vt_bitcell", "x2 rbl wl vdd 0 vt_rbitcell",
              "vmbl mbl 0 {vdd}", "vmdl mdl 0 {vdd}", "vhigh high 0 {vdd}", "vlow low 0 0",
              "x3 high high high mbl high high high high high high high low low low low low high mdl high high vdd 0 vt_colmux",
              ".nodeset v(x1.q)=0 v(x1.qb)={vdd}", ".control", "set wr_singlescale", "set wr_vecnames",
              # the mux passes the column's charge to the data line: its current from DL to BL3
              f"dc vmbl {vdd - 1.2:.4f} {vdd:.4f} 0.02 vmdl {vdd - 0.7:.4f} {vdd:.4f} 0.02",
              "let current = -i(vmdl)", "let v_dl = v(mdl)", "wrdata mux.txt v_dl current"]
    grid = f"0 {vdd:.4f} {vdd / 60:.6f} vwl 0 {vdd:.4f} {vdd / 30:.6f}"
    lines += [f"dc vbl {grid}", "let current = -i(vbl)", "wrdata cell.txt v(wl) current",
              f"dc vrbl {grid}", "let current = -i(vrbl)", "wrdata replica.txt v(wl) current"]
    for device, kind in CELL_DEVICES.items():
        lines += shift_lines(f"x2.{device}", kind, STEP)
        lines += [f"dc vrbl {grid}", "let current = -i(vrbl)", f"wrdata replica_{device}.txt v(wl) current"]
        lines += shift_lines(f"x2.{device}", kind, -STEP)
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def current_surface(folder, name):
    table = rm.read_columns(Path(folder, name), ["v-sweep", "v(wl)", "current"])
    if table["current"].max() <= 0:
        raise ValueError(f"{name}: the cell draws no current")
    return rm.Surface(table["v(wl)"], table["v-sweep"], table["current"])


# detector trip point

def detector_deck(header, netlist):
    lines = opening("model: replica detector trip point", header, netlist)
    lines += ["vdd vdd 0 {vdd}", "vpre pre_b 0 {vdd}", "vrbl rbl 0 0", "x1 rbl pre_b det vdd vdd 0 vt_detector",
              ".control", "op", "let vdd_level = v(vdd)", "set sweep_top = $&vdd_level", "let half = vdd_level / 2",
              "set half_level = $&half"]
    sweep = ["dc vrbl 0 $sweep_top 0.002"]
    lines += sweep + ["meas dc v_trip when v(det)=$half_level cross=1"]
    for device, kind in DETECTOR_DEVICES.items():
        lines += shift_lines(f"x1.{device}", kind, STEP) + sweep
        lines += [f"meas dc v_trip_{device} when v(det)=$half_level cross=1"]
        lines += shift_lines(f"x1.{device}", kind, -STEP)
    return "\n".join(lines + [".endc", ".end"]) + "\n"


# bit 0's column group with the self-timer, as in the timer bench

def column_lines(wordlines=True):
    """Bit 0's four columns of 16 rows, its precharges, mux, data lines, write driver and SA."""
    lines = []
    for column in range(4):
        for row in range(ROWS):
            wordline = f"WL{row}" if wordlines else "VSS"
            lines.append(f"xc{row}_{column} BL{column} BLB{column} {wordline} VDD VSS vt_bitcell")
        lines += [f"cbl{column} BL{column} 0 7.7f", f"cblb{column} BLB{column} 0 7.7f",
                  f"xpc{column} PRE_B BL{column} BLB{column} VVDD VDD vt_precharge"]
    lines += ["xmux BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 RSEL_B0 RSEL_B1 RSEL_B2 RSEL_B3 WSEL0 WSEL1 WSEL2 WSEL3 "
              "PRE_B DL DLB VVDD VDD VSS vt_colmux",
              "cdl DL 0 11.2f", "cdlb DLB 0 11.2f", "xwdrv VSS WEN DL DLB VVDD VDD VSS vt_wdrv",
              "xsa DL DLB SAE OUT OUTB VVDD VDD VSS vt_sa"]
    return lines


def array_state():
    """Every cell holds 1 except column 3 of rows 0 and 15, which hold the 0 that is read."""
    nodes = []
    for column in range(4):
        for row in range(ROWS):
            zero = column == 3 and row in READS
            nodes.append(f"v(xc{row}_{column}.Q)={'0' if zero else '{vdd}'} v(xc{row}_{column}.QB)={'{vdd}' if zero else '0'}")
    for row in READS:
        nodes += [f"v(xhs{row}_{cell}.Q)={{vdd}} v(xhs{row}_{cell}.QB)=0" for cell in range(13)]
    return [".ic " + " ".join(nodes[index:index + 4]) for index in range(0, len(nodes), 4)]


def group_deck(header, netlist, cells, title, reads, replica_current=None):
    """The timer bench's column group, read at the given rows' clock edges.

    With replica_current, one replica cell's current surface, the active replica
    cells are off and a sink of K times that current discharges RBL instead.
    """
    stop = max(reads.values()) + 4.5e-9
    lines = opening(title, header, netlist, cells)
    lines += ["vsupply supply 0 {vdd}", "rvdd supply VDD 1", "rvvdd supply VVDD 1", "vground VSS 0 0",
              "vbench bench 0 {vdd}",
              f"vclk clk_src 0 pulse(0 {{vdd}} {min(reads.values()):.6g} 100p 100p {PERIOD / 2 - 100e-12:.6g} {PERIOD:.6g})",
              "vprst prst_src 0 pwl(0 {vdd} 3n {vdd} 3.1n 0)",
              "xbclk clk_src 0 0 bench bench GCLK sky130_fd_sc_hd__buf_2",
              "xbprst prst_src 0 0 bench bench PRST sky130_fd_sc_hd__buf_2"]

    # address of each read, changed 5 ns ahead of its edge
    edges = sorted((edge, row) for row, edge in reads.items())
    for bit in range(6):
        if bit < 2:
            points = "0 {vdd}"
        else:
            points = "0 " + ("{vdd}" if (edges[0][1] >> (bit - 2)) & 1 else "0")
            for edge, row in edges[1:]:
                level = "{vdd}" if (row >> (bit - 2)) & 1 else "0"
                points += f" {edge - 5e-9:.6g} {'{vdd}' if (edges[0][1] >> (bit - 2)) & 1 else '0'} {edge - 4.9e-9:.6g} {level}"
        lines += [f"va{bit} a{bit}_src 0 pwl({points})", f"xba{bit} a{bit}_src 0 0 bench bench a{bit}_pin sky130_fd_sc_hd__buf_2",
                  f"xra{bit} GCLK a{bit}_pin VSS VSS VDD VVDD RA{bit} sky130_fd_sc_hd__dfxtp_1"]
    lines += ["vwe we_src 0 0", "xbwe we_src 0 0 bench bench we_pin sky130_fd_sc_hd__buf_2",
              "xrwe GCLK we_pin VSS VSS VDD VVDD WEQ sky130_fd_sc_hd__dfxtp_1"]

    # row decode, word lines and the cells of the other bits on each row
    lines += ["xpdl RA3 RA2 PL0 PL1 PL2 PL3 VVDD VDD VSS vt_predec", "xpdh RA5 RA4 PH0 PH1 PH2 PH3 VVDD VDD VSS vt_predec"]
    lines += [f"c{name}{index} {name.upper()}{index} 0 5f" for index in range(4) for name in ("pl", "ph")]
    for row in range(ROWS):
        lines += [f"xwd{row} PL{row % 4} PH{row // 4} WLEN WL{row} VVDD VDD VSS vt_wldrv", f"cwl{row} WL{row} 0 8f"]
        if row in READS:
            lines += [f"xhs{row}_{cell} VVDD VVDD WL{row} VDD VSS vt_bitcell" for cell in range(13)]
        else:
            lines.append(f"cwg{row} WL{row} 0 18f")

    lines += column_lines()
    lines += ["xcd RA1 RA0 WEQ RSEL_B0 RSEL_B1 RSEL_B2 RSEL_B3 WSEL0 WSEL1 WSEL2 WSEL3 VVDD VDD VSS vt_coldec"]

    # bits 1 to 3 as loads on the shared controls
    for bit in range(1, 4):
        for column in range(4):
            lines += [f"xpc{bit}_{column} PRE_B bl{bit}_{column} blb{bit}_{column} VVDD VDD vt_precharge",
                      f"cbl{bit}_{column} bl{bit}_{column} 0 8f", f"cblb{bit}_{column} blb{bit}_{column} 0 8f"]
        bitlines = " ".join(f"bl{bit}_{column}" for column in range(4)) + " " + " ".join(f"blb{bit}_{column}" for column in range(4))
        lines += [f"xmux{bit} {bitlines} RSEL_B0 RSEL_B1 RSEL_B2 RSEL_B3 WSEL0 WSEL1 WSEL2 WSEL3 PRE_B dl{bit} dlb{bit} VVDD VDD VSS vt_colmux",
                  f"cdl{bit} dl{bit} 0 4f", f"cdlb{bit} dlb{bit} 0 4f",
                  f"xwdrv{bit} VSS WEN dl{bit} dlb{bit} VVDD VDD VSS vt_wdrv",
                  f"xsa{bit} dl{bit} dlb{bit} SAE out{bit} outb{bit} VVDD VDD VSS vt_sa"]
    lines += ["cw_pre_b PRE_B 0 20f", "cw_sae SAE 0 15f", "cw_wlen WLEN 0 10f", "cw_wen WEN 0 10f", "cw_lat LAT 0 10f",
              "cw_det DET 0 10f"]
    lines += [f"cw_{name} {name.upper()} 0 8f" for index in range(4) for name in (f"rsel_b{index}", f"wsel{index}")]

    # replica column, its word line and sense path
    if replica_current is None:
        lines += [f".include {REPLICA}", "xreplica RBL RWL VDD VSS vt_replica"]
    else:
        # the active cells' gates stay on RWL in a copy of the column whose active cells draw from VDD,
        # and their drains stay on RBL through cells whose word line is off
        lines += gen_macro.replica(name="vt_replica_sink", bitline="VDD").strip().split("\n")
        lines += ["xreplica RBL RWL VDD VSS vt_replica_sink"]
        lines += [f"xrc{cell} RBL VSS VDD VSS vt_rbitcell" for cell in range(K)]
        # the surface is taken as a product of its full word-line row and its full bitline column
        full_wl = replica_current.grid[-1]
        by_bl = ", ".join(f"{v:.4g}, {i:.5g}" for v, i in zip(replica_current.inner, full_wl))
        by_wl = ", ".join(f"{v:.4g}, {i:.5g}" for v, i in zip(replica_current.outer, replica_current.grid[:, -1] / full_wl[-1]))
        lines += ["vsink RBL rbl_sink 0", f"bsink rbl_sink 0 i = {K} * pwl(v(RBL), {by_bl}) * pwl(v(RWL), {by_wl})"]
    lines += ["crbl RBL 0 5f", "xrwd VVDD VVDD WLEN RWL VVDD VDD VSS vt_wldrv",
              "xclamps VSS " + " ".join(f"WL{row}" for row in range(ROWS)) + " RWL VDD VSS vt_clamps"]
    lines += ["xrmux RBL VVDD VVDD VVDD VVDD VVDD VVDD VVDD VSS VVDD VVDD VVDD VSS VSS VSS VSS PRE_B rdl rdlb VVDD VDD VSS vt_colmux",
              f"crdl rdl 0 {gen_macro.REPLICA_STUB}f", f"crdlb rdlb 0 {gen_macro.REPLICA_STUB}f",
              "xrwdrv VSS VSS rdl rdlb VVDD VDD VSS vt_wdrv",
              "xdet RBL PRE_B DET VVDD VDD VSS vt_detector",
              "xtim GCLK WEQ DET PRST PRE_B WLEN SAE WEN LAT IDLE VVDD VDD VSS vt_timer"]

    # next stages of the outputs, LAT and IDLE
    lines += ["xlat0 OUT LAT VSS VSS VDD VVDD lq0 sky130_fd_sc_hd__dlxtp_1", "xlatb0 OUTB VSS VSS VDD VVDD lqb0 sky130_fd_sc_hd__inv_1"]
    for bit in range(1, 4):
        lines += [f"xlat{bit} out{bit} LAT VSS VSS VDD VVDD lq{bit} sky130_fd_sc_hd__dlxtp_1",
                  f"xlatb{bit} outb{bit} VSS VSS VDD VVDD lqb{bit} sky130_fd_sc_hd__inv_1"]
    lines += ["xiso IDLE VSS VSS VSS VDD VDD idle_iso sky130_fd_sc_hd__lpflow_inputiso1p_1"]
    lines += array_state()

    # the default truncation tolerance steps across the 50 ps edges of the sense path, as in the timer bench
    lines += [".option trtol=1", f".tran 0.1n {stop:.6g}", ".control"]
    return lines


def read_deck(header, netlist, cells):
    lines = group_deck(header, netlist, cells, "model: transistor read of rows 0 and 15", READS)
    lines += ["save v(VDD) v(DET) v(SAE) v(LAT) v(OUT) v(OUTB) v(DL) v(DLB) " + " ".join(f"v(WL{row})" for row in READS),
              "run", "let half = v(VDD)[0] / 2", "let dvdl = v(DLB) - v(DL)"]
    for row, edge in READS.items():
        start = f"td={edge:.6g}"
        lines += [f"meas tran twl{row} when v(WL{row})=$&half rise=1 {start}",
                  f"meas tran tdet{row} when v(DET)=$&half rise=1 {start}",
                  f"meas tran tsae{row} when v(SAE)=$&half rise=1 {start}",
                  f"meas tran tout{row} when v(OUT)=$&half fall=1 {start}",
                  f"meas tran dvtrip{row} find dvdl when v(DET)=$&half rise=1 {start}",
                  f"meas tran dvsae{row} find dvdl when v(SAE)=$&half rise=1 {start}",
                  f"meas tran out{row} find v(OUT) when v(LAT)=$&half fall=1 {start}",
                  f"meas tran outb{row} find v(OUTB) when v(LAT)=$&half fall=1 {start}"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def timer_deck(header, netlist, cells, replica):
    lines = group_deck(header, netlist, cells, "model: replica load and untracked delay", {0: READS[0]}, replica)
    lines += ["save v(VDD) v(RBL) i(vsink) v(DET) v(SAE) v(RWL) v(WL0) v(WLEN)", "run", "set wr_singlescale",
              "set wr_vecnames", "wrdata timer.txt v(RBL) i(vsink) v(DET) v(SAE) v(RWL) v(WL0) v(WLEN)"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


# word-line skew

def skew_deck(header, netlist, wlen_time, wlen_level, vdd):
    """Row 0's and the replica's word-line drivers with their loads, on WLEN as the timer block run drove it.

    Each driver device is stepped in turn, and the change of the replica word line's
    lag behind the row's is printed, since the trip follows RWL and t_rep starts at WL0.
    """
    points = " ".join(f"{t:.5g} {v:.5g}" for t, v in zip(wlen_time, wlen_level))
    lines = opening("model: word-line driver sensitivities", header, netlist)
    lines += ["vsupply supply 0 {vdd}", "rvdd supply VDD 1", "rvvdd supply VVDD 1", "vground VSS 0 0",
              f"vwlen WLEN 0 pwl({points})",
              "xwd VVDD VVDD WLEN WL0 VVDD VDD VSS vt_wldrv", "cwl0 WL0 0 8f",
              "xrwd VVDD VVDD WLEN RWL VVDD VDD VSS vt_wldrv", f".include {REPLICA}"]
    # 13 cells of the other bits and 4 of bit 0 on the row, the replica column with RBL at VDD on RWL
    lines += [f"xrow{cell} VVDD VVDD WL0 VDD VSS vt_bitcell" for cell in range(17)]
    lines += ["xreplica VDD RWL VDD VSS vt_replica",
              "xclamps VSS WL0 " + " ".join(["VSS"] * (ROWS - 1)) + " RWL VDD VSS vt_clamps"]
    half = f"{vdd / 2:.6g}"
    measure = [f"tran 1p {wlen_time[-1]:.6g}", f"meas tran t_row when v(WL0)={half} rise=1",
               f"meas tran t_replica when v(RWL)={half} rise=1"]
    lines += [".control"] + measure + ["let lag = t_replica - t_row", "print lag"]
    for driver in WL_DRIVERS:
        for device, kind in WL_DRIVER_DEVICES.items():
            lines += shift_lines(f"{driver}.{device}", kind, STEP) + measure
            lines += [f"let lag_{driver}_{device} = t_replica - t_row", f"print lag_{driver}_{device}"]
            lines += shift_lines(f"{driver}.{device}", kind, -STEP)
    return "\n".join(lines + [".endc", ".end"]) + "\n"


# charge curve of the data column

def column_deck(header, netlist, cells, sink, vdd):
    """Column 3 with its word lines low and its mux off, BL3 and DL each drained by a sink from 1 ns on.

    Each sink stops as its node nears VSS, so the curves cover any read's swing.
    """
    lines = opening("model: charge curves of bit 0's column 3 and data line", header, netlist, cells)
    lines += ["vsupply supply 0 {vdd}", "rvdd supply VDD 1", "rvvdd supply VVDD 1", "vground VSS 0 0",
              "vbench bench 0 {vdd}", "vpre pre_src 0 pwl(0 0 0.5n 0 0.6n {vdd})",
              "xbpre pre_src 0 0 bench bench PRE_B sky130_fd_sc_hd__buf_2"]
    lines += [f"vrsel{column} RSEL_B{column} 0 {{vdd}}" for column in range(4)]
    lines += [f"vwsel{column} WSEL{column} 0 0" for column in range(4)] + ["vwen WEN 0 0", "vsae SAE 0 0"]
    lines += column_lines(wordlines=False)
    for node in ("BL3", "DL"):
        lines += [f"vsink_{node.lower()} {node} {node.lower()}_sink 0",
                  f"bsink_{node.lower()} {node.lower()}_sink 0 i = {sink:.6g} * min(max((time - 1n) / 20p, 0), 1)"
                  f" * min(max((v({node}) - 0.05) / 0.05, 0), 1)"]
    lines += [".ic " + " ".join(f"v(xc{row}_{column}.Q)={'0' if column == 3 and row in READS else '{vdd}'} "
                                f"v(xc{row}_{column}.QB)={'{vdd}' if column == 3 and row in READS else '0'}"
                                for column in range(4)) for row in range(ROWS)]
    # long enough to take 60 fF down to VSS
    stop = 1e-9 + vdd * 60e-15 / sink
    lines += [".option trtol=1", ".control", "save v(BL3) v(DL) i(vsink_bl3) i(vsink_dl)", f"tran 2p {stop:.6g}",
              "set wr_singlescale", "set wr_vecnames", "wrdata column.txt v(BL3) v(DL) i(vsink_bl3) i(vsink_dl)"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


# sense amplifier: offset sensitivities and noise

def sa_opening(title, header, netlist, vcm):
    lines = opening(title, header, netlist)
    return lines + ["vsupply supply 0 {vdd}", "rvdd supply VDD 1", "rvvdd supply VVDD 1", "vground VSS 0 0",
                    f"vinp inp_src 0 {vcm:.6g}", f"vinn inn_src 0 {vcm:.6g}"]


def offset_deck(header, netlist, cells, vcm, shifts):
    """Responses of the SA's output differential to 1 mV of input and to a threshold step of each device.

    The data lines are fed through 1 kohm with their 11.2 fF, as the offset bench's
    are. SAE rises at 1 ns through a bench driver.
    """
    lines = sa_opening("model: sense offset sensitivities", header, netlist, vcm)
    lines += [f".include {cells}", "vbench bench 0 {vdd}", "vsae sae_src 0 pwl(0 0 1n 0 1.05n {vdd})",
              "xbsae sae_src 0 0 bench bench SAE sky130_fd_sc_hd__buf_2",
              "rinp inp_src INP 1k", "rinn inn_src INN 1k", "cinp INP 0 11.2f", "cinn INN 0 11.2f",
              "x1 INP INN SAE OUT OUTB VVDD VDD VSS vt_sa", "cout OUT 0 2f", "coutb OUTB 0 2f",
              ".option trtol=1", ".control", "save v(OUT) v(OUTB)",
              f"alter vinp dc = {vcm + 0.5e-3:.6g}", f"alter vinn dc = {vcm - 0.5e-3:.6g}", "tran 1p 2.2n",
              "let diff = v(OUT) - v(OUTB)",
              # the response is read where the input's reaches 20 mV, early in the regeneration and still linear
              "meas tran t_read when diff=0.02 cross=1", "let read_at = t_read", "set read_time = $&read_at",
              f"alter vinp dc = {vcm:.6g}", f"alter vinn dc = {vcm:.6g}"]
    for device, kind in shifts.items():
        lines += shift_lines(f"x1.{device}", kind, 1e-3)
        lines += ["tran 1p 2.2n", "let diff = v(OUT) - v(OUTB)", f"meas tran response_{device} find diff at=$read_time"]
        lines += shift_lines(f"x1.{device}", kind, -1e-3)
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def noise_deck(header, netlist, vcm, f_low, f_high, sparse=True):
    """Input-referred noise of the SA with SAE high and both outputs still near VDD.

    The outputs are held within about 50 mV of VDD by noiseless 100 ohm loads, so
    the latch's PMOS are off and its NMOS carry the pair's currents as at the start
    of regeneration.
    KLU breaks .noise in ngspice, so the deck asks for the sparse solver.
    """
    lines = sa_opening("model: sense noise estimate", header, netlist, vcm)
    lines[-2] = f"vinp INP 0 dc {vcm:.6g} ac 1"
    lines[-1] = f"vinn INN 0 dc {vcm:.6g}"
    lines += ["vsae SAE 0 {vdd}", "x1 INP INN SAE OUT OUTB VVDD VDD VSS vt_sa",
              "rout OUT VVDD 100 noisy=0", "routb OUTB VVDD 100 noisy=0"]
    lines += [".option sparse"] if sparse else []
    lines += [".control", f"noise v(OUT,OUTB) vinp dec 20 {f_low:.6g} {f_high:.6g}", "setplot noise2",
              "let noise_in_uv = inoise_total * 1e6", "print noise_in_uv", "setplot noise1",
              "let gain_db = 20 * log10(mean(onoise_spectrum) / mean(inoise_spectrum))", "print gain_db",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    args = parser.parse_args(argv)
    if not (args.header and args.netlist and args.dir) or not args.vdd > 0:
        parser.error("needs the header, the netlist, a folder and vdd (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD)")
    header, netlist, folder, vdd = Path(args.header).resolve(), Path(args.netlist).resolve(), Path(args.dir), args.vdd
    cells = kit_subset(folder)
    netlist_text = netlist.read_text()
    sa_sizes = sizes(netlist_text, "vt_sa", SA_DEVICES)
    cell_sizes = sizes(netlist_text, "vt_rbitcell", CELL_DEVICES)
    detector_sizes = sizes(netlist_text, "vt_detector", DETECTOR_DEVICES)

    # block runs: cell currents and the trip point
    run(cells_deck(header, netlist, vdd), folder, "cells")
    i_cell = current_surface(folder, "cell.txt")
    i_replica = current_surface(folder, "replica.txt")
    i_replica_shifted = {device: current_surface(folder, f"replica_{device}.txt") for device in CELL_DEVICES}
    log = run(detector_deck(header, netlist), folder, "detector")
    v_trip = rm.figure(log, "v_trip")
    v_trip_shifted = {device: rm.figure(log, f"v_trip_{device}") for device in DETECTOR_DEVICES}

    # block run of the timer: word lines, the replica's charge, the detector's delay and the untracked delay
    run(timer_deck(header, netlist, cells, i_replica), folder, "timer")
    timer = rm.read_columns(folder / "timer.txt",
                            ["time", "v(rbl)", "i(vsink)", "v(det)", "v(sae)", "v(rwl)", "v(wl0)", "v(wlen)"])
    time = timer["time"]
    t_wl = rm.crossing(time, timer["v(wl0)"], vdd / 2, True)
    t_trip = rm.crossing(time, timer["v(rbl)"], v_trip, False, after=t_wl)
    t_det = rm.crossing(time, timer["v(det)"], vdd / 2, True, after=t_wl)
    t_u = rm.crossing(time, timer["v(sae)"], vdd / 2, True, after=t_wl) - t_det
    row_wl = rm.Curve(time - t_wl, timer["v(wl0)"])
    replica_wl = rm.Curve(time - t_wl, timer["v(rwl)"])
    start = rm.crossing(time, np.maximum(timer["v(wl0)"], timer["v(rwl)"]), 0.02 * vdd, True) - t_wl
    sink = time >= start + t_wl
    charge, (rbl_drop,) = rm.discharge(time[sink], timer["i(vsink)"][sink], [timer["v(rbl)"][sink]], v_trip - 0.1)
    rbl_drop = rm.Curve(charge, rbl_drop)

    # block run of the column: bitline and data line against the charge drawn from each
    mux = rm.read_columns(folder / "mux.txt", ["v-sweep", "v_dl", "current"])
    i_mux = rm.Surface(mux["v_dl"], mux["v-sweep"], mux["current"])
    run(column_deck(header, netlist, cells, i_cell(vdd, vdd), vdd), folder, "column")
    column = rm.read_columns(folder / "column.txt", ["time", "v(bl3)", "v(dl)", "i(vsink_bl3)", "i(vsink_dl)"])
    sink = column["time"] >= 1e-9
    drops = {}
    for node in ("bl3", "dl"):
        charge, (drop,) = rm.discharge(column["time"][sink], column[f"i(vsink_{node})"][sink],
                                       [column[f"v({node})"][sink]], 0.15)
        drops[node] = rm.Curve(charge, drop)

    # the model
    def replica_delay(surface, trip):
        return rm.replica_slew(surface, rbl_drop, K, replica_wl, trip, vdd, start) + (t_det - t_trip)

    t_rep = replica_delay(i_replica, v_trip)
    wordline = rm.row_wordline(row_wl, t_rep, t_det - t_wl)
    dv_model, bl_swing = rm.differential(i_cell, i_mux, drops["bl3"], drops["dl"], wordline, vdd, start, t_rep + t_u)
    c_replica = rbl_drop.x[np.searchsorted(rbl_drop.y, vdd - v_trip)] / (vdd - v_trip)
    c_bitline = float(np.interp(bl_swing, drops["bl3"].y, drops["bl3"].x)) / bl_swing
    c_dataline = float(np.interp(dv_model, drops["dl"].y, drops["dl"].x)) / dv_model

    # replica spread: every replica cell's device, the detector's and the word-line drivers', stepped by STEP
    wlen_rise = rm.crossing(time, timer["v(wlen)"], 0.02 * vdd, True, after=t_wl - 1e-9)
    edge = (time > wlen_rise - 50e-12) & (time < t_det)
    log = run(skew_deck(header, netlist, time[edge] - time[edge][0], timer["v(wlen)"][edge], vdd), folder, "skew")
    lag = rm.figure(log, "lag")
    skew_gains = [(rm.figure(log, f"lag_{driver}_{device}") - lag) / STEP
                  for driver in WL_DRIVERS for device in WL_DRIVER_DEVICES]
    driver_sizes = sizes(netlist_text, "vt_wldrv", WL_DRIVER_DEVICES)
    skew_sigmas = [rm.sigma_vt(*driver_sizes[device]) for driver in WL_DRIVERS for device in WL_DRIVER_DEVICES]
    cell_gains = [(replica_delay(i_replica_shifted[device], v_trip) - t_rep) / STEP for device in CELL_DEVICES]
    trip_gains = [(replica_delay(i_replica, v_trip_shifted[device]) - t_rep) / STEP for device in DETECTOR_DEVICES]
    trip_sigmas = [rm.sigma_vt(*detector_sizes[device]) for device in DETECTOR_DEVICES]
    sigma_trep, sigma_cells, sigma_others = rm.replica_sigma(
        cell_gains, [rm.sigma_vt(*cell_sizes[device]) for device in CELL_DEVICES], K,
        trip_gains + skew_gains, trip_sigmas + skew_sigmas)
    sigma_detector = rm.rss(trip_gains, trip_sigmas)
    sigma_skew = rm.rss(skew_gains, skew_sigmas)

    # the transistors
    log = run(read_deck(header, netlist, cells), folder, "read")
    measured = {(name, row): rm.figure(log, f"{name}{row}") for row in READS
                for name in ("twl", "tdet", "tsae", "tout", "dvtrip", "dvsae", "out", "outb")}
    dv_transistors = {row: measured["dvsae", row] for row in READS}
    errors, worst = rm.error_pct({row: dv_model for row in READS}, dv_transistors)
    read_errors = sum((measured["out", row] > vdd / 2) + (measured["outb", row] < vdd / 2) for row in READS)

    # sense offset and noise, biased at the data lines' common level at SAE
    vcm = vdd - dv_model / 2
    log = run(offset_deck(header, netlist, cells, vcm, SA_DEVICES), folder, "offset")
    responses = {device: rm.figure(log, f"response_{device}") / 0.02 for device in SA_DEVICES}
    sa_sigmas = {device: rm.sigma_vt(*sa_sizes[device]) for device in SA_DEVICES}
    sigma_offset = rm.rss(list(responses.values()), list(sa_sigmas.values()))
    pair = [device for device in SA_DEVICES if device.startswith("xin")]
    sigma_pair = rm.rss([responses[device] for device in pair], [sa_sigmas[device] for device in pair])
    latch = [device for device in SA_DEVICES if device not in pair]
    sigma_latch = rm.rss([responses[device] for device in latch], [sa_sigmas[device] for device in latch])

    t_int = max(measured["tout", row] - measured["tsae", row] for row in READS)
    f_low, f_high = 1e6, 1 / (2 * t_int)
    noise = rm.figure(run(noise_deck(header, netlist, vcm, f_low, f_high), folder, "noise"), "noise_in_uv")
    default_header = folder / "header_default_solver.spice"
    default_header.write_text(header.read_text().replace(" klu", ""))
    noise_default = rm.figure(run(noise_deck(default_header, netlist, vcm, f_low, f_high, sparse=False), folder,
                                  "noise_default_solver"), "noise_in_uv")

    figures = {
        "dv_err_pct": errors[worst],
        "dv_err_row0_pct": errors[0], "dv_err_row15_pct": errors[15],
        "dv_model_mv": dv_model * 1e3, "dv_model_row0_mv": dv_model * 1e3, "dv_model_row15_mv": dv_model * 1e3,
        "dv_tr_row0_mv": dv_transistors[0] * 1e3, "dv_tr_row15_mv": dv_transistors[15] * 1e3,
        "dv_tr_trip_row0_mv": measured["dvtrip", 0] * 1e3, "dv_tr_trip_row15_mv": measured["dvtrip", 15] * 1e3,
        "t_rep_model_ps": t_rep * 1e12, "t_u_model_ps": t_u * 1e12, "t_detector_ps": (t_det - t_trip) * 1e12,
        "t_rep_tr_row0_ps": (measured["tdet", 0] - measured["twl", 0]) * 1e12,
        "t_rep_tr_row15_ps": (measured["tdet", 15] - measured["twl", 15]) * 1e12,
        "t_u_tr_row0_ps": (measured["tsae", 0] - measured["tdet", 0]) * 1e12,
        "t_u_tr_row15_ps": (measured["tsae", 15] - measured["tdet", 15]) * 1e12,
        "untracked_share_model": t_u / t_rep,
        "i_cell_ua": i_cell(vdd, vdd) * 1e6, "i_replica_cell_ua": i_replica(vdd, vdd) * 1e6,
        "v_trip_v": v_trip, "c_replica_to_trip_ff": c_replica * 1e15, "c_bitline_ff": c_bitline * 1e15,
        "c_dataline_ff": c_dataline * 1e15, "bl_swing_model_mv": bl_swing * 1e3,
        "sigma_t_rep_ps": sigma_trep * 1e12, "sigma_t_rep_cells_ps": sigma_cells * 1e12,
        "sigma_t_rep_detector_ps": sigma_detector * 1e12, "sigma_t_rep_wl_skew_ps": sigma_skew * 1e12,
        "sigma_offset_mv": sigma_offset * 1e3, "sigma_offset_pair_mv": sigma_pair * 1e3,
        "sigma_offset_latch_mv": sigma_latch * 1e3,
        "noise_est_uv": noise, "noise_est_default_solver_uv": noise_default,
        "noise_est_band_low_hz": f_low, "noise_est_band_high_hz": f_high,
        "read_errors": read_errors,
    }
    figures.update({f"offset_gain_{device}": responses[device] for device in SA_DEVICES})
    figures.update({f"cpu_{name}_s": seconds for name, seconds in RUN_TIMES.items()})
    figures["cpu_s"] = sum(RUN_TIMES.values())
    print_figures(figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
