* offset.sp   First-stage comparator offset from a slow ramp

* ==============================================================================
* Supplies and clock
* ==============================================================================
.param vdd=1.2 vddd=1.2
.param vcm=0.6 span=8m
VDDA  vdda 0 {vdd}
VDDD  vddd 0 {vddd}
VPD   pd   0 0
VCLK  clk  0 pulse(0 {vddd} 10n 200p 200p 15.425n 31.25n)

* ==============================================================================
* Differential ramp behind the DAC source impedance
* ==============================================================================
* The ramp runs from -8 to +8 mV over 64 clock periods, 0.25 mV a decision.
* Each input is an s1 top plate (1.2 pF, the 32-unit cap_cmim array) charged
* through 3 kohm, so a decision's kickback has died out before the next one.
VRP   drivep 0 pwl(0 {vcm-span/2} 10n {vcm-span/2} 2.01u {vcm+span/2})
VRN   driven 0 pwl(0 {vcm+span/2} 10n {vcm+span/2} 2.01u {vcm-span/2})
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
* Waveforms for the offset
* ==============================================================================
.control
set num_threads=1
save v(inp) v(inn) v(outp)
tran 0.1n 2.02u 0 0.5n
wrdata ramp.txt v(inp) v(inn) v(outp)
.endc
.end
