* ==============================================================================
* residue_error_known.sp   Residue error arithmetic on known DC levels
* ==============================================================================

.include ../../benches/residue_error.sp

* Input 0.1 V, DAC levels 0.6703125 and 0.5296875 V, output -0.6 V:
* error = -0.6 - 16 * (0.1 - 0.140625) = +0.05 V. The N half is the P half
* with VREFP and VREFN exchanged, so each group weight shows on its own.
VOUTP  outp  0  0.3
VOUTN  outn  0  0.9
VINP   inp   0  0.65
VINN   inn   0  0.55
VP4    p4    0  0.85
VP3    p3    0  0.35
VP2    p2    0  0.6
VP1    p1    0  0.85
VP0    p0    0  0.35
VPD    pd    0  0.6
VN4    n4    0  0.35
VN3    n3    0  0.85
VN2    n2    0  0.6
VN1    n1    0  0.35
VN0    n0    0  0.85
VND    nd    0  0.6

XFORWARD outp outn inp inn p4 p3 p2 p1 p0 pd n4 n3 n2 n1 n0 nd forward residue_error
XSWAPPED outn outp inn inp n4 n3 n2 n1 n0 nd p4 p3 p2 p1 p0 pd swapped residue_error

.control
op
let forward_v = v(forward)
let swapped_v = v(swapped)
echo "forward_v = $&forward_v"
echo "swapped_v = $&swapped_v"
.endc

.end
