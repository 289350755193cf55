==============================================================================
Kudova datasheet
==============================================================================

1 Design
========

Kudova is a 10-bit, 2 MS/s two-stage pipelined SAR ADC hard macro for IHP
SG13G2, shared by a column group of an image-sensor readout chip that runs from
1.08 to 1.32 V and from -40 to 125 C. It has no front-end sample-and-hold. A
5-bit first stage samples the differential input on the bottom plates of its
cap_cmim DAC through bootstrapped switches and resolves five bits with
Vcm-based switching. A gain-of-16 residue amplifier, a fully differential
two-stage Miller OTA with switched-capacitor common-mode feedback, moves the
residue onto the bottom plates of a 6-bit set-and-down second stage. The second
stage converts while the first stage samples and converts the next input. The
amplifier nulls its own offset in every reset phase through a small auxiliary
input pair. One bit of redundancy covers first-stage decision errors up to
15.6 mV at the input, and the logic removes it:

   CODE = 32 D1 + D2 - 16, clipped to 0 ... 1023

CODE is offset binary, 0 at VINP - VINN = -0.5 V and 1023 at +0.5 V, and one
LSB is 0.977 mV. The analog cells are transistor-level schematics of sg13_lv
devices and the kit's cap_cmim. The residue amplifier's core, the
comparator and the first-stage capacitor array are drawn (section 10), and
every whole-converter bench simulates their extractions. The
sequencer and correction are the SystemVerilog module ``kudova_ctrl``, which
is routed on sg13g2_stdcell by the kit's OpenROAD flow (section 9).

2 Pins
======

The macro's pins are listed below. Every input is driven through a real
source impedance in the benches, 500 ohm per input side and 50 ohm per
reference.

.. list-table::
   :header-rows: 1
   :widths: 20 10 70

   * - Pin
     - Direction
     - Level
   * - VINP, VINN
     - in
     - VCM +/- 0.25 V each, 1.0 Vpp differential full scale
   * - VREFP, VREFN, VCM
     - in
     - 0.85, 0.35 and 0.60 V at every supply
   * - IBIAS
     - in
     - 10 uA sunk by the macro to VSS
   * - CLK
     - in
     - 32 MHz, 45 to 55 % duty cycle
   * - PD
     - in
     - high for sleep, asynchronous, and high while the supplies rise
   * - CODE[9:0], VALID
     - out
     - VDDD levels, 20 fF load each, change on a CLK rising edge
   * - VDDA, VDDD, VSS
     - supply
     - 1.08 to 1.32 V, VDDD equal to VDDA, one ground

3 Timing
========

A conversion takes one frame of 16 CLK periods, 500 ns at 32 MHz, so the
macro returns 2 MS/s. Cycle k starts at rising edge k (kr) and its falling
edge is kn. The schedule of one frame is given below. Stage 2 and the
amplifier's output work on the previous frame's sample.

.. list-table::
   :header-rows: 1
   :widths: 12 30 30 28

   * - Edge
     - Stage 1
     - Residue amplifier
     - Stage 2
   * - 0n to 2n
     - bootstrapped input switches on, top plates at VCM
     - reset, inputs held at VCM, offset nulled, CMFB refreshed each period
     - bottom plates set to VREFP at 0n
   * - 2n
     - top plates released, which is the sampling instant
     - reset
     - comparisons 1 to 6 from 1r to 6r
   * - 3r, 3n
     - input switches open, bottom plates to VCM
     - reset
     -
   * - 4r to 8r
     - comparisons 1 to 5, groups 16, 8, 4, 2, 1 switched at 4n to 8n
     - reset
     - CODE and VALID at 8r, bottom plates parked at VCM from 7r
   * - 9r to 15n
     - holds its residue
     - amplification, inputs joined to the top plates, Cf to the outputs
     - bottom plates sample the amplifier output, top plates released at 15n

CODE and VALID change on a CLK rising edge. VALID is high for one CLK period
in every 16, CODE holds for 16 periods, and a code leaves 21.5 CLK periods
(672 ns) after its sampling instant.

