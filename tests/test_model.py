import copy
import math
import time
from pathlib import Path

import numpy as np
import pytest
from scipy.signal import lfilter

from modulator import model
from modulator.measure import code_volts

CASES = Path(__file__).parent / "cases"
ERRORS = CASES / "model_blocks_errors.json"


def ideal_sqnr(blocks, level_dbfs=model.SNDR_LEVEL_DBFS):
    runs = model.tone_runs(blocks, level_dbfs, ktc=False, ota=False)
    return model.averaged_sndr_db(model.record_powers(runs))


def quantizer_error(codes, y):
    return 0.2 * (np.asarray(codes) - 2) - np.asarray(y)


# Loop equations
def test_linear_loop_ntf_matches_the_formula():
    blocks = model.nominal_blocks()
    count = 200
    error = np.random.default_rng(3).uniform(-0.1, 0.1, count)
    zeros = np.zeros(count)
    outputs, _ = model.linear_loop(blocks, zeros, zeros, error)
    numerator, denominator = model.ntf_coefficients(blocks)
    a1, a2, g = 1.006, 0.416, 0.013
    assert numerator == pytest.approx([1, -2, 1 + g])
    assert denominator == pytest.approx([1, a1 - 2, 1 + g - a1 + a2])
    e = 2.0
    assert outputs / e == pytest.approx(lfilter(numerator, denominator, error), abs=1e-12)


def test_ntf_zeros_and_poles_are_the_plan():
    numerator, denominator = model.ntf_coefficients(model.nominal_blocks())
    zeros, poles = np.roots(numerator), np.roots(denominator)
    assert sorted(np.angle(zeros)) == pytest.approx([-0.1135, 0.1135], abs=5e-4)
    assert np.abs(poles) == pytest.approx([0.65, 0.65], abs=2e-3)
    assert sorted(np.angle(poles)) == pytest.approx([-0.70, 0.70], abs=2e-3)


def test_quantized_loop_is_the_linear_loop_with_its_error():
    blocks = model.nominal_blocks()
    u0, u1 = model.tone(-2.0, 0.3, points=1024, signal_bin=11)
    codes, y = model.simulate(blocks, u0, u1)
    outputs, linear_y = model.linear_loop(blocks, u0, u1, quantizer_error(codes, y))
    assert linear_y == pytest.approx(y, abs=1e-12)
    assert outputs == pytest.approx(code_volts(codes - 2), abs=1e-12)
    assert set(codes) == {0, 1, 2, 3, 4}


@pytest.mark.parametrize("dwa", [True, False])
def test_quantized_loop_rotates_its_units_as_the_replay(dwa):
    blocks = model.nominal_blocks()
    blocks["int1"]["dac_gains"] = [0.21, 0.19, 0.205, 0.195]
    u0, u1 = model.tone(-2.0, 1.1, points=1024, signal_bin=11)
    codes, y = model.simulate(blocks, u0, u1, dwa=dwa)
    injected = -model.dac_error(blocks, codes, dwa)
    _, linear_y = model.linear_loop(blocks, u0, u1, quantizer_error(codes, y), injected)
    assert linear_y == pytest.approx(y, abs=1e-12)


def test_input_feed_forward_leads_by_half_a_cycle():
    blocks = model.nominal_blocks()
    points, signal_bin, settle = 1024, 11, 256
    u0, u1 = model.tone(-6.0, 0.0, points=points, signal_bin=signal_bin, settle=settle)
    outputs, _ = model.linear_loop(blocks, u0, u1, np.zeros(u1.size))
    measured = np.fft.rfft(outputs[settle:])[signal_bin] / np.fft.rfft(u0[settle:])[signal_bin]

    # STF against u(nT): (H z^(1/2) + 1) / (1 + H), H = (a1 z^-1 (1 - z^-1) + a2 z^-2) / P
    z = np.exp(2j * math.pi * signal_bin / points)
    loop = (1.006 * (1 - 1 / z) / z + 0.416 / z ** 2) / (1 - 2 / z + 1.013 / z ** 2)
    expected = (loop * np.sqrt(z) + 1) / (1 + loop)
    swapped = (loop + 1 / np.sqrt(z)) / (1 + loop)
    assert abs(measured - expected) < 1e-9
    assert abs(measured - swapped) > 1e-3


