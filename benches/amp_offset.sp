* ==============================================================================
* amp_offset.sp   Residue amplifier offset at zero residue
* ==============================================================================

.include residue_frames.sp

* An input of 15.625 mV sits on the code-15 level in frame 0, so the residue
* is zero and the output is the offset alone. Frame 0 starts from PD, which
* is enough for the offset: nulling needs one reset phase, not a settled CMFB.
.param vdd=1.2 vddd=1.2 vcm=0.6 vin=15.625m

.control
set num_threads=1
save v(outp) v(outn) v(vinps) v(vinns)
save v(xs1p.bot4) v(xs1p.bot3) v(xs1p.bot2) v(xs1p.bot1) v(xs1p.bot0) v(xs1p.botd)
save v(xs1n.bot4) v(xs1n.bot3) v(xs1n.bot2) v(xs1n.bot1) v(xs1n.bot0) v(xs1n.botd)
tran 0.1n 500n 0 1n

* ------------------------------------------------------------------------------
* Output error referred to the converter input
* ------------------------------------------------------------------------------
let dacp = (16*v(xs1p.bot4) + 8*v(xs1p.bot3) + 4*v(xs1p.bot2) + 2*v(xs1p.bot1) + v(xs1p.bot0) + v(xs1p.botd)) / 32
let dacn = (16*v(xs1n.bot4) + 8*v(xs1n.bot3) + 4*v(xs1n.bot2) + 2*v(xs1n.bot1) + v(xs1n.bot0) + v(xs1n.botd)) / 32
let error = (v(outp) - v(outn)) - 16 * ((v(vinps) - v(vinns)) - (dacp - dacn))
meas tran error_end find error at=484.375n
let offset_mv = 1000 * error_end / 16
echo "offset_mv = $&offset_mv"
.endc

.end
