* wakeup.sp   Wake from PD at +0.44 V

.include supplies.sp
.include ../build/kudova.spice

* input +0.44 V
vinp inp_source 0 0.82
vinn inn_source 0 0.38

* clock at 32 MHz, first rising edge at 10 ns
vclk clk_source 0 pulse(0 {vddd} 10n 0.2n 0.2n 15.425n 31.25n)

* PD falls at 0.2 us unless a run moves it
.param pdfall=200n
vpd pd 0 pwl(0 {vddd} {pdfall} {vddd} {pdfall + 0.2n} 0)
vpdfall pdfall 0 {pdfall}

* PD parks the CMFB and nulling capacitors and the amplifier outputs at VCM
* within its first 200 ns, so the rails given to them here only show that
* the parking overrides any charge left behind. The top plates, the OTA
* inputs and Cf's output plates are left floating in PD and really start
* from the rails.
.ic v(xdut.xamp.ctrl)={vdd} v(xdut.xamp.rap)=0 v(xdut.xamp.ran)={vdd}
+ v(xdut.xamp.rbp)={vdd} v(xdut.xamp.rbn)=0 v(xdut.xamp.azp)={vdd} v(xdut.xamp.azn)=0
+ v(xdut.outp)={vdd} v(xdut.outn)=0
+ v(xdut.top1p)={vdd} v(xdut.top1n)=0 v(xdut.top2p)=0 v(xdut.top2n)={vdd}
+ v(xdut.xamp.xp)=0 v(xdut.xamp.xn)={vdd} v(xdut.xamp.fp)={vdd} v(xdut.xamp.fn)=0

.tran 0.1n 3.1u 0 0.5n uic
.control
save v(pdfall) v(valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
run
wrdata waves.txt v(pdfall) v(valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
