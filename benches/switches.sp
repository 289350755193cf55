* ==============================================================================
* switches.sp   On-resistance of the DAC switches
* ==============================================================================

.param vdd=1.2 vddd=1.2 vcm=0.6
.include ../build/s1_dac.spice

* ------------------------------------------------------------------------------
* Supplies, references and inputs
* ------------------------------------------------------------------------------
VDDA      vdda     0      {vdd}
VDDD      vddd     0      {vddd}
VREFPS    vrefps   0      0.85
VREFNS    vrefns   0      0.35
VCMS      vcms     0      {vcm}
RREFP     vrefps   vrefp  50
RREFN     vrefns   vrefn  50
RCM       vcms     vcm    50
XDECAP    vrefp vrefn vcm 0 ref_decap
VINLOW    vins_low  0          0.35
RINLOW    vins_low  vin_low    500
VINMID    vins_mid  0          0.6
RINMID    vins_mid  vin_mid    500
VINHIGH   vins_high 0          0.85
RINHIGH   vins_high vin_high   500
VOUTLOW   vout_low  0          0.35
VOUTMID   vout_mid  0          0.6
VOUTHIGH  vout_high 0          0.85

* ------------------------------------------------------------------------------
* Controls, 200 ps edges at VDDD level
* ------------------------------------------------------------------------------
* HOLD starts high so that the input-switch wells have a DC path, and SAMPLE
* rises at 5 ns. The bootstrapped gates have settled long before 40 ns.
VSAMPLE   sample   0      pwl(0 0 5n 0 5.2n {vddd})
VHOLDS    holds    0      pwl(0 {vddd} 4n {vddd} 4.2n 0)

* ------------------------------------------------------------------------------
* Stage 1: sampling at three inputs, then VCM, VREFP and VREFN
* ------------------------------------------------------------------------------
XBSLOW    vdda 0 vin_low sample vg_low bootstrap
XS1LOW    vddd 0 vin_low vg_low top_low vrefp vrefn vcm vddd 0 0 0 0 0 0 0 0 0 0 holds s1_dac
XBSMID    vdda 0 vin_mid sample vg_mid bootstrap
XS1MID    vddd 0 vin_mid vg_mid top_mid vrefp vrefn vcm vddd 0 0 0 0 0 0 0 0 0 0 holds s1_dac
XBSHIGH   vdda 0 vin_high sample vg_high bootstrap
XS1HIGH   vddd 0 vin_high vg_high top_high vrefp vrefn vcm vddd 0 0 0 0 0 0 0 0 0 0 holds s1_dac
XS1VCM    vddd 0 vin_mid 0 top_vcm vrefp vrefn vcm vddd 0 0 0 0 0 0 0 0 0 0 vddd s1_dac
XS1REFP   vddd 0 vin_mid 0 top_refp vrefp vrefn vcm vddd vddd vddd vddd vddd vddd 0 0 0 0 0 vddd s1_dac
XS1REFN   vddd 0 vin_mid 0 top_refn vrefp vrefn vcm vddd 0 0 0 0 0 vddd vddd vddd vddd vddd vddd s1_dac

* ------------------------------------------------------------------------------
* Stage 2: sampling at three levels, then park, set and set with DN
* ------------------------------------------------------------------------------
* The stage-2 inputs stand for the residue amplifier outputs, which are driven
* directly.
XS2LOW    vddd 0 vout_low top2_low vrefp vrefn vcm vddd vddd 0 0 0 0 0 0 0 s2_dac
XS2MID    vddd 0 vout_mid top2_mid vrefp vrefn vcm vddd vddd 0 0 0 0 0 0 0 s2_dac
XS2HIGH   vddd 0 vout_high top2_high vrefp vrefn vcm vddd vddd 0 0 0 0 0 0 0 s2_dac
XS2PARK   vddd 0 vout_mid top2_park vrefp vrefn vcm vddd 0 0 vddd 0 0 0 0 0 s2_dac
XS2REFP   vddd 0 vout_mid top2_refp vrefp vrefn vcm vddd 0 vddd 0 0 0 0 0 0 s2_dac
XS2REFN   vddd 0 vout_mid top2_refn vrefp vrefn vcm vddd 0 vddd 0 vddd vddd vddd vddd vddd s2_dac

