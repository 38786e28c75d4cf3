"""Writes doc/transistor_sndr_table.rst and doc/plots/transistor_sndr_spectrum.png.

Usage: python3 doc/transistor_sndr_table.py RECORD_FOLDER, where RECORD_FOLDER holds record.json
from modulator.sndrrecord, the corners' model runs and the file commit (make transistor-sndr).
"""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from modulator import model, sndrrecord

PLOTS = Path("doc/plots")
SPECTRUM_CORNER = "tt"


def extracted_cells(folder, corner):
    """Cells that the corner's runs took from their extracted layouts."""
    cells = folder / corner / "model" / "cells"
    return sorted(path.name for path in cells.iterdir() if path.is_dir()) if cells.is_dir() else []


def largest_harmonic(harmonics):
    order = max(harmonics, key=lambda key: harmonics[key])
    return f"{harmonics[order]:.1f} (order {order})"


def corner_table(corner, figures):
    transistor, modelled = figures["transistor"], figures["model"]
    lines = [f"{corner}", "-" * len(corner), "", ".. list-table::", "   :header-rows: 1", "",
             "   * - Phase at t = 0 (degrees)", "     - Transistor SNDR (dB)",
             "     - Model SNDR, same phase (dB)",
             "     - Model loop on the run's quantization error (dB)",
             "     - Its gap to the run's DAC levels (mV rms)",
             "     - Largest in-band harmonic (dBc)", "     - Peak quantizer input (V)",
             "     - CPU-minutes"]
    for run, model_db in zip(transistor["runs"], modelled["phases_sndr_db"]):
        lines += [f"   * - {run['phase_deg']:g}", f"     - {run['sndr_db']:.2f}",
                  f"     - {model_db:.2f}", f"     - {run['replay_sndr_db']:.2f}",
                  f"     - {run['replay_rms_mv']:.1f}",
                  f"     - {largest_harmonic(run['harmonics_dbc'])}",
                  f"     - {run['peak_quantizer_input_v']:.3f}", f"     - {run['cpu_min']:.0f}"]
    spread, four = modelled["spread_db"], modelled["four_phase_spread_db"]
    lines += ["   * - four phases, powers averaged", f"     - {transistor['sndr_db']:.2f}",
              f"     - {modelled['sndr_db']:.2f}", "     -", "     -", "     -", "     -", "     -",
              "",
              f"The model over {sndrrecord.SPREAD_PHASES} phases spread evenly, one record each "
              f"of the same length: least {spread['least']:.2f} dB, median {spread['median']:.2f} "
              f"dB, greatest {spread['greatest']:.2f} dB. The same records taken four at a time, "
              f"45 degrees apart, with their powers averaged as above ({len(four)} sets): "
              f"{min(four):.2f} to {max(four):.2f} dB.", ""]
    return lines


def draw_spectrum(record):
    figures = record["corners"][SPECTRUM_CORNER]
    run = figures["transistor"]["runs"][0]
    blocks_figures = model.read_blocks(Path(record["blocks"][SPECTRUM_CORNER]))
    modelled = sndrrecord.model_codes(blocks_figures, sndrrecord.model_phase(run["phase_deg"]), 0)
    frequency = np.arange(sndrrecord.POINTS // 2 + 1) * model.CLOCK_HZ / sndrrecord.POINTS
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    axes.semilogx(frequency[1:], sndrrecord.spectrum_dbfs(run["codes"])[1:], lw=1,
                  label=f"transistors, {run['sndr_db']:.1f} dB")
    axes.semilogx(frequency[1:], sndrrecord.spectrum_dbfs(modelled)[1:], lw=1, alpha=0.7,
                  label=f"model, {figures['model']['phases_sndr_db'][0]:.1f} dB")
    axes.axvline(model.CLOCK_HZ / (2 * model.OSR), color="grey", ls="--", lw=1)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Power (dBFS, Hann)")
    axes.set_title(f"{sndrrecord.POINTS} codes at {SPECTRUM_CORNER}, "
                   f"{record['level_dbfs']:g} dBFS, phase {run['phase_deg']:g} degrees")
    axes.grid(True, which="both", lw=0.3)
    axes.legend(loc="lower right")
    figure.tight_layout()
    figure.savefig(PLOTS / "transistor_sndr_spectrum.png", dpi=100)


def main():
    folder = Path(sys.argv[1])
    record = json.loads((folder / "record.json").read_text())
    commit = (folder / "commit").read_text().strip()
    corners = list(record["corners"])
    cells = {corner: extracted_cells(folder, corner) for corner in corners}
    lines = [
        "Transistor SNDR record: figures",
        "===============================",
        "",
        "This file is written by ``doc/transistor_sndr_table.py`` from ``make transistor-sndr``. "
        "Do not edit it.",
        "",
        f"Commit {commit}, in ``{folder}``. The whole modulator on transistors, "
        f"{record['level_dbfs']:g} dBFS at {record['frequency_hz'] / 1e3:.1f} kHz (bin "
        f"{record['signal_bin']}), {record['points']} codes after the {record['start_cycles']}-cycle "
        "start, SNDR with the model's Hann window and its band to 625 kHz. "
        + " ".join(f"At {corner}, {' and '.join(cells[corner]) or 'no cell'} from the extracted "
                   "layout and the other blocks on the schematic." for corner in corners)
        + " The model runs on the block figures measured at the same corner by the model bench.",
        "",
    ]
    for corner in corners:
        lines += corner_table(corner, record["corners"][corner])
    lines += [".. image:: plots/transistor_sndr_spectrum.png", ""]
    print("\n".join(lines))
    draw_spectrum(record)


if __name__ == "__main__":
    main()
