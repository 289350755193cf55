v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {============================================================
residue_amp.sch   Gain-of-16 residue amplifier with SC-CMFB
============================================================} -40 -320 0 0 0.4 0.4 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -120 0 0 {name=p3 lab=INP}
C {iopin.sym} -300 -80 0 0 {name=p4 lab=INN}
C {opin.sym} -300 -40 0 0 {name=p5 lab=OUTP}
C {opin.sym} -300 0 0 0 {name=p6 lab=OUTN}
C {iopin.sym} -300 40 0 0 {name=p7 lab=VCM}
C {ipin.sym} -300 80 0 0 {name=p8 lab=VBN}
C {ipin.sym} -300 120 0 0 {name=p9 lab=VBP}
C {ipin.sym} -300 160 0 0 {name=p10 lab=VBPC}
C {ipin.sym} -300 200 0 0 {name=p11 lab=HOLD}
C {ipin.sym} -300 240 0 0 {name=p12 lab=RST}
C {ipin.sym} -300 280 0 0 {name=p13 lab=AMP}
C {ipin.sym} -300 320 0 0 {name=p14 lab=REFRESH}
C {ipin.sym} -300 360 0 0 {name=p15 lab=PD}
C {ra_core.sym} 400 0 0 0 {name=xcore}
C {lab_pin.sym} 540 20 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} 540 60 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 540 100 0 1 {name=l3 lab=XP}
C {lab_pin.sym} 540 140 0 1 {name=l4 lab=XN}
C {lab_pin.sym} 540 180 0 1 {name=l5 lab=OUTP}
C {lab_pin.sym} 540 220 0 1 {name=l6 lab=OUTN}
C {lab_pin.sym} 540 260 0 1 {name=l7 lab=FP}
C {lab_pin.sym} 540 300 0 1 {name=l8 lab=FN}
C {lab_pin.sym} 540 340 0 1 {name=l9 lab=AZP}
C {lab_pin.sym} 540 380 0 1 {name=l10 lab=AZN}
C {lab_pin.sym} 540 420 0 1 {name=l11 lab=CTRL}
C {lab_pin.sym} 540 460 0 1 {name=l12 lab=RAP}
C {lab_pin.sym} 540 500 0 1 {name=l13 lab=RAN}
C {lab_pin.sym} 540 540 0 1 {name=l14 lab=RBP}
C {lab_pin.sym} 540 580 0 1 {name=l15 lab=RBN}
C {lab_pin.sym} 260 20 0 0 {name=l16 lab=VBN}
C {lab_pin.sym} 260 60 0 0 {name=l17 lab=VBP}
C {lab_pin.sym} 260 100 0 0 {name=l18 lab=VBPC}
C {lab_pin.sym} 260 140 0 0 {name=l19 lab=PDN}
C {lab_pin.sym} 260 180 0 0 {name=l20 lab=PDP}
C {ra_switch.sym} 1000 0 0 0 {name=xswitch}
C {lab_pin.sym} 1140 20 0 1 {name=l21 lab=VDDA}
C {lab_pin.sym} 1140 60 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 1140 100 0 1 {name=l23 lab=INP}
C {lab_pin.sym} 1140 140 0 1 {name=l24 lab=INN}
C {lab_pin.sym} 1140 180 0 1 {name=l25 lab=XP}
C {lab_pin.sym} 1140 220 0 1 {name=l26 lab=XN}
C {lab_pin.sym} 1140 260 0 1 {name=l27 lab=OUTP}
C {lab_pin.sym} 1140 300 0 1 {name=l28 lab=OUTN}
C {lab_pin.sym} 1140 340 0 1 {name=l29 lab=FP}
C {lab_pin.sym} 1140 380 0 1 {name=l30 lab=FN}
C {lab_pin.sym} 1140 420 0 1 {name=l31 lab=AZP}
C {lab_pin.sym} 1140 460 0 1 {name=l32 lab=AZN}
C {lab_pin.sym} 1140 500 0 1 {name=l33 lab=CTRL}
C {lab_pin.sym} 1140 540 0 1 {name=l34 lab=RAP}
C {lab_pin.sym} 1140 580 0 1 {name=l35 lab=RAN}
C {lab_pin.sym} 1140 620 0 1 {name=l36 lab=RBP}
C {lab_pin.sym} 1140 660 0 1 {name=l37 lab=RBN}
C {lab_pin.sym} 1140 700 0 1 {name=l38 lab=VCM}
C {lab_pin.sym} 1140 740 0 1 {name=l39 lab=PDN}
C {lab_pin.sym} 1140 780 0 1 {name=l40 lab=PDP}
C {lab_pin.sym} 860 20 0 0 {name=l41 lab=VBN}
C {lab_pin.sym} 860 60 0 0 {name=l42 lab=HOLD}
C {lab_pin.sym} 860 100 0 0 {name=l43 lab=RST}
C {lab_pin.sym} 860 140 0 0 {name=l44 lab=AMP}
C {lab_pin.sym} 860 180 0 0 {name=l45 lab=REFRESH}
C {lab_pin.sym} 860 220 0 0 {name=l46 lab=PD}
