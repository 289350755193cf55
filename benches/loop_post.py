# =============================================================================
# loop_post.py   Phase margins from the loop bench's return ratios
# =============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kudova import measure, post  # noqa: E402


def main():
    for name, prefix in (("loop_differential.txt", ""), ("loop_common.txt", "cm_"), ("loop_nulling.txt", "nulling_")):
        data = post.read_columns(post.folder() / name, 4)
        frequency, gain = data[:, 0], data[:, 1] + 1j * data[:, 3]
        crossing, margin = measure.phase_margin(frequency, gain)
        print(f"{prefix}ugf_mhz = {crossing / 1e6:.4f}")
        print(f"{prefix}pm_deg = {margin:.3f}")


if __name__ == "__main__":
    post.run(main)
