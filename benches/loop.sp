* ==============================================================================
* loop.sp   Residue amplifier loop gain in amplify configuration
* ==============================================================================

.param vdd=1.2 vddd=1.2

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
XAMP vdda 0 inp inn outp outn vcm vbn vbp vbpc hold rst amp refresh pd residue_amp

* Stage 1 holds code 16 with its input switches open, stage 2 samples on its
* bottom plates, as during amplification.
XS1P   vddd 0 vinp vg inp vrefp1 vrefn1 vcm tops1 up dn dn dn dn dn up up up up hold1 s1_dac
XS1N   vddd 0 vinn vg inn vrefp1 vrefn1 vcm tops1 dn up up up up up dn dn dn dn hold1 s1_dac
XS2P   vddd 0 outp top2p vrefp vrefn vcm tops2 sample2 set2 park2 dn2 dn2 dn2 dn2 dn2 s2_dac
XS2N   vddd 0 outn top2n vrefp vrefn vcm tops2 sample2 set2 park2 dn2 dn2 dn2 dn2 dn2 s2_dac
* comparator input and top-plate wiring
XCTP   inp   0      cparasitic C=50f
XCTN   inn   0      cparasitic C=50f

* ------------------------------------------------------------------------------
* Injection sources, zero except in their own run
* ------------------------------------------------------------------------------
IOP    0        outp   dc 0 ac 0
ION    0        outn   dc 0 ac 0
ICT    0        xamp.ctrl dc 0 ac 0

* The OTA inputs and the CMFB control node hold only capacitor charge in this
* phase, so each gets a 10 Mohm path to the level that the switched circuit
* settles to. The corners sit below 0.3 MHz, far under the crossover, and a
* larger value lets junction leakage at 125 C move the inputs by 0.3 V. The
* input path closes the loop for the differential mode alone and pins the
* input common mode at VCM, because a plain resistor from the outputs also
* admits a solution with the input pair starved and both outputs at VSS.
EDCP   dcp      0      vol='v(vcm) + 0.5*(v(outp)-v(outn))'
EDCN   dcn      0      vol='v(vcm) - 0.5*(v(outp)-v(outn))'
RDCP   dcp      inp    10meg
RDCN   dcn      inn    10meg
ECTL   ctldc    0      vol='v(vbn) + 0.5*(v(outp)+v(outn)) - v(vcm)'
RDCC   ctldc    xamp.ctrl 10meg
.nodeset v(outp)=0.6 v(outn)=0.6 v(inp)=0.6 v(inn)=0.6 v(xamp.o1p)=0.6 v(xamp.o1n)=0.6
+ v(xamp.ctrl)=0.45 v(xamp.vbpl)=0.55 v(xamp.tail)=0.25

.control
set num_threads=1
set noaskquit

* ------------------------------------------------------------------------------
* Differential loop, return ratio at the OTA gates
* ------------------------------------------------------------------------------
* The cell holds the whole loop, so it is broken at the OTA gates by two
* injections: the gain from gate to output with the stage-1 references driven, then the
* feedback from output to gate with the output driven.
alter vrefp1 acmag = 0.5
alter vrefn1 acmag = 0.5
alter vrefn1 acphase = 180
ac dec 20 10 10g
let gain = (v(outp) - v(outn)) / (v(xamp.xp) - v(xamp.xn))
let gain_db = db(gain)
meas ac a0_db find gain_db at=100
echo "a0_db = $&a0_db"
alter vrefp1 acmag = 0
alter vrefn1 acmag = 0
alter iop acmag = 1u
alter ion acmag = 1u
alter ion acphase = 180
ac dec 20 10 10g
let loopd = -ac1.gain * (v(xamp.xp) - v(xamp.xn)) / (v(outp) - v(outn))
let loopd_re = real(loopd)
let loopd_im = imag(loopd)
wrdata loop_differential.txt loopd_re loopd_im

* ------------------------------------------------------------------------------
* Common-mode loop, return ratio at the CMFB control node
* ------------------------------------------------------------------------------
alter ion acphase = 0
ac dec 20 10 10g
let sense = v(xamp.ctrl) / (0.5 * (v(outp) + v(outn)))
alter iop acmag = 0
alter ion acmag = 0
alter ict acmag = 1u
ac dec 20 10 10g
let loopc = -ac3.sense * 0.5 * (v(outp) + v(outn)) / v(xamp.ctrl)
let loopc_re = real(loopc)
let loopc_im = imag(loopc)
wrdata loop_common.txt loopc_re loopc_im

.endc

.end
