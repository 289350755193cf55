* ==============================================================================
* amplifier_noise.sp   Residue amplifier output noise in amplification
* ==============================================================================

.include ../amplify_circuit.sp

.control
set num_threads=1

* The amplifier's own offset is nulled in every reset, which also takes out
* its noise well below the frame rate, so the output noise is integrated
* from 1 MHz. Stage 2 samples what is left on its bottom plates.
noise v(outp, outn) vrefp1 dec 20 1meg 10g
setplot noise2
let output_noise = onoise_total
echo "output_noise = $&output_noise"
.endc

.end
