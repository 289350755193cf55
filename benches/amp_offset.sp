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
save v(residue_error)
tran 0.1n 486n 0 1n

* ------------------------------------------------------------------------------
* Output error referred to the converter input
* ------------------------------------------------------------------------------
meas tran error_end find v(residue_error) at=484.375n
let offset_mv = 1000 * error_end / 16
echo "offset_mv = $&offset_mv"
.endc

.end
