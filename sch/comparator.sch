v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
L 4 -40 -260 2200 -260 {}
T {comparator.sch   Dynamic preamplifier and StrongARM latch} -40 -250 0 0 0.4 0.4 {}
L 4 -40 -200 2200 -200 {}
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
T {PD is static, small inverter} 280 -70 0 0 0.2 0.2 {}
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
T {NAND with PDB, light CLK load} 540 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 40 0 0 {name=MCKP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 40 0 0 {name=l13 lab=PDB}
C {lab_pin.sym} 500 10 2 1 {name=l14 lab=VDDA}
C {lab_pin.sym} 500 70 2 1 {name=l15 lab=CKN}
C {lab_pin.sym} 500 40 2 1 {name=l16 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 140 0 0 {name=MCKN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 140 0 0 {name=l17 lab=CLK}
C {lab_pin.sym} 500 110 2 1 {name=l18 lab=CKN}
C {lab_pin.sym} 500 170 2 1 {name=l19 lab=ckmid}
C {lab_pin.sym} 500 140 2 1 {name=l20 lab=VSS}
T {drives the latch tail} 540 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 240 0 0 {name=MCKN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 240 0 0 {name=l21 lab=PDB}
C {lab_pin.sym} 500 210 2 1 {name=l22 lab=ckmid}
C {lab_pin.sym} 500 270 2 1 {name=l23 lab=VSS}
C {lab_pin.sym} 500 240 2 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -60 0 0 {name=MCKIP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -60 0 0 {name=l25 lab=CKN}
C {lab_pin.sym} 760 -90 2 1 {name=l26 lab=VDDA}
C {lab_pin.sym} 760 -30 2 1 {name=l27 lab=CKI}
C {lab_pin.sym} 760 -60 2 1 {name=l28 lab=VDDA}
T {drives preamplifier tail, resets} 800 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 40 0 0 {name=MCKIN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 40 0 0 {name=l29 lab=CKN}
C {lab_pin.sym} 760 10 2 1 {name=l30 lab=CKI}
C {lab_pin.sym} 760 70 2 1 {name=l31 lab=VSS}
C {lab_pin.sym} 760 40 2 1 {name=l32 lab=VSS}
T {Preamplifier} 1000 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -60 0 0 {name=MR1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 -60 0 0 {name=l37 lab=CKI}
C {lab_pin.sym} 1040 -90 2 1 {name=l38 lab=VDDA}
C {lab_pin.sym} 1040 -30 2 1 {name=l39 lab=DP}
C {lab_pin.sym} 1040 -60 2 1 {name=l40 lab=VDDA}
T {reset, minimum L} 1080 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -60 0 0 {name=MR2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -60 0 0 {name=l41 lab=CKI}
C {lab_pin.sym} 1320 -90 2 1 {name=l42 lab=VDDA}
C {lab_pin.sym} 1320 -30 2 1 {name=l43 lab=DN}
C {lab_pin.sym} 1320 -60 2 1 {name=l44 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 80 0 0 {name=M1 l=1.2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 80 0 0 {name=l45 lab=INP}
C {lab_pin.sym} 1040 50 2 1 {name=l46 lab=DP}
C {lab_pin.sym} 1040 110 2 1 {name=l47 lab=TAIL}
C {lab_pin.sym} 1040 80 2 1 {name=l48 lab=VSS}
T {W*L 9.6 um2 for offset} 1080 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 80 0 0 {name=M2 l=1.2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 80 0 0 {name=l49 lab=INN}
C {lab_pin.sym} 1320 50 2 1 {name=l50 lab=DN}
C {lab_pin.sym} 1320 110 2 1 {name=l51 lab=TAIL}
C {lab_pin.sym} 1320 80 2 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 200 0 0 {name=MT l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 200 0 0 {name=l53 lab=CKI}
C {lab_pin.sym} 1180 170 2 1 {name=l54 lab=TAIL}
C {lab_pin.sym} 1180 230 2 1 {name=l55 lab=FOOT}
C {lab_pin.sym} 1180 200 2 1 {name=l56 lab=VSS}
T {narrow tail limits current} 1220 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 300 0 0 {name=MF l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 300 0 0 {name=l57 lab=PDB}
C {lab_pin.sym} 1180 270 2 1 {name=l58 lab=FOOT}
C {lab_pin.sym} 1180 330 2 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1180 300 2 1 {name=l60 lab=VSS}
T {PD footer, minimum L} 1220 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 60 0 0 {name=CI1 model=cap_cmim w=4.4e-6 l=4.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 30 2 1 {name=l61 lab=DP}
C {lab_pin.sym} 1440 90 2 1 {name=l62 lab=VSS}
T {30 fF of DP's 50 fF, slows integration} 1480 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 180 0 0 {name=CI2 model=cap_cmim w=4.4e-6 l=4.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 150 2 1 {name=l63 lab=DN}
C {lab_pin.sym} 1440 210 2 1 {name=l64 lab=VSS}
T {StrongARM latch} 1700 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 -60 0 0 {name=MH l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -60 0 0 {name=l69 lab=PD}
C {lab_pin.sym} 1740 -90 2 1 {name=l70 lab=VDDA}
C {lab_pin.sym} 1740 -30 2 1 {name=l71 lab=HEAD}
C {lab_pin.sym} 1740 -60 2 1 {name=l72 lab=VDDA}
T {PD header, minimum L} 1780 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 40 0 0 {name=MLT l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 40 0 0 {name=l73 lab=CKN}
C {lab_pin.sym} 1740 10 2 1 {name=l74 lab=HEAD}
C {lab_pin.sym} 1740 70 2 1 {name=l75 lab=LT}
C {lab_pin.sym} 1740 40 2 1 {name=l76 lab=VDDA}
T {tail switch, minimum L} 1780 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 160 0 0 {name=MA1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 160 0 0 {name=l77 lab=DP}
C {lab_pin.sym} 1740 130 2 1 {name=l78 lab=LT}
C {lab_pin.sym} 1740 190 2 1 {name=l79 lab=SP}
C {lab_pin.sym} 1740 160 2 1 {name=l80 lab=VDDA}
T {W*L 2 um2, latch offset} 1780 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 160 0 0 {name=MA2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 160 0 0 {name=l81 lab=DN}
C {lab_pin.sym} 2020 130 2 1 {name=l82 lab=LT}
C {lab_pin.sym} 2020 190 2 1 {name=l83 lab=SN}
C {lab_pin.sym} 2020 160 2 1 {name=l84 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 280 0 0 {name=M5 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 280 0 0 {name=l85 lab=RN}
C {lab_pin.sym} 1740 250 2 1 {name=l86 lab=SP}
C {lab_pin.sym} 1740 310 2 1 {name=l87 lab=RP}
C {lab_pin.sym} 1740 280 2 1 {name=l88 lab=VDDA}
T {regenerates in 0.3 ns at tt} 1780 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 280 0 0 {name=M6 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 280 0 0 {name=l89 lab=RP}
C {lab_pin.sym} 2020 250 2 1 {name=l90 lab=SN}
C {lab_pin.sym} 2020 310 2 1 {name=l91 lab=RN}
C {lab_pin.sym} 2020 280 2 1 {name=l92 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 400 0 0 {name=M3 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 400 0 0 {name=l93 lab=RN}
C {lab_pin.sym} 1740 370 2 1 {name=l94 lab=RP}
C {lab_pin.sym} 1740 430 2 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1740 400 2 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=M4 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 400 0 0 {name=l97 lab=RP}
C {lab_pin.sym} 2020 370 2 1 {name=l98 lab=RN}
C {lab_pin.sym} 2020 430 2 1 {name=l99 lab=VSS}
C {lab_pin.sym} 2020 400 2 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 160 0 0 {name=MS1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 160 0 0 {name=l101 lab=CKN}
C {lab_pin.sym} 2300 130 2 1 {name=l102 lab=SP}
C {lab_pin.sym} 2300 190 2 1 {name=l103 lab=VSS}
C {lab_pin.sym} 2300 160 2 1 {name=l104 lab=VSS}
T {reset to VSS in 1 ns, minimum L} 2340 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 260 0 0 {name=MS2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 260 0 0 {name=l105 lab=CKN}
C {lab_pin.sym} 2300 230 2 1 {name=l106 lab=SN}
C {lab_pin.sym} 2300 290 2 1 {name=l107 lab=VSS}
C {lab_pin.sym} 2300 260 2 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 360 0 0 {name=MS3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 360 0 0 {name=l109 lab=CKN}
C {lab_pin.sym} 2300 330 2 1 {name=l110 lab=RP}
C {lab_pin.sym} 2300 390 2 1 {name=l111 lab=VSS}
C {lab_pin.sym} 2300 360 2 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 460 0 0 {name=MS4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 460 0 0 {name=l113 lab=CKN}
C {lab_pin.sym} 2300 430 2 1 {name=l114 lab=RN}
C {lab_pin.sym} 2300 490 2 1 {name=l115 lab=VSS}
C {lab_pin.sym} 2300 460 2 1 {name=l116 lab=VSS}
T {Split detection} 200 560 0 0 0.3 0.3 {}
T {A set input needs its own side high and the other side low. Both latch outputs rise together early in a slow decision, and that must never reach the output latch.} 200 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 740 0 0 {name=MDP1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 740 0 0 {name=l121 lab=RN}
C {lab_pin.sym} 320 710 2 1 {name=l122 lab=VDDA}
C {lab_pin.sym} 320 770 2 1 {name=l123 lab=AP}
C {lab_pin.sym} 320 740 2 1 {name=l124 lab=VDDA}
T {weak pull-up, low threshold} 360 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 840 0 0 {name=MDN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 840 0 0 {name=l125 lab=RN}
C {lab_pin.sym} 320 810 2 1 {name=l126 lab=AP}
C {lab_pin.sym} 320 870 2 1 {name=l127 lab=VSS}
C {lab_pin.sym} 320 840 2 1 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 960 0 0 {name=MDP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 960 0 0 {name=l129 lab=RP}
C {lab_pin.sym} 320 930 2 1 {name=l130 lab=VDDA}
C {lab_pin.sym} 320 990 2 1 {name=l131 lab=SETP}
C {lab_pin.sym} 320 960 2 1 {name=l132 lab=VDDA}
T {strong pull-up, high threshold} 360 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1060 0 0 {name=MDP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1060 0 0 {name=l133 lab=AP}
C {lab_pin.sym} 320 1030 2 1 {name=l134 lab=VDDA}
C {lab_pin.sym} 320 1090 2 1 {name=l135 lab=SETP}
C {lab_pin.sym} 320 1060 2 1 {name=l136 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1160 0 0 {name=MDN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1160 0 0 {name=l137 lab=RP}
C {lab_pin.sym} 320 1130 2 1 {name=l138 lab=SETP}
C {lab_pin.sym} 320 1190 2 1 {name=l139 lab=setp1}
C {lab_pin.sym} 320 1160 2 1 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1260 0 0 {name=MDN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1260 0 0 {name=l141 lab=AP}
C {lab_pin.sym} 320 1230 2 1 {name=l142 lab=setp1}
C {lab_pin.sym} 320 1290 2 1 {name=l143 lab=VSS}
C {lab_pin.sym} 320 1260 2 1 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 740 0 0 {name=MDP4 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 740 0 0 {name=l145 lab=RP}
C {lab_pin.sym} 640 710 2 1 {name=l146 lab=VDDA}
C {lab_pin.sym} 640 770 2 1 {name=l147 lab=AN}
C {lab_pin.sym} 640 740 2 1 {name=l148 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 840 0 0 {name=MDN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 840 0 0 {name=l149 lab=RP}
C {lab_pin.sym} 640 810 2 1 {name=l150 lab=AN}
C {lab_pin.sym} 640 870 2 1 {name=l151 lab=VSS}
C {lab_pin.sym} 640 840 2 1 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 960 0 0 {name=MDP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 960 0 0 {name=l153 lab=RN}
C {lab_pin.sym} 640 930 2 1 {name=l154 lab=VDDA}
C {lab_pin.sym} 640 990 2 1 {name=l155 lab=SETN}
C {lab_pin.sym} 640 960 2 1 {name=l156 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1060 0 0 {name=MDP6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 1060 0 0 {name=l157 lab=AN}
C {lab_pin.sym} 640 1030 2 1 {name=l158 lab=VDDA}
C {lab_pin.sym} 640 1090 2 1 {name=l159 lab=SETN}
C {lab_pin.sym} 640 1060 2 1 {name=l160 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1160 0 0 {name=MDN5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 1160 0 0 {name=l161 lab=RN}
C {lab_pin.sym} 640 1130 2 1 {name=l162 lab=SETN}
C {lab_pin.sym} 640 1190 2 1 {name=l163 lab=setn1}
C {lab_pin.sym} 640 1160 2 1 {name=l164 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1260 0 0 {name=MDN6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 1260 0 0 {name=l165 lab=AN}
C {lab_pin.sym} 640 1230 2 1 {name=l166 lab=setn1}
C {lab_pin.sym} 640 1290 2 1 {name=l167 lab=VSS}
C {lab_pin.sym} 640 1260 2 1 {name=l168 lab=VSS}
T {NAND set-reset latch} 1000 640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 740 0 0 {name=MLP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 740 0 0 {name=l169 lab=SETP}
C {lab_pin.sym} 1040 710 2 1 {name=l170 lab=VDDA}
C {lab_pin.sym} 1040 770 2 1 {name=l171 lab=OUTP}
C {lab_pin.sym} 1040 740 2 1 {name=l172 lab=VDDA}
T {small NAND, 0.3 ns to OUTP at tt} 1080 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 840 0 0 {name=MLP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 840 0 0 {name=l173 lab=OUTN}
C {lab_pin.sym} 1040 810 2 1 {name=l174 lab=VDDA}
C {lab_pin.sym} 1040 870 2 1 {name=l175 lab=OUTP}
C {lab_pin.sym} 1040 840 2 1 {name=l176 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 940 0 0 {name=MLP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 940 0 0 {name=l177 lab=VDDA}
C {lab_pin.sym} 1040 910 2 1 {name=l178 lab=VDDA}
C {lab_pin.sym} 1040 970 2 1 {name=l179 lab=OUTP}
C {lab_pin.sym} 1040 940 2 1 {name=l180 lab=VDDA}
T {matches the PD input} 1080 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 740 0 0 {name=MLN1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 740 0 0 {name=l181 lab=SETP}
C {lab_pin.sym} 1320 710 2 1 {name=l182 lab=OUTP}
C {lab_pin.sym} 1320 770 2 1 {name=l183 lab=latp1}
C {lab_pin.sym} 1320 740 2 1 {name=l184 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 840 0 0 {name=MLN2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 840 0 0 {name=l185 lab=OUTN}
C {lab_pin.sym} 1320 810 2 1 {name=l186 lab=latp1}
C {lab_pin.sym} 1320 870 2 1 {name=l187 lab=latp2}
C {lab_pin.sym} 1320 840 2 1 {name=l188 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 940 0 0 {name=MLN3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 940 0 0 {name=l189 lab=VDDA}
C {lab_pin.sym} 1320 910 2 1 {name=l190 lab=latp2}
C {lab_pin.sym} 1320 970 2 1 {name=l191 lab=VSS}
C {lab_pin.sym} 1320 940 2 1 {name=l192 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 740 0 0 {name=MLP4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 740 0 0 {name=l193 lab=SETN}
C {lab_pin.sym} 1600 710 2 1 {name=l194 lab=VDDA}
C {lab_pin.sym} 1600 770 2 1 {name=l195 lab=OUTN}
C {lab_pin.sym} 1600 740 2 1 {name=l196 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 840 0 0 {name=MLP5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 840 0 0 {name=l197 lab=OUTP}
C {lab_pin.sym} 1600 810 2 1 {name=l198 lab=VDDA}
C {lab_pin.sym} 1600 870 2 1 {name=l199 lab=OUTN}
C {lab_pin.sym} 1600 840 2 1 {name=l200 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 940 0 0 {name=MLP6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 940 0 0 {name=l201 lab=PDB}
C {lab_pin.sym} 1600 910 2 1 {name=l202 lab=VDDA}
C {lab_pin.sym} 1600 970 2 1 {name=l203 lab=OUTN}
C {lab_pin.sym} 1600 940 2 1 {name=l204 lab=VDDA}
T {forces OUTN high in PD} 1640 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 740 0 0 {name=MLN4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 740 0 0 {name=l205 lab=SETN}
C {lab_pin.sym} 1880 710 2 1 {name=l206 lab=OUTN}
C {lab_pin.sym} 1880 770 2 1 {name=l207 lab=latn1}
C {lab_pin.sym} 1880 740 2 1 {name=l208 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 840 0 0 {name=MLN5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 840 0 0 {name=l209 lab=OUTP}
C {lab_pin.sym} 1880 810 2 1 {name=l210 lab=latn1}
C {lab_pin.sym} 1880 870 2 1 {name=l211 lab=latn2}
C {lab_pin.sym} 1880 840 2 1 {name=l212 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 940 0 0 {name=MLN6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 940 0 0 {name=l213 lab=PDB}
C {lab_pin.sym} 1880 910 2 1 {name=l214 lab=latn2}
C {lab_pin.sym} 1880 970 2 1 {name=l215 lab=VSS}
C {lab_pin.sym} 1880 940 2 1 {name=l216 lab=VSS}
