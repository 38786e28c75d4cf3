from pathlib import Path

import pytest

from modulator.coefficients import branch, coefficients, read_subckts, spice_number, unit_spread
from modulator.measure import MeasurementError

CASE = (Path(__file__).parent / "cases" / "coefficients.spice").read_text()


def mim(width, length):
    return 2e-15 * (width + 0.15) * (length + 0.15)


def test_first_sizing_shows_the_kit_formula():
    values = coefficients(CASE)
    assert values["input_gain"] == pytest.approx(4 * mim(11.2, 11.2) / mim(22.4, 22.4))
    assert values["input_gain"] == pytest.approx(1.0133, abs=1e-4)
    assert values["resonator_g"] == pytest.approx(0.014335, abs=1e-5)
    assert values["a2_over_e"] == pytest.approx(0.21388, abs=1e-4)
    assert values["integrator2_gain"] == pytest.approx(1.0)


def test_continuation_line_is_read():
    subckts = read_subckts(CASE)
    assert branch(subckts["integrator1"], "topp", "botp3") == pytest.approx(mim(11.2, 11.2))


def test_plain_capacitor_between_the_nets_counts():
    subckts = read_subckts(CASE.replace("cw_sump sump vss 10f", "cw_sump sump x1p 10f"))
    assert branch(subckts["integrator1"], "x1p", "sump") == pytest.approx(mim(22.4, 22.4) + 10e-15)


def test_extracted_sizes_in_metres():
    text = CASE.replace("xcrp topp botrp sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55",
                        "X7 topp botrp sky130_fd_pr__cap_mim_m3_1 l=2.55e-6 w=2.55e-6")
    assert coefficients(text)["resonator_g"] == pytest.approx(coefficients(CASE)["resonator_g"])


@pytest.mark.parametrize("high, low", [("p", "n"), ("n", "p")])
def test_worse_side_is_reported_in_both_orders(high, low):
    text = CASE.replace(f"xca1{high} sum{high} b1{high} sky130_fd_pr__cap_mim_m3_1 w=10.0 l=10.0",
                        f"xca1{high} sum{high} b1{high} sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5")
    text = text.replace(f"xca1{low} sum{low} b1{low} sky130_fd_pr__cap_mim_m3_1 w=10.0 l=10.0",
                        f"xca1{low} sum{low} b1{low} sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9")
    assert coefficients(text)["a1_over_e"] == pytest.approx(mim(10.5, 10.5) / mim(14.1, 14.1))


def test_missing_subcircuit_fails():
    with pytest.raises(MeasurementError, match="adder"):
        coefficients(CASE.split(".subckt adder")[0])


def test_missing_branch_fails():
    with pytest.raises(MeasurementError, match="resonator"):
        coefficients(CASE.replace("botrp", "floating"))


def test_garbled_size_fails():
    with pytest.raises(MeasurementError):
        coefficients(CASE.replace("w=6.44 l=6.44", "w=six l=6.44"))


def test_two_different_definitions_fail():
    second = CASE.split(".subckt adder")[0].split(".subckt integrator2")[0].replace("w=2.55", "w=2.6")
    with pytest.raises(MeasurementError, match="twice"):
        coefficients(CASE + second)


def test_numbers_with_suffixes():
    assert spice_number("10f") == pytest.approx(1e-14)
    assert spice_number("1.5meg") == pytest.approx(1.5e6)
    assert spice_number("2.55e-6") == pytest.approx(2.55e-6)


UNITS = """* integrator 1's DAC units with their bottom-plate wiring
.subckt integrator1 topp topn
xcup0 topp botp0 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcup1 topp botp1 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcup2 topp botp2 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcup3 topp botp3 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcun0 topn botn0 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcun1 topn botn1 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcun2 topn botn2 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcun3 topn botn3 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
cw0 botp0 topp 12f
cw1 topp botp1 12f
cw2 botp2 topp 12f
cw3 botp3 topp 15f
cw4 botp3 sump 5f
cw5 botn0 topn 12f
cw6 botn1 topn 13f
cw7 botn2 topn 12f
cw8 botn3 topn 12f
.ends integrator1
"""


def test_unit_spread_of_the_worse_side():
    unit = mim(11.2, 11.2)
    mean = (4 * unit + 51e-15) / 4
    assert unit_spread(UNITS) == pytest.approx(100 * 3e-15 / mean)
    assert unit_spread(UNITS) == pytest.approx(1.11, abs=0.01)


def test_unit_spread_needs_every_unit():
    with pytest.raises(MeasurementError, match="botn2"):
        unit_spread(UNITS.replace("topn botn2", "topn floating").replace("botn2 topn", "floating topn"))
