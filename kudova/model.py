# =============================================================================
# model.py   Behavioural model of the two-stage converter
# =============================================================================

from dataclasses import dataclass, replace

import numpy as np

from kudova import linearity
from kudova.measure import MeasureError

BOLTZMANN = 1.380649e-23
BITS = 10
REFERENCE = 0.5
VREFP_OFFSET = REFERENCE / 2
# The kit's ngspice model of cap_cmim draws each unit's area term with a
# sigma of 1 % over sqrt(area in um^2), so 0.2 % for the 5 x 5 um unit.
MISMATCH_AREA = 0.01


def unit_mismatch(width_um, length_um):
    return MISMATCH_AREA / np.sqrt(width_um * length_um)


@dataclass(frozen=True)
class Parameters:
    """Block figures at one corner. Voltages are differential and every
    noise term is an rms figure. Comparator offsets and noise stand at the
    comparator's inputs, the amplifier's at the converter's input."""

    first_bits: int = 5
    unit1: float = 38.3e-15
    unit2: float = 10.5e-15
    # Units in each group, largest first, dummy last; binary when empty
    first_units: tuple = ()
    second_units: tuple = ()
    feedback_units: int = 2
    parasitic1: float = 0.0
    parasitic2: float = 0.0
    mismatch1: float = 0.0
    mismatch2: float = 0.0
    temperature: float = 300.15
    gain_error: float = 0.0
    settling_error: float = 0.0
    amplifier_offset: float = 0.0
    amplifier_noise: float = 0.0
    comparator1_offset: float = 0.0
    comparator2_offset: float = 0.0
    comparator1_noise: float = 0.0
    comparator2_noise: float = 0.0
    noise: bool = True

    @property
    def second_bits(self):
        return BITS + 1 - self.first_bits

    @property
    def gain(self):
        return 2 ** (self.first_bits - 1)

    @property
    def groups1(self):
        return self.first_units or binary(self.first_bits)

    @property
    def groups2(self):
        return self.second_units or binary(self.second_bits - 1)

    def quiet(self):
        """The same converter without device noise, as a transient sees it."""
        return replace(self, noise=False)


def check(parameters):
    if not 2 <= parameters.first_bits <= BITS - 1:
        raise MeasureError(f"a first stage of {parameters.first_bits} bits leaves no second stage")
    for name in ("unit1", "unit2", "temperature"):
        value = getattr(parameters, name)
        if not np.isfinite(value) or value <= 0:
            raise MeasureError(f"{name} must be positive, not {value}")
    for name in ("parasitic1", "parasitic2", "mismatch1", "mismatch2", "amplifier_noise", "comparator1_noise",
                 "comparator2_noise"):
        value = getattr(parameters, name)
        if not np.isfinite(value) or value < 0:
            raise MeasureError(f"{name} must not be negative, not {value}")
    for name in ("gain_error", "settling_error", "amplifier_offset", "comparator1_offset", "comparator2_offset"):
        if not np.isfinite(getattr(parameters, name)):
            raise MeasureError(f"{name} is not a number")
    if len(parameters.groups1) != parameters.first_bits + 1 or len(parameters.groups2) != parameters.second_bits:
        raise MeasureError("a DAC has not one group a bit and a dummy")
    if parameters.feedback_units < 1 or min(*parameters.groups1, *parameters.groups2) < 0:
        raise MeasureError("a group or Cf has no units")


# -----------------------------------------------------------------------------
# Capacitor arrays
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Arrays:
    """Groups of each DAC half, largest first, with the dummy last, and Cf."""

    first_p: np.ndarray
    first_n: np.ndarray
    feedback_p: float
    feedback_n: float
    second_p: np.ndarray
    second_n: np.ndarray


def binary(bits):
    """Groups 2^(bits-1) ... 1 and one dummy."""
    return tuple(2**power for power in range(bits - 1, -1, -1)) + (1,)


def groups(sizes, unit, sigma, generator):
    """Capacitance of each group, every unit its own draw."""
    units = unit * (1 + sigma * generator.standard_normal(sum(sizes)))
    edges = np.cumsum([0, *sizes])
    return np.array([units[start:stop].sum() for start, stop in zip(edges[:-1], edges[1:])])


