import pytest

from modulator.measure import MeasurementError
from modulator.simlog import check_cosim

CLEAN = """Circuit: * modulator dc test
Reducing trtol to 1 for xspice 'A' devices
Initial Transient Solution
"""


def test_clean_log_passes(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(CLEAN)
    check_cosim(log)


@pytest.mark.parametrize("line", [
    "/work/build/dwa_cosim.vvp: Unable to open input file.",
    "Instance: a.xdut.xdwa.adwa   Message: Warning: mismatched XSPICE/co-simulator input counts: 6/0.",
    "Error: time reversal (5.3402e-08->5.336900924e-08) in Icarus Shim VPI!",
])
def test_logic_that_did_not_keep_step_fails(tmp_path, line):
    log = tmp_path / "run.log"
    log.write_text(CLEAN + line + "\n")
    with pytest.raises(MeasurementError, match="run.log"):
        check_cosim(log)


def test_missing_or_empty_log_fails(tmp_path):
    with pytest.raises(MeasurementError):
        check_cosim(tmp_path / "absent.log")
    empty = tmp_path / "empty.log"
    empty.write_text("\n")
    with pytest.raises(MeasurementError):
        check_cosim(empty)
