* offset.sp   first-stage comparator offset by a binary search

* ==============================================================================
* Supplies and controls
* ==============================================================================
.param vdd=1.2 vddd=1.2
.param vcm=0.6 period=31.25n tdelay=10n
.param first=8m slew=4n tstep={tdelay+period/2+0.5n}

VDDA  vdda 0 {vdd}
VDDD  vddd 0 {vddd}
VPD   pd   0 0
VCLK  clk  0 pulse(0 {vddd} {tdelay} 200p 200p {period/2-200p} {period})

* ==============================================================================
* Search of the input difference
* ==============================================================================
* After each decision the difference VSEARCH moves by 8 mV, 4 mV, 2 mV and so
* on, down when OUTP is high and up when it is low. It moves in the first 4 ns
* of the reset phase so that the source impedance has 11 ns to settle.
VWIN   window  0 pulse(0 1 {tstep} 100p 100p {slew-100p} {period})
CINT   search  0 1
BINT   0 search i = 'v(window)*first/slew*pow(2, -(time-tstep)/period)*tanh(20*(vdd/2-v(outp)))'
RLEAK  search  0 1e12

* ==============================================================================
* Inputs behind the DAC source impedance
* ==============================================================================
* Each input is an s1 top plate (1.2 pF, the 32-unit cap_cmim array) charged
* through 3 kohm, so the kickback of a decision has died out by the next one.
BRP   drivep 0 v = 'vcm + v(search)/2'
BRN   driven 0 v = 'vcm - v(search)/2'
RSP   drivep inp 3k
RSN   driven inn 3k
CTP   inp 0 1.2p
CTN   inn 0 1.2p

* ==============================================================================
* Comparator under test
* ==============================================================================
XDUT  vdda 0 inp inn clk pd outp outn comparator
CLP   outp 0 10f
CLN   outn 0 10f

* ==============================================================================
* Offset from the bracket of decisions
* ==============================================================================
* OUTP is read at the falling CLK edges, as the logic reads it, because both
* latch outputs can pulse high early in a slow decision. The input difference
* is taken at each rising edge. The offset is the middle of the narrowest
* bracket between a low and a high decision.
.control
set num_threads=1
save v(inp) v(inn) v(outp)
tran 0.1n 450n 0 0.5n

let vd = v(inp) - v(inn)
let outp = v(outp)
linearize vd outp

let vhalf = @vdda[dc]/2
let period = 31.25n
let tdelay = 10n
let low = -1
let high = 1
let edge = 0
while edge < 14
  let rise = floor((tdelay + edge*period + 0.1n)/0.1n)
  let fall = floor((tdelay + edge*period + period/2 + 0.1n)/0.1n)
  if outp[fall] > vhalf
    if vd[rise] < high
      let high = vd[rise]
    end
  else
    if vd[rise] > low
      let low = vd[rise]
    end
  end
  let edge = edge + 1
end

if low > -1 and high < 1
  let offset_mv = 500*(low + high)
  print offset_mv
end
.endc
.end
