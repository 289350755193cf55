v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {============================================================
s1_dac.sch   First-stage DAC half
============================================================} 0 -600 0 0 0.4 0.4 {}
C {s1_switch.sym} 0 0 0 0 {name=xswitch}
C {lab_pin.sym} 120 0 0 1 {name=l1 lab=VDDD}
C {lab_pin.sym} 120 20 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 120 40 0 1 {name=l3 lab=TOP}
C {lab_pin.sym} 120 60 0 1 {name=l4 lab=VREFP}
C {lab_pin.sym} 120 80 0 1 {name=l5 lab=VREFN}
C {lab_pin.sym} 120 100 0 1 {name=l6 lab=VCM}
C {lab_pin.sym} 120 120 0 1 {name=l7 lab=bot4}
C {lab_pin.sym} 120 140 0 1 {name=l8 lab=bot3}
C {lab_pin.sym} 120 160 0 1 {name=l9 lab=bot2}
C {lab_pin.sym} 120 180 0 1 {name=l10 lab=bot1}
C {lab_pin.sym} 120 200 0 1 {name=l11 lab=bot0}
C {lab_pin.sym} 120 220 0 1 {name=l12 lab=botd}
C {lab_pin.sym} -120 0 0 0 {name=l13 lab=VIN}
C {lab_pin.sym} -120 20 0 0 {name=l14 lab=VG}
C {lab_pin.sym} -120 40 0 0 {name=l15 lab=TOPS}
C {lab_pin.sym} -120 60 0 0 {name=l16 lab=UP[4:0]}
C {lab_pin.sym} -120 80 0 0 {name=l17 lab=DN[4:0]}
C {lab_pin.sym} -120 100 0 0 {name=l18 lab=HOLD}
T {switches and drivers, schematic} -100 280 0 0 0.2 0.2 {}
C {s1_array.sym} 600 0 0 0 {name=xarray}
C {lab_pin.sym} 720 0 0 1 {name=l19 lab=bot4}
C {lab_pin.sym} 720 20 0 1 {name=l20 lab=bot3}
C {lab_pin.sym} 720 40 0 1 {name=l21 lab=bot2}
C {lab_pin.sym} 720 60 0 1 {name=l22 lab=bot1}
C {lab_pin.sym} 720 80 0 1 {name=l23 lab=bot0}
C {lab_pin.sym} 720 100 0 1 {name=l24 lab=botd}
C {lab_pin.sym} 480 0 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 480 20 0 0 {name=l26 lab=TOP}
T {capacitor array, drawn} 500 160 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p459 lab=VDDD}
C {iopin.sym} -280 -400 0 0 {name=p460 lab=VSS}
C {iopin.sym} -160 -400 0 0 {name=p461 lab=VIN}
C {ipin.sym} -40 -400 0 0 {name=p462 lab=VG}
C {iopin.sym} 80 -400 0 0 {name=p463 lab=TOP}
C {iopin.sym} 200 -400 0 0 {name=p464 lab=VREFP}
C {iopin.sym} 320 -400 0 0 {name=p465 lab=VREFN}
C {iopin.sym} 440 -400 0 0 {name=p466 lab=VCM}
C {ipin.sym} 560 -400 0 0 {name=p467 lab=TOPS}
C {ipin.sym} 680 -400 0 0 {name=p468 lab=UP[4:0]}
C {ipin.sym} 800 -400 0 0 {name=p469 lab=DN[4:0]}
C {ipin.sym} 920 -400 0 0 {name=p470 lab=HOLD}
