"""Behavioural model of the modulator loop, built from the block figures measured on transistors."""

import argparse
import copy
import json
import math
import sys
import time
from pathlib import Path

import numpy as np
import scipy.signal

from modulator.measure import code_volts

CLOCK_HZ = 20e6
FULL_SCALE_V = 0.8
UNITS = 4
POINTS = 16384
SIGNAL_BIN = 163
OSR = 16
BAND_BINS = POINTS // (2 * OSR)
# spread over half a turn, because a tone shifted by pi is the same tone negated
PHASES = (0.0, math.pi / 4, math.pi / 2, 3 * math.pi / 4)
SETTLE_CYCLES = 256
SNDR_LEVEL_DBFS = -2.0
OVERLOAD_LEVEL_DBFS = -1.0
MISMATCH_PASS_DB = 53.0
NOISE_SEED = 1
BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15


class BlocksError(ValueError):
    """The block figures are missing, unreadable, incomplete or not finite."""


# Block figures
SCHEMA = {
    "int1": {"pole": 1, "input_gain": 1, "dac_gains": UNITS, "resonator_gain": 1, "offset_v": 1},
    "int2": {"pole": 1, "gain": 1, "offset_v": 1},
    "adder": {"x1_gain": 1, "x2_gain": 1, "input_gain": 1, "offset_v": 1, "reset_carry": 1},
    "quantizer": {"thresholds_v": UNITS},
    "noise": {"int1_sampling_f": 1, "int2_sampling_f": 1, "resonator_f": 1,
              "ota1_output_v2": 1, "ota2_output_v2": 1},
    "fit": {"int1_rms_residual_v": 1, "int2_rms_residual_v": 1, "adder_rms_residual_v": 1,
            "cycles": 1},
}


def nominal_blocks():
    """Block figures of the plan's capacitor ratios, with ideal integrators and no offsets."""
    return {
        "corner": "tt", "temperature_c": 27.0, "vdd": 1.8, "seed": 0,
        "int1": {"pole": 1.0, "input_gain": 1.0, "dac_gains": [0.2] * UNITS,
                 "resonator_gain": 0.013, "offset_v": 0.0},
        "int2": {"pole": 1.0, "gain": 1.0, "offset_v": 0.0},
        "adder": {"x1_gain": 0.503, "x2_gain": 0.208, "input_gain": 0.5, "offset_v": 0.0,
                  "reset_carry": 0.0},
        "quantizer": {"thresholds_v": [-0.3, -0.1, 0.1, 0.3]},
        # The plan gives no OTA noise, so the nominal blocks carry none and the loss table
        # shows kT/C alone until the .noise estimates are read from a corner.
        "noise": {"int1_sampling_f": 1.03e-12, "int2_sampling_f": 0.31e-12, "resonator_f": 13e-15,
                  "ota1_output_v2": 0.0, "ota2_output_v2": 0.0},
        "fit": {"int1_rms_residual_v": 0.0, "int2_rms_residual_v": 0.0,
                "adder_rms_residual_v": 0.0, "cycles": 0},
    }


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise BlocksError(f"{where} is not a number: {value!r}")
    if not math.isfinite(value):
        raise BlocksError(f"{where} is not finite: {value!r}")
    return float(value)


