# =============================================================================
# comparator_range.py   Comparator working range against the top plates
# =============================================================================

import numpy as np

from kudova.measure import MeasureError, _array

# Inputs smaller than this are too close to the comparator's noise and
# kickback to judge a decision by.
LEAST_INPUT = 0.5e-3


def sample(time, signal, instants):
    """A waveform's values at the given instants, which must lie inside it."""
    time = _array(time, "time")
    signal = _array(signal, "signal")
    instants = _array(instants, "instants")
    if len(time) != len(signal):
        raise MeasureError("time and signal differ in length")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasureError("an instant lies outside the record")
    return np.interp(instants, time, signal)


def wrong_decisions(inputs, decisions):
    """How many decisions disagree with the sign of their input."""
    inputs = _array(inputs, "inputs")
    decisions = _array(decisions, "decisions")
    if len(inputs) != len(decisions):
        raise MeasureError("inputs and decisions differ in length")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise MeasureError("decisions must be 0 or 1")
    if np.any(np.abs(inputs) < LEAST_INPUT):
        raise MeasureError("an input is too small to judge its decision")
    return int(np.count_nonzero((decisions == 1) != (inputs > 0)))


def working_edge(levels, inputs, decisions):
    """The last common mode of a sweep, taken from its start, up to which
    every decision has the sign of its input."""
    levels = _array(levels, "levels")
    inputs = _array(inputs, "inputs")
    decisions = _array(decisions, "decisions")
    if not len(levels) == len(inputs) == len(decisions):
        raise MeasureError("levels, inputs and decisions differ in length")
    steps = np.diff(levels)
    if len(levels) < 2 or not (np.all(steps > 0) or np.all(steps < 0)):
        raise MeasureError("the common mode does not move one way")
    wrong_decisions(inputs, decisions)

    right = (decisions == 1) == (inputs > 0)
    if not right[0]:
        raise MeasureError("the comparator is wrong at the start of the sweep")
    if np.all(right):
        return float(levels[-1])
    return float(levels[np.argmin(right) - 1])


def range_margin(low, high, plate_low, plate_high):
    """Margins of the working range beyond the top plates' lowest and highest
    voltage, and the smaller of the two."""
    if not low < high:
        raise MeasureError("the working range is empty")
    if not plate_low <= plate_high:
        raise MeasureError("the plates' lowest voltage lies above their highest")
    below = plate_low - low
    above = high - plate_high
    return below, above, min(below, above)
