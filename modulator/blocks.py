"""Block figures for the Python model, simulated at the corner and mismatch sample that signoff supplies."""

import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np
import scipy.linalg

from modulator import coefficients, simlog
from modulator.measure import MeasurementError
from modulator.waves import read_table

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"

PERIOD = 50e-9
VCM = 0.8
EDGE = 0.2e-9
SOURCE_OHMS = 50
THRESHOLDS = (-0.3, -0.1, 0.1, 0.3)

# loop-filter run
# cycles before the fit, in which the common modes settle from the operating point
WARMUP_CYCLES = 2
FIT_CYCLES = 14
# end of phase 1: x1 and x2 are held and the adder has settled for the comparators
HOLD_OFFSET = 24.5e-9
# The input steps once a cycle in the middle of phase 1, where the adder's input branch rests on vcm,
# so integrator 1 samples it at the end of phase 1 and the adder through phase 2, as in the loop.
# A step inside phase 2 leaves a kick that the adder's reset does not clear at ss_cold.
INPUT_EDGE = 12e-9
# end of phase 2, where the adder's outputs should be shorted together
RESET_OFFSET = 49.5e-9
# A reset residue that varies less than this is solver noise, and fitting it would only add a free
# coefficient. Its constant part is the adder offset's column, so only the variation is compared.
RESIDUE_FLOOR = 0.5e-3
# the selects change where the DWA's do, after the latch and before ph2dac
SELECT_EDGE = 27.5e-9
# The bench takes a little of x1 and x2 off the input, as a leak, so that integrator offsets do not
# walk the open-loop states out of range. The applied input, correction included, is what is fitted.
# With these gains the nominal loop's poles lie at a radius of 0.78.
CORRECTION_X1 = 0.5
CORRECTION_X2 = 0.1
# The designed states stay inside 0.4 V differential, which leaves room for offsets in the
# 0.7 V swing, and the input within 0.6 V.
STIMULUS_STATE_LIMIT = 0.4
STIMULUS_CANDIDATES = 64
# the local search starts from the best 16 candidates, 1000 steps each, before its last 3000
STIMULUS_STARTS = 16
STIMULUS_START_STEPS = 1000
STIMULUS_SEARCH_STEPS = 3000
STIMULUS_SEARCH_SEED = 7

# nominal loop of the architecture, used only to design the stimulus
STIMULUS_LOOP = {"dac": 0.2, "resonator": 0.013}
# Each coefficient's standard error is held against its bound: 1% of each gain and 10% of g, in
# the order of integrator 1's columns (pole, input, four units, g).
DESIGN_SCALES = np.array([0.01, 0.01] + [0.01 * STIMULUS_LOOP["dac"]] * 4
                         + [0.1 * STIMULUS_LOOP["resonator"]])

# comparator search
LEAD_CYCLES = 5
TRIP_STEP = 2e-3
TRIP_STEPS = 33
# q is valid from the SR latch, about 27 ns, until the next decision at 75 ns
DECISION_OFFSET = 45e-9

LOOP_NODES = ["x1p", "x1n", "x2p", "x2n", "vp", "vn", "correction"]
CODE_NODES = [f"q{index + 1}" for index in range(4)]
ERROR_MARKERS = re.compile(r"(^|\W)(error|fatal|aborted|singular matrix|timestep too small)(\W|$)",
                           re.IGNORECASE)


def pwl(levels, edges, edge=EDGE):
    """PWL text for a level held from each edge on, starting at levels[0] at t = 0."""
    points = [(0.0, levels[0])]
    for time, level in zip(edges, levels[1:]):
        points.append((time, points[-1][1]))
        points.append((time + edge, level))
    return "pwl(" + " ".join(f"{time:.6g} {level:.6g}" for time, level in points) + ")"


# stimulus

def designed_states(u1, selects):
    """x1, x2 and the applied input of the nominal loop, the bench's input correction included."""
    loop = STIMULUS_LOOP
    x1 = x2 = 0.0
    states, applied = np.zeros((len(u1), 2)), np.zeros(len(u1))
    for n, (level, units) in enumerate(zip(u1, selects)):
        states[n] = x1, x2
        applied[n] = level - CORRECTION_X1 * x1 - CORRECTION_X2 * x2
        x1, x2 = x1 + applied[n] - loop["dac"] * units.sum() - loop["resonator"] * x2, x2 + x1
    return states, applied


