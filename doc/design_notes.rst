==============================================================================
Kudova design notes
==============================================================================

1 Failures met on the way
=========================

Each failure below was met while the first cut was built. The note gives what
failed, its cause and the fix that was taken.

1.1 Logic co-simulation
-----------------------

**Output bits above 31 came back wrong.** d_cosim's Verilator shim tests each
output bit with ``1 << i`` on an int, so bit 39 of a 40-bit vector read as bit
7. The logic has 44 outputs. The wrapper ``kudova_cosim`` is built twice with
PART = 0 and 1, each copy driving at most 26 bits, and both copies see the same
inputs so they stay in step.

**Two co-simulated libraries crashed ngspice.** d_cosim opens every library
with RTLD_GLOBAL, so the second library's calls bound to the first one's
symbols. Each half is linked again with ``-Bsymbolic``. The two models also
need their own ``irreversible`` numbers, or ngspice stops after a warning of a
duplicate value.

**vlnggen wrote a library named ".so".** With only SystemVerilog sources and
the ``--`` that keeps ngspice from reading Verilator's options, vlnggen finds no
``.v`` name. Each half is built in a folder of its own and copied.

1.2 Netlisting and simulation
-----------------------------

**Every project symbol was reported missing.** The machine sets PDK to another
kit, and the kit's xschemrc stopped at an include of that kit before the
project's path was added. The Makefile sets PDK itself.

**A bus port of a leaf came out as one word.** xschem writes a bus port of its
top cell as ``UP[4],UP[3],...``. The Makefile splits it at the commas.

**The whole converter had no operating point.** The DAC top plates and the
switched CMFB nodes have no DC path while every switch is off, and the
co-simulated logic drives 0 until its first event. Whole-converter transients
start from ``uic``.

1.3 Residue amplifier and bias
------------------------------

**A passive switched-capacitor CMFB onto the first-stage loads was positive
feedback.** Both stages invert, so the control node is turned over once more by
an NMOS into a PMOS diode, whose gate voltage sets the steered loads.

**The loop bench's operating point fell into a dead state**, with the input pair
starved and both outputs at VSS, when the OTA inputs had a plain resistor to the
outputs. The DC path now closes the differential mode alone and pins the input
common mode at VCM.

**With 1 GOhm DC paths, junction leakage at 125 C lifted the OTA inputs by
0.3 V.** The paths are 10 MOhm, which still puts their corner far below the
crossover.

**The cascode of the input pair ran in triode at ss_hot, and A0 fell to 57 dB.**
Its gate came from a long diode to VSS, so it rose to 0.905 V while the input
pair's source stayed put, and the five stacked devices needed 1.12 V of a
1.08 V supply. The cascode diode now sits on the tail node, so its gate tracks
the pair's source, and the input pair, cascodes and PMOS loads were widened.
A0 at ss_hot is now 76.4 dB.

**The output common mode was off by +40 and -60 mV across corners.** Only 15 %
of the load current was steered by the CMFB. Two thirds are steered now. The
CM phase margin then fell to 31-40 deg, which a shorter CMFB mirror and a
12 x 12 um capacitor on the control node restored to 52-59 deg.

1.4 Comparator and bootstrap
----------------------------

**The whole converter gave codes 4 LSB off at -0.45 and +0.45 V.** At the fifth
first-stage comparison the input was +17 mV, kickback through the input pair
pulled it to 3 mV within 0.5 ns of CLK, both StrongARM outputs dipped through
the buffer threshold together, and the NAND latch settled on the wrong side. The
error of 18.75 mV was beyond the redundancy. The comparator became a dynamic
preamplifier, whose input pair discharges only its own 30 fF nodes, in front of
a PMOS-input StrongARM latch. A side sets the output latch only when its own
output is high and the other one low, so a common-mode dip is never a decision.
The kickback during a decision fell to 0.06 mV at a 1 mV input on 1.2 pF.

**The preamplifier lost its gain at 1.08 V common mode** before the latch fired,
because its outputs fell to 0.1 V first. A 30 fF MIM load on each output and a
narrower tail raised the peak gain from 7.7 to 11 there.

**The bootstrap's bottom plate went 0.3 V below ground when sampling
started**, forward-biasing junctions and putting 1.56 V across the stacked
NMOS. A delayed-fall signal now holds the plate grounded until VG is up.

**A ramp offset bench took 70 s of CPU a sample** with the first comparator.
With the present one a ramp of 64 decisions takes about 14 s, and the offset
bench uses it.

1.5 DACs
--------

**DAC steps looked 3 % too large** against a hand estimate that counted 33
units. With 32 units every step agrees with charge conservation.

**Charge from the input switches moves the first-stage array's common mode by
about 80 mV between 3r and 3n**, while the bottom plates float. The top-plate
charge is kept, so the residue is unaffected, and HOLD at 3n restores the
common mode.

1.6 Run time
------------

**A sine segment of eight codes ran past the 20-minute limit.** Four segments
of 4.9 us each, beside the converter bench, took over 20 minutes of wall time.
The record is now eight segments of four codes, 2.9 us each.

**XSPICE devices cut trtol to 1 for the whole circuit**, which took 25 % more
time steps. The sign-off configuration sets ngspice's ``xtrtol`` back to the
analog default of 7 for every run.

**CI ran 49 minutes with the second configuration and the new benches.** The
whole-converter runs were held to a 0.2 ns step, which bound most of their
7,400 steps a microsecond. At 0.5 ns a converter segment at tt takes 42 % less
CPU time, its eight codes are unchanged, and one code of the 32-code sine record
moves by 1 LSB (61.6 to 61.0 dB). The residue decks then stepped at 0.5 ns
(1 ns for the offset bench), which moved the residue error by under 0.01 mV,
and step at 1 ns since section 1.15. The two configurations run side by side
in CI.

