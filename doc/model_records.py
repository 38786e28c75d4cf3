"""Writes doc/model_records.rst and its two plots from the block figures of model runs.

Usage: python3 doc/model_records.py RECORD_FOLDER, where RECORD_FOLDER holds one signoff run of
the model bench a corner (tt/ and ss_hot/) and the file commit.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from modulator import model

CORNERS = ("tt", "ss_hot")
LEVELS_DBFS = list(range(-60, -4, 4)) + [-4, -3, -2, -1, 0]
SPECTRUM_POINTS = 2 ** 18
SPECTRUM_CORNER = "ss_hot"
PLOTS = Path("doc/plots")


def corner_blocks(folder, corner):
    found = sorted((folder / corner).rglob("blocks.json"))
    if len(found) != 1:
        sys.exit(f"expected one blocks.json under {folder / corner}, found {len(found)}")
    return model.read_blocks(found[0])


def level_table(sweeps):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Input (dBFS)"]
    lines += [f"     - SNDR at {corner} (dB)" for corner in CORNERS]
    for index, level in enumerate(LEVELS_DBFS):
        lines.append(f"   * - {level}")
        lines += [f"     - {sweeps[corner][index]:.1f}" for corner in CORNERS]
    return lines


def draw_levels(sweeps):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        axes.plot(LEVELS_DBFS, sweeps[corner], marker="o", markersize=3, label=corner)
    axes.axhline(56, color="0.5", linestyle=":", label="56 dB")
    axes.set_xlabel("input (dBFS, 0.8 V peak differential)")
    axes.set_ylabel("SNDR over 625 kHz (dB)")
    axes.grid(True, color="0.9")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(PLOTS / "model_sndr_level.png", dpi=100)


def draw_spectrum(result):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    axes.semilogx(result["frequency_hz"][1:], result["power_dbfs"][1:], linewidth=0.5)
    axes.axvline(625e3, color="0.5", linestyle=":")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power (dBFS, Hann window)")
    axes.set_ylim(-160, 5)
    axes.grid(True, color="0.9")
    figure.tight_layout()
    figure.savefig(PLOTS / "model_spectrum_ss_hot.png", dpi=100)


def main():
    folder = Path(sys.argv[1])
    commit = (folder / "commit").read_text().strip()
    blocks = {corner: corner_blocks(folder, corner) for corner in CORNERS}
    sweeps = {corner: model.sndr_against_level(blocks[corner], LEVELS_DBFS) for corner in CORNERS}
    result = model.spectrum(blocks[SPECTRUM_CORNER], SPECTRUM_POINTS, model.SNDR_LEVEL_DBFS)
    draw_levels(sweeps)
    draw_spectrum(result)

    tone_hz = result["signal_bin"] * model.CLOCK_HZ / SPECTRUM_POINTS
    lines = [
        "Model records",
        "=============",
        "",
        "This file is written by ``doc/model_records.py`` from ``make model-records``. Do not edit it.",
        "",
        "These records come from the Python model, run on the block figures that the model bench",
        f"measured on the transistors at tt and ss_hot (commit {commit}), with",
        "integrator 1 and OTA1 from their extraction and the other blocks on the schematic. They are",
        "too long for CI. Each SNDR is taken over 625 kHz from the noise averaged over four phases of",
        "a coherent tone in bin 163 of 16384 points (198.97 kHz), with a Hann window.",
        "",
        "SNDR against input level",
        "------------------------",
        "",
        *level_table(sweeps),
        "",
        ".. image:: plots/model_sndr_level.png",
        "",
        "Long spectrum",
        "-------------",
        "",
        f"One phase of {SPECTRUM_POINTS} points at {model.SNDR_LEVEL_DBFS:g} dBFS and {SPECTRUM_CORNER},",
        f"tone in bin {result['signal_bin']} ({tone_hz / 1e3:.2f} kHz), gives {result['sndr_db']:.1f} dB",
        "over 625 kHz.",
        "",
        ".. image:: plots/model_spectrum_ss_hot.png",
        "",
    ]
    print("\n".join(lines))


if __name__ == "__main__":
    main()
