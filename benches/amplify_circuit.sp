* ==============================================================================
* amplify_circuit.sp   Residue amplifier held in amplification, with loads
* ==============================================================================
* Included by a deck that sets vdd and vddd. The DC helpers below make no
* noise, so that a noise run sees the amplifier and its switches alone.

.include ../build/s1_dac.spice

* ------------------------------------------------------------------------------
* Supplies, references and bias
* ------------------------------------------------------------------------------
VDDA   vdda     0      {vdd}
VDDD   vddd     0      {vddd}
VREFPS vrefps   0      0.85
VREFNS vrefns   0      0.35
VCMS   vcms     0      0.6
RREFP  vrefps   vrefp  50
RREFN  vrefns   vrefn  50
RCM    vcms     vcm    50
XDECAP vrefp vrefn vcm 0 ref_decap
* stage 1 has references of its own, which carry the drive of the gain run
VREFP1 vrefp1s  0      dc 0.85 ac 0
VREFN1 vrefn1s  0      dc 0.35 ac 0
RREFP1 vrefp1s  vrefp1 50
RREFN1 vrefn1s  vrefn1 50
VINP   vinp     0      0.6
VINN   vinn     0      0.6
VIBS   ibsup    0      1.5
IBIAS  ibsup    ibias  10u
XBIAS  vdda 0 ibias pd vbn vbp vbpc bias

* amplify phase, held static
VAMP   amp      0      {vddd}
VHOLD  hold     0      0
VRST   rst      0      0
VREF   refresh  0      0
VPD    pd       0      0
VUP    up       0      {vddd}
VDN    dn       0      0
VHOLD1 hold1    0      {vddd}
VTOPS1 tops1    0      0
VG     vg       0      0
VSAM2  sample2  0      {vddd}
VTOPS2 tops2    0      {vddd}
VSET2  set2     0      0
VPARK2 park2    0      0
VDN2   dn2      0      0

* ------------------------------------------------------------------------------
* Amplifier and its loads
* ------------------------------------------------------------------------------
* The two leaves are wired here as in residue_amp, except that the nulling
* switches (azsp, azsn) and the nulling gates (azp, azn) are left apart, to
* be joined or broken by the deck.
XCORE   vdda 0 xp xn outp outn fp fn azp azn ctrl rap ran rbp rbn vbn vbp vbpc pdn pdp ra_core
XSWITCH vdda 0 inp inn xp xn outp outn fp fn azsp azsn ctrl rap ran rbp rbn vcm pdn pdp vbn hold rst amp
+ refresh pd ra_switch

* Stage 1 holds code 16 with its input switches open, stage 2 samples on its
* bottom plates, as during amplification.
XS1P   vddd 0 vinp vg inp vrefp1 vrefn1 vcm tops1 up dn dn dn dn dn up up up up hold1 s1_dac
XS1N   vddd 0 vinn vg inn vrefp1 vrefn1 vcm tops1 dn up up up up up dn dn dn dn hold1 s1_dac
XS2P   vddd 0 outp top2p vrefp vrefn vcm tops2 sample2 set2 park2 dn2 dn2 dn2 dn2 dn2 s2_dac
XS2N   vddd 0 outn top2n vrefp vrefn vcm tops2 sample2 set2 park2 dn2 dn2 dn2 dn2 dn2 s2_dac
* comparators with their clocks parked, and the top level's wire loads
VCKPARK ckpark 0    0
XCMP1  vdda 0 inn inp ckpark pd cmp1p cmp1n comparator
XCMP2  vdda 0 top2n top2p ckpark pd cmp2p cmp2n comparator
XCW1   inp   0      cparasitic C=25f
XCW2   inn   0      cparasitic C=25f
XCW3   outp  0      cparasitic C=20f
XCW4   outn  0      cparasitic C=20f
XCW5   top2p 0      cparasitic C=10f
XCW6   top2n 0      cparasitic C=10f

* ------------------------------------------------------------------------------
* Injection sources, zero except in their own run
* ------------------------------------------------------------------------------
IOP    0        outp   dc 0 ac 0
ION    0        outn   dc 0 ac 0
ICT    0        ctrl   dc 0 ac 0

* The OTA inputs and the CMFB control node hold only capacitor charge in this
* phase, so each gets a 10 Mohm path to the level that the switched circuit
* settles to. The corners sit below 0.3 MHz, far under the crossover, and a
* larger value lets junction leakage at 125 C move the inputs by 0.3 V. The
* input path closes the loop for the differential mode alone and pins the
* input common mode at VCM, because a plain resistor from the outputs also
* admits a solution with the input pair starved and both outputs at VSS.
EDCP   dcp      0      vol='v(vcm) + 0.5*(v(outp)-v(outn))'
EDCN   dcn      0      vol='v(vcm) - 0.5*(v(outp)-v(outn))'
RDCP   dcp      inp    10meg noisy=0
RDCN   dcn      inn    10meg noisy=0
ECTL   ctldc    0      vol='v(vbn) + 0.5*(v(outp)+v(outn)) - v(vcm)'
RDCC   ctldc    ctrl   10meg noisy=0
* The stage-1 input-switch wells start at VCM, where the hold parks them,
* because the operating point at ss_cold can stall in their isolation diodes.
.nodeset v(outp)=0.6 v(outn)=0.6 v(inp)=0.6 v(inn)=0.6 v(xcore.o1p)=0.75 v(xcore.o1n)=0.75
+ v(ctrl)=0.45 v(xcore.vbpl)=0.55 v(xcore.tail)=0.25 v(azp)=0.6 v(azn)=0.6 v(azsp)=0.6 v(azsn)=0.6
+ v(xs1p.xswitch.wi)=0.6 v(xs1n.xswitch.wi)=0.6
* The parked comparators' output latches are bistable, and at ss_cold the
* operating point stalls between their two states unless each is given one.
.nodeset v(cmp1p)=0 v(cmp1n)={vdd} v(cmp2p)=0 v(cmp2n)={vdd}
