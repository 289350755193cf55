==============================================================================
Kudova design review
==============================================================================

1 Findings
==========

The plan in "Kudova architecture" was reviewed once before any design work,
against the specification and the plan alone. Each finding below was worked as a
concrete failing case and checked against the plan's arithmetic and the kit's
model files. The plan was then fixed, and no requirement was eased. The table
gives each finding with its severity, the fix taken into the design and the
bench or run that exercises it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - First-stage groups 8, 4, 2, 1, 1 give steps of 250 down to 31.25 mV,
       only 17 levels, so comparison 5 has no error tolerance and every code is
       off by 16 LSB.
     - serious
     - 32 units per side in groups 16, 8, 4, 2, 1 and a dummy at VCM. The last
       step is 15.6 mV and the ideal residue is within 15.6 mV.
     - ``converter`` bench at the eight DC inputs, every corner
   * - R2
     - Cf drawn as half units has more perimeter than a DAC unit, so the gain is
       15.86 at tt and the error of 3.6 to 4.8 mV does not track the cap corner.
     - serious
     - Cf is two whole DAC unit cells per side, so the gain is 32/2 at every
       corner.
     - ``residue`` bench, every corner (schematic until the core is drawn)
   * - R3
     - A first stage with a fixed tail and fixed cascoded loads has no common
       mode control and runs to a rail with 1 % current mismatch.
     - serious
     - The SC-CMFB drives the first-stage loads, so one loop sets both stages.
     - ``loop`` bench common-mode margin, every corner; first-stage output
       printed by the ``residue`` bench
   * - R4
     - The wake relied on CMFB charge held through PD, which leaks away at
       ff_hot and leaves 37 to 154 mV of error after 1.8 us.
     - serious
     - In PD every CMFB capacitor is discharged to VCM, the CMFB is refreshed
       every period during reset, and the first code after a wake is dropped.
     - ``wakeup`` bench from the rails, every corner
   * - R5
     - OTA inputs that follow the top plates during conversion run the first
       stage open loop, and Cgd puts 26 to 314 mV of residue-signed error on the
       output.
     - serious
     - OTA inputs isolated from the top plates and held at VCM until 8n, NMOS
       cascodes on the input pair.
     - ``residue`` bench at +31.25 and -31.25 mV after a frame of opposite
       sign
   * - R6
     - With a real input pair the feedback factor is about 1/22, and the
       planned gain and bandwidth give 2.8 mV and 4.4 to 5.8 mV of error.
     - serious
     - Feedback factor budgeted at 1/22. A0 of at least 75 dB at ss_hot, GBW
       of at least 150 MHz and 25 ns kept for recovery.
     - ``loop`` and ``residue`` benches, every corner
   * - R7
     - At 3 CPU minutes a simulated microsecond the benches need 212 to 250
       core-minutes, 43 minutes of wall time at tt alone.
     - serious
     - Runs pooled over 8 cores, whole-converter benches split into segments
       run side by side, TMAX set, the rate measured at tt first.
     - CPU rate and CI wall time recorded in the README at every landing
   * - R8
     - The redundancy budget left out the top-plate attenuation and the OTA
       offset's weight, so the linear sum was 16.4 to 20 mV against 15.6 mV.
     - moderate
     - Random terms in quadrature and referred to the input, 10.2 mV at the
       2.0 mV comparator target. OTA input devices of at least 14 um2.
     - ``offset`` row with 30 samples; whole-converter mismatch run, not built
       yet
   * - R9
     - The last stage-2 pattern was dumped onto the amplifier outputs at 9r, a
       kick of 0.21 V that cost 2.6 mV and tied each residue to the previous
       one.
     - moderate
     - Stage-2 bottom plates parked at VCM from 7r until sampling at 9r.
     - ``residue`` bench with the opposite pattern held before
   * - R10
     - At +0.45 V the residue is -3.1 mV, so a dead amplifier still gives a code
       within 3 LSB and the wake row could pass asleep.
     - moderate
     - Wake input +0.44 V (residue -13 mV), so half gain misses by 7 LSB. The
       bench compares each code with the ideal code.
     - ``wakeup`` bench
   * - R11
     - Switches passing VCM have 0.48 V of gate drive at ss_cold, and TOPS was
       left out of the tracking budget.
     - moderate
     - Transmission gates at a longer length with a lower threshold, sized at
       ss_cold. Source, input switch and TOPS within 5 kOhm.
     - ``converter`` at ss_cold; switch resistance run at the corners, not
       built yet
   * - R12
     - The bootstrapped gate reaches 2.17 V at ff_hot, so a plain pull-down to
       VSS sees more than the model's 1.6 V.
     - moderate
     - Bootstrap arranged so that no device sees more than VDDA across two
       terminals.
     - Not covered yet. A development run of the cell at ff_hot, not kept in
       the project, showed up to 1.57 V from gate to drain of the input-to-plate
       switch for under 1 ns at turn-off. The recorded make target is not built
       yet, and the item stands in the list of open items
   * - R13
     - At ff_hot a minimum-length NMOS leaks 50 to 100 nA/um, so the 2.5 uA aim
       allows only 25 to 50 um of unstacked off width.
     - moderate
     - At most 25 um of unstacked off width on VDDA, PD footers in series in
       the comparators and bootstraps, gate current and GIDL left on.
     - ``sleep`` bench at ff_hot
   * - R14
     - The ideal SNDR was quoted at 0 dBFS and kT/C at typical capacitance.
     - minor
     - 60.97 dB at -1 dBFS, kT/C at bcs and 125 C.
     - ``model`` bench, not built yet
