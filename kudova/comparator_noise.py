# =============================================================================
# comparator_noise.py   Noise estimate of a dynamic preamplifier
# =============================================================================

import numpy as np

from kudova import post
from kudova.measure import MeasureError, _array


def integration_window(time, clock, split, vdd, threshold=0.05):
    """From the clock's first rise through half the supply until the latch
    outputs first differ by the threshold."""
    time = _array(time, "time")
    clock = _array(clock, "clock")
    split = np.abs(_array(split, "split"))
    if not len(time) == len(clock) == len(split):
        raise MeasureError("the waveforms differ in length")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    rises = np.nonzero(clock > vdd / 2)[0]
    if not len(rises) or rises[0] == 0:
        raise MeasureError("the clock does not rise in the record")
    edge = np.interp(vdd / 2, clock[rises[0] - 1:rises[0] + 1], time[rises[0] - 1:rises[0] + 1])
    fires = np.nonzero((split > threshold) & (time > edge))[0]
    if not len(fires):
        raise MeasureError("the latch never decides")
    return float(edge), float(time[fires[0]])


def effective_density(frequency, density, window):
    """A voltage noise density (V/sqrt(Hz)) weighted by an integration window
    of the given length, as the white density (V^2/Hz) that gives the same
    variance: 2 T times the integral of S(f) sinc^2(pi f T)."""
    frequency = _array(frequency, "frequency")
    density = _array(density, "density")
    if len(frequency) != len(density) or len(frequency) < 2:
        raise MeasureError("frequency and density differ in length or are too short")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("frequencies must be positive and rise")
    if np.any(density < 0):
        raise MeasureError("a noise density is negative")
    if window <= 0:
        raise MeasureError("the integration window is not positive")
    weight = np.sinc(frequency * window) ** 2
    return float(2 * window * np.trapezoid(density**2 * weight, frequency))


def path_noise(time, level, held, gm, density):
    """Input-referred rms noise of a preamplifier that integrates its pair's
    noise current on its outputs while they fall along a path. The pair's gm
    and the effective input-referred density are known at held levels, and
    the path gives the level at each time of the window."""
    time = _array(time, "time")
    level = _array(level, "level")
    held = _array(held, "held levels")
    gm = _array(gm, "gm")
    density = _array(density, "density")
    if len(time) != len(level) or len(time) < 2:
        raise MeasureError("time and level differ in length or are too short")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not rise")
    if not len(held) == len(gm) == len(density) or len(held) < 2:
        raise MeasureError("held levels, gm and density differ in length or are too few")
    if np.any(gm <= 0) or np.any(density < 0):
        raise MeasureError("gm must be positive and density not negative")
    order = np.argsort(held)
    held, gm, density = held[order], gm[order], density[order]
    if np.any(np.diff(held) <= 0):
        raise MeasureError("a held level repeats")
    if level.min() < held[0] or level.max() > held[-1]:
        raise MeasureError("the path leaves the held levels")

    # Signal charge grows with the integral of gm, and the noise charge's
    # variance with the integral of gm^2 S / 2 for a one-sided density S.
    gm_path = np.interp(level, held, gm)
    density_path = np.interp(level, held, density)
    signal = np.trapezoid(gm_path, time)
    variance = np.trapezoid(gm_path**2 * density_path, time) / 2
    return float(np.sqrt(variance) / signal)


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
    """Input-referred rms noise and integration window of one clocked copy,
    from its path and the spectra of its held copy."""
    edge, fire = integration_window(time, clock, split, vdd)
    inside = (time >= edge) & (time <= fire)
    window = fire - edge
    held = np.array([level for level, _, _, _ in levels])
    gm = np.array([value for _, value, _, _ in levels])
    density = np.array([effective_density(frequency, noise, window)
                        for _, _, frequency, noise in levels])
    rms = path_noise(time[inside], (dp[inside] + dn[inside]) / 2, held, gm, density)
    return rms, window


def folder_estimates(place, vdd):
    """Estimates and windows of the first- and second-stage copies from the
    files that the comparator noise deck writes in its run folder."""
    data = post.read_columns(place / "path.txt", 18)
    time = data[:, 0]
    clock, dp1, dn1, rp1, rn1, dp2, dn2, rp2, rn2 = (data[:, 2 * index + 1] for index in range(9))
    first = estimate(time, clock, dp1, dn1, rp1 - rn1, spectra(place / "first.txt"), vdd)
    second = estimate(time, clock, dp2, dn2, rp2 - rn2, spectra(place / "second.txt"), vdd)
    return first, second
