# =============================================================================
# test_model.py   Behavioural model against known answers
# =============================================================================

from dataclasses import replace

import numpy as np
import pytest

from kudova import linearity, measure, model
from kudova.measure import MeasureError

QUIET = model.Parameters(noise=False)
INPUTS = np.random.default_rng(3).uniform(-0.5, 0.5, 20000)
# The middle of every code from 100 to 923, away from any edge
MIDDLES = (np.arange(100, 924) + 0.5) * measure.LSB - 0.5


def ideal(vin):
    return np.clip(np.floor(1024 * np.asarray(vin) + 512), 0, 1023)


def codes(parameters, vin=INPUTS, seed=1):
    return model.Converter(parameters, seed=seed).convert(vin)


# -----------------------------------------------------------------------------
# Transfer
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("first_bits", [4, 5, 6, 7])
def test_ideal_converter_gives_ideal_codes(first_bits):
    parameters = replace(QUIET, first_bits=first_bits, parasitic1=100e-15, parasitic2=70e-15)
    assert np.array_equal(codes(parameters), ideal(INPUTS))


def test_ends_clip():
    found = codes(QUIET, np.array([-0.6, -0.5, 0.4999, 0.6]))
    assert list(found) == [0, 0, 1023, 1023]


def test_gain_error_opens_or_widens_the_codes_at_each_first_stage_step():
    # A residue gain 1/16 low spans 30 of the 32 codes between two
    # first-stage levels, so the two codes at each of the 31 inner steps of
    # D1 go missing; 1/16 high makes the same codes about twice as wide.
    steps = sorted({32 * step + side for step in range(1, 32) for side in (-1, 0)})
    hits = linearity.ramp_histogram(codes(replace(QUIET, gain_error=1 / 16), model.ramp(16)))
    assert list(np.nonzero(hits == 0)[0]) == steps
    hits = linearity.ramp_histogram(codes(replace(QUIET, gain_error=-1 / 16), model.ramp(16)))
    assert np.all(hits > 0)
    assert np.all(hits[steps] > 1.8 * np.median(hits))


def test_settling_error_acts_as_gain_error():
    ramp = model.ramp(16)
    low_gain = codes(replace(QUIET, gain_error=0.01), ramp)
    late = codes(replace(QUIET, settling_error=0.01), ramp)
    assert np.array_equal(low_gain, late)
    assert not np.array_equal(late, ideal(ramp))


def test_missing_unit_in_the_top_group_moves_codes_by_half_a_first_stage_step():
    found = codes(replace(QUIET, first_units=(15, 8, 4, 2, 1, 1)))
    assert np.abs(found - ideal(INPUTS)).max() == 16


def test_first_stage_offset_within_redundancy_leaves_codes():
    # The top plates carry 32 Cu against 32 Cu and the parasitic, so 12 mV
    # at the comparator is 12.9 mV at the input, inside the 15.6 mV
    # redundancy; 20 mV is 21.5 mV and is not.
    parameters = replace(QUIET, parasitic1=100e-15)
    assert np.array_equal(codes(replace(parameters, comparator1_offset=12e-3)), ideal(INPUTS))
    assert np.array_equal(codes(replace(parameters, comparator1_offset=-12e-3)), ideal(INPUTS))
    assert not np.array_equal(codes(replace(parameters, comparator1_offset=20e-3)), ideal(INPUTS))


def test_second_stage_offset_shifts_codes():
    # Four stage-2 LSBs (15.625 mV) at the second comparator's input are four
    # codes, because its top plates see the amplifier output unattenuated
    # here. A positive offset favours a 1 decision, so codes rise.
    for offset, shift in ((4 * 15.625e-3, 4), (-4 * 15.625e-3, -4)):
        found = codes(replace(QUIET, comparator2_offset=offset), MIDDLES)
        assert np.all(found - ideal(MIDDLES) == shift)


def test_amplifier_offset_is_referred_to_the_input():
    found = codes(replace(QUIET, amplifier_offset=3 * measure.LSB), MIDDLES)
    assert np.all(found - ideal(MIDDLES) == 3)
    found = codes(replace(QUIET, amplifier_offset=-3 * measure.LSB), MIDDLES)
    assert np.all(found - ideal(MIDDLES) == -3)


# -----------------------------------------------------------------------------
# Noise
# -----------------------------------------------------------------------------

