v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {============================================================
ra_core.sch   drawn core of the residue amplifier
============================================================} -40 -320 0 0 0.4 0.4 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -120 0 0 {name=p3 lab=XP}
C {iopin.sym} -300 -80 0 0 {name=p4 lab=XN}
C {opin.sym} -300 -40 0 0 {name=p5 lab=OUTP}
C {opin.sym} -300 0 0 0 {name=p6 lab=OUTN}
C {iopin.sym} -300 40 0 0 {name=p7 lab=FP}
C {iopin.sym} -300 80 0 0 {name=p8 lab=FN}
C {iopin.sym} -300 120 0 0 {name=p9 lab=AZP}
C {iopin.sym} -300 160 0 0 {name=p10 lab=AZN}
C {iopin.sym} -300 200 0 0 {name=p11 lab=CTRL}
C {iopin.sym} -300 240 0 0 {name=p12 lab=RAP}
C {iopin.sym} -300 280 0 0 {name=p13 lab=RAN}
C {iopin.sym} -300 320 0 0 {name=p14 lab=RBP}
C {iopin.sym} -300 360 0 0 {name=p15 lab=RBN}
C {ipin.sym} -300 400 0 0 {name=p16 lab=VBN}
C {ipin.sym} -300 440 0 0 {name=p17 lab=VBP}
C {ipin.sym} -300 480 0 0 {name=p18 lab=VBPC}
C {ipin.sym} -300 520 0 0 {name=p19 lab=PDN}
C {ipin.sym} -300 560 0 0 {name=p20 lab=PDP}
T {First stage} -40 60 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 240 0 0 {name=MIN1 l=0.36u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 210 0 1 {name=l1 lab=D1P}
C {lab_pin.sym} 100 240 0 0 {name=l2 lab=XN}
C {lab_pin.sym} 140 270 0 1 {name=l3 lab=TAIL}
C {lab_pin.sym} 140 240 0 1 {name=l4 lab=VSS}
T {W*L 14.4 um2 for offset} 60 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 240 0 0 {name=MIN2 l=0.36u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 210 0 1 {name=l5 lab=D1N}
C {lab_pin.sym} 380 240 0 0 {name=l6 lab=XP}
C {lab_pin.sym} 420 270 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 420 240 0 1 {name=l8 lab=VSS}
T {W*L 14.4 um2 for offset} 340 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 240 0 0 {name=MCAS1 l=0.75u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 210 0 1 {name=l9 lab=O1P}
C {lab_pin.sym} 660 240 0 0 {name=l10 lab=VBNC}
C {lab_pin.sym} 700 270 0 1 {name=l11 lab=D1P}
C {lab_pin.sym} 700 240 0 1 {name=l12 lab=VSS}
T {wide for headroom at ss_hot} 620 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 240 0 0 {name=MCAS2 l=0.75u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 210 0 1 {name=l13 lab=O1N}
C {lab_pin.sym} 940 240 0 0 {name=l14 lab=VBNC}
C {lab_pin.sym} 980 270 0 1 {name=l15 lab=D1N}
C {lab_pin.sym} 980 240 0 1 {name=l16 lab=VSS}
T {wide for headroom at ss_hot} 900 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 240 0 0 {name=MTAIL l=1u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 210 0 1 {name=l17 lab=TAIL}
C {lab_pin.sym} 1220 240 0 0 {name=l18 lab=VBN}
C {lab_pin.sym} 1260 270 0 1 {name=l19 lab=FTAIL}
C {lab_pin.sym} 1260 240 0 1 {name=l20 lab=VSS}
T {6x bias diode, 60 uA} 1180 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 240 0 0 {name=MFTAIL l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 210 0 1 {name=l21 lab=FTAIL}
C {lab_pin.sym} 1500 240 0 0 {name=l22 lab=PDN}
C {lab_pin.sym} 1540 270 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1540 240 0 1 {name=l24 lab=VSS}
T {minimum L sleep cut, under 10 mV} 1460 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 460 0 0 {name=MLF1 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 490 0 1 {name=l25 lab=VDDA}
C {lab_pin.sym} 100 460 0 0 {name=l26 lab=VBP}
C {lab_pin.sym} 140 430 0 1 {name=l27 lab=L1P}
C {lab_pin.sym} 140 460 0 1 {name=l28 lab=VDDA}
T {fixed load, carries nulling tail} 60 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 460 0 0 {name=MLF2 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 490 0 1 {name=l29 lab=VDDA}
C {lab_pin.sym} 380 460 0 0 {name=l30 lab=VBP}
C {lab_pin.sym} 420 430 0 1 {name=l31 lab=L1N}
C {lab_pin.sym} 420 460 0 1 {name=l32 lab=VDDA}
T {fixed load, carries nulling tail} 340 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 460 0 0 {name=MLC1 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 490 0 1 {name=l33 lab=VDDA}
C {lab_pin.sym} 660 460 0 0 {name=l34 lab=VBPL}
C {lab_pin.sym} 700 430 0 1 {name=l35 lab=L1P}
C {lab_pin.sym} 700 460 0 1 {name=l36 lab=VDDA}
T {CM-steered load, two thirds} 620 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 460 0 0 {name=MLC2 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 490 0 1 {name=l37 lab=VDDA}
C {lab_pin.sym} 940 460 0 0 {name=l38 lab=VBPL}
C {lab_pin.sym} 980 430 0 1 {name=l39 lab=L1N}
C {lab_pin.sym} 980 460 0 1 {name=l40 lab=VDDA}
T {CM-steered load, two thirds} 900 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 460 0 0 {name=MPC1 l=0.5u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 490 0 1 {name=l41 lab=L1P}
C {lab_pin.sym} 1220 460 0 0 {name=l42 lab=VBPC}
C {lab_pin.sym} 1260 430 0 1 {name=l43 lab=O1P}
C {lab_pin.sym} 1260 460 0 1 {name=l44 lab=VDDA}
T {load cascode, wide for headroom} 1180 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 460 0 0 {name=MPC2 l=0.5u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 490 0 1 {name=l45 lab=L1N}
C {lab_pin.sym} 1500 460 0 0 {name=l46 lab=VBPC}
C {lab_pin.sym} 1540 430 0 1 {name=l47 lab=O1N}
C {lab_pin.sym} 1540 460 0 1 {name=l48 lab=VDDA}
T {load cascode, wide for headroom} 1460 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 680 0 0 {name=MPARK1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 710 0 1 {name=l49 lab=VDDA}
C {lab_pin.sym} 100 680 0 0 {name=l50 lab=PDN}
C {lab_pin.sym} 140 650 0 1 {name=l51 lab=O1P}
C {lab_pin.sym} 140 680 0 1 {name=l52 lab=VDDA}
T {parks stage 2 off} 60 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 680 0 0 {name=MPARK2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 710 0 1 {name=l53 lab=VDDA}
C {lab_pin.sym} 380 680 0 0 {name=l54 lab=PDN}
C {lab_pin.sym} 420 650 0 1 {name=l55 lab=O1N}
C {lab_pin.sym} 420 680 0 1 {name=l56 lab=VDDA}
T {parks stage 2 off} 340 730 0 0 0.2 0.2 {}
T {Offset nulling} -40 1020 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 1200 0 0 {name=MAZ1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 1170 0 1 {name=l57 lab=D1P}
C {lab_pin.sym} 100 1200 0 0 {name=l58 lab=AZN}
C {lab_pin.sym} 140 1230 0 1 {name=l59 lab=ATAIL}
C {lab_pin.sym} 140 1200 0 1 {name=l60 lab=VSS}
T {nulling pair, gm 7 % of input pair} 60 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MAZ2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l61 lab=D1N}
C {lab_pin.sym} 380 1200 0 0 {name=l62 lab=AZP}
C {lab_pin.sym} 420 1230 0 1 {name=l63 lab=ATAIL}
C {lab_pin.sym} 420 1200 0 1 {name=l64 lab=VSS}
T {nulling pair, gm 7 % of input pair} 340 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1200 0 0 {name=MATAIL l=1u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 1170 0 1 {name=l65 lab=ATAIL}
C {lab_pin.sym} 660 1200 0 0 {name=l66 lab=VBN}
C {lab_pin.sym} 700 1230 0 1 {name=l67 lab=FTAIL}
C {lab_pin.sym} 700 1200 0 1 {name=l68 lab=VSS}
T {nulling tail, 6 uA} 620 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 1200 0 0 {name=CAZP model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 1170 0 0 {name=l69 lab=AZP}
C {lab_pin.sym} 960 1230 0 0 {name=l70 lab=VSS}
T {holds nulling, small injection} 900 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1240 1200 0 0 {name=CAZN model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1240 1170 0 0 {name=l71 lab=AZN}
C {lab_pin.sym} 1240 1230 0 0 {name=l72 lab=VSS}
T {holds nulling, small injection} 1180 1250 0 0 0.2 0.2 {}
T {Cascode bias} -40 1540 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 1720 0 0 {name=MBCP l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 1750 0 1 {name=l73 lab=VDDA}
C {lab_pin.sym} 100 1720 0 0 {name=l74 lab=VBP}
C {lab_pin.sym} 140 1690 0 1 {name=l75 lab=VBNC}
C {lab_pin.sym} 140 1720 0 1 {name=l76 lab=VDDA}
T {half the bias branch} 60 1770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1720 0 0 {name=MBC l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1690 0 1 {name=l77 lab=VBNC}
C {lab_pin.sym} 380 1720 0 0 {name=l78 lab=VBNC}
C {lab_pin.sym} 420 1750 0 1 {name=l79 lab=TAIL}
C {lab_pin.sym} 420 1720 0 1 {name=l80 lab=VSS}
T {weak diode on tail, input Vds} 340 1770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1720 0 0 {name=MBCK l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 1690 0 1 {name=l81 lab=VBNC}
C {lab_pin.sym} 660 1720 0 0 {name=l82 lab=PDP}
C {lab_pin.sym} 700 1750 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 700 1720 0 1 {name=l84 lab=VSS}
T {parks cascodes off} 620 1770 0 0 0.2 0.2 {}
T {Second stage} -40 2060 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 2240 0 0 {name=MP21 l=0.5u w=56u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 2270 0 1 {name=l85 lab=VDDA}
C {lab_pin.sym} 100 2240 0 0 {name=l86 lab=O1P}
C {lab_pin.sym} 140 2210 0 1 {name=l87 lab=OUTP}
C {lab_pin.sym} 140 2240 0 1 {name=l88 lab=VDDA}
T {wide, lifts first-stage output} 60 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2240 0 0 {name=MP22 l=0.5u w=56u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2270 0 1 {name=l89 lab=VDDA}
C {lab_pin.sym} 380 2240 0 0 {name=l90 lab=O1N}
C {lab_pin.sym} 420 2210 0 1 {name=l91 lab=OUTN}
C {lab_pin.sym} 420 2240 0 1 {name=l92 lab=VDDA}
T {wide, lifts first-stage output} 340 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 2240 0 0 {name=MN21 l=4u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 2210 0 1 {name=l93 lab=OUTP}
C {lab_pin.sym} 660 2240 0 0 {name=l94 lab=VBN}
C {lab_pin.sym} 700 2270 0 1 {name=l95 lab=F21}
C {lab_pin.sym} 700 2240 0 1 {name=l96 lab=VSS}
T {long for gain} 620 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2240 0 0 {name=MN22 l=4u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2210 0 1 {name=l97 lab=OUTN}
C {lab_pin.sym} 940 2240 0 0 {name=l98 lab=VBN}
C {lab_pin.sym} 980 2270 0 1 {name=l99 lab=F22}
C {lab_pin.sym} 980 2240 0 1 {name=l100 lab=VSS}
T {long for gain} 900 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 2240 0 0 {name=MF21 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 2210 0 1 {name=l101 lab=F21}
C {lab_pin.sym} 1220 2240 0 0 {name=l102 lab=PDN}
C {lab_pin.sym} 1260 2270 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 1260 2240 0 1 {name=l104 lab=VSS}
T {minimum L sleep cut} 1180 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 2240 0 0 {name=MF22 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 2210 0 1 {name=l105 lab=F22}
C {lab_pin.sym} 1500 2240 0 0 {name=l106 lab=PDN}
C {lab_pin.sym} 1540 2270 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 1540 2240 0 1 {name=l108 lab=VSS}
T {minimum L sleep cut} 1460 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 120 2460 0 0 {name=RZ1 w=0.5e-6 l=6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 2430 0 0 {name=l109 lab=O1P}
C {lab_pin.sym} 120 2490 0 0 {name=l110 lab=ZP}
T {nulling, zero to left half} 60 2510 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 2460 0 0 {name=RZ2 w=0.5e-6 l=6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 2430 0 0 {name=l111 lab=O1N}
C {lab_pin.sym} 400 2490 0 0 {name=l112 lab=ZN}
T {nulling, zero to left half} 340 2510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 680 2460 0 0 {name=CC1 model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 680 2430 0 0 {name=l113 lab=ZP}
C {lab_pin.sym} 680 2490 0 0 {name=l114 lab=OUTP}
T {Miller, loop crossing 9 to 17 MHz} 620 2510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 2460 0 0 {name=CC2 model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 2430 0 0 {name=l115 lab=ZN}
C {lab_pin.sym} 960 2490 0 0 {name=l116 lab=OUTN}
T {Miller, loop crossing 9 to 17 MHz} 900 2510 0 0 0.2 0.2 {}
T {Feedback capacitors} -40 2800 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 120 2980 0 0 {name=CFP[1:0] model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 2950 0 0 {name=l117 lab=XP}
C {lab_pin.sym} 120 3010 0 0 {name=l118 lab=FP}
T {two DAC units, gain 16} 60 3030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 2980 0 0 {name=CFN[1:0] model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 2950 0 0 {name=l119 lab=XN}
C {lab_pin.sym} 400 3010 0 0 {name=l120 lab=FN}
T {two DAC units, gain 16} 340 3030 0 0 0.2 0.2 {}
T {Common-mode feedback} -40 3320 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 120 3500 0 0 {name=CSP model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 3470 0 0 {name=l121 lab=CTRL}
C {lab_pin.sym} 120 3530 0 0 {name=l122 lab=OUTP}
T {sense, one DAC unit} 60 3550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 3500 0 0 {name=CSN model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 3470 0 0 {name=l123 lab=CTRL}
C {lab_pin.sym} 400 3530 0 0 {name=l124 lab=OUTN}
T {sense, one DAC unit} 340 3550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 680 3500 0 0 {name=CRP model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 680 3470 0 0 {name=l125 lab=RBP}
C {lab_pin.sym} 680 3530 0 0 {name=l126 lab=RAP}
T {refresh, equal to sense} 620 3550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 3500 0 0 {name=CRN model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 3470 0 0 {name=l127 lab=RBN}
C {lab_pin.sym} 960 3530 0 0 {name=l128 lab=RAN}
T {refresh, equal to sense} 900 3550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1240 3500 0 0 {name=CCT model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1240 3470 0 0 {name=l129 lab=CTRL}
C {lab_pin.sym} 1240 3530 0 0 {name=l130 lab=VSS}
T {slows CM loop, keeps DC} 1180 3550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 3500 0 0 {name=MCM l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 3470 0 1 {name=l131 lab=VBPL}
C {lab_pin.sym} 1500 3500 0 0 {name=l132 lab=CTRL}
C {lab_pin.sym} 1540 3530 0 1 {name=l133 lab=FCM}
C {lab_pin.sym} 1540 3500 0 1 {name=l134 lab=VSS}
T {copy of bias diode} 1460 3550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 3720 0 0 {name=MFCM l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 3690 0 1 {name=l135 lab=FCM}
C {lab_pin.sym} 100 3720 0 0 {name=l136 lab=PDN}
C {lab_pin.sym} 140 3750 0 1 {name=l137 lab=VSS}
C {lab_pin.sym} 140 3720 0 1 {name=l138 lab=VSS}
T {minimum L sleep cut} 60 3770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3720 0 0 {name=MCMD l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 3750 0 1 {name=l139 lab=VDDA}
C {lab_pin.sym} 380 3720 0 0 {name=l140 lab=VBPL}
C {lab_pin.sym} 420 3690 0 1 {name=l141 lab=VBPL}
C {lab_pin.sym} 420 3720 0 1 {name=l142 lab=VDDA}
T {diode, short for CM phase} 340 3770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 3720 0 0 {name=MCMK l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 3750 0 1 {name=l143 lab=VDDA}
C {lab_pin.sym} 660 3720 0 0 {name=l144 lab=PDN}
C {lab_pin.sym} 700 3690 0 1 {name=l145 lab=VBPL}
C {lab_pin.sym} 700 3720 0 1 {name=l146 lab=VDDA}
T {parks steered loads off} 620 3770 0 0 0.2 0.2 {}
