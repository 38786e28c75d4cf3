from pathlib import Path

import numpy as np
import pytest

from modulator import blocks
from modulator.measure import MeasurementError
from modulator.waves import read_table

CASES = Path(__file__).parent / "cases"
VDD = 1.8

INT1 = {"pole": 0.998, "input_gain": 1.004, "dac_gains": [0.198, 0.201, 0.202, 0.199],
        "resonator_gain": 0.0128, "offset_v": -0.0012}
INT2 = {"pole": 0.997, "gain": 1.002, "offset_v": 0.0004}
ADDER = {"x1_gain": 0.502, "x2_gain": 0.2075, "input_gain": 0.499, "offset_v": 0.0003}


def linear_loop(drive, feedthrough=0.0, memory=0.0):
    """The interface's equations exactly, with optional extra terms on the held x1 and on y."""
    u1, u0, selects = drive["u1"], drive["u0"], drive["selects"]
    x1, x2 = np.zeros(u1.size), np.zeros(u1.size)
    for n in range(u1.size - 1):
        x1[n + 1] = (INT1["pole"] * x1[n] + INT1["input_gain"] * u1[n]
                     - np.dot(INT1["dac_gains"], selects[n]) - INT1["resonator_gain"] * x2[n]
                     + INT1["offset_v"] + feedthrough * u1[n + 1])
        x2[n + 1] = INT2["pole"] * x2[n] + INT2["gain"] * x1[n] + INT2["offset_v"]
    residue = 0.02 * np.cos(np.arange(u1.size) * 2.1)
    y = (ADDER["x1_gain"] * x1 + ADDER["x2_gain"] * x2 + ADDER["input_gain"] * u0
         + ADDER["offset_v"] + memory * residue)
    return x1, x2, y, residue


def fit(drive, x1, x2, y, residue, selects=None):
    selects = drive["selects"] if selects is None else selects
    return blocks.fit_loop(x1, x2, y, drive["u1"], drive["u0"], selects, residue)


def test_fit_returns_a_known_loop():
    drive = blocks.stimulus()
    found = fit(drive, *linear_loop(drive))
    for group, known in (("int1", INT1), ("int2", INT2), ("adder", ADDER)):
        for name, value in known.items():
            assert found[group][name] == pytest.approx(value, rel=1e-6, abs=1e-9), f"{group}.{name}"
    for name in ("int1_rms_residual_v", "int2_rms_residual_v", "adder_rms_residual_v"):
        assert found["fit"][name] < 1e-9
    assert found["fit"]["cycles"] == drive["u1"].size


def test_extra_terms_are_fitted_and_left_in_the_residual():
    drive = blocks.stimulus()
    x1, x2, y, residue = linear_loop(drive, feedthrough=-0.0046, memory=0.9)
    found = fit(drive, x1, x2, y, residue)
    assert found["int1_feedthrough"] == pytest.approx(-0.0046, rel=1e-6)
    assert found["adder_memory"] == pytest.approx(0.9, rel=1e-6)
    for name, value in INT1.items():
        assert found["int1"][name] == pytest.approx(value, rel=1e-6, abs=1e-9), name
    for name, value in ADDER.items():
        assert found["adder"][name] == pytest.approx(value, rel=1e-6, abs=1e-9), name
    missed = 0.0046 * np.sqrt(np.mean(drive["u1"][1:] ** 2))
    assert found["fit"]["int1_rms_residual_v"] == pytest.approx(missed, rel=1e-4)
    assert found["fit"]["adder_rms_residual_v"] == pytest.approx(
        0.9 * np.sqrt(np.mean(residue ** 2)), rel=1e-4)


def test_fit_sees_a_swapped_unit_and_a_halved_gain():
    drive = blocks.stimulus()
    x1, x2, y, residue = linear_loop(drive)
    swapped = drive["selects"].copy()
    swapped[:, 0] = -swapped[:, 0]
    found = fit(drive, x1, x2, y, residue, swapped)
    assert found["int1"]["dac_gains"][0] == pytest.approx(-INT1["dac_gains"][0], rel=1e-6)
    halved = fit(drive, x1, x2, 0.5 * y, residue)
    assert halved["adder"]["x1_gain"] == pytest.approx(ADDER["x1_gain"] / 2, rel=1e-6)


def test_reset_residue_below_the_floor_is_not_fitted():
    drive = blocks.stimulus()
    x1, x2, y, residue = linear_loop(drive)
    found = fit(drive, x1, x2, y, 1e-6 * np.sign(residue))
    assert found["adder_memory"] == 0.0
    assert found["adder"]["x1_gain"] == pytest.approx(ADDER["x1_gain"], rel=1e-6)


