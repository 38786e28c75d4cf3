"""Transistor SNDR record: the whole modulator on transistors beside the model, corner by corner.

Usage: python3 -m modulator.sndrrecord run|summary FOLDER CORNER...  (make transistor-sndr,
outside CI)

For each corner, FOLDER/CORNER/model holds a signoff run of the model bench at that corner: its
kit header, the cells' netlist, its .spiceinit and the block figures (blocks.json) measured at
that corner. Every corner and phase of benches/transistor_sndr.sp then runs on that same header
and netlist, all side by side and one thread each, and the model runs the same record on the
block figures. The run step writes how each run ended into FOLDER/runs.json, and the summary step
writes the figures and each run's CPU time into FOLDER/record.json.
"""

import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from modulator import blocks, measure, model
from modulator.dcbench import CODE_NODES, PERIOD, table_codes
from modulator.measure import MeasurementError
from modulator.powerbench import netlist_include
from modulator.simlog import check_cosim
from modulator.waves import read_table

DECK = blocks.BENCHES / "transistor_sndr.sp"
LEVEL_DBFS = -2.0
POINTS = 512
# 5 periods in 512 cycles, 195.3 kHz: the coherent tone nearest 200 kHz, its 2nd and 3rd
# harmonics (bins 10 and 15) inside the 625 kHz band (bins 1 to 16)
SIGNAL_BIN = 5
BAND_BINS = POINTS // (2 * model.OSR)
FREQUENCY_HZ = SIGNAL_BIN * model.CLOCK_HZ / POINTS
# the record starts after the specification's 16-cycle start
START = 16
PHASES_DEG = (0.0, 45.0, 90.0, 135.0)
# the model's spread at this record length, over phases spread evenly round the circle
SPREAD_PHASES = 64
HARMONICS = (2, 3)
STATE_NODES = ["xdut.x1p", "xdut.x1n", "xdut.x2p", "xdut.x2n", "xdut.vp", "xdut.vn"]


def amplitude_v(level_dbfs=LEVEL_DBFS):
    return model.FULL_SCALE_V * 10 ** (level_dbfs / 20)


def stimulus_text(phase_deg):
    """The sine and the run's length: the start, the record and one cycle for its last code."""
    stop = (START + POINTS + 1) * PERIOD
    return (f".param vid=0 amplitude={amplitude_v():.6g} frequency={FREQUENCY_HZ:.6g} "
            f"phase={phase_deg:.6g}\n.csparam stop_time={stop:.6g}\n")


def model_phase(phase_deg):
    """The model's phase for a transistor run's phase at t = 0.

    Integrator 1 samples cycle k's input at the end of its phase 1, (k + 1/2) T, and the model's
    u1[n] of record sample n is the sine at (n + 1/2) T, so the record's first sample, cycle
    START, is START cycles into the transistor run's sine.
    """
    return math.radians(phase_deg) + 2 * math.pi * SIGNAL_BIN * START / POINTS


def record_powers(codes):
    """Signal and band noise of a record of codes -2 to 2, with the model's window and band."""
    return model.band_powers(measure.code_volts(codes), SIGNAL_BIN, BAND_BINS)


def sndr_db(powers):
    return model.averaged_sndr_db(powers)


def spectrum_dbfs(codes):
    """Hann-windowed power of a record of codes in dBFS."""
    return model.power_dbfs(measure.code_volts(codes))


def harmonics_dbc(codes):
    """Power of each in-band harmonic against the tone, its bin and the two beside it summed."""
    power = model.window_power(measure.code_volts(codes))
    signal = power[SIGNAL_BIN - 1:SIGNAL_BIN + 2].sum()
    return {order: 10 * math.log10(power[order * SIGNAL_BIN - 1:order * SIGNAL_BIN + 2].sum() / signal)
            for order in HARMONICS}


def model_codes(figures, phase, stream):
    """The model's record for one phase, from rest with the tone on, as the transistors start."""
    u0, u1 = model.tone(LEVEL_DBFS, phase, POINTS, SIGNAL_BIN, settle=START)
    x1_noise, x2_noise = model.noise_sequences(figures, u1.size, stream, True, True)
    codes, _ = model.simulate(figures, u0, u1, x1_noise, x2_noise)
    return codes[START:] - model.UNITS // 2


