# =============================================================================
# test_measure.py   Measurement code against known answers
# =============================================================================

import math

import numpy as np
import pytest

from kudova import measure
from kudova.measure import MeasureError

VDD = 1.2


def bit_waves(codes, period=500e-9, points=50):
    """CODE bits and VALID as the converter drives them: each code appears at
    a VALID rising edge, a quarter period into the frame, and VALID is high
    for 1/16 of the period."""
    time = np.linspace(0, period * (len(codes) + 1), points * (len(codes) + 1) * 16 + 1)
    shifted = time - period / 4
    frame = np.floor(shifted / period).astype(int)
    phase = shifted - frame * period
    valid = np.where((frame >= 0) & (frame < len(codes)) & (phase < period / 16), VDD, 0.0)
    held = np.array([0, *codes])[np.clip(frame + 1, 0, len(codes))]
    bits = [np.where((held >> shift) & 1, VDD, 0.0) for shift in range(9, -1, -1)]
    return time, valid, bits


# -----------------------------------------------------------------------------
# Codes
# -----------------------------------------------------------------------------

def test_ideal_code_ends_and_steps():
    assert measure.ideal_code(0.0) == 512
    assert measure.ideal_code(-0.5) == 0
    assert measure.ideal_code(0.5) == 1023
    assert measure.ideal_code(0.45) == 972
    assert measure.ideal_code(-0.45) == 51
    assert measure.ideal_code(1.5 * measure.LSB) == 513


def test_code_error_is_code_minus_ideal():
    worst, errors = measure.code_error([0.1, -0.2], [measure.ideal_code(0.1) + 2, measure.ideal_code(-0.2) - 5])
    assert worst == 5
    assert errors == [2, -5]


def test_code_error_worst_in_both_orders():
    inputs = [0.3, -0.3]
    first = measure.code_error(inputs, [measure.ideal_code(0.3) + 4, measure.ideal_code(-0.3) + 1])[0]
    second = measure.code_error(inputs, [measure.ideal_code(0.3) + 1, measure.ideal_code(-0.3) + 4])[0]
    assert first == second == 4


def test_code_error_refuses_unpaired():
    with pytest.raises(MeasureError):
        measure.code_error([0.1, 0.2], [600])
    with pytest.raises(MeasureError):
        measure.code_error([], [])


def test_read_codes_msb_first():
    time, valid, bits = bit_waves([1, 512, 677])
    assert [code for _, code in measure.read_codes(time, valid, bits, VDD)] == [1, 512, 677]


def test_read_codes_at_rising_edge_of_valid():
    time, valid, bits = bit_waves([100, 200])
    codes = measure.read_codes(time, valid, bits, VDD)
    assert codes[1][0] == pytest.approx(625e-9, abs=1e-9)


def test_read_codes_refuses_garbled():
    time, valid, bits = bit_waves([5, 6])
    with pytest.raises(MeasureError):
        measure.read_codes(time, valid, bits[:9], VDD)
    broken = valid.copy()
    broken[10] = math.nan
    with pytest.raises(MeasureError):
        measure.read_codes(time, broken, bits, VDD)
    with pytest.raises(MeasureError):
        measure.read_codes(time[:-1], valid, bits, VDD)


# -----------------------------------------------------------------------------
# Spectrum
# -----------------------------------------------------------------------------

def test_sndr_of_two_tones():
    count = np.arange(32)
    record = 512 + 400 * np.sin(2 * np.pi * 7 * count / 32) + 4 * np.sin(2 * np.pi * 3 * count / 32 + 0.3)
    assert measure.sndr_db(record, 7) == pytest.approx(40.0, abs=1e-6)


def test_sndr_tracks_amplitude():
    count = np.arange(32)
    small = 512 + 200 * np.sin(2 * np.pi * 7 * count / 32) + 4 * np.sin(2 * np.pi * 5 * count / 32)
    assert measure.sndr_db(small, 7) == pytest.approx(20 * math.log10(50), abs=1e-6)


def test_sndr_weighs_nyquist_bin_once():
    count = np.arange(32)
    record = 512 + 400 * np.sin(2 * np.pi * 7 * count / 32) + 4 * np.cos(np.pi * count)
    assert measure.sndr_db(record, 7) == pytest.approx(10 * math.log10(400**2 / 2 / 4**2), abs=1e-6)


def test_sndr_ignores_offset():
    count = np.arange(32)
    record = 900 + 100 * np.sin(2 * np.pi * 7 * count / 32) + 1 * np.sin(2 * np.pi * 9 * count / 32)
    assert measure.sndr_db(record, 7) == pytest.approx(40.0, abs=1e-6)


def test_sndr_of_ideal_quantiser():
    count = np.arange(4096)
    amplitude = 512 * 10 ** (-1 / 20)
    codes = np.floor(511.5 + amplitude * np.sin(2 * np.pi * 1001 * count / 4096) + 0.5)
    assert measure.sndr_db(codes, 1001) == pytest.approx(6.02 * 10 + 1.76 - 1, abs=0.3)


def test_sndr_refuses_incoherent_and_garbled():
    count = np.arange(32)
    with pytest.raises(MeasureError):
        measure.sndr_db(np.sin(2 * np.pi * 8 * count / 32), 8)
    with pytest.raises(MeasureError):
        measure.sndr_db([1.0, math.nan, 2.0, 3.0], 1)
    with pytest.raises(MeasureError):
        measure.sndr_db([], 1)


