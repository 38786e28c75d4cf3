"""Writes doc/dc_third_corners.rst from the runs of `make dc-third-corners`.

Usage: python3 doc/dc_third_table.py build/records/third ss_hot:0.3 ss_cold:-0.3 ff_cold:0.3
"""

import csv
import sys
from pathlib import Path

# figure rows of the dc bench, as signoff's values.csv names them, with the limit each must meet
# and the format of its figure
ROWS = [
    ("dc_corners", "error %", "at most 2", "{:.2f}"),
    ("startup", "start-up cycles", "at most 16", "{:.0f}"),
    ("dac_select_timing", "select changes in ph2dac", "0", "{:.0f}"),
    ("dac_break_before_make", "DAC overlaps", "0", "{:.0f}"),
    ("dac_select_margin", "select margin, ns", "at least 0.5", "{:.2f}"),
    ("late_decisions", "decisions outside their window", "0", "{:.0f}"),
]


def values(folder):
    path = folder / "spec" / "values.csv"
    try:
        with open(path) as handle:
            table = {row["row"]: row for row in csv.DictReader(handle)}
    except OSError as error:
        raise SystemExit(f"cannot read {path}: {error}")
    missing = [name for name, *_ in ROWS if name not in table]
    if missing:
        raise SystemExit(f"{path} lacks {', '.join(missing)}")
    return table


def main():
    root = Path(sys.argv[1])
    points = [point.split(":") for point in sys.argv[2:]]
    if not points:
        raise SystemExit("no corner:vid points given")
    try:
        commit = (root / "commit").read_text().strip()
    except OSError as error:
        raise SystemExit(f"cannot read the commit of the runs: {error}")
    tables = {corner: values(root / corner) for corner, _ in points}
    # signoff keeps an extraction folder for every block that it simulated from its layout
    drawn = sorted({path.name for corner, _ in points for path in (root / corner / "cells").glob("*")
                    if path.is_dir()})
    netlist = (f"{' and '.join(drawn)} from their extracted layouts and the other blocks on the schematic"
               if drawn else "every block on the schematic")

    print("DC points at 0.3 V outside tt")
    print("=============================")
    print()
    print("This file is written by ``doc/dc_third_table.py`` from ``make dc-third-corners``. Do not edit it.")
    print()
    print("The plus and minus 0.4 V points are DAC levels, where a loop with dead integrators still outputs")
    print("the right code, so each corner outside tt also gets one 0.3 V point, one polarity a corner.")
    print("These runs are too long for CI's time and are made by hand. The table below comes from commit")
    print(f"{commit}, with {netlist}, in ``{root}``.")
    print()
    print(".. list-table::")
    print("   :header-rows: 1")
    print()
    print("   * - Figure")
    print("     - Limit")
    for corner, vid in points:
        print(f"     - {corner}, {vid} V")
    for name, label, limit, form in ROWS:
        print(f"   * - {label}")
        print(f"     - {limit}")
        for corner, _ in points:
            print(f"     - {form.format(float(tables[corner][name]['value']))}")


if __name__ == "__main__":
    main()
