from pathlib import Path

import pytest

from modulator.fingers import merge
from modulator.measure import MeasurementError

CASE = (Path(__file__).parent / "cases" / "fingers.spice").read_text()


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def parameters(fields):
    return dict(field.split("=") for field in fields[6:])


def test_fingers_of_one_device_become_one_instance():
    merged = devices(merge(CASE))
    assert len(merged) == 2
    first = merged[0]
    assert first[1:5] == ["fold", "bias", "vss", "vss"]
    values = parameters(first)
    assert values["m"] == "2"
    # per finger, each net keeps its own area: fold had 0.9 + 0.9, vss 1.8 + 0.9
    assert float(values["ad"]) == pytest.approx(0.9)
    assert float(values["as"]) == pytest.approx(1.35)
    assert float(values["ps"]) == pytest.approx(10.2)


def test_other_width_stays_apart_and_continuation_is_joined():
    second = devices(merge(CASE))[1]
    values = parameters(second)
    assert values["w"] == "3.25"
    assert values["l"] == "2"
    assert values["m"] == "1"


def test_shorted_dummy_is_dropped_and_capacitors_kept():
    text = merge(CASE)
    assert "44.9" not in text
    assert "C0 fold vss 1.2f" in text
    assert text.splitlines()[-1] == ".ends"


def test_unknown_parameter_fails():
    with pytest.raises(MeasurementError):
        merge(CASE.replace("w=6.5 l=2\nX1", "w=6.5 l=2 sa=1\nX1"))


def test_missing_ends_fails():
    with pytest.raises(MeasurementError):
        merge(CASE.replace(".ends", ""))