# DWA
def test_dwa_selects_follow_the_rtl_rotation():
    assert model.selects(0, 2) == [True, True, False, False]
    assert model.selects(3, 2) == [True, False, False, True]
    assert model.selects(1, 3) == [False, True, True, True]
    assert model.selects(2, 4) == [True] * 4
    assert model.selects(2, 0) == [False] * 4
    assert model.selects(3, 1, dwa=False) == [True, False, False, False]
    assert list(model.pointers([2, 3, 1, 4, 0, 3])) == [0, 2, 1, 2, 2, 2]
    assert list(model.pointers([2, 3, 1], dwa=False)) == [0, 0, 0]


def test_feedback_table_signs_and_levels():
    table = model.feedback_table([0.1, 0.2, 0.3, 0.4])
    assert table[0][0] == pytest.approx(-1.0)
    assert table[0][4] == pytest.approx(1.0)
    assert table[3][1] == pytest.approx(0.4 - 0.6)
    assert table[1][2] == pytest.approx(0.2 + 0.3 - 0.1 - 0.4)
    assert model.feedback_table([0.2] * 4)[3] == model.feedback_table([0.2] * 4)[0]


def test_dwa_shapes_unit_mismatch():
    blocks = model.nominal_blocks()
    blocks["int1"]["dac_gains"] = [0.204, 0.197, 0.201, 0.198]
    shares = {}
    for dwa in (True, False):
        runs = model.tone_runs(blocks, -2.0, ktc=False, ota=False, dwa=dwa)
        signal = np.mean([pair[0] for pair in model.record_powers(runs)])
        power = np.mean([model.injected_power(blocks, -model.dac_error(blocks, codes, dwa),
                                              np.zeros(codes.size), codes.size - 256)
                         for codes, _ in runs])
        shares[dwa] = 10 * math.log10(power / signal)
    assert shares[True] < shares[False] - 10
    assert shares[False] > -70


# Spectrum
def test_tone_is_coherent():
    assert model.coherent(model.SIGNAL_BIN, model.POINTS)
    assert math.gcd(model.SIGNAL_BIN, model.POINTS) == 1
    assert not model.coherent(164, model.POINTS)
    assert model.SIGNAL_BIN * model.CLOCK_HZ / model.POINTS == pytest.approx(198.97e3, abs=10)
    assert model.BAND_BINS * model.CLOCK_HZ / model.POINTS == pytest.approx(625e3)
    u0, u1 = model.tone(-2.0, 0.4)
    for signal in (u0, u1):
        power = np.abs(np.fft.rfft(signal[model.SETTLE_CYCLES:])) ** 2
        assert np.argmax(power) == model.SIGNAL_BIN
        assert power.sum() - power[model.SIGNAL_BIN] < 1e-20 * power[model.SIGNAL_BIN]
    with pytest.raises(ValueError):
        model.tone(-2.0, 0.0, signal_bin=164)


@pytest.mark.parametrize("window, counted, left_out", [
    ("hann", (3, 511), (514, 600)),
    ("rectangular", (1, 512), (513, 600)),
])
def test_band_edges(window, counted, left_out):
    n = np.arange(model.POINTS)
    def sine(bin_, amplitude):
        return amplitude * np.sin(2 * math.pi * bin_ * n / model.POINTS + 0.7)
    record = sine(model.SIGNAL_BIN, 0.5) + 0.05 + sine(counted[0], 1e-3) + sine(counted[1], 2e-3)
    record += sine(left_out[0], 0.1) + sine(left_out[1], 0.1)
    expected = 10 * math.log10(0.5 ** 2 / (1e-3 ** 2 + 2e-3 ** 2))
    assert model.sndr_db(record, window=window) == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("window, bins", [("hann", 508), ("rectangular", 511)])
def test_synthetic_sine_with_known_noise(window, bins):
    n = np.arange(model.POINTS)
    amplitude, sigma = 0.6, 2e-3
    noise = np.random.default_rng(5).normal(0.0, sigma, model.POINTS)
    record = amplitude * np.sin(2 * math.pi * model.SIGNAL_BIN * n / model.POINTS) + noise
    expected = 10 * math.log10(amplitude ** 2 / 2 / (sigma ** 2 * 2 * bins / model.POINTS))
    assert model.sndr_db(record, window=window) == pytest.approx(expected, abs=0.4)


