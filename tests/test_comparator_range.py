# =============================================================================
# test_comparator_range.py   Comparator working range against known answers
# =============================================================================

import numpy as np
import pytest

from kudova import comparator_range as cr
from kudova.measure import MeasureError


def alternating(count):
    return np.array([1e-3 if index % 2 == 0 else -1e-3 for index in range(count)])


def right_decisions(inputs):
    return (inputs > 0).astype(float)


# -----------------------------------------------------------------------------
# Sampling
# -----------------------------------------------------------------------------

def test_sample_reads_between_points():
    time = np.array([0.0, 1e-9, 2e-9])
    signal = np.array([0.0, 1.0, 3.0])
    assert cr.sample(time, signal, [0.5e-9, 1.5e-9]) == pytest.approx([0.5, 2.0])


def test_sample_refuses_outside_or_garbled():
    time = np.array([0.0, 1e-9, 2e-9])
    with pytest.raises(MeasureError):
        cr.sample(time, [0.0, 1.0, 2.0], [3e-9])
    with pytest.raises(MeasureError):
        cr.sample(time, [0.0, 1.0], [1e-9])
    with pytest.raises(MeasureError):
        cr.sample(time, [0.0, np.nan, 2.0], [1e-9])
    with pytest.raises(MeasureError):
        cr.sample([0.0, 2e-9, 1e-9], [0.0, 1.0, 2.0], [1e-9])


# -----------------------------------------------------------------------------
# Decisions
# -----------------------------------------------------------------------------

def test_wrong_decisions_counts_each_sign():
    inputs = np.array([2e-3, -2e-3, 0.3, -0.3])
    assert cr.wrong_decisions(inputs, [1, 0, 1, 0]) == 0
    assert cr.wrong_decisions(inputs, [0, 0, 1, 0]) == 1
    assert cr.wrong_decisions(inputs, [1, 1, 0, 0]) == 2


def test_wrong_decisions_refuses_garbled():
    with pytest.raises(MeasureError):
        cr.wrong_decisions([1e-3, -1e-3], [1])
    with pytest.raises(MeasureError):
        cr.wrong_decisions([1e-3, -1e-3], [1, 0.5])
    with pytest.raises(MeasureError):
        cr.wrong_decisions([1e-3, 0.1e-3], [1, 1])
    with pytest.raises(MeasureError):
        cr.wrong_decisions([], [])


# -----------------------------------------------------------------------------
# Working range
# -----------------------------------------------------------------------------

def test_edge_of_a_rising_sweep():
    levels = 0.6 + 0.04 * np.arange(21)
    inputs = alternating(21)
    decisions = right_decisions(inputs)
    decisions[13] = 1 - decisions[13]
    decisions[17] = 1 - decisions[17]
    assert cr.working_edge(levels, inputs, decisions) == pytest.approx(0.6 + 0.04 * 12)


def test_edge_of_a_falling_sweep():
    levels = 0.6 - 0.02 * np.arange(21)
    inputs = alternating(21)
    decisions = right_decisions(inputs)
    decisions[19] = 1 - decisions[19]
    assert cr.working_edge(levels, inputs, decisions) == pytest.approx(0.6 - 0.02 * 18)


def test_edge_is_the_sweep_end_when_every_decision_is_right():
    levels = 0.6 + 0.04 * np.arange(5)
    inputs = alternating(5)
    assert cr.working_edge(levels, inputs, right_decisions(inputs)) == pytest.approx(0.76)


def test_edge_refuses_a_wrong_start_or_garbled_sweep():
    levels = 0.6 + 0.04 * np.arange(5)
    inputs = alternating(5)
    decisions = right_decisions(inputs)
    decisions[0] = 0
    with pytest.raises(MeasureError):
        cr.working_edge(levels, inputs, decisions)
    with pytest.raises(MeasureError):
        cr.working_edge([0.6, 0.64, 0.62, 0.7, 0.74], inputs, right_decisions(inputs))
    with pytest.raises(MeasureError):
        cr.working_edge(levels[:4], inputs, right_decisions(inputs))
    with pytest.raises(MeasureError):
        cr.working_edge([0.6], [1e-3], [1])


def test_margin_takes_the_smaller_side_in_both_orders():
    assert cr.range_margin(0.30, 1.40, 0.56, 1.07) == pytest.approx((0.26, 0.33, 0.26))
    assert cr.range_margin(0.20, 1.10, 0.56, 1.07) == pytest.approx((0.36, 0.03, 0.03))


def test_margin_is_negative_outside_the_range():
    below, above, worst = cr.range_margin(0.60, 1.00, 0.56, 1.07)
    assert below == pytest.approx(-0.04)
    assert above == pytest.approx(-0.07)
    assert worst == pytest.approx(-0.07)


def test_margin_refuses_swapped_ends():
    with pytest.raises(MeasureError):
        cr.range_margin(1.40, 0.30, 0.56, 1.07)
    with pytest.raises(MeasureError):
        cr.range_margin(0.30, 1.40, 1.07, 0.56)
