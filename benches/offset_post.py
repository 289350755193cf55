# =============================================================================
# offset_post.py   Comparator offset from the ramp bench's decisions
# =============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kudova import measure, post  # noqa: E402
from kudova.whole import FIRST_EDGE, PERIOD  # noqa: E402

DECISIONS = 64


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = post.read_columns(post.folder() / "ramp.txt", 6)
    time, difference, outp = data[:, 0], data[:, 1] - data[:, 3], data[:, 5]

    # The input is taken at each rising edge and OUTP at the falling edge
    # after it, where the logic reads it.
    rises = FIRST_EDGE + PERIOD * np.arange(DECISIONS)
    inputs = np.interp(rises, time, difference)
    decisions = (np.interp(rises + PERIOD / 2 - 0.3e-9, time, outp) > vdd / 2).astype(float)
    print(f"offset_mv = {1e3 * measure.ramp_offset(inputs, decisions):.4f}")


if __name__ == "__main__":
    post.run(main)
