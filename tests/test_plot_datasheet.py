import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import plot_datasheet  # noqa: E402

HEAD = "row,where,value,unit,netlist\n"


def write_run(folder, rows, waves=None):
    (folder / "spec" / "wake" / plot_datasheet.WAKE_CORNER).mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(HEAD + "".join(f"{row},{corner},{value},mV,{netlist}\n" for row, corner, value, netlist in rows))
    if waves is None:
        columns = len(plot_datasheet.WAKE_SIGNALS)
        waves = "".join(" ".join(f"{step * 1e-9:g} {0.018 * step:g}" for _ in range(columns)) + "\n" for step in range(100))
    (folder / "spec" / "wake" / plot_datasheet.WAKE_CORNER / "wake_waves.txt").write_text(waves)


def full_rows():
    rows = []
    for index, corner in enumerate(plot_datasheet.CORNERS):
        rows += [("tcq", corner, 2 + index, "extracted"), ("bl_diff", corner, 200 + index, "extracted"),
                 ("timer_dv_sae_row0", corner, 210, "schematic"), ("timer_dv_sae_row15", corner, 220 - index, "schematic"),
                 ("model_dv_sae_min", corner, 230, "schematic"), ("input_setup", corner, -0.1, "schematic"),
                 ("input_hold", corner, 0.2, "schematic"), ("wake", corner, 35, "schematic"),
                 ("model_agreement", corner, 3, "schematic"), ("model_rep_sigma", corner, 7, "schematic"),
                 ("model_offset_sigma", corner, 5, "schematic"), ("model_noise_estimate", corner, 300, "schematic")]
    rows += [("offset", '"tt_025C_1v80, sigma of 30 samples"', 4.9, "schematic"),
             ("timer_rep_sigma_row0", '"fs_m20C_1v62, sigma of 30 samples"', 0.0065, "schematic"),
             ("timer_rep_sigma_row15", '"fs_m20C_1v62, sigma of 30 samples"', 0.0088, "schematic"),
             ("active_power", "tt_025C_1v80", 254, "schematic"), ("sleep_current", "ff_085C_1v98", 0.03, "schematic")]
    return rows


def test_values_known_answer(tmp_path):
    write_run(tmp_path, full_rows())
    values = plot_datasheet.read_values(tmp_path / "spec" / "values.csv")
    tcq, netlist = plot_datasheet.per_corner(values, "tcq")
    assert tcq == [2, 3, 4, 5, 6]
    assert netlist == "extracted"


def test_worse_in_both_orders():
    assert plot_datasheet.worse([1, 5], [4, 2]) == [1, 2]
    assert plot_datasheet.worse([4, 2], [1, 5]) == [1, 2]
    assert plot_datasheet.worse([1, 5], [4, 2], lower_is_worse=False) == [4, 5]


def test_missing_corner_fails(tmp_path):
    write_run(tmp_path, [row for row in full_rows() if not (row[0] == "tcq" and row[1] == "ss_m20C_1v62")])
    values = plot_datasheet.read_values(tmp_path / "spec" / "values.csv")
    with pytest.raises(ValueError, match="ss_m20C_1v62"):
        plot_datasheet.per_corner(values, "tcq")


def test_garbled_values_fail(tmp_path):
    write_run(tmp_path, [("tcq", "tt_025C_1v80", "n/a", "extracted")])
    with pytest.raises(ValueError, match="no number"):
        plot_datasheet.read_values(tmp_path / "spec" / "values.csv")


def test_short_wave_line_fails(tmp_path):
    write_run(tmp_path, full_rows(), waves="1e-9 0.5 2e-9\n" * 20)
    with pytest.raises(ValueError, match="columns"):
        plot_datasheet.read_waves(tmp_path / "spec" / "wake" / plot_datasheet.WAKE_CORNER / "wake_waves.txt")


def test_plots_are_written(tmp_path):
    run, out = tmp_path / "run", tmp_path / "out"
    run.mkdir()
    out.mkdir()
    write_run(run, full_rows())
    sys.argv = ["plot_datasheet.py", "--run", str(run), "--label", "test", "--out", str(out)]
    plot_datasheet.main()
    assert sorted(path.name for path in out.glob("*.png")) == ["plot_dv_sae.png", "plot_tcq.png", "plot_wake.png"]
    tables = (out / "datasheet_figures.rst").read_text()
    assert "written by scripts/plot_datasheet.py from the test" in tables
    # the worse replica sigma of rows 0 and 15, in ps, and the statistic only at its corner
    assert "     - 8.8\n" in tables
    assert tables.count("not run") == 8


def test_statistic_needs_its_corner(tmp_path):
    write_run(tmp_path, full_rows())
    values = plot_datasheet.read_values(tmp_path / "spec" / "values.csv")
    assert plot_datasheet.statistic(values, "offset", "tt_025C_1v80") == 4.9
    with pytest.raises(ValueError, match="0 statistics"):
        plot_datasheet.statistic(values, "offset", "ss_m20C_1v62")
