"""The model bench's judgement of a block fit against the bounds of its rows."""

from pathlib import Path

import pytest

from modulator import modelbench

CASES = Path(__file__).parent / "cases"

RESULTS = {"sndr_db": 56.0, "overloads": 0, "overload_margin_mv": 20.0, "overload_free": 1,
           "headroom_db": 4.9, "mismatch_pass": 1}
FIT = {"block_swing_v": 0.3, "fit_gain_error_pct": 0.2, "fit_resonator_error_pct": 4.0,
       "int1_pole": 0.999, "int1_residual_mv": 0.4}


def test_the_configuration_bounds_every_fit_figure():
    bounds = modelbench.fit_bounds()
    assert set(bounds) == set(modelbench.FIT_FIGURES)
    assert bounds["fit_resonator_error_pct"] == (-float("inf"), 10)
    assert bounds["int1_pole"][0] < 1 < bounds["int1_pole"][1]


def test_a_configuration_without_a_bound_stops_the_bench():
    with pytest.raises(SystemExit, match="fit_gain_error_pct"):
        modelbench.fit_bounds(CASES / "fit_bounds_partial.toml")


def test_a_fit_in_bounds_keeps_its_figures():
    assert modelbench.judged(RESULTS, FIT, modelbench.fit_bounds()) == RESULTS


@pytest.mark.parametrize("name, value", [("block_swing_v", 0.53), ("fit_resonator_error_pct", 14.7),
                                         ("int1_pole", 1.021), ("int1_pole", 0.95),
                                         ("int1_residual_mv", 4.3)])
def test_a_fit_out_of_bounds_counts_as_a_miss_and_keeps_its_other_figures(name, value):
    judged = modelbench.judged(RESULTS, {**FIT, name: value}, modelbench.fit_bounds())
    assert judged["mismatch_pass"] == 0 and judged["overload_free"] == 0
    kept = ("sndr_db", "overloads", "overload_margin_mv", "headroom_db")
    assert {key: judged[key] for key in kept} == {key: RESULTS[key] for key in kept}
    assert RESULTS["mismatch_pass"] == 1
