* sleep.sp   Supply currents in PD with the clock stopped

.include supplies.sp
.include ../build/kudova.spice

* clock held low, PD high, inputs at the common mode
vclk clk_source 0 0
vinp inp_source 0 0.6
vinn inn_source 0 0.6
vpd pd 0 {vddd}

* At the operating point the co-simulated logic has not run, so its controls
* are 0 and the input-switch wells and top plates of stage 1 float. They start
* at VCM, and the bootstraps' boost plates at VSS, because the operating point at
* -40 C can stall in the isolation diodes.
.nodeset v(xdut.xdac1p.xswitch.wi)=0.6 v(xdut.xdac1n.xswitch.wi)=0.6 v(xdut.top1p)=0.6 v(xdut.top1n)=0.6
+ v(xdut.xbootp.b)=0 v(xdut.xbootn.b)=0

.tran 1n 3u 0 10n
.control
save i(vdda) i(vddd)
run
meas tran idda_a avg i(vdda) from=2u to=3u
meas tran iddd_a avg i(vddd) from=2u to=3u
let idda_ua = -1e6 * idda_a
let iddd_ua = -1e6 * iddd_a
print idda_ua iddd_ua
.endc
.end
