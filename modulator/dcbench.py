"""DC test of the whole modulator on transistors, run by signoff as a command bench.

It writes one deck around the corner's header and netlist, runs ngspice and prints error_pct,
startup_cycles, sel_change_in_ph2dac, sel_margin_ns, dac_overlap and late_decisions. At the
specification's DC points the model then runs the same input on block figures measured at the same
corner, for agreement_pct.
"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from modulator import blocks, measure, model
from modulator.simlog import check_cosim, report_cpu
from modulator.waves import read_table

PERIOD = 50e-9
CYCLES = 144
START = 16
COUNT = 128
# q is valid from the SR latch, about 27 ns, until the next decision at 75 ns
CODE_OFFSET = 45e-9
# end of phase 1, where every OTA holds its output
SETTLE_OFFSET = 24e-9
SETTLE_TOLERANCE = 0.01
# DAC timing is judged once the supplies are up and the DWA is out of reset (130 ns)
TIMING_START = 150e-9
# The comparators decide once the latch clock rises with the bench clock's fall at 25 ns, within
# their 1.5 ns and the latch buffer's delay. An output that moves outside this window is a wrong
# decision, which a mean code can hide.
DECISION_OPENS = 25e-9
DECISION_CLOSES = 27.5e-9
# the specification's DC points, half of full scale, where the model's agreement is judged
AGREEMENT_VID = measure.FULL_SCALE / 2

STATE_NODES = ["xdut.x1p", "xdut.x1n", "xdut.x2p", "xdut.x2n", "xdut.vp", "xdut.vn",
               "xdut.nbias", "xdut.pbias", "xdut.ncas", "xdut.pcas"]
DAC_NODES = [f"xdut.{name}{unit}" for name in ("dacp", "dacpb", "dacn", "dacnb") for unit in range(4)]
SELECT_NODES = [f"xdut.sel{unit}" for unit in range(4)]
CODE_NODES = ["q1", "q2", "q3", "q4"]


def deck_text(root, header, netlist, vid, seconds):
    saved = " ".join(f"v({node})" for node in CODE_NODES + SELECT_NODES + ["xdut.ph2dac"]
                     + DAC_NODES + STATE_NODES)
    return f"""* modulator DC test, vid = {vid} V
.include {header}
.include {netlist}
.include {root}/benches/whole_options.spice
.include {root}/cells/loop_filter.spice
.include {root}/cells/quantizer.spice
.include {root}/cells/dwa_bridges.spice
.include {root}/cells/modulator.spice
.model dwa_logic d_cosim simulation="ivlng" sim_args=["{root}/build/dwa_cosim.vvp"] delay=1n
.param vid={vid} amplitude=0 frequency=1e5 phase=0
.include {root}/benches/environment.spice
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set xtrtol=7
save {saved}
tran 0.1n {seconds} 0 1n
wrdata waves.txt {saved}
.endc
.end
"""


def table_codes(table, vdd):
    """Quantizer code of each cycle in a table of waveforms."""
    return measure.cycle_codes(table["time"], [table[f"v({node})"] for node in CODE_NODES],
                               PERIOD, CODE_OFFSET, vdd / 2)


def dac_timing(table, vdd):
    """Select changes inside ph2dac, least select lead, DAC switch overlaps and late decisions."""
    late = table["time"] >= TIMING_START
    time = table["time"][late]
    threshold = vdd / 2
    def after_reset(node):
        return table[f"v({node})"][late]
    ph2dac = after_reset("xdut.ph2dac")
    selects = [after_reset(node) for node in SELECT_NODES]
    changes = measure.changes_while_high(time, ph2dac, selects, threshold)
    margin = measure.least_lead(time, ph2dac, selects, threshold, PERIOD)
    # a switch conducts once its gate is a threshold voltage past the rail
    def nmos_on(gate):
        return gate > 0.4
    def pmos_on(gate):
        return gate < vdd - 0.4
    overlaps = 0
    for unit in range(4):
        overlaps += measure.overlap_count(time, after_reset(f"xdut.dacpb{unit}"),
                                          after_reset(f"xdut.dacn{unit}"), pmos_on, nmos_on)
        overlaps += measure.overlap_count(time, after_reset(f"xdut.dacnb{unit}"),
                                          after_reset(f"xdut.dacp{unit}"), pmos_on, nmos_on)
    codes = [after_reset(node) for node in CODE_NODES]
    stray = measure.changes_outside(time, codes, threshold, PERIOD, DECISION_OPENS, DECISION_CLOSES,
                                    TIMING_START)
    return {
        "sel_change_in_ph2dac": changes,
        "sel_margin_ns": margin * 1e9,
        "dac_overlap": overlaps,
        "late_decisions": stray,
    }


def figures(table, vid, vdd):
    time = table["time"]
    codes = table_codes(table, vdd)
    error = measure.dc_error_pct(codes, vid, START, COUNT)

    instants = measure.sample_instants(time, PERIOD, SETTLE_OFFSET)
    def at_instants(node):
        return np.interp(instants, time, table[f"v({node})"])
    common_modes = [(at_instants(f"xdut.{name}p") + at_instants(f"xdut.{name}n")) / 2
                    for name in ("x1", "x2")]
    common_modes.append((at_instants("xdut.vp") + at_instants("xdut.vn")) / 2)
    biases = [at_instants(f"xdut.{name}") for name in ("nbias", "pbias", "ncas", "pcas")]
    startup = measure.settled_cycle(np.column_stack(common_modes + biases), SETTLE_TOLERANCE)

    mean_volts = measure.code_volts(codes[START:START + COUNT]).mean()
    return {
        "error_pct": error,
        "mean_code_v": mean_volts,
        "startup_cycles": startup,
        **dac_timing(table, vdd),
    }


def agreement_judged(vid, seed):
    return seed < 0 and math.isclose(abs(vid), AGREEMENT_VID)


def main():
    root = Path.cwd()
    work = Path(os.environ["SIGNOFF_DIR"])
    vid = float(os.environ["SIGNOFF_VID"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]

    # The model runs on the blocks of this corner first, so that a failed run stops early. The
    # agreement is judged only at the corners and at the specification's DC points, so the mismatch
    # samples and the points between DAC levels leave it out to save a block run each.
    model_mean = None
    arguments = blocks.signoff_arguments()
    if agreement_judged(vid, arguments[5]):
        block_work = work / "blocks"
        block_work.mkdir(exist_ok=True)
        block_figures = blocks.characterise(block_work, *arguments)
        model_mean = model.mean_code_v(block_figures, vid, start=START, count=COUNT)

    deck = work / "dc.sp"
    deck.write_text(deck_text(root, header, netlist, vid, (CYCLES + 1) * PERIOD))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=work,
                            stdout=open(work / "dc.log", "w"), stderr=subprocess.STDOUT)
    if result.returncode != 0:
        sys.exit(f"ngspice failed with exit code {result.returncode}, see {work / 'dc.log'}")
    check_cosim(work / "dc.log")
    table = read_table(work / "waves.txt", ["time"])
    results = figures(table, vid, vdd)
    if model_mean is not None:
        results["model_mean_code_v"] = model_mean
        results["agreement_pct"] = abs(model_mean - results["mean_code_v"]) / measure.FULL_SCALE * 100.0
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    report_cpu("dc")


if __name__ == "__main__":
    main()
