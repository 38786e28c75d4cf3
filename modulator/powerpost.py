"""Codes, DAC element use and DAC timing of the power run, printed after its deck."""

import os
from pathlib import Path

import numpy as np

from modulator import measure
from modulator.dcbench import (CODE_NODES, CODE_OFFSET, DAC_NODES, PERIOD, SELECT_NODES, START,
                               dac_timing, table_codes)
from modulator.simlog import check_cosim
from modulator.waves import read_table


def codes_and_selects(table, vdd):
    """Each cycle's code and DWA selects; the selects are read while ph2dac is high."""
    time = table["time"]
    instants = measure.sample_instants(time, PERIOD, CODE_OFFSET)
    selects = np.column_stack([np.interp(instants, time, table[f"v({node})"]) > vdd / 2
                               for node in SELECT_NODES])
    return table_codes(table, vdd), selects


def figures(table, vdd):
    codes, selects = codes_and_selects(table, vdd)
    return {
        "codes_seen": measure.codes_seen(codes[START:]),
        "element_spread": measure.element_spread(selects[START:]),
        **dac_timing(table, vdd),
    }


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    check_cosim(work / "run.log")
    required = ["time"] + [f"v({node})" for node in CODE_NODES + SELECT_NODES + DAC_NODES
                                                 + ["xdut.ph2dac"]]
    table = read_table(work / "power_waves.txt", required)
    for name, value in figures(table, float(os.environ["SIGNOFF_VDD"])).items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