Three pairs of switches change on one clock edge: stage 2's set and park
switches at 7r, its park and sampling switches at 9r, and the amplifier's Cf
reset and amplify switches at 9r. Their drivers break before they make, each
switch of a pair waiting for the other's own gate drive, so that no two of
them conduct together. The gaps are 70 to 375 ps at ss_cold and ff_hot.

4 Operating modes
=================

**Run.** With PD low the macro converts one sample in every frame and draws
its power from VDDA, VDDD, the references and VCM as section 5 gives.

**Sleep.** While PD is high, CODE and VALID are 0, the bias is off and every
switched node of both stages and the amplifier is parked at VCM or a rail, so
the macro holds no state across a sleep. The clock may be stopped. VDDA then
draws the sleep current of section 5.

**Wake.** PD is asynchronous. After it falls, the logic leaves reset on the
second CLK rising edge, which is 0r of the first frame. The bias mirrors charge
from IBIAS, and the common-mode feedback is refreshed in every period of the
amplifier's reset. The first two codes after a wake are dropped, so that the
first valid code has had 16 refreshes, and VALID rises first about 1.31 us
after PD falls. From then on every code is within 3 LSB of its settled value.

**Power-up.** The logic has no reset other than PD, so PD must be high while
VDDA and VDDD rise. A power-up with PD low can give wrong codes with VALID
high.

5 Results
=========

The table gives every row of the specification at each corner that it names,
with the bench that made the figure and its source: the behavioural model,
transistor-level schematics, or the extracted layouts of the three drawn
leaves (``ra_core``, ``comparator`` and ``s1_array``), which every bench of the
whole converter simulates with the other leaves' schematics. Every figure
comes from ``signoff run signoff/kudova.toml`` in the clean-clone ``.ci/run``
of commit 79ad3dd. The corners are tt (1.20 V, 27 C), ss_cold
(1.08 V, -40 C, worst-case passives), ss_hot (1.08 V, 125 C, worst-case
passives) and ff_hot (1.32 V, 125 C, best-case passives).

.. list-table::
   :header-rows: 1
   :widths: 34 9 9 9 9 9 21

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Source, bench
   * - Residue error at full-scale residue (mV)
     - <= 7
     - 1.24
     - 0.79
     - 0.12
     - 0.82
     - extracted leaves, ``residue``
   * - Code error, eight DC inputs (LSB)
     - <= 3
     - 0
     - 0
     - 0
     - 1
     - extracted leaves, ``converter``
   * - First-stage comparator offset sigma, 30 samples (mV)
     - <= 4
     - 2.06
     -
     -
     -
     - extracted comparator, ``offset``
   * - SNDR at -1 dBFS, 0.45 MHz (dB)
     - >= 55
     - 59.4
     - 58.6
     - 58.8
     - 59.0
     - model, ``model``
   * - Power at 2 MS/s, analog (mW)
     - <= 1.5
     - 0.295
     -
     -
     -
     - extracted leaves, ``sine``
   * - Wake-up from PD falling (us)
     - <= 2
     - 1.31
     - 1.31
     - 1.31
     - 1.31
     - extracted leaves, ``wakeup``
   * - VDDA current in PD (uA)
     - <= 5
     -
     -
     -
     - 0.72
     - extracted leaves, ``sleep``
   * - SNDR of a coherent sine record, transistors (dB)
     - >= 55
     - 60.1
     -
     -
     -
     - extracted leaves, ``sine``
   * - Model against transistors, eight DC codes (LSB)
     - <= 1
     - 0
     - 0
     - 0
     - 1
     - model and extracted leaves, ``converter``
   * - Residue loop phase margin (deg)
     - >= 60
     - 87.6
     - 108.4
     - 90.8
     - 81.5
     - extracted leaves, ``loop``
   * - CMFB loop phase margin (deg)
     - >= 45
     - 56.5
     - 57.0
     - 58.8
     - 51.7
     - extracted leaves, ``loop``
   * - Logic bench failures (count)
     - 0
     - 0
     -
     -
     -
     - RTL, ``logic``
   * - Unknown output bits after reset (count)
     - 0
     - 0
     -
     -
     -
     - RTL, ``logic``
   * - Worst setup slack, slow and fast, 5 % derate (ns)
     - >= 0
     - 1.91
     -
     -
     -
     - routed logic, ``flow``
   * - Worst hold slack, slow and fast, 5 % derate (ns)
     - >= 0
     - 0.207
     -
     -
     -
     - routed logic, ``flow``
   * - Detailed-route violations (count)
     - 0
     - 0
     -
     -
     -
     - routed logic, ``flow``
   * - Stretch: SNDR at -1 dBFS, 0.45 MHz (dB)
     - >= 58
     - 59.4
     -
     -
     -
     - model, ``model``
   * - Stretch: largest DNL magnitude (LSB)
     - <= 0.5
     - 0.24
     - 0.22
     - 0.23
     - 0.21
     - model, ``model``

