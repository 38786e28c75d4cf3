import math

import numpy as np
import pytest

from modulator import model, readback
from modulator.measure import MeasurementError

VDD = 1.8
STEP = 0.25e-9
CYCLES = 80
START = 16


def record(blocks, crossed=False, dead=False):
    """Waveforms of the model's own loop as the power run would save them, one level per cycle."""
    phases = np.arange(CYCLES) + 0.5
    u1 = 0.713 * np.sin(2 * np.pi * phases / 64)
    u0 = np.concatenate([[0.0], u1[:-1]])
    _, y, x1, x2, units = model.simulate(blocks, u0, u1, states=True)
    if dead:
        x2 = np.zeros_like(x2)
    if crossed:
        x2 = -x2
    time = np.arange(0, CYCLES * readback.PERIOD, STEP)
    cycle = np.minimum((time // readback.PERIOD).astype(int), CYCLES - 1)
    within = time - cycle * readback.PERIOD
    def split(values):
        return 0.8 + values[cycle] / 2, 0.8 - values[cycle] / 2
    table = {"time": time}
    for name, values in (("x1", x1), ("x2", x2)):
        table[f"v(xdut.{name}p)"], table[f"v(xdut.{name}n)"] = split(values)
    # the adder resets in phase 2
    held = np.where(within < 25e-9, y[cycle], 0.0)
    table["v(xdut.vp)"], table["v(xdut.vn)"] = 0.8 + held / 2, 0.8 - held / 2
    # the input steps in the middle of phase 1 and holds for a cycle
    level = np.where(within >= 12e-9, u1[cycle], u1[np.maximum(cycle - 1, 0)])
    table["v(vinp)"], table["v(vinn)"] = 0.8 + level / 2, 0.8 - level / 2
    for unit in range(4):
        on = units[cycle, unit] & (within >= 27.5e-9)
        table[f"v(xdut.sel{unit})"] = np.where(on, VDD, 0.0)
    table["v(xdut.ph1d)"] = np.where(within < 25.3e-9, VDD, 0.0)
    table["v(xdut.ph2d)"] = np.where((within >= 25.8e-9) | (within < 0.3e-9), VDD, 0.0)
    return table


@pytest.fixture
def blocks():
    return model.nominal_blocks()


def test_known_coefficients_come_back(blocks):
    read = readback.fit(record(blocks), VDD, START)
    assert read["g"] == pytest.approx(blocks["int1"]["resonator_gain"], rel=1e-3)
    assert read["int2_gain"] == pytest.approx(blocks["int2"]["gain"], rel=1e-4)
    assert read["a1"] == pytest.approx(blocks["adder"]["x1_gain"], rel=1e-4)
    assert read["a2"] == pytest.approx(blocks["adder"]["x2_gain"], rel=1e-4)
    assert all(abs(value) < 0.1 for value in readback.deviations_pct(read, blocks).values())


def test_crossed_resonator_reads_with_the_wrong_sign(blocks):
    deviations = readback.deviations_pct(readback.fit(record(blocks, crossed=True), VDD, START),
                                         blocks)
    assert deviations["g"] == pytest.approx(-200, abs=5)
    assert deviations["a2"] == pytest.approx(-200, abs=5)


def test_dead_integrator_reads_as_no_gain(blocks):
    deviations = readback.deviations_pct(readback.fit(record(blocks, dead=True), VDD, START), blocks)
    assert deviations["int2_gain"] == pytest.approx(-100, abs=1)


def test_a_missing_waveform_fails(blocks):
    table = record(blocks)
    del table["v(xdut.x2n)"]
    with pytest.raises(MeasurementError, match="x2n"):
        readback.fit(table, VDD, START)


def test_a_garbled_waveform_fails(blocks):
    table = record(blocks)
    table["v(xdut.vp)"][400] = math.nan
    with pytest.raises(MeasurementError, match="not a number"):
        readback.fit(table, VDD, START)


def test_a_record_without_phase_edges_fails(blocks):
    table = record(blocks)
    table["v(xdut.ph1d)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasurementError, match="falling edge"):
        readback.fit(table, VDD, START)


def test_a_short_record_fails(blocks):
    table = {name: values[: len(values) // 4] for name, values in record(blocks).items()}
    with pytest.raises(MeasurementError, match="too few"):
        readback.fit(table, VDD, START)
