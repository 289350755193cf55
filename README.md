# Kudova

Kudova is a 10-bit, 2 MS/s two-stage pipelined SAR ADC hard macro for IHP SG13G2, the converter shared by a column
group of an image-sensor readout chip. A 5-bit first stage samples the differential input on the bottom plates of its
cap_cmim DAC behind bootstrapped switches and resolves five bits with Vcm-based switching. A gain-of-16 residue
amplifier, a fully differential two-stage Miller OTA with switched-capacitor common-mode feedback, passes the residue
to a 6-bit set-and-down second stage, which converts while the first stage takes the next sample. The amplifier
nulls its own offset in every reset phase through a small auxiliary input pair, so no code depends on the matching of
its input pair. One bit of redundancy is removed by digital correction, CODE = 32·D1 + D2 − 16, clipped to 0…1023.
The leaf cells are xschem schematics of sg13_lv devices and the kit's cap_cmim. Three of them are drawn by Magic Tcl
scripts and simulated from their extractions: the residue amplifier's core (`ra_core`), the comparator and the
first-stage capacitor array (`s1_array`). The sequencer and correction,
`kudova_ctrl`, are SystemVerilog, co-simulated with the transistors through ngspice's d_cosim and Verilator.

## 1 Block diagram

The diagram below shows the two stages, the residue amplifier and the logic.

```
 VINP ─500Ω─┬─[bootstrap]─┐
            └──────────── s1_dac (P) ─TOP1P─┬─[comparator*]───────┐
 VINN ─500Ω─┬─[bootstrap]─┐                 │                     │
            └──────────── s1_dac (N) ─TOP1N─┤                     ▼
                                            └─[residue_amp]─OUTP/N─ s2_dac (P,N) ─TOP2─[comparator*]─┐
 IBIAS ─[bias]─ VBN VBP VBPC ─────────────── (ra_core*, ra_switch)                                    ▼
 CLK, PD ───────────────────────────────► kudova_ctrl (sequencer, SAR registers, correction) ◄────────┘
 VREFP VREFN VCM ─[ref_decap]─ DACs, CMFB                          └──► CODE[9:0], VALID

 s1_dac = s1_array* (capacitor array) + s1_switch (switches and drivers)      * drawn and extracted
```

## 2 Results

The table gives every locked row with its figure at each corner that the row names. Three leaves are drawn, the
residue amplifier's core, the comparator and the first-stage capacitor array, and every bench simulates their
extractions. The other leaves are transistor-level schematics with estimated wire loads, and the logic is co-simulated
as RTL through d_cosim. Model figures come from the behavioural model with the block figures of the same corner, and
their noise terms are estimates from `.noise`.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Source |
|---|---|---|---|---|---|---|
| Residue error, full-scale residue (mV) | ≤ 7 | 1.24 | 0.79 | 0.12 | 0.82 | extracted leaves, `residue` |
| Code error, eight DC inputs (LSB) | ≤ 3 | 0 | 0 | 0 | 1 | extracted leaves, `converter` |
| First-stage comparator offset sigma, 30 samples (mV) | ≤ 4 | 2.06 | | | | extracted comparator, `offset` |
| SNDR at −1 dBFS, 0.45 MHz (dB) | ≥ 55 | 59.4 | 58.6 | 58.8 | 59.0 | model, `model` |
| Power at 2 MS/s (mW) | ≤ 1.5 | 0.295 | | | | extracted leaves, `sine` |
| Wake-up from PD (µs) | ≤ 2 | 1.31 | 1.31 | 1.31 | 1.31 | extracted leaves, `wakeup` |
| VDDA current in PD (µA) | ≤ 5 | | | | 0.72 | extracted leaves, `sleep` |
| SNDR of a coherent −1 dBFS sine record (dB) | ≥ 55 | 60.1 | | | | extracted leaves, `sine` |
| Model against transistors, eight DC codes (LSB) | ≤ 1 | 0 | 0 | 0 | 1 | model and extracted leaves, `converter` |
| Residue loop phase margin (deg) | ≥ 60 | 87.6 | 108.4 | 90.8 | 81.5 | extracted leaves, `loop` |
| CMFB loop phase margin (deg) | ≥ 45 | 56.5 | 57.0 | 58.8 | 51.7 | extracted leaves, `loop` |
| Logic bench failures (count) | 0 | 0 | | | | RTL in Verilator, `logic` |
| Unknown output bits after reset (count) | 0 | 0 | | | | RTL in Icarus, `logic` |
| Worst setup slack, slow and fast with 5 % derate (ns) | ≥ 0 | 1.91 | | | | routed logic, `flow` |
| Worst hold slack, slow and fast with 5 % derate (ns) | ≥ 0 | 0.207 | | | | routed logic, `flow` |
| Detailed-route violations (count) | 0 | 0 | | | | routed logic, `flow` |
| Stretch: SNDR at −1 dBFS, 0.45 MHz (dB) | ≥ 58 | 59.4 | | | | model, `model` |
| Stretch: largest DNL magnitude (LSB) | ≤ 0.5 | 0.24 | 0.22 | 0.23 | 0.21 | model, `model` |

