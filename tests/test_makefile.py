import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def clean_tree(tmp_path):
    """The committed files alone, as a fresh clone has them, with no build folder."""
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    for name in files:
        target = tmp_path / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target)
    assert not (tmp_path / "build").exists()
    return tmp_path


def plan(tree, target=""):
    done = subprocess.run(["make", "-n"] + ([target] if target else []), cwd=tree, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return done.stdout.splitlines()


def first(lines, word):
    found = [index for index, line in enumerate(lines) if word in line]
    assert found, f"make -n never runs {word}"
    return found[0]


def test_default_target_draws_the_layout_before_the_march(clean_tree):
    lines = plan(clean_tree)
    assert first(lines, "magic") < first(lines, "signoff sim")
    assert first(lines, "yosys") < first(lines, "signoff sim")


@pytest.mark.parametrize("target", ["mismatch-ss", "crossings", "test"])
def test_simulating_targets_draw_the_layout_first(clean_tree, target):
    lines = plan(clean_tree, target)
    simulating = [index for index, line in enumerate(lines) if "signoff" in line or "crossings.py" in line]
    assert simulating, f"make -n {target} runs no simulation"
    assert first(lines, "magic") < simulating[0]
