import numpy as np
import pytest

from modulator import dcbench
from modulator.measure import MeasurementError

VDD = 1.8
PERIOD = dcbench.PERIOD


def quiet_table(code=1, cycles=dcbench.CYCLES + 1, settle=3):
    """A record of a loop that holds one code, its states settling after a few cycles.

    The selects rotate as the DWA's do, at 2 ns into each cycle.
    """
    time = np.arange(0, cycles * PERIOD, 0.5e-9)
    phase = time % PERIOD
    cycle = np.floor((time - 2e-9) / PERIOD).astype(int)
    table = {"time": time}
    for level in range(4):
        table[f"v(q{level + 1})"] = np.full(time.size, VDD if level < code + 2 else 0.0)
    ph2dac = np.where(phase > 29.5e-9, VDD, 0.0)
    table["v(xdut.ph2dac)"] = ph2dac
    count = code + 2
    for unit in range(4):
        selected = (unit - cycle * count) % 4 < count
        table[f"v(xdut.sel{unit})"] = np.where(selected, VDD, 0.0)
        on_p = np.where(selected, ph2dac, 0.0)
        on_n = np.where(selected, 0.0, ph2dac)
        table[f"v(xdut.dacp{unit})"] = on_p
        table[f"v(xdut.dacpb{unit})"] = VDD - on_p
        table[f"v(xdut.dacn{unit})"] = on_n
        table[f"v(xdut.dacnb{unit})"] = VDD - on_n
    ramp = np.clip(time / (settle * PERIOD), 0, 1)
    for name in ("x1p", "x1n", "x2p", "x2n", "vp", "vn"):
        table[f"v(xdut.{name})"] = 0.8 * ramp
    for name, level in (("nbias", 0.68), ("pbias", 0.51), ("ncas", 0.95), ("pcas", 0.82)):
        table[f"v(xdut.{name})"] = level * ramp
    return table


def test_held_code_matches_its_level():
    found = dcbench.figures(quiet_table(code=1), 0.4, VDD)
    assert found["error_pct"] == pytest.approx(0.0)
    assert found["mean_code_v"] == pytest.approx(0.4)
    assert found["sel_change_in_ph2dac"] == 0
    assert found["dac_overlap"] == 0
    assert found["sel_margin_ns"] == pytest.approx(27.5)


def test_wrong_sign_is_a_large_error():
    found = dcbench.figures(quiet_table(code=-1), 0.4, VDD)
    assert found["error_pct"] == pytest.approx(100.0)


def test_startup_counts_the_slow_settling():
    assert dcbench.figures(quiet_table(settle=3), 0.4, VDD)["startup_cycles"] == 3
    assert dcbench.figures(quiet_table(settle=20), 0.4, VDD)["startup_cycles"] == 20


def test_select_moving_in_ph2dac_is_counted():
    table = quiet_table()
    time = table["time"]
    late = (time > 40 * PERIOD + 35e-9) & (time < 40 * PERIOD + 40e-9)
    table["v(xdut.sel3)"] = np.where(late, VDD - table["v(xdut.sel3)"], table["v(xdut.sel3)"])
    found = dcbench.figures(table, 0.4, VDD)
    assert found["sel_change_in_ph2dac"] == 1
    assert found["sel_margin_ns"] == pytest.approx(-10.5)


def test_both_references_on_is_counted_after_reset_only():
    table = quiet_table()
    time = table["time"]
    for start in (1 * PERIOD, 50 * PERIOD):
        span = (time > start + 35e-9) & (time < start + 36e-9)
        table["v(xdut.dacn0)"] = np.where(span, VDD, table["v(xdut.dacn0)"])
    assert dcbench.figures(table, 0.4, VDD)["dac_overlap"] == 1


def test_short_record_fails():
    table = quiet_table(cycles=100)
    with pytest.raises(MeasurementError):
        dcbench.figures(table, 0.4, VDD)


def late_selects(table, cycle, at):
    """Delay a cycle's rotation of the selects from 2 ns to `at` into the cycle."""
    time = table["time"]
    span = (time >= cycle * PERIOD + 2e-9) & (time < cycle * PERIOD + at)
    for unit in range(4):
        select = table[f"v(xdut.sel{unit})"]
        before = select[np.searchsorted(time, cycle * PERIOD + 1e-9)]
        table[f"v(xdut.sel{unit})"] = np.where(span, before, select)


def test_select_margin_is_the_latest_change():
    table = quiet_table()
    late_selects(table, 30, 26e-9)
    late_selects(table, 60, 28e-9)
    assert dcbench.figures(table, 0.4, VDD)["sel_margin_ns"] == pytest.approx(1.5)
    table = quiet_table()
    late_selects(table, 30, 28e-9)
    late_selects(table, 60, 26e-9)
    assert dcbench.figures(table, 0.4, VDD)["sel_margin_ns"] == pytest.approx(1.5)


def test_selects_that_never_move_fail():
    table = quiet_table(code=2)
    with pytest.raises(MeasurementError):
        dcbench.figures(table, 0.8, VDD)


def test_agreement_only_at_the_dc_points_of_a_corner():
    assert dcbench.agreement_judged(0.4, -1)
    assert dcbench.agreement_judged(-0.4, -1)
    assert not dcbench.agreement_judged(0.3, -1)
    assert not dcbench.agreement_judged(-0.3, -1)
    assert not dcbench.agreement_judged(0.4, 2)


def test_decision_outside_its_window_is_counted():
    table = quiet_table()
    time = table["time"]
    # a flip early in phase 2, undone by the next decision, and a decision in its window
    flipped = (time >= 70 * PERIOD + 28.9e-9) & (time < 71 * PERIOD + 26e-9)
    table["v(q4)"] = np.where(flipped, VDD, table["v(q4)"])
    decided = (time >= 90 * PERIOD + 26e-9) & (time < 91 * PERIOD + 26e-9)
    table["v(q1)"] = np.where(decided, 0.0, table["v(q1)"])
    assert dcbench.figures(table, 0.4, VDD)["late_decisions"] == 1
    assert dcbench.figures(quiet_table(), 0.4, VDD)["late_decisions"] == 0
