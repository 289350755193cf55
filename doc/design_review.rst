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
     - ``residue`` bench, every corner, on the extracted core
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
     - ``offset`` row with 30 samples; ``amp_offset`` row with 30 samples;
       whole-converter mismatch run (``make mismatch``)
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
       bench holds the settled code to the ideal one within 3 LSB.
     - ``wakeup`` bench, rows ``wake_up`` and ``wake_settled``
   * - R11
     - Switches passing VCM have 0.48 V of gate drive at ss_cold, and TOPS was
       left out of the tracking budget.
     - moderate
     - Transmission gates at a longer length with a lower threshold, sized at
       ss_cold. Source, input switch and TOPS within 5 kOhm.
     - ``converter`` at ss_cold; switch resistance run at the four corners
       (``make switches``), sampling path at most 2.62 kOhm at ss_cold
   * - R12
     - The bootstrapped gate reaches 2.17 V at ff_hot, so a plain pull-down to
       VSS sees more than the model's 1.6 V.
     - moderate
     - Bootstrap arranged so that no device sees more than VDDA across two
       terminals. Every NMOS on VG sits in an isolated well tied to the boost
       capacitor's plate, and one gate switch replaces the series pair.
     - ``stress`` row ``bootstrap_stress`` at every corner. Every boosted pair
       stays 77 mV or more inside VDDA, but plain gates in the cell overshoot
       their rails by up to 3.7 mV at their edges, so the row is unmet by 2.2 to
       3.7 mV and stands in the list of open items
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
     - ``model`` bench at every corner, with kT/C from that corner's
       capacitors and temperature (bcs and 125 C at ff_hot)

2 Review of the first build
===========================

The first build was reviewed by reading every flattened netlist, the logic, the
benches and the measurement code, with four short block runs and no
whole-converter run. No serious fault was found. The table gives each minor
finding with its repair and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - ``wakeup`` compared each code with the ideal code, so a corner that
       settles at 965 passes with a first code of 959, 6 LSB from its own
       settled code. The start from the rails landed on nodes that PD drives.
     - minor
     - The run is one frame longer and takes its last code as the settled
       one, which is held to the ideal code apart. The run starts from the
       PD state, in which every switched node is parked (C3).
     - ``wakeup`` rows ``wake_up`` and ``wake_settled``; PD falling at four
       clock phases (``make wake-phases``)
   * - B2
     - ``residue`` had no first comparator and no top-plate wiring, and
       ``loop`` had 50 fF where the converter has 25 fF of wiring and the
       comparator's gate.
     - minor
     - Both benches carry both comparators with their clocks parked and the
       top level's wire loads on the top plates, outputs and VG.
     - ``residue`` and ``loop``, every corner
   * - B3
     - "isolation, 1 kohm at ss_cold" on the amplifier's input switches reads
       3.83 kOhm at 0.6 V at ss_cold.
     - minor
     - Every size reason of the leaf cells was checked against an operating
       point and the untrue ones rewritten (this one now reads 3.8 kOhm).
     - operating points of each leaf, listed in the design notes
   * - B4
     - ``sine.power_mw`` leaves out the logic, which runs as RTL.
     - minor
     - The routed logic's power from the OpenROAD flow, added and labelled.
     - ``flow`` bench (0.239 mW beside the 0.290 mW of ``sine``), README
       section 2 and datasheet section 5
   * - B5
     - ``sndr_db`` counted the Nyquist bin of the one-sided spectrum twice.
     - minor
     - The Nyquist bin is halved.
     - ``test_sndr_weighs_nyquist_bin_once``

3 Second review of the plan
===========================

A second review of the plan raised one case, worked below against the built
amplifier.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A switched-capacitor sense network that passes an output common-mode
       rise straight to the PMOS load gates gives positive feedback through
       two inverting stages, and the common mode latches at a rail.
     - serious
     - Already in the first build. The CMFB control node drives an NMOS into
       a PMOS diode, whose gate sets the steered loads, so the loop has three
       inversions. The ``loop`` bench at tt reads a common-mode return ratio
       of +3.1e4 at 10 Hz (6.5 deg, negative feedback) and a margin of
       55.6 deg, and 51.2 to 58.6 deg at the other corners. The extra stage's
       current (one bias unit), headroom and sleep cut are in the amplifier's
       schematic and in the ``sleep`` bench.
     - ``loop`` row ``residue_cm_margin``, every corner; its post script
       refuses a loop gain that does not start near 0 deg

4 Offset nulling of the residue amplifier
=========================================

