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

**The comparator seemed to flip at -4.3 mV with no mismatch.** Early in a slow
decision both StrongARM outputs dip together through the buffer threshold, and
OUTP pulses high. The offset bench reads OUTP at the falling CLK edge, as the
logic does.

**The bootstrap's bottom plate went 0.3 V below ground when sampling
started**, forward-biasing junctions and putting 1.56 V across the stacked
NMOS. A delayed-fall signal now holds the plate grounded until VG is up.

**A ramp offset bench took 70 s of CPU a sample.** The offset is found by a
binary search of 14 clock periods behind the same source impedance, 4 s a
sample.

1.5 DACs
--------

**DAC steps looked 3 % too large** against a hand estimate that counted 33
units. With 32 units every step agrees with charge conservation.

**Charge from the input switches moves the first-stage array's common mode by
about 80 mV between 3r and 3n**, while the bottom plates float. The top-plate
charge is kept, so the residue is unaffected, and HOLD at 3n restores the
common mode.