def design_cost(u1, selects, warmup):
    """Largest standard error of integrator 1's coefficients, per volt of residual, over its bound.

    Infinite for a stimulus that leaves the state limit or does not excite every coefficient.
    """
    states, applied = designed_states(u1, selects)
    fitted = slice(warmup, len(u1))
    if np.abs(states[fitted]).max() > STIMULUS_STATE_LIMIT:
        return np.inf
    matrix = int1_columns(states[fitted, 0], states[fitted, 1], applied[fitted], selects[fitted])
    information = matrix.T @ matrix
    if np.linalg.matrix_rank(information) < information.shape[0]:
        return np.inf
    spread = np.sqrt(np.diag(np.linalg.inv(information)))[:DESIGN_SCALES.size]
    return float((spread / DESIGN_SCALES).max())


def steered_selects(u1, rng):
    """Units for each cycle, with the code that keeps the nominal loop's next states smallest.

    Which units carry the code is drawn at random, so that every unit is seen on its own.
    """
    loop = STIMULUS_LOOP
    x1 = x2 = 0.0
    selects = np.empty((len(u1), 4))
    for n, level in enumerate(u1):
        applied = level - CORRECTION_X1 * x1 - CORRECTION_X2 * x2
        def cost(code):
            next_x1 = x1 + applied - loop["dac"] * (2 * code - 4) - loop["resonator"] * x2
            return next_x1 ** 2 + (x2 + x1 + next_x1) ** 2
        code = min(range(5), key=cost)
        units = -np.ones(4)
        units[rng.permutation(4)[:code]] = 1.0
        selects[n] = units
        x1, x2 = x1 + applied - loop["dac"] * units.sum() - loop["resonator"] * x2, x2 + x1
    return selects


def improved(u1, selects, cost, rng, steps, warmup, cycles):
    """A local search that moves one input level or turns one unit over at a time.

    Every change that lowers the design cost is kept.
    """
    for _ in range(steps):
        trial_u1, trial_selects = u1.copy(), selects.copy()
        cycle = rng.integers(warmup - 1, warmup + cycles)
        if rng.random() < 0.5:
            trial_u1[cycle] = np.clip(trial_u1[cycle] + rng.normal(0, 0.08), -0.6, 0.6)
        else:
            trial_selects[cycle, rng.integers(4)] *= -1
        trial = design_cost(trial_u1, trial_selects, warmup)
        if trial < cost:
            cost, u1, selects = trial, trial_u1, trial_selects
    return cost, u1, selects


def stimulus(warmup=WARMUP_CYCLES, cycles=FIT_CYCLES):
    """Input and selects for the charge-transfer run, designed for the coefficients' errors.

    Random inputs with steered codes give the starting points. A short local search from each
    of the best of them finds the deepest valley, and a longer one then descends it. Every seed
    is fixed, so every corner and sample gets the same stimulus.
    """
    starts = []
    for candidate in range(STIMULUS_CANDIDATES):
        rng = np.random.default_rng(1000 + candidate)
        u1 = np.concatenate([np.zeros(warmup), rng.uniform(-0.3, 0.3, cycles)])
        selects = steered_selects(u1, rng)
        starts.append((design_cost(u1, selects, warmup), candidate, u1, selects))
    starts = sorted(start for start in starts if np.isfinite(start[0]))
    if not starts:
        raise MeasurementError("no stimulus candidate keeps the ideal loop inside its swing")
    rng = np.random.default_rng(STIMULUS_SEARCH_SEED)
    searched = [improved(u1, selects, cost, rng, STIMULUS_START_STEPS, warmup, cycles)
                for cost, _, u1, selects in starts[:STIMULUS_STARTS]]
    cost, u1, selects = min(searched, key=lambda result: result[0])
    cost, u1, selects = improved(u1, selects, cost, rng, STIMULUS_SEARCH_STEPS, warmup, cycles)
    # the adder samples in phase 2 the level that integrator 1 sampled half a cycle before
    u0 = np.concatenate([[0.0], u1[:-1]])
    return {"u1": u1, "u0": u0, "selects": selects}