# -----------------------------------------------------------------------------
# Power
# -----------------------------------------------------------------------------

def test_average_power_of_pulsed_current():
    time = np.linspace(0, 1e-6, 1001)
    current = np.where(time < 0.25e-6, 4e-3, 0.0)
    voltage = np.full_like(time, 1.2)
    assert measure.average_power(time, voltage, current, 0, 1e-6) == pytest.approx(1.2e-3, rel=0.01)


def test_average_power_window():
    time = np.linspace(0, 2e-6, 2001)
    current = np.where(time < 1e-6, 1e-3, 3e-3)
    voltage = np.full_like(time, 1.0)
    assert measure.average_power(time, voltage, current, 1e-6, 2e-6) == pytest.approx(3e-3, rel=0.01)
    assert measure.average_power(time, voltage, current, 0, 1e-6) == pytest.approx(1e-3, rel=0.01)


def test_average_power_sign_follows_current():
    time = np.linspace(0, 1e-6, 11)
    assert measure.average_power(time, np.ones(11), -np.ones(11) * 1e-3, 0, 1e-6) == pytest.approx(-1e-3)


def test_average_power_refuses_window_outside():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        measure.average_power(time, np.ones(11), np.ones(11), 0, 2e-6)
    with pytest.raises(MeasureError):
        measure.average_power(time, np.ones(10), np.ones(11), 0, 1e-6)


# -----------------------------------------------------------------------------
# Wake-up
# -----------------------------------------------------------------------------

def test_wake_time_first_settled_code():
    codes = [(1.0e-6, 100), (1.5e-6, 500), (2.0e-6, 502), (2.5e-6, 501)]
    assert measure.wake_time(0.2e-6, codes, 501) == pytest.approx(1.3e-6)
    assert measure.wake_time(0.2e-6, codes, 504) == pytest.approx(1.8e-6)


def test_wake_time_needs_every_later_code():
    codes = [(1.0e-6, 501), (1.5e-6, 490), (2.0e-6, 501), (2.5e-6, 501)]
    assert measure.wake_time(0.0, codes, 501) == pytest.approx(2.0e-6)
    reversed_outlier = [(1.0e-6, 490), (1.5e-6, 501), (2.0e-6, 501), (2.5e-6, 501)]
    assert measure.wake_time(0.0, reversed_outlier, 501) == pytest.approx(1.5e-6)


def test_wake_time_unsettled_run():
    codes = [(1.0e-6, 494), (1.5e-6, 494), (2.0e-6, 494)]
    assert measure.wake_time(0.0, codes, 501) is None


def test_wake_time_refuses_garbled():
    with pytest.raises(MeasureError):
        measure.wake_time(0.0, [], 5)
    with pytest.raises(MeasureError):
        measure.wake_time(2e-6, [(1e-6, 5), (3e-6, 5)], 5)


# -----------------------------------------------------------------------------
# Loop stability
# -----------------------------------------------------------------------------

def test_phase_margin_one_pole():
    frequency = np.logspace(1, 8, 2001)
    gain = 100 / (1 + 1j * frequency / 1e3)
    crossing, margin = measure.phase_margin(frequency, gain)
    assert crossing == pytest.approx(1e3 * math.sqrt(100**2 - 1), rel=0.01)
    assert margin == pytest.approx(180 - math.degrees(math.atan(crossing / 1e3)), abs=0.2)


def test_phase_margin_two_poles():
    frequency = np.logspace(1, 9, 4001)
    gain = 1000 / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / 1e6))
    crossing, margin = measure.phase_margin(frequency, gain)
    exact = 180 - math.degrees(math.atan(crossing / 1e3) + math.atan(crossing / 1e6))
    assert margin == pytest.approx(exact, abs=0.3)
    assert 45 < margin < 60


def test_phase_margin_of_a_loop_with_a_doublet():
    frequency = np.logspace(1, 9, 4001)
    doublet = ((1 + 1j * frequency / 1e2) / (1 - 1j * frequency / 1e2)) ** 2
    gain = 1e4 * doublet / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / 3e7))
    plain = 1e4 / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / 3e7))
    assert measure.phase_margin(frequency, gain)[1] == pytest.approx(measure.phase_margin(frequency, plain)[1], abs=0.5)


def test_phase_margin_refuses_positive_feedback_and_garbled():
    frequency = np.logspace(1, 8, 201)
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, -100 / (1 + 1j * frequency / 1e3))
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, 0.5 / (1 + 1j * frequency / 1e3))
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency[:-1], 100 / (1 + 1j * frequency / 1e3))


# -----------------------------------------------------------------------------
# Comparator offset
# -----------------------------------------------------------------------------

def test_ramp_offset_positive_and_negative():
    ramp = np.linspace(-10e-3, 10e-3, 201)
    assert measure.ramp_offset(ramp, (ramp > 3.03e-3).astype(float)) == pytest.approx(3.05e-3, abs=0.06e-3)
    assert measure.ramp_offset(ramp, (ramp > -3.97e-3).astype(float)) == pytest.approx(-3.95e-3, abs=0.06e-3)


def test_ramp_offset_refuses_garbled():
    ramp = np.linspace(-10e-3, 10e-3, 21)
    with pytest.raises(MeasureError):
        measure.ramp_offset(ramp, np.ones(21))
    with pytest.raises(MeasureError):
        measure.ramp_offset(ramp, np.full(21, 0.5))
    with pytest.raises(MeasureError):
        measure.ramp_offset(ramp[::-1], (ramp > 0).astype(float))
