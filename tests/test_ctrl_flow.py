import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import ctrl_flow  # noqa: E402

CLEAN = """open supply pins 0
Warning: There are 2 unconstrained endpoints.
  CLAMP
  enable$_DFF_NN0_/D
worst slack max 1.1276
worst slack min 0.2908
"""


def test_slack_of_a_clean_log():
    assert ctrl_flow.parse_sta(CLEAN, "slow") == {"max": 1.1276, "min": 0.2908}


def test_negative_slack_is_read():
    text = CLEAN.replace("max 1.1276", "max -0.3445")
    assert ctrl_flow.parse_sta(text, "slow")["max"] == -0.3445


@pytest.mark.parametrize("text", [
    CLEAN.replace("worst slack min 0.2908\n", ""),
    CLEAN.replace("min 0.2908", "min INF"),
    CLEAN.replace("open supply pins 0\n", ""),
    CLEAN + "open supply: awake_q/VPWR\n",
    CLEAN + "kept cell gclk_driver is missing or changed\n",
    CLEAN + "[ERROR STA-0001] no design\n",
    CLEAN.replace("  CLAMP\n", "  CLAMP\n  acknowledge$_DFF_PN0_/D\n"),
])
def test_unreadable_or_broken_log_fails(text):
    with pytest.raises(SystemExit) as stop:
        ctrl_flow.parse_sta(text, "fast")
    assert stop.value.code == 1


def test_violations_from_metrics_and_report(tmp_path):
    (tmp_path / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": 2}))
    (tmp_path / "5_route_drc.rpt").write_text("violation type: Short\n  x\nviolation type: EOL\n  y\n")
    assert ctrl_flow.route_violations(tmp_path, tmp_path) == 2


@pytest.mark.parametrize("metrics, report", [
    (None, ""),
    ({"detailedroute__route__drc_errors__iter:0": 3}, ""),
    ({"detailedroute__route__drc_errors": 1}, ""),
    ({"detailedroute__route__drc_errors": 1}, None),
])
def test_missing_or_disagreeing_violation_count_fails(tmp_path, metrics, report):
    if metrics is not None:
        (tmp_path / "5_2_route.json").write_text(json.dumps(metrics))
    if report is not None:
        (tmp_path / "5_route_drc.rpt").write_text(report)
    with pytest.raises(SystemExit) as stop:
        ctrl_flow.route_violations(tmp_path, tmp_path)
    assert stop.value.code == 1
