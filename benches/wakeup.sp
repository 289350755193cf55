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

* The run starts from the PD state, which is the macro's real start: in
* its first 200 ns PD parks the top plates of both stages, the OTA inputs,
* Cf's output plates, the amplifier outputs and the CMFB and nulling
* capacitors at VCM, so no node is given an initial voltage.

.tran 0.1n 3.1u 0 0.5n uic
.control
save v(pdfall) v(valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
run
wrdata waves.txt v(pdfall) v(valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