def model_figures(figures):
    """The model at the transistor runs' phases, and its spread over many phases.

    The spread is given for one record, and for the powers of four records averaged as the
    transistor figure is, over sets of four phases 45 degrees apart.
    """
    matched = [record_powers(model_codes(figures, model_phase(phase), stream))
               for stream, phase in enumerate(PHASES_DEG)]
    spread = [record_powers(model_codes(figures, 2 * math.pi * index / SPREAD_PHASES,
                                        len(PHASES_DEG) + index))
              for index in range(SPREAD_PHASES)]
    single = [sndr_db([powers]) for powers in spread]
    step = SPREAD_PHASES // 8
    four_phase = [sndr_db([spread[(first + step * index) % SPREAD_PHASES] for index in range(4)])
                  for first in range(0, SPREAD_PHASES, len(PHASES_DEG))]
    return {
        "phases_sndr_db": [sndr_db([powers]) for powers in matched],
        "sndr_db": sndr_db(matched),
        "spread_db": {"least": min(single), "median": float(np.median(single)),
                      "greatest": max(single)},
        "four_phase_spread_db": four_phase,
    }


def replayed(figures, phase_deg, codes, quantizer_input):
    """The model's loop driven by a run's own quantization error, from the run's first cycle.

    The error is what the run's quantizer added, its code's level over the quantizer's gain less
    its input. Where the loop as wired is the model's loop, the replay gives back the run's DAC
    levels and SNDR, whatever the error sequence; a gap between them is a loop or circuit error
    that the model does not hold.
    """
    levels = measure.code_volts(codes)
    error = levels / model.quantizer_gain(figures) - quantizer_input
    u0, u1 = model.tone(LEVEL_DBFS, model_phase(phase_deg), POINTS, SIGNAL_BIN, settle=START)
    outputs, _ = model.linear_loop(figures, u0, u1, error)
    return {
        "replay_sndr_db": sndr_db([model.band_powers(outputs[START:], SIGNAL_BIN, BAND_BINS)]),
        "replay_rms_mv": 1e3 * float(np.sqrt(np.mean((outputs[START:] - levels[START:]) ** 2))),
        "quantization_error_rms_mv": 1e3 * float(error[START:].std()),
    }


def transistor_figures(folder, figures, phase_deg):
    """Codes of one transistor run's record, its SNDR and harmonics, and the model's replay."""
    check_cosim(folder / "record.log")
    blocks.check_log(folder / "record.log")
    table = read_table(folder / "record_waves.txt",
                       ["time"] + [f"v({node})" for node in CODE_NODES + STATE_NODES])
    codes = table_codes(table, figures["vdd"])
    if codes.size < START + POINTS:
        raise MeasurementError(f"{folder}: {codes.size} cycles, the record needs {START + POINTS}")
    codes = codes[:START + POINTS]
    # the comparators decide at 25 ns on what the adder holds at the end of phase 1
    time = table["time"]
    instants = measure.sample_instants(time, PERIOD, blocks.HOLD_OFFSET)[:START + POINTS]
    quantizer_input = (np.interp(instants, time, table["v(xdut.vp)"])
                       - np.interp(instants, time, table["v(xdut.vn)"]))
    record = codes[START:]
    return {
        "codes": record.tolist(),
        "sndr_db": sndr_db([record_powers(record)]),
        "harmonics_dbc": harmonics_dbc(record),
        "peak_quantizer_input_v": float(np.abs(quantizer_input[START:]).max()),
        **replayed(figures, phase_deg, codes, quantizer_input),
    }


def corner_inputs(folder, corner):
    """Header, netlist, .spiceinit and block figures of the corner's model run."""
    model_run = folder / corner / "model"
    run = model_run / "spec" / "model" / corner
    paths = {"header": run / "header.spice", "netlist": run / "cells.spice",
             "spiceinit": model_run / "spice" / ".spiceinit", "blocks": run / "blocks.json"}
    missing = [str(path) for path in paths.values() if not path.is_file()]
    if missing:
        raise MeasurementError(f"the model run of {corner} lacks {', '.join(missing)}")
    return paths