The power row is the mean over the sine record of every supply, reference,
common-mode and bias source. The logic runs as RTL in that record and draws
nothing there, so its power is taken from the flow: 0.239 mW for the routed
logic at the typical Liberty corner (1.20 V, 25 C) with the activity of a
gate-level simulation of ten frames. The macro draws about 0.53 mW in all at
tt. In PD the ``sleep`` bench reads 1.37 uA from VDDD beside the 0.72 uA from
VDDA at ff_hot. The sine record's SNDR holds quantization, settling and
distortion but no device noise, because ngspice's devices are silent in a
transient. The model's figures hold the noise estimates of section 7.

The project's own rows below guard the design where the specification's rows
alone would not catch a fault.

.. list-table::
   :header-rows: 1
   :widths: 34 9 9 9 9 9 21

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Source, bench
   * - Residue amplifier offset sigma at the input, 30 samples (mV)
     - <= 0.5
     - 0.17
     -
     -
     -
     - extracted leaves, ``amp_offset``
   * - Offset nulling loop phase margin (deg)
     - >= 45
     - 70.0
     - 56.5
     - 66.6
     - 68.7
     - extracted leaves, ``loop``
   * - Settled wake-up code against ideal (LSB)
     - <= 3
     - 0
     - 0
     - 0
     - 0
     - extracted leaves, ``wakeup``
   * - Second-stage comparator offset sigma at 1.08 V, 30 samples (mV)
     - <= 4
     - 3.58
     -
     -
     -
     - extracted comparator, ``offset2``
   * - Comparator noise, estimate from .noise (uV rms)
     - <= 500
     - 223
     - 237
     - 321
     - 245
     - extracted comparator, ``comparator_noise``
   * - Stage-2 common-mode range margin (mV)
     - >= 0
     - 214
     - 129
     - 131
     - 344
     - extracted comparator, ``range2``
   * - Wrong stage-2 decisions at the range edges (count)
     - 0
     - 0
     - 0
     - 0
     - 0
     - extracted comparator, ``range2``
   * - Bootstrap terminal voltage margin to VDDA (mV)
     - >= 0
     - -2.21
     - -2.38
     - -2.09
     - -1.80
     - schematic, ``stress``, out of reach

The bootstrap stress row is unmet. Plain gates inside the bootstrap are
kicked past their own rails by up to 2.4 mV at their edges, and VG goes up to
2.0 mV below VSS in the hold. The row holds every device to a margin of zero,
which only a cell with no excursion at all can meet, and three recorded
attempts left it 1.8 to 2.4 mV short at every corner. It stands in the list of
open items, out of reach, with its figures.

6 Curves
========

Each curve below is drawn by ``doc/plots.py`` (``make datasheet``) from the
figures of the same sign-off run, and says so in its corner. The model curves
rerun the model with the parameters that the ``model`` bench printed at tt.

.. image:: model_spectrum.png

.. image:: model_linearity.png

.. image:: residue_transfer.png

.. image:: wake_codes.png

