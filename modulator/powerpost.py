"""Codes and DAC element use of the power run, printed after its deck."""

import os
from pathlib import Path

import numpy as np

from modulator import measure
from modulator.dcbench import CODE_NODES, CODE_OFFSET, PERIOD, SELECT_NODES, START
from modulator.waves import read_table


def figures(table, vdd):
    time = table["time"]
    threshold = vdd / 2
    codes = measure.cycle_codes(time, [table[f"v({node})"] for node in CODE_NODES],
                                PERIOD, CODE_OFFSET, threshold)
    # selects are read while ph2dac is high
    instants = measure.sample_instants(time, PERIOD, CODE_OFFSET)
    selects = np.column_stack([np.interp(instants, time, table[f"v({node})"]) > threshold
                               for node in SELECT_NODES])
    return {
        "codes_seen": measure.codes_seen(codes[START:]),
        "element_spread": measure.element_spread(selects[START:]),
    }


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    required = ["time"] + [f"v({node})" for node in CODE_NODES + SELECT_NODES]
    table = read_table(work / "power_waves.txt", required)
    for name, value in figures(table, float(os.environ["SIGNOFF_VDD"])).items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
