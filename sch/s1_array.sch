v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {============================================================
s1_array.sch   First-stage capacitor array, one DAC half
============================================================} 0 -600 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CU4[15:0] model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=TOP}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=BOT4}
T {5 x 5 um unit, 38.3 fF} 90 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=CU3[7:0] model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 1 {name=l81 lab=TOP}
C {lab_pin.sym} 700 30 0 1 {name=l82 lab=BOT3}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=CU2[3:0] model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 1 {name=l161 lab=TOP}
C {lab_pin.sym} 1400 30 0 1 {name=l162 lab=BOT2}
C {sg13g2_pr/cap_cmim.sym} 2100 0 0 0 {name=CU1[1:0] model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l241 lab=TOP}
C {lab_pin.sym} 2100 30 0 1 {name=l242 lab=BOT1}
C {sg13g2_pr/cap_cmim.sym} 2800 0 0 0 {name=CU0 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 -30 0 1 {name=l321 lab=TOP}
C {lab_pin.sym} 2800 30 0 1 {name=l322 lab=BOT0}
C {sg13g2_pr/cap_cmim.sym} 3500 0 0 0 {name=CUD model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 3500 -30 0 1 {name=l401 lab=TOP}
C {lab_pin.sym} 3500 30 0 1 {name=l402 lab=BOTD}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VSS}
C {iopin.sym} -280 -400 0 0 {name=p2 lab=TOP}
C {iopin.sym} -160 -400 0 0 {name=p3 lab=BOT4}
C {iopin.sym} -40 -400 0 0 {name=p4 lab=BOT3}
C {iopin.sym} 80 -400 0 0 {name=p5 lab=BOT2}
C {iopin.sym} 200 -400 0 0 {name=p6 lab=BOT1}
C {iopin.sym} 320 -400 0 0 {name=p7 lab=BOT0}
C {iopin.sym} 440 -400 0 0 {name=p8 lab=BOTD}
