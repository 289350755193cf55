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
    (first, window_first), (second, window_second) = comparator_noise.folder_estimates(post.folder(), vdd)
    print(f"window_first_ns = {1e9 * window_first:.3f}")
    print(f"window_second_ns = {1e9 * window_second:.3f}")
    print(f"noise_first_estimate_uv = {1e6 * first:.1f}")
    print(f"noise_second_estimate_uv = {1e6 * second:.1f}")
    print(f"noise_estimate_uv = {1e6 * max(first, second):.1f}")


if __name__ == "__main__":
    post.run(main)
