"""The model bench's handling of a block run that left the fit's linear range."""

from modulator import blocks, modelbench

RESULTS = {"sndr_db": 56.0, "overloads": 0, "headroom_db": 4.9, "mismatch_pass": 1}


def test_a_run_in_range_keeps_its_figures():
    assert modelbench.judged(RESULTS, blocks.SWING_LIMIT - 0.01) == RESULTS


def test_a_run_out_of_range_counts_as_a_miss_and_keeps_its_other_figures():
    judged = modelbench.judged(RESULTS, blocks.SWING_LIMIT + 0.13)
    assert judged["mismatch_pass"] == 0
    assert {name: judged[name] for name in ("sndr_db", "overloads", "headroom_db")} == \
        {name: RESULTS[name] for name in ("sndr_db", "overloads", "headroom_db")}
    assert RESULTS["mismatch_pass"] == 1