The project's own rows are listed below with their figures.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Source |
|---|---|---|---|---|---|---|
| Residue error, drawn core alone (`kudova_ra`) (mV) | ≤ 7 | 3.47 | 3.51 | 4.14 | 4.38 | extracted core, `residue` |
| Residue error, drawn array alone (`kudova_s1`) (mV) | ≤ 7 | 3.89 | 3.23 | 2.59 | 3.65 | extracted array, `residue` |
| Comparator offset mean, 30 samples (`kudova_cmp`) (mV) | ±1 | +0.58 | | | | extracted comparator, `offset` |
| Residue amplifier offset sigma at the input, 30 samples (mV) | ≤ 0.5 | 0.17 | | | | extracted leaves, `amp_offset` |
| Offset nulling loop phase margin (deg) | ≥ 45 | 70.0 | 56.5 | 66.6 | 68.7 | extracted leaves, `loop` |
| Settled wake-up code against ideal (LSB) | ≤ 3 | 0 | 0 | 0 | 0 | extracted leaves, `wakeup` |
| Second-stage comparator offset sigma at 1.08 V, 30 samples (mV) | ≤ 4 | 3.58 | | | | extracted comparator, `offset2` |
| Comparator noise, estimate from .noise (µV rms) | ≤ 500 | 223 | 237 | 321 | 245 | extracted comparator, `comparator_noise` |
| Stage-2 common-mode range margin (mV) | ≥ 0 | 214 | 129 | 131 | 344 | extracted comparator, `range2` |
| Wrong stage-2 decisions at the range edges | 0 | 0 | 0 | 0 | 0 | extracted comparator, `range2` |
| Bootstrap terminal voltage margin to VDDA (mV) | ≥ 0 | −2.21 | −2.38 | −2.09 | −1.80 | schematic, `stress`, out of reach |

Every figure comes from `signoff run` of the four configurations in `signoff/` in the clean-clone `.ci/run` of commit
79ad3dd. Section 5 gives the time of a later clean-clone run, of 488aca2, whose changes since 79ad3dd are documents,
curves, records, the open-items list, a docstring and a locked limits file that no configuration includes.
`signoff/kudova_ra.toml`, `signoff/kudova_cmp.toml` and `signoff/kudova_s1.toml` each list one drawn leaf alone, take
the other leaves of their benches from `build/leaves.spice`, and end SIGNOFF PASS.
`signoff/kudova.toml` ends SIGNOFF OPEN, with the bootstrap stress row as its only open row. That row is out of reach
after three recorded attempts and carries their records (`signoff/recorded/bootstrap_stress_*.txt`), and it stands in
`signoff/pending` with its best figures. The same runs read a residue amplifier A0 of 82.0, 81.2, 75.7 and 76.1 dB at
tt, ss_cold, ss_hot and ff_hot from the `loop` bench. The model's SNDR carries the noise that the offset nulling holds
at the end of each reset, an estimate from `.noise` of 119, 188, 158 and 128 µV at the converter input at tt, ss_cold,
ss_hot and ff_hot, beside 66 to 78 µV of amplifier noise in amplification. The power figure is the mean over the sine record of every supply,
reference, common-mode and bias source. It leaves out the logic, which runs as RTL and draws no current in the
simulation. The `flow` bench reads 0.239 mW for the routed logic at the typical Liberty corner, from a gate-level
simulation of ten frames, so the macro draws about 0.53 mW in all, the logic's part coming from the flow. The model's
INL reads 0.21, 0.19, 0.19 and 0.20 LSB at tt, ss_cold, ss_hot and ff_hot. In PD at ff_hot the `sleep` bench read
1.37 µA from VDDD, the switch drivers' leakage, beside the 0.72 µA from VDDA. The devices are silent in a transient,
so the sine record's SNDR holds quantization, settling and distortion but no device noise.

The drawn leaves are listed below with the figures of the same run.

| Leaf | Area (µm²) | Wiring (fF) | LVS | Planted fault, caught by |
|---|---|---|---|---|
| `ra_core` | 9,586 | 398 | 45 devices, 20 ports | one Cf unit left open, LVS |
| `comparator` | 1,936 | 204 | 52 devices, 8 ports | a quad drain on the wrong line, LVS |
| `s1_array` | 4,331 | 179 | 32 devices, 8 ports | a unit's line left off, LVS; a unit moved to another group, the model's SNDR |

