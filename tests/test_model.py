import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import read_model as rm  # noqa: E402

VDD = 1.8


def flat_surface(current, outer=(0.0, VDD), inner=(0.0, VDD)):
    grid_outer, grid_inner = np.meshgrid(outer, inner, indexing="ij")
    return rm.Surface(grid_outer.ravel(), grid_inner.ravel(), np.full(grid_outer.size, current))


def linear_charge(capacitance, swing=1.5):
    charge = np.linspace(0, capacitance * swing, 50)
    return rm.Curve(charge, charge / capacitance)


def always_on(t):
    return VDD


# sigma-Vt

def test_sigma_vt_matches_the_kit_figures():
    assert rm.sigma_vt("nfet", 0.42, 0.15) == pytest.approx(0.055, abs=0.001)
    assert rm.sigma_vt("nfet", 0.64, 0.15) == pytest.approx(0.033, abs=0.001)
    assert rm.sigma_vt("pfet", 0.42, 0.15) == pytest.approx(0.023, abs=0.001)


def test_sigma_vt_falls_with_the_root_of_area():
    assert rm.sigma_vt("pfet", 4.0, 0.6) == pytest.approx(rm.sigma_vt("pfet", 1.0, 0.6) / 2)


def test_sigma_vt_refuses_bad_devices():
    with pytest.raises(ValueError):
        rm.sigma_vt("nfet", 0, 0.15)
    with pytest.raises(ValueError):
        rm.sigma_vt("bjt", 1, 1)


# replica delay

def test_replica_slew_known_answer():
    # 30 fF taken 0.8 V down by 8 cells of 100 uA: 30 ps
    t = rm.replica_slew(flat_surface(100e-6), linear_charge(30e-15), 8, always_on, VDD - 0.8, VDD, start=0.0)
    assert t == pytest.approx(30e-12, abs=0.3e-12)


def test_replica_slew_halves_with_twice_the_cells():
    surface, charge = flat_surface(100e-6), linear_charge(30e-15)
    eight = rm.replica_slew(surface, charge, 8, always_on, 1.0, VDD, start=0.0)
    sixteen = rm.replica_slew(surface, charge, 16, always_on, 1.0, VDD, start=0.0)
    assert eight / sixteen == pytest.approx(2, rel=0.02)


def test_replica_slew_waits_for_the_word_line():
    def late(t):
        return VDD if t > 20e-12 else 0.0
    surface = rm.Surface([0, 0, VDD, VDD], [0, VDD, 0, VDD], [0, 0, 100e-6, 100e-6])
    t = rm.replica_slew(surface, linear_charge(30e-15), 8, late, VDD - 0.8, VDD, start=0.0)
    assert t == pytest.approx(50e-12, abs=0.6e-12)


def test_replica_slew_refuses_a_trip_outside_the_supply():
    with pytest.raises(ValueError):
        rm.replica_slew(flat_surface(100e-6), linear_charge(30e-15), 8, always_on, 2.0, VDD, start=0.0)


# differential at SAE

def two_node(current, c_bitline, c_dataline, resistance, t):
    """Data line's drop for a constant current into a bitline joined to its data line by a resistor."""
    c_series = c_bitline * c_dataline / (c_bitline + c_dataline)
    split = current * resistance * c_series / c_bitline * (1 - math.exp(-t / (resistance * c_series)))
    return (current * t - c_bitline * split) / (c_bitline + c_dataline)


def resistor(resistance):
    dl, bl = np.meshgrid(np.linspace(0, VDD, 19), np.linspace(0, VDD, 19), indexing="ij")
    return rm.Surface(dl.ravel(), bl.ravel(), ((dl - bl) / resistance).ravel())


def test_differential_known_answer():
    dv, bl_drop = rm.differential(flat_surface(100e-6), resistor(1e3), linear_charge(15e-15), linear_charge(25e-15),
                                  always_on, VDD, 0.0, 100e-12)
    assert dv == pytest.approx(two_node(100e-6, 15e-15, 25e-15, 1e3, 100e-12), rel=0.005)
    assert bl_drop > dv > 0


def test_differential_grows_with_the_cell_current():
    args = (resistor(1e3), linear_charge(15e-15), linear_charge(25e-15), always_on, VDD, 0.0, 100e-12)
    small, _ = rm.differential(flat_surface(50e-6), *args)
    large, _ = rm.differential(flat_surface(100e-6), *args)
    assert large / small == pytest.approx(2, rel=0.01)


def test_differential_refuses_a_read_past_the_charge_curves():
    with pytest.raises(ValueError):
        rm.differential(flat_surface(100e-6), resistor(1e3), linear_charge(15e-15, 0.1), linear_charge(25e-15, 0.1),
                        always_on, VDD, 0.0, 100e-12)


def test_row_word_line_follows_the_model_trip():
    wordline = rm.Curve([0, 10, 20, 30], [0, VDD, VDD, 0])
    level = rm.row_wordline(wordline, t_rep=25, t_rep_block=15)
    assert level(5) == pytest.approx(VDD / 2)
    assert level(25) == pytest.approx(VDD)
    assert level(40) == pytest.approx(0)


# spreads and the worst row

def test_rss_known_answer():
    assert rm.rss([3, 4], [1, 1]) == pytest.approx(5)
    assert rm.rss([-3, 4], [1, 1]) == pytest.approx(5)


def test_replica_sigma_shares_the_cells():
    total, cells, others = rm.replica_sigma([8.0], [1.0], 16, [], [])
    assert cells == pytest.approx(2.0)
    assert total == pytest.approx(2.0) and others == 0