# stimulus files of the bench decks

def netlist_include(header, netlist):
    """The kit and cells that signoff supplies, then the loop filter and quantizer above them."""
    paths = (header, netlist, ROOT / "cells" / "loop_filter.spice", ROOT / "cells" / "quantizer.spice")
    return "".join(f".include {path}\n" for path in paths)


def loop_stimulus(vdd, drive, netlist_text):
    """Input, selects, input correction and operating-point bleeds of benches/model_loop.sp."""
    cycles = len(drive["u1"])
    edges = [cycle * PERIOD + INPUT_EDGE for cycle in range(cycles)]
    levels = [0.0] + list(drive["u1"])
    inputs = {
        "vinp": pwl([VCM + level / 2 for level in levels], edges),
        "vinn": pwl([VCM - level / 2 for level in levels], edges),
    }
    select_edges = [cycle * PERIOD + SELECT_EDGE for cycle in range(cycles)]
    lines = ["* input, with the correction added on each side"]
    for (name, text), sign in zip(inputs.items(), ("", "-")):
        lines += [f"v{name} {name}_raw 0 {text}",
                  f"b{name} {name}_source {name}_raw v={sign}v(correction)/2",
                  f"r{name} {name}_source {name} {SOURCE_OHMS}"]
    # Off in the operating point, where the feedback let ff_cold settle with its common modes near
    # the rail.
    lines += ["", f"bcorrection correction 0 v=time > 0 ? -{CORRECTION_X1}*(v(x1p)-v(x1n))"
              f"-{CORRECTION_X2}*(v(x2p)-v(x2n)) : 0", "", "* DAC selects"]
    for unit in range(4):
        high = [drive["selects"][0][unit] > 0] + [value > 0 for value in drive["selects"][:, unit]]
        text = pwl([vdd if level else 0.0 for level in high], select_edges)
        lines += [f"vsel{unit} sel{unit}_source 0 {text}",
                  f"rsel{unit} sel{unit}_source sel{unit} {SOURCE_OHMS}"]
    lines += ["", "* operating point only", *operating_point_servos(netlist_text),
              "", f".csparam stop_time={cycles * PERIOD:.6g}"]
    return "\n".join(lines) + "\n"


def cmfb_reference(subckts, stage):
    """Name of the CMFB's reference net inside a stage, drawn (flattened) or schematic."""
    body = subckts.get(stage)
    if not body:
        raise MeasurementError(f"the netlist has no subcircuit {stage}")
    nets = {field.lower() for fields in body for field in fields}
    if "xcmfb_ncmref" in nets:
        return "xcmfb_ncmref"
    if any(fields[0].lower() == "xcmfb" for fields in body):
        return "xcmfb.ncmref"
    raise MeasurementError(f"{stage} has no CMFB reference net")


def operating_point_servos(netlist_text):
    """1 Gohm bleeds that hold each stage at its own equilibrium in the operating point.

    The integrators have no DC path at their summing nodes and the SC CMFB none at its control
    node. The SC CMFB settles where the output common mode lies as far above vcm as its control
    net lies above its reference, so the bleed sets that, and the banks start with their final
    charge. Each summing node follows its own output's difference, which closes the differential
    loop at DC; without it a mismatch sample can start with an integrator at its rail. The bleeds'
    time constants are hundreds of microseconds, far beyond the run.
    """
    subckts = coefficients.read_subckts(netlist_text)
    lines = []
    for label, stage, (p, n) in (("int1", "integrator1", ("x1p", "x1n")),
                                 ("int2", "integrator2", ("x2p", "x2n")),
                                 ("adder", "adder", ("vp", "vn"))):
        instance = f"xloop.x{label}"
        reference = f"{instance}.{cmfb_reference(subckts, stage)}"
        lines.append(f"b{label}cm {label}_cmset 0 v=v({reference})+(v({p})+v({n}))/2-v(vcm)")
        lines.append(f"r{label}cm {label}_cmset {instance}.cmfb 1g")
        if label == "adder":
            continue
        # a side's output feeds back to its own summing node through the integration capacitor
        for side, sign in (("p", "+"), ("n", "-")):
            lines.append(f"b{label}s{side} {label}_sum{side}set 0 v=v(vcmi){sign}(v({p})-v({n}))/2")
            lines.append(f"r{label}s{side} {label}_sum{side}set {instance}.sum{side} 1g")
    return lines


