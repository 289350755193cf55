* ==============================================================================
* plates.sp   Unit and top-plate capacitances of both DACs
* ==============================================================================

.include ../../build/s1_dac.spice
.include ../../build/residue_amp.spice

* Unit sizes as read from the DAC netlists
.param width1=5u length1=5u width2=2.6u length2=2.6u

* ------------------------------------------------------------------------------
* Supplies, references and bias
* ------------------------------------------------------------------------------
VDDA      vdda     0      {vdd}
VDDD      vddd     0      {vddd}
VREFP     vrefp    0      0.85
VREFN     vrefn    0      0.35
VCM       vcm      0      0.6
VIBS      ibsup    0      1.5
IBIAS     ibsup    ibias  10u
XBIAS     vdda 0 ibias pd vbn vbp vbpc bias
VPD       pd       0      0
VHIGH     high     0      {vddd}
VLOW      low      0      0

* ------------------------------------------------------------------------------
* One unit of each DAC
* ------------------------------------------------------------------------------
XU1       unit1    0      cap_cmim w={width1} l={length1} m=1
XU2       unit2    0      cap_cmim w={width2} l={length2} m=1
IU1       0        unit1  dc 0 ac 1
IU2       0        unit2  dc 0 ac 1
RU1       unit1    0      1g noisy=0
RU2       unit2    0      1g noisy=0

* ------------------------------------------------------------------------------
* Stage-1 array alone
* ------------------------------------------------------------------------------
* Each group is driven in turn with its top plate held, so the current into
* the top plate is that group's capacitance with the array's own coupling.
XARRAY    0 atop a4 a3 a2 a1 a0 ad s1_array
VATOP     atop     0      dc 0.6
VA4       a4       0      dc 0.6 ac 0
VA3       a3       0      dc 0.6 ac 0
VA2       a2       0      dc 0.6 ac 0
VA1       a1       0      dc 0.6 ac 0
VA0       a0       0      dc 0.6 ac 0
VAD       ad       0      dc 0.6 ac 0

* ------------------------------------------------------------------------------
* Stage 1 as TOPS opens
* ------------------------------------------------------------------------------
* Bottom plates at VCM stand in for the sampled input, both AC ground. The
* amplifier holds its inputs at VCM and the comparator's clock is parked.
XS1P      vddd 0 vcm low topp vrefp vrefn vcm low low low low low low low low low low low high s1_dac
XS1N      vddd 0 vcm low topn vrefp vrefn vcm low low low low low low low low low low low high s1_dac
XAMP      vdda 0 topp topn outp outn vcm vbn vbp vbpc high high low low pd residue_amp
XCMP1     vdda 0 topn topp low pd cmp1p cmp1n comparator
XCW1      topp     0      cparasitic C=25f
XCW2      topn     0      cparasitic C=25f
IT1       0        topp   dc 0 ac 1
RT1P      topp     vcm    1g noisy=0
RT1N      topn     vcm    1g noisy=0

* ------------------------------------------------------------------------------
* Stage 2 as TOPS opens
* ------------------------------------------------------------------------------
* The amplifier's output is a low impedance in amplification, here VCM.
XS2P      vddd 0 vcm top2p vrefp vrefn vcm low high low low low low low low low s2_dac
XS2N      vddd 0 vcm top2n vrefp vrefn vcm low high low low low low low low low s2_dac
XCMP2     vdda 0 top2n top2p low pd cmp2p cmp2n comparator
XCW5      top2p    0      cparasitic C=10f
XCW6      top2n    0      cparasitic C=10f
IT2       0        top2p  dc 0 ac 1
RT2P      top2p    vcm    1g noisy=0
RT2N      top2n    vcm    1g noisy=0
.nodeset v(topp)=0.6 v(topn)=0.6 v(top2p)=0.6 v(top2n)=0.6 v(outp)=0.6 v(outn)=0.6

.control
set num_threads=1
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let unit1 = 1 / (omega * abs(v(unit1)))
let unit2 = 1 / (omega * abs(v(unit2)))
let plate1 = 1 / (omega * abs(v(topp)))
let plate2 = 1 / (omega * abs(v(top2p)))
echo "unit1 = $&unit1"
echo "unit2 = $&unit2"
echo "plate1 = $&plate1"
echo "plate2 = $&plate2"

* group capacitances of the stage-1 array
foreach group 4 3 2 1 0 d
  alter va$group acmag = 1
  ac lin 1 1meg 1meg
  let found = abs(i(vatop)) / (2 * pi * 1e6)
  echo "group$group = $&found"
  alter va$group acmag = 0
end
.endc

.end
