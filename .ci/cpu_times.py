# =============================================================================
# cpu_times.py   CPU time of each bench and corner during a CI run
# =============================================================================

import json
import os
import re
import sys
import time
from collections import defaultdict
from pathlib import Path

TICK = os.sysconf("SC_CLK_TCK")
# build/signoff/CONFIG/[faults/NAME/run/]spec/BENCH/POINT
FOLDER = re.compile(r"build/signoff/(?P<config>[^/]+)/(?:faults/(?P<fault>[^/]+)/run/)?spec/(?P<bench>[^/]+)/(?P<point>[^/]+)")
SAMPLE = re.compile(r"_sample_\d+$")


# -----------------------------------------------------------------------------
# Sampling
# -----------------------------------------------------------------------------

def process(pid):
    """(start, cpu seconds, folder) of a process, or None once it is gone."""
    try:
        stat = Path(f"/proc/{pid}/stat").read_text()
        fields = stat[stat.rindex(")") + 2:].split()
        start, cpu = int(fields[19]), (int(fields[11]) + int(fields[12])) / TICK
        environment = Path(f"/proc/{pid}/environ").read_bytes().split(b"\0")
        folder = next((item[12:].decode(errors="replace") for item in environment if item.startswith(b"SIGNOFF_DIR=")),
                      None) or os.readlink(f"/proc/{pid}/cwd")
        return start, cpu, folder
    except (OSError, ValueError, IndexError):
        return None


def sample(out, root, stop):
    """Every process under root's sign-off folders, once a second, until
    the stop file appears; the largest CPU time seen of each."""
    seen = {}
    top = str(Path(root).resolve() / "build" / "signoff")
    while not Path(stop).exists():
        for entry in os.listdir("/proc"):
            if not entry.isdigit():
                continue
            found = process(int(entry))
            if found and found[2].startswith(top):
                key = f"{entry}:{found[0]}"
                seen[key] = [found[2], max(found[1], seen.get(key, [None, 0])[1])]
        Path(out).write_text(json.dumps(seen))
        time.sleep(1)


# -----------------------------------------------------------------------------
# Table
# -----------------------------------------------------------------------------

def table(out):
    seen = json.loads(Path(out).read_text())
    if not seen:
        raise SystemExit(f"{out} holds no process")
    corners = ["tt", "ss_cold", "ss_hot", "ff_hot"]
    minutes, runs = defaultdict(lambda: defaultdict(float)), defaultdict(set)
    for folder, cpu in seen.values():
        found = FOLDER.search(folder)
        if found:
            where = "fault " + found["fault"] if found["fault"] else found["config"]
            row, corner = (where, found["bench"]), SAMPLE.sub("", found["point"])
            runs[(row, corner)].add(found["point"])
        else:
            row, corner = (folder.split("build/signoff/")[-1].split("/")[0], "extraction and layout checks"), ""
        minutes[row][corner if corner in corners else ""] += cpu / 60

    def cell(row, corner):
        if corner not in minutes[row]:
            return ""
        count = len(runs[(row, corner)])
        return f"{minutes[row][corner]:.1f}" + (f" ({count} runs)" if count > 1 else "")

    lines = ["| Configuration | Bench | " + " | ".join(corners) + " | Other | Sum |",
             "|---|---|" + "---|" * (len(corners) + 2)]
    ordered = sorted(minutes, key=lambda row: -sum(minutes[row].values()))
    for row in ordered:
        cells = [cell(row, corner) for corner in [*corners, ""]]
        lines.append(f"| {row[0]} | {row[1]} | " + " | ".join(cells) + f" | {sum(minutes[row].values()):.1f} |")
    total = sum(sum(values.values()) for values in minutes.values())
    lines.append("| all | |" + " |" * (len(corners) + 1) + f" {total:.1f} |")
    print("\n".join(lines))


if __name__ == "__main__":
    if len(sys.argv) == 5 and sys.argv[1] == "sample":
        sample(*sys.argv[2:])
    elif len(sys.argv) == 3 and sys.argv[1] == "table":
        table(sys.argv[2])
    else:
        raise SystemExit("usage: cpu_times.py sample OUT ROOT STOP | table OUT")
