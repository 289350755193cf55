# =============================================================================
# comparator_noise_post.py   Comparator noise estimate along the integration
# =============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kudova import comparator_noise, post  # noqa: E402
from kudova.measure import MeasureError  # noqa: E402


def spectra(path):
    """Frequency, density and gm of each held level, from one appended file."""
    data = post.read_columns(path, 6)
    frequency, density, held, gm = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    levels = []
    for level in np.unique(held):
        rows = held == level
        if len(np.unique(gm[rows])) != 1:
            raise MeasureError(f"{path.name} holds two gm values at {level} V")
        levels.append((level, gm[rows][0], frequency[rows], density[rows]))
    if len({len(rows[2]) for rows in levels}) != 1:
        raise MeasureError(f"{path.name} holds spectra of unequal length")
    return levels


def estimate(time, clock, dp, dn, split, levels, vdd):
    edge, fire = comparator_noise.integration_window(time, clock, split, vdd)
    inside = (time >= edge) & (time <= fire)
    window = fire - edge
    held = np.array([level for level, _, _, _ in levels])
    gm = np.array([value for _, value, _, _ in levels])
    density = np.array([comparator_noise.effective_density(frequency, noise, window)
                        for _, _, frequency, noise in levels])
    rms = comparator_noise.path_noise(time[inside], (dp[inside] + dn[inside]) / 2, held, gm, density)
    return rms, window


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = post.folder()
    data = post.read_columns(folder / "path.txt", 18)
    time = data[:, 0]
    clock, dp1, dn1, rp1, rn1, dp2, dn2, rp2, rn2 = (data[:, 2 * index + 1] for index in range(9))

    first, window_first = estimate(time, clock, dp1, dn1, rp1 - rn1, spectra(folder / "first.txt"), vdd)
    second, window_second = estimate(time, clock, dp2, dn2, rp2 - rn2, spectra(folder / "second.txt"), vdd)
    print(f"window_first_ns = {1e9 * window_first:.3f}")
    print(f"window_second_ns = {1e9 * window_second:.3f}")
    print(f"noise_first_estimate_uv = {1e6 * first:.1f}")
    print(f"noise_second_estimate_uv = {1e6 * second:.1f}")
    print(f"noise_estimate_uv = {1e6 * max(first, second):.1f}")


if __name__ == "__main__":
    post.run(main)
