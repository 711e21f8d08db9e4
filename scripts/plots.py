#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plots.py : datasheet plots from sign-off figures and model records
# ------------------------------------------------------------------------------
"""Usage: plots.py VALUES_CSV MODEL_FOLDER OUT_FOLDER

VALUES_CSV is signoff's spec/values.csv of the chain configuration and
MODEL_FOLDER the CSV records of `make model-records`.
"""

import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


class PlotError(Exception):
    pass


# ==============================================================================
# Inputs
# ==============================================================================

def read_rows(path, numeric):
    """Rows of a CSV record, comment lines skipped, NUMERIC columns as floats."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"no record {path}")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    if not rows:
        raise PlotError(f"{path}: no rows")
    for row in rows:
        for key in numeric:
            try:
                row[key] = float(row[key])
            except (KeyError, TypeError, ValueError):
                raise PlotError(f"{path}: garbled {key} in {row}") from None
    return rows


def signoff_figure(rows, name, corner):
    """One row's figure at one corner of signoff's values.csv."""
    found = [row["value"] for row in rows if row["row"] == name and row["where"] == corner]
    if len(found) != 1:
        raise PlotError(f"values.csv holds {len(found)} figures of {name} at {corner}")
    return found[0]


# ==============================================================================
# Plots
# ==============================================================================

def transfer(model, points, path):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2))
    for axis, name in zip(axes, ("low", "high")):
        for corner in CORNERS:
            curve = [r for r in model if r["corner"] == corner and r["range"] == name]
            axis.plot([r["amplitude_mvpp"] for r in curve], [r["det_rep_mv"] for r in curve],
                      color=COLOURS[corner], label=f"{corner} model")
            marks = [r for r in points if r["corner"] == corner and r["range"] == name]
            axis.plot([r["amplitude_mvpp"] for r in marks], [r["transistor_mv"] for r in marks], "o",
                      color=COLOURS[corner], markersize=4, label=f"{corner} transistors")
        axis.set_title(f"{name} range, 20 MHz")
        axis.set_xlabel("Ripple (mVpp)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("DET - REP (mV)")
    axes[0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def flatness(model, values, path):
    figure, axis = plt.subplots(figsize=(6, 3.4))
    for corner in CORNERS:
        for name, style in (("low", "-"), ("high", "--")):
            curve = [r for r in model if r["corner"] == corner and r["range"] == name]
            axis.semilogx([r["frequency_mhz"] for r in curve], [r["relative_db"] for r in curve], style,
                          color=COLOURS[corner], label=f"{corner} {name}, model")
        axis.plot([50], [signoff_figure(values, "flatness_low", corner)], "o", color=COLOURS[corner], markersize=5)
        axis.plot([50], [signoff_figure(values, "flatness_high", corner)], "s", color=COLOURS[corner], markersize=5)
        axis.plot([100], [signoff_figure(values, "bandwidth_100", corner)], "o", color=COLOURS[corner], markersize=5)
    axis.axhline(-3, color="grey", linewidth=0.8)
    axis.set_xlabel("Ripple frequency (MHz)")
    axis.set_ylabel("Output against 5 MHz (dB)")
    axis.set_title("Flatness, 30 mVpp low (o), 150 mVpp high (s), transistors as marks", fontsize=9)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def trip_spread(bins, path):
    figure, axis = plt.subplots(figsize=(5, 3.2))
    centres = [(r["bin_low_mvpp"] + r["bin_high_mvpp"]) / 2 for r in bins]
    widths = [r["bin_high_mvpp"] - r["bin_low_mvpp"] for r in bins]
    axis.bar(centres, [r["draws"] for r in bins], width=widths, color="tab:blue", edgecolor="white")
    for limit in (-2, 2):
        axis.axvline(limit, color="tab:red", linewidth=1)
    axis.set_xlabel("Trimmed trip error (mVpp)")
    axis.set_ylabel("Draws")
    axis.set_title("Trimmed trip over mismatch, tt, model", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def waveform(rows, path):
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        for name, marker in (("low", "o"), ("high", "s")):
            picked = [r for r in rows if r["corner"] == corner and r["range"] == name]
            axis.plot([r["amplitude_mvpp"] for r in picked], [r["triangle_over_sine"] for r in picked],
                      marker + "-", color=COLOURS[corner], label=f"{corner} {name}")
    axis.set_xscale("log")
    axis.set_xlabel("Ripple (mVpp)")
    axis.set_ylabel("Triangle over sine")
    axis.set_title("Triangular against sine ripple, 20 MHz, model", fontsize=9)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7, ncol=2, loc="lower right")
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def main(argv):
    if len(argv) != 4:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    values_path, model_folder, out = argv[1], pathlib.Path(argv[2]), pathlib.Path(argv[3])
    try:
        values = read_rows(values_path, ["value"])
        model = read_rows(model_folder / "transfer.csv", ["amplitude_mvpp", "det_rep_mv"])
        points = read_rows(model_folder / "points.csv", ["amplitude_mvpp", "model_mv", "transistor_mv"])
        flat = read_rows(model_folder / "flatness.csv", ["amplitude_mvpp", "frequency_mhz", "det_rep_mv", "relative_db"])
        bins = read_rows(model_folder / "trip_spread.csv", ["bin_low_mvpp", "bin_high_mvpp", "draws"])
        shapes = read_rows(model_folder / "waveform.csv", ["amplitude_mvpp", "sine_mv", "triangle_mv", "triangle_over_sine"])
        out.mkdir(parents=True, exist_ok=True)
        transfer(model, points, out / "transfer.png")
        flatness(flat, values, out / "flatness.png")
        trip_spread(bins, out / "trip_spread.png")
        waveform(shapes, out / "waveform.png")
    except PlotError as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
