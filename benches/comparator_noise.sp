* ==============================================================================
* comparator_noise.sp   Comparator input-referred noise estimate from .noise
* ==============================================================================

* ngspice has no periodic noise analysis and its devices are silent in a
* transient, so the noise of this clocked comparator is estimated. A clocked
* copy gives the path of DP and DN during a decision, and a held copy gives
* the input-referred density and the pair's gm at levels along that path.
* The post script weighs each level by its gm and the time spent there, so
* every noise figure printed is an estimate. The common modes are the first
* stage's and one above the highest second-stage top plate at any corner.
.param vdd=1.2 vddd=1.2 first=0.6 second=1.08
VDDA    vdda    0       {vdd}
VPD     pd      0       0
VHIGH   high    0       {vddd}

* ------------------------------------------------------------------------------
* Clocked copies
* ------------------------------------------------------------------------------
* One copy at each common mode decides +1 mV, which gives the path of DP and
* DN from the clock edge until RP and RN have split by 50 mV.
VCLK    clk     0       pulse(0 {vddd} 10n 200p 200p 15.425n 31.25n)
VT1P    t1p     0       {first+0.5m}
VT1N    t1n     0       {first-0.5m}
XT1     vdda 0 t1p t1n clk pd o1p o1n comparator
VT2P    t2p     0       {second+0.5m}
VT2N    t2n     0       {second-0.5m}
XT2     vdda 0 t2p t2n clk pd o2p o2n comparator

* ------------------------------------------------------------------------------
* Copies held in the integration phase
* ------------------------------------------------------------------------------
* Each held copy has CLK high, and DP and DN held at one level by a source
* through 1 GH. The inductors carry the input pair's current at DC and are
* open from 1 kHz up, so the pair's noise current is integrated on DP and DN
* as in a decision. They are 1 uH during the transient, which stalls with
* 1 GH, and while the pair's transconductance is read at 1 kHz with DP and
* DN held.
VN1P    n1p     0       dc {first} ac 1
VN1N    n1n     0       {first}
XN1     vdda 0 n1p n1n high pd h1p h1n comparator
VHOLD1  hold1   0       {vdd/2}
LH1P    hold1   xn1.dp  1u
LH1N    hold1   xn1.dn  1u

VN2P    n2p     0       dc {second} ac 1
VN2N    n2n     0       {second}
XN2     vdda 0 n2p n2n high pd h2p h2n comparator
VHOLD2  hold2   0       {vdd/2}
LH2P    hold2   xn2.dp  1u
LH2N    hold2   xn2.dn  1u

.control
set num_threads=1
save v(high) v(clk) v(xt1.dp) v(xt1.dn) v(xt1.rp) v(xt1.rn) v(xt2.dp) v(xt2.dn) v(xt2.rp) v(xt2.rn)
tran 0.01n 25n 0 0.02n
wrdata path.txt v(clk) v(xt1.dp) v(xt1.dn) v(xt1.rp) v(xt1.rn) v(xt2.dp) v(xt2.dn) v(xt2.rp) v(xt2.rn)
let supply = v(high)[0]
set supply = "$&supply"

* ------------------------------------------------------------------------------
* Input-referred density and pair gm at each held level
* ------------------------------------------------------------------------------
* Levels run down from VDDA + 100 mV, above the clock feedthrough at the edge,
* to 60 mV in steps of 20 mV. Each noise run appends its spectrum to a file,
* with the level and gm repeated beside every frequency. The gm is the pair's
* differential output current for 1 V on one input, so it needs no device
* name, which an extracted comparator does not keep.
destroy all
delete all
set appendwrite
let level = $supply + 0.1
while level > 0.05
  alter vhold1 dc = $&level
  alter vhold2 dc = $&level
  set held = "$&level"
  alter lh1p = 1u
  alter lh1n = 1u
  alter lh2p = 1u
  alter lh2n = 1u
  ac lin 1 1k 1k
  let pair1 = abs(i(lh1p) - i(lh1n))
  let pair2 = abs(i(lh2p) - i(lh2n))
  set gm1 = "$&pair1"
  set gm2 = "$&pair2"
  destroy all
  alter lh1p = 1G
  alter lh1n = 1G
  alter lh2p = 1G
  alter lh2n = 1G

  noise v(xn1.dn, xn1.dp) vn1p dec 10 1k 10G
  setplot noise1
  let held = 0 * frequency + $held
  let gm = 0 * frequency + $gm1
  wrdata first.txt inoise_spectrum held gm
  destroy all

  noise v(xn2.dn, xn2.dp) vn2p dec 10 1k 10G
  setplot noise1
  let held = 0 * frequency + $held
  let gm = 0 * frequency + $gm2
  wrdata second.txt inoise_spectrum held gm
  destroy all

  let level = $held - 0.02
end
.endc
.end
