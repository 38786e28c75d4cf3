"""Loop coefficients from the capacitors in the corner's netlist, run by signoff as a command bench."""

import os
import re
import sys
from pathlib import Path

from modulator.fingers import logical_lines
from modulator.measure import MeasurementError

MIM = "sky130_fd_pr__cap_mim_m3_1"
# kit MIM: 2 fF/um2 times (w + 0.15 um)(l + 0.15 um), no perimeter term
FARADS_PER_UM2 = 2e-15
EDGE_UM = 0.15

PLAN = {
    "input_gain": 1.0,
    "resonator_g": 0.013,
    "integrator2_gain": 1.0,
    "a1_over_e": 0.503,
    "a2_over_e": 0.208,
    "inverse_e": 0.5,
}

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise MeasurementError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def read_subckts(text):
    """Device lines of every subcircuit, continuation lines joined, by lower-case name."""
    subckts = {}
    name = None
    for line in logical_lines(text):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            name = fields[1].lower()
            body = []
        elif keyword == ".ends" and name:
            if name in subckts and subckts[name] != body:
                subckts[name] = None
            elif subckts.get(name, body) is not None:
                subckts[name] = body
            name = None
        elif name:
            body.append(fields)
    return subckts


def _parameters(fields):
    return {key.lower(): value for key, _, value in
            (field.partition("=") for field in fields if "=" in field)}


def _microns(value):
    number = spice_number(value)
    # extracted netlists may give metres
    return number * 1e6 if number < 1e-3 else number


def branch(devices, first, second):
    """Capacitance between two nets: kit MIM instances and any plain capacitors."""
    total = 0.0
    for fields in devices:
        name = fields[0].lower()
        nets = {fields[1].lower(), fields[2].lower()} if len(fields) > 2 else set()
        if nets != {first, second}:
            continue
        if name.startswith("x") and MIM in (field.lower() for field in fields):
            values = _parameters(fields)
            try:
                width, length = _microns(values["w"]), _microns(values["l"])
            except KeyError as error:
                raise MeasurementError(f"{name}: no {error} on a MIM capacitor") from error
            count = spice_number(values.get("m", "1")) * spice_number(values.get("mult", "1"))
            total += count * FARADS_PER_UM2 * (width + EDGE_UM) * (length + EDGE_UM)
        elif name.startswith("c"):
            total += spice_number(fields[3])
    return total


def _ratio(numerator, denominator, what):
    if numerator <= 0 or denominator <= 0:
        raise MeasurementError(f"{what}: no capacitor found")
    return numerator / denominator


def side(subckts, p, n):
    """Coefficients of one side; p and n name that side's nets and its opposite output."""
    try:
        first, second, adder = subckts["integrator1"], subckts["integrator2"], subckts["adder"]
    except KeyError as error:
        raise MeasurementError(f"the netlist has no subcircuit {error}") from error
    for name, body in (("integrator1", first), ("integrator2", second), ("adder", adder)):
        if body is None:
            raise MeasurementError(f"the netlist defines {name} twice, differently")
    integration = branch(first, f"sum{p}", f"x1{p}")
    units = sum(branch(first, f"top{p}", f"bot{p}{unit}") for unit in range(4))
    feedback = branch(adder, f"sum{p}", f"v{n}")
    return {
        "input_gain": _ratio(units, integration, "input units"),
        "resonator_g": _ratio(branch(first, f"top{p}", f"botr{p}"), integration, "resonator"),
        "integrator2_gain": _ratio(branch(second, f"top{p}", f"bot{p}"),
                                   branch(second, f"sum{p}", f"x2{p}"), "integrator 2"),
        "a1_over_e": _ratio(branch(adder, f"sum{p}", f"b1{p}"), feedback, "adder x1 branch"),
        "a2_over_e": _ratio(branch(adder, f"sum{p}", f"b2{p}"), feedback, "adder x2 branch"),
        "inverse_e": _ratio(branch(adder, f"sum{p}", f"bu{p}"), feedback, "adder input branch"),
    }


def unit_spread(text):
    """Integrator 1's DAC units, bottom plate to top plate with their wiring: the worse side's
    (largest - smallest) / mean in %."""
    first = read_subckts(text).get("integrator1")
    if first is None:
        raise MeasurementError("the netlist has no single subcircuit integrator1")
    spreads = []
    for p in "pn":
        units = []
        for unit in range(4):
            value = branch(first, f"top{p}", f"bot{p}{unit}")
            if value <= 0:
                raise MeasurementError(f"DAC unit bot{p}{unit}: no capacitor found")
            units.append(value)
        spreads.append(100 * (max(units) - min(units)) / (sum(units) / len(units)))
    return max(spreads)


def coefficients(text):
    """Each coefficient from the side that lies further from the plan."""
    subckts = read_subckts(text)
    sides = [side(subckts, "p", "n"), side(subckts, "n", "p")]
    return {name: max((values[name] for values in sides), key=lambda value: abs(value / PLAN[name] - 1))
            for name in PLAN}


def main():
    path = Path(os.environ["SIGNOFF_NETLIST"])
    try:
        text = path.read_text()
    except OSError as error:
        sys.exit(f"cannot read {path}: {error}")
    for name, value in coefficients(text).items():
        print(f"{name} = {value:.6g}")
        print(f"{name}_error_pct = {100 * (value / PLAN[name] - 1):.4g}")
    print(f"dac_unit_spread_pct = {unit_spread(text):.4g}")


if __name__ == "__main__":
    main()
