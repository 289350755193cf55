# =============================================================================
# test_blocks.py   Block-run reading for the model against known answers
# =============================================================================

import math

import pytest

from kudova import blocks
from kudova.measure import MeasureError

DAC = """* cells
.subckt s1_array VSS TOP BOT4 BOT3 BOT2 BOT1 BOT0 BOTD
{units}
X90 VSS VSS cap_cmim l=5u w=5u
X91 VSS VSS cap_cmim l=5u w=5u
.ends
.subckt ra_core VDDA VSS XP XN OUTP OUTN FP FN
X8 XP FP cap_cmim l=5u w=5u
X20 FP XP cap_cmim l=5u w=5u
X61 XN FN cap_cmim l=5u w=5u
X122 XN FN cap_cmim l=5u w=5u
X7 VSS VSS cap_cmim l=5u w=5u
X51 CTRL OUTP cap_cmim l=5u w=5u
.ends
"""


def netlist(tmp_path, groups=(16, 8, 4, 2, 1, 1), size="w=5u l=5u"):
    names = ["bot4", "bot3", "bot2", "bot1", "bot0", "botd"]
    lines = [f"XCU{index}[{unit}] TOP {name} cap_cmim {size} m=1"
             for index, (name, count) in enumerate(zip(names, groups)) for unit in range(count)]
    path = tmp_path / "cells.spice"
    path.write_text(DAC.format(units="\n".join(lines)))
    return path


# -----------------------------------------------------------------------------
# Figures in a log
# -----------------------------------------------------------------------------

def test_figures_reads_each_name_once():
    log = "Note: run\nunit1 = 3.83003E-14\nplate1           =  1.3092e-12\nother = 4\n"
    assert blocks.figures(log, ["unit1", "plate1"]) == {"unit1": 3.83003e-14, "plate1": 1.3092e-12}


@pytest.mark.parametrize("log", [
    "unit1 = 1e-14\n",                      # plate1 missing
    "unit1 = 1e-14\nplate1 = 2e-12\nplate1 = 2e-12\n",
    "unit1 = 1e-14\nplate1 = failed\n",
    "unit1 = 1e-14\nplate1 = nan\n",
])
def test_figures_fail_on_a_missing_doubled_or_garbled_figure(log):
    with pytest.raises(MeasureError):
        blocks.figures(log, ["unit1", "plate1"])


# -----------------------------------------------------------------------------
# Units from the netlist
# -----------------------------------------------------------------------------

def test_groups_and_unit_size(tmp_path):
    sizes, unit = blocks.group_sizes(blocks.dac_units(netlist(tmp_path), "s1_array"), 5)
    assert sizes == [16, 8, 4, 2, 1, 1]
    assert unit == pytest.approx((5.0, 5.0))


def test_a_missing_unit_shows_in_its_group(tmp_path):
    sizes, _ = blocks.group_sizes(blocks.dac_units(netlist(tmp_path, (15, 8, 4, 2, 1, 1)), "s1_array"), 5)
    assert sizes == [15, 8, 4, 2, 1, 1]


def test_units_of_two_sizes_or_no_cell_fail(tmp_path):
    path = netlist(tmp_path)
    text = path.read_text().replace("XCU1[0] TOP bot3 cap_cmim w=5u l=5u", "XCU1[0] TOP bot3 cap_cmim w=5u l=4u")
    path.write_text(text)
    with pytest.raises(MeasureError):
        blocks.group_sizes(blocks.dac_units(path, "s1_array"), 5)
    with pytest.raises(MeasureError):
        blocks.dac_units(path, "s2_dac")


def test_feedback_units_count_each_side_in_either_order(tmp_path):
    assert blocks.feedback_units(netlist(tmp_path), (5.0, 5.0)) == (2, 2)
    with pytest.raises(MeasureError):
        blocks.feedback_units(netlist(tmp_path), (2.6, 2.6))


# -----------------------------------------------------------------------------
# Settling
# -----------------------------------------------------------------------------

def test_settling_of_a_single_pole():
    # 0.5 (1 - exp(-t / tau)) read at 6, 5 and 4 tau lacks exp(-6) of its
    # final value at the end, whatever the sign.
    final = 0.5
    values = [final * (1 - math.exp(-t)) for t in (6, 5, 4)]
    lack = math.exp(-6) / (1 - math.exp(-6))
    assert blocks.settling(*values) == pytest.approx(lack, rel=1e-9)
    assert blocks.settling(*(-value for value in values)) == pytest.approx(lack, rel=1e-9)


