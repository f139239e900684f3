#!/usr/bin/env python3
"""vantram read: clock to Q over both data values, and the differential of a 4-sigma weak cell.

The weak cell is the product cell at row 15, column 3 of bit 0. Its reading pass
gate and pull-down (it holds 0, so BL discharges through XPGL and XPDL) are
moved to the linearised most probable point of a read current 4 sigma low; the
gains come from finite differences on a lone copy of the cell at the same corner.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import gen_benches as benches  # noqa: E402
import sense_cap  # noqa: E402
import subckt  # noqa: E402
import weak_cell  # noqa: E402

WEAK = "xdut.xarray.xc15_3"
DEVICES = ("xpgl", "xpdl")
STEP = 0.01
HD_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def instance(cell, device):
    return f"@m.{cell}.{device}.msky130_fd_pr__nfet_01v8[delvto]"


def device_sizes(netlist_text, devices=DEVICES):
    """(w, l) in um of the named devices of vt_bitcell, read from the netlist that is simulated."""
    found = subckt.devices(netlist_text, "vt_bitcell")
    missing = sorted(set(devices) - set(found))
    if missing:
        raise ValueError(f"vt_bitcell lacks {missing}")
    return [(float(found[device][2]["w"]), float(found[device][2]["l"])) for device in devices]


def kit_cells():
    """The hd cells' SPICE, under the kit that PDK_ROOT names."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set, so the kit's hd cells cannot be found")
    path = Path(root, HD_CELLS)
    if not path.is_file():
        raise RuntimeError(f"no hd cells at {path}")
    return path


def run(deck, folder, name):
    path = Path(folder, f"{name}.sp")
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    Path(folder, f"{name}.log").write_text(log)
    if done.returncode or re.search(r"(?m)^(Error|ERROR)\b|simulation\(s\) aborted|Timestep too small", log):
        raise RuntimeError(f"ngspice failed on {name}; see {path.with_suffix('.log')}")
    return log


def value(log, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)
    if not found:
        raise RuntimeError(f"no {name} in the log")
    return float(found[-1])


def lone_cell(title, header, netlist):
    """A deck's opening: one cell holding 0 with its word line and bitlines at the rail, up to .control."""
    return [title, f".include {header}", f".include {netlist}",
            "vdd vdd 0 {vdd}", "vbl bl 0 {vdd}", "vblb blb 0 {vdd}", "vwl wl 0 {vdd}",
            "x1 bl blb wl vdd 0 vt_bitcell", ".nodeset v(x1.q)=0 v(x1.qb)={vdd}", ".control"]


def gains(header, netlist, folder):
    """Read current of a lone cell holding 0, and dI/dVt of each reading device (A, A/V)."""
    lines = lone_cell("weak cell gains", header, netlist) + ["op",
             "let i_nominal = -i(vbl)", "print i_nominal"]
    for device in DEVICES:
        path = instance("x1", device)
        # a let vector lives in its plot, and each op starts a new one, so the shift is undone from the device
        lines += [f"let moved = {path} + {STEP}", f"alter {path} = $&moved", "op",
                  f"let i_{device} = -i(vbl)", f"print i_{device}", f"let back = {path} - {STEP}", f"alter {path} = $&back"]
    lines += [".endc", ".end"]
    log = run("\n".join(lines) + "\n", folder, "gains")
    nominal = value(log, "i_nominal")
    return nominal, [(value(log, f"i_{device}") - nominal) / STEP for device in DEVICES]


def weak_current(header, netlist, folder, shifts):
    lines = lone_cell("weak cell current", header, netlist)
    for device, shift in zip(DEVICES, shifts):
        path = instance("x1", device)
        lines += [f"let moved = {path} + {shift:.6g}", f"alter {path} = $&moved"]
    lines += ["op", "let i_weak = -i(vbl)", "print i_weak", ".endc", ".end"]
    return value(run("\n".join(lines) + "\n", folder, "weak"), "i_weak")


READ_WORD, OTHER_WORD = 63, 62


def slice_is_flat(netlist_text):
    """Whether the netlist's vt_slice is the extracted, flat one; without one the macro's schematic is used."""
    if not re.search(r"(?im)^\.subckt\s+vt_slice\b", netlist_text):
        return False
    return not any(line.lower().startswith("xc00 ") for line in subckt.lines(netlist_text, "vt_slice"))