Every drawn leaf passes DRC with no error. The array's groups read 16.0002, 8.0008, 3.9995, 1.9997 and 0.9999 units
at tt from AC runs of the extracted array, and its unit 38.67 fF. The residue error fell from 3.5–4.4 mV to 0.1–1.2 mV
once the array was drawn, because each drawn unit carries 0.37 fF to TOP outside its MIM and each Cf unit 0.22 fF, so
the residue gain of 16.00 to 16.04 lies nearer 16. The datasheet, `doc/datasheet.rst`, gives these figures with the
model's parameters, the layouts and curves. Runs too long for CI (mismatch of the whole converter, crossings of the
corners, PD at four clock phases, switch resistance, switch overlap) are make targets, recorded in
`doc/design_notes.rst`. The mismatch and overlap runs were run again on the drawn comparator and array; the
crossings, PD phases and switch resistance were not.

## 3 Getting started

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with XSPICE and d_cosim, xschem, Magic, KLayout,
Verilator, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, g++, Python 3 with NumPy, pytest
and Matplotlib, and the sign-off command `signoff`, which judges every row. Only a run whose last line is SIGNOFF PASS
is signed off. `.ci/run` installs the Python and Debian packages that it uses.

The main job converts a coherent −1 dBFS sine record with the whole converter at tt and prints its 32 codes, SNDR
and power:

```
make sine
```

The tests of the measurement code run with:

```
make test
```

`make` alone netlists every schematic into `build/`, builds the two co-simulation libraries of the logic and
writes the GDS of each drawn leaf from its Magic script. `make model`, `make logic` and `make flow` run the behavioural
model, the logic's bench and reset test, and the OpenROAD flow of the logic at tt. `make datasheet` draws the
datasheet's curves from the figures of a sign-off run in `build/signoff/kudova`. `make recorded` runs the records
that are too long for CI.

## 4 Pins

The macro's pins are listed below.

| Pin | Direction | Level |
|---|---|---|
| VINP, VINN | in | VCM ± 0.25 V each, 1.0 Vpp differential full scale |
| VREFP, VREFN, VCM | in | 0.85, 0.35 and 0.60 V |
| IBIAS | in | 10 µA sunk to VSS |
| CLK | in | 32 MHz, 45–55 % duty |
| PD | in | high for sleep, asynchronous, and high while the supplies rise |
| CODE[9:0], VALID | out | VDDD levels, change on a CLK rising edge |
| VDDA, VDDD, VSS | supply | 1.08–1.32 V |

A frame is 16 CLK periods. VALID is high for one period in 16 and CODE holds for 16 periods, 21.5 periods after the
sampling instant. While PD is high CODE and VALID are 0, the bias is off and every switched node is parked at VCM.
After PD falls the logic leaves reset on the second CLK rising edge, and the first two codes are dropped so that the
common-mode feedback has had 16 refreshes before the first valid code.

## 5 Simulation speed

A whole-converter transient steps at 0.5 ns at most and solves its matrix with KLU, which took 4 % less CPU time than
ngspice's default solver on a converter segment with the same steps and codes. Each whole-converter segment starts
from PD and pays a wake-up frame, whose codes the logic drops, and the pipeline latency of 1.5 frames after its last
sampled frame. The `converter` bench therefore runs its eight inputs in one segment of 4.9 µs, and the `sine` bench its
32 codes in four segments of eight codes, side by side. The `model` and `converter` benches run the residue transient
of 1.5 µs among their block simulations. `.ci/run` runs the four configurations side by side, the whole converter's
with 12 cores' worth of runs (`signoff run -j 12`), so that its three planted faults rerun their four corners at once.

`.ci/run` from a clean clone of commit 488aca2, with an empty HOME, took 49 min 46 s on 8 cores and passed, against the
aim of about 30 minutes. The spec check of `signoff/kudova.toml` took 43 minutes and its planted faults 5 minutes, and
the three drawn-leaf configurations ended within the first 16 minutes. The table gives the CPU minutes of each bench
at each corner in that run, read from /proc once a second by `.ci/cpu_times.py`, which `.ci/run` starts beside the
sign-off and which misses processes shorter than a second.

