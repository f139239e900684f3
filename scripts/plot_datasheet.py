#!/usr/bin/env python3
"""The datasheet's plots, from the figures and the wake waveforms of one whole signoff run."""

import argparse
import csv
import sys
from pathlib import Path

CORNERS = ["tt_025C_1v80", "ss_m20C_1v62", "ff_085C_1v98", "fs_m20C_1v62", "sf_085C_1v62"]
WAKE_CORNER = "tt_025C_1v80"
WAKE_SIGNALS = ["SLEEP", "HDR_OFF", "VVDD", "VGOOD", "RGOOD", "ISO", "CLK", "GCLK", "READY", "Q0"]


def read_values(path):
    """{(row, where): (value, netlist)} of a run's spec/values.csv."""
    with open(path, newline="") as handle:
        table = list(csv.reader(handle))
    if not table or table[0][:5] != ["row", "where", "value", "unit", "netlist"]:
        raise ValueError(f"{path}: not a table of row figures")
    values = {}
    for line in table[1:]:
        if len(line) < 5:
            raise ValueError(f"{path}: short line {line!r}")
        try:
            values[(line[0], line[1])] = (float(line[2]), line[4])
        except ValueError:
            raise ValueError(f"{path}: no number in {line!r}") from None
    return values


def per_corner(values, row):
    """The row's figure at each corner, in the order of CORNERS, and the netlist it came from."""
    missing = [corner for corner in CORNERS if (row, corner) not in values]
    if missing:
        raise ValueError(f"row {row} has no figure at {', '.join(missing)}")
    netlists = {values[(row, corner)][1] for corner in CORNERS}
    return [values[(row, corner)][0] for corner in CORNERS], "/".join(sorted(netlists))


def worse(first, second, lower_is_worse=True):
    """Corner by corner, the worse of two lists."""
    pick = min if lower_is_worse else max
    return [pick(a, b) for a, b in zip(first, second)]


def read_waves(path):
    """{signal: (times, values)} from the wake bench's wrdata file: a time and a value column per signal."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            words = [float(word) for word in line.split()]
        except ValueError:
            raise ValueError(f"{path}:{number}: not numbers") from None
        if len(words) != 2 * len(WAKE_SIGNALS):
            raise ValueError(f"{path}:{number}: {len(words)} columns, not {2 * len(WAKE_SIGNALS)}")
        rows.append(words)
    if len(rows) < 10:
        raise ValueError(f"{path}: too few points")
    return {name: ([row[2 * i] for row in rows], [row[2 * i + 1] for row in rows]) for i, name in enumerate(WAKE_SIGNALS)}


def plot_tcq(plt, values, out, label):
    tcq, _ = per_corner(values, "tcq")
    figure, axes = plt.subplots(figsize=(5, 2.8), dpi=100)
    axes.bar(range(len(CORNERS)), tcq, color="#4a7ab0")
    axes.axhline(6, color="#b04a4a", linestyle="--", linewidth=1, label="limit 6 ns")
    axes.axhline(4, color="#b0904a", linestyle=":", linewidth=1, label="stretch 4 ns")
    for x, value in enumerate(tcq):
        axes.text(x, value + 0.05, f"{value:.2f}", ha="center", va="bottom", fontsize=8)
    axes.set_xticks(range(len(CORNERS)), CORNERS, fontsize=7)
    axes.set_ylabel("tcq (ns)")
    axes.set_ylim(0, 6.5)
    axes.set_title(f"clock to valid Q, worst read, macro with the extracted slice ({label})", fontsize=7)
    axes.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(out / "plot_tcq.png")
    plt.close(figure)


def plot_dv(plt, values, out, label):
    row0, _ = per_corner(values, "timer_dv_sae_row0")
    row15, _ = per_corner(values, "timer_dv_sae_row15")
    transistors = worse(row0, row15)
    model, _ = per_corner(values, "model_dv_sae_min")
    weak, _ = per_corner(values, "bl_diff")
    x = range(len(CORNERS))
    figure, axes = plt.subplots(figsize=(5, 2.8), dpi=100)
    axes.plot(x, transistors, "o-", color="#4a7ab0", label="nominal cell, data lines, timer block bench (schematic)")
    axes.plot(x, model, "s--", color="#b0904a", label="nominal cell, model")
    axes.plot(x, weak, "^-", color="#4ab07a", label="4-sigma weak cell, bitlines, macro with the extracted slice")
    axes.axhline(100, color="#b04a4a", linestyle="--", linewidth=1, label="weak-cell limit 100 mV")
    axes.set_xticks(list(x), CORNERS, fontsize=7)
    axes.set_ylabel("differential at SAE (mV)")
    axes.set_ylim(0, max(max(transistors), max(model), max(weak)) * 1.25)
    axes.set_title(f"differential at sense enable, worse of rows 0 and 15 ({label})", fontsize=8)
    axes.legend(fontsize=6, loc="lower right")
    figure.tight_layout()
    figure.savefig(out / "plot_dv_sae.png")
    plt.close(figure)


def plot_wake(plt, waves, out, label):
    shown = ["SLEEP", "HDR_OFF", "VVDD", "VGOOD", "RGOOD", "ISO", "CLK", "GCLK", "READY", "Q0"]
    figure, axes = plt.subplots(len(shown), 1, figsize=(5, 5), dpi=100, sharex=True)
    for axis, name in zip(axes, shown):
        times, volts = waves[name]
        axis.plot([t * 1e9 for t in times], volts, linewidth=1, color="#4a7ab0")
        axis.set_ylabel(name, rotation=0, ha="right", va="center", fontsize=7)
        axis.set_yticks([])
        axis.set_ylim(-0.2, 2.1)
        axis.spines[["top", "right"]].set_visible(False)
    axes[-1].set_xlabel("time (ns)", fontsize=8)
    axes[-1].set_xlim(30, max(waves["SLEEP"][0]) * 1e9)
    axes[0].set_title(f"wake at {WAKE_CORNER}, first clock phase of the wake bench ({label})", fontsize=8)
    figure.tight_layout(h_pad=0.1)
    figure.savefig(out / "plot_wake.png")
    plt.close(figure)


def statistic(values, row, corner):
    """A mismatch row's figure at one corner, whose place reads like 'tt_025C_1v80, sigma of 30 samples'."""
    found = [value for (name, where), (value, _) in values.items() if name == row and where.startswith(corner + ",")]
    if len(found) != 1:
        raise ValueError(f"row {row} has {len(found)} statistics at {corner}")
    return found[0]


