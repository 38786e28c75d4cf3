"""Draws doc/plots/power_run.png from the waveforms of a power run.

Usage: python3 doc/plots/power_run.py RUN_FOLDER, where RUN_FOLDER holds power_waves.txt.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from modulator import measure
from modulator.dcbench import PERIOD
from modulator.powerbench import codes_and_selects
from modulator.waves import read_table

SUPPLY = 1.8
AMPLITUDE = 0.713
FREQUENCY = 312.5e3


def main():
    folder = Path(sys.argv[1])
    table = read_table(folder / "power_waves.txt", ["time"])
    time = table["time"]
    codes, selects = codes_and_selects(table, SUPPLY)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True)
    cycles = np.arange(codes.size)
    dense = np.linspace(0, time[-1], 2000)
    top.plot(dense / PERIOD, AMPLITUDE * np.sin(2 * np.pi * FREQUENCY * dense), color="0.6", label="input (V)")
    top.step(cycles, measure.code_volts(codes), where="post", label="DAC level of the code (V)")
    top.axvline(16, color="0.3", linestyle=":")
    top.set_ylabel("differential (V)")
    top.legend(loc="lower left", fontsize=8)
    bottom.imshow(selects.T, aspect="auto", interpolation="nearest", cmap="Greys",
                  extent=(-0.5, codes.size - 0.5, 3.5, -0.5))
    bottom.set_yticks(range(4))
    bottom.set_ylabel("DAC unit")
    bottom.set_xlabel("clock cycle (50 ns)")
    figure.suptitle("Whole modulator on transistors, tt, -1 dBFS sine: codes and DWA selects", fontsize=10)
    figure.tight_layout()
    figure.savefig(Path(__file__).with_suffix(".png"), dpi=90)


if __name__ == "__main__":
    main()
