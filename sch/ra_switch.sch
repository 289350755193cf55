v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {============================================================
ra_switch.sch   residue amplifier switches and drivers
============================================================} -40 -320 0 0 0.4 0.4 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -120 0 0 {name=p3 lab=INP}
C {iopin.sym} -300 -80 0 0 {name=p4 lab=INN}
C {iopin.sym} -300 -40 0 0 {name=p5 lab=XP}
C {iopin.sym} -300 0 0 0 {name=p6 lab=XN}
C {iopin.sym} -300 40 0 0 {name=p7 lab=OUTP}
C {iopin.sym} -300 80 0 0 {name=p8 lab=OUTN}
C {iopin.sym} -300 120 0 0 {name=p9 lab=FP}
C {iopin.sym} -300 160 0 0 {name=p10 lab=FN}
C {iopin.sym} -300 200 0 0 {name=p11 lab=AZP}
C {iopin.sym} -300 240 0 0 {name=p12 lab=AZN}
C {iopin.sym} -300 280 0 0 {name=p13 lab=CTRL}
C {iopin.sym} -300 320 0 0 {name=p14 lab=RAP}
C {iopin.sym} -300 360 0 0 {name=p15 lab=RAN}
C {iopin.sym} -300 400 0 0 {name=p16 lab=RBP}
C {iopin.sym} -300 440 0 0 {name=p17 lab=RBN}
C {iopin.sym} -300 480 0 0 {name=p18 lab=VCM}
C {opin.sym} -300 520 0 0 {name=p19 lab=PDN}
C {opin.sym} -300 560 0 0 {name=p20 lab=PDP}
C {ipin.sym} -300 600 0 0 {name=p21 lab=VBN}
C {ipin.sym} -300 640 0 0 {name=p22 lab=HOLD}
C {ipin.sym} -300 680 0 0 {name=p23 lab=RST}
C {ipin.sym} -300 720 0 0 {name=p24 lab=AMP}
C {ipin.sym} -300 760 0 0 {name=p25 lab=REFRESH}
C {ipin.sym} -300 800 0 0 {name=p26 lab=PD}
T {Input, hold and feedback switches} -40 60 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 240 0 0 {name=MSI1N l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 210 0 1 {name=l1 lab=INP}
C {lab_pin.sym} 100 240 0 0 {name=l2 lab=AMPON}
C {lab_pin.sym} 140 270 0 1 {name=l3 lab=XP}
C {lab_pin.sym} 140 240 0 1 {name=l4 lab=VSS}
T {isolation, 3.8 kohm at ss_cold} 60 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 240 0 0 {name=MSI1P l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l5 lab=INP}
C {lab_pin.sym} 380 240 0 0 {name=l6 lab=AMPOFF}
C {lab_pin.sym} 420 210 0 1 {name=l7 lab=XP}
C {lab_pin.sym} 420 240 0 1 {name=l8 lab=VDDA}
T {isolation, 3.8 kohm at ss_cold} 340 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 240 0 0 {name=MSI2N l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 210 0 1 {name=l9 lab=INN}
C {lab_pin.sym} 660 240 0 0 {name=l10 lab=AMPON}
C {lab_pin.sym} 700 270 0 1 {name=l11 lab=XN}
C {lab_pin.sym} 700 240 0 1 {name=l12 lab=VSS}
T {isolation, 3.8 kohm at ss_cold} 620 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 240 0 0 {name=MSI2P l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 270 0 1 {name=l13 lab=INN}
C {lab_pin.sym} 940 240 0 0 {name=l14 lab=AMPOFF}
C {lab_pin.sym} 980 210 0 1 {name=l15 lab=XN}
C {lab_pin.sym} 980 240 0 1 {name=l16 lab=VDDA}
T {isolation, 3.8 kohm at ss_cold} 900 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 240 0 0 {name=MSH1N l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 210 0 1 {name=l17 lab=XP}
C {lab_pin.sym} 1220 240 0 0 {name=l18 lab=HOLDON}
C {lab_pin.sym} 1260 270 0 1 {name=l19 lab=VCM}
C {lab_pin.sym} 1260 240 0 1 {name=l20 lab=VSS}
T {hold, small injection} 1180 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 240 0 0 {name=MSH1P l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 270 0 1 {name=l21 lab=XP}
C {lab_pin.sym} 1500 240 0 0 {name=l22 lab=HOLDOFF}
C {lab_pin.sym} 1540 210 0 1 {name=l23 lab=VCM}
C {lab_pin.sym} 1540 240 0 1 {name=l24 lab=VDDA}
T {hold, small injection} 1460 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 460 0 0 {name=MSH2N l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 430 0 1 {name=l25 lab=XN}
C {lab_pin.sym} 100 460 0 0 {name=l26 lab=HOLDON}
C {lab_pin.sym} 140 490 0 1 {name=l27 lab=VCM}
C {lab_pin.sym} 140 460 0 1 {name=l28 lab=VSS}
T {hold, small injection} 60 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 460 0 0 {name=MSH2P l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 490 0 1 {name=l29 lab=XN}
C {lab_pin.sym} 380 460 0 0 {name=l30 lab=HOLDOFF}
C {lab_pin.sym} 420 430 0 1 {name=l31 lab=VCM}
C {lab_pin.sym} 420 460 0 1 {name=l32 lab=VDDA}
T {hold, small injection} 340 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 460 0 0 {name=MSF1N l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 430 0 1 {name=l33 lab=FP}
C {lab_pin.sym} 660 460 0 0 {name=l34 lab=AMPON}
C {lab_pin.sym} 700 490 0 1 {name=l35 lab=OUTP}
C {lab_pin.sym} 700 460 0 1 {name=l36 lab=VSS}
T {Cf to output} 620 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 460 0 0 {name=MSF1P l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 490 0 1 {name=l37 lab=FP}
C {lab_pin.sym} 940 460 0 0 {name=l38 lab=AMPOFF}
C {lab_pin.sym} 980 430 0 1 {name=l39 lab=OUTP}
C {lab_pin.sym} 980 460 0 1 {name=l40 lab=VDDA}
T {Cf to output} 900 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 460 0 0 {name=MSF2N l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 430 0 1 {name=l41 lab=FN}
C {lab_pin.sym} 1220 460 0 0 {name=l42 lab=AMPON}
C {lab_pin.sym} 1260 490 0 1 {name=l43 lab=OUTN}
C {lab_pin.sym} 1260 460 0 1 {name=l44 lab=VSS}
T {Cf to output} 1180 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 460 0 0 {name=MSF2P l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 490 0 1 {name=l45 lab=FN}
C {lab_pin.sym} 1500 460 0 0 {name=l46 lab=AMPOFF}
C {lab_pin.sym} 1540 430 0 1 {name=l47 lab=OUTN}
C {lab_pin.sym} 1540 460 0 1 {name=l48 lab=VDDA}
T {Cf to output} 1460 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 680 0 0 {name=MSR1N l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 650 0 1 {name=l49 lab=FP}
C {lab_pin.sym} 100 680 0 0 {name=l50 lab=RSTON}
C {lab_pin.sym} 140 710 0 1 {name=l51 lab=VCM}
C {lab_pin.sym} 140 680 0 1 {name=l52 lab=VSS}
T {Cf reset} 60 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 680 0 0 {name=MSR1P l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 710 0 1 {name=l53 lab=FP}
C {lab_pin.sym} 380 680 0 0 {name=l54 lab=RSTOFF}
C {lab_pin.sym} 420 650 0 1 {name=l55 lab=VCM}
C {lab_pin.sym} 420 680 0 1 {name=l56 lab=VDDA}
T {Cf reset} 340 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 680 0 0 {name=MSR2N l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 650 0 1 {name=l57 lab=FN}
C {lab_pin.sym} 660 680 0 0 {name=l58 lab=RSTON}
C {lab_pin.sym} 700 710 0 1 {name=l59 lab=VCM}
C {lab_pin.sym} 700 680 0 1 {name=l60 lab=VSS}
T {Cf reset} 620 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 680 0 0 {name=MSR2P l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 710 0 1 {name=l61 lab=FN}
C {lab_pin.sym} 940 680 0 0 {name=l62 lab=RSTOFF}
C {lab_pin.sym} 980 650 0 1 {name=l63 lab=VCM}
C {lab_pin.sym} 980 680 0 1 {name=l64 lab=VDDA}
T {Cf reset} 900 730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1240 680 0 0 {name=CW5 model=cparasitic C=10f}
C {lab_pin.sym} 1240 650 0 0 {name=l65 lab=XP}
C {lab_pin.sym} 1240 710 0 0 {name=l66 lab=VSS}
T {shielded input route} 1180 730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1520 680 0 0 {name=CW6 model=cparasitic C=10f}
C {lab_pin.sym} 1520 650 0 0 {name=l67 lab=XN}
C {lab_pin.sym} 1520 710 0 0 {name=l68 lab=VSS}
T {shielded input route} 1460 730 0 0 0.2 0.2 {}
T {Offset nulling switches} -40 1020 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 1200 0 0 {name=MSZ1N l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 1170 0 1 {name=l69 lab=AZP}
C {lab_pin.sym} 100 1200 0 0 {name=l70 lab=HOLDON}
C {lab_pin.sym} 140 1230 0 1 {name=l71 lab=OUTP}
C {lab_pin.sym} 140 1200 0 1 {name=l72 lab=VSS}
T {nulling switch} 60 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=MSZ1P l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l73 lab=AZP}
C {lab_pin.sym} 380 1200 0 0 {name=l74 lab=HOLDOFF}
C {lab_pin.sym} 420 1230 0 1 {name=l75 lab=OUTP}
C {lab_pin.sym} 420 1200 0 1 {name=l76 lab=VDDA}
T {nulling switch} 340 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1200 0 0 {name=MSZ2N l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 1170 0 1 {name=l77 lab=AZN}
C {lab_pin.sym} 660 1200 0 0 {name=l78 lab=HOLDON}
C {lab_pin.sym} 700 1230 0 1 {name=l79 lab=OUTN}
C {lab_pin.sym} 700 1200 0 1 {name=l80 lab=VSS}
T {nulling switch} 620 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1200 0 0 {name=MSZ2P l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1170 0 1 {name=l81 lab=AZN}
C {lab_pin.sym} 940 1200 0 0 {name=l82 lab=HOLDOFF}
C {lab_pin.sym} 980 1230 0 1 {name=l83 lab=OUTN}
C {lab_pin.sym} 980 1200 0 1 {name=l84 lab=VDDA}
T {nulling switch} 900 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1200 0 0 {name=MSZK1N l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1170 0 1 {name=l85 lab=AZP}
C {lab_pin.sym} 1220 1200 0 0 {name=l86 lab=PDP}
C {lab_pin.sym} 1260 1230 0 1 {name=l87 lab=VCM}
C {lab_pin.sym} 1260 1200 0 1 {name=l88 lab=VSS}
T {sleep park} 1180 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 1200 0 0 {name=MSZK1P l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 1170 0 1 {name=l89 lab=AZP}
C {lab_pin.sym} 1500 1200 0 0 {name=l90 lab=PDN}
C {lab_pin.sym} 1540 1230 0 1 {name=l91 lab=VCM}
C {lab_pin.sym} 1540 1200 0 1 {name=l92 lab=VDDA}
T {sleep park} 1460 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 1420 0 0 {name=MSZK2N l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 1390 0 1 {name=l93 lab=AZN}
C {lab_pin.sym} 100 1420 0 0 {name=l94 lab=PDP}
C {lab_pin.sym} 140 1450 0 1 {name=l95 lab=VCM}
C {lab_pin.sym} 140 1420 0 1 {name=l96 lab=VSS}
T {sleep park} 60 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1420 0 0 {name=MSZK2P l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1390 0 1 {name=l97 lab=AZN}
C {lab_pin.sym} 380 1420 0 0 {name=l98 lab=PDN}
C {lab_pin.sym} 420 1450 0 1 {name=l99 lab=VCM}
C {lab_pin.sym} 420 1420 0 1 {name=l100 lab=VDDA}
T {sleep park} 340 1470 0 0 0.2 0.2 {}
T {Sleep park} -40 1760 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 1940 0 0 {name=MSK1N l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 1910 0 1 {name=l101 lab=OUTP}
C {lab_pin.sym} 100 1940 0 0 {name=l102 lab=PDP}
C {lab_pin.sym} 140 1970 0 1 {name=l103 lab=VCM}
C {lab_pin.sym} 140 1940 0 1 {name=l104 lab=VSS}
T {sleep park} 60 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1940 0 0 {name=MSK1P l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1970 0 1 {name=l105 lab=OUTP}
C {lab_pin.sym} 380 1940 0 0 {name=l106 lab=PDN}
C {lab_pin.sym} 420 1910 0 1 {name=l107 lab=VCM}
C {lab_pin.sym} 420 1940 0 1 {name=l108 lab=VDDA}
T {sleep park} 340 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1940 0 0 {name=MSK2N l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 1910 0 1 {name=l109 lab=OUTN}
C {lab_pin.sym} 660 1940 0 0 {name=l110 lab=PDP}
C {lab_pin.sym} 700 1970 0 1 {name=l111 lab=VCM}
C {lab_pin.sym} 700 1940 0 1 {name=l112 lab=VSS}
T {sleep park} 620 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1940 0 0 {name=MSK2P l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1970 0 1 {name=l113 lab=OUTN}
C {lab_pin.sym} 940 1940 0 0 {name=l114 lab=PDN}
C {lab_pin.sym} 980 1910 0 1 {name=l115 lab=VCM}
C {lab_pin.sym} 980 1940 0 1 {name=l116 lab=VDDA}
T {sleep park} 900 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1940 0 0 {name=MSCK l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1910 0 1 {name=l117 lab=CTRL}
C {lab_pin.sym} 1220 1940 0 0 {name=l118 lab=PDP}
C {lab_pin.sym} 1260 1970 0 1 {name=l119 lab=VCM}
C {lab_pin.sym} 1260 1940 0 1 {name=l120 lab=VSS}
T {sleep discharge, low leak} 1180 1990 0 0 0.2 0.2 {}
T {Common-mode refresh switches} -40 2280 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 2460 0 0 {name=MSA1N l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 2430 0 1 {name=l121 lab=RAP}
C {lab_pin.sym} 100 2460 0 0 {name=l122 lab=R1ON}
C {lab_pin.sym} 140 2490 0 1 {name=l123 lab=VCM}
C {lab_pin.sym} 140 2460 0 1 {name=l124 lab=VSS}
T {refresh to VCM} 60 2510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2460 0 0 {name=MSA1P l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2490 0 1 {name=l125 lab=RAP}
C {lab_pin.sym} 380 2460 0 0 {name=l126 lab=R1OFF}
C {lab_pin.sym} 420 2430 0 1 {name=l127 lab=VCM}
C {lab_pin.sym} 420 2460 0 1 {name=l128 lab=VDDA}
T {refresh to VCM} 340 2510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 2460 0 0 {name=MSA2N l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 2430 0 1 {name=l129 lab=RAN}
C {lab_pin.sym} 660 2460 0 0 {name=l130 lab=R1ON}
C {lab_pin.sym} 700 2490 0 1 {name=l131 lab=VCM}
C {lab_pin.sym} 700 2460 0 1 {name=l132 lab=VSS}
T {refresh to VCM} 620 2510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2460 0 0 {name=MSA2P l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2490 0 1 {name=l133 lab=RAN}
C {lab_pin.sym} 940 2460 0 0 {name=l134 lab=R1OFF}
C {lab_pin.sym} 980 2430 0 1 {name=l135 lab=VCM}
C {lab_pin.sym} 980 2460 0 1 {name=l136 lab=VDDA}
T {refresh to VCM} 900 2510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 2460 0 0 {name=MSO1N l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 2430 0 1 {name=l137 lab=RAP}
C {lab_pin.sym} 1220 2460 0 0 {name=l138 lab=R1OFF}
C {lab_pin.sym} 1260 2490 0 1 {name=l139 lab=OUTP}
C {lab_pin.sym} 1260 2460 0 1 {name=l140 lab=VSS}
T {refresh to output} 1180 2510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 2460 0 0 {name=MSO1P l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 2490 0 1 {name=l141 lab=RAP}
C {lab_pin.sym} 1500 2460 0 0 {name=l142 lab=R1ON}
C {lab_pin.sym} 1540 2430 0 1 {name=l143 lab=OUTP}
C {lab_pin.sym} 1540 2460 0 1 {name=l144 lab=VDDA}
T {refresh to output} 1460 2510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 2680 0 0 {name=MSO2N l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 2650 0 1 {name=l145 lab=RAN}
C {lab_pin.sym} 100 2680 0 0 {name=l146 lab=R1OFF}
C {lab_pin.sym} 140 2710 0 1 {name=l147 lab=OUTN}
C {lab_pin.sym} 140 2680 0 1 {name=l148 lab=VSS}
T {refresh to output} 60 2730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2680 0 0 {name=MSO2P l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2710 0 1 {name=l149 lab=RAN}
C {lab_pin.sym} 380 2680 0 0 {name=l150 lab=R1ON}
C {lab_pin.sym} 420 2650 0 1 {name=l151 lab=OUTN}
C {lab_pin.sym} 420 2680 0 1 {name=l152 lab=VDDA}
T {refresh to output} 340 2730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 2680 0 0 {name=MSB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 2650 0 1 {name=l153 lab=RBP}
C {lab_pin.sym} 660 2680 0 0 {name=l154 lab=REFON}
C {lab_pin.sym} 700 2710 0 1 {name=l155 lab=VBN}
C {lab_pin.sym} 700 2680 0 1 {name=l156 lab=VSS}
T {passes VBN, NMOS only} 620 2730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2680 0 0 {name=MSB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2650 0 1 {name=l157 lab=RBN}
C {lab_pin.sym} 940 2680 0 0 {name=l158 lab=REFON}
C {lab_pin.sym} 980 2710 0 1 {name=l159 lab=VBN}
C {lab_pin.sym} 980 2680 0 1 {name=l160 lab=VSS}
T {passes VBN, NMOS only} 900 2730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 2680 0 0 {name=MSC1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 2650 0 1 {name=l161 lab=RBP}
C {lab_pin.sym} 1220 2680 0 0 {name=l162 lab=REFOFF}
C {lab_pin.sym} 1260 2710 0 1 {name=l163 lab=CTRL}
C {lab_pin.sym} 1260 2680 0 1 {name=l164 lab=VSS}
T {passes CTRL, NMOS only} 1180 2730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 2680 0 0 {name=MSC2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 2650 0 1 {name=l165 lab=RBN}
C {lab_pin.sym} 1500 2680 0 0 {name=l166 lab=REFOFF}
C {lab_pin.sym} 1540 2710 0 1 {name=l167 lab=CTRL}
C {lab_pin.sym} 1540 2680 0 1 {name=l168 lab=VSS}
T {passes CTRL, NMOS only} 1460 2730 0 0 0.2 0.2 {}
T {Switch drivers} -40 3020 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 3200 0 0 {name=MIPDP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 3230 0 1 {name=l169 lab=VDDA}
C {lab_pin.sym} 100 3200 0 0 {name=l170 lab=PD}
C {lab_pin.sym} 140 3170 0 1 {name=l171 lab=PDN}
C {lab_pin.sym} 140 3200 0 1 {name=l172 lab=VDDA}
T {driver, small sleep leak} 60 3250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3200 0 0 {name=MIPDN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 3170 0 1 {name=l173 lab=PDN}
C {lab_pin.sym} 380 3200 0 0 {name=l174 lab=PD}
C {lab_pin.sym} 420 3230 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 420 3200 0 1 {name=l176 lab=VSS}
T {driver, small sleep leak} 340 3250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 3200 0 0 {name=MIPD2P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 3230 0 1 {name=l177 lab=VDDA}
C {lab_pin.sym} 660 3200 0 0 {name=l178 lab=PDN}
C {lab_pin.sym} 700 3170 0 1 {name=l179 lab=PDP}
C {lab_pin.sym} 700 3200 0 1 {name=l180 lab=VDDA}
T {driver, small sleep leak} 620 3250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 3200 0 0 {name=MIPD2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 3170 0 1 {name=l181 lab=PDP}
C {lab_pin.sym} 940 3200 0 0 {name=l182 lab=PDN}
C {lab_pin.sym} 980 3230 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 980 3200 0 1 {name=l184 lab=VSS}
T {driver, small sleep leak} 900 3250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 3200 0 0 {name=MIAMPP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 3230 0 1 {name=l185 lab=VDDA}
C {lab_pin.sym} 1220 3200 0 0 {name=l186 lab=AMP}
C {lab_pin.sym} 1260 3170 0 1 {name=l187 lab=AMPB}
C {lab_pin.sym} 1260 3200 0 1 {name=l188 lab=VDDA}
T {driver, small sleep leak} 1180 3250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 3200 0 0 {name=MIAMPN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 3170 0 1 {name=l189 lab=AMPB}
C {lab_pin.sym} 1500 3200 0 0 {name=l190 lab=AMP}
C {lab_pin.sym} 1540 3230 0 1 {name=l191 lab=VSS}
C {lab_pin.sym} 1540 3200 0 1 {name=l192 lab=VSS}
T {driver, small sleep leak} 1460 3250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 3420 0 0 {name=MGAMPPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 3450 0 1 {name=l193 lab=VDDA}
C {lab_pin.sym} 100 3420 0 0 {name=l194 lab=AMPB}
C {lab_pin.sym} 140 3390 0 1 {name=l195 lab=MGAMP_M}
C {lab_pin.sym} 140 3420 0 1 {name=l196 lab=VDDA}
T {series pull-up} 60 3470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3420 0 0 {name=MGAMPPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 3450 0 1 {name=l197 lab=MGAMP_M}
C {lab_pin.sym} 380 3420 0 0 {name=l198 lab=PDP}
C {lab_pin.sym} 420 3390 0 1 {name=l199 lab=MGAMP_M2}
C {lab_pin.sym} 420 3420 0 1 {name=l200 lab=VDDA}
T {series pull-up} 340 3470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 3420 0 0 {name=MGAMPNA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 3390 0 1 {name=l201 lab=AMPON}
C {lab_pin.sym} 660 3420 0 0 {name=l202 lab=AMPB}
C {lab_pin.sym} 700 3450 0 1 {name=l203 lab=VSS}
C {lab_pin.sym} 700 3420 0 1 {name=l204 lab=VSS}
T {driver, small sleep leak} 620 3470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 3420 0 0 {name=MGAMPNB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 3390 0 1 {name=l205 lab=AMPON}
C {lab_pin.sym} 940 3420 0 0 {name=l206 lab=PDP}
C {lab_pin.sym} 980 3450 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 980 3420 0 1 {name=l208 lab=VSS}
T {driver, small sleep leak} 900 3470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 3420 0 0 {name=MIAMP2P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 3450 0 1 {name=l209 lab=VDDA}
C {lab_pin.sym} 1220 3420 0 0 {name=l210 lab=AMPON}
C {lab_pin.sym} 1260 3390 0 1 {name=l211 lab=AMPOFF}
C {lab_pin.sym} 1260 3420 0 1 {name=l212 lab=VDDA}
T {driver, small sleep leak} 1180 3470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 3420 0 0 {name=MIAMP2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 3390 0 1 {name=l213 lab=AMPOFF}
C {lab_pin.sym} 1500 3420 0 0 {name=l214 lab=AMPON}
C {lab_pin.sym} 1540 3450 0 1 {name=l215 lab=VSS}
C {lab_pin.sym} 1540 3420 0 1 {name=l216 lab=VSS}
T {driver, small sleep leak} 1460 3470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 3420 0 0 {name=MGAMPPC l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 3450 0 1 {name=l321 lab=MGAMP_M2}
C {lab_pin.sym} 1780 3420 0 0 {name=l322 lab=RSTON}
C {lab_pin.sym} 1820 3390 0 1 {name=l323 lab=AMPON}
C {lab_pin.sym} 1820 3420 0 1 {name=l324 lab=VDDA}
T {series pull-up, AMP waits for reset off} 1740 3470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 3420 0 0 {name=MGAMPNC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 3390 0 1 {name=l325 lab=AMPON}
C {lab_pin.sym} 2060 3420 0 0 {name=l326 lab=RSTON}
C {lab_pin.sym} 2100 3450 0 1 {name=l327 lab=VSS}
C {lab_pin.sym} 2100 3420 0 1 {name=l328 lab=VSS}
T {RSTON holds AMPON low} 2020 3470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 3640 0 0 {name=MGHOLDPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 3670 0 1 {name=l217 lab=VDDA}
C {lab_pin.sym} 100 3640 0 0 {name=l218 lab=HOLD}
C {lab_pin.sym} 140 3610 0 1 {name=l219 lab=MGHOLD_M}
C {lab_pin.sym} 140 3640 0 1 {name=l220 lab=VDDA}
T {series pull-up} 60 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3640 0 0 {name=MGHOLDPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 3670 0 1 {name=l221 lab=MGHOLD_M}
C {lab_pin.sym} 380 3640 0 0 {name=l222 lab=PDP}
C {lab_pin.sym} 420 3610 0 1 {name=l223 lab=HOLDOFF}
C {lab_pin.sym} 420 3640 0 1 {name=l224 lab=VDDA}
T {series pull-up} 340 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 3640 0 0 {name=MGHOLDNA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 3610 0 1 {name=l225 lab=HOLDOFF}
C {lab_pin.sym} 660 3640 0 0 {name=l226 lab=HOLD}
C {lab_pin.sym} 700 3670 0 1 {name=l227 lab=VSS}
C {lab_pin.sym} 700 3640 0 1 {name=l228 lab=VSS}
T {driver, small sleep leak} 620 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 3640 0 0 {name=MGHOLDNB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 3610 0 1 {name=l229 lab=HOLDOFF}
C {lab_pin.sym} 940 3640 0 0 {name=l230 lab=PDP}
C {lab_pin.sym} 980 3670 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 980 3640 0 1 {name=l232 lab=VSS}
T {driver, small sleep leak} 900 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 3640 0 0 {name=MIHOLDP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 3670 0 1 {name=l233 lab=VDDA}
C {lab_pin.sym} 1220 3640 0 0 {name=l234 lab=HOLDOFF}
C {lab_pin.sym} 1260 3610 0 1 {name=l235 lab=HOLDON}
C {lab_pin.sym} 1260 3640 0 1 {name=l236 lab=VDDA}
T {driver, small sleep leak} 1180 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 3640 0 0 {name=MIHOLDN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 3610 0 1 {name=l237 lab=HOLDON}
C {lab_pin.sym} 1500 3640 0 0 {name=l238 lab=HOLDOFF}
C {lab_pin.sym} 1540 3670 0 1 {name=l239 lab=VSS}
C {lab_pin.sym} 1540 3640 0 1 {name=l240 lab=VSS}
T {driver, small sleep leak} 1460 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 3860 0 0 {name=MGRSTPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 3890 0 1 {name=l241 lab=VDDA}
C {lab_pin.sym} 100 3860 0 0 {name=l242 lab=RST}
C {lab_pin.sym} 140 3830 0 1 {name=l243 lab=MGRST_M}
C {lab_pin.sym} 140 3860 0 1 {name=l244 lab=VDDA}
T {series pull-up} 60 3910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3860 0 0 {name=MGRSTPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 3890 0 1 {name=l245 lab=MGRST_M}
C {lab_pin.sym} 380 3860 0 0 {name=l246 lab=PDP}
C {lab_pin.sym} 420 3830 0 1 {name=l247 lab=RSTOFF}
C {lab_pin.sym} 420 3860 0 1 {name=l248 lab=VDDA}
T {series pull-up} 340 3910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 3860 0 0 {name=MGRSTNA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 3830 0 1 {name=l249 lab=RSTOFF}
C {lab_pin.sym} 660 3860 0 0 {name=l250 lab=RST}
C {lab_pin.sym} 700 3890 0 1 {name=l251 lab=VSS}
C {lab_pin.sym} 700 3860 0 1 {name=l252 lab=VSS}
T {driver, small sleep leak} 620 3910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 3860 0 0 {name=MGRSTNB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 3830 0 1 {name=l253 lab=RSTOFF}
C {lab_pin.sym} 940 3860 0 0 {name=l254 lab=PDP}
C {lab_pin.sym} 980 3890 0 1 {name=l255 lab=VSS}
C {lab_pin.sym} 980 3860 0 1 {name=l256 lab=VSS}
T {driver, small sleep leak} 900 3910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 3860 0 0 {name=MIRSTP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 3890 0 1 {name=l257 lab=VDDA}
C {lab_pin.sym} 1220 3860 0 0 {name=l258 lab=RSTOFF}
C {lab_pin.sym} 1260 3830 0 1 {name=l259 lab=RSTON}
C {lab_pin.sym} 1260 3860 0 1 {name=l260 lab=VDDA}
T {driver, small sleep leak} 1180 3910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 3860 0 0 {name=MIRSTN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 3830 0 1 {name=l261 lab=RSTON}
C {lab_pin.sym} 1500 3860 0 0 {name=l262 lab=RSTOFF}
C {lab_pin.sym} 1540 3890 0 1 {name=l263 lab=VSS}
C {lab_pin.sym} 1540 3860 0 1 {name=l264 lab=VSS}
T {driver, small sleep leak} 1460 3910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 4080 0 0 {name=MGR1PA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 4110 0 1 {name=l265 lab=VDDA}
C {lab_pin.sym} 100 4080 0 0 {name=l266 lab=REFRESH}
C {lab_pin.sym} 140 4050 0 1 {name=l267 lab=MGR1_M}
C {lab_pin.sym} 140 4080 0 1 {name=l268 lab=VDDA}
T {series pull-up} 60 4130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 4080 0 0 {name=MGR1PB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 4110 0 1 {name=l269 lab=MGR1_M}
C {lab_pin.sym} 380 4080 0 0 {name=l270 lab=PDP}
C {lab_pin.sym} 420 4050 0 1 {name=l271 lab=R1OFF}
C {lab_pin.sym} 420 4080 0 1 {name=l272 lab=VDDA}
T {series pull-up} 340 4130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 4080 0 0 {name=MGR1NA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 4050 0 1 {name=l273 lab=R1OFF}
C {lab_pin.sym} 660 4080 0 0 {name=l274 lab=REFRESH}
C {lab_pin.sym} 700 4110 0 1 {name=l275 lab=VSS}
C {lab_pin.sym} 700 4080 0 1 {name=l276 lab=VSS}
T {driver, small sleep leak} 620 4130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 4080 0 0 {name=MGR1NB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 4050 0 1 {name=l277 lab=R1OFF}
C {lab_pin.sym} 940 4080 0 0 {name=l278 lab=PDP}
C {lab_pin.sym} 980 4110 0 1 {name=l279 lab=VSS}
C {lab_pin.sym} 980 4080 0 1 {name=l280 lab=VSS}
T {driver, small sleep leak} 900 4130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 4080 0 0 {name=MIR1P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 4110 0 1 {name=l281 lab=VDDA}
C {lab_pin.sym} 1220 4080 0 0 {name=l282 lab=R1OFF}
C {lab_pin.sym} 1260 4050 0 1 {name=l283 lab=R1ON}
C {lab_pin.sym} 1260 4080 0 1 {name=l284 lab=VDDA}
T {driver, small sleep leak} 1180 4130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 4080 0 0 {name=MIR1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 4050 0 1 {name=l285 lab=R1ON}
C {lab_pin.sym} 1500 4080 0 0 {name=l286 lab=R1OFF}
C {lab_pin.sym} 1540 4110 0 1 {name=l287 lab=VSS}
C {lab_pin.sym} 1540 4080 0 1 {name=l288 lab=VSS}
T {driver, small sleep leak} 1460 4130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 4300 0 0 {name=MIREFP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 4330 0 1 {name=l289 lab=VDDA}
C {lab_pin.sym} 100 4300 0 0 {name=l290 lab=REFRESH}
C {lab_pin.sym} 140 4270 0 1 {name=l291 lab=REFB}
C {lab_pin.sym} 140 4300 0 1 {name=l292 lab=VDDA}
T {driver, small sleep leak} 60 4350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 4300 0 0 {name=MIREFN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 4270 0 1 {name=l293 lab=REFB}
C {lab_pin.sym} 380 4300 0 0 {name=l294 lab=REFRESH}
C {lab_pin.sym} 420 4330 0 1 {name=l295 lab=VSS}
C {lab_pin.sym} 420 4300 0 1 {name=l296 lab=VSS}
T {driver, small sleep leak} 340 4350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 4300 0 0 {name=MGREFPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 4330 0 1 {name=l297 lab=VDDA}
C {lab_pin.sym} 660 4300 0 0 {name=l298 lab=REFB}
C {lab_pin.sym} 700 4270 0 1 {name=l299 lab=MGREF_M}
C {lab_pin.sym} 700 4300 0 1 {name=l300 lab=VDDA}
T {series pull-up} 620 4350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 4300 0 0 {name=MGREFPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 4330 0 1 {name=l301 lab=MGREF_M}
C {lab_pin.sym} 940 4300 0 0 {name=l302 lab=PDP}
C {lab_pin.sym} 980 4270 0 1 {name=l303 lab=REFON}
C {lab_pin.sym} 980 4300 0 1 {name=l304 lab=VDDA}
T {series pull-up} 900 4350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 4300 0 0 {name=MGREFNA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 4270 0 1 {name=l305 lab=REFON}
C {lab_pin.sym} 1220 4300 0 0 {name=l306 lab=REFB}
C {lab_pin.sym} 1260 4330 0 1 {name=l307 lab=VSS}
C {lab_pin.sym} 1260 4300 0 1 {name=l308 lab=VSS}
T {driver, small sleep leak} 1180 4350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 4300 0 0 {name=MGREFNB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 4270 0 1 {name=l309 lab=REFON}
C {lab_pin.sym} 1500 4300 0 0 {name=l310 lab=PDP}
C {lab_pin.sym} 1540 4330 0 1 {name=l311 lab=VSS}
C {lab_pin.sym} 1540 4300 0 1 {name=l312 lab=VSS}
T {driver, small sleep leak} 1460 4350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 4520 0 0 {name=MIREF2P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 4550 0 1 {name=l313 lab=VDDA}
C {lab_pin.sym} 100 4520 0 0 {name=l314 lab=REFON}
C {lab_pin.sym} 140 4490 0 1 {name=l315 lab=REFOFF}
C {lab_pin.sym} 140 4520 0 1 {name=l316 lab=VDDA}
T {driver, small sleep leak} 60 4570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 4520 0 0 {name=MIREF2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 4490 0 1 {name=l317 lab=REFOFF}
C {lab_pin.sym} 380 4520 0 0 {name=l318 lab=REFON}
C {lab_pin.sym} 420 4550 0 1 {name=l319 lab=VSS}
C {lab_pin.sym} 420 4520 0 1 {name=l320 lab=VSS}
T {driver, small sleep leak} 340 4570 0 0 0.2 0.2 {}