1.7 Mismatch and the offset nulling loop
----------------------------------------

**Every code of a mismatch sample moved together, by up to 3.5 LSB.** A shift
common to all eight codes is an offset after the redundancy, and the residue
amplifier's was 1.35 mV sigma at DC (30 samples of an operating point), set by
its input pair. The amplifier now nulls its offset during reset through an
auxiliary pair (design review, section 4). On eight samples of a zero-residue
frame the output error fell from 33 mV sigma to 2.9 mV sigma, and the
``amp_offset`` bench reads 0.15 mV sigma at the converter input over 29
samples.

**Offset storage on the OTA inputs and Cf did not cancel the offset.** The
first-stage top plates are sampled against VCM, so 84 % of the offset stays.
The correction is held on a separate pair instead.

**The output common mode rose by 20 mV with the nulling tail.** Its 6 uA had
to come from the CMFB-steered loads. The fixed loads were widened to carry it.

**The nulling loop's first measurement read a dead loop.** The break held the
nulling gates through a 1 F capacitor, and the operating point, which had
failed, fell back to a transient one in which that capacitor never charged.
With DC paths for the floating first-stage top plates the operating point
converges, and the break uses 1 MOhm and 1 uF.

**The loop bench switched to the reset phase with its controls at zero.**
``alter`` took the supply value from the AC plot, where every DC source is
zero. It reads the source's DC value (``@vddd[dc]``) now.

**The operating point of the residue decks failed on 4 of 30 mismatch
samples.** The decks' TOPS controls start low, so the top plates of both
stages float at the operating point, and the solver diverged. They are tied to
VCM through 1 GOhm in the bench, which moves a residue by under 10 uV. (This
note first said that PD leaves the OTA inputs and Cf's output plates floating
too. PD parks both at VCM.)

1.8 Bootstrap stress
--------------------

**Every NMOS on VG had its bulk at VSS**, so it saw VIN + VDDA from gate to
bulk, 2.11 V at ff_hot in the ``stress`` bench. Each of them now sits in an
isolated well tied to the boost capacitor's plate B.

**An input-switch well tied to VIN forward-biased the plate junctions by 0.5 V
at 125 C**, and the input sagged by 100 mV when TOPS closed. A well pulled to
VSS in the hold floated between frames and was kicked 24 mV below VSS. The
well is switched, to VIN while sampling and to VCM in the hold.

**VG lagged B by up to 1.2 V at ss_cold** when X was lifted first at turn-off,
because the gate switch stayed on for inputs near 0.85 V. B is now brought
down first, slowly, and X lifted afterwards. A capacitor on X with a weak
pull-up let X lag B and stranded VG 1.18 V above it, so the pull-up was sized
for X to follow B.

**Charging VG from the boost capacitor pulled B 0.1 V below VSS at turn-on.**
A strong pull-down on a delayed signal holds B, and X rises more slowly.

**Floating nodes inside stacks went past the rails**, 1.42 V from drain to
source in the pull-down stack of X. The stacks are single devices now.

**Plain gates overshoot their rails by up to 3.7 mV at their edges**, through
their own gate-drain capacitance, so the ``stress`` margin stays 2.2 to 3.7 mV
below zero although every boosted pair is 77 mV or more inside VDDA. Node
capacitors and sizing brought the overshoot down from 127 mV in the old cell.
Three more attempts followed, each run with ``signoff sim
signoff/kudova.toml stress`` at the four corners. The table gives the margin
of each (mV).

.. list-table::
   :header-rows: 1

   * - Attempt
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Cell before the attempts
     - -2.44
     - -3.67
     - -2.31
     - -3.47
   * - 1, plain nodes loaded, charge-dumping devices narrowed
     - -2.02
     - -2.25
     - -1.57
     - -3.47
   * - 2, attempt 1 with the S path restored, MVB and MBH 4 um, CGT from VG
       to T (kept)
     - -2.22
     - -2.38
     - -2.09
     - -2.01
   * - 3, attempt 2 with larger capacitors and hold devices
     - -1.89
     - -3.46
     - -1.53
     - -2.60

**The first attempt made turn-off late at ss_cold.** A slower SC path and a
smaller MIN5 made S fall 14.6 ns after SAMPLE, and VG fell below VIN + 0.3 V
only after HOLD had risen. The S path was restored in the second attempt.

**A load capacitor on SBOD cut its overshoot only from 3.3 to 2.2 mV at
ss_cold.** The overshoot builds while SQ rises over about 2.5 ns, as coupling
current through MIP7's rising resistance, so more charge storage hardly helps.

**A larger MBH with a weaker MIN7 pulled SBOD 3.5 mV below VSS at ss_cold**,
because B falling at turn-off couples through MBH's gate overlap into SBOD.
MBH stays at 4 um and MIN7 at 1 um.

**The margin at ff_hot was set by VG in the hold, not by a plain gate.** The
first-stage bottom plates fall by 0.14 V when DN, TOPS and HOLD change together
and kick VG 3.5 mV below VSS through the off input switches. A 6 um capacitor
from VG to T sends the kick onto T, which loses no boost since VG follows T
while sampling. VG and B now stay within 2.0 and 0.8 mV of VSS.

The row is out of reach with this bench. A node held at a rail is kicked past
it at every edge by gate-drain and channel charge, and no load or edge rate
takes that to zero. The device list also holds pairs that sit at exactly
VDDA at all times (MIP1's gate against its source in the hold, the isolated
well against VSS), so the margin of zero is met only with no excursion at all.
A static pull away from the rails would need 0.1 to 0.4 uA for each node
against the 5 uA sleep limit. The row carries the three attempts as
``out_of_reach`` and stays in the list of open items with its best figures.
The bench lists the two new capacitors, CD and CGT, as well.

**The stress bench's operating point failed at ss_cold** with the top plates
floating. TOPS is on during its lead-in.