def quantizer_drive():
    """Per-cycle differential input of each comparator: lead-in below, then a rising ramp."""
    ramp = (np.arange(TRIP_STEPS) - (TRIP_STEPS - 1) / 2) * TRIP_STEP + TRIP_STEP / 4
    lows = ramp[0] - 0.1
    return [np.concatenate([np.full(LEAD_CYCLES, threshold + lows), threshold + ramp])
            for threshold in THRESHOLDS]


def comparator_stimulus():
    """Each comparator's input of benches/model_comparators.sp, one ramp a comparator."""
    drives = quantizer_drive()
    lines = []
    for index, levels in enumerate(drives):
        # phase 1 window from 1.5 to 26.5 ns, as the adder amplifies; at vcm in phase 2
        points_p, points_n = [(0.0, VCM)], [(0.0, VCM)]
        for cycle, level in enumerate(levels):
            start = cycle * PERIOD
            for time, value in ((start + 1.5e-9, 0.0), (start + 2.5e-9, level),
                                (start + 26.5e-9, level), (start + 27.5e-9, 0.0)):
                points_p.append((time, VCM + value / 2))
                points_n.append((time, VCM - value / 2))
        for name, points in (("p", points_p), ("n", points_n)):
            text = " ".join(f"{time:.6g} {value:.6g}" for time, value in points)
            lines.append(f"vin{index + 1}{name} in{index + 1}{name}_source 0 pwl({text})")
            lines.append(f"rin{index + 1}{name} in{index + 1}{name}_source in{index + 1}{name} 3k")
    lines.append(f".csparam stop_time={len(drives[0]) * PERIOD:.6g}")
    return "\n".join(lines) + "\n"


# runs

def start_ngspice(work, name):
    """Run benches/NAME.sp in the work folder, where its stimulus files are."""
    log = open(work / f"{name}.log", "w")
    process = subprocess.Popen(["ngspice", "-b", str(BENCHES / f"{name}.sp")], cwd=work,
                               stdout=log, stderr=subprocess.STDOUT)
    return process, log


def finish_ngspice(work, name, process, log):
    code = process.wait()
    log.close()
    path = work / f"{name}.log"
    if code != 0:
        raise MeasurementError(f"ngspice exited with {code}, see {path}")
    check_log(path)
    return path.read_text(errors="replace")


def check_log(path):
    """Raise on a missing or empty log and on any error the simulator reported."""
    simlog.check_lines(path, ERROR_MARKERS.search)


# measurements

def held_samples(table, cycles, offset=HOLD_OFFSET):
    """Differential and common-mode samples of x1, x2 and the adder output once a cycle."""
    time = table["time"]
    instants = offset + PERIOD * np.arange(cycles)
    if instants[-1] > time[-1] or time[0] > instants[0]:
        raise MeasurementError(f"the record ends at {time[-1]:.4g} s, before cycle {cycles - 1}")
    def at(node):
        signal = table[f"v({node})"] if f"v({node})" in table else table[node]
        if not np.all(np.isfinite(signal)):
            raise MeasurementError(f"{node} holds a value that is not a number")
        return np.interp(instants, time, signal)
    values = {}
    for name, (p, n) in {"x1": ("x1p", "x1n"), "x2": ("x2p", "x2n"), "y": ("vp", "vn")}.items():
        high, low = at(p), at(n)
        values[name] = high - low
        values[f"{name}_swing"] = np.maximum(np.abs(high - VCM), np.abs(low - VCM))
    return values


