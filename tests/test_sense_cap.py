import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import read  # noqa: E402
import sense_cap  # noqa: E402

# stand-ins with known capacitors and behavioural joints (a switch element does not conduct in AC): 10 fF on BL3, 20 fF on DL0 joined to BL3 while RSEL_B3 is low,
# 12 + 2 fF on RBL joined to a stub of 3 + 4 fF (write driver and wire) while the replica's select is low, 5 fF of wire on BL3
CELLS = """* known capacitors standing in for the cells
.subckt vt_slice BL3 DL0 RSEL_B3 VDD VSS
c1 BL3 VSS 10f
c2 DL0 VSS 20f
b1 BL3 DL0 i = (v(BL3) - v(DL0)) * (v(VDD, RSEL_B3) > 0.9 ? 1 : 1e-13)
.ends vt_slice
.subckt vt_array BL3 VSS
.ends vt_array
.subckt vt_replica RBL VSS
c1 RBL VSS 2f
.ends vt_replica
.subckt vt_colmux A P1 P2 P3 P4 P5 P6 P7 SELECT D G
c1 A G 12f
b1 A D i = (v(A) - v(D)) * (v(P1, SELECT) > 0.9 ? 1 : 1e-13)
.ends vt_colmux
.subckt vt_wdrv D G
c1 D G 3f
.ends vt_wdrv
"""
MACRO = """.subckt vantram
xslice BL3 DL0 RSEL_B3 VDD VSS vt_slice
xarray BL3 VSS vt_array
xreplica RBL VSS vt_replica
xrmux RBL VVDD VVDD VVDD VVDD VVDD VVDD VVDD VSS RDL VSS vt_colmux
xrwdrv RDL VSS vt_wdrv
cw_rdl RDL VSS 4f
xwdrv0 DL0 VSS vt_wdrv
cw_bl3 BL3 VSS 5f
cw_wl7 WL7 VSS 8f
.ends vantram
"""


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_known_capacitors(tmp_path):
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    (tmp_path / "cells.spice").write_text(CELLS)
    deck = sense_cap.deck(tmp_path / "header.spice", tmp_path / "cells.spice", MACRO)
    found = sense_cap.figures(read.run(deck, tmp_path, "sense_cap"))
    expected = {"c_bl3_ff": 15, "c_dl0_ff": 23, "c_sense_ff": 38, "c_rbl_ff": 14, "c_stub_ff": 7, "c_replica_ff": 21}
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, rel=0.01), name
    assert found["replica_mismatch_pct"] == pytest.approx(100 * 17 / 38, rel=0.01)


def test_only_the_wire_on_kept_nets_is_kept():
    body, nets = sense_cap.partial_macro(MACRO)
    assert "cw_bl3 BL3 VSS 5f" in body
    assert not any(line.startswith("cw_wl7") for line in body)
    assert "xrmux RBL VVDD VVDD VVDD VVDD VVDD VVDD VVDD RSEL_REPLICA RDL VSS vt_colmux" in body


def test_a_missing_instance_fails():
    with pytest.raises(ValueError, match="xrwdrv"):
        sense_cap.partial_macro(MACRO.replace("xrwdrv RDL VSS vt_wdrv\n", ""))


def test_a_net_without_a_tie_fails():
    with pytest.raises(ValueError, match="STRAY"):
        sense_cap.deck("h", "n", MACRO.replace("xwdrv0 DL0 VSS", "xwdrv0 DL0 STRAY"))


def test_a_garbled_log_fails():
    log = "\n".join(f"{name} = 1.0e+01" for name, *_ in sense_cap.MEASURES)
    assert sense_cap.figures(log)["replica_mismatch_pct"] == 0
    with pytest.raises(RuntimeError, match="c_stub_ff"):
        sense_cap.figures(log.replace("c_stub_ff = 1.0e+01", "c_stub_ff = nan"))
    with pytest.raises(RuntimeError, match="c_rbl_ff"):
        sense_cap.figures(log.replace("c_rbl_ff", "c_rbl"))


def test_mismatch_is_symmetric():
    log = "\n".join(f"{name} = 1.0e+01" for name, *_ in sense_cap.MEASURES)
    heavy = sense_cap.figures(log.replace("c_replica_ff = 1.0e+01", "c_replica_ff = 1.1e+01"))
    light = sense_cap.figures(log.replace("c_replica_ff = 1.0e+01", "c_replica_ff = 0.9e+01"))
    assert heavy["replica_mismatch_pct"] == pytest.approx(10)
    assert light["replica_mismatch_pct"] == pytest.approx(10)


def test_schematic_slice_has_no_wire_caps():
    assert sense_cap.slice_wire_caps("* no slice here\n") == 0
    assert sense_cap.slice_wire_caps(".subckt vt_slice A B\nc1 A B 1f\nc2 A 0 2f\n.ends vt_slice\n") == 2
