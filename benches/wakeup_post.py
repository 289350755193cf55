# =============================================================================
# wakeup_post.py   Wake time from the codes of the wake-up bench
# =============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kudova import measure, post  # noqa: E402

VIN = 0.44


def main():
    vdd = float(os.environ["SIGNOFF_VDDD"])
    data = post.read_columns(post.folder() / "waves.txt", 24)
    time, wake, valid = data[:, 0], data[0, 1], data[:, 3]
    codes = measure.read_codes(time, valid, [data[:, 2 * index + 5] for index in range(10)], vdd)
    if len(codes) < 2:
        raise measure.MeasureError(f"{len(codes)} codes in the run, too few to tell a settled one")

    # The settled code is the run's own last one. It is held to the ideal
    # code apart, since an amplifier stuck at half gain gives steady codes
    # 7 LSB off at this input.
    settled = codes[-1][1]
    ideal = measure.ideal_code(VIN)
    for when, code in codes:
        print(f"code at {when * 1e6:.3f} us: {code} (settled {settled}, ideal {ideal})")
    print(f"wake_us = {measure.wake_time(wake, codes, settled) * 1e6:.4f}")
    print(f"settled_error_lsb = {abs(settled - ideal)}")


if __name__ == "__main__":
    post.run(main)
