v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {============================================================
ref_decap.sch   Reference decoupling, 10 pF per rail
============================================================} 0 -600 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CVREFP[3:0] model=cap_cmim w=40.8u l=40.8u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=VREFP}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=VSS}
T {4 x 2.50 pF, within model range} 90 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=CVREFN[3:0] model=cap_cmim w=40.8u l=40.8u m=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l3 lab=VREFN}
C {lab_pin.sym} 500 30 0 1 {name=l4 lab=VSS}
T {4 x 2.50 pF, within model range} 590 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=CVCM[3:0] model=cap_cmim w=40.8u l=40.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=l5 lab=VCM}
C {lab_pin.sym} 1000 30 0 1 {name=l6 lab=VSS}
T {4 x 2.50 pF, within model range} 1090 -10 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p7 lab=VREFP}
C {iopin.sym} -280 -400 0 0 {name=p8 lab=VREFN}
C {iopin.sym} -160 -400 0 0 {name=p9 lab=VCM}
C {iopin.sym} -40 -400 0 0 {name=p10 lab=VSS}
