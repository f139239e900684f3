import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import run_times  # noqa: E402


def make_run(root, bench, point, deck_name, log_name, start, end):
    folder = root / bench / point
    folder.mkdir(parents=True)
    for name, moment in ((deck_name, start), (log_name, end)):
        (folder / name).write_text("x")
        os.utime(folder / name, (moment, moment))


def test_known_times_in_both_orders(tmp_path):
    make_run(tmp_path, "march", "tt", "run.sp", "run.log", 1000, 1600)
    make_run(tmp_path, "march", "ss", "run.sp", "run.log", 1000, 3400)
    make_run(tmp_path, "read", "ss", "cells.spice", "command.log", 50, 230)
    times = run_times.run_times(tmp_path)
    assert sorted(times["march"]) == [("ss", 2400), ("tt", 600)]
    assert times["read"] == [("ss", 180)]


def test_empty_folder_fails(tmp_path, capsys):
    assert run_times.main([str(tmp_path)]) == 1
    assert "no runs" in capsys.readouterr().err


def test_folder_without_log_is_not_counted(tmp_path):
    folder = tmp_path / "wake" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("x")
    assert run_times.run_times(tmp_path) == {}
