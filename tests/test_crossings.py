import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import crossings  # noqa: E402
import gen_macro  # noqa: E402

DECK = "cbl0 BL0 0 5f\ncrbl RBL 0 5f\ncrdl rdl 0 4f\ncwg1 WL1 0 {pg_load}\nCdl dl 0 4f\nRvdd supply vdd 1\n"


def test_wire_and_replica_scale_apart():
    scaled = crossings.scale_deck(DECK, 1.15, 0.85)
    assert "cbl0 BL0 0 5.75f" in scaled
    assert "Cdl dl 0 4.6f" in scaled
    assert "crbl RBL 0 4.25f" in scaled
    assert "crdl rdl 0 3.4f" in scaled
    assert "cwg1 WL1 0 {pg_load}" in scaled
    assert "Rvdd supply vdd 1" in scaled


def test_one_scale_moves_every_wire():
    scaled = crossings.scale_deck(DECK, 0.7, None)
    assert "crbl RBL 0 3.5f" in scaled and "cbl0 BL0 0 3.5f" in scaled


def test_macro_estimates_follow_the_scales():
    nominal, heavy = gen_macro.macro(), gen_macro.macro(1.3, 0.8)
    assert "cw_bl5 BL5 VSS 5f" in nominal and "cw_bl5 BL5 VSS 6.5f" in heavy
    assert "cw_rbl RBL VSS 5f" in nominal and "cw_rbl RBL VSS 4f" in heavy
    assert "cw_bl3 BL3 VSS 4.375f" in nominal