def test_sampling_noise_is_two_kt_over_c():
    # Units of 1 fF make the first stage's kT/C about 5.2 LSB rms, so the
    # code spread at one input reads it within a few percent.
    parameters = model.Parameters(unit1=1e-15, temperature=300.0)
    converter = model.Converter(parameters, seed=5)
    spread = np.std(converter.convert(np.full(40000, 0.1234)))
    expected = np.sqrt(2 * model.BOLTZMANN * 300.0 * 32e-15) / 32e-15 / measure.LSB
    assert spread == pytest.approx(np.sqrt(expected**2 + 1 / 12), rel=0.03)


def test_amplifier_noise_is_referred_to_the_input():
    parameters = replace(model.Parameters(unit1=1e3, unit2=1e3), amplifier_noise=4 * measure.LSB)
    spread = np.std(model.Converter(parameters, seed=6).convert(np.full(40000, -0.2)))
    assert spread == pytest.approx(np.sqrt(16 + 1 / 12), rel=0.03)


def test_quiet_converter_is_repeatable():
    parameters = replace(model.Parameters(), amplifier_noise=5e-4, comparator1_noise=1e-3)
    converter = model.Converter(parameters, seed=2)
    vin = np.full(100, 0.01)
    assert len(set(converter.convert(vin, noise=False))) == 1
    assert len(set(converter.convert(vin))) > 1


def test_same_seed_same_converter():
    parameters = replace(model.Parameters(), mismatch1=0.01, mismatch2=0.01)
    assert np.array_equal(codes(parameters, seed=4), codes(parameters, seed=4))
    assert not np.array_equal(codes(parameters, seed=4), codes(parameters, seed=5))


# -----------------------------------------------------------------------------
# Records and bad parameters
# -----------------------------------------------------------------------------

def test_coherent_sine_and_ideal_sndr():
    record = model.coherent_sine(4096, 921)
    assert np.max(np.abs(record)) == pytest.approx(0.5 * 10 ** (-1 / 20), rel=1e-4)
    sndr = measure.sndr_db(codes(QUIET, record), 921)
    assert sndr == pytest.approx(60.97, abs=0.3)
    with pytest.raises(MeasureError):
        model.coherent_sine(4096, 922)


@pytest.mark.parametrize("change", [
    {"first_bits": 1}, {"first_bits": 10}, {"unit1": 0.0}, {"unit2": -1e-15}, {"temperature": float("nan")},
    {"mismatch1": -0.01}, {"amplifier_noise": -1e-6}, {"gain_error": float("nan")},
    {"first_units": (16, 8, 4, 2, 1)}, {"feedback_units": 0},
])
def test_bad_parameters_fail(change):
    with pytest.raises(MeasureError):
        model.Converter(replace(QUIET, **change))


def test_garbled_inputs_fail():
    converter = model.Converter(QUIET)
    for bad in (np.array([0.1, np.nan]), np.zeros((2, 2))):
        with pytest.raises(MeasureError):
            converter.convert(bad)


# -----------------------------------------------------------------------------
# Stage-resolution study
# -----------------------------------------------------------------------------

def test_bound_of_the_study():
    # Equation 7 of "Analysis and optimization of the two-stage pipelined
    # SAR ADCs" with r = 1/sqrt(2), N = 10 and M1 = 5
    assert model.input_bound(5) == pytest.approx(0.0039, abs=0.00005)
    assert model.input_bound(6) == pytest.approx(np.sqrt(2) * model.input_bound(5))


def test_spread_falls_as_the_first_stage_grows():
    # 1 % unit mismatch, 200 trials with a fixed seed
    spreads = [model.resolution_study(first_bits, 0.01, 200, seed=7) for first_bits in (4, 5, 6, 7)]
    dnl = [spread[0] for spread in spreads]
    inl = [spread[1] for spread in spreads]
    assert all(later < earlier for earlier, later in zip(dnl, dnl[1:]))
    assert all(later < earlier for earlier, later in zip(inl, inl[1:]))
    # Each bit relaxes the matching by sqrt(2), so seven bits against four
    # should roughly halve the spread
    assert 1.5 < dnl[0] / dnl[-1] < 3.5
    assert 1.5 < inl[0] / inl[-1] < 3.5


def test_residue_output_is_sixteen_times_the_residue():
    # 10 mV either side of the level of D1 = 20, (20 - 15.5) x 31.25 mV, and
    # -12.5 mV, which lies 3.125 mV above the level of D1 = 15
    parameters = replace(QUIET, gain_error=0.01)
    arrays = model.draw_arrays(parameters, np.random.default_rng(1))
    vin = np.array([4.5 * 31.25e-3 + 10e-3, 4.5 * 31.25e-3 - 10e-3, -12.5e-3])
    output = model.residue_output(vin, parameters, arrays)
    assert output == pytest.approx(0.99 * 16 * np.array([10e-3, -10e-3, 3.125e-3]), abs=1e-12)
