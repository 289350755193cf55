v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
L 4 -40 -260 1900 -260 {}
T {comparator.sch   StrongARM comparator with NAND latch} -40 -250 0 0 0.4 0.4 {}
L 4 -40 -200 1900 -200 {}
C {iopin.sym} -20 -120 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -20 -90 0 0 {name=p2 lab=VSS}
C {ipin.sym} -20 -60 0 0 {name=p3 lab=INP}
C {ipin.sym} -20 -30 0 0 {name=p4 lab=INN}
C {ipin.sym} -20 0 0 0 {name=p5 lab=CLK}
C {ipin.sym} -20 30 0 0 {name=p6 lab=PD}
C {opin.sym} -20 60 0 0 {name=p7 lab=OUTP}
C {opin.sym} -20 90 0 0 {name=p8 lab=OUTN}
T {Clock and power-down gating} 200 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -60 0 0 {name=MPDP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 -60 0 0 {name=l1 lab=PD}
C {lab_pin.sym} 240 -90 2 1 {name=l2 lab=VDDA}
C {lab_pin.sym} 240 -30 2 1 {name=l3 lab=PDB}
C {lab_pin.sym} 240 -60 2 1 {name=l4 lab=VDDA}
T {minimum inverter} 280 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 40 0 0 {name=MPDN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 40 0 0 {name=l5 lab=PD}
C {lab_pin.sym} 240 10 2 1 {name=l6 lab=PDB}
C {lab_pin.sym} 240 70 2 1 {name=l7 lab=VSS}
C {lab_pin.sym} 240 40 2 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -60 0 0 {name=MCKP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -60 0 0 {name=l9 lab=CLK}
C {lab_pin.sym} 500 -90 2 1 {name=l10 lab=VDDA}
C {lab_pin.sym} 500 -30 2 1 {name=l11 lab=CKN}
C {lab_pin.sym} 500 -60 2 1 {name=l12 lab=VDDA}
T {small gate for the bridge} 540 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 40 0 0 {name=MCKP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 40 0 0 {name=l13 lab=PDB}
C {lab_pin.sym} 500 10 2 1 {name=l14 lab=VDDA}
C {lab_pin.sym} 500 70 2 1 {name=l15 lab=CKN}
C {lab_pin.sym} 500 40 2 1 {name=l16 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 140 0 0 {name=MCKN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 140 0 0 {name=l17 lab=CLK}
C {lab_pin.sym} 500 110 2 1 {name=l18 lab=CKN}
C {lab_pin.sym} 500 170 2 1 {name=l19 lab=ckmid}
C {lab_pin.sym} 500 140 2 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 240 0 0 {name=MCKN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 240 0 0 {name=l21 lab=PDB}
C {lab_pin.sym} 500 210 2 1 {name=l22 lab=ckmid}
C {lab_pin.sym} 500 270 2 1 {name=l23 lab=VSS}
C {lab_pin.sym} 500 240 2 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -60 0 0 {name=MCKIP l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -60 0 0 {name=l25 lab=CKN}
C {lab_pin.sym} 760 -90 2 1 {name=l26 lab=VDDA}
C {lab_pin.sym} 760 -30 2 1 {name=l27 lab=CKI}
C {lab_pin.sym} 760 -60 2 1 {name=l28 lab=VDDA}
T {drives tail and resets} 800 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 40 0 0 {name=MCKIN l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 40 0 0 {name=l29 lab=CKN}
C {lab_pin.sym} 760 10 2 1 {name=l30 lab=CKI}
C {lab_pin.sym} 760 70 2 1 {name=l31 lab=VSS}
C {lab_pin.sym} 760 40 2 1 {name=l32 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 740 160 0 0 {name=CW1 model=cparasitic C=5f}
C {lab_pin.sym} 740 130 2 1 {name=l33 lab=CKI}
C {lab_pin.sym} 740 190 2 1 {name=l34 lab=VSS}
T {clock wiring} 780 150 0 0 0.2 0.2 {}
T {StrongARM core} 1000 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -60 0 0 {name=MR1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 -60 0 0 {name=l35 lab=CKI}
C {lab_pin.sym} 1040 -90 2 1 {name=l36 lab=VDDA}
C {lab_pin.sym} 1040 -30 2 1 {name=l37 lab=DP}
C {lab_pin.sym} 1040 -60 2 1 {name=l38 lab=VDDA}
T {reset, minimum L} 1080 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -60 0 0 {name=MR2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -60 0 0 {name=l39 lab=CKI}
C {lab_pin.sym} 1320 -90 2 1 {name=l40 lab=VDDA}
C {lab_pin.sym} 1320 -30 2 1 {name=l41 lab=XP}
C {lab_pin.sym} 1320 -60 2 1 {name=l42 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 -60 0 0 {name=MR3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 -60 0 0 {name=l43 lab=CKI}
C {lab_pin.sym} 1600 -90 2 1 {name=l44 lab=VDDA}
C {lab_pin.sym} 1600 -30 2 1 {name=l45 lab=XN}
C {lab_pin.sym} 1600 -60 2 1 {name=l46 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 -60 0 0 {name=MR4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 -60 0 0 {name=l47 lab=CKI}
C {lab_pin.sym} 1880 -90 2 1 {name=l48 lab=VDDA}
C {lab_pin.sym} 1880 -30 2 1 {name=l49 lab=DN}
C {lab_pin.sym} 1880 -60 2 1 {name=l50 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 60 0 0 {name=M5 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 60 0 0 {name=l51 lab=XN}
C {lab_pin.sym} 1320 30 2 1 {name=l52 lab=VDDA}
C {lab_pin.sym} 1320 90 2 1 {name=l53 lab=XP}
C {lab_pin.sym} 1320 60 2 1 {name=l54 lab=VDDA}
T {W*L 1 um2, latch offset} 1360 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 60 0 0 {name=M6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 60 0 0 {name=l55 lab=XP}
C {lab_pin.sym} 1600 30 2 1 {name=l56 lab=VDDA}
C {lab_pin.sym} 1600 90 2 1 {name=l57 lab=XN}
C {lab_pin.sym} 1600 60 2 1 {name=l58 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 180 0 0 {name=M3 l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 180 0 0 {name=l59 lab=XN}
C {lab_pin.sym} 1320 150 2 1 {name=l60 lab=XP}
C {lab_pin.sym} 1320 210 2 1 {name=l61 lab=DP}
C {lab_pin.sym} 1320 180 2 1 {name=l62 lab=VSS}
T {W*L 1.5 um2, latch offset} 1360 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 180 0 0 {name=M4 l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 180 0 0 {name=l63 lab=XP}
C {lab_pin.sym} 1600 150 2 1 {name=l64 lab=XN}
C {lab_pin.sym} 1600 210 2 1 {name=l65 lab=DN}
C {lab_pin.sym} 1600 180 2 1 {name=l66 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 300 0 0 {name=M1 l=1.2u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 300 0 0 {name=l67 lab=INP}
C {lab_pin.sym} 1320 270 2 1 {name=l68 lab=DP}
C {lab_pin.sym} 1320 330 2 1 {name=l69 lab=TAIL}
C {lab_pin.sym} 1320 300 2 1 {name=l70 lab=VSS}
T {W*L 14.4 um2 for offset} 1360 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 300 0 0 {name=M2 l=1.2u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 300 0 0 {name=l71 lab=INN}
C {lab_pin.sym} 1600 270 2 1 {name=l72 lab=DN}
C {lab_pin.sym} 1600 330 2 1 {name=l73 lab=TAIL}
C {lab_pin.sym} 1600 300 2 1 {name=l74 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 420 0 0 {name=MT l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 420 0 0 {name=l75 lab=CKI}
C {lab_pin.sym} 1460 390 2 1 {name=l76 lab=TAIL}
C {lab_pin.sym} 1460 450 2 1 {name=l77 lab=FOOT}
C {lab_pin.sym} 1460 420 2 1 {name=l78 lab=VSS}
T {tail switch, minimum L} 1500 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 520 0 0 {name=MF l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 520 0 0 {name=l79 lab=PDB}
C {lab_pin.sym} 1460 490 2 1 {name=l80 lab=FOOT}
C {lab_pin.sym} 1460 550 2 1 {name=l81 lab=VSS}
C {lab_pin.sym} 1460 520 2 1 {name=l82 lab=VSS}
T {PD footer, minimum L} 1500 510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 300 0 0 {name=CW2 model=cparasitic C=2f}
C {lab_pin.sym} 1100 270 2 1 {name=l83 lab=XP}
C {lab_pin.sym} 1100 330 2 1 {name=l84 lab=VSS}
T {latch wiring} 1140 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1780 300 0 0 {name=CW3 model=cparasitic C=2f}
C {lab_pin.sym} 1780 270 2 1 {name=l85 lab=XN}
C {lab_pin.sym} 1780 330 2 1 {name=l86 lab=VSS}
T {NAND set-reset latch} 1000 640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 740 0 0 {name=MBP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 740 0 0 {name=l87 lab=XP}
C {lab_pin.sym} 320 710 2 1 {name=l88 lab=VDDA}
C {lab_pin.sym} 320 770 2 1 {name=l89 lab=YP}
C {lab_pin.sym} 320 740 2 1 {name=l90 lab=VDDA}
T {buffer keeps XP load fixed} 360 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 840 0 0 {name=MBN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 840 0 0 {name=l91 lab=XP}
C {lab_pin.sym} 320 810 2 1 {name=l92 lab=YP}
C {lab_pin.sym} 320 870 2 1 {name=l93 lab=VSS}
C {lab_pin.sym} 320 840 2 1 {name=l94 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 960 0 0 {name=MBP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 960 0 0 {name=l95 lab=YP}
C {lab_pin.sym} 320 930 2 1 {name=l96 lab=VDDA}
C {lab_pin.sym} 320 990 2 1 {name=l97 lab=ZP}
C {lab_pin.sym} 320 960 2 1 {name=l98 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1060 0 0 {name=MBN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1060 0 0 {name=l99 lab=YP}
C {lab_pin.sym} 320 1030 2 1 {name=l100 lab=ZP}
C {lab_pin.sym} 320 1090 2 1 {name=l101 lab=VSS}
C {lab_pin.sym} 320 1060 2 1 {name=l102 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 740 0 0 {name=MBP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 740 0 0 {name=l103 lab=XN}
C {lab_pin.sym} 640 710 2 1 {name=l104 lab=VDDA}
C {lab_pin.sym} 640 770 2 1 {name=l105 lab=YN}
C {lab_pin.sym} 640 740 2 1 {name=l106 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 840 0 0 {name=MBN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 840 0 0 {name=l107 lab=XN}
C {lab_pin.sym} 640 810 2 1 {name=l108 lab=YN}
C {lab_pin.sym} 640 870 2 1 {name=l109 lab=VSS}
C {lab_pin.sym} 640 840 2 1 {name=l110 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 960 0 0 {name=MBP4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 960 0 0 {name=l111 lab=YN}
C {lab_pin.sym} 640 930 2 1 {name=l112 lab=VDDA}
C {lab_pin.sym} 640 990 2 1 {name=l113 lab=ZN}
C {lab_pin.sym} 640 960 2 1 {name=l114 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1060 0 0 {name=MBN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 1060 0 0 {name=l115 lab=YN}
C {lab_pin.sym} 640 1030 2 1 {name=l116 lab=ZN}
C {lab_pin.sym} 640 1090 2 1 {name=l117 lab=VSS}
C {lab_pin.sym} 640 1060 2 1 {name=l118 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 740 0 0 {name=MLP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 740 0 0 {name=l119 lab=ZP}
C {lab_pin.sym} 1040 710 2 1 {name=l120 lab=VDDA}
C {lab_pin.sym} 1040 770 2 1 {name=l121 lab=OUTP}
C {lab_pin.sym} 1040 740 2 1 {name=l122 lab=VDDA}
T {minimum NAND} 1080 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 840 0 0 {name=MLP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 840 0 0 {name=l123 lab=OUTN}
C {lab_pin.sym} 1040 810 2 1 {name=l124 lab=VDDA}
C {lab_pin.sym} 1040 870 2 1 {name=l125 lab=OUTP}
C {lab_pin.sym} 1040 840 2 1 {name=l126 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 940 0 0 {name=MLP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 940 0 0 {name=l127 lab=VDDA}
C {lab_pin.sym} 1040 910 2 1 {name=l128 lab=VDDA}
C {lab_pin.sym} 1040 970 2 1 {name=l129 lab=OUTP}
C {lab_pin.sym} 1040 940 2 1 {name=l130 lab=VDDA}
T {matches the PD input} 1080 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 740 0 0 {name=MLN1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 740 0 0 {name=l131 lab=ZP}
C {lab_pin.sym} 1320 710 2 1 {name=l132 lab=OUTP}
C {lab_pin.sym} 1320 770 2 1 {name=l133 lab=latp1}
C {lab_pin.sym} 1320 740 2 1 {name=l134 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 840 0 0 {name=MLN2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 840 0 0 {name=l135 lab=OUTN}
C {lab_pin.sym} 1320 810 2 1 {name=l136 lab=latp1}
C {lab_pin.sym} 1320 870 2 1 {name=l137 lab=latp2}
C {lab_pin.sym} 1320 840 2 1 {name=l138 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 940 0 0 {name=MLN3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 940 0 0 {name=l139 lab=VDDA}
C {lab_pin.sym} 1320 910 2 1 {name=l140 lab=latp2}
C {lab_pin.sym} 1320 970 2 1 {name=l141 lab=VSS}
C {lab_pin.sym} 1320 940 2 1 {name=l142 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 740 0 0 {name=MLP4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 740 0 0 {name=l143 lab=ZN}
C {lab_pin.sym} 1600 710 2 1 {name=l144 lab=VDDA}
C {lab_pin.sym} 1600 770 2 1 {name=l145 lab=OUTN}
C {lab_pin.sym} 1600 740 2 1 {name=l146 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 840 0 0 {name=MLP5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 840 0 0 {name=l147 lab=OUTP}
C {lab_pin.sym} 1600 810 2 1 {name=l148 lab=VDDA}
C {lab_pin.sym} 1600 870 2 1 {name=l149 lab=OUTN}
C {lab_pin.sym} 1600 840 2 1 {name=l150 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 940 0 0 {name=MLP6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 940 0 0 {name=l151 lab=PDB}
C {lab_pin.sym} 1600 910 2 1 {name=l152 lab=VDDA}
C {lab_pin.sym} 1600 970 2 1 {name=l153 lab=OUTN}
C {lab_pin.sym} 1600 940 2 1 {name=l154 lab=VDDA}
T {forces OUTN high in PD} 1640 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 740 0 0 {name=MLN4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 740 0 0 {name=l155 lab=ZN}
C {lab_pin.sym} 1880 710 2 1 {name=l156 lab=OUTN}
C {lab_pin.sym} 1880 770 2 1 {name=l157 lab=latn1}
C {lab_pin.sym} 1880 740 2 1 {name=l158 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 840 0 0 {name=MLN5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 840 0 0 {name=l159 lab=OUTP}
C {lab_pin.sym} 1880 810 2 1 {name=l160 lab=latn1}
C {lab_pin.sym} 1880 870 2 1 {name=l161 lab=latn2}
C {lab_pin.sym} 1880 840 2 1 {name=l162 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 940 0 0 {name=MLN6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 940 0 0 {name=l163 lab=PDB}
C {lab_pin.sym} 1880 910 2 1 {name=l164 lab=latn2}
C {lab_pin.sym} 1880 970 2 1 {name=l165 lab=VSS}
C {lab_pin.sym} 1880 940 2 1 {name=l166 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2100 760 0 0 {name=CW4 model=cparasitic C=5f}
C {lab_pin.sym} 2100 730 2 1 {name=l167 lab=OUTP}
C {lab_pin.sym} 2100 790 2 1 {name=l168 lab=VSS}
T {output wiring} 2140 750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 900 0 0 {name=CW5 model=cparasitic C=5f}
C {lab_pin.sym} 2100 870 2 1 {name=l169 lab=OUTN}
C {lab_pin.sym} 2100 930 2 1 {name=l170 lab=VSS}