def test_phase_average_is_order_free_and_picks_no_phase():
    powers = [(1.0, 1e-6), (1.0, 4e-6), (1.0, 2e-6), (1.0, 1e-6)]
    forward = model.averaged_sndr_db(powers)
    assert forward == pytest.approx(model.averaged_sndr_db(powers[::-1]))
    assert forward == pytest.approx(10 * math.log10(1 / 2e-6))
    assert len(set(model.PHASES)) == 4
    with pytest.raises(ValueError):
        model.averaged_sndr_db([])


# Quantizer range
def test_overload_limits_on_each_side_in_both_orders():
    thresholds = [-0.32, -0.1, 0.1, 0.3]
    y = np.array([0.51, -0.53, -0.55, 0.49, 0.0])
    mirrored = [-value for value in thresholds[::-1]]
    assert model.overload_limits_v(thresholds) == pytest.approx((-0.54, 0.5))
    assert model.overload_count(y, thresholds) == 2
    assert model.overload_count(-y, mirrored) == 2
    assert model.overload_count(y[::-1], thresholds) == 2


def test_headroom_takes_the_larger_level_in_both_orders():
    nominal = model.nominal_blocks()["quantizer"]["thresholds_v"]
    assert model.full_scale_v(nominal) == pytest.approx(0.4)
    assert model.headroom_db(nominal) == pytest.approx(5.02, abs=0.01)
    high = [-0.3, -0.1, 0.1, 0.33]
    low = [-value for value in high[::-1]]
    assert model.full_scale_v(high) == pytest.approx(0.33 + 0.115)
    assert model.headroom_db(high) == pytest.approx(model.headroom_db(low))
    assert model.headroom_db(high) < model.headroom_db(nominal)


# Ideal loop
def test_ideal_sqnr_near_the_plan():
    sqnr = ideal_sqnr(model.nominal_blocks())
    print(f"ideal SQNR at -2 dBFS over four phases: {sqnr:.2f} dB")
    assert sqnr == pytest.approx(56.5, abs=1.0)


def test_no_overload_at_minus_one_dbfs_with_margin():
    blocks = model.nominal_blocks()
    results = model.figures(blocks)
    assert results["overloads"] == 0 and results["overload_free"] == 1
    assert results["overload_margin_mv"] > 0
    phases = [index * math.pi / 16 for index in range(16)]
    peak = model.peak_ratio(blocks, -1.0, phases, ktc=False, ota=False)
    print(f"ideal peak quantizer input at -1 dBFS over 16 phases: {peak:.3f} of full scale")
    assert peak == pytest.approx(1.17, abs=0.02)
    assert 1.25 / peak - 1 >= 0.05


def test_overload_margin_is_the_nearer_limit():
    thresholds = [-0.3, -0.1, 0.1, 0.3]
    assert model.overload_margin_v([0.2, -0.45, 0.48], thresholds) == pytest.approx(0.02)
    assert model.overload_margin_v([0.0, -0.51], thresholds) == pytest.approx(-0.01)


def test_overloads_counted_when_the_integration_capacitor_is_halved():
    blocks = model.nominal_blocks()
    blocks["int1"]["input_gain"] *= 2
    blocks["int1"]["dac_gains"] = [0.4] * 4
    blocks["int1"]["resonator_gain"] *= 2
    results = model.figures(blocks)
    assert results["overloads"] > 0 and results["overload_free"] == 0
    assert results["overload_margin_mv"] < 0


def test_mean_code_at_dc_points():
    blocks = model.nominal_blocks()
    assert model.mean_code_v(blocks, 0.4) == pytest.approx(0.4, abs=1e-9)
    assert model.mean_code_v(blocks, -0.4) == pytest.approx(-0.4, abs=1e-9)
    for level in (0.3, -0.3, 0.1):
        assert model.mean_code_v(blocks, level) == pytest.approx(level, abs=0.0074 * 0.8)
    dead = copy.deepcopy(blocks)
    dead["int2"]["gain"] = 0.0
    dead["adder"]["x1_gain"] = 0.0
    assert abs(model.mean_code_v(dead, 0.3) - 0.3) > 0.05


