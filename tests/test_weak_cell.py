import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import weak_cell  # noqa: E402


def test_nfet_sigma_matches_the_kit_at_minimum_size():
    # 3.356 mV um / sqrt(0.063 um^2) times the geometry factor 4.147
    assert weak_cell.mismatch_sigma("nfet", 0.42, 0.15) == pytest.approx(55.4e-3, rel=0.01)


def test_pfet_sigma_has_no_geometry_factor():
    assert weak_cell.mismatch_sigma("pfet", 0.42, 0.15) == pytest.approx(23.3e-3, rel=0.01)


def test_known_answer_two_devices():
    # s = 30 and 40 mV, g = -1e-4 and -2e-4 A/V: s*g = -3 and -8 uA, sigma_I = sqrt(73) uA
    shifts, sigma = weak_cell.weak_shifts([0.03, 0.04], [-1e-4, -2e-4])
    assert sigma == pytest.approx(math.sqrt(73) * 1e-6)
    assert shifts[0] == pytest.approx(4 * 0.03**2 * 1e-4 / (math.sqrt(73) * 1e-6))
    assert shifts[1] == pytest.approx(4 * 0.04**2 * 2e-4 / (math.sqrt(73) * 1e-6))
    # a weak cell has higher thresholds: positive shifts for negative gains
    assert shifts[0] == pytest.approx(0.04213, rel=1e-3)
    assert shifts[1] == pytest.approx(0.14983, rel=1e-3)


def test_linearised_current_falls_by_n_sigma():
    sigmas, gains = [0.055, 0.04], [-3e-4, -1.5e-4]
    shifts, sigma = weak_cell.weak_shifts(sigmas, gains, 4.0)
    drop = sum(g * d for g, d in zip(gains, shifts))
    assert drop == pytest.approx(-4 * sigma)


def test_unequal_devices_in_both_orders():
    forward, _ = weak_cell.weak_shifts([0.03, 0.05], [-2e-4, -1e-4])
    backward, _ = weak_cell.weak_shifts([0.05, 0.03], [-1e-4, -2e-4])
    assert forward == pytest.approx(backward[::-1])


@pytest.mark.parametrize("sigmas, gains", [([], []), ([0.03], []), ([0.03], [0.0])])
def test_bad_input_fails(sigmas, gains):
    with pytest.raises(ValueError):
        weak_cell.weak_shifts(sigmas, gains)


def test_unknown_kind_fails():
    with pytest.raises(ValueError):
        weak_cell.mismatch_sigma("nokit_fet", 0.42, 0.15)