* ------------------------------------------------------------------------------
* Test currents, +I from 40 ns and -I from 60 ns
* ------------------------------------------------------------------------------
* Each current is scaled to its group, so that it moves its node by a few mV.
* A resistance is the change of the voltage across the switch between the two
* plateaus over 2I, which leaves out the source and reference resistances.
IS1_IN4_LOW        0 xs1low.bot4      pwl(0 0 40n 0 40.2n 8.0u 60n 8.0u 60.2n -8.0u)
IS1_IN3_LOW        0 xs1low.bot3      pwl(0 0 40n 0 40.2n 4.0u 60n 4.0u 60.2n -4.0u)
IS1_IN2_LOW        0 xs1low.bot2      pwl(0 0 40n 0 40.2n 2.0u 60n 2.0u 60.2n -2.0u)
IS1_IN1_LOW        0 xs1low.bot1      pwl(0 0 40n 0 40.2n 1.0u 60n 1.0u 60.2n -1.0u)
IS1_IN0_LOW        0 xs1low.bot0      pwl(0 0 40n 0 40.2n 0.5u 60n 0.5u 60.2n -0.5u)
IS1_IND_LOW        0 xs1low.botd      pwl(0 0 40n 0 40.2n 0.5u 60n 0.5u 60.2n -0.5u)
IS1_IN4_MID        0 xs1mid.bot4      pwl(0 0 40n 0 40.2n 8.0u 60n 8.0u 60.2n -8.0u)
IS1_IN3_MID        0 xs1mid.bot3      pwl(0 0 40n 0 40.2n 4.0u 60n 4.0u 60.2n -4.0u)
IS1_IN2_MID        0 xs1mid.bot2      pwl(0 0 40n 0 40.2n 2.0u 60n 2.0u 60.2n -2.0u)
IS1_IN1_MID        0 xs1mid.bot1      pwl(0 0 40n 0 40.2n 1.0u 60n 1.0u 60.2n -1.0u)
IS1_IN0_MID        0 xs1mid.bot0      pwl(0 0 40n 0 40.2n 0.5u 60n 0.5u 60.2n -0.5u)
IS1_IND_MID        0 xs1mid.botd      pwl(0 0 40n 0 40.2n 0.5u 60n 0.5u 60.2n -0.5u)
IS1_IN4_HIGH       0 xs1high.bot4     pwl(0 0 40n 0 40.2n 8.0u 60n 8.0u 60.2n -8.0u)
IS1_IN3_HIGH       0 xs1high.bot3     pwl(0 0 40n 0 40.2n 4.0u 60n 4.0u 60.2n -4.0u)
IS1_IN2_HIGH       0 xs1high.bot2     pwl(0 0 40n 0 40.2n 2.0u 60n 2.0u 60.2n -2.0u)
IS1_IN1_HIGH       0 xs1high.bot1     pwl(0 0 40n 0 40.2n 1.0u 60n 1.0u 60.2n -1.0u)
IS1_IN0_HIGH       0 xs1high.bot0     pwl(0 0 40n 0 40.2n 0.5u 60n 0.5u 60.2n -0.5u)
IS1_IND_HIGH       0 xs1high.botd     pwl(0 0 40n 0 40.2n 0.5u 60n 0.5u 60.2n -0.5u)
IS1_TOPS           0 top_mid          pwl(0 0 40n 0 40.2n 4u 60n 4u 60.2n -4u)
IS1_VCM4           0 xs1vcm.bot4      pwl(0 0 40n 0 40.2n 24.0u 60n 24.0u 60.2n -24.0u)
IS1_VCM3           0 xs1vcm.bot3      pwl(0 0 40n 0 40.2n 12.0u 60n 12.0u 60.2n -12.0u)
IS1_VCM2           0 xs1vcm.bot2      pwl(0 0 40n 0 40.2n 6.0u 60n 6.0u 60.2n -6.0u)
IS1_VCM1           0 xs1vcm.bot1      pwl(0 0 40n 0 40.2n 3.0u 60n 3.0u 60.2n -3.0u)
IS1_VCM0           0 xs1vcm.bot0      pwl(0 0 40n 0 40.2n 1.5u 60n 1.5u 60.2n -1.5u)
IS1_VCMD           0 xs1vcm.botd      pwl(0 0 40n 0 40.2n 1.5u 60n 1.5u 60.2n -1.5u)
IS1_REFP4          0 xs1refp.bot4     pwl(0 0 40n 0 40.2n 24.0u 60n 24.0u 60.2n -24.0u)
IS1_REFP3          0 xs1refp.bot3     pwl(0 0 40n 0 40.2n 12.0u 60n 12.0u 60.2n -12.0u)
IS1_REFP2          0 xs1refp.bot2     pwl(0 0 40n 0 40.2n 6.0u 60n 6.0u 60.2n -6.0u)
IS1_REFP1          0 xs1refp.bot1     pwl(0 0 40n 0 40.2n 3.0u 60n 3.0u 60.2n -3.0u)
IS1_REFP0          0 xs1refp.bot0     pwl(0 0 40n 0 40.2n 1.5u 60n 1.5u 60.2n -1.5u)
IS1_REFN4          0 xs1refn.bot4     pwl(0 0 40n 0 40.2n 24.0u 60n 24.0u 60.2n -24.0u)
IS1_REFN3          0 xs1refn.bot3     pwl(0 0 40n 0 40.2n 12.0u 60n 12.0u 60.2n -12.0u)
IS1_REFN2          0 xs1refn.bot2     pwl(0 0 40n 0 40.2n 6.0u 60n 6.0u 60.2n -6.0u)
IS1_REFN1          0 xs1refn.bot1     pwl(0 0 40n 0 40.2n 3.0u 60n 3.0u 60.2n -3.0u)
IS1_REFN0          0 xs1refn.bot0     pwl(0 0 40n 0 40.2n 1.5u 60n 1.5u 60.2n -1.5u)
IS2_IN4_LOW        0 xs2low.bot4      pwl(0 0 40n 0 40.2n 8.0u 60n 8.0u 60.2n -8.0u)
IS2_IN3_LOW        0 xs2low.bot3      pwl(0 0 40n 0 40.2n 4.0u 60n 4.0u 60.2n -4.0u)
IS2_IN2_LOW        0 xs2low.bot2      pwl(0 0 40n 0 40.2n 2.0u 60n 2.0u 60.2n -2.0u)
IS2_IN1_LOW        0 xs2low.bot1      pwl(0 0 40n 0 40.2n 1.0u 60n 1.0u 60.2n -1.0u)
IS2_IN0_LOW        0 xs2low.bot0      pwl(0 0 40n 0 40.2n 0.5u 60n 0.5u 60.2n -0.5u)
IS2_IND_LOW        0 xs2low.botd      pwl(0 0 40n 0 40.2n 0.5u 60n 0.5u 60.2n -0.5u)
IS2_IN4_MID        0 xs2mid.bot4      pwl(0 0 40n 0 40.2n 8.0u 60n 8.0u 60.2n -8.0u)
IS2_IN3_MID        0 xs2mid.bot3      pwl(0 0 40n 0 40.2n 4.0u 60n 4.0u 60.2n -4.0u)
IS2_IN2_MID        0 xs2mid.bot2      pwl(0 0 40n 0 40.2n 2.0u 60n 2.0u 60.2n -2.0u)
IS2_IN1_MID        0 xs2mid.bot1      pwl(0 0 40n 0 40.2n 1.0u 60n 1.0u 60.2n -1.0u)
IS2_IN0_MID        0 xs2mid.bot0      pwl(0 0 40n 0 40.2n 0.5u 60n 0.5u 60.2n -0.5u)
IS2_IND_MID        0 xs2mid.botd      pwl(0 0 40n 0 40.2n 0.5u 60n 0.5u 60.2n -0.5u)
IS2_IN4_HIGH       0 xs2high.bot4     pwl(0 0 40n 0 40.2n 8.0u 60n 8.0u 60.2n -8.0u)
IS2_IN3_HIGH       0 xs2high.bot3     pwl(0 0 40n 0 40.2n 4.0u 60n 4.0u 60.2n -4.0u)
IS2_IN2_HIGH       0 xs2high.bot2     pwl(0 0 40n 0 40.2n 2.0u 60n 2.0u 60.2n -2.0u)
IS2_IN1_HIGH       0 xs2high.bot1     pwl(0 0 40n 0 40.2n 1.0u 60n 1.0u 60.2n -1.0u)
IS2_IN0_HIGH       0 xs2high.bot0     pwl(0 0 40n 0 40.2n 0.5u 60n 0.5u 60.2n -0.5u)
IS2_IND_HIGH       0 xs2high.botd     pwl(0 0 40n 0 40.2n 0.5u 60n 0.5u 60.2n -0.5u)
IS2_TOPS           0 top2_mid         pwl(0 0 40n 0 40.2n 1u 60n 1u 60.2n -1u)
IS2_PARK4          0 xs2park.bot4     pwl(0 0 40n 0 40.2n 8.0u 60n 8.0u 60.2n -8.0u)
IS2_PARK3          0 xs2park.bot3     pwl(0 0 40n 0 40.2n 4.0u 60n 4.0u 60.2n -4.0u)
IS2_PARK2          0 xs2park.bot2     pwl(0 0 40n 0 40.2n 2.0u 60n 2.0u 60.2n -2.0u)
IS2_PARK1          0 xs2park.bot1     pwl(0 0 40n 0 40.2n 1.0u 60n 1.0u 60.2n -1.0u)
IS2_PARK0          0 xs2park.bot0     pwl(0 0 40n 0 40.2n 0.5u 60n 0.5u 60.2n -0.5u)
IS2_PARKD          0 xs2park.botd     pwl(0 0 40n 0 40.2n 0.5u 60n 0.5u 60.2n -0.5u)
IS2_REFP4          0 xs2refp.bot4     pwl(0 0 40n 0 40.2n 8.0u 60n 8.0u 60.2n -8.0u)
IS2_REFP3          0 xs2refp.bot3     pwl(0 0 40n 0 40.2n 4.0u 60n 4.0u 60.2n -4.0u)
IS2_REFP2          0 xs2refp.bot2     pwl(0 0 40n 0 40.2n 2.0u 60n 2.0u 60.2n -2.0u)
IS2_REFP1          0 xs2refp.bot1     pwl(0 0 40n 0 40.2n 1.0u 60n 1.0u 60.2n -1.0u)
IS2_REFP0          0 xs2refp.bot0     pwl(0 0 40n 0 40.2n 0.5u 60n 0.5u 60.2n -0.5u)
IS2_REFPD          0 xs2refp.botd     pwl(0 0 40n 0 40.2n 0.5u 60n 0.5u 60.2n -0.5u)
IS2_REFN4          0 xs2refn.bot4     pwl(0 0 40n 0 40.2n 8.0u 60n 8.0u 60.2n -8.0u)
IS2_REFN3          0 xs2refn.bot3     pwl(0 0 40n 0 40.2n 4.0u 60n 4.0u 60.2n -4.0u)
IS2_REFN2          0 xs2refn.bot2     pwl(0 0 40n 0 40.2n 2.0u 60n 2.0u 60.2n -2.0u)
IS2_REFN1          0 xs2refn.bot1     pwl(0 0 40n 0 40.2n 1.0u 60n 1.0u 60.2n -1.0u)
IS2_REFN0          0 xs2refn.bot0     pwl(0 0 40n 0 40.2n 0.5u 60n 0.5u 60.2n -0.5u)

