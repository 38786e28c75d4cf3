"""Model bench: the block figures from short transistor runs at the corner, then the model."""

import os
import sys
from pathlib import Path

from modulator import blocks, model

# the specification judges the loss budget at the slow hot corner
LOSS_TABLE_CORNER = "ss_hot"


def judged(results, swing):
    """A sample whose block run left the fit's linear range counts as a miss of the yield."""
    if swing > blocks.SWING_LIMIT:
        print(f"the block run went {swing:.3f} V from vcm, beyond {blocks.SWING_LIMIT} V: "
              "its fit is not trusted and the sample counts as a miss", file=sys.stderr)
        return {**results, "mismatch_pass": 0}
    return results


def main():
    started = os.times()
    work = Path(os.environ["SIGNOFF_DIR"])
    arguments = blocks.signoff_arguments()
    corner, seed = arguments[2], arguments[5]
    # A block run that leaves the linear range is fitted all the same and its figures printed, so
    # that its rows fail rather than the run erroring; block_swing_v has its own rows.
    figures_of_blocks, checks = blocks.characterise_with_checks(work, *arguments,
                                                                out_of_range_ok=True)

    results = judged(model.figures(figures_of_blocks), checks["swing_v"])
    for name in ("sndr_db", "overloads", "headroom_db", "mismatch_pass"):
        print(f"{name} = {results[name]:.6g}")
    print(f"block_swing_v = {checks['swing_v']:.6g}")
    # what the adder's phase-2 reset leaves for the next decision, from the same block run
    print(f"adder_reset_residue_mv = {1e3 * checks['adder_reset_residue']:.6g}")

    # The loss table goes to the run's folder and log, not to the figures.
    if corner == LOSS_TABLE_CORNER and seed < 0:
        table = model.loss_table(figures_of_blocks)
        (work / "loss_table.txt").write_text(table)
        print(table, file=sys.stderr)
    finished = os.times()
    seconds = sum(finished[:4]) - sum(started[:4])
    print(f"model bench took {seconds:.1f} CPU-s with its simulations", file=sys.stderr)


if __name__ == "__main__":
    main()