def table(title, header, lines):
    widths = " ".join(["20"] + [str(80 // (len(header) - 1))] * (len(header) - 1))
    text = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {widths}", ""]
    for line in [header] + lines:
        text.append(f"   * - {line[0]}")
        text += [f"     - {cell}" for cell in line[1:]]
    return text + [""]


def write_tables(values, path, label):
    """The datasheet's per-corner tables, as reStructuredText for an include."""
    setup, _ = per_corner(values, "input_setup")
    hold, _ = per_corner(values, "input_hold")
    tcq, _ = per_corner(values, "tcq")
    wake, _ = per_corner(values, "wake")
    weak, _ = per_corner(values, "bl_diff")
    row0, _ = per_corner(values, "timer_dv_sae_row0")
    row15, _ = per_corner(values, "timer_dv_sae_row15")
    model, _ = per_corner(values, "model_dv_sae_min")
    error, _ = per_corner(values, "model_agreement")
    rep_model, _ = per_corner(values, "model_rep_sigma")
    offset_model, _ = per_corner(values, "model_offset_sigma")
    noise, _ = per_corner(values, "model_noise_estimate")
    nominal = worse(row0, row15)

    text = [f".. written by scripts/plot_datasheet.py from the {label}; do not edit", ""]
    text += table("Timing (macro with the extracted slice; setup and hold from the input register's block bench, schematic)",
                  ["Corner", "Setup (ns)", "Hold (ns)", "tcq (ns)", "t_wake (ns)"],
                  [[corner, f"{setup[i]:.2f}", f"{hold[i]:.2f}", f"{tcq[i]:.2f}", f"{wake[i]:.1f}"] for i, corner in enumerate(CORNERS)])
    text += table("Differential at sense enable, worse of rows 0 and 15",
                  ["Corner", "Weak cell, bitlines (mV, extracted slice)", "Nominal cell, data lines (mV, timer bench)",
                   "Nominal cell, model (mV)", "Model error (%)"],
                  [[corner, f"{weak[i]:.0f}", f"{nominal[i]:.0f}", f"{model[i]:.0f}", f"{error[i]:.1f}"] for i, corner in enumerate(CORNERS)])
    offset = {"tt_025C_1v80": statistic(values, "offset", "tt_025C_1v80")}
    rep = {"fs_m20C_1v62": max(statistic(values, "timer_rep_sigma_row0", "fs_m20C_1v62"),
                               statistic(values, "timer_rep_sigma_row15", "fs_m20C_1v62")) * 1e3}
    text += table("Mismatch and noise: transistors from 30 fixed-seed samples where CI runs them, the model at every corner",
                  ["Corner", "Offset sigma, transistors (mV, extracted slice)", "Offset sigma, model (mV)",
                   "Replica delay sigma, transistors (ps, timer bench)", "Replica delay sigma, model (ps)",
                   "Input noise, .noise estimate (uV rms)"],
                  [[corner, f"{offset[corner]:.2f}" if corner in offset else "not run", f"{offset_model[i]:.2f}",
                    f"{rep[corner]:.1f}" if corner in rep else "not run", f"{rep_model[i]:.1f}", f"{noise[i]:.0f}"]
                   for i, corner in enumerate(CORNERS)])
    power = values[("active_power", "tt_025C_1v80")][0]
    sleep = values[("sleep_current", "ff_085C_1v98")][0]
    text += table("Supply (macro with the extracted slice)", ["Figure", "Corner", "Value"],
                  [["active power, 50 MHz, reads and writes alternating", "tt_025C_1v80", f"{power:.0f} uW"],
                   ["sleep current, controller excluded", "ff_085C_1v98", f"{sleep * 1e3:.0f} nA"]])
    Path(path).write_text("\n".join(text))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", required=True, help="a whole run's folder, such as build/signoff/vantram")
    parser.add_argument("--label", required=True, help="the run's name, printed on every plot")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    run, out = Path(args.run), Path(args.out)
    try:
        values = read_values(run / "spec" / "values.csv")
        waves = read_waves(run / "spec" / "wake" / WAKE_CORNER / "wake_waves.txt")
    except (OSError, ValueError) as error:
        sys.exit(f"plot_datasheet: {error}")
    plot_tcq(plt, values, out, args.label)
    plot_dv(plt, values, out, args.label)
    plot_wake(plt, waves, out, args.label)
    try:
        write_tables(values, out / "datasheet_figures.rst", args.label)
    except (KeyError, ValueError) as error:
        sys.exit(f"plot_datasheet: {error}")


if __name__ == "__main__":
    main()
