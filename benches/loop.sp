* ==============================================================================
* loop.sp   Residue amplifier loop gains and margins
* ==============================================================================

.param vdd=1.2 vddd=1.2

.include amplify_circuit.sp
.include nulling_break.sp

.control
set num_threads=1
set noaskquit

* ------------------------------------------------------------------------------
* Differential loop, return ratio at the OTA gates
* ------------------------------------------------------------------------------
* The cell holds the whole loop, so it is broken at the OTA gates by two
* injections: the gain from gate to output with the stage-1 references driven, then the
* feedback from output to gate with the output driven.
alter vrefp1 acmag = 0.5
alter vrefn1 acmag = 0.5
alter vrefn1 acphase = 180
ac dec 20 10 10g
let gain = (v(outp) - v(outn)) / (v(xp) - v(xn))
let gain_db = db(gain)
meas ac a0_db find gain_db at=100
echo "a0_db = $&a0_db"
alter vrefp1 acmag = 0
alter vrefn1 acmag = 0
alter iop acmag = 1u
alter ion acmag = 1u
alter ion acphase = 180
ac dec 20 10 10g
let loopd = -ac1.gain * (v(xp) - v(xn)) / (v(outp) - v(outn))
let loopd_re = real(loopd)
let loopd_im = imag(loopd)
wrdata loop_differential.txt loopd_re loopd_im

* ------------------------------------------------------------------------------
* Common-mode loop, return ratio at the CMFB control node
* ------------------------------------------------------------------------------
alter ion acphase = 0
ac dec 20 10 10g
let sense = v(ctrl) / (0.5 * (v(outp) + v(outn)))
alter iop acmag = 0
alter ion acmag = 0
alter ict acmag = 1u
ac dec 20 10 10g
let loopc = -ac3.sense * 0.5 * (v(outp) + v(outn)) / v(ctrl)
let loopc_re = real(loopc)
let loopc_im = imag(loopc)
wrdata loop_common.txt loopc_re loopc_im

* ------------------------------------------------------------------------------
* Offset nulling loop in reset, broken at the nulling gates
* ------------------------------------------------------------------------------
alter ict acmag = 0
let supply = @vddd[dc]
alter vamp dc = 0
alter vhold dc = $&supply
alter vrst dc = $&supply
alter vazp acmag = 0.5
alter vazn acmag = 0.5
alter vazn acphase = 180
ac dec 20 10 10g
let loopz = -(v(azsp) - v(azsn)) / (v(azp) - v(azn))
let loopz_re = real(loopz)
let loopz_im = imag(loopz)
wrdata loop_nulling.txt loopz_re loopz_im

.endc

.end