**Net names in the DACs met once case was ignored.** ngspice folds case, so the
buffered ``tops`` and ``hold`` of s1_dac, and ``sample``, ``set``, ``park`` and
``tops`` of s2_dac, were the same nets as the ports, and each buffer's second
inverter drove its own input. A port held at 0.6 V through 10 kOhm drew 1.9 uA.
The buffered nets are named ``*_buffered`` now.

1.9 Second-stage comparator
---------------------------

**A ramp bench on two s2_dac instances took 116 s of CPU a sample.** Every
switch of both arrays is solved at each step. The comparator benches hold each
top plate as the 32 unit capacitors and its wiring, 14 s a sample.

**The first stage-2 ramp never crossed the offset.** The operating point set
the floating top plates with the ramp already at its start. The bottom plates
now move to the ramp's start after the operating point.

**The held-level noise run stalled with its inductors of 1 GH**, and ``.noise``
after the transient saved no data. The inductors are 1 uH in the transient and
1 GH for ``.noise``, and the save list is cleared before it.

**A noise estimate at one held level ran from 284 to 582 uV at ss_hot**,
because the input pair leaves saturation during the integration. The estimate
weighs each level by the time the integration spends there.

1.10 Drawn residue amplifier core
---------------------------------

**The first device of a batch Magic run was never placed.** With the null
display there is no box until one is set, so the layout script sets one as
soon as the cell is loaded.

**The kit's transistor generator fails DRC on Metal2.** Its strips end 0.105 to
0.15 um from the gate bars at most widths, and 0.3 um devices fail M1.b and
V1.b. Every transistor is generated on Metal1 only, with the script's own Via1
and Metal2 straps.

**LVS found no nulling resistor**, because Magic writes no EXTBlock over rppd.
The layer is added as a mask hint of the top cell, given in Magic's internal
units.

**OUTN was shorted to CTRL** by a Metal5 strap from CSN to CC2 through the CTRL
drop. The strap runs below it now.

**Metal1 rails along the guard rings failed M1.e**, because a ring side merged
with a rail runs 0.21 um from a gate bar. Each ring meets its rail through a
0.3 um stub at a corner.

**TopMetal2 over a MIM couples to its bottom plate.** A 2 x 2 um TopMetal2 pad
over a feedback unit extracted 0.36 fF to its plate, so the inputs stay on
TopMetal1.

**The input spines ran beside the cascode drain spines**, putting 0.81 fF
between XP and O1N. The O1 spines moved to the outer side of each column, and
the coupling fell to 0.04 fF.

1.11 Size reasons against operating points
------------------------------------------

Every size reason of the leaf cells was read against an operating point at the
four corners. The ones below were untrue and are rewritten.

.. list-table::
   :header-rows: 1

   * - Cell and device
     - Old reason
     - New reason, from the operating point
   * - ra_switch MSI
     - isolation, 1 kohm at ss_cold
     - isolation, 3.8 kohm at ss_cold
   * - ra_core CC
     - Miller, loop crossing 10 MHz
     - Miller, loop crossing 9 to 17 MHz
   * - ra_core MFTAIL
     - minimum L sleep cut, 10 mV
     - minimum L sleep cut, under 10 mV (5.6 to 8.1 mV)
   * - bootstrap, boost capacitor
     - 1.6 pF, ten times the VG load
     - 0.49 pF, VG - VIN 0.79-0.89 VDDA (the old cell gave 0.952 VDDA)
   * - s1_dac MR1N, MR0N
     - 0.3 um a unit, tau 0.6 ns
     - tau 0.8 and 0.9 ns at ss_cold
   * - s1_dac MNT
     - 2.1 kohm at ss_cold, long L
     - 1.9 kohm at ss_cold, long L
   * - s1_dac MPHB
     - six gate loads
     - twelve gate loads
   * - s1_dac MPV4 to MPV0
     - twice NMOS, even edges
     - twice NMOS, rise within 1.5x fall
   * - s2_dac MR0P, MR2N, MR1N, MR0N
     - 0.15 um a unit, tau 0.35 ns
     - tau 0.2 to 0.45 ns at ss_cold
   * - comparator M5
     - cross-coupled, short for speed
     - regenerates in 0.3 ns at tt
   * - comparator CI1
     - 30 fF sets the integration time
     - 30 fF of DP's 50 fF, slows integration

1.12 Behavioural model and its block runs
-----------------------------------------

**The model's DNL moved with the noise draw.** A ramp of 64 hits a code read
0.50 LSB of DNL at ff_hot in the model bench, and a ramp of 1024 hits a code
read 0.44 LSB on the same capacitors in a scratch run, because each code's
count carries the noise's own spread. The model bench converts 1024 hits a
code, about a million conversions, in a second.

**The decks of the block runs lost the amplifier's subcircuit.** The step that
writes a bench's includes into one deck dropped every line that began with
``.end`` in an included file, the ``.ends`` of ``residue_amp`` among them, and
ngspice stopped on the unbalanced subcircuit. Only a bare ``.end`` is dropped
now, with a test.

1.13 Logic and its flow
-----------------------

**The clock tree's root drove 16 buffers** with CTS_BUF_DISTANCE at 100 um,
against the Liberty's fanout limit of 8. At 50 um the tree has no slew,
capacitance or fanout violation.

**The gated clock outputs had no gating check.** OpenSTA infers none on an AND
gate that drives only a port, so CK1, CK2 and REFRESH were untimed. The SDC
finds each gate behind its port's buffers and checks its enable against CLK
there, with multicycles that move the checks off the timer's zero-cycle edges.

**The first frame after a wake is not the periodic one.** TOPS1, HOLD_A and
RST_A stay at their parked value from 0r to 0n of the first frame, and TOPS2
and PARK2 leave park at 0r. That frame's code is dropped, and the logic bench
accepts the parked or the scheduled value there until each output's first
scheduled edge.