def correction_at(table, cycles, offset):
    """The bench's input correction once a cycle, at offset into each cycle."""
    time = table["time"]
    instants = offset + PERIOD * np.arange(cycles)
    signal = table["v(correction)"]
    if not np.all(np.isfinite(signal)):
        raise MeasurementError("the input correction holds a value that is not a number")
    return np.interp(instants, time, signal)


def least_squares(columns, target, kept=None, strict=True):
    """Coefficients of target against the columns, the rms residual and each standard error.

    Columns past the first kept ones are fitted but left out of the residual, which is then
    what the equation of the kept columns alone misses. The standard errors take the whole
    fit's residual as independent noise on every sample. Unless strict, a column that carries
    nothing gets a zero coefficient and an infinite error rather than stopping the fit.
    """
    matrix = np.column_stack(columns)
    target = np.asarray(target, dtype=float)
    rows, count = matrix.shape
    if rows != target.size or rows <= count:
        raise MeasurementError(f"{target.size} samples for {count} coefficients")
    if not (np.all(np.isfinite(matrix)) and np.all(np.isfinite(target))):
        raise MeasurementError("a fit sample is not a number")
    solution, _, rank, _ = scipy.linalg.lstsq(matrix, target)
    kept = count if kept is None else kept
    residual = target - matrix[:, :kept] @ solution[:kept]
    variance = float(np.sum((target - matrix @ solution) ** 2)) / (rows - count)
    if rank < count:
        if strict:
            raise MeasurementError("the stimulus does not excite every coefficient")
        return solution, float(np.sqrt(np.mean(residual ** 2))), np.full(count, np.inf)
    errors = np.sqrt(variance * np.diag(scipy.linalg.inv(matrix.T @ matrix)))
    return solution, float(np.sqrt(np.mean(residual ** 2))), errors


def int1_columns(x1, x2, u1, selects):
    """Regressors of integrator 1's equation, one row for each step from cycle n to n + 1.

    The input couples into integrator 1's held output while the next sample is taken, so
    x1[n + 1] as read in phase 1 holds a small share of u1[n + 1]. That share is the last
    column, fitted so that it does not bias the coefficients of the loop equation.
    """
    now, later = slice(0, -1), slice(1, None)
    return np.column_stack([x1[now], u1[now], *(-selects[now, unit] for unit in range(4)),
                            -x2[now], np.ones(x1.size - 1), u1[later]])


def fit_loop(x1, x2, y, u1, u0, selects, residue, strict=True):
    """The three loop equations from samples of consecutive cycles.

    residue[n] is the adder's output difference at the end of the phase 2 before y[n]. Where
    the reset leaves one, y[n] carries it, so it is fitted as an extra term like integrator 1's
    feedthrough. Each rms residual is what the loop equation alone leaves, extra terms included.
    """
    x1, x2, y, residue = (np.asarray(value, dtype=float) for value in (x1, x2, y, residue))
    u1, u0, selects = np.asarray(u1, dtype=float), np.asarray(u0, dtype=float), np.asarray(selects)
    if not (x2.size == y.size == u1.size == u0.size == selects.shape[0] == residue.size == x1.size):
        raise MeasurementError("the fit samples differ in length")
    now, later = slice(0, -1), slice(1, None)
    ones = np.ones(x1.size - 1)
    matrix = int1_columns(x1, x2, u1, selects)
    first, first_rms, first_errors = least_squares(list(matrix.T), x1[later], 8, strict)
    _, whole_rms, _ = least_squares(list(matrix.T), x1[later], None, strict)
    second, second_rms, second_errors = least_squares([x2[now], x1[now], ones], x2[later], None,
                                                      strict)
    adder_columns = [x1, x2, u0, np.ones(x1.size)]
    if np.std(residue) > RESIDUE_FLOOR:
        adder_columns.append(residue)
    adder, adder_rms, adder_errors = least_squares(adder_columns, y, 4, strict)
    # The model carries the residue as the share of the last output that the reset leaves.
    carry = 0.0
    if adder.size > 4:
        leak, _, _ = least_squares([y[:-1], np.ones(y.size - 1)], residue[1:], None, strict)
        carry = float(adder[4] * leak[0])
    # each gain's standard error in % of the gain
    relative = lambda values, errors, index: float(100 * errors[index] / abs(values[index]))
    gain_errors = {
        "int1_input_gain": relative(first, first_errors, 1),
        **{f"int1_dac{unit}_gain": relative(first, first_errors, 2 + unit) for unit in range(4)},
        "int2_gain": relative(second, second_errors, 1),
        "adder_x1_gain": relative(adder, adder_errors, 0),
        "adder_x2_gain": relative(adder, adder_errors, 1),
        "adder_input_gain": relative(adder, adder_errors, 2),
    }
    return {
        "int1": {"pole": first[0], "input_gain": first[1], "dac_gains": list(first[2:6]),
                 "resonator_gain": first[6], "offset_v": first[7]},
        "int2": {"pole": second[0], "gain": second[1], "offset_v": second[2]},
        "adder": {"x1_gain": adder[0], "x2_gain": adder[1], "input_gain": adder[2],
                  "offset_v": adder[3], "reset_carry": carry},
        "fit": {"int1_rms_residual_v": first_rms, "int2_rms_residual_v": second_rms,
                "adder_rms_residual_v": adder_rms, "cycles": int(x1.size)},
        "int1_feedthrough": first[8],
        "adder_memory": adder[4] if adder.size > 4 else 0.0,
        "gain_errors_pct": gain_errors,
        "resonator_error_pct": relative(first, first_errors, 6),
        "int1_pole_error": float(first_errors[0]),
        "int1_fit_residual_v": whole_rms,
    }