.control
set num_threads=1
save v(xs1low.bot4) v(vin_low) v(xs1low.bot3) v(xs1low.bot2) v(xs1low.bot1) v(xs1low.bot0)
+ v(xs1low.botd) v(xs1mid.bot4) v(vin_mid) v(xs1mid.bot3) v(xs1mid.bot2) v(xs1mid.bot1)
+ v(xs1mid.bot0) v(xs1mid.botd) v(xs1high.bot4) v(vin_high) v(xs1high.bot3) v(xs1high.bot2)
+ v(xs1high.bot1) v(xs1high.bot0) v(xs1high.botd) v(top_mid) v(vcm) v(xs1vcm.bot4)
+ v(xs1vcm.bot3) v(xs1vcm.bot2) v(xs1vcm.bot1) v(xs1vcm.bot0) v(xs1vcm.botd) v(xs1refp.bot4)
+ v(vrefp) v(xs1refp.bot3) v(xs1refp.bot2) v(xs1refp.bot1) v(xs1refp.bot0) v(xs1refn.bot4)
+ v(vrefn) v(xs1refn.bot3) v(xs1refn.bot2) v(xs1refn.bot1) v(xs1refn.bot0) v(xs2low.bot4)
+ v(vout_low) v(xs2low.bot3) v(xs2low.bot2) v(xs2low.bot1) v(xs2low.bot0) v(xs2low.botd)
+ v(xs2mid.bot4) v(vout_mid) v(xs2mid.bot3) v(xs2mid.bot2) v(xs2mid.bot1) v(xs2mid.bot0)
+ v(xs2mid.botd) v(xs2high.bot4) v(vout_high) v(xs2high.bot3) v(xs2high.bot2) v(xs2high.bot1)
+ v(xs2high.bot0) v(xs2high.botd) v(top2_mid) v(xs2park.bot4) v(xs2park.bot3) v(xs2park.bot2)
+ v(xs2park.bot1) v(xs2park.bot0) v(xs2park.botd) v(xs2refp.bot4) v(xs2refp.bot3) v(xs2refp.bot2)
+ v(xs2refp.bot1) v(xs2refp.bot0) v(xs2refp.botd) v(xs2refn.bot4) v(xs2refn.bot3) v(xs2refn.bot2)
+ v(xs2refn.bot1) v(xs2refn.bot0)
tran 0.1n 80n 0 0.5n