1.14 Held nulling noise and the drawn core alone
------------------------------------------------

**The nulling weight read no open-loop gain.** The deck named the plot of its
first AC run ``ac1``, but the noise run before it had taken that name, so
the second run divided by a vector that did not exist. The deck keeps the
plot's name in a variable.

**The model's residue run failed on its own error node.** The block runs scan
each log for lines that begin with "error", and the operating point printed
the node ``error`` of the new residue-error subcircuit. The node is named
``residue_error``.

**Stage 2 parked its bottom plates while they were still set to VREFP**, and
sampled the amplifier output while they were still parked at VCM. SET2 and
PARK2 change together at 7r, and PARK2 and SAMPLE2 at 9r, and the overlap run
(section 4.5) found both pairs conducting together for 80 to 190 ps. The same
run found that a stepped group's VREFP switch came back on at 7r while its
VREFN switch was still on, because DN's inverted copy rose one stage after
DN fell and SET's buffered copy fell two stages after SET. The stage-2
drivers now gate PARK with the set switches' own drive and SAMPLE with the
park switches' drive, and the DN inverters' pull-ups are weak, so every pair
opens before the other closes.

**The overlap run's first gaps had a resolution of 1 ps.** A measure in the
control section keeps seven significant digits, so two absolute times near
1 us subtracted to whole picoseconds. Each gap is one trig and targ measure.

**RST_A and AMP were 14 ps apart at ff_hot**, a race between two paths of
equal length, so AMPON now also waits for RSTON to fall. The gap is 163 ps.

**A narrower nulling loop was tried and not taken.** The nulling loop holds
at 8n the noise at the OTA inputs over its own bandwidth, so halving k
narrows the loop and lowers it. With the auxiliary
pair and its tail at half width on the schematic core at tt (scratch runs of
the ``nulling_noise``, ``amplifier_noise`` and ``loop`` decks), k fell from
0.070 to 0.034, the nulling loop crossed at 9.0 MHz instead of 18.1 MHz with
79 deg of margin instead of 69 deg, and the held noise at the converter input
fell from 115 to 77 uV, which takes the amplifier's total from 133 to 101 uV.
The same offset then needs twice the voltage on the nulling gates, and the
drawn core's auxiliary pair would have to be drawn again. At the present k
the model's SNDR at tt is 59.2 dB, 4 dB over its row and 1 dB over the
stretch row, so k stays at 0.07. Neither the
nulling range at half k nor the wake-up was simulated.

1.15 Run time of CI
-------------------

**A two-frame residue gain run moved a model code at ss_cold.** Reading the
gain in frames 0 and 1 would have cut a third of the residue transient from
every ``model`` and ``converter`` run. Frame 0 follows PD, and at ss_cold its
CMFB has not settled, so the run read a gain of 15.832 against 15.889 and an
offset of 110 uV at the input, and the model's code of +0.0643 V at ss_cold
moved 1 LSB above the transistors' (``make mismatch``, section 4.1). The run
reads frames 1 and 2 again.

**A sampling-free ``amp_offset`` deck measured less than the amplifier's
offset in the converter.** With the first stage holding VCM on both plates
instead of sampling and converting, a sample took a third less CPU time, but
the sigma of 30 samples fell from 0.19 to 0.11 mV at tt, because the top
plates no longer carry the charge that sampling leaves on them. The deck
samples and converts as before and stops at the end of amplification.

**KLU was tried on a converter segment** at ss_cold, 1.2 us long and run side
by side with the default solver: 334 against 348 CPU seconds, with the same
6,166 time points and the same codes. The whole-converter decks take it.
With the drawn comparator and array added, ``.ci/run`` took 63 min 29 s and
485 CPU minutes from a clean clone of 35c3fd2, the second recorded attempt
at the CI time after 61 min 33 s and 469 CPU minutes from 443bd8a.

**A 1 ns step saved 7 % of a converter run, and the solver can save no
more than 5 %.** With ngspice's ``rusage all`` after a scratch converter
segment at tt, 90 % of the transient's time was the evaluation of the
devices, 873 PSP transistors once the leaves are extracted, at 3.4 Newton
iterations a time point with 18 % of the points rejected, and the factor
and solve of the matrix took 4.6 %. The time points gather at the clock's
edges, about 5,000 of a converter run's 24,766 in the first thirty-second
of the period after the rising edges and as many after the falling edges,
and 30 % of the steps sit at the 0.5 ns maximum. A scratch clone that
stepped the whole-converter decks at 1 ns at most ran the ``converter``
bench at tt in 20.4 CPU minutes against 21.9, with the same codes, and it is
not taken, since a longer step moved a sine code the last time (section
1.6) and 7 % of the whole-converter benches is about 15 CPU minutes. The
clean-clone ``.ci/run`` of 79ad3dd, the third attempt, took 62 min 15 s and
473 CPU minutes, of which the rows of the locked limits alone took about 350,
and 30 minutes on 8 cores are 240, so the aim is out of reach on this
machine. The three attempts are records in ``signoff/recorded``, and
``ci_wall_time`` stands in the list of open items as out of reach.

The runs that stayed shorter are the ``converter`` bench in one segment of
eight inputs and the ``sine`` bench in four segments of eight codes, which pay
fewer wake-up frames and latency tails, and the residue decks at a 1 ns
step, which moves the residue error by 0.3 uV at tt and takes 11 % less CPU
time. ``.ci/run`` gives the whole converter's configuration 12 cores' worth of
runs, so that each planted fault reruns its four corners at once.

1.16 Drawn comparator and first-stage array
-------------------------------------------

**Devices landed off their places in the comparator.** The script placed each
device by a box that was taken to end at the implant edge, but Magic's box of
an NMOS cell reaches 0.46 um beyond its ring centre line, as a PMOS cell's
does. Every device is placed by its centre, from Magic's own box.

