# =============================================================================
# wakeup_post.py   Wake time from the codes of the wake-up bench
# =============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kudova import measure, post  # noqa: E402

WAKE = 200e-9
STOP = 2.6e-6
VIN = 0.44


def main():
    vdd = float(os.environ["SIGNOFF_VDDD"])
    data = post.read_columns(post.folder() / "waves.txt", 22)
    time, valid = data[:, 0], data[:, 1]
    codes = measure.read_codes(time, valid, [data[:, 2 * index + 3] for index in range(10)], vdd)

    # The settled code is taken as the ideal one, since an amplifier stuck at
    # half gain gives steady codes 7 LSB off at this input.
    settled = measure.ideal_code(VIN)
    for when, code in codes:
        print(f"code at {when * 1e6:.3f} us: {code} (ideal {settled})")
    wake = measure.wake_time(WAKE, codes, settled) if codes else None
    if wake is None:
        print("no settled code within the run: the wake time is printed as the run length")
        wake = STOP - WAKE
    print(f"wake_us = {wake * 1e6:.4f}")


if __name__ == "__main__":
    post.run(main)
