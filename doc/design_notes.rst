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
series loop-break probe. The whole differential loop (OTA, Cf and its switch)
lies inside residue_amp, with no port at which a probe could be inserted. The
bench measures the gain from the OTA gates to the outputs with the first-stage
references driven, then the feedback from the outputs to the gates with the
outputs driven by a current, and multiplies them. The common-mode loop is taken
the same way at the CMFB control node. The DC paths of the floating nodes are
10 MOhm resistors fed by behavioural sources in the bench.

**The comparator is a dynamic preamplifier in front of a StrongARM latch**,
not a bare StrongARM, for the kickback failure of Section 1.4.

**The logic runs as two co-simulated copies**, each driving half of the
controls, for the output-width limit of Section 1.1.

3 Open problems
===============

The first cut leaves the problems below open. None of them moves a row of the
specification in the last sign-off run.

**Bootstrap overstress at turn-off.** At ff_hot the bootstrap puts up to 1.57 V
between the gate and drain of its input-to-plate switch for under 1 ns, and the
node between its series PMOS is left about one threshold above VDDA.

**Residue amplifier swing.** At full-scale residue the outputs reach 0.867 V at
ss_cold and 0.334 V at ff_hot, outside the 0.35 to 0.85 V of the plan, because
the output common mode still moves by about 20 mV across corners. At ff_hot the
PMOS cascode of the first stage has only 0.09 V across it, and A0 at ss_hot is
1.4 dB above the 75 dB budget.

**Second-stage comparator input range.** The second-stage top plates reach
1.08 V at full-scale residue, above the 0.85 V of the plan. The comparator works
there, with its preamplifier gain falling from about 38 at 0.55 V to 11 at
1.08 V, and its offset at that common mode is not measured.

**Switch overlap in the DACs.** A VCM switch turns off about one gate delay
after a reference switch turns on, and the charge that this costs is not
measured.
