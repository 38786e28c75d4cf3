"""Loop coefficients read back from the whole modulator's own waveforms."""

import numpy as np

from modulator import blocks
from modulator.measure import MeasurementError

PERIOD = blocks.PERIOD
# x1, x2 and the adder output are read where the block run reads them, at the end of phase 1
HOLD_OFFSET = blocks.HOLD_OFFSET
RESET_OFFSET = blocks.RESET_OFFSET
# the selects are valid while ph2dac is high
SELECT_OFFSET = 45e-9
STATE_NODES = ["xdut.x1p", "xdut.x1n", "xdut.x2p", "xdut.x2n", "xdut.vp", "xdut.vn"]
INPUT_NODES = ["vinp", "vinn"]
SELECT_NODES = [f"xdut.sel{unit}" for unit in range(4)]
PHASE_NODES = ["xdut.ph1d", "xdut.ph2d"]
NODES = STATE_NODES + INPUT_NODES + SELECT_NODES + PHASE_NODES

# Rows name these four, each against the block run's value at the same corner.
READ_BACK = {
    "g": ("int1", "resonator_gain"),
    "int2_gain": ("int2", "gain"),
    "a1": ("adder", "x1_gain"),
    "a2": ("adder", "x2_gain"),
}


def column(table, node):
    name = f"v({node})"
    signal = table[name] if name in table else table.get(node)
    if signal is None:
        raise MeasurementError(f"the waveforms lack {node}")
    if not np.all(np.isfinite(signal)):
        raise MeasurementError(f"{node} holds a value that is not a number")
    return signal


def falling_edges(time, signal, threshold, cycles, offset):
    """The first fall through threshold after offset into each of the given cycles."""
    edges = []
    for cycle in cycles:
        start = cycle * PERIOD + offset
        window = (time >= start) & (time < start + PERIOD)
        values, instants = signal[window], time[window]
        crossed = np.nonzero((values[:-1] >= threshold) & (values[1:] < threshold))[0]
        if crossed.size == 0:
            raise MeasurementError(f"no falling edge in cycle {cycle}")
        index = crossed[0]
        share = (values[index] - threshold) / (values[index] - values[index + 1])
        edges.append(instants[index] + share * (instants[index + 1] - instants[index]))
    return np.array(edges)


def sampled(table, vdd, start):
    """x1, x2, y, both inputs, selects and reset residue of every cycle from start on."""
    time = table["time"]
    cycles = int(round((time[-1] - HOLD_OFFSET) // PERIOD)) + 1
    if cycles - start < 16:
        raise MeasurementError(f"{cycles} cycles in the record, too few after the start at {start}")
    held = HOLD_OFFSET + PERIOD * np.arange(cycles)
    reset = RESET_OFFSET + PERIOD * np.arange(cycles)
    def difference(p, n, instants):
        return np.interp(instants, time, column(table, p) - column(table, n))
    x1 = difference("xdut.x1p", "xdut.x1n", held)
    x2 = difference("xdut.x2p", "xdut.x2n", held)
    y = difference("xdut.vp", "xdut.vn", held)
    residue = difference("xdut.vp", "xdut.vn", reset)
    # Integrator 1 takes the input when ph1d falls, the adder when ph2d falls half a cycle before.
    kept = slice(start, cycles)
    ph1d = falling_edges(time, column(table, "xdut.ph1d"), vdd / 2, range(start, cycles), 0.0)
    ph2d = falling_edges(time, column(table, "xdut.ph2d"), vdd / 2, range(start - 1, cycles - 1),
                         PERIOD / 2)
    u1 = difference("vinp", "vinn", ph1d)
    u0 = difference("vinp", "vinn", ph2d)
    instants = SELECT_OFFSET + PERIOD * np.arange(cycles)
    selects = np.column_stack([np.interp(instants, time, column(table, node)) > vdd / 2
                               for node in SELECT_NODES])
    return {"x1": x1[kept], "x2": x2[kept], "y": y[kept], "u1": u1, "u0": u0,
            "selects": np.where(selects[kept], 1.0, -1.0),
            # the reset before y[n] ends in cycle n - 1
            "residue": residue[start - 1:cycles - 1]}


def fit(table, vdd, start):
    """The loop's equations fitted over the record, with the same columns as the block run.

    A state that carries nothing, such as a grounded x2, gets zero for its coefficients, so the
    rows fail on it rather than the run stopping.
    """
    samples = sampled(table, vdd, start)
    figures = blocks.fit_loop(samples["x1"], samples["x2"], samples["y"], samples["u1"],
                              samples["u0"], samples["selects"], samples["residue"], strict=False)
    return {name: float(figures[group][key]) for name, (group, key) in READ_BACK.items()}


def deviations_pct(read, block_figures):
    """Each read-back coefficient against the block run's, in % of the latter with its sign."""
    result = {}
    for name, (group, key) in READ_BACK.items():
        reference = float(block_figures[group][key])
        if reference == 0:
            raise MeasurementError(f"the block run gives {group}.{key} = 0")
        result[name] = 100.0 * (read[name] - reference) / abs(reference)
    return result