def read_deck(header, netlist, shifts, cells):
    """Reads of 1111, 0000 (the weak cell) and 1111 again, after power-up."""
    schedule = benches.Schedule()
    schedule.idle(3)
    for word, data in ((OTHER_WORD, 0b1111), (READ_WORD, 0b0000), (OTHER_WORD, 0b1111)):
        schedule.access(word, False, expect=data)
    schedule.idle(1)
    pattern = {OTHER_WORD: 0b1111, READ_WORD: 0b0000}
    lines = ["vantram read", f".include {header}", f".include {netlist}",
             f".include {cells}", ".include benches/harness.spice"]
    lines += benches.supplies() + schedule.sources()
    flat = slice_is_flat(Path(netlist).read_text())
    lines += [benches.POWER_UP] + benches.array_state(lambda word: pattern.get(word, 0b0101), flat)
    # the default truncation tolerance steps across the 50 ps edges of the sense path and misplaces the
    # differential at SAE by up to a quarter, so it is tightened as in the timer bench
    lines += [".option trtol=1", f".tran 0.5n {schedule.stop:.6g} uic"]
    weak_edge = schedule.reads[1][0]
    lines += [".control", "save v(clk) v(q0) v(q1) v(q2) v(q3) v(xdut.gclk) v(xdut.wl15) v(xdut.det) v(xdut.sae) "
              "v(xdut.out0) v(xdut.outb0) v(xdut.bl3) v(xdut.blb3) v(xdut.dl0) v(xdut.dlb0) v(vbench)"]
    for device, shift in zip(DEVICES, shifts):
        path = instance(WEAK, device)
        lines += [f"let moved = {path} + {shift:.6g}", f"alter {path} = $&moved"]
    lines += ["run", "meas tran rail find v(vbench) at=1n", "let half = rail / 2", "let tcq = 0"]
    for index, (edge, word, expect) in enumerate(schedule.reads[1:], start=1):
        lines.append(f"meas tran clk{index} when v(clk)=$&half rise=1 from={edge - 1e-9:.6g}")
        for bit in range(4):
            rising = (expect >> bit) & 1
            lines.append(f"meas tran q{index}_{bit} when v(q{bit})=$&half {'rise' if rising else 'fall'}=1 from={edge:.6g}")
            lines.append(f"let tcq = max(tcq, q{index}_{bit} - clk{index})")
    lines += [f"meas tran t_clk when v(clk)=$&half rise=1 from={weak_edge - 1e-9:.6g}",
              f"meas tran t_gclk when v(xdut.gclk)=$&half rise=1 from={weak_edge - 1e-9:.6g}",
              f"meas tran t_wl when v(xdut.wl15)=$&half rise=1 from={weak_edge - 1e-9:.6g}",
              f"meas tran t_det when v(xdut.det)=$&half rise=1 from={weak_edge - 1e-9:.6g}",
              f"meas tran t_sae when v(xdut.sae)=$&half rise=1 from={weak_edge - 1e-9:.6g}",
              f"meas tran t_out when v(xdut.out0)=$&half fall=1 from={weak_edge - 1e-9:.6g}",
              f"meas tran t_q when v(q0)=$&half fall=1 from={weak_edge - 1e-9:.6g}",
              "meas tran bl_sae find v(xdut.bl3) at=t_sae", "meas tran blb_sae find v(xdut.blb3) at=t_sae",
              "meas tran dl_sae find v(xdut.dl0) at=t_sae", "meas tran dlb_sae find v(xdut.dlb0) at=t_sae",
              "meas tran bl_det find v(xdut.bl3) at=t_det", "meas tran blb_det find v(xdut.blb3) at=t_det",
              "let tcq_ns = tcq * 1e9",
              "let dv_weak_mv = (blb_sae - bl_sae) * 1e3",
              "let dv_weak_dl_mv = (dlb_sae - dl_sae) * 1e3",
              "let dv_weak_trip_mv = (blb_det - bl_det) * 1e3",
              "let stage_gclk_ns = (t_gclk - t_clk) * 1e9", "let stage_wl_ns = (t_wl - t_gclk) * 1e9",
              "let stage_trip_ns = (t_det - t_wl) * 1e9", "let stage_sae_ns = (t_sae - t_det) * 1e9",
              "let stage_sa_ns = (t_out - t_sae) * 1e9", "let stage_q_ns = (t_q - t_out) * 1e9",
              "print tcq_ns dv_weak_mv dv_weak_dl_mv dv_weak_trip_mv",
              "print stage_gclk_ns stage_wl_ns stage_trip_ns stage_sae_ns stage_sa_ns stage_q_ns", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--sigma", type=float, default=4.0)
    args = parser.parse_args(argv)
    if not (args.header and args.netlist and args.dir):
        parser.error("needs the header, the netlist and a folder (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR)")
    header, netlist = Path(args.header).resolve(), Path(args.netlist).resolve()
    cells = kit_cells()

    nominal, slopes = gains(header, netlist, args.dir)
    sigmas = [weak_cell.mismatch_sigma("nfet", w, l) for w, l in device_sizes(netlist.read_text())]
    shifts, sigma_current = weak_cell.weak_shifts(sigmas, slopes, args.sigma)
    weak = weak_current(header, netlist, args.dir, shifts)
    for device, sigma, slope, shift in zip(DEVICES, sigmas, slopes, shifts):
        print(f"{device}_sigma_mv = {sigma * 1e3:.3f}")
        print(f"{device}_gain_ua_per_v = {slope * 1e6:.3f}")
        print(f"{device}_shift_mv = {shift * 1e3:.3f}")
    print(f"i_nominal_ua = {nominal * 1e6:.3f}")
    print(f"i_weak_ua = {weak * 1e6:.3f}")
    print(f"weak_ratio = {weak / nominal:.4f}")
    print(f"weak_ratio_linear = {1 - args.sigma * sigma_current / nominal:.4f}")

    netlist_text = netlist.read_text()
    print(f"slice_wire_caps = {sense_cap.slice_wire_caps(netlist_text)}")
    macro = (ROOT / "macro" / "vantram.spice").read_text()
    capacitances = sense_cap.figures(run(sense_cap.deck(header, netlist, macro), args.dir, "sense_cap"))
    for name, figure in capacitances.items():
        print(f"{name} = {figure:.3f}")

    log = run(read_deck(header, netlist, shifts, cells), args.dir, "read")
    for name in ("tcq_ns", "dv_weak_mv", "dv_weak_dl_mv", "dv_weak_trip_mv", "stage_gclk_ns", "stage_wl_ns",
                 "stage_trip_ns", "stage_sae_ns", "stage_sa_ns", "stage_q_ns"):
        print(f"{name} = {value(log, name):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError) as error:
        print(f"read: {error}", file=sys.stderr)
        sys.exit(1)
