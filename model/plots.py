"""Datasheet plots from the run folders of one signoff run: the model's curves and the drawn core's square law."""

import pathlib
import sys

import matplotlib
import matplotlib.pyplot as plt
import numpy as np

from benches import patterns
from benches.bits import strobe_samples
from benches.law_fit import burst_signals, square_law_deviation
from benches.waves import BenchError, read_table, run

CORNERS = {"tt": 1.2, "slow_cold": 1.08, "slow_hot": 1.08, "fast_cold": 1.32, "fast_hot": 1.32}
IMAGES = pathlib.Path(__file__).resolve().parent.parent / "doc" / "img"


def corner_folders(run_folder, config, bench):
    folders = {corner: run_folder / config / "spec" / bench / corner for corner in CORNERS}
    found = {corner: folder for corner, folder in folders.items() if folder.is_dir()}
    if not found:
        raise BenchError(f"no {bench} run folder under {run_folder / config}")
    return found


def model_curves(run_folder, label):
    figure_ber, axes_ber = plt.subplots(figsize=(6, 4))
    figure_range, axes_range = plt.subplots(figsize=(6, 4))
    for corner, folder in corner_folders(run_folder, "buglerx", "model").items():
        table = np.loadtxt(folder / "model_curves.csv", delimiter=",", skiprows=1, ndmin=2)
        amplitude, reading, linear, centred, worst = table.T
        line, = axes_ber.loglog(amplitude, centred, label=f"{corner}, centred trim")
        axes_ber.loglog(amplitude, worst, linestyle="--", color=line.get_color(), label=f"{corner}, 1.5 mV trim error")
        axes_range.loglog(amplitude, 1e3 * reading, color=line.get_color(), label=corner)
        reference = folder / "model_reference.csv"
        if reference.is_file():
            points = np.loadtxt(reference, delimiter=",", skiprows=1, ndmin=2)
            axes_range.loglog(points[:, 0], 1e3 * points[:, 2], "o", color=line.get_color(),
                              label=f"{corner}, transistors (schematic)")
    axes_ber.axhline(1e-3, color="grey", linewidth=0.8)
    axes_ber.set_ylim(1e-5, 1)
    axes_ber.set_xlabel("pulse amplitude, mV peak EMF")
    axes_ber.set_ylabel("bit error rate")
    axes_ber.set_title(f"Model, noise from .noise estimates\n{label}", fontsize=9)
    axes_ber.legend(fontsize=6)
    axes_range.axhline(250, color="grey", linewidth=0.8)
    axes_range.set_xlabel("pulse amplitude, mV peak EMF")
    axes_range.set_ylabel("comparator input, mV")
    axes_range.set_title(f"Model, integrated output against amplitude\n{label}", fontsize=9)
    axes_range.legend(fontsize=6)
    for figure, name in ((figure_ber, "bit_error_rate.png"), (figure_range, "dynamic_range.png")):
        figure.tight_layout()
        figure.savefig(IMAGES / name, dpi=100)


def core_law(run_folder, label):
    figure, axes = plt.subplots(figsize=(6, 4))
    amplitudes = np.array([amplitude for _, amplitude in patterns.law_schedule()])
    for corner, folder in corner_folders(run_folder, "core", "core_law").items():
        outputs, _ = strobe_samples(read_table(folder / "core.txt"), CORNERS[corner], patterns.law_bits())
        signals, _ = burst_signals(outputs, patterns.law_schedule())
        deviation, gain = square_law_deviation(amplitudes, signals)
        line, = axes.loglog(amplitudes, 1e3 * signals, "o", label=f"{corner}, {deviation:.2f} dB")
        axes.loglog(amplitudes, 1e3 * gain * amplitudes**2, color=line.get_color(), linewidth=0.8)
    axes.set_xlabel("burst amplitude of the drive, mV peak differential (not calibrated at the squarer's pins)")
    axes.set_ylabel("integrated output, mV")
    axes.set_title(f"Extracted core, output and best K A^2 fit\n{label}", fontsize=9)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(IMAGES / "core_square_law.png", dpi=100)


def main(argv):
    if len(argv) != 3:
        raise BenchError("usage: python3 -m model.plots RUN_FOLDER LABEL (RUN_FOLDER holds buglerx/ and core/)")
    matplotlib.use("Agg")
    run_folder = pathlib.Path(argv[1])
    model_curves(run_folder, argv[2])
    core_law(run_folder, argv[2])
    return 0


if __name__ == "__main__":
    run(lambda: main(sys.argv), "plots")