def trip_point(levels, decisions):
    """Input at which a comparator's decision first turns high on a rising ramp.

    Exactly one change is allowed, and the trip must lie inside the ramp.
    """
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    if levels.size < 2 or levels.shape != decisions.shape or np.any(np.diff(levels) <= 0):
        raise MeasurementError("the ramp must rise and match its decisions")
    changes = np.nonzero(decisions[1:] != decisions[:-1])[0]
    if decisions[0]:
        raise MeasurementError(f"the comparator is high at {levels[0]:.4g} V, below its window")
    if changes.size == 0:
        raise MeasurementError(f"the comparator is still low at {levels[-1]:.4g} V, above its window")
    if changes.size > 1:
        raise MeasurementError(f"the comparator changed {changes.size} times on a rising ramp")
    step = changes[0]
    return float((levels[step] + levels[step + 1]) / 2)


def quantizer_thresholds(table, vdd):
    time = table["time"]
    drives = quantizer_drive()
    instants = DECISION_OFFSET + PERIOD * np.arange(len(drives[0]))
    if instants[-1] > time[-1]:
        raise MeasurementError("the comparator record ends before the last decision")
    thresholds = []
    for index, levels in enumerate(drives):
        output = table[f"v(q{index + 1})"]
        if not np.all(np.isfinite(output)):
            raise MeasurementError(f"q{index + 1} holds a value that is not a number")
        decisions = np.interp(instants, time, output) > vdd / 2
        thresholds.append(trip_point(levels[LEAD_CYCLES:], decisions[LEAD_CYCLES:]))
    if np.any(np.diff(thresholds) <= 0):
        raise MeasurementError(f"the trip points do not ascend: {thresholds}")
    return thresholds


def _device_totals(names):
    """Names that are whole devices, not the parts (thermal, flicker, id, rd) listed under them."""
    totals = []
    for name in names:
        cuts = [index for index, letter in enumerate(name) if letter in "._"]
        if not any(name[:index] in names for index in cuts):
            totals.append(name)
    return totals


