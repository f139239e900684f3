#!/usr/bin/env python3
"""Estimate of the macro's area from the drawn slice, the macro netlist and the controller's cells.

Run with $PYTHON_EXE, which has the klayout module.
"""

import argparse
import os
import re
import sys
from pathlib import Path

SLICE_PERIPHERY = ("vt_precharge", "vt_precharge", "vt_precharge", "vt_precharge", "vt_colmux", "vt_sa", "vt_detector")
# a small block of standard cells is usually placed at about half density
CONTROLLER_DENSITY = 0.5


def gate_width(cell_text, name):
    """Summed drawn width in um of the transistors of subcircuit name, which must hold only transistors."""
    body = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\b[^\n]*\n(.*?)^\.ends", re.sub(r"\n\+", " ", cell_text))
    if not body:
        raise ValueError(f"no subcircuit {name}")
    total = 0.0
    for line in body[1].split("\n"):
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        model = [word for word in words if word.startswith("sky130_fd_pr__") and "fet" in word]
        width = re.search(r"\bw=([0-9.eE+-]+)(u?)(\s|$)", line)
        if not model or not width:
            raise ValueError(f"{name}: not a transistor with a width: {line.strip()!r}")
        # the kit's cell netlists give widths in micro-units of um, as 650000u
        total += float(width[1]) * (1e-6 if width[2] else 1)
    if total <= 0:
        raise ValueError(f"{name} holds no transistor")
    return total


def instances(netlist_text, name):
    """Cell name of each instance line of subcircuit name."""
    body = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\b[^\n]*\n(.*?)^\.ends", re.sub(r"\n\+", " ", netlist_text))
    if not body:
        raise ValueError(f"no subcircuit {name}")
    found = []
    for line in body[1].split("\n"):
        words = line.split()
        if words and words[0][0].lower() == "x":
            found.append([word for word in words if "=" not in word][-1])
    return found


def liberty_areas(text):
    return {cell: float(area) for cell, area in re.findall(r"cell\s*\(\s*\"?(\w+)\"?\s*\)\s*\{.*?\barea\s*:\s*([0-9.]+)", text, re.S)}


def layout_boxes(gds):
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(gds))
    boxes = {}
    for cell in layout.each_cell():
        box = cell.bbox().transformed(db.CplxTrans(layout.dbu))
        boxes[cell.name] = (box.width(), box.height())
    return boxes


def estimate(boxes, macro_text, array_text, cell_text, controller_cells, library, library_text, columns):
    """Rows of (part, low and high area in um^2, how it was found)."""
    slice_width, slice_height = boxes["vt_slice"]
    tile_width, tile_height = boxes["vt_slice_tile"]
    cell_area = tile_width / columns * tile_height / 2
    periphery_area = slice_width * slice_height - tile_width * tile_height
    periphery_width = sum(gate_width(cell_text, name) for name in SLICE_PERIPHERY)
    area_per_width = periphery_area / periphery_width

    top = instances(macro_text, "vantram")
    bits = top.count("vt_slice") + top.count("vt_colgroup")
    # the tile of each bit's first two rows and columns lives in its slice or column group
    array = instances(array_text, "vt_array") + ["vt_bitcell"] * 4 * bits
    if "vt_replica" in top:
        array += instances(array_text, "vt_replica")
    undrawn = [name for name in top if name in ("vt_wdrv", "vt_colmux", "vt_predec", "vt_wldrv", "vt_coldec",
                                                "vt_timer", "vt_dff", "vt_dout", "vt_header", "vt_pgood", "vt_clamps", "vt_arbiter")]
    undrawn_width = sum(gate_width(cell_text, name) for name in undrawn)
    missing = sorted(set(controller_cells) - set(library))
    if missing:
        raise ValueError(f"no Liberty area for {', '.join(missing)}")
    cell_areas = sum(library[name] for name in controller_cells)
    controller_area = cell_areas / CONTROLLER_DENSITY
    # the kit's own standard cells give the dense end: their area over their gate width
    standard_density = cell_areas / sum(gate_width(library_text, name) for name in controller_cells)

    return [
        ("array", len(array) * cell_area, len(array) * cell_area,
         f"{len(array)} cells at {cell_area:.2f} um^2, the drawn tile's pitch"),
        ("column periphery", bits * periphery_area, bits * periphery_area,
         f"{bits} bits at the drawn slice's {periphery_area:.1f} um^2 outside its tile"),
        ("other periphery", undrawn_width * standard_density, undrawn_width * area_per_width,
         f"{len(undrawn)} undrawn cells, {undrawn_width:.0f} um of gate width at {standard_density:.2f} um^2 per um "
         f"(the controller's standard cells) to {area_per_width:.2f} (the drawn slice)"),
        ("controller", controller_area, controller_area,
         f"{len(controller_cells)} standard cells, Liberty area at {CONTROLLER_DENSITY:.0%} placement density"),
    ]


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--gds", default="build/layout/vt_slice.gds")
    parser.add_argument("--macro", default="macro/vantram.spice")
    parser.add_argument("--array", default="macro/vt_array.spice")
    parser.add_argument("--replica", default="macro/vt_replica.spice")
    parser.add_argument("--controller", default="build/ctrl/vt_ctrl.spice")
    parser.add_argument("--columns", type=int, default=4, help="bitcell columns across the drawn tile's width")
    args = parser.parse_args()

    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sys.exit("area_estimate: PDK_ROOT is not set")
    liberty = Path(pdk) / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
    cell_text = "\n".join(path.read_text() for path in sorted(Path("cells").glob("vt_*.spice")))
    controller_cells = instances(Path(args.controller).read_text(), "vt_ctrl")
    library_text = (Path(pdk) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice").read_text()
    array_text = Path(args.array).read_text() + Path(args.replica).read_text()
    rows = estimate(layout_boxes(args.gds), Path(args.macro).read_text(), array_text,
                    cell_text, controller_cells, liberty_areas(liberty.read_text()), library_text, args.columns)

    for part, low, high, how in rows:
        print(f"{part:18s} {low:7.0f} to {high:7.0f} um^2  {how}")
    low, high = sum(row[1] for row in rows), sum(row[2] for row in rows)
    print(f"{'sum (estimate)':18s} {low:7.0f} to {high:7.0f} um^2  the wiring between the blocks is not counted")


if __name__ == "__main__":
    main()