* ------------------------------------------------------------------------------
* Resistance from the two plateaus
* ------------------------------------------------------------------------------
let s1_in4_low_v = v(xs1low.bot4) - v(vin_low)
meas tran s1_in4_low_p find s1_in4_low_v at=59.8n
meas tran s1_in4_low_n find s1_in4_low_v at=79.8n
let s1_in4_low_kohm = (s1_in4_low_p - s1_in4_low_n) / (2 * 8.0e-6) / 1000
let s1_in3_low_v = v(xs1low.bot3) - v(vin_low)
meas tran s1_in3_low_p find s1_in3_low_v at=59.8n
meas tran s1_in3_low_n find s1_in3_low_v at=79.8n
let s1_in3_low_kohm = (s1_in3_low_p - s1_in3_low_n) / (2 * 4.0e-6) / 1000
let s1_in2_low_v = v(xs1low.bot2) - v(vin_low)
meas tran s1_in2_low_p find s1_in2_low_v at=59.8n
meas tran s1_in2_low_n find s1_in2_low_v at=79.8n
let s1_in2_low_kohm = (s1_in2_low_p - s1_in2_low_n) / (2 * 2.0e-6) / 1000
let s1_in1_low_v = v(xs1low.bot1) - v(vin_low)
meas tran s1_in1_low_p find s1_in1_low_v at=59.8n
meas tran s1_in1_low_n find s1_in1_low_v at=79.8n
let s1_in1_low_kohm = (s1_in1_low_p - s1_in1_low_n) / (2 * 1.0e-6) / 1000
let s1_in0_low_v = v(xs1low.bot0) - v(vin_low)
meas tran s1_in0_low_p find s1_in0_low_v at=59.8n
meas tran s1_in0_low_n find s1_in0_low_v at=79.8n
let s1_in0_low_kohm = (s1_in0_low_p - s1_in0_low_n) / (2 * 0.5e-6) / 1000
let s1_ind_low_v = v(xs1low.botd) - v(vin_low)
meas tran s1_ind_low_p find s1_ind_low_v at=59.8n
meas tran s1_ind_low_n find s1_ind_low_v at=79.8n
let s1_ind_low_kohm = (s1_ind_low_p - s1_ind_low_n) / (2 * 0.5e-6) / 1000
let s1_in4_mid_v = v(xs1mid.bot4) - v(vin_mid)
meas tran s1_in4_mid_p find s1_in4_mid_v at=59.8n
meas tran s1_in4_mid_n find s1_in4_mid_v at=79.8n
let s1_in4_mid_kohm = (s1_in4_mid_p - s1_in4_mid_n) / (2 * 8.0e-6) / 1000
let s1_in3_mid_v = v(xs1mid.bot3) - v(vin_mid)
meas tran s1_in3_mid_p find s1_in3_mid_v at=59.8n
meas tran s1_in3_mid_n find s1_in3_mid_v at=79.8n
let s1_in3_mid_kohm = (s1_in3_mid_p - s1_in3_mid_n) / (2 * 4.0e-6) / 1000
let s1_in2_mid_v = v(xs1mid.bot2) - v(vin_mid)
meas tran s1_in2_mid_p find s1_in2_mid_v at=59.8n
meas tran s1_in2_mid_n find s1_in2_mid_v at=79.8n
let s1_in2_mid_kohm = (s1_in2_mid_p - s1_in2_mid_n) / (2 * 2.0e-6) / 1000
let s1_in1_mid_v = v(xs1mid.bot1) - v(vin_mid)
meas tran s1_in1_mid_p find s1_in1_mid_v at=59.8n
meas tran s1_in1_mid_n find s1_in1_mid_v at=79.8n
let s1_in1_mid_kohm = (s1_in1_mid_p - s1_in1_mid_n) / (2 * 1.0e-6) / 1000
let s1_in0_mid_v = v(xs1mid.bot0) - v(vin_mid)
meas tran s1_in0_mid_p find s1_in0_mid_v at=59.8n
meas tran s1_in0_mid_n find s1_in0_mid_v at=79.8n
let s1_in0_mid_kohm = (s1_in0_mid_p - s1_in0_mid_n) / (2 * 0.5e-6) / 1000
let s1_ind_mid_v = v(xs1mid.botd) - v(vin_mid)
meas tran s1_ind_mid_p find s1_ind_mid_v at=59.8n
meas tran s1_ind_mid_n find s1_ind_mid_v at=79.8n
let s1_ind_mid_kohm = (s1_ind_mid_p - s1_ind_mid_n) / (2 * 0.5e-6) / 1000
let s1_in4_high_v = v(xs1high.bot4) - v(vin_high)
meas tran s1_in4_high_p find s1_in4_high_v at=59.8n
meas tran s1_in4_high_n find s1_in4_high_v at=79.8n
let s1_in4_high_kohm = (s1_in4_high_p - s1_in4_high_n) / (2 * 8.0e-6) / 1000
let s1_in3_high_v = v(xs1high.bot3) - v(vin_high)
meas tran s1_in3_high_p find s1_in3_high_v at=59.8n
meas tran s1_in3_high_n find s1_in3_high_v at=79.8n
let s1_in3_high_kohm = (s1_in3_high_p - s1_in3_high_n) / (2 * 4.0e-6) / 1000
let s1_in2_high_v = v(xs1high.bot2) - v(vin_high)
meas tran s1_in2_high_p find s1_in2_high_v at=59.8n
meas tran s1_in2_high_n find s1_in2_high_v at=79.8n
let s1_in2_high_kohm = (s1_in2_high_p - s1_in2_high_n) / (2 * 2.0e-6) / 1000
let s1_in1_high_v = v(xs1high.bot1) - v(vin_high)
meas tran s1_in1_high_p find s1_in1_high_v at=59.8n
meas tran s1_in1_high_n find s1_in1_high_v at=79.8n
let s1_in1_high_kohm = (s1_in1_high_p - s1_in1_high_n) / (2 * 1.0e-6) / 1000
let s1_in0_high_v = v(xs1high.bot0) - v(vin_high)
meas tran s1_in0_high_p find s1_in0_high_v at=59.8n
meas tran s1_in0_high_n find s1_in0_high_v at=79.8n
let s1_in0_high_kohm = (s1_in0_high_p - s1_in0_high_n) / (2 * 0.5e-6) / 1000
let s1_ind_high_v = v(xs1high.botd) - v(vin_high)
meas tran s1_ind_high_p find s1_ind_high_v at=59.8n
meas tran s1_ind_high_n find s1_ind_high_v at=79.8n
let s1_ind_high_kohm = (s1_ind_high_p - s1_ind_high_n) / (2 * 0.5e-6) / 1000
let s1_tops_v = v(top_mid) - v(vcm)
meas tran s1_tops_p find s1_tops_v at=59.8n
meas tran s1_tops_n find s1_tops_v at=79.8n
let s1_tops_kohm = (s1_tops_p - s1_tops_n) / (2 * 4e-6) / 1000
let s1_vcm4_v = v(xs1vcm.bot4) - v(vcm)
meas tran s1_vcm4_p find s1_vcm4_v at=59.8n
meas tran s1_vcm4_n find s1_vcm4_v at=79.8n
let s1_vcm4_kohm = (s1_vcm4_p - s1_vcm4_n) / (2 * 24.0e-6) / 1000
let s1_vcm3_v = v(xs1vcm.bot3) - v(vcm)
meas tran s1_vcm3_p find s1_vcm3_v at=59.8n
meas tran s1_vcm3_n find s1_vcm3_v at=79.8n
let s1_vcm3_kohm = (s1_vcm3_p - s1_vcm3_n) / (2 * 12.0e-6) / 1000
let s1_vcm2_v = v(xs1vcm.bot2) - v(vcm)
meas tran s1_vcm2_p find s1_vcm2_v at=59.8n
meas tran s1_vcm2_n find s1_vcm2_v at=79.8n
let s1_vcm2_kohm = (s1_vcm2_p - s1_vcm2_n) / (2 * 6.0e-6) / 1000
let s1_vcm1_v = v(xs1vcm.bot1) - v(vcm)
meas tran s1_vcm1_p find s1_vcm1_v at=59.8n
meas tran s1_vcm1_n find s1_vcm1_v at=79.8n
let s1_vcm1_kohm = (s1_vcm1_p - s1_vcm1_n) / (2 * 3.0e-6) / 1000
let s1_vcm0_v = v(xs1vcm.bot0) - v(vcm)
meas tran s1_vcm0_p find s1_vcm0_v at=59.8n
meas tran s1_vcm0_n find s1_vcm0_v at=79.8n
let s1_vcm0_kohm = (s1_vcm0_p - s1_vcm0_n) / (2 * 1.5e-6) / 1000
let s1_vcmd_v = v(xs1vcm.botd) - v(vcm)
meas tran s1_vcmd_p find s1_vcmd_v at=59.8n
meas tran s1_vcmd_n find s1_vcmd_v at=79.8n
let s1_vcmd_kohm = (s1_vcmd_p - s1_vcmd_n) / (2 * 1.5e-6) / 1000
let s1_refp4_v = v(xs1refp.bot4) - v(vrefp)
meas tran s1_refp4_p find s1_refp4_v at=59.8n
meas tran s1_refp4_n find s1_refp4_v at=79.8n
let s1_refp4_kohm = (s1_refp4_p - s1_refp4_n) / (2 * 24.0e-6) / 1000
let s1_refp3_v = v(xs1refp.bot3) - v(vrefp)
meas tran s1_refp3_p find s1_refp3_v at=59.8n
meas tran s1_refp3_n find s1_refp3_v at=79.8n
let s1_refp3_kohm = (s1_refp3_p - s1_refp3_n) / (2 * 12.0e-6) / 1000
let s1_refp2_v = v(xs1refp.bot2) - v(vrefp)
meas tran s1_refp2_p find s1_refp2_v at=59.8n
meas tran s1_refp2_n find s1_refp2_v at=79.8n
let s1_refp2_kohm = (s1_refp2_p - s1_refp2_n) / (2 * 6.0e-6) / 1000
let s1_refp1_v = v(xs1refp.bot1) - v(vrefp)
meas tran s1_refp1_p find s1_refp1_v at=59.8n
meas tran s1_refp1_n find s1_refp1_v at=79.8n
let s1_refp1_kohm = (s1_refp1_p - s1_refp1_n) / (2 * 3.0e-6) / 1000
let s1_refp0_v = v(xs1refp.bot0) - v(vrefp)
meas tran s1_refp0_p find s1_refp0_v at=59.8n
meas tran s1_refp0_n find s1_refp0_v at=79.8n
let s1_refp0_kohm = (s1_refp0_p - s1_refp0_n) / (2 * 1.5e-6) / 1000
let s1_refn4_v = v(xs1refn.bot4) - v(vrefn)
meas tran s1_refn4_p find s1_refn4_v at=59.8n
meas tran s1_refn4_n find s1_refn4_v at=79.8n
let s1_refn4_kohm = (s1_refn4_p - s1_refn4_n) / (2 * 24.0e-6) / 1000
let s1_refn3_v = v(xs1refn.bot3) - v(vrefn)
meas tran s1_refn3_p find s1_refn3_v at=59.8n
meas tran s1_refn3_n find s1_refn3_v at=79.8n
let s1_refn3_kohm = (s1_refn3_p - s1_refn3_n) / (2 * 12.0e-6) / 1000
let s1_refn2_v = v(xs1refn.bot2) - v(vrefn)
meas tran s1_refn2_p find s1_refn2_v at=59.8n
meas tran s1_refn2_n find s1_refn2_v at=79.8n
let s1_refn2_kohm = (s1_refn2_p - s1_refn2_n) / (2 * 6.0e-6) / 1000
let s1_refn1_v = v(xs1refn.bot1) - v(vrefn)
meas tran s1_refn1_p find s1_refn1_v at=59.8n
meas tran s1_refn1_n find s1_refn1_v at=79.8n
let s1_refn1_kohm = (s1_refn1_p - s1_refn1_n) / (2 * 3.0e-6) / 1000
let s1_refn0_v = v(xs1refn.bot0) - v(vrefn)
meas tran s1_refn0_p find s1_refn0_v at=59.8n
meas tran s1_refn0_n find s1_refn0_v at=79.8n
let s1_refn0_kohm = (s1_refn0_p - s1_refn0_n) / (2 * 1.5e-6) / 1000
let s2_in4_low_v = v(xs2low.bot4) - v(vout_low)
meas tran s2_in4_low_p find s2_in4_low_v at=59.8n
meas tran s2_in4_low_n find s2_in4_low_v at=79.8n
let s2_in4_low_kohm = (s2_in4_low_p - s2_in4_low_n) / (2 * 8.0e-6) / 1000
let s2_in3_low_v = v(xs2low.bot3) - v(vout_low)
meas tran s2_in3_low_p find s2_in3_low_v at=59.8n
meas tran s2_in3_low_n find s2_in3_low_v at=79.8n
let s2_in3_low_kohm = (s2_in3_low_p - s2_in3_low_n) / (2 * 4.0e-6) / 1000
let s2_in2_low_v = v(xs2low.bot2) - v(vout_low)
meas tran s2_in2_low_p find s2_in2_low_v at=59.8n
meas tran s2_in2_low_n find s2_in2_low_v at=79.8n
let s2_in2_low_kohm = (s2_in2_low_p - s2_in2_low_n) / (2 * 2.0e-6) / 1000
let s2_in1_low_v = v(xs2low.bot1) - v(vout_low)
meas tran s2_in1_low_p find s2_in1_low_v at=59.8n
meas tran s2_in1_low_n find s2_in1_low_v at=79.8n
let s2_in1_low_kohm = (s2_in1_low_p - s2_in1_low_n) / (2 * 1.0e-6) / 1000
let s2_in0_low_v = v(xs2low.bot0) - v(vout_low)
meas tran s2_in0_low_p find s2_in0_low_v at=59.8n
meas tran s2_in0_low_n find s2_in0_low_v at=79.8n
let s2_in0_low_kohm = (s2_in0_low_p - s2_in0_low_n) / (2 * 0.5e-6) / 1000
let s2_ind_low_v = v(xs2low.botd) - v(vout_low)
meas tran s2_ind_low_p find s2_ind_low_v at=59.8n
meas tran s2_ind_low_n find s2_ind_low_v at=79.8n
let s2_ind_low_kohm = (s2_ind_low_p - s2_ind_low_n) / (2 * 0.5e-6) / 1000
let s2_in4_mid_v = v(xs2mid.bot4) - v(vout_mid)
meas tran s2_in4_mid_p find s2_in4_mid_v at=59.8n
meas tran s2_in4_mid_n find s2_in4_mid_v at=79.8n
let s2_in4_mid_kohm = (s2_in4_mid_p - s2_in4_mid_n) / (2 * 8.0e-6) / 1000
let s2_in3_mid_v = v(xs2mid.bot3) - v(vout_mid)
meas tran s2_in3_mid_p find s2_in3_mid_v at=59.8n
meas tran s2_in3_mid_n find s2_in3_mid_v at=79.8n
let s2_in3_mid_kohm = (s2_in3_mid_p - s2_in3_mid_n) / (2 * 4.0e-6) / 1000
let s2_in2_mid_v = v(xs2mid.bot2) - v(vout_mid)
meas tran s2_in2_mid_p find s2_in2_mid_v at=59.8n
meas tran s2_in2_mid_n find s2_in2_mid_v at=79.8n
let s2_in2_mid_kohm = (s2_in2_mid_p - s2_in2_mid_n) / (2 * 2.0e-6) / 1000
let s2_in1_mid_v = v(xs2mid.bot1) - v(vout_mid)
meas tran s2_in1_mid_p find s2_in1_mid_v at=59.8n
meas tran s2_in1_mid_n find s2_in1_mid_v at=79.8n
let s2_in1_mid_kohm = (s2_in1_mid_p - s2_in1_mid_n) / (2 * 1.0e-6) / 1000
let s2_in0_mid_v = v(xs2mid.bot0) - v(vout_mid)
meas tran s2_in0_mid_p find s2_in0_mid_v at=59.8n
meas tran s2_in0_mid_n find s2_in0_mid_v at=79.8n
let s2_in0_mid_kohm = (s2_in0_mid_p - s2_in0_mid_n) / (2 * 0.5e-6) / 1000
let s2_ind_mid_v = v(xs2mid.botd) - v(vout_mid)
meas tran s2_ind_mid_p find s2_ind_mid_v at=59.8n
meas tran s2_ind_mid_n find s2_ind_mid_v at=79.8n
let s2_ind_mid_kohm = (s2_ind_mid_p - s2_ind_mid_n) / (2 * 0.5e-6) / 1000
let s2_in4_high_v = v(xs2high.bot4) - v(vout_high)
meas tran s2_in4_high_p find s2_in4_high_v at=59.8n
meas tran s2_in4_high_n find s2_in4_high_v at=79.8n
let s2_in4_high_kohm = (s2_in4_high_p - s2_in4_high_n) / (2 * 8.0e-6) / 1000
let s2_in3_high_v = v(xs2high.bot3) - v(vout_high)
meas tran s2_in3_high_p find s2_in3_high_v at=59.8n
meas tran s2_in3_high_n find s2_in3_high_v at=79.8n
let s2_in3_high_kohm = (s2_in3_high_p - s2_in3_high_n) / (2 * 4.0e-6) / 1000
let s2_in2_high_v = v(xs2high.bot2) - v(vout_high)
meas tran s2_in2_high_p find s2_in2_high_v at=59.8n
meas tran s2_in2_high_n find s2_in2_high_v at=79.8n
let s2_in2_high_kohm = (s2_in2_high_p - s2_in2_high_n) / (2 * 2.0e-6) / 1000
let s2_in1_high_v = v(xs2high.bot1) - v(vout_high)
meas tran s2_in1_high_p find s2_in1_high_v at=59.8n
meas tran s2_in1_high_n find s2_in1_high_v at=79.8n
let s2_in1_high_kohm = (s2_in1_high_p - s2_in1_high_n) / (2 * 1.0e-6) / 1000
let s2_in0_high_v = v(xs2high.bot0) - v(vout_high)
meas tran s2_in0_high_p find s2_in0_high_v at=59.8n
meas tran s2_in0_high_n find s2_in0_high_v at=79.8n
let s2_in0_high_kohm = (s2_in0_high_p - s2_in0_high_n) / (2 * 0.5e-6) / 1000
let s2_ind_high_v = v(xs2high.botd) - v(vout_high)
meas tran s2_ind_high_p find s2_ind_high_v at=59.8n
meas tran s2_ind_high_n find s2_ind_high_v at=79.8n
let s2_ind_high_kohm = (s2_ind_high_p - s2_ind_high_n) / (2 * 0.5e-6) / 1000
let s2_tops_v = v(top2_mid) - v(vcm)
meas tran s2_tops_p find s2_tops_v at=59.8n
meas tran s2_tops_n find s2_tops_v at=79.8n
let s2_tops_kohm = (s2_tops_p - s2_tops_n) / (2 * 1e-6) / 1000
let s2_park4_v = v(xs2park.bot4) - v(vcm)
meas tran s2_park4_p find s2_park4_v at=59.8n
meas tran s2_park4_n find s2_park4_v at=79.8n
let s2_park4_kohm = (s2_park4_p - s2_park4_n) / (2 * 8.0e-6) / 1000
let s2_park3_v = v(xs2park.bot3) - v(vcm)
meas tran s2_park3_p find s2_park3_v at=59.8n
meas tran s2_park3_n find s2_park3_v at=79.8n
let s2_park3_kohm = (s2_park3_p - s2_park3_n) / (2 * 4.0e-6) / 1000
let s2_park2_v = v(xs2park.bot2) - v(vcm)
meas tran s2_park2_p find s2_park2_v at=59.8n
meas tran s2_park2_n find s2_park2_v at=79.8n
let s2_park2_kohm = (s2_park2_p - s2_park2_n) / (2 * 2.0e-6) / 1000
let s2_park1_v = v(xs2park.bot1) - v(vcm)
meas tran s2_park1_p find s2_park1_v at=59.8n
meas tran s2_park1_n find s2_park1_v at=79.8n
let s2_park1_kohm = (s2_park1_p - s2_park1_n) / (2 * 1.0e-6) / 1000
let s2_park0_v = v(xs2park.bot0) - v(vcm)
meas tran s2_park0_p find s2_park0_v at=59.8n
meas tran s2_park0_n find s2_park0_v at=79.8n
let s2_park0_kohm = (s2_park0_p - s2_park0_n) / (2 * 0.5e-6) / 1000
let s2_parkd_v = v(xs2park.botd) - v(vcm)
meas tran s2_parkd_p find s2_parkd_v at=59.8n
meas tran s2_parkd_n find s2_parkd_v at=79.8n
let s2_parkd_kohm = (s2_parkd_p - s2_parkd_n) / (2 * 0.5e-6) / 1000
let s2_refp4_v = v(xs2refp.bot4) - v(vrefp)
meas tran s2_refp4_p find s2_refp4_v at=59.8n
meas tran s2_refp4_n find s2_refp4_v at=79.8n
let s2_refp4_kohm = (s2_refp4_p - s2_refp4_n) / (2 * 8.0e-6) / 1000
let s2_refp3_v = v(xs2refp.bot3) - v(vrefp)
meas tran s2_refp3_p find s2_refp3_v at=59.8n
meas tran s2_refp3_n find s2_refp3_v at=79.8n
let s2_refp3_kohm = (s2_refp3_p - s2_refp3_n) / (2 * 4.0e-6) / 1000
let s2_refp2_v = v(xs2refp.bot2) - v(vrefp)
meas tran s2_refp2_p find s2_refp2_v at=59.8n
meas tran s2_refp2_n find s2_refp2_v at=79.8n
let s2_refp2_kohm = (s2_refp2_p - s2_refp2_n) / (2 * 2.0e-6) / 1000
let s2_refp1_v = v(xs2refp.bot1) - v(vrefp)
meas tran s2_refp1_p find s2_refp1_v at=59.8n
meas tran s2_refp1_n find s2_refp1_v at=79.8n
let s2_refp1_kohm = (s2_refp1_p - s2_refp1_n) / (2 * 1.0e-6) / 1000
let s2_refp0_v = v(xs2refp.bot0) - v(vrefp)
meas tran s2_refp0_p find s2_refp0_v at=59.8n
meas tran s2_refp0_n find s2_refp0_v at=79.8n
let s2_refp0_kohm = (s2_refp0_p - s2_refp0_n) / (2 * 0.5e-6) / 1000
let s2_refpd_v = v(xs2refp.botd) - v(vrefp)
meas tran s2_refpd_p find s2_refpd_v at=59.8n
meas tran s2_refpd_n find s2_refpd_v at=79.8n
let s2_refpd_kohm = (s2_refpd_p - s2_refpd_n) / (2 * 0.5e-6) / 1000
let s2_refn4_v = v(xs2refn.bot4) - v(vrefn)
meas tran s2_refn4_p find s2_refn4_v at=59.8n
meas tran s2_refn4_n find s2_refn4_v at=79.8n
let s2_refn4_kohm = (s2_refn4_p - s2_refn4_n) / (2 * 8.0e-6) / 1000
let s2_refn3_v = v(xs2refn.bot3) - v(vrefn)
meas tran s2_refn3_p find s2_refn3_v at=59.8n
meas tran s2_refn3_n find s2_refn3_v at=79.8n
let s2_refn3_kohm = (s2_refn3_p - s2_refn3_n) / (2 * 4.0e-6) / 1000
let s2_refn2_v = v(xs2refn.bot2) - v(vrefn)
meas tran s2_refn2_p find s2_refn2_v at=59.8n
meas tran s2_refn2_n find s2_refn2_v at=79.8n
let s2_refn2_kohm = (s2_refn2_p - s2_refn2_n) / (2 * 2.0e-6) / 1000
let s2_refn1_v = v(xs2refn.bot1) - v(vrefn)
meas tran s2_refn1_p find s2_refn1_v at=59.8n
meas tran s2_refn1_n find s2_refn1_v at=79.8n
let s2_refn1_kohm = (s2_refn1_p - s2_refn1_n) / (2 * 1.0e-6) / 1000
let s2_refn0_v = v(xs2refn.bot0) - v(vrefn)
meas tran s2_refn0_p find s2_refn0_v at=59.8n
meas tran s2_refn0_n find s2_refn0_v at=79.8n
let s2_refn0_kohm = (s2_refn0_p - s2_refn0_n) / (2 * 0.5e-6) / 1000

