import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import read  # noqa: E402
import rsnm  # noqa: E402
import subckt  # noqa: E402

BITCELL = (ROOT / "cells" / "vt_bitcell.spice").read_text()
PULL_DOWN = "XPDL Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.64"


def test_rsnm_deck_follows_a_pull_down_width():
    assert BITCELL.count(PULL_DOWN) == 1
    wider = BITCELL.replace(PULL_DOWN, PULL_DOWN.replace("w=0.64", "w=0.80"))
    before, after = rsnm.deck("models", BITCELL), rsnm.deck("models", wider)
    assert before != after
    assert "xpdl_q q qb_in 0 0 sky130_fd_pr__nfet_01v8 w=0.80" in after
    assert "xpdr_qb qb q_in 0 0 sky130_fd_pr__nfet_01v8 w=0.64" in after


def test_rsnm_halves_take_the_right_devices():
    halves = rsnm.half_cells(BITCELL)
    assert sorted(line.split()[0] for line in halves["q"]) == ["xpdl_q", "xpgl_q", "xpul_q"]
    assert sorted(line.split()[0] for line in halves["qb"]) == ["xpdr_qb", "xpgr_qb", "xpur_qb"]
    assert "xpgl_q line line q 0 " in "\n".join(halves["q"])


def test_rsnm_refuses_a_netlist_without_the_cell():
    with pytest.raises(ValueError, match="no subcircuit vt_bitcell"):
        rsnm.deck("models", ".subckt other A B\n.ends other\n")


def test_rsnm_refuses_a_device_on_neither_storage_node():
    broken = BITCELL.replace(PULL_DOWN, "XPDL N1 QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.64")
    with pytest.raises(ValueError, match="xpdl"):
        rsnm.deck("models", broken)


def test_subckt_joins_continued_lines():
    text = ".subckt cell A B\nX1 A B\n+ VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends cell\n"
    assert subckt.devices(text, "cell") == {"x1": (["A", "B", "VSS", "VSS"], "sky130_fd_pr__nfet_01v8",
                                                    {"w": "1", "l": "0.15"})}


def test_read_sizes_come_from_the_netlist():
    assert read.device_sizes(BITCELL) == [(0.42, 0.15), (0.64, 0.15)]
    with pytest.raises(ValueError, match="lacks"):
        read.device_sizes(BITCELL.replace("XPGL ", "XPGX "))


def test_read_bench_stops_without_a_kit(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "read.py"), "--header", "none", "--netlist", "none",
                           "--dir", str(tmp_path)], env=environment, capture_output=True, text=True)
    assert done.returncode == 1
    assert "PDK_ROOT is not set" in done.stderr
    assert not list(tmp_path.iterdir())


def test_slice_nodes_follow_an_extracted_slice():
    schematic = ".subckt vt_slice BL WL\nxc00 BL BL WL VDD VSS vt_bitcell\n.ends vt_slice\n"
    extracted = ".subckt vt_slice BL WL\nX0 BL WL xc00_q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\nC0 BL 0 1f\n.ends vt_slice\n"
    assert not read.slice_is_flat(schematic)
    assert not read.slice_is_flat("* the macro's own slice\n")
    assert read.slice_is_flat(extracted)


def test_slice_cells_take_the_extracted_names():
    import gen_benches
    assert gen_benches.cell_nodes(1, 0) == ("xdut.xslice.xc01_q", "xdut.xslice.xc01_qb")
    assert gen_benches.cell_nodes(1, 0, flat_slice=False) == ("xdut.xslice.xc01.q", "xdut.xslice.xc01.qb")
    assert gen_benches.cell_nodes(1, 2) == ("xdut.xgroup2.xc01.q", "xdut.xgroup2.xc01.qb")
    assert gen_benches.cell_nodes(2, 0) == ("xdut.xarray.xc0_2.q", "xdut.xarray.xc0_2.qb")
