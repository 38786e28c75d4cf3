"""Prints signoff's results table of a run with the source of every figure, for the README.

Usage: python3 doc/results_table.py build/signoff/modulator/spec/table.md
"""

import sys
import tomllib
from pathlib import Path

CONFIGS = ("signoff/modulator.limits.toml", "signoff/modulator.toml")

CORE = "the analog core extracted"
SOURCES = {
    "model": f"model, on block runs with {CORE}",
    "loop1": "extracted OTA1 and bias",
    "loop2": "extracted OTA2 and bias, hand-wired network",
    "loop_adder": "extracted adder OTA and bias, hand-wired network",
    "settling": (
        "extracted integrator 1, bias, integrator 2 and adder, schematic clock generator and drivers;"
        " timed from ph2dac's rise, about 2.4 ns after phase 2 begins at ss_hot, for the loop's largest"
        " x1 step in clocked operation"
    ),
    "dc": f"transistors, {CORE}",
    "power": f"transistors, {CORE}",
    "coefficients": "netlist capacitors of the extracted integrators and adder",
    "ota_op": "extracted OTAs and bias, schematic device replicas",
    "dwa": "RTL in Icarus",
    "dwa_flow": "routed netlist, OpenROAD",
}
SCHEMATIC = "schematic"


def row_sources():
    """Source of each row, keyed by the text that signoff's table shows for it."""
    sources = {}
    for path in CONFIGS:
        for row in tomllib.loads(Path(path).read_text()).get("spec", []):
            bench = row["figure"].split(".")[0]
            source = SOURCES.get(bench, SCHEMATIC)
            if row["figure"].startswith("power.readback_"):
                source = f"fit on the whole modulator's waveforms against its own block run, {CORE}"
            if row["figure"] == "dc.agreement_pct":
                source = f"model against the transistors, {CORE}"
            sources[row.get("about", row["name"])] = source
            sources[row["name"]] = source
    return sources


def main():
    lines = Path(sys.argv[1]).read_text().splitlines()
    if len(lines) < 3 or not lines[0].startswith("| Row |"):
        sys.exit(f"{sys.argv[1]} is not a signoff results table")
    sources = row_sources()
    print(lines[0] + " Source |")
    print(lines[1] + "---|")
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if cells[0] not in sources:
            sys.exit(f"no row of the configuration reads {cells[0]!r}")
        print(line + f" {sources[cells[0]]} |")


if __name__ == "__main__":
    main()
