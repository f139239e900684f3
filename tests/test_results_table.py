import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "results_table"
sys.path.insert(0, str(ROOT / "scripts"))
import results_table  # noqa: E402


@pytest.fixture
def project(tmp_path, monkeypatch):
    shutil.copytree(CASES, tmp_path / "tests" / "cases" / "results_table")
    monkeypatch.chdir(tmp_path)
    return tmp_path / "tests" / "cases" / "results_table"


def rows(lines):
    return {line.split(" | ")[0].lstrip("| "): line for line in lines[2:]}


def test_worst_point_of_each_row(project):
    found = rows(results_table.table([str(project / "demo.toml")], project / "run"))
    assert "| 48 dB | ss | extracted vt_demo | not met |" in found["gain"]
    assert "| 390 mV | ss | schematic | met |" in found["swing"]
    assert "no figure" in found["settle"] and "not run" in found["settle"]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    points = [("a", 10.0, "mV", "x"), ("b", 30.0, "mV", "x")][::order]
    assert results_table.worst({"max": 40}, points)[0] == "b"
    assert results_table.worst({"min": 5}, points)[0] == "a"
    assert results_table.worst({"min": 5, "max": 33}, points)[0] == "b"
    assert results_table.worst({"min": 8, "max": 40}, points)[0] == "a"


def test_garbled_or_missing_values_fail(project, capsys):
    values = project / "run" / "demo" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("61.5", "sixty"))
    assert results_table.main([str(project / "demo.toml"), "--run", str(project / "run"), "--label", "x"]) == 1
    assert "sixty" in capsys.readouterr().err
    values.unlink()
    assert results_table.main([str(project / "demo.toml"), "--run", str(project / "run"), "--label", "x"]) == 1
