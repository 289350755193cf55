# Kudova

Kudova is a 10-bit, 2 MS/s two-stage pipelined SAR ADC hard macro for IHP SG13G2, the converter shared by a column
group of an image-sensor readout chip. A 5-bit first stage samples the differential input on the bottom plates of its
cap_cmim DAC behind bootstrapped switches and resolves five bits with Vcm-based switching. A gain-of-16 residue
amplifier, a fully differential two-stage Miller OTA with switched-capacitor common-mode feedback, passes the residue
to a 6-bit set-and-down second stage, which converts while the first stage takes the next sample. One bit of
redundancy is removed by digital correction, CODE = 32·D1 + D2 − 16, clipped to 0…1023. The leaf cells are xschem
schematics of sg13_lv devices and the kit's cap_cmim. The sequencer and correction, `kudova_ctrl`, are SystemVerilog,
co-simulated with the transistors through ngspice's d_cosim and Verilator.

## 1 Block diagram

The diagram below shows the two stages, the residue amplifier and the logic.

```
 VINP ─500Ω─┬─[bootstrap]─┐
            └──────────── s1_dac (P) ─TOP1P─┬─[comparator]────────┐
 VINN ─500Ω─┬─[bootstrap]─┐                 │                     │
            └──────────── s1_dac (N) ─TOP1N─┤                     ▼
                                            └─[residue_amp]─OUTP/N─ s2_dac (P,N) ─TOP2─[comparator]─┐
 IBIAS ─[bias]─ VBN VBP VBPC ───────────────────  (Cf 2 units, SC-CMFB)                              ▼
 CLK, PD ───────────────────────────────► kudova_ctrl (sequencer, SAR registers, correction) ◄───────┘
 VREFP VREFN VCM ─[ref_decap]─ DACs, CMFB                          └──► CODE[9:0], VALID
```

## 2 Results

The table gives every locked row with its figure at each corner that the row names. "Schematic" means transistor
level with estimated wire loads, with the logic co-simulated as RTL through d_cosim. No layout is drawn yet.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Source |
|---|---|---|---|---|---|---|
| Residue error, full-scale residue (mV) | ≤ 7 | 0.58 | 1.92 | 2.35 | 1.06 | schematic, `residue` |
| Code error, eight DC inputs (LSB) | ≤ 3 | 0 | 0 | 0 | 1 | schematic, `converter` |
| First-stage comparator offset sigma, 30 samples (mV) | ≤ 4 | 1.54 | | | | schematic, `offset` |
| SNDR at −1 dBFS, 0.45 MHz (dB) | ≥ 55 | not built | | | | model |
| Power at 2 MS/s (mW) | ≤ 1.5 | 0.259 | | | | schematic, `sine` |
| Wake-up from PD (µs) | ≤ 2 | 1.31 | 1.31 | 1.31 | 1.31 | schematic, `wakeup` |
| VDDA current in PD (µA) | ≤ 5 | | | | 0.65 | schematic, `sleep` |
| SNDR of a coherent −1 dBFS sine record (dB) | ≥ 55 | 61.6 | | | | schematic, `sine` |
| Model against transistors, eight DC codes (LSB) | ≤ 1 | not built | | | | model and schematic |
| Residue loop phase margin (deg) | ≥ 60 | 87.0 | 108.7 | 90.5 | 80.5 | schematic, `loop` |
| CMFB loop phase margin (deg) | ≥ 45 | 56.1 | 57.1 | 59.0 | 51.8 | schematic, `loop` |
| Logic bench failures, unknown outputs after reset | 0 | not built | | | | RTL |
| Routed logic: setup and hold slack, route violations | ≥ 0, 0 | not built | | | | OpenROAD |

Every figure in the table comes from `signoff run signoff/kudova.toml` in the landing's CI (`.ci/run`). The same run
printed a residue amplifier A0 of 82.8, 82.4, 76.4 and 76.2 dB at tt, ss_cold, ss_hot and ff_hot from the `loop`
bench. The power figure is the mean over the sine record of every supply, reference, common-mode and bias source,
and it leaves out the logic, which runs as RTL and draws no current in the simulation. In PD at ff_hot the same
run's `sleep` bench read 1.25 µA from VDDD, the switch drivers' leakage, beside the 0.65 µA from VDDA. The devices
are silent in a transient, so the sine record's SNDR holds quantization, settling and distortion but no device
noise. Rows marked "not built" stand in `signoff/pending`, with every other part of the specification not built
yet.

## 3 Getting started

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with XSPICE and d_cosim, xschem, Verilator, g++,
Python 3 with NumPy and pytest, and the sign-off command `signoff`, which judges every row. Only a run whose last line
is SIGNOFF PASS is signed off. `.ci/run` installs the Python and Debian packages that it uses.

The main job converts a coherent −1 dBFS sine record with the whole converter at tt and prints its 32 codes, SNDR
and power:

```
make sine
```

The tests of the measurement code run with:

```
make test
```

`make` alone netlists every schematic into `build/` and builds the two co-simulation libraries of the logic.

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

A whole-converter transient costs about 2.7 CPU minutes per simulated microsecond at tt, measured on one 0.6 µs
segment of the `converter` bench run beside one other simulation (97 s of CPU), with about 7,400 time steps per µs.
Each whole-converter segment needs 2.9 µs: two frames of wake, in
which the logic drops its codes, four converted frames and the pipeline latency. The `converter` bench therefore runs
two segments of four inputs side by side, and the `sine` bench eight segments of four codes. In the run of `.ci/run`
from a clean clone of this landing, the longest single simulation, a `converter` segment at ss_cold, took 14.7
minutes of wall time, and the whole of `.ci/run` took 24 minutes 25 seconds on 8 cores (186 CPU minutes).

## 6 Files

The repository is laid out as follows.

| Path | Content |
|---|---|
| `sch/` | Leaf cells and the top level `kudova`, xschem schematics and symbols |
| `rtl/` | `kudova_ctrl` and its d_cosim wrapper `kudova_cosim` |
| `benches/` | ngspice decks and the command benches of the whole converter |
| `kudova/` | Measurement code and the segment runner of the whole-converter benches |
| `tests/` | Tests of the measurement code |
| `signoff/` | Sign-off configuration, the locked limits and the list of open items |
| `doc/` | Design review table and design notes |