def test_constant_reset_residue_is_left_to_the_offset():
    drive = blocks.stimulus()
    x1, x2, y, residue = linear_loop(drive)
    steady = np.full(residue.size, 2e-3) + 1e-6 * np.sign(residue)
    found = fit(drive, x1, x2, y + 0.9 * steady, steady)
    assert found["adder_memory"] == 0.0
    assert found["adder"]["offset_v"] == pytest.approx(ADDER["offset_v"] + 1.8e-3, rel=1e-3)
    assert found["adder"]["x2_gain"] == pytest.approx(ADDER["x2_gain"], rel=1e-4)


def test_fit_reports_its_residual():
    drive = blocks.stimulus()
    x1, x2, y, residue = linear_loop(drive)
    wobble = 1e-3 * np.where(np.arange(y.size) % 2, 1.0, -1.0)
    found = fit(drive, x1, x2, y + wobble, residue)
    assert 0.3e-3 < found["fit"]["adder_rms_residual_v"] < 1e-3


def test_least_squares_needs_more_samples_than_coefficients():
    with pytest.raises(MeasurementError, match="samples"):
        blocks.least_squares([np.ones(2), np.arange(2.0)], np.ones(2))


def test_least_squares_rejects_a_column_never_excited():
    with pytest.raises(MeasurementError, match="excite"):
        blocks.least_squares([np.ones(8), np.full(8, 2.0)], np.arange(8.0))


def test_stimulus_excites_every_unit_within_the_swing():
    drive = blocks.stimulus()
    cycles = blocks.WARMUP_CYCLES + blocks.FIT_CYCLES
    assert drive["u1"].size == drive["u0"].size == drive["selects"].shape[0] == cycles
    states, _ = blocks.designed_states(drive["u1"], drive["selects"])
    assert np.abs(states).max() <= blocks.STIMULUS_STATE_LIMIT
    assert np.abs(drive["u1"]).max() <= 0.6
    kept = drive["selects"][blocks.WARMUP_CYCLES:]
    assert np.linalg.matrix_rank(np.column_stack([kept, np.ones(len(kept))])) == 5


def test_stimulus_bounds_every_error_at_a_millivolt_of_residual():
    drive = blocks.stimulus()
    cost = blocks.design_cost(drive["u1"], drive["selects"], blocks.WARMUP_CYCLES)
    # at 1 mV of residual, the bound of the residual's row, every standard error is inside its bound
    assert cost * 1e-3 < 1


def test_design_cost_refuses_a_stimulus_beyond_the_swing():
    drive = blocks.stimulus()
    assert blocks.design_cost(3 * drive["u1"], drive["selects"], blocks.WARMUP_CYCLES) == np.inf


def test_stimulus_is_the_same_every_time():
    first, second = blocks.stimulus(), blocks.stimulus()
    for name in ("u1", "u0", "selects"):
        assert np.array_equal(first[name], second[name])


def test_pwl_holds_each_level_from_its_edge():
    text = blocks.pwl([0.0, 1.0, 2.0], [10e-9, 20e-9], edge=1e-9)
    assert text == "pwl(0 0 1e-08 0 1.1e-08 1 2e-08 1 2.1e-08 2)"


def test_held_samples_read_the_end_of_phase_one():
    time = np.linspace(0, 3 * blocks.PERIOD, 601)
    cycle = np.floor(time / blocks.PERIOD)
    table = {"time": time}
    for node, sign in (("x1", 1), ("x2", -1), ("v", 1)):
        level = 0.8 + sign * 0.01 * cycle
        p, n = ("vp", "vn") if node == "v" else (f"{node}p", f"{node}n")
        table[f"v({p})"] = level
        table[f"v({n})"] = 1.6 - level
    samples = blocks.held_samples(table, 3)
    assert samples["x1"] == pytest.approx([0.0, 0.02, 0.04])
    assert samples["x2"] == pytest.approx([0.0, -0.02, -0.04])
    assert samples["x1_swing"] == pytest.approx([0.0, 0.01, 0.02])
    with pytest.raises(MeasurementError, match="record ends"):
        blocks.held_samples(table, 4)


def comparator_output(levels, trip):
    return np.asarray(levels) > trip


def test_trip_point_between_the_two_steps():
    levels = -0.1 + (np.arange(33) - 16) * 2e-3 + 0.5e-3
    found = blocks.trip_point(levels, comparator_output(levels, -0.0937))
    assert found == pytest.approx(-0.0940, abs=1e-3)
    assert abs(found - -0.0937) <= 1e-3


@pytest.mark.parametrize("trip", [-0.2, 0.0])
def test_trip_outside_the_window_fails(trip):
    levels = -0.1 + (np.arange(33) - 16) * 2e-3
    with pytest.raises(MeasurementError, match="window"):
        blocks.trip_point(levels, comparator_output(levels, trip))