The residue transfer spans +/-0.25 V at the amplifier's output between two
first-stage levels, half of the second stage's +/-0.5 V, so a first-stage
decision may be wrong by 15.6 mV at the input before a code is lost. Every
corner gives the same codes in the wake-up run: the first valid code leaves
1.31 us after PD falls and is already the settled code, 962 at +0.44 V.

7 Behavioural model
===================

The model (``kudova/model.py``) converts each sample through the equations of
the two stages. Both DAC halves are drawn unit by unit from a seeded
generator. The first stage samples the input on the bottom plates with the
kT/C charge of each top plate, including its parasitic, frozen at the
sampling instant. Its comparator decides on the top plates with its offset
and noise, and each group switches with Vcm-based switching. The residue
amplifier moves the top-plate charge onto Cf with the gain error and the
settling error read from its transient, and adds its offset and noise
referred to the input. The second stage samples the output on its bottom
plates with its own kT/C, sets them to VREFP and steps the higher side down,
and the correction gives CODE = 32 D1 + D2 - 16. The first-stage resolution
M1 is a parameter, with the second stage taking 11 - M1 bits.

The ``model`` bench sets the parameters at each corner from block runs of the
transistor netlists that sign-off supplies at that corner. They are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Parameter
     - Block run
   * - Unit capacitors and their groups
     - Units counted by bottom-plate net in the extracted ``s1_array`` and in
       ``s2_dac``, and Cf units in the extracted ``ra_core``. The first-stage
       unit is the mean of AC runs of each group of the array as listed, so
       the drawn array brings its extracted coupling, and the second-stage
       unit comes from an AC run of one cap_cmim of the size read
   * - Top-plate parasitics
     - AC run of each stage's top plate as it is released, with the
       comparator, the amplifier's isolation switches and the wire loads
   * - Unit mismatch
     - The kit's ngspice model of cap_cmim, 1 % over the square root of the
       area in um^2, so 0.20 % for the 5 x 5 um first-stage unit and 0.38 %
       for the 2.6 x 2.6 um second-stage unit
   * - Residue gain, settling and offset
     - Transient of stage 1, the amplifier and stage 2 at full-scale residue
       of both signs, the ``residue`` bench's circuit, with the output read at
       the end of amplification and one and two periods before it
   * - Amplifier noise in amplification (estimate)
     - ``.noise`` of the amplifier held in amplification with its loads,
       output noise integrated from 1 MHz to 10 GHz and referred to the input
       by the residue gain
   * - Nulling noise held at the end of reset (estimate)
     - ``.noise`` of the amplifier held in reset with its nulling loop
       closed, the differential noise on the nulling gates integrated from
       1 MHz to 10 GHz. It is referred to the input through the gm ratio k of
       the nulling and input pairs and Ctotal/(16 Cf), both read by AC runs
       of the amplifier in amplification, and added to the amplifier's noise
       in quadrature
   * - Comparator noise (estimate)
     - The ``comparator_noise`` bench's estimate from ``.noise`` along the
       preamplifier's integration, at 0.6 V for stage 1 and 1.08 V for stage 2
   * - Comparator offsets
     - One fixed-seed draw at the specification's limit of 4 mV sigma for
       each comparator, because a corner run has no mismatch

ngspice has no periodic noise analysis and its devices are silent in a
transient, so every noise figure of the model is an estimate from ``.noise``.
The nulling loop stays closed through reset, so at 8n its hold capacitors
freeze the noise at the OTA inputs over the nulling loop's bandwidth, that of
the input pair and of the switches that hold the inputs at VCM, and the
amplifier carries that voltage through amplification. This held noise is
larger than the amplifier's own noise in amplification at every corner.
Noise below 1 MHz is left out of both, because the same slow noise is present in reset and in amplification and cancels in
each frame. SNDR comes from a coherent record of 4096 codes
with 921 cycles at -1 dBFS (0.4497 MHz), and DNL and INL from a ramp of 1024
hits a code on the same converter, with noise, and the INL against the best
straight line. The seed is fixed.

The ``converter`` bench runs the same model at its own corner from its own
block runs, without the noise and mismatch that its transient lacks, at its
eight DC inputs, and prints the largest difference in code as
``model_gap_lsb``.

