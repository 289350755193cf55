# =============================================================================
# test_linearity.py   Histogram DNL and INL against known answers
# =============================================================================

import math

import numpy as np
import pytest

from kudova import linearity
from kudova.measure import MeasureError

HITS = 64
OVERDRIVE = 500


def ramp(widths=None, bits=10):
    """A rising ramp record with HITS hits on every inner code unless widths
    gives another count, and OVERDRIVE hits on each end code."""
    hits = np.full(2**bits, HITS)
    hits[0] = hits[-1] = OVERDRIVE
    for code, count in (widths or {}).items():
        hits[code] = count
    return np.repeat(np.arange(2**bits), hits)


# -----------------------------------------------------------------------------
# Histogram
# -----------------------------------------------------------------------------

def test_histogram_counts_every_code():
    hits = linearity.ramp_histogram(ramp({7: 10, 900: 0}))
    assert len(hits) == 1024
    assert hits[0] == hits[1023] == OVERDRIVE
    assert hits[7] == 10
    assert hits[900] == 0
    assert hits[8] == HITS


def test_histogram_ignores_order():
    record = ramp({300: 20})
    shuffled = np.random.default_rng(7).permutation(record)
    assert np.array_equal(linearity.ramp_histogram(shuffled), linearity.ramp_histogram(record))


# -----------------------------------------------------------------------------
# DNL and INL
# -----------------------------------------------------------------------------

def test_ideal_ramp_is_flat():
    dnl, inl = linearity.ramp_dnl_inl(ramp())
    assert len(dnl) == len(inl) == 1022
    assert np.max(np.abs(dnl)) < 1e-12
    assert np.max(np.abs(inl)) < 1e-12


def test_ideal_quantiser_of_a_fine_ramp():
    vin = np.linspace(-0.6, 0.6, 65536)
    codes = np.clip(np.floor(vin * 1024 + 512), 0, 1023)
    dnl, inl = linearity.ramp_dnl_inl(codes)
    assert linearity.worst(dnl) < 1 / 50
    assert linearity.worst(inl) < 1 / 50


def test_missing_code_beside_a_wide_one():
    # The one transition moved, T[512], is the centre of the fit, so the line
    # keeps its slope and moves by 1/1023 of the error.
    dnl, inl = linearity.ramp_dnl_inl(ramp({511: 0, 512: 2 * HITS}))
    assert dnl[510] == pytest.approx(-1, abs=1e-12)
    assert dnl[511] == pytest.approx(1, abs=1e-12)
    assert dnl[509] == pytest.approx(0, abs=1e-12)
    assert dnl[512] == pytest.approx(0, abs=1e-12)
    assert inl[509] == pytest.approx(1 / 1023, abs=1e-12)
    assert inl[510] == pytest.approx(1 / 1023, abs=1e-12)
    assert inl[511] == pytest.approx(-1 + 1 / 1023, abs=1e-12)
    assert inl[512] == pytest.approx(1 / 1023, abs=1e-12)
    assert inl[0] == pytest.approx(1 / 1023, abs=1e-12)
    assert inl[-1] == pytest.approx(1 / 1023, abs=1e-12)
    assert linearity.worst(dnl) == 1.0
    assert linearity.worst(inl) == pytest.approx(1 - 1 / 1023, abs=1e-12)


def test_line_tilts_toward_an_error_off_centre():
    # A lone error e at transition j of M = 1023 moves the fitted line by e/M
    # and tilts it by e (j - 512) / Sxx, with Sxx = M (M^2 - 1) / 12.
    dnl, inl = linearity.ramp_dnl_inl(ramp({1: 0, 2: 2 * HITS}))
    tilt = 510 / (1023 * (1023**2 - 1) / 12)
    assert inl[0] == pytest.approx(1 / 1023 + 511 * tilt, abs=1e-12)
    assert inl[1] == pytest.approx(-1 + 1 / 1023 + 510 * tilt, abs=1e-12)
    assert inl[-1] == pytest.approx(1 / 1023 - 510 * tilt, abs=1e-12)


