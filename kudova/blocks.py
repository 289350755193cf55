# =============================================================================
# blocks.py   Block simulations that set the model's parameters
# =============================================================================

import concurrent.futures
import math
import os
import re
import subprocess
from dataclasses import replace
from pathlib import Path

import numpy as np

from kudova import comparator_noise, model
from kudova.measure import MeasureError
from kudova.whole import ERRORS

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
FIGURE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$", re.M)
INCLUDE = re.compile(r'^\.include\s+"?([^"\s]+)"?\s*$', re.I)
SUPPLIES = re.compile(r"\s+(vdd|vddd)\s*=\s*\S+", re.I)
# The two residues of the gain run lie 62.5 mV apart, full scale of both signs.
RESIDUE = 50e-3
# ngspice's last resort for an operating point, a transient from the rails
FALLBACK = "Transient op started"


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def flatten(path, seen=()):
    """A bench file with its relative includes written in, and without its own
    supply parameters, which the sign-off header sets."""
    path = Path(path).resolve()
    if path in seen:
        raise MeasureError(f"{path.name} includes itself")
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = []
    for line in path.read_text().splitlines():
        found = INCLUDE.match(line.strip())
        if found and not os.path.isabs(found.group(1)):
            lines += flatten(path.parent / found.group(1), (*seen, path)).splitlines()
        elif line.lower().startswith(".param"):
            kept = SUPPLIES.sub("", line)
            if kept.strip().lower() != ".param":
                lines.append(kept)
        elif line.strip().lower() == ".end" and seen:
            continue
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def without_cells(text, names):
    """The text without its own subcircuits of the named cells."""
    for name in names:
        text = re.sub(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*\n", "", text, flags=re.I | re.M | re.S)
    return text


def compose(bench, header, netlist, changes=None):
    """The bench with the sign-off header and netlist, whose cells replace
    the bench's own copies, as sign-off does for a deck."""
    if not Path(netlist).is_file():
        raise MeasureError(f"{netlist} is missing")
    listed = re.findall(r"^\.subckt\s+(\S+)", Path(netlist).read_text(), re.I | re.M)
    text = without_cells(flatten(bench), listed)
    for old, new in (changes or {}).items():
        if old not in text:
            raise MeasureError(f"{Path(bench).name} holds no '{old}'")
        text = text.replace(old, new)
    title, body = text.split("\n", 1)
    return f'{title}\n.include "{header}"\n.include "{netlist}"\n{body}'


def simulate(decks, folder):
    """Each deck in a folder of its own, side by side, one thread each; the
    log of each."""
    places = {}
    for name, text in decks.items():
        place = Path(folder) / name
        place.mkdir(parents=True, exist_ok=True)
        (place / "deck.sp").write_text(text)
        places[name] = place

    def run(name):
        place = places[name]
        with open(place / "ngspice.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=place, stdout=log, stderr=subprocess.STDOUT)
        text = (place / "ngspice.log").read_text(errors="replace")
        found = ERRORS.findall(text)
        if done.returncode or found:
            raise MeasureError(f"ngspice failed in {place}: exit {done.returncode} {found[:2]}")
        return name, text

    with concurrent.futures.ThreadPoolExecutor(max_workers=len(places)) as pool:
        return dict(pool.map(run, places))


def figures(log, names):
    """Figures echoed as 'name = number', each exactly once."""
    found = {}
    for name, value in FIGURE.findall(log):
        if name in names:
            if name in found:
                raise MeasureError(f"{name} is printed twice")
            try:
                found[name] = float(value)
            except ValueError:
                raise MeasureError(f"{name} = {value} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"the log holds no {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(found[name])]
    if bad:
        raise MeasureError(f"{', '.join(bad)} is not a number")
    return found


# -----------------------------------------------------------------------------
# DAC units from the netlist
# -----------------------------------------------------------------------------

def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    text = text.lower()
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def dac_units(netlist, cell):
    """Width and length of each cap_cmim on the top plate of a cell, by its
    bottom-plate net. A drawn array's ring of dummy units sits on other nets
    and is left out."""
    text = Path(netlist).read_text()
    found = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends", text, re.I | re.M | re.S)
    if not found:
        raise MeasureError(f"{cell} is not in {Path(netlist).name}")
    units = {}
    for line in found.group(0).splitlines():
        words = line.split()
        if len(words) < 4 or words[3].lower() != "cap_cmim" or words[1].lower() != "top":
            continue
        sizes = dict(word.lower().split("=", 1) for word in words[4:] if "=" in word)
        if sizes.get("m", "1") != "1" or "w" not in sizes or "l" not in sizes:
            raise MeasureError(f"{words[0]} in {cell} is not one plain unit")
        units.setdefault(words[2].lower(), []).append((number(sizes["w"]), number(sizes["l"])))
    if not units:
        raise MeasureError(f"{cell} holds no cap_cmim")
    return units


def group_sizes(units, bits):
    """Units in each group, largest first, then the dummy; every unit must
    have one size, which is returned in um."""
    names = [f"bot{bit}" for bit in range(bits - 1, -1, -1)] + ["botd"]
    extra = set(units) - set(names)
    if extra:
        raise MeasureError(f"unexpected bottom-plate nets {sorted(extra)}")
    sizes = {size for plates in units.values() for size in plates}
    if len(sizes) != 1:
        raise MeasureError(f"the units differ in size: {sorted(sizes)}")
    width, length = sizes.pop()
    return [len(units.get(name, [])) for name in names], (width * 1e6, length * 1e6)


def feedback_units(netlist, size):
    """Cf units a side in the residue amplifier core, each of the DAC's size."""
    text = Path(netlist).read_text()
    found = re.search(r"^\.subckt\s+ra_core\s.*?^\.ends", text, re.I | re.M | re.S)
    if not found:
        raise MeasureError(f"ra_core is not in {Path(netlist).name}")
    sides = {("xp", "fp"): 0, ("xn", "fn"): 0}
    for line in found.group(0).splitlines():
        words = line.split()
        if len(words) < 4 or words[3].lower() != "cap_cmim":
            continue
        pair = tuple(sorted(word.lower() for word in words[1:3]))
        key = next((side for side in sides if tuple(sorted(side)) == pair), None)
        if key is None:
            continue
        sizes = dict(word.lower().split("=", 1) for word in words[4:] if "=" in word)
        if (number(sizes["w"]) * 1e6, number(sizes["l"]) * 1e6) != size:
            raise MeasureError(f"{words[0]} of Cf is not a DAC unit")
        sides[key] += 1
    return sides[("xp", "fp")], sides[("xn", "fn")]


# -----------------------------------------------------------------------------
# Model parameters at one corner
# -----------------------------------------------------------------------------

def settling(output, early, earlier):
    """What a single-pole settling still lacks at the end, from the output
    at the end and one and two clock periods before it; zero where the last
    two steps are not a shrinking exponential, such as a slow drift."""
    last, before = output - early, early - earlier
    if before == 0 or not 0 < last / before < 0.9:
        return 0.0
    ratio = last / before
    return last * ratio / (1 - ratio) / output


def measure(header, netlist, folder, temperature, noise=True):
    """Block figures at the sign-off corner, and the model's parameters from
    them. Unit mismatch is the kit's figure for the units read; comparator
    offsets are the caller's."""
    folder = Path(folder)
    units1, size1 = group_sizes(dac_units(netlist, "s1_array"), 5)
    units2, size2 = group_sizes(dac_units(netlist, "s2_dac"), 5)
    feedback = feedback_units(netlist, size1)
    if feedback[0] != feedback[1]:
        raise MeasureError(f"Cf holds {feedback[0]} units on one side and {feedback[1]} on the other")

    sizes = (f".param width1={size1[0]:g}u length1={size1[1]:g}u width2={size2[0]:g}u length2={size2[1]:g}u")
    decks = {
        "plates": compose(BENCHES / "model" / "plates.sp", header, netlist,
                          {".param width1=5u length1=5u width2=2.6u length2=2.6u": sizes}),
        "residue": compose(BENCHES / "model" / "residue_gain.sp", header, netlist),
    }
    if noise:
        decks["amplifier"] = compose(BENCHES / "model" / "amplifier_noise.sp", header, netlist)
        decks["nulling"] = compose(BENCHES / "model" / "nulling_noise.sp", header, netlist)
        decks["comparator"] = compose(BENCHES / "comparator_noise.sp", header, netlist)
    logs = simulate(decks, folder)

    # Capacitors. The stage-1 unit is the mean of the array's groups as
    # listed, so a drawn array brings its extracted coupling with it.
    names1 = [f"group{bit}" for bit in ("4", "3", "2", "1", "0", "d")]
    plates = figures(logs["plates"], ["unit1", "unit2", "plate1", "plate2", *names1])
    array1 = sum(plates[name] for name in names1)
    unit1 = array1 / sum(units1)
    parasitic1 = plates["plate1"] - array1
    parasitic2 = plates["plate2"] - sum(units2) * plates["unit2"]
    if parasitic1 < 0 or parasitic2 < 0:
        raise MeasureError("a top plate reads less than its units")

    # Residue gain against the netlist's capacitor ratio
    signs = ("pos", "neg")
    names = ["input", "plate4", "plate3", "plate2", "plate1", "plate0", "plated", "output"]
    residue = figures(logs["residue"], [f"{name}_{sign}" for sign in signs for name in names]
                      + [f"output_{sign}_{late}" for sign in signs for late in (1, 2)])
    level = {sign: sum(count * residue[f"{name}_{sign}"] for count, name in zip(units1, names[1:7])) / sum(units1)
             for sign in signs}
    left = {sign: residue[f"input_{sign}"] - level[sign] for sign in signs}
    if abs(left["pos"] - left["neg"]) < RESIDUE:
        raise MeasureError("the two residues are not full scale of both signs")
    gain = (residue["output_pos"] - residue["output_neg"]) / (left["pos"] - left["neg"])
    expected = sum(units1) / feedback[0]
    late = np.mean([settling(residue[f"output_{sign}"], residue[f"output_{sign}_1"], residue[f"output_{sign}_2"])
                    for sign in signs])
    offset = (residue["output_pos"] + residue["output_neg"]) / 2 - gain * (left["pos"] + left["neg"]) / 2

    parameters = model.Parameters(
        unit1=unit1, unit2=plates["unit2"],
        first_units=tuple(units1), second_units=tuple(units2),
        feedback_units=feedback[0],
        parasitic1=parasitic1, parasitic2=parasitic2,
        mismatch1=model.unit_mismatch(*size1), mismatch2=model.unit_mismatch(*size2),
        temperature=temperature + 273.15,
        gain_error=1 - gain / (expected * (1 - late)), settling_error=late,
        amplifier_offset=offset / expected,
        noise=noise,
    )
    found = {
        "unit1_ff": 1e15 * unit1,
        "unit1_kit_ff": 1e15 * plates["unit1"],
        **{f"{name}_units": plates[name] / unit1 for name in names1},
        "unit2_ff": 1e15 * plates["unit2"],
        "parasitic1_ff": 1e15 * parasitic1,
        "parasitic2_ff": 1e15 * parasitic2,
        "mismatch1_pct": 100 * parameters.mismatch1,
        "mismatch2_pct": 100 * parameters.mismatch2,
        "residue_gain": gain,
        "gain_error_pct": 100 * parameters.gain_error,
        "settling_error_pct": 100 * late,
        "amplifier_offset_mv": 1e3 * parameters.amplifier_offset,
    }

    # Noise, each an estimate from .noise
    if noise:
        converged(logs, ["amplifier", "nulling"])
        amplifier = figures(logs["amplifier"], ["output_noise", "gm_ratio", "feedback"])
        held = figures(logs["nulling"], ["hold_noise"])["hold_noise"]
        amplifying = amplifier["output_noise"] / gain
        nulling = held_noise(held, amplifier["gm_ratio"], amplifier["feedback"], expected)
        vdd = float(os.environ["SIGNOFF_VDD"])
        (first, _), (second, _) = comparator_noise.folder_estimates(folder / "comparator", vdd)
        parameters = replace(parameters, amplifier_noise=math.hypot(amplifying, nulling),
                             comparator1_noise=first, comparator2_noise=second)
        found.update({
            "amplifying_noise_estimate_uv": 1e6 * amplifying,
            "nulling_hold_noise_estimate_mv": 1e3 * held,
            "nulling_gm_ratio": amplifier["gm_ratio"],
            "nulling_ctotal_ratio": 1 / (expected * amplifier["feedback"]),
            "nulling_noise_estimate_uv": 1e6 * nulling,
            "amplifier_noise_estimate_uv": 1e6 * parameters.amplifier_noise,
            "comparator1_noise_estimate_uv": 1e6 * first,
            "comparator2_noise_estimate_uv": 1e6 * second,
        })
    return parameters, found


def converged(logs, names):
    """The runs of the held amplifier need an operating point of their own:
    a transient from the rails cannot settle its 10 Mohm DC paths, nor the
    1 uF couplings where the nulling loop is broken, and at ss_cold it left
    the nulling gates at 0 V."""
    stalled = [name for name in names if FALLBACK in logs[name]]
    if stalled:
        raise MeasureError(f"the operating point of {', '.join(stalled)} did not converge")


def held_noise(held, ratio, feedback, nominal):
    """The differential noise held on the nulling gates at the end of reset,
    at the converter input: it acts at the OTA input as ratio times itself,
    reaches the output through Ctotal/Cf (1/feedback) and the input through
    the nominal residue gain."""
    if not 0 < ratio < 1 or not 0 < feedback < 1 or held < 0 or nominal <= 0:
        raise MeasureError(f"nulling figures out of range: held {held:g}, ratio {ratio:g}, feedback {feedback:g}")
    return held * ratio / (nominal * feedback)
