import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "offset.sp"
SA = ROOT / "cells" / "vt_sa.spice"
CORNER = "tt_025C_1v80"

INN_DEVICE = "XINN SIDEN INN TAIL VSS"
TAIL_DEVICE = "XTAIL TAIL SAE VSS VSS"


def replace_once(text, old, new):
    assert text.count(old) == 1, f"expected one {old!r}"
    return text.replace(old, new)


def shifted_sa(millivolts):
    # the INN gate sits below DLB by a series source, a known input offset of -millivolts
    text = SA.read_text()
    text = replace_once(text, INN_DEVICE, "XINN SIDEN INN_SHIFTED TAIL VSS")
    return replace_once(text, ".ends vt_sa", f"Vshift INN INN_SHIFTED {millivolts}m\n.ends vt_sa")


def run_bench(tmp_path, sa_text, stiff_lines=False):
    sa = tmp_path / "vt_sa_test.spice"
    sa.write_text("* deliberate test copy of vt_sa with a planted fault, not a design\n" + sa_text)
    lines = DECK.read_text().splitlines(keepends=True)
    deck = "offset bench, deliberate test copy with a planted SA fault\n" + "".join(lines[1:])
    deck = replace_once(deck, ".include cells/vt_sa.spice", f".include {sa}")
    if stiff_lines:
        # data lines held by the sources, so no kickback reaches the SA gates
        deck = replace_once(deck, "Rbl bl_src bl0 1k", "Rbl bl_src dl 1")
        deck = replace_once(deck, "Rblb blb_src blb0 1k", "Rblb blb_src dlb 1")
    path = tmp_path / "offset.sp"
    path.write_text(deck)
    command = [str(ROOT / "scripts" / "ngrun"), CORNER, str(path), str(tmp_path / "run")]
    result = subprocess.run(command, capture_output=True, text=True, timeout=600)
    log = (tmp_path / "run" / "run.log").read_text()
    figures = [float(value) for value in re.findall(r"^offset_mv = (\S+)$", log, re.M)]
    return result.returncode, figures, log


def test_known_gate_offset_reads_back(tmp_path):
    returncode, figures, _ = run_bench(tmp_path, shifted_sa(5), stiff_lines=True)
    assert returncode == 0
    assert figures == [pytest.approx(-5.0, abs=0.1)]


def test_dead_amplifier_fails(tmp_path):
    sa = replace_once(SA.read_text(), TAIL_DEVICE, "XTAIL TAIL VSS VSS VSS")
    returncode, figures, log = run_bench(tmp_path, sa)
    assert returncode != 0
    assert figures == []
    assert "no single output fell" in log


def test_offset_beyond_range_fails(tmp_path):
    returncode, figures, log = run_bench(tmp_path, shifted_sa(60), stiff_lines=True)
    assert returncode != 0
    assert figures == []
    assert "below the bisection range" in log
