"""Model bench: the block figures from short transistor runs at the corner, then the model."""

import os
import sys
import tomllib
from pathlib import Path

from modulator import blocks, model
from modulator.simlog import report_cpu

# the specification judges the loss budget at the slow hot corner
LOSS_TABLE_CORNER = "ss_hot"
CONFIGURATION = blocks.ROOT / "signoff" / "modulator.toml"
# Figures that say whether the block run can be trusted. Their limits are those of the
# configuration's mismatch rows, and a sample beyond any of them counts as a miss.
FIT_FIGURES = ("block_swing_v", "fit_gain_error_pct", "fit_resonator_error_pct", "int1_pole",
               "int1_residual_mv")


def fit_bounds(path=CONFIGURATION):
    """The least and greatest value of each fit figure that its mismatch row allows."""
    rows = tomllib.loads(Path(path).read_text()).get("spec", [])
    bounds = {}
    for row in rows:
        name = row.get("figure", "").removeprefix("model.")
        if name in FIT_FIGURES and "samples" in row:
            bounds[name] = (row.get("min", -float("inf")), row.get("max", float("inf")))
    missing = sorted(set(FIT_FIGURES) - set(bounds))
    if missing:
        raise SystemExit(f"model: {path} has no mismatch row on {', '.join(missing)}")
    return bounds


def fit_figures(checks):
    return {
        "block_swing_v": checks["swing_v"],
        "fit_gain_error_pct": max(checks["gain_errors_pct"].values()),
        "fit_resonator_error_pct": checks["resonator_error_pct"],
        "int1_pole": checks["int1_pole"],
        "int1_residual_mv": 1e3 * checks["int1_fit_residual_v"],
    }


def judged(results, fit, bounds):
    """A sample whose block fit lies outside its bounds counts as a miss of both shares."""
    outside = [name for name, value in fit.items()
               if not bounds[name][0] <= value <= bounds[name][1]]
    if not outside:
        return results
    print(f"the block fit is not trusted ({', '.join(outside)} out of bounds): the sample counts "
          "as a miss", file=sys.stderr)
    return {**results, "mismatch_pass": 0, "overload_free": 0}


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    arguments = blocks.signoff_arguments()
    corner, seed = arguments[2], arguments[5]
    bounds = fit_bounds()
    figures_of_blocks, checks = blocks.characterise_with_checks(work, *arguments)
    checks["int1_pole"] = figures_of_blocks["int1"]["pole"]

    fit = fit_figures(checks)
    results = judged(model.figures(figures_of_blocks), fit, bounds)
    for name in ("sndr_db", "overloads", "overload_margin_mv", "overload_free", "headroom_db",
                 "mismatch_pass"):
        print(f"{name} = {results[name]:.6g}")
    for name, value in fit.items():
        print(f"{name} = {value:.6g}")
    for name, value in checks["gain_errors_pct"].items():
        print(f"fit_{name}_error_pct = {value:.6g}")
    # what the adder's phase-2 reset leaves for the next decision, from the same block run
    print(f"adder_reset_residue_mv = {1e3 * checks['adder_reset_residue']:.6g}")

    # The loss table goes to the run's folder and log, not to the figures.
    if corner == LOSS_TABLE_CORNER and seed < 0:
        table = model.loss_table(figures_of_blocks)
        (work / "loss_table.txt").write_text(table)
        print(table, file=sys.stderr)
    report_cpu("model")


if __name__ == "__main__":
    main()