def test_error_picks_the_worse_row_in_both_orders():
    errors, worst = rm.error_pct({0: 100, 15: 100}, {0: 110, 15: 90})
    assert worst == 15 and errors[15] == pytest.approx(100 / 9)
    errors, worst = rm.error_pct({0: 100, 15: 100}, {0: 90, 15: 110})
    assert worst == 0 and errors[0] == pytest.approx(100 / 9)


def test_error_is_unsigned():
    assert rm.error_pct({0: 90}, {0: 100})[0][0] == pytest.approx(10)
    assert rm.error_pct({0: 110}, {0: 100})[0][0] == pytest.approx(10)


def test_error_refuses_a_missing_row():
    with pytest.raises(ValueError):
        rm.error_pct({0: 100}, {0: 100, 15: 100})


# block-run outputs

def test_figure_reads_the_last_value():
    assert rm.figure("v_trip = 1.0\nv_trip = 0.98\n", "v_trip") == 0.98


@pytest.mark.parametrize("log", ["", "v_trip_xtn = 1.0\n", "v_trip = failed\n", "v_trip = nan\n"])
def test_figure_refuses_missing_or_garbled_values(log):
    with pytest.raises(ValueError):
        rm.figure(log, "v_trip")


def write(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    return path


def test_columns_are_read_by_name(tmp_path):
    path = write(tmp_path, " time v(RBL) \n 0 1.8\n 1e-12 1.7\n")
    table = rm.read_columns(path, ["v(rbl)", "time"])
    assert list(table["v(rbl)"]) == [1.8, 1.7]


@pytest.mark.parametrize("text", [
    " time v(dl)\n 0 1.8\n 1e-12 1.7\n",
    " time v(rbl)\n 0 1.8\n",
    " time v(rbl)\n 0 1.8\n 1e-12\n",
    " time v(rbl)\n 0 1.8\n 1e-12 x\n",
    " time v(rbl)\n 0 1.8\n 1e-12 nan\n",
])
def test_columns_refuse_missing_or_garbled_output(tmp_path, text):
    with pytest.raises(ValueError):
        rm.read_columns(write(tmp_path, text), ["time", "v(rbl)"])


def test_columns_refuse_a_missing_file(tmp_path):
    with pytest.raises(ValueError):
        rm.read_columns(tmp_path / "none.txt", ["time"])


def test_surface_is_bilinear():
    outer, inner = np.meshgrid([0.0, 1.0, 2.0], [0.0, 1.0], indexing="ij")
    surface = rm.Surface(outer.ravel(), inner.ravel(), (3 * outer + 5 * inner).ravel())
    assert surface(1.5, 0.25) == pytest.approx(3 * 1.5 + 5 * 0.25)


def test_surface_refuses_holes():
    with pytest.raises(ValueError):
        rm.Surface([0, 0, 1], [0, 1, 0], [1, 2, 3])


def test_crossing_in_both_directions():
    time, wave = [0, 1, 2, 3], [0, 1, 1, 0]
    assert rm.crossing(time, wave, 0.5, True) == pytest.approx(0.5)
    assert rm.crossing(time, wave, 0.5, False) == pytest.approx(2.5)
    with pytest.raises(ValueError):
        rm.crossing(time, wave, 2.0, True)


def test_discharge_keeps_the_falling_part():
    time = np.arange(6) * 1e-12
    charge, (drop,) = rm.discharge(time, np.full(6, 1e-3), [[1.8, 1.7, 1.75, 1.5, 1.4, 1.3]], 1.45)
    assert list(drop) == pytest.approx([0, 0.1, 0.3, 0.4])
    assert list(charge) == pytest.approx([0, 1e-15, 3e-15, 4e-15])


def test_discharge_refuses_a_node_that_stays_up():
    with pytest.raises(ValueError):
        rm.discharge([0, 1, 2], [1, 1, 1], [[1.8, 1.7, 1.6]], 1.0)


FAILED_MEASURE_DECK = """model: a measure that cannot be met
v1 a 0 pulse(0 1 1n 1n 1n 5n 20n)
r1 a 0 1k
.tran 0.1n 10n
.control
run
meas tran t_over when v(a)=5 rise=1
meas tran t_half when v(a)=0.5 rise=1
print t_half
.endc
.end
"""


def test_a_failed_measure_stops_the_bench(tmp_path):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
    import model_bench

    with pytest.raises(RuntimeError, match="ngspice failed on failed_measure"):
        model_bench.run(FAILED_MEASURE_DECK, tmp_path, "failed_measure")
    passing = FAILED_MEASURE_DECK.replace("meas tran t_over when v(a)=5 rise=1\n", "")
    assert rm.figure(model_bench.run(passing, tmp_path, "measured"), "t_half") == pytest.approx(1.5e-9, rel=0.01)


def test_differential_holds_a_node_whose_curve_reaches_vss():
    # curves that take both nodes to 0.05 V from VSS; a long read drains them to their ends
    bitline, dataline = linear_charge(15e-15, VDD - 0.05), linear_charge(25e-15, VDD - 0.05)
    dv, bl_drop = rm.differential(flat_surface(100e-6), resistor(1e3), bitline, dataline, always_on, VDD, 0.0, 5e-9)
    assert bl_drop == pytest.approx(VDD - 0.05)
    assert 0 < dv <= VDD - 0.05
    stopped_high = linear_charge(15e-15, VDD - 0.3)
    with pytest.raises(ValueError, match="runs past"):
        rm.differential(flat_surface(100e-6), resistor(1e3), stopped_high, dataline, always_on, VDD, 0.0, 5e-9)