def noise_variance(path, instance):
    """Integrated output noise, squared, of the devices under one instance.

    ngspice prints each device's integrated output noise in volts rms, so the squares add.
    """
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    values = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise MeasurementError(f"{path}: cannot read {line.strip()!r}")
        name = match.group(1).lower()
        if re.match(r"onoise_total[._]", name):
            try:
                values[name[len("onoise_total_"):]] = float(match.group(2))
            except ValueError as error:
                raise MeasurementError(f"{path}: {line.strip()}") from error
    own = sorted(name for name in _device_totals(set(values)) if f".{instance}." in f".{name}")
    if not own:
        raise MeasurementError(f"{path}: no noise of {instance}")
    squares = [values[name] ** 2 for name in own]
    if not all(math.isfinite(square) for square in squares):
        raise MeasurementError(f"{path}: a noise figure of {instance} is not a number")
    # The loop is chaotic, so a sum in set order, which changes from run to run, moved the SNDR by
    # 0.4 dB through its last bit. The sorted, exactly rounded sum repeats.
    return float(math.fsum(squares))


def capacitances(text):
    """Sampling capacitances of one side, the mean of the two sides, in farads."""
    subckts = coefficients.read_subckts(text)
    try:
        first, second = subckts["integrator1"], subckts["integrator2"]
    except KeyError as error:
        raise MeasurementError(f"the netlist has no subcircuit {error}") from error
    if first is None or second is None:
        raise MeasurementError("the netlist defines an integrator twice, differently")
    def mean(body, pairs):
        values = [sum(coefficients.branch(body, *pair) for pair in side) for side in pairs]
        if min(values) <= 0:
            raise MeasurementError(f"no capacitor between {pairs[0][0]}")
        return float(np.mean(values))
    units = [[(f"top{side}", f"bot{side}{unit}") for unit in range(4)] for side in "pn"]
    return {
        "int1_sampling_f": mean(first, units),
        "int2_sampling_f": mean(second, [[("topp", "botp")], [("topn", "botn")]]),
        "resonator_f": mean(first, [[("topp", "botrp")], [("topn", "botrn")]]),
    }


# whole characterisation

def _finite(value, where):
    if isinstance(value, dict):
        for key, item in value.items():
            _finite(item, f"{where}.{key}")
    elif isinstance(value, list):
        for index, item in enumerate(value):
            _finite(item, f"{where}[{index}]")
    elif isinstance(value, (int, float)) and not isinstance(value, bool):
        if not math.isfinite(value):
            raise MeasurementError(f"{where} is not finite")


def characterise(work, header, netlist, corner, vdd, temperature_c, seed):
    """Block figures at one corner and sample, also written to work/blocks.json."""
    return characterise_with_checks(work, header, netlist, corner, vdd, temperature_c, seed)[0]


