"""A drawn block's extracted netlist with the fingers of each transistor merged into one instance.

Magic extracts every finger of a multi-finger transistor as a device of its own, so the extracted
OTAs hold about ten times the schematic's devices, and each is evaluated at every time step. Fingers
of one model, width and length that share their gate and body and join the same two nets are one
device with m fingers; their drain and source areas and perimeters are summed per net and shared
out again, so the junctions and every capacitor of the extraction stay as they are. Dummies whose
terminals are all one net carry no current and no charge, so they are left out.

Usage: python3 -m modulator.fingers EXTRACTED.spice MERGED.spice
"""

import sys
from pathlib import Path

from modulator.measure import MeasurementError

GEOMETRY = ("ad", "as", "pd", "ps")


def logical_lines(text):
    """The netlist's lines with each continuation line joined to the one before."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def transistor(fields):
    """(drain, gate, source, body, model, parameters) of an X line naming a kit MOSFET, else None."""
    models = [index for index, field in enumerate(fields) if "fet_01v8" in field.lower()]
    if not models:
        return None
    if models != [5]:
        raise MeasurementError(f"unexpected transistor line: {' '.join(fields)}")
    parameters = {}
    for field in fields[6:]:
        key, equals, value = field.partition("=")
        if not equals:
            raise MeasurementError(f"unexpected parameter {field!r} in: {' '.join(fields)}")
        parameters[key.lower()] = value
    # Magic writes exactly these, and any other would be lost in the merge
    if set(parameters) != set(("w", "l") + GEOMETRY):
        raise MeasurementError(f"parameters other than w, l, ad, as, pd, ps in: {' '.join(fields)}")
    drain, gate, source, body, model = fields[1:6]
    return drain, gate, source, body, model, parameters


def merged_body(lines):
    """The lines of one subcircuit body, transistors merged, other lines as they were."""
    groups = {}
    kept = []
    for line in lines:
        fields = line.split()
        device = transistor(fields) if fields and fields[0][:1].lower() == "x" else None
        if device is None:
            kept.append(line)
            continue
        drain, gate, source, body, model, parameters = device
        if drain == gate == source == body:
            continue
        ends = tuple(sorted((drain, source)))
        key = (model, parameters["w"], parameters["l"], gate, body, ends)
        if key not in groups:
            groups[key] = {"name": fields[0], "count": 0, "area": [0.0, 0.0], "perimeter": [0.0, 0.0]}
            kept.append(key)
        group = groups[key]
        group["count"] += 1
        # side 0 is the merged device's drain
        first, second = (0, 1) if drain == ends[0] else (1, 0)
        group["area"][first] += float(parameters["ad"])
        group["perimeter"][first] += float(parameters["pd"])
        group["area"][second] += float(parameters["as"])
        group["perimeter"][second] += float(parameters["ps"])
    out = []
    for item in kept:
        if isinstance(item, str):
            out.append(item)
            continue
        model, width, length, gate, body, (drain, source) = item
        group = groups[item]
        count = group["count"]
        area = [value / count for value in group["area"]]
        perimeter = [value / count for value in group["perimeter"]]
        out.append(f"{group['name']} {drain} {gate} {source} {body} {model}"
                   f" ad={area[0]:.6g} pd={perimeter[0]:.6g} as={area[1]:.6g} ps={perimeter[1]:.6g}"
                   f" w={width} l={length} m={count}")
    return out


def merge(text):
    out = []
    body = None
    for line in logical_lines(text):
        keyword = line.split()[0].lower() if line.split() else ""
        if keyword == ".subckt":
            if body is not None:
                raise MeasurementError("nested .subckt")
            out.append(line)
            body = []
        elif keyword == ".ends":
            if body is None:
                raise MeasurementError(".ends without .subckt")
            out.extend(merged_body(body))
            out.append(line)
            body = None
        elif body is not None:
            body.append(line)
        else:
            out.append(line)
    if body is not None:
        raise MeasurementError("a .subckt has no .ends")
    return "\n".join(out) + "\n"


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__.strip().splitlines()[-1])
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    try:
        text = source.read_text()
    except OSError as error:
        sys.exit(f"cannot read {source}: {error}")
    try:
        merged = merge(text)
    except MeasurementError as error:
        sys.exit(f"{source}: {error}")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(merged)


if __name__ == "__main__":
    main()