The parameters that the ``model`` bench read at each corner in the same
sign-off run are listed below, with the figures that the model gave.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter or figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - First-stage unit (fF)
     - 38.67
     - 42.41
     - 42.44
     - 34.93
   * - First-stage top-plate parasitic (fF)
     - 116.1
     - 120.9
     - 121.2
     - 110.8
   * - Second-stage unit (fF)
     - 10.56
     - 11.57
     - 11.58
     - 9.55
   * - Second-stage top-plate parasitic (fF)
     - 47.5
     - 49.4
     - 49.3
     - 45.2
   * - Residue gain at the end of amplification
     - 16.039
     - 16.025
     - 16.003
     - 16.025
   * - Gain error against the capacitor ratio (%)
     - -0.246
     - -0.155
     - -0.023
     - -0.158
   * - Settling error (%)
     - 0.000007
     - 0.0006
     - 0.0024
     - 0.000004
   * - Amplifier offset at the input (uV)
     - 0.8
     - 1.0
     - 1.3
     - 1.8
   * - Amplifier noise in amplification at the input, estimate (uV rms)
     - 65.7
     - 72.9
     - 78.4
     - 76.9
   * - Nulling noise held on the nulling gates, estimate (mV rms)
     - 1.29
     - 2.26
     - 1.78
     - 1.30
   * - gm ratio k of the nulling and input pairs
     - 0.0699
     - 0.0635
     - 0.0679
     - 0.0730
   * - Ctotal/(16 Cf)
     - 1.322
     - 1.305
     - 1.307
     - 1.348
   * - Held nulling noise at the input, estimate (uV rms)
     - 119.2
     - 187.8
     - 157.8
     - 127.7
   * - Amplifier noise in all at the input, estimate (uV rms)
     - 136.1
     - 201.4
     - 176.2
     - 149.0
   * - First-stage comparator noise, estimate (uV rms)
     - 128
     - 97
     - 167
     - 173
   * - Second-stage comparator noise, estimate (uV rms)
     - 223
     - 237
     - 321
     - 245
   * - SNDR at -1 dBFS, 0.45 MHz (dB)
     - 59.37
     - 58.60
     - 58.78
     - 59.02
   * - Largest DNL magnitude (LSB)
     - 0.243
     - 0.221
     - 0.227
     - 0.214
   * - Largest INL magnitude (LSB)
     - 0.207
     - 0.197
     - 0.191
     - 0.205

The held nulling noise is larger than the amplifier's own noise in
amplification at every corner, and largest at ss_cold, where the hold
switches that tie the OTA inputs to VCM are weakest. The amplifier block's
operating point converges at every corner, with each parked comparator's
output latch given a state, and the model refuses a block run whose
operating point came from ngspice's transient fallback.

The comparator offsets drawn at the specification's limit are 1.38 mV for the
first stage and 3.29 mV for the second at every corner, since the seed is
fixed. The residue gain now lies 0.02 to 0.25 % above the capacitor ratio.
Each unit of the drawn array carries 0.37 fF to TOP outside its MIM (0.97 %
of the unit), while each Cf unit carries 0.22 fF across it on the extracted
core, and the amplifier's finite gain takes back most of the rest. The model
puts the codes of the eight DC inputs where the transistors put them at tt,
ss_cold and ss_hot, and 1 LSB away at ff_hot, within the row's 1 LSB.

8 Stage-resolution study
========================

The study of "Analysis and optimization of the two-stage pipelined SAR
ADCs" (Shen and Zhu), section 3.1, is repeated with the model for a 10-bit
converter whose first stage has M1 = 4 to 7 bits, both stages with the same
unit, a unit mismatch of 1 %, no parasitic, gain error or noise, and 200
trials with a fixed seed. The spread is the standard deviation over trials of
each code's DNL and INL (against the best straight line), and the table gives
its largest value over the codes. The bound of equation 7 with r = 1/sqrt(2)
for Vcm-based switching, sigma_u/C_u < sqrt(2) / 2^(N + 1 - M1/2), is given
beside it.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - M1 (bits)
     - DNL spread (LSB)
     - INL spread (LSB)
     - Bound on sigma_u/C_u (%)
   * - 4
     - 0.677
     - 0.842
     - 0.28
   * - 5
     - 0.571
     - 0.645
     - 0.39
   * - 6
     - 0.444
     - 0.445
     - 0.55
   * - 7
     - 0.345
     - 0.346
     - 0.78

