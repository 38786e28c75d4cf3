"""Prints the CPU table of doc/cpu.rst from the run folders of one signoff run.

Usage: python3 doc/cpu_table.py build/signoff/modulator/spec

A deck's run is one single-threaded ngspice or Icarus process, so the span between the first and
the last file that its run folder holds is its CPU time, within the second or two that signoff takes
to write the deck. The model, power and dc commands run several simulations, some side by side, and
print their own CPU time with their simulations' into command.log, which is taken where it is found.
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

PRINTED_CPU = re.compile(r"took ([0-9.]+) CPU-s with its simulations")


def run_seconds(folder):
    log = folder / "command.log"
    if log.is_file():
        printed = PRINTED_CPU.findall(log.read_text(errors="replace"))
        if len(printed) == 1:
            return float(printed[0])
    # lstat, because signoff links the logic's image into the folder with its own old time
    times = [path.lstat().st_mtime for path in folder.iterdir() if not path.is_dir()]
    if len(times) < 2:
        raise SystemExit(f"{folder} holds fewer than two files")
    return max(times) - min(times)


def main():
    spec = Path(sys.argv[1])
    benches = defaultdict(list)
    for folder in sorted(spec.glob("*/*")):
        if folder.is_dir():
            benches[folder.parent.name].append(run_seconds(folder))
    if not benches:
        raise SystemExit(f"no run folders under {spec}")
    total = 0.0
    print(f"{'bench':12} {'runs':>5} {'least s':>8} {'most s':>8} {'CPU min':>8}")
    for name, seconds in sorted(benches.items(), key=lambda item: -sum(item[1])):
        total += sum(seconds)
        print(f"{name:12} {len(seconds):5d} {min(seconds):8.0f} {max(seconds):8.0f} {sum(seconds) / 60:8.1f}")
    print(f"{'all':12} {sum(len(s) for s in benches.values()):5d} {'':8} {'':8} {total / 60:8.1f}")


if __name__ == "__main__":
    main()
