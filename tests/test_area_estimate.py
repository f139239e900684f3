import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import area_estimate  # noqa: E402

CELLS = """.subckt vt_precharge P B VDD
x1 B P VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
.subckt vt_colmux A B
x1 A B A B sky130_fd_pr__nfet_01v8 w=2 l=0.15
.ends
.subckt vt_sa A B
x1 A B A B sky130_fd_pr__nfet_01v8 w=3 l=0.15
.ends
.subckt vt_detector A B
x1 A B A B sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
.subckt vt_timer A B
x1 A B A B sky130_fd_pr__nfet_01v8 w=4
+ l=0.15
x2 A B A B sky130_fd_pr__pfet_01v8 w=6 l=0.15
.ends
"""
MACRO = """.subckt vantram A B
xctrl A B vt_ctrl
xslice A B vt_slice
xgroup1 A B vt_colgroup
xtimer A B vt_timer
xarray A B vt_array
.ends
"""
ARRAY = """.subckt vt_array A
xc1 A vt_bitcell
xc2 A vt_rbitcell
.ends
"""
LIBRARY = """.subckt inv A Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=500000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1.5e+06u l=150000u
.ends
"""
# slice 10 x 20 with a 4 x 5 tile: 180 um^2 of periphery over 4 x 1 + 2 + 3 + 1 = 10 um of gate width
BOXES = {"vt_slice": (10.0, 20.0), "vt_slice_tile": (4.0, 5.0)}


def rows():
    return {row[0]: row[1:3] for row in area_estimate.estimate(BOXES, MACRO, ARRAY, CELLS, ["inv", "inv"], {"inv": 4.0}, LIBRARY, 4)}


def test_known_answer():
    found = rows()
    # two array cells and four tile cells a bit for two bits, each 1 x 2.5 um
    assert found["array"] == (pytest.approx(10 * 2.5),) * 2
    assert found["column periphery"] == (pytest.approx(2 * 180),) * 2
    # the timer's 10 um at 8 / 4 = 2 um^2 per um (the standard cells) and at 18 um^2 per um (the slice)
    assert found["other periphery"] == (pytest.approx(20), pytest.approx(180))
    assert found["controller"] == (pytest.approx(8 / 0.5),) * 2


def test_replica_column_counts_as_array():
    macro = MACRO.replace("xarray A B vt_array\n", "xarray A B vt_array\nxreplica A B vt_replica\n")
    replica = ".subckt vt_replica A\nxr0 A vt_rbitcell\nxr1 A vt_rbitcell_off\n.ends\n"
    found = {row[0]: row[1:3] for row in area_estimate.estimate(BOXES, macro, ARRAY + replica, CELLS, ["inv", "inv"],
                                                                 {"inv": 4.0}, LIBRARY, 4)}
    assert found["array"] == (pytest.approx(12 * 2.5),) * 2


def test_kit_widths_are_scaled():
    assert area_estimate.gate_width(LIBRARY, "inv") == pytest.approx(2.0)


def test_missing_liberty_area_fails():
    with pytest.raises(ValueError, match="Liberty"):
        area_estimate.estimate(BOXES, MACRO, ARRAY, CELLS, ["inv", "nand"], {"inv": 4.0}, LIBRARY, 4)


def test_garbled_device_fails():
    with pytest.raises(ValueError, match="width"):
        area_estimate.gate_width(CELLS.replace("w=2 l=0.15", "l=0.15"), "vt_colmux")


def test_missing_cell_fails():
    with pytest.raises(ValueError, match="vt_timer"):
        area_estimate.estimate(BOXES, MACRO, ARRAY, CELLS.split(".subckt vt_timer")[0], ["inv"], {"inv": 4.0}, LIBRARY, 4)
