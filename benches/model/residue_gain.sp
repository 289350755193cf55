* ==============================================================================
* residue_gain.sp   Residue gain and settling for the model
* ==============================================================================

.include ../residue_frames.sp

* Full-scale residue of both signs, as in the residue bench. Frame 0 only
* wakes the CMFB, and at ss_cold its output still reads the gain 0.36 % low.
.param vcm=0.6 vin=46.875m

.control
set num_threads=1
save v(outp) v(outn) v(vinps) v(vinns)
save v(xs1p.bot4) v(xs1p.bot3) v(xs1p.bot2) v(xs1p.bot1) v(xs1p.bot0) v(xs1p.botd)
save v(xs1n.bot4) v(xs1n.bot3) v(xs1n.bot2) v(xs1n.bot1) v(xs1n.bot0) v(xs1n.botd)
tran 0.1n 1500n 0 1n

* ------------------------------------------------------------------------------
* Input, bottom plates and output at the end of each amplification
* ------------------------------------------------------------------------------
* The output is also read one and two clock periods earlier, for settling.
let input = v(vinps) - v(vinns)
let output = v(outp) - v(outn)
let plate4 = v(xs1p.bot4) - v(xs1n.bot4)
let plate3 = v(xs1p.bot3) - v(xs1n.bot3)
let plate2 = v(xs1p.bot2) - v(xs1n.bot2)
let plate1 = v(xs1p.bot1) - v(xs1n.bot1)
let plate0 = v(xs1p.bot0) - v(xs1n.bot0)
let plated = v(xs1p.botd) - v(xs1n.botd)
meas tran input_pos find input at=984.375n
meas tran plate4_pos find plate4 at=984.375n
meas tran plate3_pos find plate3 at=984.375n
meas tran plate2_pos find plate2 at=984.375n
meas tran plate1_pos find plate1 at=984.375n
meas tran plate0_pos find plate0 at=984.375n
meas tran plated_pos find plated at=984.375n
meas tran output_pos find output at=984.375n
meas tran output_pos_1 find output at=953.125n
meas tran output_pos_2 find output at=921.875n
meas tran input_neg find input at=1484.375n
meas tran plate4_neg find plate4 at=1484.375n
meas tran plate3_neg find plate3 at=1484.375n
meas tran plate2_neg find plate2 at=1484.375n
meas tran plate1_neg find plate1 at=1484.375n
meas tran plate0_neg find plate0 at=1484.375n
meas tran plated_neg find plated at=1484.375n
meas tran output_neg find output at=1484.375n
meas tran output_neg_1 find output at=1453.125n
meas tran output_neg_2 find output at=1421.875n
.endc

.end
