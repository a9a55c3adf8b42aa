"""Plots of the long records in build/records, for doc/records.rst."""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import chain  # noqa: E402
from .model import detector_law  # noqa: E402
from .plots import COLORS as COLOURS, save_png  # noqa: E402
from .records import CODES, CORNERS  # noqa: E402
from .waves import MeasurementError  # noqa: E402


def load(runs, name):
    path = Path(runs) / f"{name}.json"
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    return json.loads(path.read_text())


def finish(figure, note, out):
    figure.text(0.99, 0.005, note, ha="right", va="bottom", fontsize=6, color="dimgray")
    figure.tight_layout(rect=(0, 0.025, 1, 1))
    save_png(figure, out, colors=64)


def sensitivity_figure(runs, out, note):
    table = load(runs, "sensitivity")
    figure, axes = plt.subplots(2, 2, sharex=True, sharey=True, figsize=(7.8, 5.0))
    colours = plt.cm.viridis(np.linspace(0, 0.9, len(CODES)))
    for axis, corner in zip(axes.flat, CORNERS):
        if "error" in table.get(corner, {"error": ""}):
            axis.set_title(f"{corner}: no record", fontsize=9)
            continue
        for code, colour in zip(CODES, colours):
            entry = table[corner][str(code)]
            amplitudes = np.linspace(5, 30, len(entry["ratio"]))
            axis.plot(amplitudes, entry["ratio"], marker=".", markersize=3, color=colour, linewidth=0.8, label=f"TH {code:03b}")
        axis.set_title(f"model with noise, 20 seeds, {corner}", fontsize=9)
        axis.grid(True, alpha=0.3)
    for axis in axes[1]:
        axis.set_xlabel("carrier at RFIN (mV peak)")
    for axis in axes[:, 0]:
        axis.set_ylabel("bit error ratio")
    axes[0, 1].legend(fontsize=6, ncol=2)
    finish(figure, note, out)


def false_wakes_figure(runs, out, note):
    table = load(runs, "false_wakes")
    figure, axis = plt.subplots(figsize=(7.8, 4.2))
    for corner in CORNERS:
        if "error" in table.get(corner, {"error": ""}):
            continue
        entries = [table[corner][str(code)] for code in CODES]
        colour = COLOURS[corner]
        axis.semilogy(CODES, [entry["rice_per_hour"] for entry in entries], color=colour, linewidth=1,
                      label=f"{corner}, Rice")
        counted = [(code, entry["rate_per_hour"]) for code, entry in zip(CODES, entries) if entry["rises"] > 0]
        bounds = [(code, entry["bound_per_hour"]) for code, entry in zip(CODES, entries) if entry["rises"] == 0]
        if counted:
            axis.semilogy(*zip(*counted), "o", color=colour, label=f"{corner}, counted")
        if bounds:
            axis.semilogy(*zip(*bounds), "v", color=colour, markerfacecolor="none", label=f"{corner}, none seen (bound)")
    axis.set_ylim(1e-6, 1e7)
    axis.set_xlabel("TH code")
    axis.set_ylabel("DOUT rises per hour, no carrier")
    seconds = next(table[corner]["0"]["seconds"] for corner in CORNERS if "error" not in table.get(corner, {"error": ""}))
    axis.set_title(f"False wakes on the model's noise record, {seconds:.0f} s at each corner", fontsize=9)
    axis.grid(True, which="major", alpha=0.3)
    axis.legend(fontsize=6, ncol=2)
    finish(figure, note, out)


def transfer_figure(runs, out, note):
    table = load(runs, "transfer_model")
    figure, axis = plt.subplots(figsize=(7.8, 4.6))
    grid = np.geomspace(1e-3, 1, 200)
    for corner, entry in table.items():
        colour = COLOURS[corner]
        amplitudes = np.array(entry["amplitude_v"])
        axis.loglog(amplitudes * 1e3, np.array(entry["rise_v"]) * 1e3, "o", color=colour, label=f"{corner}, transistors")
        law = detector_law(grid, entry["slope"], entry["temp_c"])
        axis.loglog(grid * 1e3, law * 1e3, color=colour, linewidth=1, label=f"{corner}, model law")
    if "tt" in table:
        axis.loglog(grid * 1e3, table["tt"]["slope"] * grid ** 2 * 1e3, color="black", linestyle=":", linewidth=1,
                    label="tt, square law")
    axis.set_xlabel("carrier at RFIN (mV peak)")
    axis.set_ylabel("vdet - vbase (mV)")
    axis.set_title("Detector transfer at 13.56 MHz: schematic with pw_bias extracted, and the model's law", fontsize=9)
    axis.grid(True, which="both", alpha=0.25)
    axis.legend(fontsize=6, ncol=2)
    finish(figure, note, out)


def settling_figure(runs, out, note):
    table = load(runs, "settling")
    figure, axis = plt.subplots(figsize=(7.8, 3.6))
    period = chain.PATTERN_BITS * chain.BIT_TIME
    for corner in CORNERS:
        if "error" in table.get(corner, {"error": ""}):
            continue
        levels = np.array(table[corner]["levels_v"]) * 1e3
        time = chain.PATTERN_START + (np.arange(len(levels)) + 0.9) * period
        axis.plot(time, levels, color=COLOURS[corner], linewidth=1, label=corner)
        axis.axhline(-table[corner]["decision_shift_v"] * 1e3, color=COLOURS[corner], linestyle=":", linewidth=1)
    axis.set_xlabel("time from power-up (s)")
    axis.set_ylabel("bb at the end of the\nthree-bit space (mV)")
    axis.set_title("Repeated 0xCA71 at 20 mV from power-up, model (dotted: the decision bench start)", fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    finish(figure, note, out)


FIGURES = {"sensitivity": sensitivity_figure, "false_wakes": false_wakes_figure,
           "detector_transfer": transfer_figure, "baseline_settling": settling_figure}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m plesiowake.record_plots")
    parser.add_argument("runs", type=Path)
    parser.add_argument("out", type=Path)
    parser.add_argument("--commit", required=True)
    args = parser.parse_args(argv)
    status = 0
    for name, draw in FIGURES.items():
        try:
            draw(args.runs, args.out / f"{name}.png", f"make records, commit {args.commit}")
        except MeasurementError as error:
            print(f"{name}.png not drawn: {error}")
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
