# =============================================================================
# logic.py   Self-checking bench and reset test of kudova_ctrl
# =============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kudova import post  # noqa: E402
from kudova.measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "kudova_ctrl.sv"
BENCHES = ROOT / "benches" / "logic"
BUILD_SECONDS = 300
RUN_SECONDS = 120


def command(arguments, folder, seconds, log):
    """Runs one step in the folder, keeps its output in a log there and
    returns its standard output."""
    try:
        result = subprocess.run(arguments, cwd=folder, capture_output=True, text=True, timeout=seconds)
    except FileNotFoundError:
        raise MeasureError(f"{arguments[0]} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{Path(arguments[0]).name} ran past {seconds} s") from None
    (Path(folder) / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-10:])
        raise MeasureError(f"{Path(arguments[0]).name} exited with {result.returncode}:\n{tail}")
    return result.stdout


def count(output, name, unit):
    """N of the one line 'NAME N UNIT M' that a testbench prints, where M,
    the checks or samples made, must not be 0."""
    found = re.findall(rf"^{name} (\d+) {unit} (\d+)$", output, re.M)
    if len(found) != 1:
        raise MeasureError(f"{len(found)} lines of '{name} N {unit} M' in the testbench's output")
    value, made = (int(text) for text in found[0])
    if made == 0:
        raise MeasureError(f"the testbench made no {unit}")
    return value


# -----------------------------------------------------------------------------
# Tests
# -----------------------------------------------------------------------------

def self_check(folder):
    build = folder / "ctrl_bench"
    command(["verilator", "--binary", "--timing", "--sched-zero-delay", "--timescale", "1ps/1ps", "-j", "2",
             "--Mdir", str(build), "--top-module", "ctrl_bench", str(RTL), str(BENCHES / "ctrl_bench.sv")],
            folder, BUILD_SECONDS, "verilator.log")
    return command([str(build / "Vctrl_bench")], folder, RUN_SECONDS, "ctrl_bench.log")


def reset_test(folder):
    command(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", "ctrl_reset.vvp",
             str(BENCHES / "ctrl_reset.sv"), str(RTL)], folder, BUILD_SECONDS, "iverilog.log")
    return command(["vvp", "-n", "ctrl_reset.vvp"], folder, RUN_SECONDS, "ctrl_reset.log")


TESTS = [("failures", "checks", self_check), ("unknown_outputs", "samples", reset_test)]


def main():
    if "SIGNOFF_DIR" not in os.environ:
        raise MeasureError("SIGNOFF_DIR is not set: run the bench through signoff")
    folder = post.folder()

    # A test that cannot run prints no figure, and the other still runs.
    failed = []
    for name, unit, test in TESTS:
        try:
            output = test(folder)
            value = count(output, name, unit)
        except MeasureError as error:
            print(f"error: {name}: {error}", file=sys.stderr)
            failed.append(name)
            continue
        for line in output.splitlines():
            if not line.startswith(f"{name} "):
                print(line)
        print(f"{name} = {value}")

    if failed:
        raise MeasureError(f"no figure for {', '.join(failed)}")


if __name__ == "__main__":
    post.run(main)
