# =============================================================================
# measure.py   Figures from simulated waveforms
# =============================================================================

import math

import numpy as np

BITS = 10
FULL_SCALE = 1.0
LSB = FULL_SCALE / 2**BITS
THRESHOLD = 0.5


class MeasureError(ValueError):
    pass


def _array(values, name):
    data = np.asarray(values, dtype=float)
    if data.ndim != 1 or data.size == 0:
        raise MeasureError(f"{name} is empty or not a vector")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{name} holds a value that is not a number")
    return data


# -----------------------------------------------------------------------------
# Codes
# -----------------------------------------------------------------------------

def read_codes(time, valid, bits, vdd):
    """Codes read at the middle of each VALID pulse, MSB first in bits."""
    time = _array(time, "time")
    valid = _array(valid, "valid")
    if len(bits) != BITS:
        raise MeasureError(f"{len(bits)} code bits, not {BITS}")
    bits = [_array(bit, f"bit {index}") for index, bit in enumerate(bits)]
    if any(len(signal) != len(time) for signal in (valid, *bits)):
        raise MeasureError("the waveforms differ in length")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")

    high = valid > THRESHOLD * vdd
    rises = np.nonzero(~high[:-1] & high[1:])[0] + 1
    falls = np.nonzero(high[:-1] & ~high[1:])[0] + 1
    found = []
    for start in rises:
        later = falls[falls > start]
        if not len(later):
            break
        middle = 0.5 * (time[start] + time[later[0]])
        index = min(np.searchsorted(time, middle), len(time) - 1)
        code = 0
        for bit in bits:
            code = 2 * code + int(bit[index] > THRESHOLD * vdd)
        found.append((float(time[start]), code))
    return found


def ideal_code(vin):
    """The ideal converter's code for a differential input in volts."""
    return int(min(max(math.floor(vin / LSB + 2 ** (BITS - 1)), 0), 2**BITS - 1))


def code_error(inputs, codes):
    """Largest magnitude of code minus ideal code, in LSB, and each signed error."""
    if len(inputs) != len(codes) or not len(inputs):
        raise MeasureError("inputs and codes must pair up, one or more")
    errors = [int(code) - ideal_code(vin) for vin, code in zip(inputs, codes)]
    return max(abs(error) for error in errors), errors


# -----------------------------------------------------------------------------
# Spectrum
# -----------------------------------------------------------------------------

def sndr_db(codes, cycles):
    """SNDR of a coherent record holding an integer number of input cycles."""
    codes = _array(codes, "codes")
    count = len(codes)
    if cycles <= 0 or cycles >= count / 2 or math.gcd(int(cycles), count) != 1:
        raise MeasureError(f"{cycles} cycles in {count} samples is not a coherent record")
    spectrum = np.abs(np.fft.rfft(codes - np.mean(codes))) ** 2
    # The Nyquist bin of an even record has no mirror among the negative
    # frequencies, so it holds half the weight of every other bin.
    if count % 2 == 0:
        spectrum[-1] /= 2
    signal = spectrum[cycles]
    rest = np.sum(spectrum[1:]) - signal
    if signal <= 0:
        raise MeasureError("no signal in the input's bin")
    if rest <= 0:
        return math.inf
    return 10 * math.log10(signal / rest)


# -----------------------------------------------------------------------------
# Power
# -----------------------------------------------------------------------------

def average_power(time, voltage, current, start, stop):
    """Mean power delivered by a source over [start, stop], current out of it."""
    time = _array(time, "time")
    voltage = _array(voltage, "voltage")
    current = _array(current, "current")
    if not (len(time) == len(voltage) == len(current)):
        raise MeasureError("the waveforms differ in length")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("the window lies outside the record")
    inside = (time >= start) & (time <= stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    power = np.interp(grid, time, voltage * current)
    return float(np.trapezoid(power, grid) / (stop - start))


# -----------------------------------------------------------------------------
# Wake-up
# -----------------------------------------------------------------------------

def wake_time(wake, codes, settled, tolerance=3):
    """Time from wake to the first code after which every code stays within
    tolerance of the settled code, or None where the last code is outside."""
    if not codes:
        raise MeasureError("no code after the wake")
    times = [time for time, _ in codes]
    if times != sorted(times) or times[0] < wake:
        raise MeasureError("codes out of order or before the wake")
    if abs(codes[-1][1] - settled) > tolerance:
        return None
    first = len(codes) - 1
    while first > 0 and abs(codes[first - 1][1] - settled) <= tolerance:
        first -= 1
    return codes[first][0] - wake


# -----------------------------------------------------------------------------
# Loop stability
# -----------------------------------------------------------------------------

def phase_margin(frequency, gain):
    """Unity-gain frequency and phase margin of a complex loop gain T(f)."""
    frequency = _array(frequency, "frequency")
    gain = np.asarray(gain, dtype=complex)
    if gain.shape != frequency.shape or not np.all(np.isfinite(gain)):
        raise MeasureError("loop gain is not a finite vector beside the frequency")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError("the loop gain starts below one")
    below = np.nonzero(magnitude <= 1)[0]
    if not len(below):
        raise MeasureError("the loop gain never falls to one")
    upper = below[0]
    lower = upper - 1
    ratio = math.log(magnitude[lower]) / (math.log(magnitude[lower]) - math.log(magnitude[upper]))
    crossing = math.exp(math.log(frequency[lower]) + ratio * (math.log(frequency[upper]) - math.log(frequency[lower])))
    if abs(np.angle(gain[0])) > math.pi / 2:
        raise MeasureError("the loop gain does not start near 0 deg, so its sign is not that of negative feedback")
    pair = np.unwrap(np.angle(gain[[lower, upper]]))
    phase = math.degrees(pair[0] + ratio * (pair[1] - pair[0]))
    # The phase at the crossing is taken as a lag between 0 and 360 deg, as a
    # low-frequency doublet can lift the unwrapped phase by a full turn.
    return crossing, 180.0 + phase - 360.0 * math.ceil(phase / 360.0)


# -----------------------------------------------------------------------------
# Comparator offset
# -----------------------------------------------------------------------------

def ramp_offset(ramp, decisions):
    """Input where the decisions of a rising ramp first turn to 1, halfway
    between the last 0 and the first 1."""
    ramp = _array(ramp, "ramp")
    decisions = _array(decisions, "decisions")
    if len(ramp) != len(decisions):
        raise MeasureError("ramp and decisions differ in length")
    if np.any(np.diff(ramp) <= 0):
        raise MeasureError("the ramp does not rise")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise MeasureError("decisions must be 0 or 1")
    ones = np.nonzero(decisions == 1)[0]
    if not len(ones) or ones[0] == 0:
        raise MeasureError("the ramp does not start below the offset and cross it")
    first = ones[0]
    return 0.5 * (ramp[first - 1] + ramp[first])