Both spreads fall as M1 grows, as the bound predicts, and the bound is 0.39 %
for the five-bit first stage of Kudova. Its 5 x 5 um unit has 0.20 % from the
kit's model, within that bound. The table was made by
``python3 doc/plots.py``, which calls ``kudova.model.resolution_study`` and
prints it, and the test ``tests/test_model.py`` repeats the study in
``make test`` and requires both spreads to fall with M1.

.. image:: stage_resolution.png

9 Logic and flow
================

``kudova_ctrl`` is checked by a self-checking testbench in Verilator against a
reference model written from the frame schedule of section 3. It drives all
2048 pairs of first- and second-stage decision patterns through the
correction, both clipping ends, PD raised at eight clock phases and the two
dropped codes after each wake, and compares every output at both phases of
every cycle. A reset test in Icarus counts every output bit that is X or Z at
any clock edge after PD first rises. Both run in the ``logic`` bench.

The ``flow`` bench takes ``kudova_ctrl`` through the kit's stock OpenROAD flow
on sg13g2_stdcell, repaired at the slow (1.08 V, 125 C) and fast (1.32 V,
-40 C) Liberty corners. Each corner is then timed alone on the routed layout
with OpenRCX parasitics and a 5 % derate on cell and net delays. A 45 % duty
cycle is covered by a setup uncertainty of 5 % of the period. The logic's
power is read at the typical Liberty corner with the activity of a
gate-level simulation of ten frames, whose outputs equal the RTL's at every
clock edge.

The figures of the same sign-off run are listed below.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - Logic bench failures over 1,263,617 checks
     - 0
   * - Unknown output bits after reset, 44 bits at 676 clock edges
     - 0
   * - Setup slack, slow and fast corners (ns)
     - 1.910 and 3.094
   * - Hold slack, slow and fast corners (ns)
     - 0.645 and 0.207
   * - Detailed-route violations
     - 0
   * - Slew, capacitance and fanout violations at either corner
     - 0
   * - Logic power at 2 MS/s, typical corner (mW)
     - 0.239

10 Drawn leaves
===============

Three leaves are drawn, each by one Magic script, and every whole-converter
bench simulates their extractions. Each is also signed alone by a
configuration of its own, whose bench takes the other leaves from their
schematics. The figures below come from the clean-clone ``.ci/run`` of
commit 79ad3dd, and each configuration ended SIGNOFF PASS.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 42

   * - Leaf
     - Area (um2)
     - Wiring (fF)
     - LVS
     - Signed alone by, row and figures
   * - ``ra_core``
     - 9,586
     - 398
     - 45 devices, 20 ports
     - ``kudova_ra``, residue error 3.47, 3.51, 4.14, 4.38 mV
   * - ``comparator``
     - 1,936
     - 204
     - 52 devices, 8 ports
     - ``kudova_cmp``, offset sigma 2.06 mV, mean +0.58 mV
   * - ``s1_array``
     - 4,331
     - 179
     - 32 devices, 8 ports
     - ``kudova_s1``, residue error 3.89, 3.23, 2.59, 3.65 mV

Residue figures are given at tt, ss_cold, ss_hot and ff_hot, and the
comparator's over 30 fixed-seed mismatch samples at tt.

10.1 Residue amplifier core
---------------------------

The residue amplifier's core ``ra_core`` contains a common-centroid input
pair with its cascodes, matched loads, the second stage, the Miller and
nulling devices, the CMFB capacitors and Cf as cap_cmim units identical to
the DAC's unit, in a ring of dummies. XP's and XN's summing-node lines each
run half their length beside the VBN bus and cross in the middle, so both
couple 1.56 fF to VBN.