def characterise_with_checks(work, header, netlist, corner, vdd, temperature_c, seed):
    """The block figures, and the figures that show how far to trust them.

    A fit is never refused here: a run that leaves the linear range or fits badly returns its
    figures all the same, and the caller judges the checks.
    """
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    netlist_text = Path(netlist).read_text()
    drive = stimulus()
    cycles = len(drive["u1"])

    (work / "netlist.spice").write_text(netlist_include(header, netlist))
    (work / "loop_stimulus.spice").write_text(loop_stimulus(vdd, drive, netlist_text))
    (work / "comparator_stimulus.spice").write_text(comparator_stimulus())

    # The long loop-filter run goes first and the short ones follow it on a second core.
    loop = start_ngspice(work, "model_loop")
    try:
        for name in ("model_comparators", "model_noise"):
            finish_ngspice(work, name, *start_ngspice(work, name))
    except BaseException:
        loop[0].kill()
        loop[0].wait()
        raise
    finish_ngspice(work, "model_loop", *loop)

    table = read_table(work / "loop.txt", ["time"] + [f"v({node})" for node in LOOP_NODES])
    samples = held_samples(table, cycles)
    kept = slice(WARMUP_CYCLES, cycles)
    # the reset before y[n] ends in cycle n - 1, so the first cycle is never fitted
    residue = held_samples(table, cycles, RESET_OFFSET)["y"][kept.start - 1:cycles - 1]
    swing = max(float(samples[f"{name}_swing"][kept].max()) for name in ("x1", "x2", "y"))
    # Integrator 1 takes the input at the end of phase 1 and the adder at the end of the phase 2
    # before, and the correction moves while the integrators settle in phase 2.
    applied_u1 = drive["u1"] + correction_at(table, cycles, HOLD_OFFSET)
    applied_u0 = drive["u0"] + np.concatenate(
        [correction_at(table, 1, 0.0), correction_at(table, cycles - 1, RESET_OFFSET)])
    loop_figures = fit_loop(samples["x1"][kept], samples["x2"][kept], samples["y"][kept],
                            applied_u1[kept], applied_u0[kept], drive["selects"][kept], residue)

    thresholds = quantizer_thresholds(
        read_table(work / "quantizer.txt", ["time"] + [f"v({node})" for node in CODE_NODES]), vdd)

    figures = {
        "corner": corner,
        "temperature_c": float(temperature_c),
        "vdd": float(vdd),
        "seed": int(seed),
        **{name: loop_figures[name] for name in ("int1", "int2", "adder")},
        "quantizer": {"thresholds_v": thresholds},
        "noise": {
            **capacitances(netlist_text),
            "ota1_output_v2": noise_variance(work / "noise_ota1.txt", "xota1"),
            "ota2_output_v2": noise_variance(work / "noise_ota2.txt", "xota2"),
        },
        "fit": loop_figures["fit"],
    }
    figures = json.loads(json.dumps(figures, default=float))
    _finite(figures, "blocks")
    (work / "blocks.json").write_text(json.dumps(figures, indent=2) + "\n")
    checks = {
        "swing_v": swing,
        "int1_feedthrough": float(loop_figures["int1_feedthrough"]),
        "gain_errors_pct": loop_figures["gain_errors_pct"],
        "resonator_error_pct": loop_figures["resonator_error_pct"],
        "int1_pole_error": loop_figures["int1_pole_error"],
        "int1_fit_residual_v": loop_figures["int1_fit_residual_v"],
        "adder_reset_residue": float(np.sqrt(np.mean(residue ** 2))),
        "adder_memory": float(loop_figures["adder_memory"]),
    }
    return figures, checks


def signoff_arguments(environment=os.environ):
    """Header, netlist, corner, vdd, temperature and seed of a signoff run, in characterise's order.

    signoff leaves the seed empty outside the mismatch samples, and -1 stands for that.
    """
    seed = environment.get("SIGNOFF_SEED", "").strip()
    return (environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"],
            environment["SIGNOFF_CORNER"], float(environment["SIGNOFF_VDD"]),
            float(environment["SIGNOFF_TEMP"]), int(seed) if seed else -1)


def main():
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        figures, checks = characterise_with_checks(Path(os.environ["SIGNOFF_DIR"]),
                                                   *signoff_arguments())
    except (MeasurementError, OSError, KeyError, ValueError) as error:
        sys.exit(f"blocks: {error}")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    printed = {
        "int1_pole": figures["int1"]["pole"],
        "int1_input_gain": figures["int1"]["input_gain"],
        "int1_resonator_gain": figures["int1"]["resonator_gain"],
        "int2_gain": figures["int2"]["gain"],
        "adder_x1_gain": figures["adder"]["x1_gain"],
        "adder_x2_gain": figures["adder"]["x2_gain"],
        "adder_input_gain": figures["adder"]["input_gain"],
        "int1_rms_residual_mv": 1e3 * figures["fit"]["int1_rms_residual_v"],
        "int1_feedthrough": checks["int1_feedthrough"],
        "int1_resonator_error_pct": checks["resonator_error_pct"],
        "gain_error_pct": max(checks["gain_errors_pct"].values()),
        "swing_v": checks["swing_v"],
        "adder_reset_residue_mv": 1e3 * checks["adder_reset_residue"],
        "adder_memory": checks["adder_memory"],
        "adder_rms_residual_mv": 1e3 * figures["fit"]["adder_rms_residual_v"],
        "cpu_s": cpu,
    }
    for unit, gain in enumerate(figures["int1"]["dac_gains"]):
        printed[f"int1_dac{unit}_gain"] = gain
    for name, error in checks["gain_errors_pct"].items():
        printed[f"{name}_error_pct"] = error
    for index, threshold in enumerate(figures["quantizer"]["thresholds_v"]):
        printed[f"threshold{index + 1}_mv"] = 1e3 * threshold
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
