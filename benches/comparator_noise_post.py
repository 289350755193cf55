# =============================================================================
# comparator_noise_post.py   Comparator noise estimate along the integration
# =============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kudova import comparator_noise, post  # noqa: E402


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = post.folder()
    data = post.read_columns(folder / "path.txt", 18)
    time = data[:, 0]
    clock, dp1, dn1, rp1, rn1, dp2, dn2, rp2, rn2 = (data[:, 2 * index + 1] for index in range(9))

    first, window_first = comparator_noise.estimate(time, clock, dp1, dn1, rp1 - rn1,
                                                    comparator_noise.spectra(folder / "first.txt"), vdd)
    second, window_second = comparator_noise.estimate(time, clock, dp2, dn2, rp2 - rn2,
                                                      comparator_noise.spectra(folder / "second.txt"), vdd)
    print(f"window_first_ns = {1e9 * window_first:.3f}")
    print(f"window_second_ns = {1e9 * window_second:.3f}")
    print(f"noise_first_estimate_uv = {1e6 * first:.1f}")
    print(f"noise_second_estimate_uv = {1e6 * second:.1f}")
    print(f"noise_estimate_uv = {1e6 * max(first, second):.1f}")


if __name__ == "__main__":
    post.run(main)
