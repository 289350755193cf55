* ==============================================================================
* residue.sp   Residue error at full-scale residue, both signs
* ==============================================================================

.include residue_frames.sp

* The input of 46.875 mV against codes 16 and 15 leaves +31.25 mV and
* -31.25 mV of residue, full scale at the output. Frame 0 only wakes the CMFB
* and sets up the opposite sign for frame 1.
.param vdd=1.2 vddd=1.2 vcm=0.6 vin=46.875m

.control
set num_threads=1
save v(residue_error) v(outp) v(outn) v(xamp.xcore.o1p) v(xamp.xcore.o1n)
tran 0.1n 1500n 0 1n

* ------------------------------------------------------------------------------
* Error at the end of each amplification
* ------------------------------------------------------------------------------
let stage1 = (v(xamp.xcore.o1p) + v(xamp.xcore.o1n)) / 2
meas tran error_pos find v(residue_error) at=984.375n
meas tran error_neg find v(residue_error) at=1484.375n
meas tran out_pos find v(outp) at=984.375n
meas tran outn_pos find v(outn) at=984.375n
meas tran outp_neg find v(outp) at=1484.375n
meas tran out_neg find v(outn) at=1484.375n
meas tran stage1_out find stage1 at=984.375n
let error_pos_mv = 1000 * error_pos
let error_neg_mv = 1000 * error_neg
let error_mv = max(abs(error_pos_mv), abs(error_neg_mv))
let stage1_out_v = stage1_out
echo "error_mv = $&error_mv"
echo "error_pos_mv = $&error_pos_mv"
echo "error_neg_mv = $&error_neg_mv"
echo "stage1_out_v = $&stage1_out_v"
let out_high_v = max(out_pos, out_neg)
let out_low_v = min(outn_pos, outp_neg)
echo "out_high_v = $&out_high_v"
echo "out_low_v = $&out_low_v"
.endc

.end