.. image:: ra_core_layout.png

10.2 Comparator
---------------

The comparator's input pair is a cross-quad of four 4 um units with a dummy
at each end of both rows, and the latch, the split detection and the output
latch are mirrored about the quad's axis. The clock lines stay above the
latch, away from INP and INN. The preamplifier integrates on DP and DN, so a
fraction of a femtofarad more on one side of any pair moves its decision by
a millivolt. Every pair therefore sees the same neighbours net by net. Single
nets run on the axis or have a mirrored dummy, the PD footer and head
devices are drawn in two halves at both ends of their rows, and each pair's
lines run between two lines of the same nets. Every pair's wiring matches to
0.06 fF and every coupling to a clock line to 0.015 fF. A run without
mismatch reads a systematic offset of +0.10 mV at 0.6 V and +0.35 mV at
1.06 V (scratch runs of the ``offset`` deck). The 30-sample mean of +0.58 mV
lies 1.3 standard errors from it.

.. image:: comparator_layout.png

10.3 First-stage capacitor array
--------------------------------

The array of one DAC half, ``s1_array``, uses Cf's unit cell (a 5 x 5 um MIM
on a 6.2 um Metal5 plate with a TopMetal1 island) on a 7.84 um pitch. Its
32 active units stand in a core of 8 columns by 4 rows, placed
common-centroid as the map below gives (top row first, D for the dummy
unit), inside a ring of 27 dummy units tied to VSS.

::

    16 16 16  8  8 16 16 16
    16  8  4  2  D  4  8 16
    16  8  4  1  2  4  8 16
    16 16 16  8  8 16 16 16

TOP runs on TopMetal1 strips up each column to a line above the ring, whose
top row sits half a pitch across so that the strips leave between its units.
Every active unit has its own Metal4 line down to its group's Metal3 line
below the ring, under the plates and clear of the strips, so no bottom-plate
line crosses TOP. Mirror-image units have lines of one combined length.
The extraction gives each unit 0.37 fF to TOP outside its MIM and TOP 27.3 fF
to VSS and the substrate. The group ratios that the model reads from the
extracted array are given below.

The table gives each group's capacitance in units, as the ``model`` bench
read it from AC runs of the extracted array.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Group
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Ideal
   * - BOT4
     - 16.0002
     - 16.0002
     - 16.0002
     - 16.0002
     - 16
   * - BOT3
     - 8.0008
     - 8.0007
     - 8.0007
     - 8.0009
     - 8
   * - BOT2
     - 3.9995
     - 3.9995
     - 3.9995
     - 3.9994
     - 4
   * - BOT1
     - 1.9997
     - 1.9998
     - 1.9998
     - 1.9997
     - 2
   * - BOT0
     - 0.9999
     - 0.9999
     - 0.9999
     - 0.9998
     - 1
   * - BOTD (dummy)
     - 0.9999
     - 0.9999
     - 0.9999
     - 0.9999
     - 1

The unit is 38.67 fF at tt, against 38.30 fF for the kit's cap_cmim alone.
The largest departure from the binary weights is 2 parts in 10,000, far below
the units' own mismatch of 0.20 %. The residue error of the array signed
alone is higher than in the whole converter (section 5), because there the
drawn Cf carries its own coupling and the gain ratio lies nearer 16.

.. image:: s1_array_layout.png

11 Open items
=============

The bootstrap stress row of section 5 is unmet and out of reach, with its
figures and the records of three attempts in the list of open items,
``signoff/pending``. The CI run takes about twice its aim of 30 minutes on
the machine that made these figures (62 min 15 s in the run of 79ad3dd), and
that aim stands there as out of reach after three recorded attempts, since
the rows of the locked limits alone take about 350 of its 473 CPU minutes. Runs too long for CI are make targets recorded in the
design notes. The mismatch and overlap runs were run again on the drawn
comparator and array; the crossings, PD phases and switch resistance were
not.