def draw_arrays(parameters, generator):
    """One converter's capacitors. Cf is made of first-stage units."""
    feedback = (parameters.feedback_units,)
    return Arrays(
        first_p=groups(parameters.groups1, parameters.unit1, parameters.mismatch1, generator),
        first_n=groups(parameters.groups1, parameters.unit1, parameters.mismatch1, generator),
        feedback_p=groups(feedback, parameters.unit1, parameters.mismatch1, generator)[0],
        feedback_n=groups(feedback, parameters.unit1, parameters.mismatch1, generator)[0],
        second_p=groups(parameters.groups2, parameters.unit2, parameters.mismatch2, generator),
        second_n=groups(parameters.groups2, parameters.unit2, parameters.mismatch2, generator),
    )


# -----------------------------------------------------------------------------
# Conversion
# -----------------------------------------------------------------------------

def _noise(generator, count, enabled):
    def gauss(sigma):
        if not enabled or sigma == 0:
            return np.zeros(count)
        return sigma * generator.standard_normal(count)
    return gauss


def _inputs(vin, parameters):
    check(parameters)
    vin = np.asarray(vin, dtype=float)
    if vin.ndim != 1 or not np.all(np.isfinite(vin)):
        raise MeasureError("the inputs are not a vector of numbers")
    return vin


def first_stage(vin, parameters, arrays, gauss):
    """D1 and the residue amplifier's differential output: sampling, stage 1
    with Vcm-based switching, and the charge moved onto Cf."""
    count = len(vin)

    # Sampling on the bottom plates, top plates at VCM. The kT/C charge of
    # each top plate is frozen when TOPS opens.
    sampled_p, sampled_n = arrays.first_p.sum(), arrays.first_n.sum()
    total_p = sampled_p + parameters.parasitic1
    total_n = sampled_n + parameters.parasitic1
    thermal = BOLTZMANN * parameters.temperature
    charge_p = gauss(np.sqrt(thermal * total_p))
    charge_n = gauss(np.sqrt(thermal * total_n))
    moved_p = np.zeros(count)
    moved_n = np.zeros(count)

    # Stage 1: the top plates against VCM are (sum C s - Cs vin/2 + q) / Ctot
    first_code = np.zeros(count, dtype=int)
    for step in range(parameters.first_bits):
        top_p = (moved_p - sampled_p * vin / 2 + charge_p) / total_p
        top_n = (moved_n + sampled_n * vin / 2 + charge_n) / total_n
        decision = (top_n - top_p + parameters.comparator1_offset + gauss(parameters.comparator1_noise)) > 0
        first_code = 2 * first_code + decision
        sign = np.where(decision, 1.0, -1.0)
        moved_p += sign * arrays.first_p[step] * VREFP_OFFSET
        moved_n -= sign * arrays.first_n[step] * VREFP_OFFSET

    # Residue amplifier: the top-plate charge moves onto Cf
    ideal_p = (sampled_p * vin / 2 - moved_p - charge_p) / arrays.feedback_p
    ideal_n = (-sampled_n * vin / 2 - moved_n - charge_n) / arrays.feedback_n
    amplified = (1 - parameters.gain_error - parameters.settling_error) * (ideal_p - ideal_n)
    amplified += parameters.gain * (parameters.amplifier_offset + gauss(parameters.amplifier_noise))
    return first_code, amplified


def residue_output(vin, parameters, arrays):
    """The residue amplifier's output at the end of amplification, without
    noise."""
    vin = _inputs(vin, parameters)
    return first_stage(vin, parameters, arrays, _noise(None, len(vin), False))[1]