def start_run(folder, inputs, phase_deg):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(inputs["spiceinit"], folder / ".spiceinit")
    (folder / "netlist.spice").write_text(netlist_include(inputs["header"], inputs["netlist"]))
    (folder / "record_stimulus.spice").write_text(stimulus_text(phase_deg))
    log = open(folder / "record.log", "w")
    process = subprocess.Popen(["ngspice", "-b", str(DECK)], cwd=folder, stdout=log,
                               stderr=subprocess.STDOUT)
    log.close()
    return process


def run_all(folder, corners):
    """Every corner and phase side by side, one thread each; FOLDER/runs.json holds how each ended."""
    inputs = {corner: corner_inputs(folder, corner) for corner in corners}
    running = {}
    for corner in corners:
        for phase in PHASES_DEG:
            run = folder / corner / f"phase{phase:g}"
            running[start_run(run, inputs[corner], phase).pid] = (corner, phase, run)
    finished = []
    while running:
        pid, status, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        corner, phase, run = running.pop(pid)
        finished.append({"corner": corner, "phase_deg": phase, "folder": str(run),
                         "exit": os.waitstatus_to_exitcode(status),
                         "cpu_min": (usage.ru_utime + usage.ru_stime) / 60})
        print(f"{corner} phase {phase:g}: ngspice exited with {finished[-1]['exit']} after "
              f"{finished[-1]['cpu_min']:.1f} CPU-minutes", file=sys.stderr)
    (folder / "runs.json").write_text(json.dumps(finished, indent=1) + "\n")


def summary(folder, corners):
    """FOLDER/record.json from the finished runs and the model on the same corners' blocks."""
    inputs = {corner: corner_inputs(folder, corner) for corner in corners}
    finished = {(run["corner"], run["phase_deg"]): run
                for run in json.loads((folder / "runs.json").read_text())}
    record = {"level_dbfs": LEVEL_DBFS, "points": POINTS, "signal_bin": SIGNAL_BIN,
              "frequency_hz": FREQUENCY_HZ, "start_cycles": START,
              "blocks": {corner: str(inputs[corner]["blocks"]) for corner in corners},
              "corners": {}}
    for corner in corners:
        figures = model.read_blocks(inputs[corner]["blocks"])
        runs = []
        for phase in PHASES_DEG:
            run = finished.get((corner, phase))
            if run is None:
                raise MeasurementError(f"no run of {corner} at phase {phase:g}")
            if run["exit"] != 0:
                raise MeasurementError(f"ngspice exited with {run['exit']}, see "
                                       f"{Path(run['folder']) / 'record.log'}")
            runs.append({"phase_deg": phase, "cpu_min": run["cpu_min"],
                         **transistor_figures(Path(run["folder"]), figures, phase)})
        powers = [record_powers(np.array(run["codes"])) for run in runs]
        record["corners"][corner] = {
            "transistor": {"sndr_db": sndr_db(powers), "runs": runs},
            "model": model_figures(figures),
        }
    (folder / "record.json").write_text(json.dumps(record, indent=1) + "\n")
    return record


def main():
    steps = {"run": run_all, "summary": summary}
    if len(sys.argv) < 4 or sys.argv[1] not in steps:
        sys.exit("usage: python3 -m modulator.sndrrecord run|summary FOLDER CORNER...")
    folder, corners = Path(sys.argv[2]), sys.argv[3:]
    try:
        record = steps[sys.argv[1]](folder, corners)
    except (MeasurementError, model.BlocksError, OSError, ValueError, KeyError) as error:
        sys.exit(f"transistor-sndr: {error}")
    for corner, figures in (record or {}).get("corners", {}).items():
        spread = figures["model"]["four_phase_spread_db"]
        print(f"{corner}: transistor {figures['transistor']['sndr_db']:.2f} dB, model "
              f"{figures['model']['sndr_db']:.2f} dB at the same phases, model over "
              f"{len(spread)} sets of four phases {min(spread):.2f} to {max(spread):.2f} dB")


if __name__ == "__main__":
    main()