**The kit's one-contact transistors failed pSD.i and pSD.j** on 23 devices.
With one gate contact and a guard ring, the ring's implant comes within
0.3 um of the gate end. Devices under 0.55 um have no ring, take their body
from the rows' rings and wells, and lead their strips out sideways on
Metal1.

**Short gate bars failed M1.d** on 39 shapes. The free bar of a one-finger
0.13 um device (0.51 x 0.16 um) and a 0.40 x 0.22 um gate pad are both under
0.09 um2. The free bar is widened to 0.6 um and the pad to 0.42 um.

**Leads of 0.16 um left Metal1 notches** (M1.b, 64 shapes) beside 0.5 um
strips, and the strip vias of the flipped one-contact devices came 0.175 um
from their gate pads (M2.b). A lead is as tall as its strip allows, up to
0.3 um, and the sideways leads removed the Metal2 pads.

**The first drawn comparator had a systematic offset above 1 mV at high
common mode.** With it in the whole converter's configuration, the stage-2
range run at tt found wrong decisions at +-1 mV from 0.96 V, below the
top plates' 1.06 V (margin -105 mV against +328 mV on the schematic), and
three ``offset2`` samples at 1.08 V read 11.8, 7.4 and 0.3 mV. The same three
draws on the extracted devices with the wiring capacitances taken out read
5.3, 1.2 and -2.4 mV, so the wiring added about 5 mV. The pairs were loaded
unequally, DP/DN 9.10/9.70 fF, RP/RN 16.3/18.4 fF, SETP/SETN 5.0/6.6 fF and
OUTP/OUTN 10.7/12.6 fF, because PDB, CKN, PD and FOOT ran beside one side
only. Adding 0.6 fF to DP and 0.5 fF to SP alone, in a scratch netlist,
gave wrong decisions at 0.6 V, so the integrating preamplifier turns a
fraction of a femtofarad into a millivolt. MF and MH are now drawn as two
halves at both ends of their rows, every single net (CKN, CKI, PD, PDB,
FOOT, TAIL, HEAD) climbs on the axis or has a mirrored dummy riser, and each
pair's lines run between two lines of the same nets. Every pair now matches
to 0.06 fF in total and every coupling to a clock, TAIL or LT line to
0.015 fF, and the range run's margin is +214, +129, +131 and +344 mV at tt,
ss_cold, ss_hot and ff_hot (scratch runs of the ``range2`` bench). The
copied lines and shields raised the comparator's wiring from 160 to 204 fF.
A first round that matched DP/DN alone made tt worse (wrong decisions from
0.72 V), because 0.1 to 0.4 fF was left on RP/RN and SP/SN. Averaging the
extracted capacitances of each mirror pair in a scratch netlist showed which
pairs mattered.

**The first drawn comparator's offset sigma was 1.93 mV against 1.53 mV on
the schematic**, over the same 30 seeds at tt. With every wiring capacitance
removed from the extracted netlist the same seeds read 1.94 mV, so the rise
is the draw's and not the wiring's. The extracted netlist lists its
devices in another order and draws each one anew, and a sigma from 30
samples is itself uncertain by about 13 %. On the first layout the wiring
moved the mean by -0.35 mV at 0.6 V. On the symmetric layout a scratch run
without mismatch reads a systematic offset of +0.10 mV at 0.6 V and
+0.35 mV at 1.06 V.

**The symmetric comparator's offset at 1.08 V spreads more than the
schematic's.** The ``offset2`` bench at tt reads a sigma of 3.58 mV over its
30 seeds against 2.56 mV on the schematic. The same 30 draws on the
extracted devices without their wiring capacitances read 2.90 mV, with
means of -0.37 and -0.34 mV, so the wiring adds spread and no systematic
offset. At 1.08 V the preamplifier's gain is low when the latch fires, and
the heavier latch and preamplifier nodes (RP/RN 20.2 fF, SP/SN 8.2 fF of
wiring) leave the latch's own mismatch a larger share. The row is met with
0.42 mV to spare. Lighter pair lines, with space in place of the copied
neighbour lines, would win some of it back.

**The first array's residue error was 10.2 mV at tt**, 3.2 mV over its row,
with the units in a 6 x 6 core. Its TOP line ran in the gap above the core,
along the top edges of the top row's plates, all of group 16, and the outer
columns' strips passed more group-16 plates on their way. Group 16 gained
2.3 fF to TOP outside its MIMs (0.52 fF a unit against 0.37 fF elsewhere),
a weight error of one part in 270. The core is now 8 x 4 with a dummy top row
set half a pitch across, the TopMetal1 strips leave between its units, and the
TOP line runs above the ring. Group 16 carries 0.09 fF more than its share
and the residue error is 3.9 mV at tt.

**The array's dummy tabs failed MIM.e** on 31 shapes, reaching 0.52 um from the
neighbour's MIM on TopMetal1. The TopMetal1 tab stops at the gap's edge and
only the Metal5 tab crosses it.

**Via pads of 0.44 um on neighbouring bottom-plate lines left 0.16 um notches**
on Metal3 and Metal4. The lines use plain 0.3 um vias, which keep 0.055 um of
enclosure.

**Figures that moved once the comparator and array were drawn**, between the
clean-clone CI runs of 443bd8a and 35c3fd2, are listed below with their
causes.

- The residue error fell from 3.47, 3.51, 4.14 and 4.38 mV to 1.24, 0.79,
  0.12 and 0.82 mV at tt, ss_cold, ss_hot and ff_hot. Each drawn array unit
  carries 0.37 fF to TOP outside its MIM and each drawn Cf unit 0.22 fF, so
  the residue gain rose from between 15.86 and 15.89 to between 16.00 and
  16.04, nearer 16.
  The array signed alone, with the schematic Cf, reads 2.6 to 3.9 mV for
  the same reason with the other sign.
