# =============================================================================
# whole.py   Segments of whole-converter transients, run side by side
# =============================================================================

import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

from kudova import measure, post

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 31.25e-9
FRAME = 16 * PERIOD
FIRST_EDGE = 10e-9
PD_FALL = 20e-9
# The logic leaves reset on the second rising edge after PD falls.
START = FIRST_EDGE + 2 * PERIOD
SAMPLING = 2.5 * PERIOD
CODE_DELAY = FRAME + 8 * PERIOD
TMAX = 0.5e-9
BITS = [f"code{bit}" for bit in range(9, -1, -1)]
# Every source that feeds the macro, with the node it sets
SOURCES = [("vdda", "vdda"), ("vddd", "vddd"), ("vrefp", "refp_source"), ("vrefn", "refn_source"),
           ("vcm", "cm_source"), ("vbias_supply", "bias_supply")]
ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector|cannot open", re.I | re.M)


class SegmentError(RuntimeError):
    pass


def frame_start(frame):
    return START + frame * FRAME


def sampling_instant(frame):
    return frame_start(frame) + SAMPLING


def code_time(frame):
    """When the code sampled in this frame leaves with VALID."""
    return frame_start(frame) + CODE_DELAY


def environment():
    """The sign-off tool's header and cell netlist, or the built ones by hand."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SegmentError("SIGNOFF_HEADER and SIGNOFF_NETLIST are not set: run the bench through signoff")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    return Path(header), Path(netlist), folder


def top_level(folder):
    """The top-level netlist with the project's root written in."""
    source = ROOT / "build" / "kudova.spice"
    if not source.is_file():
        raise SegmentError(f"{source} is missing: run make first")
    text = source.read_text().replace("$ROOT", str(ROOT))
    path = folder / "kudova_top.spice"
    path.write_text(text)
    return path


def deck(title, header, netlist, top, sources, stop, extra_saves=()):
    saves = " ".join(["v(valid)", *(f"v({bit})" for bit in BITS), *extra_saves])
    return "\n".join([
        f"* {title}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{top}"',
        f'.include "{ROOT / "benches" / "supplies.sp"}"',
        *sources,
        # KLU took 4 % less CPU than the default solver on a converter segment,
        # with the same steps and codes. It breaks .noise, which these decks lack.
        ".option klu",
        f".tran 0.1n {stop:.6e} 0 {TMAX:.1e} uic",
        ".control",
        f"save {saves}",
        "run",
        f"wrdata waves.txt {saves}",
        ".endc",
        ".end",
        "",
    ])


def control_sources():
    """The 32 MHz clock with 200 ps edges, and PD falling after the first edge."""
    high = PERIOD / 2 - 0.2e-9
    return [f"vclk clk_source 0 pulse(0 {{vddd}} {FIRST_EDGE:.4e} 0.2n 0.2n {high:.5e} {PERIOD:.5e})",
            f"vpd pd 0 pwl(0 {{vddd}} {PD_FALL:.4e} {{vddd}} {PD_FALL + 0.2e-9:.4e} 0)"]


def run(decks, folder):
    """Run each deck in its own folder, side by side, one thread each."""
    folders = []
    for index, text in enumerate(decks):
        place = folder / f"segment{index}"
        place.mkdir(parents=True, exist_ok=True)
        (place / "deck.sp").write_text(text)
        folders.append(place)

    def simulate(place):
        with open(place / "ngspice.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=place, stdout=log, stderr=subprocess.STDOUT)
        text = (place / "ngspice.log").read_text(errors="replace")
        found = ERRORS.findall(text)
        if done.returncode or found or not (place / "waves.txt").is_file():
            raise SegmentError(f"ngspice failed in {place}: exit {done.returncode} {found[:2]}")
        return place

    with concurrent.futures.ThreadPoolExecutor(max_workers=len(folders)) as pool:
        list(pool.map(simulate, folders))
    return folders


def read_waves(place, names):
    data = post.read_columns(place / "waves.txt", 2 * len(names))
    waves = {"time": data[:, 0]}
    for index, name in enumerate(names):
        waves[name] = data[:, 2 * index + 1]
    return waves


def codes_of(waves, vdd):
    return measure.read_codes(waves["time"], waves["valid"], [waves[bit] for bit in BITS], vdd)


def code_at(codes, when, window=PERIOD):
    """The code whose VALID rises within a window of the expected time."""
    found = [code for time, code in codes if abs(time - when) < window]
    if len(found) != 1:
        raise SegmentError(f"{len(found)} codes near {when * 1e6:.4f} us, not one")
    return found[0]


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)
