import numpy as np
import pytest

from modulator import measure
from modulator.measure import MeasurementError
from modulator.waves import read_table

PERIOD = 50e-9


def thermometer(codes, time, delay=27e-9):
    """Four quantizer outputs that show each cycle's code from delay into the cycle."""
    bits = np.zeros((4, time.size))
    for cycle, code in enumerate(codes):
        start = cycle * PERIOD + delay
        span = (time >= start) & (time < start + PERIOD)
        for level in range(code + 2):
            bits[level, span] = 1.8
    return list(bits)


def test_codes_known_answer():
    codes = [-2, -1, 0, 1, 2, 2, -2]
    time = np.linspace(0, len(codes) * PERIOD + 30e-9, 4000)
    found = measure.cycle_codes(time, thermometer(codes, time), PERIOD, 45e-9, 0.9)
    assert list(found[:len(codes)]) == codes


def test_codes_sampled_before_the_decision_lag_a_cycle():
    codes = [2, -2, 2, -2]
    time = np.linspace(0, 5 * PERIOD, 4000)
    early = measure.cycle_codes(time, thermometer(codes, time), PERIOD, 10e-9, 0.9)
    assert list(early[1:4]) == codes[:3]


def test_codes_need_four_outputs():
    time = np.linspace(0, PERIOD, 10)
    with pytest.raises(MeasurementError):
        measure.cycle_codes(time, [time] * 3, PERIOD, 0, 0.9)


def test_codes_reject_a_garbled_sample():
    time = np.linspace(0, 2 * PERIOD, 100)
    bits = thermometer([1, 1], time)
    bits[2][40] = np.nan
    with pytest.raises(MeasurementError):
        measure.cycle_codes(time, bits, PERIOD, 45e-9, 0.9)


def test_error_known_answer():
    codes = [1, 2] * 10
    assert measure.dc_error_pct(codes, 0.6, 0, 20) == pytest.approx(0.0)
    assert measure.dc_error_pct(codes, 0.3, 0, 20) == pytest.approx(37.5)
    assert measure.dc_error_pct(codes, -0.6, 0, 20) == pytest.approx(150.0)


def test_error_window_skips_the_start():
    codes = [-2] * 16 + [2] * 128
    assert measure.dc_error_pct(codes, 0.8, 16, 128) == pytest.approx(0.0)
    assert measure.dc_error_pct(codes, 0.8, 0, 128) == pytest.approx(25.0)


def test_error_needs_the_whole_window():
    with pytest.raises(MeasurementError):
        measure.dc_error_pct([0] * 100, 0.0, 16, 128)


def test_settled_cycle_takes_the_latest_signal_in_either_order():
    fast = np.array([0.5, 0.8, 0.8, 0.8, 0.8, 0.8])
    slow = np.array([0.0, 0.2, 0.5, 0.79, 0.8, 0.8])
    assert measure.settled_cycle(np.column_stack([fast, slow]), 0.02) == 3
    assert measure.settled_cycle(np.column_stack([slow, fast]), 0.02) == 3
    assert measure.settled_cycle(np.column_stack([fast, fast]), 0.02) == 1


def test_settled_cycle_counts_a_late_excursion():
    samples = np.array([[0.0], [0.8], [0.8], [0.5], [0.8], [0.8]])
    assert measure.settled_cycle(samples, 0.01) == 4


def test_settled_cycle_rejects_nan():
    with pytest.raises(MeasurementError):
        measure.settled_cycle(np.array([[0.1], [np.nan]]), 0.01)


def test_changes_while_high():
    time = np.linspace(0, 100e-9, 1001)
    gate = np.where((time % 50e-9) > 30e-9, 1.8, 0.0)
    quiet = np.where(time > 20e-9, 1.8, 0.0)
    moving = np.where(time > 90e-9, 1.8, 0.0)
    assert measure.changes_while_high(time, gate, [quiet], 0.9) == 0
    assert measure.changes_while_high(time, gate, [quiet, moving], 0.9) == 1
    assert measure.changes_while_high(time, gate, [moving, quiet], 0.9) == 1


def test_changes_outside_their_window_after_start():
    period = 50e-9
    time = np.arange(0, 10 * period, 0.1e-9)

    def edges(*moments):
        return np.sum([time >= moment for moment in moments], axis=0) % 2 * 1.0

    decided = edges(1 * period + 26e-9, 3 * period + 25.5e-9, 4 * period + 27e-9)
    stray = edges(6 * period + 30e-9, 7 * period + 26e-9)
    early = edges(0.2 * period, 0.4 * period)
    assert measure.changes_outside(time, [decided], 0.5, period, 25e-9, 27.5e-9, period) == 0
    assert measure.changes_outside(time, [decided, stray], 0.5, period, 25e-9, 27.5e-9, period) == 1
    assert measure.changes_outside(time, [stray, decided], 0.5, period, 25e-9, 27.5e-9, period) == 1
    assert measure.changes_outside(time, [early], 0.5, period, 25e-9, 27.5e-9, period) == 0
    assert measure.changes_outside(time, [early], 0.5, period, 25e-9, 27.5e-9, 0.0) == 2
    with pytest.raises(MeasurementError):
        measure.changes_outside(time, [np.full(time.size, np.nan)], 0.5, period, 25e-9, 27.5e-9, 0.0)


def test_overlap_count():
    time = np.linspace(0, 10, 11)
    pmos_gate = np.array([1.8, 1.8, 0, 0, 1.8, 1.8, 1.8, 0, 0, 1.8, 1.8])
    nmos_gate = np.array([0, 0, 0, 1.8, 1.8, 0, 0, 1.8, 0, 0, 0])
    def pmos_on(gate):
        return gate < 1.4
    def nmos_on(gate):
        return gate > 0.4
    assert measure.overlap_count(time, pmos_gate, nmos_gate, pmos_on, nmos_on) == 2
    assert measure.overlap_count(time, pmos_gate, np.zeros(11), pmos_on, nmos_on) == 0


def test_element_spread_and_codes_seen():
    selects = np.array([[1, 1, 0, 0], [0, 0, 1, 1], [1, 0, 0, 0]])
    assert measure.element_spread(selects) == 1
    assert measure.element_spread(selects[:, ::-1]) == 1
    assert measure.element_spread(np.array([[1, 1, 1, 0]] * 3)) == 3
    assert measure.codes_seen([-2, -1, 0, 1, 2, 2]) == 5
    assert measure.codes_seen([0, 0, 1]) == 2


def test_read_table(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(q1) v(q2)\n0 0 1.8\n1e-9 1.8 0\n2e-9 1.8 1.8\n")
    table = read_table(path, ["time", "v(q1)"])
    assert table["v(q2)"][1] == 0.0


def test_read_table_fails_on_missing_or_garbled(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(q1)\n0 0\n1e-9 1.8\n2e-9 1.8\n")
    with pytest.raises(MeasurementError):
        read_table(path, ["v(q2)"])
    path.write_text("time v(q1)\n0 0\n1e-9 oops\n2e-9 1.8\n")
    with pytest.raises(MeasurementError):
        read_table(path, ["v(q1)"])
    path.write_text("time v(q1)\n0 0\n1e-9\n2e-9 1.8\n")
    with pytest.raises(MeasurementError):
        read_table(path, ["v(q1)"])
    with pytest.raises(MeasurementError):
        read_table(tmp_path / "absent.txt", ["time"])
