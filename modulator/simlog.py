"""Simulator logs that hold a failed run, or one whose logic did not keep step with the circuit, and
the CPU time that a bench reports."""

import os
import sys
from pathlib import Path

from modulator.measure import MeasurementError

# Icarus prints the first line when it cannot load the image, and ngspice then runs on with a
# d_cosim instance of no ports and prints the second, so the selects stay at the bridge's reset value.
# The last two mean that ngspice went back to a time that the logic had already passed.
COSIM_FAILURES = (
    "Unable to open input file",
    "mismatched XSPICE/co-simulator",
    "time reversal",
    "XSPICE time is behind vtime",
)


def check_lines(path, failed):
    """Raise if the log is missing or empty, or on its first line for which failed(line) holds."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if not text.strip():
        raise MeasurementError(f"{path} is empty")
    for line in text.splitlines():
        if failed(line):
            raise MeasurementError(f"{path}: {line.strip()}")


def check_cosim(path):
    """Raise if the log is missing or shows that the co-simulated logic did not keep step."""
    check_lines(path, lambda line: any(marker in line for marker in COSIM_FAILURES))


def report_cpu(bench):
    """Print to stderr the CPU time of this process and its finished simulations, for doc/cpu.rst."""
    times = os.times()
    seconds = times.user + times.system + times.children_user + times.children_system
    print(f"{bench} bench took {seconds:.1f} CPU-s with its simulations", file=sys.stderr)