* ------------------------------------------------------------------------------
* Sampling path of stage 1, source, input switches in parallel and TOPS
* ------------------------------------------------------------------------------
let s1_in_low_ms = 1 / s1_in4_low_kohm + 1 / s1_in3_low_kohm + 1 / s1_in2_low_kohm
let s1_in_low_ms = s1_in_low_ms + 1 / s1_in1_low_kohm + 1 / s1_in0_low_kohm + 1 / s1_ind_low_kohm
let s1_path_low_kohm = 0.5 + 1 / s1_in_low_ms + s1_tops_kohm
let s1_in_mid_ms = 1 / s1_in4_mid_kohm + 1 / s1_in3_mid_kohm + 1 / s1_in2_mid_kohm
let s1_in_mid_ms = s1_in_mid_ms + 1 / s1_in1_mid_kohm + 1 / s1_in0_mid_kohm + 1 / s1_ind_mid_kohm
let s1_path_mid_kohm = 0.5 + 1 / s1_in_mid_ms + s1_tops_kohm
let s1_in_high_ms = 1 / s1_in4_high_kohm + 1 / s1_in3_high_kohm + 1 / s1_in2_high_kohm
let s1_in_high_ms = s1_in_high_ms + 1 / s1_in1_high_kohm + 1 / s1_in0_high_kohm + 1 / s1_ind_high_kohm
let s1_path_high_kohm = 0.5 + 1 / s1_in_high_ms + s1_tops_kohm