- The model's DNL fell from 0.39 to 0.43 LSB to 0.21 to 0.24 LSB and its SNDR
  rose by 0.1 to 0.2 dB at tt, ss_hot and ff_hot, for the same reason.
- The code error and the model's gap at ff_hot went from 0 to 1 LSB, within
  their rows of 3 and 1 LSB.
- The first-stage comparator's offset sigma went from 1.54 to 2.06 mV and
  the second stage's from 2.56 to 3.58 mV, for the reasons given above.
- The comparator noise estimates rose from 210, 213, 298 and 241 uV to 223,
  237, 321 and 245 uV, because the heavier pair nodes lengthen the
  integration window (from 1.8 to 2.6 ns at tt).
- The stage-2 range margins fell from 328, 215, 327 and 349 mV to 214, 129,
  131 and 344 mV, with the comparator's working range ending at 1.20 V at
  the ss corners.
- The sine record's SNDR went from 61.6 to 60.1 dB and the power from 0.292
  to 0.295 mW.
- The residue amplifier's offset sigma went from 0.14 to 0.17 mV, over the
  same 30 seeds with a different draw order.
- The bootstrap stress margin at ff_hot went from -2.01 to -1.80 mV.
- The model's figures at ss_cold were not comparable in that run. The
  amplifier block's operating point failed there and ngspice's transient
  fallback left the nulling gates at 0 V, so the block read a gm ratio of
  3e-8 and no held nulling noise, and the SNDR of 60.06 dB lacked 183 uV of
  noise. The ``loop`` bench took the same fallback at ss_cold, where its
  margins equalled the earlier run's but its A0 read 82.9 against 81.2 dB.
  A scratch copy of the amplifier block's deck at ss_cold converged, with
  the nulling gates at 0.6 V, once the parked comparators' outputs had
  nodesets, and also with the comparators removed, so the extracted
  comparators' output latches stall the operating point. The amplifier
  circuit that both benches include now gives each parked latch one of its
  two states, and the model refuses an amplifier or nulling block run whose
  operating point came from the transient fallback, since the held
  amplifier's 10 Mohm DC paths, and the 1 uF couplings of the broken
  nulling loop, cannot settle in it. ``signoff sim signoff/kudova.toml
  model --corner ss_cold`` then read a gm ratio of 0.0635, an amplifier
  noise of 201 uV and an SNDR of 58.60 dB, and ``loop`` at ss_cold an A0 of
  81.2 dB with margins of 108.4, 57.0 and 56.5 degrees, with no fallback in
  any log. The ``plates`` block at ff_hot also takes the fallback, in four
  of its AC runs; the same nodesets did not help there, and a scratch run
  from them read the first-stage plate 0.01 % apart, so that block is left
  as it is. The clean-clone ``.ci/run`` of 79ad3dd read the same figures at
  ss_cold as these single runs, an SNDR of 58.596 dB and A0 of 81.23 dB,
  and the ``plates`` block at ff_hot, in the ``model`` and ``converter``
  benches and in the rerun of the fault ``s1_unit_on_bot2``, was the only
  block whose operating point took the fallback.

**The comparator noise deck named the input device**, ``@n.xn1.xm1...[gm]``,
which an extracted comparator does not keep, since sign-off renumbers its
devices and the layout draws each input device as two units. The deck now
reads the pair's differential output current for 1 V on one input, by an AC
run at 1 kHz with DP and DN held, in place of the device's gm. The estimate
is a ratio of integrals of gm, so only the shape of gm along the path
counts, and on the schematic the new deck gave the same figures as the old
one (146.7 and 214.1 uV at tt).

2 Departures from the plan
==========================

The first cut departs from "Kudova architecture" in the points below. Each is
open to review.

**residue_amp has a REFRESH port.** Section 5 of the plan asks for one CMFB
refresh each clock period during reset, but the cell's port list in Section 3
carries no clock. The logic drives REFRESH with the CLK high phase of cycles 1
to 8, and holds it low during amplification, when the refresh capacitors stand
in parallel with the sense capacitors.

**The loop bench takes the return ratio from two injections**, not from a
series loop-break probe. The differential loop (OTA, Cf and its switch) was
first wholly inside residue_amp. The bench measures the gain from the OTA gates
to the outputs with the first-stage references driven, then the feedback from
the outputs to the gates with the outputs driven by a current, and multiplies
them. The common-mode loop is taken the same way at the CMFB control node. The
DC paths of the floating nodes are 10 MOhm resistors fed by behavioural sources
in the bench. The offset nulling loop crosses from ra_switch to ra_core at the
nulling gates, and there the bench wires the two leaves itself and breaks the
loop in series (1 MOhm for DC, 1 uF for the drive, a replica of the hold
capacitor on the open side).

**The residue amplifier nulls its own offset.** An auxiliary pair beside the
input pair, with a gm of 7 % of the input pair's, has its gates tied to the
outputs during HOLD and holds the result on two 150 fF capacitors through
amplification. The plan's output short is removed, because the nulling loop
needs the output as its error. The cell is split into the drawn core
``ra_core`` and the schematic leaf ``ra_switch`` under ``residue_amp``, which
the benches include. The design review, section 4, works the change through.

**The second-stage comparator works from 0.56 to 1.07 V.** Set-and-down leaves
the high plate at VCM + alpha (VREFP - VOUT) at the first comparison, about
1.04 V at full-scale residue, where the plan put the range at 0.60 to 0.85 V.
alpha is 0.90 (32 units of 10.56 fF against 39 fF on the top node), so one
stage-2 step is 14.0 mV at the top plate. The ``range2`` bench finds that the
comparator decides 1 mV right from 0.21 to 0.36 V up to at least 1.40 V at every
corner. Its offset rises with the common mode, because the input pair leaves
saturation before the latch fires: 2.01 mV sigma at 0.6 V and 2.56 mV at 1.08 V
at tt (30 samples), and 3.7 mV at 1.08 V at ss_hot and ss_cold. A stage-2
offset moves every code by its size over 14.0 mV, so 4 mV sigma shifts codes by
0.86 LSB at 3 sigma.

