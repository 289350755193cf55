# =============================================================================
# flow.py   Routed kudova_ctrl: slacks, route violations and power
# =============================================================================

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM = FLOW_HOME / "platforms" / "ihp-sg13g2"
DESIGN = "kudova_ctrl"
CORES = 2

CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
TYPICAL = "sg13g2_stdcell_typ_1p20V_25C.lib"

FRAMES = 10
SEED = 7


class FlowError(RuntimeError):
    pass


def run(command, log, env=None):
    with open(log, "w") as stream:
        done = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env)
    if done.returncode:
        raise FlowError(f"{Path(command[0]).name} exited with {done.returncode}, see {log}")
    return log.read_text(errors="replace")


def figure(text, name, log):
    found = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise FlowError(f"{len(found)} lines of {name} in {log}, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise FlowError(f"{name} in {log} reads '{found[0]}'") from None
    # The timer gives 1e30 when no path is constrained.
    if not math.isfinite(value) or abs(value) > 1e6:
        raise FlowError(f"{name} in {log} reads {found[0]}")
    return value


def needed(path):
    if not path.is_file() or path.stat().st_size == 0:
        raise FlowError(f"{path} is missing or empty")
    return path


# -----------------------------------------------------------------------------
# Flow
# -----------------------------------------------------------------------------

def orfs(folder):
    """Synthesis to the routed and filled layout, with OpenRCX parasitics."""
    work = folder / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    run(["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}",
         f"NUM_CORES={CORES}", "finish"], folder / "orfs.log")
    results = work / "results" / "ihp-sg13g2" / DESIGN / "base"
    logs = work / "logs" / "ihp-sg13g2" / DESIGN / "base"
    for name in ("6_final.odb", "6_final.spef", "6_final.v"):
        needed(results / name)
    return results, logs


def route_violations(logs):
    path = needed(logs / "5_2_route.json")
    metrics = json.loads(path.read_text())
    count = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(count, int):
        raise FlowError(f"no detailed-route violation count in {path}")
    return count


def openroad(script, log, **files):
    env = dict(os.environ, **{f"FLOW_{key.upper()}": str(value) for key, value in files.items()})
    text = run(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / script)], log, env)
    errors = re.findall(r"^\[ERROR .*$|^Error: .*$", text, re.M)
    if errors:
        raise FlowError(f"{errors[0]} in {log}")
    return text


# -----------------------------------------------------------------------------
# Timing, one corner a session
# -----------------------------------------------------------------------------

def slacks(results, folder):
    found = {}
    for corner, liberty in CORNERS.items():
        log = folder / f"timing_{corner}.log"
        text = openroad("timing.tcl", log, liberty=PLATFORM / "lib" / liberty, odb=results / "6_final.odb",
                        spef=results / "6_final.spef", sdc=FLOW / "constraint.sdc")
        found[corner] = (figure(text, "setup_slack_ns", log), figure(text, "hold_slack_ns", log),
                         int(figure(text, "electrical_violations", log)))
    return found


# -----------------------------------------------------------------------------
# Switching activity and power
# -----------------------------------------------------------------------------

def activity(results, folder):
    """Gate-level VCD of the routed netlist, whose outputs must match the RTL's."""
    bench = FLOW / "activity_tb.sv"
    sources = {
        "rtl": [ROOT / "rtl" / "kudova_ctrl.sv"],
        "gate": [results / "6_final.v", PLATFORM / "verilog" / "sg13g2_stdcell.v"],
    }
    traces = {}
    for name, files in sources.items():
        program = folder / f"{name}.vvp"
        run(["iverilog", "-g2012", "-o", str(program), str(bench), *map(str, files)], folder / f"{name}_compile.log")
        arguments = [f"+trace={folder / (name + '.trace')}", f"+frames={FRAMES}", f"+seed={SEED}"]
        if name == "gate":
            arguments.append(f"+vcd={folder / 'activity.vcd'}")
        run(["vvp", "-n", str(program), *arguments], folder / f"{name}_sim.log")
        traces[name] = needed(folder / f"{name}.trace").read_text().splitlines()

    if traces["rtl"] != traces["gate"]:
        differ = next((line for line, (rtl, gate) in enumerate(zip(traces["rtl"], traces["gate"]))
                       if rtl != gate), min(len(traces["rtl"]), len(traces["gate"])))
        raise FlowError(f"the routed netlist's outputs differ from the RTL's at line {differ + 1} of the traces")
    valid = [line.split()[1][-1] for line in traces["gate"]]
    codes = sum(1 for previous, now in zip(valid, valid[1:]) if previous == "0" and now == "1")
    if codes == 0:
        raise FlowError("no VALID pulse in the activity run")
    return needed(folder / "activity.vcd"), len(traces["gate"]), codes


def power(results, vcd, folder):
    log = folder / "power.log"
    text = openroad("power.tcl", log, liberty=PLATFORM / "lib" / TYPICAL, odb=results / "6_final.odb",
                    spef=results / "6_final.spef", sdc=FLOW / "constraint.sdc", vcd=vcd)
    unannotated = re.findall(r"^unannotated\s+(\d+)\s*$", text, re.M)
    if len(unannotated) != 1:
        raise FlowError(f"no activity annotation count in {log}")
    if int(unannotated[0]):
        raise FlowError(f"{unannotated[0]} pins have no activity from the VCD, see {log}")
    return figure(text, "logic_power_mw", log)


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def main():
    start = time.monotonic()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    results, logs = orfs(folder)
    violations = route_violations(logs)
    timing = slacks(results, folder)
    vcd, edges, codes = activity(results, folder)
    milliwatts = power(results, vcd, folder)

    print(f"flow: ORFS on ihp-sg13g2 in {folder / 'orfs'}, parasitics from OpenRCX (6_final.spef)")
    for corner, (setup, hold, electrical) in timing.items():
        print(f"{corner} corner ({CORNERS[corner]}), 5 % derate: setup slack {setup:.3f} ns, "
              f"hold slack {hold:.3f} ns, {electrical} slew, capacitance or fanout violations")
    print(f"setup_slack_ns = {min(setup for setup, _, _ in timing.values()):.3f}")
    print(f"hold_slack_ns = {min(hold for _, hold, _ in timing.values()):.3f}")
    print(f"route_violations = {violations}")
    print(f"logic power from the flow: routed netlist with OpenRCX parasitics at {TYPICAL}, every pin's "
          f"activity from a gate-level VCD of {FRAMES} frames at 32 MHz, random comparator decisions "
          f"(seed {SEED}), outputs equal to the RTL's at all {edges} clock edges, {codes} codes")
    print(f"logic_power_mw = {milliwatts:.4f}")
    print(f"wall time {time.monotonic() - start:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