def test_worst_dnl_negative_or_positive():
    narrow = linearity.ramp_dnl_inl(ramp({200: 16, 201: 96, 202: 80}))[0]
    wide = linearity.ramp_dnl_inl(ramp({200: 112, 201: 32, 202: 48}))[0]
    assert narrow[199:202] == pytest.approx([-0.75, 0.5, 0.25], abs=1e-12)
    assert wide[199:202] == pytest.approx([0.75, -0.5, -0.25], abs=1e-12)
    assert linearity.worst(narrow) == pytest.approx(0.75, abs=1e-12)
    assert linearity.worst(wide) == pytest.approx(0.75, abs=1e-12)


def test_worst_inl_negative_or_positive():
    low = linearity.ramp_dnl_inl(ramp({511: 32, 512: 96}))[1]
    high = linearity.ramp_dnl_inl(ramp({511: 96, 512: 32}))[1]
    assert low[511] == pytest.approx(-0.5 + 0.5 / 1023, abs=1e-12)
    assert high[511] == pytest.approx(0.5 - 0.5 / 1023, abs=1e-12)
    assert linearity.worst(low) == linearity.worst(high) == pytest.approx(0.5 - 0.5 / 1023, abs=1e-12)


def test_worst_of_signed_values():
    assert linearity.worst([0.2, -0.7, 0.5]) == 0.7
    assert linearity.worst([-0.2, 0.7, -0.5]) == 0.7
    assert type(linearity.worst(np.array([-3]))) is float


def test_six_bit_ramp():
    dnl, inl = linearity.ramp_dnl_inl(ramp({31: 0, 32: 2 * HITS}, bits=6), bits=6)
    assert len(dnl) == len(inl) == 62
    assert dnl[30] == pytest.approx(-1, abs=1e-12)
    assert dnl[31] == pytest.approx(1, abs=1e-12)
    assert inl[31] == pytest.approx(-1 + 1 / 63, abs=1e-12)
    assert inl[30] == pytest.approx(1 / 63, abs=1e-12)
    with pytest.raises(MeasureError):
        linearity.ramp_dnl_inl(ramp(bits=6), bits=5)


# -----------------------------------------------------------------------------
# Garbled records
# -----------------------------------------------------------------------------

def test_refuses_garbled_records():
    record = ramp().astype(float)
    nan = record.copy()
    nan[5000] = math.nan
    above = record.copy()
    above[-1] = 1024
    fraction = record.copy()
    fraction[5000] = 12.5
    for garbled in ([], nan, above, fraction, record.reshape(2, -1), -record):
        with pytest.raises(MeasureError):
            linearity.ramp_dnl_inl(garbled)


def test_refuses_ramp_short_of_an_end():
    with pytest.raises(MeasureError):
        linearity.ramp_dnl_inl(ramp({0: 0}))
    with pytest.raises(MeasureError):
        linearity.ramp_dnl_inl(ramp({1023: 0}))


def test_refuses_too_few_hits():
    sparse = np.repeat(np.arange(1024), linearity.LEAST_MEAN_HITS - 1)
    with pytest.raises(MeasureError):
        linearity.ramp_dnl_inl(sparse)
    enough = np.repeat(np.arange(1024), linearity.LEAST_MEAN_HITS)
    assert linearity.worst(linearity.ramp_dnl_inl(enough)[0]) < 1e-12


def test_refuses_bad_bits():
    with pytest.raises(MeasureError):
        linearity.ramp_dnl_inl(ramp(bits=2), bits=1)
    with pytest.raises(MeasureError):
        linearity.ramp_dnl_inl(ramp(), bits=10.5)


def test_worst_refuses_empty_or_not_a_number():
    with pytest.raises(MeasureError):
        linearity.worst([])
    with pytest.raises(MeasureError):
        linearity.worst([0.1, math.nan])
