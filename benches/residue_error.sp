* ==============================================================================
* residue_error.sp   Residue error against 16 x (VIN - VDAC)
* ==============================================================================
* Each DAC half's level is its bottom plates weighted by group, the dummy
* counting as one unit of the 32.

.subckt residue_error outp outn inp inn p4 p3 p2 p1 p0 pd n4 n3 n2 n1 n0 nd error
Berror error 0 v = (v(outp) - v(outn)) - 16 * ((v(inp) - v(inn))
+ - ((16*v(p4) + 8*v(p3) + 4*v(p2) + 2*v(p1) + v(p0) + v(pd))
+ - (16*v(n4) + 8*v(n3) + 4*v(n2) + 2*v(n1) + v(n0) + v(nd))) / 32)
.ends residue_error
