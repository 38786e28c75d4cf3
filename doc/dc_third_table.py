"""Writes doc/dc_third_corners.rst from the runs of `make dc-third-corners`.

Usage: python3 doc/dc_third_table.py build/records/third ss_hot:0.3 ss_cold:-0.3 ff_cold:0.3
"""

import csv
import subprocess
import sys
from pathlib import Path

# figure rows of the dc bench, as signoff's values.csv names them, with the limit each must meet
ROWS = [
    ("dc_corners", "error %", "at most 2"),
    ("startup", "start-up cycles", "at most 16"),
    ("dac_select_timing", "select changes in ph2dac", "0"),
    ("dac_break_before_make", "DAC overlaps", "0"),
    ("dac_select_margin", "select margin, ns", "at least 0.5"),
]


def values(folder):
    path = folder / "spec" / "values.csv"
    try:
        with open(path) as handle:
            table = {row["row"]: row for row in csv.DictReader(handle)}
    except OSError as error:
        raise SystemExit(f"cannot read {path}: {error}")
    missing = [name for name, _, _ in ROWS if name not in table]
    if missing:
        raise SystemExit(f"{path} lacks {', '.join(missing)}")
    return table


def main():
    root = Path(sys.argv[1])
    points = [point.split(":") for point in sys.argv[2:]]
    if not points:
        raise SystemExit("no corner:vid points given")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True).stdout.strip() or "unknown"
    tables = {corner: values(root / corner) for corner, _ in points}
    netlists = sorted({row["netlist"] for table in tables.values() for row in table.values()})

    print("DC points at 0.3 V outside tt")
    print("=============================")
    print()
    print("This file is written by ``doc/dc_third_table.py`` from ``make dc-third-corners``. Do not edit it.")
    print()
    print("The plus and minus 0.4 V points are DAC levels, where a loop with dead integrators still outputs")
    print("the right code, so each corner outside tt also gets one 0.3 V point, one polarity a corner.")
    print("These runs are too long for CI's time and are made by hand. The table below comes from commit")
    print(f"{commit}, simulated on the {' and '.join(netlists)} netlists, in ``{root}``.")
    print()
    print(".. list-table::")
    print("   :header-rows: 1")
    print()
    print("   * - Figure")
    print("     - Limit")
    for corner, vid in points:
        print(f"     - {corner}, {vid} V")
    for name, label, limit in ROWS:
        print(f"   * - {label}")
        print(f"     - {limit}")
        for corner, _ in points:
            print(f"     - {float(tables[corner][name]['value']):.4g}")


if __name__ == "__main__":
    main()
