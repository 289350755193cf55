# =============================================================================
# test_logic.py   Count lines and steps of the logic bench
# =============================================================================

import importlib.util
import sys
from pathlib import Path

import pytest

from kudova.measure import MeasureError

BENCH = Path(__file__).resolve().parent.parent / "benches" / "logic.py"
SPEC = importlib.util.spec_from_file_location("logic_bench", BENCH)
logic = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic)


# -----------------------------------------------------------------------------
# Count lines
# -----------------------------------------------------------------------------

def test_count_reads_its_line_among_others():
    output = "mismatch at 12 ps, PD high: amp 1, expected 0\nfailures 3 checks 1200\n- Verilator: $finish\n"
    assert logic.count(output, "failures", "checks") == 3
    assert logic.count("unknown_outputs 0 samples 676\n", "unknown_outputs", "samples") == 0


@pytest.mark.parametrize("output", [
    "",
    "failures checks 1200\n",
    "failures 3 checks\n",
    "failures -1 checks 1200\n",
    "failures 3 checks 1200 extra\n",
    "failures 0 checks 0\n",
    "failures 0 checks 9\nfailures 0 checks 9\n",
    "unknown_outputs 0 samples 676\n",
])
def test_count_refuses_missing_garbled_or_empty(output):
    with pytest.raises(MeasureError):
        logic.count(output, "failures", "checks")


# -----------------------------------------------------------------------------
# Steps
# -----------------------------------------------------------------------------

def test_command_keeps_its_log(tmp_path):
    assert logic.command([sys.executable, "-c", "print('done')"], tmp_path, 30, "step.log") == "done\n"
    assert (tmp_path / "step.log").read_text() == "done\n"


def test_command_fails_on_exit_code_missing_tool_or_time_out(tmp_path):
    with pytest.raises(MeasureError):
        logic.command([sys.executable, "-c", "raise SystemExit(2)"], tmp_path, 30, "step.log")
    with pytest.raises(MeasureError):
        logic.command([str(tmp_path / "no_such_tool")], tmp_path, 30, "step.log")
    with pytest.raises(MeasureError):
        logic.command([sys.executable, "-c", "import time; time.sleep(5)"], tmp_path, 0.2, "step.log")
