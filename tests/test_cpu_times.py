# =============================================================================
# test_cpu_times.py   CPU table of a CI run from known process records
# =============================================================================

import importlib.util
import json
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("cpu_times", Path(__file__).resolve().parent.parent / ".ci" / "cpu_times.py")
cpu_times = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(cpu_times)
TOP = "/ci/build/signoff"


def records(tmp_path, seen):
    path = tmp_path / "cpu.json"
    path.write_text(json.dumps({f"{index}:1": entry for index, entry in enumerate(seen)}))
    return path


def test_runs_add_up_by_bench_and_corner(tmp_path, capsys):
    path = records(tmp_path, [
        [f"{TOP}/kudova/spec/residue/tt", 120.0],
        [f"{TOP}/kudova/spec/residue/ss_cold", 300.0],
        [f"{TOP}/kudova/spec/offset/tt_sample_1", 30.0],
        [f"{TOP}/kudova/spec/offset/tt_sample_2", 60.0],
        [f"{TOP}/kudova/spec/model/tt/blocks/residue", 90.0],
        [f"{TOP}/kudova/faults/nulling_crossed/run/spec/residue/tt", 180.0],
        [f"{TOP}/kudova_ra/cells/ra_core", 6.0],
    ])
    cpu_times.table(path)
    lines = capsys.readouterr().out.splitlines()
    assert "| kudova | residue | 2.0 | 5.0 |  |  |  | 7.0 |" in lines
    assert "| kudova | offset | 1.5 (2 runs) |  |  |  |  | 1.5 |" in lines
    assert "| kudova | model | 1.5 |  |  |  |  | 1.5 |" in lines
    assert "| fault nulling_crossed | residue | 3.0 |  |  |  |  | 3.0 |" in lines
    assert "| kudova_ra | extraction and layout checks |  |  |  |  | 0.1 | 0.1 |" in lines
    assert lines[2].startswith("| kudova | residue")
    assert lines[-1].endswith(" 13.1 |")


def test_an_empty_or_garbled_record_fails(tmp_path):
    with pytest.raises(SystemExit):
        cpu_times.table(records(tmp_path, []))
    path = tmp_path / "cpu.json"
    path.write_text("{not json")
    with pytest.raises(ValueError):
        cpu_times.table(path)