def convert(vin, parameters, arrays, generator):
    """Codes for differential inputs (V), each through sampling, stage 1,
    the residue amplifier and stage 2 with set-and-down switching, then
    CODE = 2^(M2-1) D1 + D2 - 2^(M2-2), clipped."""
    vin = _inputs(vin, parameters)
    gauss = _noise(generator, len(vin), parameters.noise)
    first_code, amplified = first_stage(vin, parameters, arrays, gauss)

    # Stage 2: bottom plates sample the output, are set to VREFP and stepped
    # down; the higher top plate is stepped each time.
    second = parameters.second_bits
    thermal = BOLTZMANN * parameters.temperature
    sampled2_p, sampled2_n = arrays.second_p.sum(), arrays.second_n.sum()
    total2_p = sampled2_p + parameters.parasitic2
    total2_n = sampled2_n + parameters.parasitic2
    top2_p = (sampled2_p * (VREFP_OFFSET - amplified / 2) + gauss(np.sqrt(thermal * total2_p))) / total2_p
    top2_n = (sampled2_n * (VREFP_OFFSET + amplified / 2) + gauss(np.sqrt(thermal * total2_n))) / total2_n
    second_code = np.zeros(len(vin), dtype=int)
    for step in range(second):
        decision = (top2_n - top2_p + parameters.comparator2_offset + gauss(parameters.comparator2_noise)) > 0
        second_code = 2 * second_code + decision
        if step < second - 1:
            top2_n = top2_n - np.where(decision, arrays.second_n[step] * REFERENCE / total2_n, 0)
            top2_p = top2_p - np.where(decision, 0, arrays.second_p[step] * REFERENCE / total2_p)

    code = 2 ** (second - 1) * first_code + second_code - 2 ** (second - 2)
    return np.clip(code, 0, 2**BITS - 1)


class Converter:
    """One converter: its capacitors drawn once from a seeded generator,
    which then also draws the noise of every conversion."""

    def __init__(self, parameters, seed=1):
        check(parameters)
        self.parameters = parameters
        self.generator = np.random.default_rng(seed)
        self.arrays = draw_arrays(parameters, self.generator)

    def convert(self, vin, noise=True):
        parameters = self.parameters if noise else self.parameters.quiet()
        return convert(vin, parameters, self.arrays, self.generator)


# -----------------------------------------------------------------------------
# Records
# -----------------------------------------------------------------------------

def coherent_sine(count, cycles, amplitude_dbfs=-1.0):
    """A coherent sine of the given number of cycles in count samples."""
    if np.gcd(count, cycles) != 1:
        raise MeasureError(f"{cycles} cycles in {count} samples are not coherent")
    amplitude = REFERENCE * 10 ** (amplitude_dbfs / 20)
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(count) / count)


def ramp(hits_per_code, overdrive=0.01):
    """A slow ramp across the range and a little beyond each end."""
    span = REFERENCE * (1 + overdrive)
    count = int(round(hits_per_code * 2**BITS * (1 + overdrive)))
    return np.linspace(-span, span, count)


def records(parameters, seed=1, count=4096, cycles=921, hits_per_code=1024):
    """One converter's coherent sine record at -1 dBFS and its ramp record,
    in that order from one seeded generator. 921 cycles in 4096 samples at
    2 MS/s put the tone at 0.4497 MHz."""
    converter = Converter(parameters, seed=seed)
    sine = converter.convert(coherent_sine(count, cycles))
    return sine, converter.convert(ramp(hits_per_code))


def input_bound(first_bits, bits=BITS):
    """Unit-capacitor matching that keeps the MDAC error within half an LSB
    of either stage, with r = 1/sqrt(2) for Vcm-based switching: equation 7
    of "Analysis and optimization of the two-stage pipelined SAR ADCs"."""
    return np.sqrt(2) / 2 ** (bits + 1 - first_bits / 2)


# -----------------------------------------------------------------------------
# Stage-resolution study
# -----------------------------------------------------------------------------

def resolution_study(first_bits, mismatch=0.01, trials=200, seed=7, hits_per_code=16):
    """Spread of DNL and INL over trials of a converter whose first stage has
    the given resolution, both stages with one unit size and unit mismatch,
    no parasitic, gain error or noise, as in section 3.1 of "Analysis and
    optimization of the two-stage pipelined SAR ADCs". The spread is the
    standard deviation over trials at each code, and the largest over codes
    is returned for DNL and for INL, in LSB."""
    if trials < 2:
        raise MeasureError("a spread needs two trials or more")
    parameters = Parameters(first_bits=first_bits, unit1=1e-14, unit2=1e-14,
                            mismatch1=mismatch, mismatch2=mismatch, noise=False)
    generator = np.random.default_rng(seed)
    inputs = ramp(hits_per_code)
    dnl, inl = [], []
    for _ in range(trials):
        converter = Converter(parameters, seed=int(generator.integers(2**31)))
        trial_dnl, trial_inl = linearity.ramp_dnl_inl(converter.convert(inputs))
        dnl.append(trial_dnl)
        inl.append(trial_inl)
    return float(np.std(dnl, axis=0).max()), float(np.std(inl, axis=0).max())
