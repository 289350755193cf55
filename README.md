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

The table gives every row of the specification with the figure of the run that made it. A figure comes from the
schematic (transistor level, estimated wire loads, the logic co-simulated as RTL) unless it says otherwise. Runs named
`sim BENCH CORNER` are `signoff sim signoff/kudova.toml BENCH --corner CORNER`; `CI` is the `signoff run` of the
landing's CI.

RESULTS_TABLE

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

SPEED_TEXT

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