echo "s1_in4_low_kohm = $&s1_in4_low_kohm"
echo "s1_in3_low_kohm = $&s1_in3_low_kohm"
echo "s1_in2_low_kohm = $&s1_in2_low_kohm"
echo "s1_in1_low_kohm = $&s1_in1_low_kohm"
echo "s1_in0_low_kohm = $&s1_in0_low_kohm"
echo "s1_ind_low_kohm = $&s1_ind_low_kohm"
echo "s1_in4_mid_kohm = $&s1_in4_mid_kohm"
echo "s1_in3_mid_kohm = $&s1_in3_mid_kohm"
echo "s1_in2_mid_kohm = $&s1_in2_mid_kohm"
echo "s1_in1_mid_kohm = $&s1_in1_mid_kohm"
echo "s1_in0_mid_kohm = $&s1_in0_mid_kohm"
echo "s1_ind_mid_kohm = $&s1_ind_mid_kohm"
echo "s1_in4_high_kohm = $&s1_in4_high_kohm"
echo "s1_in3_high_kohm = $&s1_in3_high_kohm"
echo "s1_in2_high_kohm = $&s1_in2_high_kohm"
echo "s1_in1_high_kohm = $&s1_in1_high_kohm"
echo "s1_in0_high_kohm = $&s1_in0_high_kohm"
echo "s1_ind_high_kohm = $&s1_ind_high_kohm"
echo "s1_tops_kohm = $&s1_tops_kohm"
echo "s1_vcm4_kohm = $&s1_vcm4_kohm"
echo "s1_vcm3_kohm = $&s1_vcm3_kohm"
echo "s1_vcm2_kohm = $&s1_vcm2_kohm"
echo "s1_vcm1_kohm = $&s1_vcm1_kohm"
echo "s1_vcm0_kohm = $&s1_vcm0_kohm"
echo "s1_vcmd_kohm = $&s1_vcmd_kohm"
echo "s1_refp4_kohm = $&s1_refp4_kohm"
echo "s1_refp3_kohm = $&s1_refp3_kohm"
echo "s1_refp2_kohm = $&s1_refp2_kohm"
echo "s1_refp1_kohm = $&s1_refp1_kohm"
echo "s1_refp0_kohm = $&s1_refp0_kohm"
echo "s1_refn4_kohm = $&s1_refn4_kohm"
echo "s1_refn3_kohm = $&s1_refn3_kohm"
echo "s1_refn2_kohm = $&s1_refn2_kohm"
echo "s1_refn1_kohm = $&s1_refn1_kohm"
echo "s1_refn0_kohm = $&s1_refn0_kohm"
echo "s2_in4_low_kohm = $&s2_in4_low_kohm"
echo "s2_in3_low_kohm = $&s2_in3_low_kohm"
echo "s2_in2_low_kohm = $&s2_in2_low_kohm"
echo "s2_in1_low_kohm = $&s2_in1_low_kohm"
echo "s2_in0_low_kohm = $&s2_in0_low_kohm"
echo "s2_ind_low_kohm = $&s2_ind_low_kohm"
echo "s2_in4_mid_kohm = $&s2_in4_mid_kohm"
echo "s2_in3_mid_kohm = $&s2_in3_mid_kohm"
echo "s2_in2_mid_kohm = $&s2_in2_mid_kohm"
echo "s2_in1_mid_kohm = $&s2_in1_mid_kohm"
echo "s2_in0_mid_kohm = $&s2_in0_mid_kohm"
echo "s2_ind_mid_kohm = $&s2_ind_mid_kohm"
echo "s2_in4_high_kohm = $&s2_in4_high_kohm"
echo "s2_in3_high_kohm = $&s2_in3_high_kohm"
echo "s2_in2_high_kohm = $&s2_in2_high_kohm"
echo "s2_in1_high_kohm = $&s2_in1_high_kohm"
echo "s2_in0_high_kohm = $&s2_in0_high_kohm"
echo "s2_ind_high_kohm = $&s2_ind_high_kohm"
echo "s2_tops_kohm = $&s2_tops_kohm"
echo "s2_park4_kohm = $&s2_park4_kohm"
echo "s2_park3_kohm = $&s2_park3_kohm"
echo "s2_park2_kohm = $&s2_park2_kohm"
echo "s2_park1_kohm = $&s2_park1_kohm"
echo "s2_park0_kohm = $&s2_park0_kohm"
echo "s2_parkd_kohm = $&s2_parkd_kohm"
echo "s2_refp4_kohm = $&s2_refp4_kohm"
echo "s2_refp3_kohm = $&s2_refp3_kohm"
echo "s2_refp2_kohm = $&s2_refp2_kohm"
echo "s2_refp1_kohm = $&s2_refp1_kohm"
echo "s2_refp0_kohm = $&s2_refp0_kohm"
echo "s2_refpd_kohm = $&s2_refpd_kohm"
echo "s2_refn4_kohm = $&s2_refn4_kohm"
echo "s2_refn3_kohm = $&s2_refn3_kohm"
echo "s2_refn2_kohm = $&s2_refn2_kohm"
echo "s2_refn1_kohm = $&s2_refn1_kohm"
echo "s2_refn0_kohm = $&s2_refn0_kohm"
echo "s1_path_low_kohm = $&s1_path_low_kohm"
echo "s1_path_mid_kohm = $&s1_path_mid_kohm"
echo "s1_path_high_kohm = $&s1_path_high_kohm"
.endc

.end