def test_comparator_that_changes_twice_fails():
    levels = np.arange(10) * 1e-3
    decisions = np.array([0, 0, 0, 1, 1, 0, 1, 1, 1, 1], dtype=bool)
    with pytest.raises(MeasurementError, match="3 times"):
        blocks.trip_point(levels, decisions)


def test_thresholds_from_a_synthetic_quantizer_record():
    drives = blocks.quantizer_drive()
    trips = [-0.3031, -0.0987, 0.1012, 0.2996]
    cycles = len(drives[0])
    time = np.arange(0, cycles * blocks.PERIOD, 0.5e-9)
    cycle = np.floor((time - 27e-9) / blocks.PERIOD).astype(int)
    table = {"time": time}
    for index, (levels, trip) in enumerate(zip(drives, trips)):
        decided = np.where(cycle >= 0, levels[np.clip(cycle, 0, cycles - 1)] > trip, False)
        table[f"v(q{index + 1})"] = np.where(decided, VDD, 0.0)
    found = blocks.quantizer_thresholds(table, VDD)
    assert found == pytest.approx(trips, abs=blocks.TRIP_STEP / 2 + 1e-9)


def test_noise_takes_the_named_ota_only():
    path = CASES / "blocks_noise.txt"
    assert blocks.noise_variance(path, "xota1") == pytest.approx(3e-4 ** 2 + 2e-4 ** 2)
    assert blocks.noise_variance(path, "xcmfb1") == pytest.approx(1e-4 ** 2)
    with pytest.raises(MeasurementError, match="no noise of xota2"):
        blocks.noise_variance(path, "xota2")


def test_noise_file_missing_or_interleaved_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        blocks.noise_variance(tmp_path / "noise_ota1.txt", "xota1")
    path = tmp_path / "noise_ota1.txt"
    path.write_text((CASES / "blocks_noise.txt").read_text().replace(
        "1.000000e-06\n", "1.000000e-06Note: Starting dynamic gmin stepping\n", 1))
    with pytest.raises(MeasurementError, match="noise_ota1.txt"):
        blocks.noise_variance(path, "xota1")


def test_capacitances_of_one_side():
    found = blocks.capacitances((CASES / "blocks_netlist.spice").read_text())
    unit = 2e-15 * (11.2 + 0.15) ** 2
    assert found["int1_sampling_f"] == pytest.approx(4 * unit + 1e-15)
    assert found["int2_sampling_f"] == pytest.approx(2e-15 * (12.25 + 0.15) ** 2)
    assert found["resonator_f"] == pytest.approx(2e-15 * (2.36 + 0.15) ** 2)


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read_table(tmp_path / "loop.txt", ["time"])


def test_garbled_waveform_fails():
    with pytest.raises(MeasurementError, match="blocks_garbled.txt:6"):
        read_table(CASES / "blocks_garbled.txt", ["time"])


def test_waveform_holding_nan_fails():
    table = read_table(CASES / "blocks_nan.txt", ["time", "v(x1p)"])
    with pytest.raises(MeasurementError, match="x1p holds a value that is not a number"):
        blocks.held_samples(table, 2)


def test_truncated_waveform_fails(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text("time v(x1p) v(x1n)\n0 0.8 0.8\n1e-9 0.8\n")
    with pytest.raises(MeasurementError, match="fields"):
        read_table(path, ["time"])


@pytest.mark.parametrize("line", [
    "Error: incomplete or empty netlist",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-07",
    "noise simulation(s) aborted",
])
def test_simulator_errors_fail(tmp_path, line):
    log = tmp_path / "model_loop.log"
    log.write_text("Circuit: * loop filter\n" + line + "\n")
    with pytest.raises(MeasurementError):
        blocks.check_log(log)


def test_clean_log_passes(tmp_path):
    log = tmp_path / "model_loop.log"
    log.write_text("Circuit: * loop filter\nWarning: redefinition of .subckt cmfb, ignored\n")
    blocks.check_log(log)


def test_reset_residue_carried_as_a_share_of_the_last_output():
    drive = blocks.stimulus()
    x1, x2, y, _ = linear_loop(drive)
    # the reset leaves 2% of each output, which then enters the next one through the memory term
    memory, leak = 0.9, 0.02
    residue, carried = np.zeros(y.size), y.copy()
    for n in range(1, y.size):
        residue[n] = leak * carried[n - 1]
        carried[n] = y[n] + memory * residue[n]
    found = fit(drive, x1, x2, carried, residue)
    assert found["adder_memory"] == pytest.approx(memory, rel=1e-6)
    assert found["adder"]["reset_carry"] == pytest.approx(memory * leak, rel=1e-6)
