import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import ctrl_bench  # noqa: E402


def test_summary_read():
    text = "case sleep_sweep  failures 0\nfailures: 3\nunknown_outputs: 0\n"
    assert ctrl_bench.summary(text, "log") == {"failures": 3, "unknown_outputs": 0}


def test_missing_count_is_an_error():
    with pytest.raises(ctrl_bench.BenchError, match="unknown_outputs"):
        ctrl_bench.summary("failures: 0\n", "log")


def test_repeated_or_unparsed_count_is_an_error():
    with pytest.raises(ctrl_bench.BenchError, match="2 'failures'"):
        ctrl_bench.summary("failures: 0\nfailures: 0\nunknown_outputs: 0\n", "log")
    with pytest.raises(ctrl_bench.BenchError, match="0 'failures'"):
        ctrl_bench.summary("failures: none\nunknown_outputs: 0\n", "log")


def test_missing_tool_is_an_error(monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(ctrl_bench.BenchError, match="iverilog"):
        ctrl_bench.tool("iverilog")


def test_arbiter_model_is_compiled(monkeypatch, tmp_path):
    commands = []

    def record(command, log, env=None):
        commands.append(command)
        return "failures: 0\nunknown_outputs: 0\n"

    monkeypatch.setattr(ctrl_bench, "run", record)
    monkeypatch.setattr(ctrl_bench, "tool", lambda name: name)
    monkeypatch.setattr(ctrl_bench, "kit_models", lambda: [])
    ctrl_bench.bench_pass("rtl", ctrl_bench.RTL, tmp_path)
    assert str(ctrl_bench.ARBITER) in commands[0]
    assert ctrl_bench.ARBITER.is_file()