# Noise
def test_kt_c_variances_and_their_share():
    blocks = model.nominal_blocks()
    thermal = 1.380649e-23 * 300.15
    first, second = model.ktc_variances(blocks)
    assert first == pytest.approx(4 * thermal * (1 / 1.03e-12 + 0.013 ** 2 / 13e-15))
    assert second == pytest.approx(4 * thermal / 0.31e-12)
    hot = copy.deepcopy(blocks)
    hot["temperature_c"] = 85.0
    assert model.ktc_variances(hot)[0] / first == pytest.approx(358.15 / 300.15)

    count = model.POINTS + model.SETTLE_CYCLES
    x1_noise, x2_noise = model.noise_sequences(blocks, count, 0, ota=False)
    assert np.std(x1_noise) == pytest.approx(math.sqrt(first), rel=0.03)
    power = model.injected_power(blocks, x1_noise, x2_noise)
    amplitude = 0.8 * 10 ** (-2 / 20)
    n = np.arange(model.POINTS)
    signal = model.band_powers(amplitude * np.sin(2 * math.pi * model.SIGNAL_BIN * n / model.POINTS))[0]
    expected = 10 * math.log10(first * 2 * 508 / model.POINTS / (amplitude ** 2 / 2))
    assert 10 * math.log10(power / signal) == pytest.approx(expected, abs=0.5)


def test_noise_repeats_and_ota_noise_goes_to_its_integrator():
    blocks = model.nominal_blocks()
    blocks["noise"]["ota1_output_v2"] = 1e-8
    first = model.noise_sequences(blocks, 1000, 2, ktc=False)
    again = model.noise_sequences(blocks, 1000, 2, ktc=False)
    assert np.array_equal(first[0], again[0]) and np.array_equal(first[1], again[1])
    assert np.std(first[0]) == pytest.approx(1e-4, rel=0.1)
    assert not np.any(first[1])


# Blocks file
def test_nominal_file_reads_as_the_nominal_blocks():
    assert model.read_blocks(CASES / "model_blocks_nominal.json") == model.nominal_blocks()


@pytest.mark.parametrize("name", [
    "model_blocks_absent.json",
    "model_blocks_garbled.json",
    "model_blocks_missing_key.json",
    "model_blocks_nan.json",
    "model_blocks_infinite.json",
    "model_blocks_three_units.json",
    "model_blocks_thresholds_unordered.json",
    "model_blocks_text_value.json",
])
def test_bad_blocks_file_raises(name):
    with pytest.raises(model.BlocksError):
        model.read_blocks(CASES / name)


def test_figures_refuse_a_non_finite_block():
    blocks = model.nominal_blocks()
    blocks["int2"]["pole"] = float("nan")
    with pytest.raises(model.BlocksError):
        model.figures(blocks)


# Figures and loss table
def test_figures_repeat_within_their_cost():
    blocks = model.read_blocks(ERRORS)
    started = time.process_time()
    results = model.figures(blocks)
    assert time.process_time() - started < 10
    assert set(results) == {"sndr_db", "overloads", "overload_margin_mv", "overload_free",
                            "headroom_db", "mismatch_pass"}
    assert all(math.isfinite(value) for value in results.values())
    assert results == model.figures(blocks)
    assert results["mismatch_pass"] == (1 if results["sndr_db"] >= 53 else 0)


def test_loss_table_runs_from_the_ideal_loop_to_the_figures():
    blocks = model.read_blocks(ERRORS)
    rows = {}
    for line in model.loss_table(blocks).splitlines()[2:]:
        rows[line[:24].strip()] = line[24:].split()
    assert list(rows)[:6] == ["ideal loop", "gains and poles", "thresholds and offsets",
                              "DAC unit mismatch", "kT/C noise", "OTA noise"]
    assert float(rows["ideal loop"][0]) == pytest.approx(ideal_sqnr(model.nominal_blocks()),
                                                         abs=0.005)
    assert float(rows["OTA noise"][0]) == pytest.approx(model.figures(blocks)["sndr_db"], abs=0.005)
    assert float(rows["kT/C noise"][-1]) == pytest.approx(-82.0, abs=1.0)
    assert float(rows["DAC unit mismatch"][-1]) < -80
