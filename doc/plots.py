# =============================================================================
# plots.py   Datasheet curves from the figures of a sign-off run
# =============================================================================
# Usage: python3 doc/plots.py [RUN_FOLDER [RUN_NAME]]
# Reads the model bench's block figures and the wake-up bench's codes from
# the folder of a signoff run of signoff/kudova.toml (build/signoff/kudova by
# default), and writes the PNG files of the datasheet into doc/, each naming
# the run.

import re
import sys
from dataclasses import replace
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kudova import linearity, measure, model  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)$", re.M)
CODE = re.compile(r"^code at ([0-9.]+) us: (\d+)", re.M)
SEED = 1
# PD falls 0.2 us into the wake-up run.
PD_FALL = 0.2
RECORD = 4096
CYCLES = 921
STYLE = {"figure.figsize": (5.6, 3.4), "figure.dpi": 100, "font.size": 9, "axes.grid": True, "grid.alpha": 0.3}


def printed(path):
    if not path.is_file():
        raise SystemExit(f"{path} is missing: run signoff first")
    return {name: float(value) for name, value in FIGURE.findall(path.read_text())}


def parameters(run, corner):
    """The model as the model bench built it at one corner."""
    found = printed(run / "spec" / "model" / corner / "command.log")
    unit1, unit2 = 1e-15 * found["unit1_ff"], 1e-15 * found["unit2_ff"]
    return found, model.Parameters(
        unit1=unit1, unit2=unit2,
        parasitic1=1e-15 * found["parasitic1_ff"], parasitic2=1e-15 * found["parasitic2_ff"],
        mismatch1=found["mismatch1_pct"] / 100, mismatch2=found["mismatch2_pct"] / 100,
        temperature={"tt": 27, "ss_cold": -40, "ss_hot": 125, "ff_hot": 125}[corner] + 273.15,
        gain_error=found["gain_error_pct"] / 100, settling_error=found["settling_error_pct"] / 100,
        amplifier_offset=1e-3 * found["amplifier_offset_mv"],
        amplifier_noise=1e-6 * found["amplifier_noise_estimate_uv"],
        comparator1_noise=1e-6 * found["comparator1_noise_estimate_uv"],
        comparator2_noise=1e-6 * found["comparator2_noise_estimate_uv"],
        comparator1_offset=1e-3 * found["comparator1_offset_mv"],
        comparator2_offset=1e-3 * found["comparator2_offset_mv"],
    )


def note(axes, text):
    axes.annotate(text, (0.01, 0.01), xycoords="figure fraction", fontsize=6, color="0.4")


# -----------------------------------------------------------------------------
# Curves
# -----------------------------------------------------------------------------

def spectrum(run, source):
    found, typical = parameters(run, "tt")
    codes, _ = model.records(typical, SEED, RECORD, CYCLES)
    power = np.abs(np.fft.rfft((codes - codes.mean()) * np.hanning(RECORD) / 512)) ** 2
    frequency = np.arange(len(power)) * 2.0 / RECORD
    figure, axes = plot.subplots()
    axes.plot(frequency, 10 * np.log10(power / power.max() + 1e-20), lw=0.6)
    axes.set(xlabel="Frequency (MHz)", ylabel="Power (dBc)", ylim=(-130, 5), xlim=(0, 1),
             title=f"Model spectrum at tt, -1 dBFS, 0.45 MHz: SNDR {found['sndr_db']:.1f} dB")
    note(axes, source)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "model_spectrum.png")


def nonlinearity(run, source):
    found, typical = parameters(run, "tt")
    _, codes = model.records(typical, SEED, RECORD, CYCLES)
    dnl, inl = linearity.ramp_dnl_inl(codes)
    figure, (upper, lower) = plot.subplots(2, 1, sharex=True, figsize=(5.6, 4.2))
    inner = np.arange(1, 1023)
    upper.plot(inner, dnl, lw=0.5)
    upper.set(ylabel="DNL (LSB)",
              title=f"Model DNL and INL at tt: {found['dnl_lsb']:.2f} and {found['inl_lsb']:.2f} LSB")
    lower.plot(inner, inl, lw=0.5)
    lower.set(xlabel="Code", ylabel="INL (LSB)")
    note(lower, source)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "model_linearity.png")


def study(source):
    bits = [4, 5, 6, 7]
    spreads = np.array([model.resolution_study(first_bits) for first_bits in bits])
    figure, axes = plot.subplots()
    axes.plot(bits, spreads[:, 0], "o-", label="DNL")
    axes.plot(bits, spreads[:, 1], "s-", label="INL")
    axes.set(xlabel="First-stage resolution M1 (bits)", ylabel="Largest spread over codes (LSB)", xticks=bits,
             title="1 % unit mismatch, 200 trials, fixed seed")
    axes.legend()
    note(axes, source)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "stage_resolution.png")
    return bits, spreads


def residue(run, source):
    _, typical = parameters(run, "tt")
    quiet = replace(typical, noise=False, mismatch1=0.0, mismatch2=0.0, comparator1_offset=0.0,
                    comparator2_offset=0.0)
    vin = np.linspace(-0.5, 0.5, 4001)
    arrays = model.draw_arrays(quiet, np.random.default_rng(SEED))
    output = model.residue_output(vin, quiet, arrays)
    figure, axes = plot.subplots()
    axes.plot(vin, output, lw=0.8)
    axes.axhline(0.5, color="0.5", lw=0.5)
    axes.axhline(-0.5, color="0.5", lw=0.5)
    axes.set(xlabel="Differential input (V)", ylabel="Residue amplifier output (V)",
             title="Residue transfer at tt, model with the residue bench's gain")
    note(axes, source)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "residue_transfer.png")


def wake(run, source):
    figure, axes = plot.subplots()
    for corner in CORNERS:
        path = run / "spec" / "wakeup" / corner / "post.log"
        if not path.is_file():
            raise SystemExit(f"{path} is missing: run signoff first")
        codes = [(float(time) - PD_FALL, int(code)) for time, code in CODE.findall(path.read_text())]
        if not codes:
            raise SystemExit(f"{path} holds no codes")
        axes.plot(*zip(*codes), "o-", ms=3, label=corner)
    settled = measure.ideal_code(0.44)
    axes.axhspan(settled - 3, settled + 3, color="0.85", label="ideal code +/-3 LSB")
    axes.axvline(2.0, color="0.3", lw=0.8, ls="--", label="2 us limit")
    axes.set(xlabel="Time after PD falls (us)", ylabel="Code", xlim=(0, 3), ylim=(settled - 12, settled + 12),
             title="Wake-up codes at +0.44 V, first valid code and those after it")
    axes.legend(fontsize=7)
    note(axes, source)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "wake_codes.png")


def main():
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "signoff" / "kudova"
    name = sys.argv[2] if len(sys.argv) > 2 else str(run)
    source = f"Made by doc/plots.py from the figures of {name}"
    plot.rcParams.update(STYLE)
    spectrum(run, source)
    nonlinearity(run, source)
    residue(run, source)
    wake(run, source)
    bits, spreads = study("Made by doc/plots.py with kudova.model.resolution_study")
    for first_bits, (dnl, inl) in zip(bits, spreads):
        print(f"M1 = {first_bits}: DNL spread {dnl:.3f} LSB, INL spread {inl:.3f} LSB")


if __name__ == "__main__":
    main()