def check_blocks(blocks):
    """Raise BlocksError unless every figure is present, finite and of its size."""
    if not isinstance(blocks, dict):
        raise BlocksError("the block figures are not one object")
    for key in ("corner", "temperature_c", "vdd", "seed"):
        if key not in blocks:
            raise BlocksError(f"no {key}")
    if not isinstance(blocks["corner"], str):
        raise BlocksError("corner is not a name")
    for key in ("temperature_c", "vdd", "seed"):
        _number(blocks[key], key)
    if blocks["temperature_c"] <= -ZERO_CELSIUS:
        raise BlocksError(f"temperature_c is below absolute zero: {blocks['temperature_c']}")
    for group, keys in SCHEMA.items():
        figures = blocks.get(group)
        if not isinstance(figures, dict):
            raise BlocksError(f"no {group}")
        for key, size in keys.items():
            where = f"{group}.{key}"
            if key not in figures:
                raise BlocksError(f"no {where}")
            if size == 1:
                _number(figures[key], where)
                continue
            values = figures[key]
            if not isinstance(values, list) or len(values) != size:
                raise BlocksError(f"{where} must hold {size} values")
            for index, value in enumerate(values):
                _number(value, f"{where}[{index}]")
    thresholds = blocks["quantizer"]["thresholds_v"]
    if any(upper <= lower for lower, upper in zip(thresholds, thresholds[1:])):
        raise BlocksError(f"quantizer.thresholds_v do not ascend: {thresholds}")
    noise = blocks["noise"]
    for key in ("int1_sampling_f", "int2_sampling_f", "resonator_f"):
        if noise[key] <= 0:
            raise BlocksError(f"noise.{key} must be positive: {noise[key]}")
    for key in ("ota1_output_v2", "ota2_output_v2"):
        if noise[key] < 0:
            raise BlocksError(f"noise.{key} is negative: {noise[key]}")
    return blocks