**The bootstraps have one off device on each sleep path**, the gate switch or
the X pull-up, where the plan asks for two in series. A scratch run of one
bootstrap at ff_hot read 128 nA in sleep against 98 nA for the old cell.

**The comparator is a dynamic preamplifier in front of a StrongARM latch**,
not a bare StrongARM, for the kickback failure of Section 1.4.

**The logic runs as two co-simulated copies**, each driving half of the
controls, for the output-width limit of Section 1.1.

3 Open problems
===============

The problems below are open. None of them moves a row of the specification.

**Bootstrap terminal stress.** Plain gates in the bootstrap overshoot their
rails by up to 2.4 mV at their edges, and VG and B go up to 2.0 mV below VSS
in the hold, so the ``bootstrap_stress`` row misses its margin of zero by
about 2 mV at every corner. Section 1.8 shows the row out of reach.

**Residue amplifier swing.** At full-scale residue the outputs reach 0.876 V at
ss_cold and 0.340 V at ff_hot, outside the 0.35 to 0.85 V of the plan, because
the output common mode still moves by about 20 mV across corners. A0 is 75.7 dB
at ss_hot against the 75 dB budget, and 73.6 dB at ff_hot with a 1.08 V supply
(crossing run).

**Coupling across Cf.** On the extracted core XP couples 0.438 fF to FP and
0.039 fF to FN, 0.40 fF net or 0.52 % of Cf, against 0.14 % in "Kudova
architecture", Section 5. One unit's TopMetal1 island extracts 0.037 fF to its
own plate and its exit across the 0.6 um Metal5 rim 0.16 fF more, so two units
per side cannot reach 0.11 fF with the inputs off the output metal. The first
stage's DAC units are still schematics with no such wiring, so the coupling
shows as a gain error: the residue error on the extracted core is 3.55, 3.49,
4.17 and 4.55 mV at tt, ss_cold, ss_hot and ff_hot, within the 7 mV row
(``.ci/run`` of the landing that drew the core).

**Held nulling noise at ss_cold.** The noise held on the nulling gates reads
2.26 mV at ss_cold against 1.29 to 1.78 mV at the other corners (``model``
bench in the clean-clone ``.ci/run`` of 79ad3dd), 188 uV at the converter
input. Per-device
contributions of the same ``.noise`` deck at ss_cold (a scratch run with a
summary of every device) put 95 % of it in the hold switches MSH1 and MSH2,
which tie the OTA inputs to VCM through 17.8 kOhm at ss_cold, their PMOS
halves 82 %. Wider hold switches would lower it, at the cost of more charge
at the OTA inputs when they open at 8n, which the nulling cannot take out.
The model's SNDR is 58.6 dB at ss_cold, and the switches are left as they
are.

**Comparator coupling between the stage-2 plates.** Clocked decisions move the
lower top plate by 0.94 % of the other plate's step, 4.1 mV over a conversion
against 434 mV (``range2`` deck at tt). With the comparator parked this falls to
1.2 mV. The stage-2 steps are therefore about 0.9 % short, up to about 0.3 LSB
at the ends of the stage-2 range. The same charge reaches the 1.2 pF stage-1
plates and is not measured.

**Switch overlap in the DACs.** A VCM switch turns off about one gate delay
after a reference switch turns on, and the charge that this costs is not
measured.

4 Recorded runs
===============

The runs below are too long for CI and are make targets. Each result is given
with the command that made it, misses too.

4.1 Whole converter under mismatch
----------------------------------

``make mismatch`` runs the eight DC inputs of ``converter`` on fixed-seed
mismatch samples, four at tt and two at ss_cold, and the nominal corner beside
them. Its two commands were run side by side on commit 4edd79b, with the
drawn comparator, first-stage array and amplifier core extracted, so the
comparators' and the array's mismatch is drawn on their extracted devices.
The table gives each code error in LSB, from -0.45 V to +0.45 V, and the
model's gap, the largest distance between the model's code and the
transistors'.

.. list-table::
   :header-rows: 1

   * - Sample
     - Errors (LSB)
     - Largest
     - Model gap (LSB)
   * - tt, no mismatch
     - 0 0 0 0 0 0 0 0
     - 0
     - 0
   * - tt 1
     - 0 0 0 0 0 0 0 0
     - 0
     - 0
   * - tt 2
     - 0 0 0 0 0 0 0 0
     - 0
     - 1
   * - tt 3
     - -1 0 0 -1 0 0 -1 0
     - 1
     - 1
   * - tt 4
     - -1 0 0 -1 0 -1 -1 0
     - 1
     - 1
   * - ss_cold, no mismatch
     - 0 0 0 0 0 0 0 0
     - 0
     - 0
   * - ss_cold 1
     - 0 0 0 0 0 0 0 0
     - 0
     - 0
   * - ss_cold 2
     - 0 0 0 0 0 0 0 0
     - 0
     - 1

Every sample is within 1 LSB, as in the two runs before with the
schematic comparator and array. A seed no longer gives the same sample as in
those runs, because the extracted leaves list their devices in another order,
so a sample's codes are not compared with the old tables. Samples tt 3 and
tt 4 read one code low at three and four of the eight inputs, a shift common
to the transfer. The model's gap of 1 LSB in three samples comes from the
mismatch that the bench's model codes leave out, the comparators' offsets
and the units' mismatch, which the transistors carry; it is within the
``model_agreement`` row's 1 LSB. The run's ``dc_codes_mismatch`` row read
1 LSB at tt and 0 LSB at ss_cold, against its 3 LSB. The run took 28 minutes
of wall time and 220 CPU minutes.

