"""Figures taken from the modulator's transient waveforms."""

import numpy as np

FULL_SCALE = 0.8
LEVELS = 5


class MeasurementError(ValueError):
    """A waveform is missing, too short or not a number."""


def _checked(time, *signals):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise MeasurementError("the time axis is empty")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
        raise MeasurementError("the time axis is not finite and rising")
    checked = []
    for signal in signals:
        signal = np.asarray(signal, dtype=float)
        if signal.shape != time.shape:
            raise MeasurementError("a signal does not match the time axis")
        if not np.all(np.isfinite(signal)):
            raise MeasurementError("a signal holds a value that is not a number")
        checked.append(signal)
    return time, checked


def sample_instants(time, period, offset):
    """Instants offset + k * period that lie inside the record."""
    count = int(np.floor((time[-1] - offset) / period)) + 1
    if count < 1:
        raise MeasurementError("the record ends before the first sample")
    return offset + period * np.arange(count)


def cycle_codes(time, bits, period, offset, threshold):
    """Quantizer code of each cycle, -2 to 2, from its thermometer outputs."""
    if len(bits) != LEVELS - 1:
        raise MeasurementError("the quantizer has four outputs")
    time, bits = _checked(time, *bits)
    instants = sample_instants(time, period, offset)
    ones = sum((np.interp(instants, time, bit) > threshold).astype(int) for bit in bits)
    return ones - (LEVELS - 1) // 2


def code_volts(codes, full_scale=FULL_SCALE):
    """Differential DAC level of each code."""
    return np.asarray(codes, dtype=float) / ((LEVELS - 1) // 2) * full_scale


def dc_error_pct(codes, vid, start, count, full_scale=FULL_SCALE):
    """Mean DAC level over the window, minus the input, in % of full scale."""
    codes = np.asarray(codes)
    if start < 0 or count < 1 or codes.size < start + count:
        raise MeasurementError(f"need {start + count} cycles, have {codes.size}")
    mean = code_volts(codes[start:start + count], full_scale).mean()
    return abs(mean - vid) / full_scale * 100.0


def settled_cycle(samples, tolerance):
    """First cycle from which every column stays within tolerance of its last value.

    samples holds one row a cycle and one column a signal.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 2 or samples.shape[0] < 2:
        raise MeasurementError("need at least two cycles of samples")
    if not np.all(np.isfinite(samples)):
        raise MeasurementError("a sample is not a number")
    outside = np.any(np.abs(samples - samples[-1]) > tolerance, axis=1)
    late = np.nonzero(outside)[0]
    return 0 if late.size == 0 else int(late[-1]) + 1


def _high_spans(time, gate, threshold):
    high = gate > threshold
    edges = np.diff(high.astype(int))
    starts = list(np.nonzero(edges == 1)[0] + 1)
    ends = list(np.nonzero(edges == -1)[0] + 1)
    if high[0]:
        starts.insert(0, 0)
    if high[-1]:
        ends.append(high.size)
    return list(zip(starts, ends))


def changes_while_high(time, gate, signals, threshold):
    """Spans of gate high during which any signal crosses the threshold."""
    time, (gate, *signals) = _checked(time, gate, *signals)
    count = 0
    for start, end in _high_spans(time, gate, threshold):
        for signal in signals:
            level = signal[start:end] > threshold
            if level.size and np.any(level != level[0]):
                count += 1
                break
    return count


def least_lead(time, gate, signals, threshold, window):
    """Least time from a signal's last crossing to the rising edge of the gate's high span.

    Crossings from window before the edge to the end of the span count, so a crossing inside
    the span gives a negative lead. At least one crossing must occur.
    """
    time, (gate, *signals) = _checked(time, gate, *signals)
    crossings = []
    for signal in signals:
        level = signal > threshold
        crossings.extend(np.nonzero(level[1:] != level[:-1])[0] + 1)
    crossings = np.sort(time[np.array(crossings, dtype=int)])
    leads = []
    for start, end in _high_spans(time, gate, threshold):
        if start == 0:
            continue
        rise, fall = time[start], time[min(end, time.size - 1)]
        near = crossings[(crossings > rise - window) & (crossings <= fall)]
        if near.size:
            leads.append(rise - near[-1])
    if not leads:
        raise MeasurementError("no signal crossed near any rising edge of the gate")
    return float(min(leads))


def changes_outside(time, signals, threshold, period, opens, closes, start):
    """Threshold crossings after start that fall outside [opens, closes) of their cycle."""
    time, signals = _checked(time, *signals)
    count = 0
    for signal in signals:
        level = signal > threshold
        crossed = time[np.nonzero(level[1:] != level[:-1])[0] + 1]
        phase = np.mod(crossed[crossed >= start], period)
        count += int(np.count_nonzero((phase < opens) | (phase >= closes)))
    return count


def overlap_count(time, first, second, first_on, second_on):
    """Spans in which both are on; each *_on maps a signal to a bool array."""
    time, (first, second) = _checked(time, first, second)
    both = first_on(first) & second_on(second)
    edges = np.diff(both.astype(int))
    return int(np.count_nonzero(edges == 1) + (1 if both[0] else 0))


def element_spread(selects):
    """Largest difference in use between DAC elements; selects has a row a cycle."""
    selects = np.asarray(selects)
    if selects.ndim != 2 or selects.shape[0] < 1:
        raise MeasurementError("no selects")
    uses = selects.astype(int).sum(axis=0)
    return int(uses.max() - uses.min())


def codes_seen(codes):
    """How many different codes appear."""
    return int(np.unique(np.asarray(codes)).size)