A spot check of four mismatch samples of the whole converter moved all eight
codes of a sample together, by up to 3.5 LSB. The residue amplifier's input
pair (W L of 14.4 um2, 1.03 mV of threshold spread each by the kit's matching
figure) gives an offset of 1.35 mV sigma at DC, which reaches the converter
input as 1.25 times that, 1.7 LSB sigma. A pair four times larger loads the
virtual ground with about 0.4 pF more and cuts the feedback factor from 1/20 to
about 1/27. The amplifier was therefore given an offset nulling loop: a small
auxiliary pair beside the input pair, whose gates follow the outputs during
the reset phase and hold the nulling voltage on two capacitors through
amplification. This changes the amplifier's phases, so it was reviewed against
the specification and the plan before it was kept, with the cases below.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - Storing the offset on the OTA inputs and Cf alone fails. The top plates
       are sampled against VCM, not against the stored offset, so a share
       Ct/(Ct + Cx + Cf) of about 0.84 of the offset remains at the output.
     - serious
     - The offset is nulled on a separate auxiliary pair, whose correction
       holds whatever the top plates carry.
     - ``amp_offset`` row, 30 samples at tt
   * - N2
     - With the outputs shorted during reset, the nulling loop has no error
       to act on.
     - serious
     - The output short is removed. The nulling loop itself holds the
       differential output near zero during reset, and Cf is still reset to
       VCM.
     - ``residue`` and ``amp_offset``
   * - N3
     - The nulling loop is a unity connection from the outputs to a pair with
       a gm ratio k of 0.07, so it crosses higher than the amplifying loop
       and could ring.
     - moderate
     - k kept at 0.07 and the loop measured with a series break at the
       nulling gates: 55 to 69 deg of margin, crossing 12 to 18 MHz, settled
       many times over in the 234 ns of reset.
     - ``loop`` row ``nulling_margin``, every corner
   * - N4
     - The nulling tail adds 6 uA to the first stage, which the CMFB must
       steer from the loads, and the output common mode rose by 20 mV.
     - moderate
     - The fixed PMOS loads were widened from 16 to 20 um to carry it, which
       brings the output common mode back to 0.60 V at tt.
     - output levels printed by ``residue``
   * - N5
     - Charge from the nulling switches at 8n differs between the two sides
       and is held as an offset.
     - moderate
     - 150 fF hold capacitors and small switches. The residual reaches the
       OTA input multiplied by the gm ratio k of 0.07.
     - ``amp_offset`` row, 30 samples at tt
   * - N6
     - The nulling capacitors hold state across PD, and their switches add
       leakage paths in sleep.
     - minor
     - They are parked at VCM in PD through transmission gates, like the
       outputs, and VCM is no supply.
     - ``sleep`` and ``wakeup`` benches
   * - N7
     - The hold voltage could drift during amplification.
     - minor
     - Junction leakage of about 1 pA on 150 fF moves it by about 1.5 uV in
       220 ns, which reaches the OTA input multiplied by k, about 0.1 uV.
     - ``residue`` at ss_hot and ff_hot

5 Review of the complete build
==============================

The build that completed the specification was reviewed by reading the
netlists of every leaf but ``s2_dac``, the layout script of ``ra_core``, most
benches, the model and its block runs, the logic and the documents, with two
single-thread ``.noise`` runs of the amplifier. The table gives each finding
with its repair and the run or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The nulling loop stays closed through reset, so at 8n its hold
       capacitors freeze the amplifier's noise over the nulling loop's
       bandwidth, about 1.3 mV rms differential, which reaches the converter
       input as 100 to 130 uV. The model carried only the amplifier's noise
       in amplification, 65 to 78 uV.
     - serious
     - A ``.noise`` block run of the reset phase reads the held noise on the
       nulling gates, and the amplify-phase run reads the gm ratio k and the
       feedback factor. The held noise times k and Ctotal/(16 Cf) is added to
       the amplifier's noise in quadrature and labelled an estimate. It
       reads 116, 183, 154 and 124 uV at tt, ss_cold, ss_hot and ff_hot. A
       narrower nulling loop was tried and not taken (design notes, section
       1.14).
     - ``model`` bench at every corner, figures ``nulling_noise_estimate_uv``
       and ``amplifier_noise_estimate_uv``; ``test_held_noise_*``
   * - C2
     - XN's Metal3 run lay 0.6 um from the VBN bus for 33 um while XP's was
       shielded by it, so XN coupled 2.17 fF to VBN against 0.41 fF for XP.
     - minor
     - XP and XN each take the track beside VBN for half the run and cross
       in the middle. Both couple 1.56 fF to VBN, and every other shared net
       differs by 0.06 fF or less between them.
     - extraction of ``ra_core`` (``signoff extract signoff/kudova_ra.toml
       ra_core``), DRC and LVS of ``kudova_ra``
   * - C3
     - The ``wakeup`` deck set the top plates, OTA inputs and Cf's output
       plates to the rails by ``.ic``, saying that PD leaves them floating.
       PD parks all of them at VCM, so the ``.ic`` tested nothing.
     - minor
     - The ``.ic`` is removed, and the deck says that the run starts from
       the PD state. Review item B1 and design note 1.7 are corrected.
     - ``wakeup`` rows ``wake_up`` and ``wake_settled``
   * - C4
     - Items N5 and N7 said that a residual on the nulling capacitors is
       divided by the gm ratio. It is multiplied by k.
     - minor
     - Wording of N5 and N7.
     - this table
   * - C5
     - The residue-error arithmetic of ``residue`` and ``amp_offset`` had no
       known-answer test.
     - minor
     - The arithmetic is one subcircuit, ``benches/residue_error.sp``, which
       both decks and a test deck of known DC levels use.
     - ``tests/test_residue_error.py``
