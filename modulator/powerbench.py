"""Power bench: the whole modulator at -1 dBFS, with the loop's coefficients read back from it."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from modulator import blocks, measure, readback
from modulator.dcbench import (CODE_NODES, CODE_OFFSET, DAC_NODES, PERIOD, SELECT_NODES, START,
                               dac_timing, table_codes)
from modulator.measure import MeasurementError
from modulator.simlog import check_cosim, report_cpu
from modulator.waves import read_table

DECK = blocks.BENCHES / "power.sp"
POWER_FIGURES = ("analog_mw", "digital_mw")


def netlist_include(header, netlist):
    """The kit and leaf cells from signoff, the levels above them, the DWA's logic and the bench."""
    root = blocks.ROOT
    paths = [header, netlist, *(root / "cells" / f"{name}.spice"
                                for name in ("loop_filter", "quantizer", "dwa_bridges", "modulator")),
             root / "benches" / "whole_options.spice"]
    lines = [f".include {path}" for path in paths]
    lines.append(f'.model dwa_logic d_cosim simulation="ivlng" '
                 f'sim_args=["{root}/build/dwa_cosim.vvp"] delay=1n')
    lines.append(f".include {root / 'benches' / 'environment.spice'}")
    return "\n".join(lines) + "\n"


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


def logged_figures(path):
    """The power figures that the deck echoes, each exactly once."""
    text = Path(path).read_text(errors="replace")
    found = {}
    for name in POWER_FIGURES:
        values = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
        if len(values) != 1:
            raise MeasurementError(f"{path}: {name} printed {len(values)} times")
        try:
            found[name] = float(values[0])
        except ValueError as error:
            raise MeasurementError(f"{path}: {name} = {values[0]}") from error
    return found


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    arguments = blocks.signoff_arguments()
    header, netlist, vdd = arguments[0], arguments[1], arguments[3]
    (work / "netlist.spice").write_text(netlist_include(header, netlist))

    # The block run that the read-back is held against goes beside the long run.
    log = open(work / "power.log", "w")
    power = subprocess.Popen(["ngspice", "-b", str(DECK)], cwd=work, stdout=log,
                             stderr=subprocess.STDOUT)
    try:
        block_figures = blocks.characterise(work / "blocks", *arguments)
    except BaseException as error:
        power.kill()
        power.wait()
        if isinstance(error, (MeasurementError, OSError)):
            sys.exit(f"power: block run: {error}")
        raise
    code = power.wait()
    log.close()
    try:
        if code != 0:
            raise MeasurementError(f"ngspice exited with {code}, see {work / 'power.log'}")
        blocks.check_log(work / "power.log")
        check_cosim(work / "power.log")
        required = ["time"] + [f"v({node})" for node in CODE_NODES + SELECT_NODES + DAC_NODES
                                                     + ["xdut.ph2dac"] + readback.NODES]
        table = read_table(work / "power_waves.txt", required)
        results = {**logged_figures(work / "power.log"), **figures(table, vdd)}
        read = readback.fit(table, vdd, START)
    except MeasurementError as error:
        sys.exit(f"power: {error}")
    results.update({f"readback_{name}": value for name, value in read.items()})
    results.update({f"readback_{name}_error_pct": value
                    for name, value in readback.deviations_pct(read, block_figures).items()})
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    report_cpu("power")


if __name__ == "__main__":
    main()
