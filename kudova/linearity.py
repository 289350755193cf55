# =============================================================================
# linearity.py   Histogram DNL and INL of a ramp record
# =============================================================================

import numpy as np

from kudova.measure import BITS, MeasureError, _array

# A code's DNL is read in steps of one hit, so fewer than 8 hits a code on
# average would leave steps coarser than 1/8 LSB.
LEAST_MEAN_HITS = 8


def _code_count(bits):
    if bits != int(bits) or bits < 2:
        raise MeasureError(f"{bits} bits leave no inner code")
    return 2 ** int(bits)


# -----------------------------------------------------------------------------
# Histogram
# -----------------------------------------------------------------------------

def ramp_histogram(codes, bits=BITS):
    """Hits of every code 0 to 2^bits - 1 in the record of a ramp that
    overdrives both ends of the range."""
    count = _code_count(bits)
    codes = _array(codes, "codes")
    if np.any(codes != np.round(codes)):
        raise MeasureError("codes holds a value that is not an integer")
    if codes.min() < 0 or codes.max() > count - 1:
        raise MeasureError(f"a code lies outside 0 to {count - 1}")

    hits = np.bincount(codes.astype(np.int64), minlength=count)
    if hits[0] == 0 or hits[-1] == 0:
        raise MeasureError(f"the ramp does not reach both code 0 and code {count - 1}")
    mean = hits[1:-1].mean()
    if mean < LEAST_MEAN_HITS:
        raise MeasureError(f"{mean:.2f} hits a code on average, fewer than {LEAST_MEAN_HITS}")
    return hits


# -----------------------------------------------------------------------------
# DNL and INL
# -----------------------------------------------------------------------------

def ramp_dnl_inl(codes, bits=BITS):
    """DNL and INL in LSB of the inner codes 1 to 2^bits - 2 of a ramp record.

    The end codes hold the overdrive and are left out. The LSB is the mean
    width of the inner codes, so the DNL of a code is its hits over the mean
    hits, less 1, and a missing code reads -1.

    The transition levels follow from the cumulative histogram: T[1] = 0 and
    T[k + 1] = T[k] + DNL[k] + 1. A straight line is fitted to every
    transition T[1] to T[2^bits - 1] against k by least squares, and the INL
    of code k is the error of its lower transition T[k] against that line.
    The last transition, into the top end code, enters the fit but belongs to
    no inner code. This is the best-fit INL that "Analysis and optimization
    of the two-stage pipelined SAR ADCs" plots in section 3.1."""
    hits = ramp_histogram(codes, bits)
    inner = hits[1:-1]
    dnl = inner / inner.mean() - 1

    transitions = np.concatenate(([0.0], np.cumsum(dnl + 1)))
    index = np.arange(1, len(transitions) + 1, dtype=float)

    # Fit about the centre, where slope and offset are independent, so a
    # 10-bit record loses no precision to the large index.
    centred = index - index.mean()
    slope = np.dot(centred, transitions) / np.dot(centred, centred)
    line = transitions.mean() + slope * centred
    inl = (transitions - line)[:-1]
    return dnl, inl


def worst(values):
    """Largest magnitude of an array, as a positive float."""
    values = _array(values, "values")
    return float(np.max(np.abs(values)))
