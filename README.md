# Kudova

Kudova is a 10-bit, 2 MS/s two-stage pipelined SAR ADC hard macro for IHP SG13G2, the converter shared by a column
group of an image-sensor readout chip. A 5-bit first stage samples the differential input on the bottom plates of its
cap_cmim DAC behind bootstrapped switches and resolves five bits with Vcm-based switching. A gain-of-16 residue
amplifier, a fully differential two-stage Miller OTA with switched-capacitor common-mode feedback, passes the residue
to a 6-bit set-and-down second stage, which converts while the first stage takes the next sample. The amplifier
nulls its own offset in every reset phase through a small auxiliary input pair, so no code depends on the matching of
its input pair. One bit of redundancy is removed by digital correction, CODE = 32·D1 + D2 − 16, clipped to 0…1023.
The leaf cells are xschem schematics of sg13_lv devices and the kit's cap_cmim, and the residue amplifier's core
(`ra_core`) is drawn by a Magic Tcl script and simulated from its extraction. The sequencer and correction,
`kudova_ctrl`, are SystemVerilog, co-simulated with the transistors through ngspice's d_cosim and Verilator.

## 1 Block diagram

The diagram below shows the two stages, the residue amplifier and the logic.

```
 VINP ─500Ω─┬─[bootstrap]─┐
            └──────────── s1_dac (P) ─TOP1P─┬─[comparator]────────┐
 VINN ─500Ω─┬─[bootstrap]─┐                 │                     │
            └──────────── s1_dac (N) ─TOP1N─┤                     ▼
                                            └─[residue_amp]─OUTP/N─ s2_dac (P,N) ─TOP2─[comparator]─┐
 IBIAS ─[bias]─ VBN VBP VBPC ─────────────── (ra_core drawn, ra_switch)                              ▼
 CLK, PD ───────────────────────────────► kudova_ctrl (sequencer, SAR registers, correction) ◄───────┘
 VREFP VREFN VCM ─[ref_decap]─ DACs, CMFB                          └──► CODE[9:0], VALID
```

## 2 Results

The table gives every locked row with its figure at each corner that the row names. The residue amplifier's core is
drawn and every bench simulates its extraction. The other leaves are transistor-level schematics with estimated wire
loads, and the logic is co-simulated as RTL through d_cosim. Model figures come from the behavioural model with the
block figures of the same corner, and their noise terms are estimates from `.noise`.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Source |
|---|---|---|---|---|---|---|
| Residue error, full-scale residue (mV) | ≤ 7 | 3.55 | 3.49 | 4.17 | 4.55 | extracted core, `residue` |
| Code error, eight DC inputs (LSB) | ≤ 3 | 0 | 0 | 0 | 0 | extracted core, `converter` |
| First-stage comparator offset sigma, 30 samples (mV) | ≤ 4 | 1.54 | | | | schematic, `offset` |
| SNDR at −1 dBFS, 0.45 MHz (dB) | ≥ 55 | 59.8 | 59.8 | 59.5 | 59.5 | model, `model` |
| Power at 2 MS/s (mW) | ≤ 1.5 | 0.290 | | | | extracted core, `sine` |
| Wake-up from PD (µs) | ≤ 2 | 1.31 | 1.31 | 1.31 | 1.31 | extracted core, `wakeup` |
| VDDA current in PD (µA) | ≤ 5 | | | | 0.72 | extracted core, `sleep` |
| SNDR of a coherent −1 dBFS sine record (dB) | ≥ 55 | 61.0 | | | | extracted core, `sine` |
| Model against transistors, eight DC codes (LSB) | ≤ 1 | 0 | 0 | 0 | 0 | model and extracted core, `converter` |
| Residue loop phase margin (deg) | ≥ 60 | 87.4 | 108.0 | 90.5 | 81.2 | extracted core, `loop` |
| CMFB loop phase margin (deg) | ≥ 45 | 56.4 | 56.9 | 58.8 | 51.7 | extracted core, `loop` |
| Logic bench failures (count) | 0 | 0 | | | | RTL in Verilator, `logic` |
| Unknown output bits after reset (count) | 0 | 0 | | | | RTL in Icarus, `logic` |
| Worst setup slack, slow and fast with 5 % derate (ns) | ≥ 0 | 1.91 | | | | routed logic, `flow` |
| Worst hold slack, slow and fast with 5 % derate (ns) | ≥ 0 | 0.207 | | | | routed logic, `flow` |
| Detailed-route violations (count) | 0 | 0 | | | | routed logic, `flow` |
| Stretch: SNDR at −1 dBFS, 0.45 MHz (dB) | ≥ 58 | 59.8 | | | | model, `model` |
| Stretch: largest DNL magnitude (LSB) | ≤ 0.5 | 0.42 | 0.43 | 0.43 | 0.43 | model, `model` |