| Configuration | Bench | tt | ss_cold | ss_hot | ff_hot | Other | Sum |
|---|---|---|---|---|---|---|---|
| kudova | converter | 19.1 | 19.2 | 18.0 | 20.1 |  | 76.3 |
| kudova | sine | 59.3 |  |  |  |  | 59.3 |
| kudova | wakeup | 9.8 | 9.9 | 9.3 | 9.7 |  | 38.6 |
| kudova | amp_offset | 35.7 (30 runs) |  |  |  |  | 35.7 |
| fault s1_unit_on_bot2 | model | 6.4 | 6.5 | 5.9 | 8.2 |  | 27.0 |
| kudova | model | 5.9 | 6.0 | 5.4 | 7.5 |  | 24.9 |
| kudova | residue | 3.4 | 3.3 | 3.1 | 3.2 |  | 13.0 |
| kudova_ra | residue | 3.4 | 3.2 | 3.1 | 3.1 |  | 12.8 |
| fault nulling_crossed | residue | 3.3 | 3.1 | 3.0 | 3.1 |  | 12.6 |
| kudova_cmp | offset | 11.9 (30 runs) |  |  |  |  | 11.9 |
| kudova_s1 | residue | 3.0 | 2.9 | 2.8 | 2.8 |  | 11.5 |
| kudova | offset | 11.4 (30 runs) |  |  |  |  | 11.4 |
| kudova | offset2 | 10.9 (30 runs) |  |  |  |  | 10.9 |
| kudova | range2 | 1.9 | 1.9 | 1.7 | 1.9 |  | 7.3 |
| kudova | flow | 7.2 |  |  |  |  | 7.2 |
| kudova | stress | 1.6 | 1.7 | 1.6 | 1.3 |  | 6.2 |
| kudova | comparator_noise | 1.4 | 1.4 | 1.3 | 1.4 |  | 5.4 |
| kudova | loop | 0.9 | 1.0 | 0.7 | 0.7 |  | 3.3 |
| kudova_ra | extraction and layout checks |  |  |  |  | 0.7 | 0.7 |
| kudova_cmp | extraction and layout checks |  |  |  |  | 0.7 | 0.7 |
| kudova_s1 | extraction and layout checks |  |  |  |  | 0.6 | 0.6 |
| kudova | logic | 0.4 |  |  |  |  | 0.4 |
| fault code_clip_1024 | logic | 0.4 |  |  |  |  | 0.4 |
| kudova | sleep |  |  |  | 0.2 |  | 0.2 |
| kudova | extraction and layout checks |  |  |  |  | 0.1 | 0.1 |
| all | | | | | | | 378.6 |

The sum, 378.6 CPU minutes, is 19.8 times the `converter` bench at tt. The whole converter costs about 4 CPU minutes
per simulated microsecond on this machine with every core busy, and the `converter`, `sine` and `wakeup` benches take
46 % of the run. 90 % of a whole-converter transient is the evaluation of its 873 transistors of the PSP model, so the
matrix solver can win no more than 5 %, and a 1 ns step in place of 0.5 ns saved 7 % of a converter run at tt
(`signoff/recorded/ci_wall_time_3.txt`). The rows of the locked limits alone took about 270 CPU minutes in this run,
and 30 minutes on 8 cores are 240. The aim of about 30 minutes is therefore out of reach on this machine, and
`ci_wall_time` stands in `signoff/pending` as out of reach after three recorded attempts (61 min 33 s from commit
443bd8a, 63 min 29 s from 35c3fd2 and 62 min 15 s from 79ad3dd), whose records are `signoff/recorded/ci_wall_time_*.txt`.
The run of 488aca2 changed no circuit, bench or row from 79ad3dd, and its benches took less CPU time. No row, corner,
sample or fault was dropped to save time. Two cuts that changed what a bench measures, and a longer step that saved
too little, were tried and not taken (design notes, section 1.15).

## 6 Files

The repository is laid out as follows.

| Path | Content |
|---|---|
| `sch/` | Leaf cells, the levels `s1_dac` and `residue_amp` above them and the top level `kudova`, xschem schematics and symbols |
| `layout/` | Magic Tcl scripts of the drawn leaves `ra_core`, `comparator` and `s1_array`, and the script of their pictures |
| `rtl/` | `kudova_ctrl` and its d_cosim wrapper `kudova_cosim` |
| `benches/` | ngspice decks and the command benches of the whole converter, the model (block runs in `benches/model/`), the logic (testbenches in `benches/logic/`) and the flow |
| `flow/` | ORFS configuration, constraints and timing and power scripts of `kudova_ctrl` |
| `kudova/` | Behavioural model, its block runs, measurement code and the segment runner of the whole-converter benches |
| `tests/` | Tests of the model and the measurement code, their known-answer decks in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | Sign-off configurations, the locked limits and the list of open items; `signoff/recorded/` holds the configurations of the recorded runs and the records of the bootstrap stress and CI time attempts |
| `.ci/` | The CI script and the sampler of its CPU time |
| `doc/` | Datasheet with its curves and their script, design review table, design notes and the picture of the drawn core |
