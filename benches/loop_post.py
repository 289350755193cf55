# =============================================================================
# loop_post.py   Phase margins from the loop bench's return ratios
# =============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kudova import measure  # noqa: E402


def read(path):
    """wrdata writes frequency and value for each vector, here real and imaginary parts."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 4:
        raise measure.MeasureError(f"{path.name} has {data.shape[1]} columns, not 4")
    return data[:, 0], data[:, 1] + 1j * data[:, 3]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    for name, prefix in (("loop_differential.txt", ""), ("loop_common.txt", "cm_")):
        frequency, gain = read(folder / name)
        crossing, margin = measure.phase_margin(frequency, gain)
        print(f"{prefix}ugf_mhz = {crossing / 1e6:.4f}")
        print(f"{prefix}pm_deg = {margin:.3f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