The project's own rows are listed below with their figures.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Source |
|---|---|---|---|---|---|---|
| Residue error, drawn core alone (`kudova_ra`) (mV) | ≤ 7 | 3.55 | 3.49 | 4.17 | 4.55 | extracted core, open item |
| Residue amplifier offset sigma at the input, 30 samples (mV) | ≤ 0.5 | 0.19 | | | | extracted core, `amp_offset` |
| Offset nulling loop phase margin (deg) | ≥ 45 | 70.0 | 56.5 | 66.6 | 68.7 | extracted core, `loop` |
| Settled wake-up code against ideal (LSB) | ≤ 3 | 0 | 0 | 0 | 0 | extracted core, `wakeup` |
| Second-stage comparator offset sigma at 1.08 V, 30 samples (mV) | ≤ 4 | 2.56 | | | | schematic, `offset2` |
| Comparator noise, estimate from .noise (µV rms) | ≤ 500 | 210 | 213 | 298 | 241 | schematic, `comparator_noise` |
| Stage-2 common-mode range margin (mV) | ≥ 0 | 328 | 215 | 327 | 349 | schematic, `range2` |
| Wrong stage-2 decisions at the range edges | 0 | 0 | 0 | 0 | 0 | schematic, `range2` |
| Bootstrap terminal voltage margin to VDDA (mV) | ≥ 0 | −2.44 | −3.67 | −2.31 | −3.47 | schematic, open item |

Every figure comes from `signoff run` of `signoff/kudova.toml` and `signoff/kudova_ra.toml` in the clean-clone
`.ci/run` of this landing that section 5 gives. The same runs read a residue amplifier A0 of 82.0, 81.2, 75.7 and 76.1
dB at tt, ss_cold, ss_hot and ff_hot from the `loop` bench. The power figure is the mean over the sine record of every
supply, reference, common-mode and bias source. It leaves out the logic, which runs as RTL and draws no current in the
simulation. The `flow` bench reads 0.239 mW for the routed logic at the typical Liberty corner, from a gate-level
simulation of ten frames, so the macro draws about 0.529 mW in all, the logic's part coming from the flow. The model's
INL reads 0.27, 0.27, 0.29 and 0.29 LSB at tt, ss_cold, ss_hot and ff_hot. In PD at ff_hot the `sleep` bench read 1.30
µA from VDDD, the switch drivers' leakage, beside the 0.72 µA from VDDA. The devices are silent in a transient, so the
sine record's SNDR holds quantization, settling and distortion but no device noise. The drawn core passes DRC with no
error and LVS with 45 devices and 20 ports matched, in 9,586 µm² with 397 fF of wiring. signoff holds the `kudova_ra`
residue row open because the bench's other leaves are not drawn yet. The bootstrap stress row stands in
`signoff/pending`, unmet. The datasheet, `doc/datasheet.rst`, gives these figures with the model's parameters and
curves. Runs too long for CI (mismatch of the whole converter, crossings of the corners, PD at four clock phases,
switch resistance) are make targets, recorded in `doc/design_notes.rst`.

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
writes the drawn core's GDS from its Magic script. `make model`, `make logic` and `make flow` run the behavioural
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
| PD | in | high = sleep, asynchronous |
| CODE[9:0], VALID | out | VDDD levels, change on a CLK rising edge |
| VDDA, VDDD, VSS | supply | 1.08–1.32 V |

A frame is 16 CLK periods. VALID is high for one period in 16 and CODE holds for 16 periods, 21.5 periods after the
sampling instant. While PD is high CODE and VALID are 0, the bias is off and every switched node is parked at VCM.
After PD falls the logic leaves reset on the second CLK rising edge, and the first two codes are dropped so that the
common-mode feedback has had 16 refreshes before the first valid code.

## 5 Simulation speed

A whole-converter transient steps at 0.5 ns at most. A `converter` segment of 2.9 µs took 5.8 CPU minutes at tt, about
2.0 CPU minutes per simulated microsecond, run beside one other segment. Each whole-converter segment needs 2.9 µs:
two frames of wake, in which the logic drops its codes, four converted frames and the pipeline latency. The
`converter` bench therefore runs two segments of four inputs side by side, and the `sine` bench eight segments of four
codes. The two configurations run side by side in CI, because the drawn core's DRC runs on one core. The `model` bench
runs four block simulations side by side at each corner and took 2.2 minutes at tt when run alone, most of it the
residue transient of 1.5 µs. The `converter` bench runs the same residue transient and the capacitor run beside its
two segments. `.ci/run` from a clean clone of commit 636b591, with an empty HOME, took 44 min 52 s on 8 cores, over
the aim of about 30 minutes, and passed. The spec check took 38 minutes and the planted faults 6 minutes. The cores
were loaded throughout the spec check (load averages of 11 to 15 read on 8 cores while the `converter`, `model` and
`sine` benches ran), so the CPU time added by the model, its runs in the `converter` bench, the flow and the two new
faults lengthens the run directly. signoff starts the benches eight at a time in the order of the specification's
rows, so the `sine` bench started 16 minutes into the run, behind the `converter` and `model` benches, and ended at 34
minutes.

## 6 Files

The repository is laid out as follows.

| Path | Content |
|---|---|
| `sch/` | Leaf cells, `residue_amp` and the top level `kudova`, xschem schematics and symbols |
| `layout/` | Magic Tcl script of the drawn core `ra_core` and the script of its picture |
| `rtl/` | `kudova_ctrl` and its d_cosim wrapper `kudova_cosim` |
| `benches/` | ngspice decks and the command benches of the whole converter, the model (block runs in `benches/model/`), the logic (testbenches in `benches/logic/`) and the flow |
| `flow/` | ORFS configuration, constraints and timing and power scripts of `kudova_ctrl` |
| `kudova/` | Behavioural model, its block runs, measurement code and the segment runner of the whole-converter benches |
| `tests/` | Tests of the model and the measurement code, and the planted faults in `tests/faults/` |
| `signoff/` | Sign-off configurations, the locked limits and the list of open items; `signoff/recorded/` holds the configurations of the recorded runs |
| `doc/` | Datasheet with its curves and their script, design review table, design notes and the picture of the drawn core |