def read_blocks(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BlocksError(f"cannot read {path}: {error}") from error
    try:
        blocks = json.loads(text)
    except json.JSONDecodeError as error:
        raise BlocksError(f"{path} is not JSON: {error}") from error
    try:
        return check_blocks(blocks)
    except BlocksError as error:
        raise BlocksError(f"{path}: {error}") from error


# Quantizer range
def full_scale_v(thresholds):
    """Larger of the top and bottom quantizer levels, half a step outside the outer thresholds."""
    t1, t2, t3, t4 = thresholds
    return max(t4 + (t4 - t3) / 2, -(t1 - (t2 - t1) / 2))


def overload_limits_v(thresholds):
    t1, t2, t3, t4 = thresholds
    return t1 - (t2 - t1), t4 + (t4 - t3)


def overload_count(y, thresholds):
    low, high = overload_limits_v(thresholds)
    y = np.asarray(y)
    return int(np.count_nonzero((y > high) | (y < low)))


def overload_margin_v(y, thresholds):
    """How far the quantizer input stays inside its overload limits, negative once beyond."""
    low, high = overload_limits_v(thresholds)
    y = np.asarray(y)
    return float(min(high - y.max(), y.min() - low))


def headroom_db(thresholds, level_dbfs=OVERLOAD_LEVEL_DBFS):
    return 20 * math.log10(FULL_SCALE_V * 10 ** (level_dbfs / 20) / full_scale_v(thresholds))


# DWA
def selects(pointer, code, dwa=True):
    """DAC units turned on: code units from the pointer, wrapping, as in rtl/dwa.sv."""
    start = pointer if dwa else 0
    chosen = {(start + offset) % UNITS for offset in range(code)}
    return [unit in chosen for unit in range(UNITS)]


def feedback_table(dac_gains):
    """DAC charge into integrator 1 for each pointer and code, each unit +1 or -1."""
    # Sum exactly rounded, so equal units give the same charge at every pointer. The loop is
    # chaotic, and a last-bit difference alone moves the SNDR by a few tenths of a decibel.
    return [[math.fsum(gain if on else -gain for gain, on in zip(dac_gains, selects(pointer, code)))
             for code in range(UNITS + 1)] for pointer in range(UNITS)]


def pointers(codes, dwa=True):
    """DWA pointer of each cycle from rest; it advances after the DAC has taken the code."""
    codes = np.asarray(codes, dtype=int)
    if not dwa:
        return np.zeros(codes.size, dtype=int)
    return np.concatenate(([0], np.cumsum(codes)[:-1])) % UNITS


def dac_error(blocks, codes, dwa=True):
    """Feedback minus that of equal units of the same mean, cycle by cycle."""
    gains = blocks["int1"]["dac_gains"]
    mean = sum(gains) / UNITS
    table = np.array(feedback_table(gains)) - np.array(feedback_table([mean] * UNITS))
    codes = np.asarray(codes, dtype=int)
    return table[pointers(codes, dwa), codes]


# Noise
def ktc_variances(blocks):
    """kT/C of each sampling capacitor on integrator 1's and 2's outputs, per cycle.

    Each capacitor is sampled in phase 1 and again in phase 2 on both sides, four
    samplings a cycle. The adder's capacitors are left out, because their noise meets
    the quantizer's and is shaped with it.
    """
    thermal = BOLTZMANN * (blocks["temperature_c"] + ZERO_CELSIUS)
    noise, int1, int2 = blocks["noise"], blocks["int1"], blocks["int2"]
    first = 4 * thermal * (int1["input_gain"] ** 2 / noise["int1_sampling_f"]
                           + int1["resonator_gain"] ** 2 / noise["resonator_f"])
    second = 4 * thermal * int2["gain"] ** 2 / noise["int2_sampling_f"]
    return first, second


def ota_variances(blocks):
    # Estimates from ngspice .noise of each OTA in its integration loop, not a periodic
    # noise analysis. They go into the held state, so they are integrated like the input.
    return blocks["noise"]["ota1_output_v2"], blocks["noise"]["ota2_output_v2"]


def noise_sequences(blocks, count, stream, ktc=True, ota=True):
    """Noise added to x1 and x2 each cycle, repeatable for each stream number."""
    generator = np.random.default_rng((NOISE_SEED, stream))
    draws = generator.standard_normal((4, count))
    ktc1, ktc2 = ktc_variances(blocks) if ktc else (0.0, 0.0)
    ota1, ota2 = ota_variances(blocks) if ota else (0.0, 0.0)
    return (math.sqrt(ktc1) * draws[0] + math.sqrt(ota1) * draws[2],
            math.sqrt(ktc2) * draws[1] + math.sqrt(ota2) * draws[3])


# Loop
def _drives(blocks, u0, u1, x1_noise, x2_noise):
    """Per-cycle terms of x1, x2 and y that do not depend on the loop state."""
    int1, int2, adder = blocks["int1"], blocks["int2"], blocks["adder"]
    count = len(u1)
    first = int1["input_gain"] * np.asarray(u1, dtype=float) + int1["offset_v"]
    second = np.full(count, float(int2["offset_v"]))
    if x1_noise is not None:
        first = first + x1_noise
    if x2_noise is not None:
        second = second + x2_noise
    direct = adder["input_gain"] * np.asarray(u0, dtype=float) + adder["offset_v"]
    return first, second, direct


def simulate(blocks, u0, u1, x1_noise=None, x2_noise=None, dwa=True, states=False):
    """Codes and quantizer inputs of the loop from rest; u0 leads u1 by half a cycle.

    With states set, x1, x2 and the units turned on in each cycle follow as well.
    """
    int1, int2, adder = blocks["int1"], blocks["int2"], blocks["adder"]
    count = len(u1)
    first, second, direct = (terms.tolist() for terms in
                             _drives(blocks, u0, u1, x1_noise, x2_noise))
    pole1, resonator, pole2, gain2 = (int1["pole"], int1["resonator_gain"], int2["pole"],
                                      int2["gain"])
    gain_x1, gain_x2, carry = adder["x1_gain"], adder["x2_gain"], adder["reset_carry"]
    t1, t2, t3, t4 = blocks["quantizer"]["thresholds_v"]
    feedback = feedback_table(int1["dac_gains"])
    advance = 1 if dwa else 0
    x1 = x2 = 0.0
    pointer = 0
    codes = [0] * count
    ys = [0.0] * count
    trace = []
    y = 0.0
    for n in range(count):
        # what the adder's reset left of the last output
        y = gain_x1 * x1 + gain_x2 * x2 + direct[n] + carry * y
        code = (y > t1) + (y > t2) + (y > t3) + (y > t4)
        if states:
            trace.append((x1, x2, selects(pointer, code)))
        x1, x2 = (pole1 * x1 - resonator * x2 + first[n] - feedback[pointer][code],
                  pole2 * x2 + gain2 * x1 + second[n])
        pointer = (pointer + advance * code) % UNITS
        codes[n] = code
        ys[n] = y
    if states:
        x1s, x2s, units = zip(*trace)
        return np.array(codes), np.array(ys), np.array(x1s), np.array(x2s), np.array(units)
    return np.array(codes), np.array(ys)


def quantizer_gain(blocks):
    """DAC volts per volt at the quantizer input, from the mean threshold spacing."""
    thresholds = blocks["quantizer"]["thresholds_v"]
    step = (thresholds[-1] - thresholds[0]) / (UNITS - 1)
    return 2 * FULL_SCALE_V / UNITS / step


def linear_loop(blocks, u0, u1, error, x1_noise=None, x2_noise=None):
    """The same loop with the quantizer replaced by its gain and an injected error.

    Returns the DAC output v = gain (y + error) and y. With nominal blocks v is exactly
    the DAC level of the code that a quantizer with error (level - y) would give.
    """
    int1, int2, adder = blocks["int1"], blocks["int2"], blocks["adder"]
    count = len(u1)
    first, second, direct = _drives(blocks, u0, u1, x1_noise, x2_noise)
    error = np.asarray(error, dtype=float)

    gain = quantizer_gain(blocks)
    dac = sum(int1["dac_gains"]) / FULL_SCALE_V
    x1 = x2 = 0.0
    outputs = np.zeros(count)
    ys = np.zeros(count)
    y = 0.0
    for n in range(count):
        y = adder["x1_gain"] * x1 + adder["x2_gain"] * x2 + direct[n] + adder["reset_carry"] * y
        v = gain * (y + error[n])
        x1, x2 = (int1["pole"] * x1 - int1["resonator_gain"] * x2 + first[n] - dac * v,
                  int2["pole"] * x2 + int2["gain"] * x1 + second[n])
        outputs[n] = v
        ys[n] = y
    return outputs, ys


def ntf_coefficients(blocks):
    """The plan's NTF from the loop coefficients, with e taken out of the adder gains."""
    e = FULL_SCALE_V / full_scale_v(blocks["quantizer"]["thresholds_v"])
    a1 = e * blocks["adder"]["x1_gain"]
    a2 = e * blocks["adder"]["x2_gain"]
    g = blocks["int1"]["resonator_gain"]
    numerator = [1.0, -2.0, 1.0 + g]
    denominator = [1.0, a1 - 2.0, 1.0 + g - a1 + a2]
    return numerator, denominator


# Tone and spectrum
def coherent(signal_bin, points):
    return 0 < signal_bin < points // 2 and math.gcd(signal_bin, points) == 1


def tone(level_dbfs, phase, points=POINTS, signal_bin=SIGNAL_BIN, settle=SETTLE_CYCLES):
    """Inputs u0 (at nT) and u1 (at nT + T/2) from settle cycles before the record."""
    if not coherent(signal_bin, points):
        raise ValueError(f"bin {signal_bin} is not coherent in {points} points")
    amplitude = FULL_SCALE_V * 10 ** (level_dbfs / 20)
    n = np.arange(-settle, points, dtype=float)
    step = 2 * math.pi * signal_bin / points
    return amplitude * np.sin(step * n + phase), amplitude * np.sin(step * (n + 0.5) + phase)


# A rectangular window leaks the shaped noise above the band into it, because its sidelobes fall
# at 20 dB a decade and the NTF rises at 40. On the ideal loop it read 53.2 to 57.1 dB over the
# phases where a Hann window reads 56.4 to 57.5 and a Blackman-Harris 56.4 to 57.7, so we use Hann.
# The coherent tone then fills its bin and the two beside it, and DC fills bins 0 and 1.
WINDOW_SPREAD = {"hann": 1, "rectangular": 0}


def window_samples(window, points):
    """The periodic window, as the spectrum of a coherent record needs."""
    names = {"hann": "hann", "rectangular": "boxcar"}
    if window not in names:
        raise ValueError(f"no window {window}")
    return scipy.signal.get_window(names[window], points, fftbins=True)


def window_power(record, window="hann"):
    """Power in each bin of a windowed record."""
    record = np.asarray(record, dtype=float)
    return np.abs(np.fft.rfft(record * window_samples(window, record.size))) ** 2


def power_dbfs(record):
    """Hann-windowed power of a record in volts, in dBFS: a full-scale tone reads 0 dBFS in its bin."""
    weights = window_samples("hann", len(record))
    power = window_power(record) / (FULL_SCALE_V * weights.sum() / 2) ** 2
    return 10 * np.log10(np.maximum(power, 1e-30))


def band_powers(record, signal_bin=SIGNAL_BIN, band_bins=BAND_BINS, window="hann"):
    """Signal power and the noise power of the band (bins 1 to band_bins), DC and tone out."""
    spread = WINDOW_SPREAD[window]
    if not spread < signal_bin - spread or signal_bin + spread > band_bins:
        raise ValueError(f"bin {signal_bin} is too near DC or the band edge")
    power = window_power(record, window)
    signal = power[signal_bin - spread:signal_bin + spread + 1].sum()
    noise = power[1 + spread:band_bins + 1].sum() - signal
    return float(signal), float(noise)


def sndr_db(record, signal_bin=SIGNAL_BIN, band_bins=BAND_BINS, window="hann"):
    return averaged_sndr_db([band_powers(record, signal_bin, band_bins, window)])


def averaged_sndr_db(powers):
    """SNDR from signal and noise powers averaged over the phases, no phase picked."""
    if not powers:
        raise ValueError("no phases")
    signal = sum(pair[0] for pair in powers) / len(powers)
    noise = sum(pair[1] for pair in powers) / len(powers)
    if not (signal > 0 and noise > 0 and math.isfinite(signal) and math.isfinite(noise)):
        raise ValueError(f"no SNDR from signal {signal} and noise {noise}")
    return 10 * math.log10(signal / noise)


# Runs
def tone_runs(blocks, level_dbfs, ktc=True, ota=True, dwa=True, phases=PHASES, points=POINTS,
              signal_bin=SIGNAL_BIN):
    """Codes and quantizer inputs for each phase, settling cycles included."""
    runs = []
    for index, phase in enumerate(phases):
        u0, u1 = tone(level_dbfs, phase, points, signal_bin)
        x1_noise, x2_noise = noise_sequences(blocks, u1.size, index, ktc, ota)
        runs.append(simulate(blocks, u0, u1, x1_noise, x2_noise, dwa))
    return runs


def record_powers(runs, signal_bin=SIGNAL_BIN, band_bins=BAND_BINS, window="hann"):
    return [band_powers(code_volts(codes[SETTLE_CYCLES:] - UNITS // 2), signal_bin, band_bins,
                        window) for codes, _ in runs]


def peak_ratio(blocks, level_dbfs=OVERLOAD_LEVEL_DBFS, phases=PHASES, ktc=True, ota=True):
    """Largest quantizer input over the full scale, start-up included."""
    runs = tone_runs(blocks, level_dbfs, ktc, ota, phases=phases)
    return max(float(np.abs(y).max()) for _, y in runs) / full_scale_v(
        blocks["quantizer"]["thresholds_v"])


def figures(blocks):
    check_blocks(blocks)
    sndr = averaged_sndr_db(record_powers(tone_runs(blocks, SNDR_LEVEL_DBFS)))
    thresholds = blocks["quantizer"]["thresholds_v"]
    # start-up counts too: the loop starts from rest with the tone already on
    loud = [y for _, y in tone_runs(blocks, OVERLOAD_LEVEL_DBFS)]
    overloads = sum(overload_count(y, thresholds) for y in loud)
    return {
        "sndr_db": sndr,
        "overloads": overloads,
        "overload_margin_mv": 1e3 * min(overload_margin_v(y, thresholds) for y in loud),
        "overload_free": 1 if overloads == 0 else 0,
        "headroom_db": headroom_db(thresholds),
        "mismatch_pass": 1 if sndr >= MISMATCH_PASS_DB else 0,
    }


def sndr_against_level(blocks, levels_dbfs):
    check_blocks(blocks)
    return [averaged_sndr_db(record_powers(tone_runs(blocks, level))) for level in levels_dbfs]


def spectrum(blocks, points, level_dbfs):
    """One phase of a longer record: frequencies, power in dBFS, the tone's bin and SNDR."""
    check_blocks(blocks)
    signal_bin = max(1, round(SIGNAL_BIN * points / POINTS))
    while not coherent(signal_bin, points):
        signal_bin += 1
    band_bins = points // (2 * OSR)
    runs = tone_runs(blocks, level_dbfs, phases=PHASES[:1], points=points, signal_bin=signal_bin)
    record = code_volts(runs[0][0][SETTLE_CYCLES:] - UNITS // 2)
    power = power_dbfs(record)
    return {
        "frequency_hz": np.arange(power.size) * CLOCK_HZ / points,
        "power_dbfs": power,
        "signal_bin": signal_bin,
        "sndr_db": sndr_db(record, signal_bin, band_bins),
    }


def mean_code_v(blocks, dc_input_v, start=16, count=128, noise=False):
    """Mean DAC level over count cycles after start cycles from rest, for a DC input.

    Noise is off by default, because the transistor transient it is compared with is silent.
    """
    check_blocks(blocks)
    inputs = np.full(start + count, float(dc_input_v))
    x1_noise, x2_noise = noise_sequences(blocks, inputs.size, 0, noise, noise)
    codes, _ = simulate(blocks, inputs, inputs, x1_noise, x2_noise)
    return float(code_volts(codes[start:] - UNITS // 2).mean())


# Loss table
ERROR_STEPS = (
    ("gains and poles", [("int1", "pole"), ("int1", "input_gain"), ("int1", "resonator_gain"),
                         ("int2", "pole"), ("int2", "gain"), ("adder", "x1_gain"),
                         ("adder", "x2_gain"), ("adder", "input_gain")]),
    ("thresholds and offsets", [("quantizer", "thresholds_v"), ("int1", "offset_v"),
                                ("int2", "offset_v"), ("adder", "offset_v")]),
    ("DAC unit mismatch", [("int1", "dac_gains")]),
    ("kT/C noise", []),
    ("OTA noise", []),
)


def _share_dbc(power, signal):
    return "not seen" if power <= 0 else f"{10 * math.log10(power / signal):.1f}"


def injected_power(blocks, x1_noise, x2_noise, points=POINTS):
    """In-band power of the last points outputs of the linear loop driven by one error alone."""
    zeros = np.zeros(len(x1_noise))
    outputs, _ = linear_loop(blocks, zeros, zeros, zeros, x1_noise, x2_noise)
    return band_powers(outputs[-points:])[1]


def loss_table(blocks):
    """SNDR at -2 dBFS from the ideal loop, switching in one error at a time, as text."""
    check_blocks(blocks)
    measured = copy.deepcopy(blocks)
    loop = nominal_blocks()
    loop["temperature_c"] = measured["temperature_c"]
    loop["noise"] = copy.deepcopy(measured["noise"])
    mean_dac = sum(measured["int1"]["dac_gains"]) / UNITS
    loop["int1"]["dac_gains"] = [mean_dac] * UNITS

    runs = tone_runs(nominal_blocks(), SNDR_LEVEL_DBFS, ktc=False, ota=False)
    powers = record_powers(runs)
    signal = sum(pair[0] for pair in powers) / len(powers)
    noise = sum(pair[1] for pair in powers) / len(powers)
    ideal_noise = noise
    rows = [("ideal loop", averaged_sndr_db(powers), "", "")]
    ktc = ota = False
    for name, keys in ERROR_STEPS:
        for group, key in keys:
            loop[group][key] = copy.deepcopy(measured[group][key])
        ktc = ktc or name == "kT/C noise"
        ota = ota or name == "OTA noise"
        runs = tone_runs(loop, SNDR_LEVEL_DBFS, ktc=ktc, ota=ota)
        powers = record_powers(runs)
        after = sum(pair[1] for pair in powers) / len(powers)

        # Additive errors are also driven alone through the linear loop, because the
        # difference of two chaotic runs cannot resolve much below -70 dBc.
        injected = []
        for index, (codes, _) in enumerate(runs):
            count = codes.size
            if name == "DAC unit mismatch":
                first, second = -dac_error(loop, codes), np.zeros(count)
            elif name == "kT/C noise":
                first, second = noise_sequences(loop, count, index, True, False)
            elif name == "OTA noise":
                first, second = noise_sequences(loop, count, index, False, True)
            else:
                break
            injected.append(injected_power(loop, first, second, count - SETTLE_CYCLES))
        alone = _share_dbc(sum(injected) / len(injected), signal) if injected else ""
        rows.append((name, averaged_sndr_db(powers), _share_dbc(after - noise, signal), alone))
        noise = after
    rectangular = averaged_sndr_db(record_powers(runs, window="rectangular"))

    thermometer_runs = tone_runs(loop, SNDR_LEVEL_DBFS, dwa=False)
    thermometer = record_powers(thermometer_runs)
    thermometer_alone = [
        injected_power(loop, -dac_error(loop, codes, dwa=False), np.zeros(codes.size),
                       codes.size - SETTLE_CYCLES) for codes, _ in thermometer_runs]
    lines = [f"Loss table at {SNDR_LEVEL_DBFS:g} dBFS, corner {measured['corner']}, "
             f"{measured['temperature_c']:g} C, seed {measured['seed']}, "
             f"noise averaged over {len(PHASES)} phases",
             f"{'error switched in':<24}{'SNDR dB':>9}{'share dBc':>11}{'alone dBc':>11}"]
    for name, value, share, alone in rows:
        lines.append(f"{name:<24}{value:>9.2f}{share:>11}{alone:>11}")
    lines.append(f"{'all errors':<24}{'':>9}{_share_dbc(noise - ideal_noise, signal):>11}")
    lines.append(f"{'DWA off (thermometer)':<24}{averaged_sndr_db(thermometer):>9.2f}{'':>11}"
                 f"{_share_dbc(sum(thermometer_alone) / len(thermometer_alone), signal):>11}")
    lines.append(f"{'rectangular window':<24}{rectangular:>9.2f}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Run the loop model on one file of block figures.")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("blocks", nargs="?", help="JSON file of block figures")
    source.add_argument("--nominal", action="store_true", help="use the plan's block figures")
    arguments = parser.parse_args()
    started = time.process_time()
    try:
        blocks = nominal_blocks() if arguments.nominal else read_blocks(arguments.blocks)
    except BlocksError as error:
        sys.exit(str(error))
    for name, value in figures(blocks).items():
        print(f"{name} = {value:.6g}")
    print(loss_table(blocks), end="")
    print(f"model took {time.process_time() - started:.1f} CPU-s", file=sys.stderr)


if __name__ == "__main__":
    main()
