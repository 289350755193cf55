* ==============================================================================
* amplifier_noise.sp   Residue amplifier noise and nulling weight in amplification
* ==============================================================================

.include ../amplify_circuit.sp
.include ../nulling_break.sp

.control
set num_threads=1

* The amplifier's own offset is nulled in every reset, which also takes out
* its noise well below the frame rate, so the output noise is integrated
* from 1 MHz. Stage 2 samples what is left on its bottom plates.
noise v(outp, outn) vrefp1 dec 20 1meg 10g
setplot noise2
let output_noise = onoise_total
echo "output_noise = $&output_noise"

* ------------------------------------------------------------------------------
* Weight of a held nulling voltage at the output
* ------------------------------------------------------------------------------
* Both pairs drive the same drains, so out = A (x + k az) at any frequency.
* A comes from the gates alone and k from the nulling gates; both are read
* at 10 kHz, where the break's 1 uF still grounds the nulling gates in the
* first run. The feedback factor is read at 2 MHz, where the capacitors
* outweigh the 10 Mohm DC paths.
alter vrefp1 acmag = 0.5
alter vrefn1 acmag = 0.5
alter vrefn1 acphase = 180
ac lin 1 10k 10k
set gates = $curplot
let open_loop = (v(outp) - v(outn)) / (v(xp) - v(xn))
alter vrefp1 acmag = 0
alter vrefn1 acmag = 0
alter vazp acmag = 0.5
alter vazn acmag = 0.5
alter vazn acphase = 180
ac lin 1 10k 10k
let weight = ((v(outp) - v(outn)) / {$gates}.open_loop - (v(xp) - v(xn))) / (v(azp) - v(azn))
let gm_ratio = real(weight)
echo "gm_ratio = $&gm_ratio"
alter vazp acmag = 0
alter vazn acmag = 0
alter iop acmag = 1u
alter ion acmag = 1u
alter ion acphase = 180
ac lin 1 2meg 2meg
let feedback = real((v(xp) - v(xn)) / (v(outp) - v(outn)))
echo "feedback = $&feedback"
.endc

.end
