# =============================================================================
# test_residue_error.py   Residue error arithmetic of the residue decks
# =============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


def simulate(deck):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=deck.parent, capture_output=True, text=True,
                          timeout=60)
    return done, dict((name, float(value)) for name, value in FIGURE.findall(done.stdout))


def test_error_of_known_levels():
    done, found = simulate(CASES / "residue_error_known.sp")
    assert done.returncode == 0, done.stdout[-2000:]
    # A gain of 32 gives 0.7, the DAC level added instead of taken off
    # -4.45, and group 8 weighted 4 gives 1.05.
    assert found["forward_v"] == pytest.approx(0.05, abs=1e-9)
    assert found["swapped_v"] == pytest.approx(-0.05, abs=1e-9)


def test_a_missing_plate_fails(tmp_path):
    text = (CASES / "residue_error_known.sp").read_text()
    text = text.replace("XFORWARD outp outn inp inn p4 p3 p2 p1 p0 pd", "XFORWARD outp outn inp inn p4 p3 p2 p1 p0")
    text = text.replace("../../benches/", f"{CASES.parent.parent}/benches/")
    deck = tmp_path / "missing.sp"
    deck.write_text(text)
    done, found = simulate(deck)
    assert done.returncode != 0 or "forward_v" not in found
