# =============================================================================
# range2_post.py   Top-plate extremes and comparator working range
# =============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kudova import comparator_range, post  # noqa: E402
from kudova.whole import FIRST_EDGE, PERIOD  # noqa: E402

# Conversion starts and sweep length, as the deck's sources set them
CONVERSIONS = (62.5e-9, 62.5e-9 + 8 * PERIOD)
COMPARISONS = 6
LEVELS = 21
# OUTP is read where the logic reads it, just before the falling edge.
READ = PERIOD / 2 - 0.3e-9


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = post.read_columns(post.folder() / "range.txt", 18)
    time = data[:, 0]
    top2p, top2n, cmp2p, upp, upn, upo, downp, downn, downo = (data[:, 2 * index + 1] for index in range(9))

    # Top plates at each comparison of both conversions
    edges = np.array([start + PERIOD * step for start in CONVERSIONS for step in range(1, COMPARISONS + 1)])
    plates = np.concatenate([comparator_range.sample(time, top2p, edges), comparator_range.sample(time, top2n, edges)])
    # The comparator's INP is the N plate, so OUTP is high while N is above P.
    inputs = comparator_range.sample(time, top2n, edges) - comparator_range.sample(time, top2p, edges)
    decisions = (comparator_range.sample(time, cmp2p, edges + READ) > vdd / 2).astype(float)
    wrong = comparator_range.wrong_decisions(inputs, decisions)

    # Working range from the two sweeps
    rises = FIRST_EDGE + PERIOD * np.arange(LEVELS)
    ends = []
    for positive, negative, output in ((upp, upn, upo), (downp, downn, downo)):
        plus = comparator_range.sample(time, positive, rises)
        minus = comparator_range.sample(time, negative, rises)
        sweep = (comparator_range.sample(time, output, rises + READ) > vdd / 2).astype(float)
        ends.append(comparator_range.working_edge((plus + minus) / 2, plus - minus, sweep))
    high, low = ends

    below, above, worst = comparator_range.range_margin(low, high, plates.min(), plates.max())
    print(f"top_high_v = {plates.max():.4f}")
    print(f"top_low_v = {plates.min():.4f}")
    print(f"top_wrong_decisions = {wrong}")
    print(f"cm_high_v = {high:.4f}")
    print(f"cm_low_v = {low:.4f}")
    print(f"margin_high_mv = {1e3 * above:.1f}")
    print(f"margin_low_mv = {1e3 * below:.1f}")
    print(f"range_margin_mv = {1e3 * worst:.1f}")


if __name__ == "__main__":
    post.run(main)