def test_drift_or_overshoot_is_no_settling():
    assert blocks.settling(0.5, 0.4999, 0.4998) == 0.0       # steady drift
    assert blocks.settling(0.5, 0.5001, 0.4990) == 0.0       # overshoot
    assert blocks.settling(0.5, 0.5, 0.5) == 0.0


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def test_flatten_writes_in_includes_and_drops_supplies(tmp_path):
    (tmp_path / "inner").mkdir()
    (tmp_path / "inner" / "cell.spice").write_text(".subckt cell a b\nR1 a b 1k\n.ends cell\n.end\n")
    (tmp_path / "frames.sp").write_text(".include inner/cell.spice\n.param vdd=1.2 vddd=1.2 vcm=0.6\n")
    (tmp_path / "bench.sp").write_text("* bench\n.include frames.sp\n.param vdd=1.2\n.control\n.endc\n.end\n")
    text = blocks.flatten(tmp_path / "bench.sp")
    lines = text.splitlines()
    assert ".ends cell" in lines
    assert lines.count(".end") == 1 and lines[-1] == ".end"
    assert ".param vcm=0.6" in lines
    assert "vdd" not in text.lower()


def test_compose_puts_header_and_netlist_after_the_title(tmp_path):
    (tmp_path / "bench.sp").write_text("* bench\n.param width=5u\n.end\n")
    netlist = tmp_path / "n.spice"
    netlist.write_text(".subckt cell a b\nR1 a b 1k\n.ends cell\n")
    text = blocks.compose(tmp_path / "bench.sp", "/h.spice", netlist, {".param width=5u": ".param width=4u"})
    assert text.splitlines()[:4] == ["* bench", '.include "/h.spice"', f'.include "{netlist}"', ".param width=4u"]
    with pytest.raises(MeasureError):
        blocks.compose(tmp_path / "bench.sp", "/h.spice", netlist, {".param length=5u": ""})
    with pytest.raises(MeasureError):
        blocks.compose(tmp_path / "bench.sp", "/h.spice", tmp_path / "none.spice")


def test_compose_drops_the_bench_copies_of_the_netlist_cells(tmp_path):
    (tmp_path / "leaves.spice").write_text(
        ".subckt cell a b\nR1 a b 1k\n.ends cell\n.subckt other a\nR2 a 0 2k\n.ends other\n"
        ".SUBCKT cellar a\nR3 a 0 3k\n.ENDS cellar\n")
    (tmp_path / "bench.sp").write_text("* bench\n.include leaves.spice\nX1 n1 n2 cell\n.end\n")
    netlist = tmp_path / "n.spice"
    netlist.write_text("* extracted\n.subckt cell a b\nC1 a b 1f\n.ends cell\n")
    lines = blocks.compose(tmp_path / "bench.sp", "/h.spice", netlist).splitlines()
    assert "R1 a b 1k" not in lines and ".ends cell" not in lines
    assert "R2 a 0 2k" in lines and "R3 a 0 3k" in lines and "X1 n1 n2 cell" in lines


def test_a_missing_include_fails(tmp_path):
    (tmp_path / "bench.sp").write_text("* bench\n.include nowhere.sp\n.end\n")
    with pytest.raises(MeasureError):
        blocks.flatten(tmp_path / "bench.sp")


# -----------------------------------------------------------------------------
# Noise held by the offset nulling
# -----------------------------------------------------------------------------

def test_held_noise_reaches_the_input_through_ratio_and_feedback():
    # 1.27 mV held, k of 0.065 and a feedback factor of 1/20: 1.27m * 0.065 * 20 / 16
    assert blocks.held_noise(1.27e-3, 0.065, 0.05, 16) == pytest.approx(103.1875e-6, rel=1e-9)
    assert blocks.held_noise(1.27e-3, 0.13, 0.05, 16) == pytest.approx(2 * 103.1875e-6, rel=1e-9)
    assert blocks.held_noise(1.27e-3, 0.065, 0.1, 16) == pytest.approx(103.1875e-6 / 2, rel=1e-9)


@pytest.mark.parametrize("held, ratio, feedback", [(-1e-3, 0.065, 0.05), (1e-3, -0.065, 0.05), (1e-3, 0.065, 0),
                                                   (1e-3, 15.4, 0.05), (1e-3, 0.065, 20)])
def test_held_noise_refuses_figures_out_of_range(held, ratio, feedback):
    with pytest.raises(MeasureError):
        blocks.held_noise(held, ratio, feedback, 16)


def test_a_transient_operating_point_is_refused():
    logs = {"amplifier": "Note: Starting source stepping\nNote: Transient op started\n", "nulling": "Note: done\n"}
    with pytest.raises(MeasureError, match="amplifier"):
        blocks.converged(logs, ["amplifier", "nulling"])
    blocks.converged(logs, ["nulling"])
