# =============================================================================
# wakeup_post.py   Wake time from the codes of the wake-up bench
# =============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kudova import measure  # noqa: E402

WAKE = 200e-9
STOP = 2.6e-6
VIN = 0.44


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDDD"])
    data = np.loadtxt(folder / "waves.txt", ndmin=2)
    if data.shape[1] != 22:
        raise measure.MeasureError(f"waves.txt has {data.shape[1]} columns, not 22")
    time, valid = data[:, 0], data[:, 1]
    codes = measure.read_codes(time, valid, [data[:, 2 * index + 3] for index in range(10)], vdd)

    # The settled code is taken as the ideal one, since an amplifier stuck at
    # half gain gives steady codes 7 LSB off at this input.
    settled = measure.ideal_code(VIN)
    for when, code in codes:
        print(f"code at {when * 1e6:.3f} us: {code} (ideal {settled})")
    wake = measure.wake_time(WAKE, codes, settled) if codes else None
    if wake is None:
        print(f"no settled code within the run: the wake time is printed as the run length")
        wake = STOP - WAKE
    print(f"wake_us = {wake * 1e6:.4f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
