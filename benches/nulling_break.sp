* ==============================================================================
* nulling_break.sp   Offset nulling loop broken at the nulling gates
* ==============================================================================
* Included after amplify_circuit.sp. DC passes through 1 Mohm and AC comes
* from its own source through 1 uF. The switch side keeps a replica of the
* gate capacitor.

XCZP    azsp 0 cap_cmim w=10e-6 l=10e-6 m=1
XCZN    azsn 0 cap_cmim w=10e-6 l=10e-6 m=1
RBZP    azsp azp 1meg noisy=0
RBZN    azsn azn 1meg noisy=0
CBZP    azp  azacp 1u
CBZN    azn  azacn 1u
VAZP    azacp 0 dc 0 ac 0
VAZN    azacn 0 dc 0 ac 0

* the switch side has no other DC path while the nulling switches are open
RZDP    azsp vcm 10meg noisy=0
RZDN    azsn vcm 10meg noisy=0
