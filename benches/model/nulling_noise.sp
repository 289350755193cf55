* ==============================================================================
* nulling_noise.sp   Noise held on the nulling capacitors at the end of reset
* ==============================================================================

.include ../amplify_circuit.sp

* nulling loop closed through its switches
VJZP    azsp azp 0
VJZN    azsn azn 0

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Reset phase
* ------------------------------------------------------------------------------
* Stage 2 converts during reset, so its bottom plates leave the outputs and
* are parked here.
let supply = @vddd[dc]
alter vamp dc = 0
alter vhold dc = $&supply
alter vrst dc = $&supply
alter vsam2 dc = 0
alter vpark2 dc = $&supply

* The same noise stays on the outputs through amplification below about
* 1 MHz and cancels there, so the held noise is integrated from 1 MHz, as
* the amplifier's own.
noise v(azp, azn) vrefp1 dec 20 1meg 10g
setplot noise2
let hold_noise = onoise_total
echo "hold_noise = $&hold_noise"
.endc

.end
