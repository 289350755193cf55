# =============================================================================
# test_comparator_noise.py   Preamplifier noise estimate against known answers
# =============================================================================

import numpy as np
import pytest

from kudova import comparator_noise as cn
from kudova.measure import MeasureError

VDD = 1.2


def clocked(edge=10e-9, fire=12e-9):
    time = np.linspace(0, 20e-9, 2001)
    clock = np.clip((time - edge) / 0.2e-9 + 0.5, 0, 1) * VDD
    split = np.where(time > fire, 0.5, 0.0)
    return time, clock, split


# -----------------------------------------------------------------------------
# Integration window
# -----------------------------------------------------------------------------

def test_window_from_edge_to_split():
    time, clock, split = clocked()
    edge, fire = cn.integration_window(time, clock, split, VDD)
    assert edge == pytest.approx(10e-9, abs=0.02e-9)
    assert fire == pytest.approx(12e-9, abs=0.02e-9)


def test_window_takes_either_sign_of_split():
    time, clock, split = clocked(fire=13e-9)
    assert cn.integration_window(time, clock, -split, VDD)[1] == pytest.approx(13e-9, abs=0.02e-9)


def test_window_refuses_no_edge_no_decision_or_garbled():
    time, clock, split = clocked()
    with pytest.raises(MeasureError):
        cn.integration_window(time, np.zeros_like(time), split, VDD)
    with pytest.raises(MeasureError):
        cn.integration_window(time, clock, np.zeros_like(time), VDD)
    with pytest.raises(MeasureError):
        cn.integration_window(time, clock[:-1], split, VDD)
    with pytest.raises(MeasureError):
        cn.integration_window(time, clock, np.full_like(time, np.nan), VDD)


# -----------------------------------------------------------------------------
# Window-weighted density
# -----------------------------------------------------------------------------

def test_white_density_is_unchanged():
    frequency = np.logspace(3, 12, 2001)
    density = np.full_like(frequency, 10e-9)
    assert cn.effective_density(frequency, density, 2e-9) == pytest.approx(1e-16, rel=0.01)


def test_flicker_adds_and_a_longer_window_keeps_more_of_it():
    frequency = np.logspace(3, 12, 2001)
    density = np.sqrt(1e-16 * (1 + 1e6 / frequency))
    short = cn.effective_density(frequency, density, 1e-9)
    long = cn.effective_density(frequency, density, 4e-9)
    assert 1e-16 < short < long


def test_density_refuses_garbled():
    frequency = np.logspace(3, 12, 11)
    density = np.full_like(frequency, 10e-9)
    with pytest.raises(MeasureError):
        cn.effective_density(frequency, density, 0)
    with pytest.raises(MeasureError):
        cn.effective_density(frequency[::-1], density, 1e-9)
    with pytest.raises(MeasureError):
        cn.effective_density(frequency, -density, 1e-9)
    with pytest.raises(MeasureError):
        cn.effective_density(frequency, density[:-1], 1e-9)


# -----------------------------------------------------------------------------
# Noise along the path
# -----------------------------------------------------------------------------

def test_constant_gm_gives_density_over_twice_the_window():
    time = np.linspace(0, 2e-9, 201)
    level = np.linspace(1.2, 0.4, 201)
    held = np.array([0.2, 0.8, 1.3])
    rms = cn.path_noise(time, level, held, np.full(3, 300e-6), np.full(3, 1e-16))
    assert rms == pytest.approx(np.sqrt(1e-16 / 4e-9), rel=1e-6)


def test_falling_gm_raises_the_noise_in_either_order_of_levels():
    time = np.linspace(0, 2e-9, 201)
    level = np.linspace(1.2, 0.4, 201)
    held = np.array([0.4, 1.2])
    gm = np.array([100e-6, 300e-6])
    density = np.array([1e-16, 1e-16])
    rising = cn.path_noise(time, level, held, gm, density)
    reversed_order = cn.path_noise(time, level, held[::-1], gm[::-1], density[::-1])
    assert rising == pytest.approx(reversed_order)
    # gm falls linearly from 300 to 100 uS: mean 200 uS, mean square 4.333e-8 S^2.
    expected = np.sqrt(1e-16 * 4.3333e-8 * 2e-9 / 2) / (200e-6 * 2e-9)
    assert rising == pytest.approx(expected, rel=1e-3)
    assert rising > np.sqrt(1e-16 / 4e-9)


def test_path_refuses_levels_outside_or_garbled():
    time = np.linspace(0, 2e-9, 11)
    level = np.linspace(1.2, 0.4, 11)
    with pytest.raises(MeasureError):
        cn.path_noise(time, level, np.array([0.5, 1.3]), np.full(2, 1e-4), np.full(2, 1e-16))
    with pytest.raises(MeasureError):
        cn.path_noise(time, level, np.array([0.2, 1.3]), np.array([1e-4, 0.0]), np.full(2, 1e-16))
    with pytest.raises(MeasureError):
        cn.path_noise(time, level[:-1], np.array([0.2, 1.3]), np.full(2, 1e-4), np.full(2, 1e-16))
    with pytest.raises(MeasureError):
        cn.path_noise(time[::-1], level, np.array([0.2, 1.3]), np.full(2, 1e-4), np.full(2, 1e-16))
    with pytest.raises(MeasureError):
        cn.path_noise(time, level, np.array([0.2, 0.2]), np.full(2, 1e-4), np.full(2, 1e-16))