4.2 Crossings of the corners
----------------------------

The block benches were run once at five crossings of the specification's
ranges, with the corners of ``signoff/recorded/crossings.toml``:

.. code-block:: text

   signoff sim signoff/recorded/crossings.toml loop offset offset2 range2 comparator_noise \
       --corner ss_cold_high,ff_hot_low,ff_cold_high,ss_hot_bcs,ff_hot_wcs --samples 0
   signoff sim signoff/recorded/crossings.toml residue amp_offset stress switches sleep \
       --corner ss_cold_high,ff_hot_low,ff_cold_high,ss_hot_bcs,ff_hot_wcs --samples 0

``make crossings`` runs the same benches in one command. The crossings are ss
at -40 C and 1.32 V, ff at 125 C and 1.08 V, ff at -40 C and 1.32 V, ss at
125 C and 1.08 V with bcs passives, and ff at 125 C and 1.32 V with wcs
passives. The table gives the figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_high
     - ff_hot_low
     - ff_cold_high
     - ss_hot_bcs
     - ff_hot_wcs
   * - Residue error (mV, 7 at most)
     - 2.94
     - 5.21
     - 3.51
     - 4.74
     - 3.98
   * - Loop margin (deg, 60 at least)
     - 91.1
     - 83.0
     - 85.0
     - 88.1
     - 83.6
   * - CMFB margin (deg, 45 at least)
     - 62.5
     - 51.8
     - 53.2
     - 53.2
     - 57.5
   * - Nulling margin (deg, 45 at least)
     - 74.3
     - 66.7
     - 72.1
     - 64.1
     - 71.9
   * - A0 (dB)
     - 86.6
     - 73.6
     - 86.9
     - 75.7
     - 76.1
   * - Stage-2 range margin (mV, 0 at least)
     - 230
     - 314
     - 324
     - 324
     - 345
   * - Comparator noise estimate (uV, 500 at most)
     - 143
     - 307
     - 157
     - 309
     - 232
   * - Bootstrap stress margin (mV, 0 at least)
     - -2.83
     - -2.57
     - -2.92
     - -2.79
     - -3.08
   * - Sampling path (kOhm, 5 at most)
     - 0.99
     - 1.35
     - 0.85
     - 1.92
     - 1.04
   * - VDDA in PD (uA)
     - 0.001
     - 0.63
     - 0.006
     - 0.045
     - 0.72

Every block works at every crossing. The stress margin misses by the same gate
overshoot as at the sign-off corners, and stands in the list of open items.
The first sleep run at ss_cold_high stopped at its operating point in the
isolation diodes, and the bench now starts those nodes at their sleep levels
(run of ``sleep`` at ss_cold_high and ff_hot into build/recorded/crossings_sleep,
which read 0.72 uA at ff_hot as before). The offsets of the nominal runs are
0.1 mV or less and are not listed.

4.3 PD falling at four clock phases
-----------------------------------

``make wake-phases`` runs ``wakeup`` at tt with PD falling at 200, 207.8, 215.6
and 223.4 ns, a quarter period apart. The wake times were 1.3103, 1.3025, 1.2947
and 1.2869 us, and every settled code was the ideal 962.

4.4 Switch resistance
---------------------

``make switches`` reads the on-resistance of every switch that passes VCM or a
reference at the four corners. At ss_cold the sampling path (source, input
switches and TOPS) is 2.62 kOhm at most, against 5 kOhm. The slowest first-stage
DAC switch is the VCM switch of the single unit, 26 kOhm, about 1.0 ns with its
unit. The slowest second-stage switch is the unit's sampling switch at a
0.6 V input, 77 kOhm, 0.8 ns with its unit. In the residue amplifier the
isolation switch is 3.8 kOhm, the Cf switches 1.2 kOhm, the hold and Cf reset
switches 17.8 kOhm, the nulling switch 4.5 kOhm and the refresh switches 14.5 to
36.6 kOhm (``amp_switches``). The full tables are in build/recorded/switches and
build/recorded/amp_switches.

4.5 Switch overlap
------------------

``make overlap`` runs the whole converter at ss_cold and ff_hot and reads, in
frame 2 (the first periodic one), the gap between the gates of the three
pairs of switches whose controls change on one clock edge. Every crossing is
taken at half the driver's supply, a PMOS gate counted as supply less its
voltage, and each drive is the strongest over both halves and, for the set
switches, over every group. A pair's gap runs from the last closing half to
the first opening half, and a negative gap means both switches conduct. The
run also reads how close the weaker of a group's VREFP and VREFN drives came to
half the supply between 0r and 7r. The table gives the gaps (ps) before and
after the drivers were given break-before-make gating.

.. list-table::
   :header-rows: 1

   * - Pair
     - ss_cold before
     - ss_cold after
     - ff_hot before
     - ff_hot after
   * - SET2 and PARK2 at 7r
     - -190.3
     - 158.9
     - -80.6
     - 70.5
   * - PARK2 and SAMPLE2 at 9r
     - -108.3
     - 210.6
     - -84.3
     - 93.4
   * - RST_A and AMP at 9r
     - 42.3
     - 374.7
     - 13.9
     - 163.4
   * - VREFP and VREFN of one group, margin (mV)
     - 212.1
     - 512.3
     - -77.3
     - 520.9

The "before" runs took the stage-2 DAC and the amplifier's switch leaf of the
landing before this one, and the "after" runs are ``signoff sim
signoff/kudova.toml overlap --corner ss_cold,ff_hot`` on the present cells.
The same command on commit 4edd79b, with the drawn comparator, first-stage
array and amplifier core extracted, read the same three gaps to 0.01 ps at
both corners, since the drivers and switches of those pairs lie in
schematic leaves outside the drawn cells, and a margin of 492.2 mV at
ss_cold and 503.6 mV at ff_hot for VREFP and VREFN of one group.
