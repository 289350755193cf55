* ==============================================================================
* top_plate.sp   Second-stage top plate for comparator benches
* ==============================================================================

* The 32 unit cells of s2_dac between its top and bottom plates, with the
* cell's own 10 fF of top-plate wiring and the 10 fF of the top level.
.subckt top_plate top bottom vss
XCU0   top    bottom cap_cmim w=2.6u l=2.6u
XCU1   top    bottom cap_cmim w=2.6u l=2.6u
XCU2   top    bottom cap_cmim w=2.6u l=2.6u
XCU3   top    bottom cap_cmim w=2.6u l=2.6u
XCU4   top    bottom cap_cmim w=2.6u l=2.6u
XCU5   top    bottom cap_cmim w=2.6u l=2.6u
XCU6   top    bottom cap_cmim w=2.6u l=2.6u
XCU7   top    bottom cap_cmim w=2.6u l=2.6u
XCU8   top    bottom cap_cmim w=2.6u l=2.6u
XCU9   top    bottom cap_cmim w=2.6u l=2.6u
XCU10  top    bottom cap_cmim w=2.6u l=2.6u
XCU11  top    bottom cap_cmim w=2.6u l=2.6u
XCU12  top    bottom cap_cmim w=2.6u l=2.6u
XCU13  top    bottom cap_cmim w=2.6u l=2.6u
XCU14  top    bottom cap_cmim w=2.6u l=2.6u
XCU15  top    bottom cap_cmim w=2.6u l=2.6u
XCU16  top    bottom cap_cmim w=2.6u l=2.6u
XCU17  top    bottom cap_cmim w=2.6u l=2.6u
XCU18  top    bottom cap_cmim w=2.6u l=2.6u
XCU19  top    bottom cap_cmim w=2.6u l=2.6u
XCU20  top    bottom cap_cmim w=2.6u l=2.6u
XCU21  top    bottom cap_cmim w=2.6u l=2.6u
XCU22  top    bottom cap_cmim w=2.6u l=2.6u
XCU23  top    bottom cap_cmim w=2.6u l=2.6u
XCU24  top    bottom cap_cmim w=2.6u l=2.6u
XCU25  top    bottom cap_cmim w=2.6u l=2.6u
XCU26  top    bottom cap_cmim w=2.6u l=2.6u
XCU27  top    bottom cap_cmim w=2.6u l=2.6u
XCU28  top    bottom cap_cmim w=2.6u l=2.6u
XCU29  top    bottom cap_cmim w=2.6u l=2.6u
XCU30  top    bottom cap_cmim w=2.6u l=2.6u
XCU31  top    bottom cap_cmim w=2.6u l=2.6u
XCWC   top    vss    cparasitic C=10f
XCWT   top    vss    cparasitic C=10f
.ends top_plate
