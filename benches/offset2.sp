* offset2.sp   Second-stage comparator offset at the top-plate maximum

* ==============================================================================
* Supplies and clock
* ==============================================================================
.param vdd=1.2 vddd=1.2
.param vcm=0.6 vtop=1.08 span=16m
.include benches/top_plate.sp
VDDA    vdda    0       {vdd}
VPD     pd      0       0
VCLK    clk     0       pulse(0 {vddd} 10n 200p 200p 15.425n 31.25n)

* ==============================================================================
* Second-stage top plates
* ==============================================================================
* Each input is a second-stage top plate, whose bottom plates take the ramp
* through 500 ohm. The top plates are held at vtop through 1 Gohm, a time
* constant of 0.4 ms, so they float through the ramp as in conversion and
* keep the charge that a decision kicks back. vtop lies above the highest
* top-plate voltage at a comparison at every corner.
VTOP    vtops   0       {vtop}
RHP     vtops   inp     1G
RHN     vtops   inn     1G
XTOPP   inp     botp    0       top_plate
XTOPN   inn     botn    0       top_plate

* ==============================================================================
* Differential ramp
* ==============================================================================
* The operating point puts the plates at vtop with no differential, so the
* bottom plates move to the ramp's start before the first clock edge. From
* 10 ns they ramp from -span to +span, differential, over 64 clock periods,
* and the top plates follow at about 0.9 times that.
VRP     drivep  0       pwl(0 {vcm} 2n {vcm} 6n {vcm-span/2} 10n {vcm-span/2} 2.01u {vcm+span/2})
VRN     driven  0       pwl(0 {vcm} 2n {vcm} 6n {vcm+span/2} 10n {vcm+span/2} 2.01u {vcm-span/2})
RSP     drivep  botp    500
RSN     driven  botn    500

* ==============================================================================
* Comparator under test
* ==============================================================================
XDUT    vdda 0 inp inn clk pd outp outn comparator
CLP     outp    0       10f
CLN     outn    0       10f

.control
set num_threads=1
save v(inp) v(inn) v(outp)
tran 0.1n 2.02u 0 0.5n
wrdata ramp.txt v(inp) v(inn) v(outp)
.endc
.end
