v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {============================================================
s2_dac.sch   Second-stage DAC half, 32 units
============================================================} 0 -600 0 0 0.4 0.4 {}
T {group 16, DN[4]} -40 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CU4[15:0] model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=TOP}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=bot4}
T {2.6 x 2.6 um unit, 10.5 fF} 90 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 0 0 0 {name=CW4 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l3 lab=bot4}
C {lab_pin.sym} 300 30 0 1 {name=l4 lab=VSS}
T {bottom-plate route} 390 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNS4 l=0.5u w=4.8u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=VIN}
C {lab_pin.sym} 20 230 0 1 {name=l6 lab=bot4}
C {lab_pin.sym} -20 200 0 0 {name=l7 lab=sample_buffered}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VSS}
T {0.3 um a unit, 0.35-0.85 V} 110 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 290 0 0 {name=MPS4 l=0.3u w=4.8u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 260 0 1 {name=l9 lab=bot4}
C {lab_pin.sym} 20 320 0 1 {name=l10 lab=VIN}
C {lab_pin.sym} -20 290 0 0 {name=l11 lab=sampleb}
C {lab_pin.sym} 20 290 0 1 {name=l12 lab=VDDD}
T {NMOS width, L 0.3 um} 110 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNK4 l=0.5u w=4.8u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l13 lab=bot4}
C {lab_pin.sym} 20 430 0 1 {name=l14 lab=VCM}
C {lab_pin.sym} -20 400 0 0 {name=l15 lab=park_buffered}
C {lab_pin.sym} 20 400 0 1 {name=l16 lab=VSS}
T {0.3 um a unit, long L for VT} 110 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 490 0 0 {name=MPK4 l=0.3u w=4.8u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 460 0 1 {name=l17 lab=VCM}
C {lab_pin.sym} 20 520 0 1 {name=l18 lab=bot4}
C {lab_pin.sym} -20 490 0 0 {name=l19 lab=parkb}
C {lab_pin.sym} 20 490 0 1 {name=l20 lab=VDDD}
T {NMOS width, L 0.3 um} 110 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MR4P l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l21 lab=VREFP}
C {lab_pin.sym} 20 630 0 1 {name=l22 lab=bot4}
C {lab_pin.sym} -20 600 0 0 {name=l23 lab=refpb4}
C {lab_pin.sym} 20 600 0 1 {name=l24 lab=VDDD}
T {0.15 um a unit, tau 0.35 ns} 110 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 710 0 0 {name=MR4N l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 680 0 1 {name=l25 lab=bot4}
C {lab_pin.sym} 20 740 0 1 {name=l26 lab=VREFN}
C {lab_pin.sym} -20 710 0 0 {name=l27 lab=refn4}
C {lab_pin.sym} 20 710 0 1 {name=l28 lab=VSS}
T {0.15 um a unit, tau 0.35 ns} 110 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MPD4A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l29 lab=VDDD}
C {lab_pin.sym} 20 930 0 1 {name=l30 lab=dnb4}
C {lab_pin.sym} -20 900 0 0 {name=l31 lab=DN[4]}
C {lab_pin.sym} 20 900 0 1 {name=l32 lab=VDDD}
T {input buffer} 110 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 990 0 0 {name=MND4A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 960 0 1 {name=l33 lab=dnb4}
C {lab_pin.sym} 20 1020 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} -20 990 0 0 {name=l35 lab=DN[4]}
C {lab_pin.sym} 20 990 0 1 {name=l36 lab=VSS}
T {pull-down, half PMOS} 110 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=MPD4B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l37 lab=VDDD}
C {lab_pin.sym} 20 1130 0 1 {name=l38 lab=dn4}
C {lab_pin.sym} -20 1100 0 0 {name=l39 lab=dnb4}
C {lab_pin.sym} 20 1100 0 1 {name=l40 lab=VDDD}
T {twice NMOS, even edges} 110 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1190 0 0 {name=MND4B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1160 0 1 {name=l41 lab=dn4}
C {lab_pin.sym} 20 1220 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} -20 1190 0 0 {name=l43 lab=dnb4}
C {lab_pin.sym} 20 1190 0 1 {name=l44 lab=VSS}
T {pull-down, half PMOS} 110 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=MPP4a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l45 lab=VDDD}
C {lab_pin.sym} 20 1330 0 1 {name=l46 lab=refpb4}
C {lab_pin.sym} -20 1300 0 0 {name=l47 lab=set_buffered}
C {lab_pin.sym} 20 1300 0 1 {name=l48 lab=VDDD}
T {VREFP unless stepped} 110 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1300 0 0 {name=MPP4b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1270 0 1 {name=l49 lab=VDDD}
C {lab_pin.sym} 220 1330 0 1 {name=l50 lab=refpb4}
C {lab_pin.sym} 180 1300 0 0 {name=l51 lab=dnb4}
C {lab_pin.sym} 220 1300 0 1 {name=l52 lab=VDDD}
T {parallel pull-up} 310 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1390 0 0 {name=MNP4a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1360 0 1 {name=l53 lab=refpb4}
C {lab_pin.sym} 20 1420 0 1 {name=l54 lab=refpb4_stack1}
C {lab_pin.sym} -20 1390 0 0 {name=l55 lab=set_buffered}
C {lab_pin.sym} 20 1390 0 1 {name=l56 lab=VSS}
T {series stack, widened} 110 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1390 0 0 {name=MNP4b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1360 0 1 {name=l57 lab=refpb4_stack1}
C {lab_pin.sym} 220 1420 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 180 1390 0 0 {name=l59 lab=dnb4}
C {lab_pin.sym} 220 1390 0 1 {name=l60 lab=VSS}
T {series stack, widened} 310 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MPN4a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l61 lab=VDDD}
C {lab_pin.sym} 20 1530 0 1 {name=l62 lab=refnb4}
C {lab_pin.sym} -20 1500 0 0 {name=l63 lab=set_buffered}
C {lab_pin.sym} 20 1500 0 1 {name=l64 lab=VDDD}
T {VREFN when stepped} 110 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1500 0 0 {name=MPN4b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1470 0 1 {name=l65 lab=VDDD}
C {lab_pin.sym} 220 1530 0 1 {name=l66 lab=refnb4}
C {lab_pin.sym} 180 1500 0 0 {name=l67 lab=dn4}
C {lab_pin.sym} 220 1500 0 1 {name=l68 lab=VDDD}
T {parallel pull-up} 310 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1590 0 0 {name=MNN4a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1560 0 1 {name=l69 lab=refnb4}
C {lab_pin.sym} 20 1620 0 1 {name=l70 lab=refnb4_stack1}
C {lab_pin.sym} -20 1590 0 0 {name=l71 lab=set_buffered}
C {lab_pin.sym} 20 1590 0 1 {name=l72 lab=VSS}
T {series stack, widened} 110 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1590 0 0 {name=MNN4b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1560 0 1 {name=l73 lab=refnb4_stack1}
C {lab_pin.sym} 220 1620 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 180 1590 0 0 {name=l75 lab=dn4}
C {lab_pin.sym} 220 1590 0 1 {name=l76 lab=VSS}
T {series stack, widened} 310 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1700 0 0 {name=MPN4C l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1670 0 1 {name=l77 lab=VDDD}
C {lab_pin.sym} 20 1730 0 1 {name=l78 lab=refn4}
C {lab_pin.sym} -20 1700 0 0 {name=l79 lab=refnb4}
C {lab_pin.sym} 20 1700 0 1 {name=l80 lab=VDDD}
T {twice NMOS, even edges} 110 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1790 0 0 {name=MNN4C l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1760 0 1 {name=l81 lab=refn4}
C {lab_pin.sym} 20 1820 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} -20 1790 0 0 {name=l83 lab=refnb4}
C {lab_pin.sym} 20 1790 0 1 {name=l84 lab=VSS}
T {pull-down, half PMOS} 110 1780 0 0 0.2 0.2 {}
T {group 8, DN[3]} 660 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=CU3[7:0] model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 1 {name=l85 lab=TOP}
C {lab_pin.sym} 700 30 0 1 {name=l86 lab=bot3}
C {sg13g2_pr/cap_cpara.sym} 1000 0 0 0 {name=CW3 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=l87 lab=bot3}
C {lab_pin.sym} 1000 30 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=MNS3 l=0.5u w=2.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=l89 lab=VIN}
C {lab_pin.sym} 720 230 0 1 {name=l90 lab=bot3}
C {lab_pin.sym} 680 200 0 0 {name=l91 lab=sample_buffered}
C {lab_pin.sym} 720 200 0 1 {name=l92 lab=VSS}
T {0.3 um a unit, 0.35-0.85 V} 810 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 290 0 0 {name=MPS3 l=0.3u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 260 0 1 {name=l93 lab=bot3}
C {lab_pin.sym} 720 320 0 1 {name=l94 lab=VIN}
C {lab_pin.sym} 680 290 0 0 {name=l95 lab=sampleb}
C {lab_pin.sym} 720 290 0 1 {name=l96 lab=VDDD}
T {NMOS width, L 0.3 um} 810 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 400 0 0 {name=MNK3 l=0.5u w=2.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 370 0 1 {name=l97 lab=bot3}
C {lab_pin.sym} 720 430 0 1 {name=l98 lab=VCM}
C {lab_pin.sym} 680 400 0 0 {name=l99 lab=park_buffered}
C {lab_pin.sym} 720 400 0 1 {name=l100 lab=VSS}
T {0.3 um a unit, long L for VT} 810 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 490 0 0 {name=MPK3 l=0.3u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 460 0 1 {name=l101 lab=VCM}
C {lab_pin.sym} 720 520 0 1 {name=l102 lab=bot3}
C {lab_pin.sym} 680 490 0 0 {name=l103 lab=parkb}
C {lab_pin.sym} 720 490 0 1 {name=l104 lab=VDDD}
T {NMOS width, L 0.3 um} 810 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 600 0 0 {name=MR3P l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 570 0 1 {name=l105 lab=VREFP}
C {lab_pin.sym} 720 630 0 1 {name=l106 lab=bot3}
C {lab_pin.sym} 680 600 0 0 {name=l107 lab=refpb3}
C {lab_pin.sym} 720 600 0 1 {name=l108 lab=VDDD}
T {0.15 um a unit, tau 0.35 ns} 810 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 710 0 0 {name=MR3N l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 680 0 1 {name=l109 lab=bot3}
C {lab_pin.sym} 720 740 0 1 {name=l110 lab=VREFN}
C {lab_pin.sym} 680 710 0 0 {name=l111 lab=refn3}
C {lab_pin.sym} 720 710 0 1 {name=l112 lab=VSS}
T {0.15 um a unit, tau 0.35 ns} 810 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 900 0 0 {name=MPD3A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 870 0 1 {name=l113 lab=VDDD}
C {lab_pin.sym} 720 930 0 1 {name=l114 lab=dnb3}
C {lab_pin.sym} 680 900 0 0 {name=l115 lab=DN[3]}
C {lab_pin.sym} 720 900 0 1 {name=l116 lab=VDDD}
T {input buffer} 810 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 990 0 0 {name=MND3A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 960 0 1 {name=l117 lab=dnb3}
C {lab_pin.sym} 720 1020 0 1 {name=l118 lab=VSS}
C {lab_pin.sym} 680 990 0 0 {name=l119 lab=DN[3]}
C {lab_pin.sym} 720 990 0 1 {name=l120 lab=VSS}
T {pull-down, half PMOS} 810 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1100 0 0 {name=MPD3B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1070 0 1 {name=l121 lab=VDDD}
C {lab_pin.sym} 720 1130 0 1 {name=l122 lab=dn3}
C {lab_pin.sym} 680 1100 0 0 {name=l123 lab=dnb3}
C {lab_pin.sym} 720 1100 0 1 {name=l124 lab=VDDD}
T {twice NMOS, even edges} 810 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1190 0 0 {name=MND3B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1160 0 1 {name=l125 lab=dn3}
C {lab_pin.sym} 720 1220 0 1 {name=l126 lab=VSS}
C {lab_pin.sym} 680 1190 0 0 {name=l127 lab=dnb3}
C {lab_pin.sym} 720 1190 0 1 {name=l128 lab=VSS}
T {pull-down, half PMOS} 810 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1300 0 0 {name=MPP3a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1270 0 1 {name=l129 lab=VDDD}
C {lab_pin.sym} 720 1330 0 1 {name=l130 lab=refpb3}
C {lab_pin.sym} 680 1300 0 0 {name=l131 lab=set_buffered}
C {lab_pin.sym} 720 1300 0 1 {name=l132 lab=VDDD}
T {VREFP unless stepped} 810 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1300 0 0 {name=MPP3b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1270 0 1 {name=l133 lab=VDDD}
C {lab_pin.sym} 920 1330 0 1 {name=l134 lab=refpb3}
C {lab_pin.sym} 880 1300 0 0 {name=l135 lab=dnb3}
C {lab_pin.sym} 920 1300 0 1 {name=l136 lab=VDDD}
T {parallel pull-up} 1010 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1390 0 0 {name=MNP3a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1360 0 1 {name=l137 lab=refpb3}
C {lab_pin.sym} 720 1420 0 1 {name=l138 lab=refpb3_stack1}
C {lab_pin.sym} 680 1390 0 0 {name=l139 lab=set_buffered}
C {lab_pin.sym} 720 1390 0 1 {name=l140 lab=VSS}
T {series stack, widened} 810 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1390 0 0 {name=MNP3b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1360 0 1 {name=l141 lab=refpb3_stack1}
C {lab_pin.sym} 920 1420 0 1 {name=l142 lab=VSS}
C {lab_pin.sym} 880 1390 0 0 {name=l143 lab=dnb3}
C {lab_pin.sym} 920 1390 0 1 {name=l144 lab=VSS}
T {series stack, widened} 1010 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1500 0 0 {name=MPN3a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1470 0 1 {name=l145 lab=VDDD}
C {lab_pin.sym} 720 1530 0 1 {name=l146 lab=refnb3}
C {lab_pin.sym} 680 1500 0 0 {name=l147 lab=set_buffered}
C {lab_pin.sym} 720 1500 0 1 {name=l148 lab=VDDD}
T {VREFN when stepped} 810 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1500 0 0 {name=MPN3b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1470 0 1 {name=l149 lab=VDDD}
C {lab_pin.sym} 920 1530 0 1 {name=l150 lab=refnb3}
C {lab_pin.sym} 880 1500 0 0 {name=l151 lab=dn3}
C {lab_pin.sym} 920 1500 0 1 {name=l152 lab=VDDD}
T {parallel pull-up} 1010 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1590 0 0 {name=MNN3a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1560 0 1 {name=l153 lab=refnb3}
C {lab_pin.sym} 720 1620 0 1 {name=l154 lab=refnb3_stack1}
C {lab_pin.sym} 680 1590 0 0 {name=l155 lab=set_buffered}
C {lab_pin.sym} 720 1590 0 1 {name=l156 lab=VSS}
T {series stack, widened} 810 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1590 0 0 {name=MNN3b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1560 0 1 {name=l157 lab=refnb3_stack1}
C {lab_pin.sym} 920 1620 0 1 {name=l158 lab=VSS}
C {lab_pin.sym} 880 1590 0 0 {name=l159 lab=dn3}
C {lab_pin.sym} 920 1590 0 1 {name=l160 lab=VSS}
T {series stack, widened} 1010 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1700 0 0 {name=MPN3C l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1670 0 1 {name=l161 lab=VDDD}
C {lab_pin.sym} 720 1730 0 1 {name=l162 lab=refn3}
C {lab_pin.sym} 680 1700 0 0 {name=l163 lab=refnb3}
C {lab_pin.sym} 720 1700 0 1 {name=l164 lab=VDDD}
T {twice NMOS, even edges} 810 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1790 0 0 {name=MNN3C l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1760 0 1 {name=l165 lab=refn3}
C {lab_pin.sym} 720 1820 0 1 {name=l166 lab=VSS}
C {lab_pin.sym} 680 1790 0 0 {name=l167 lab=refnb3}
C {lab_pin.sym} 720 1790 0 1 {name=l168 lab=VSS}
T {pull-down, half PMOS} 810 1780 0 0 0.2 0.2 {}
T {group 4, DN[2]} 1360 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=CU2[3:0] model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 1 {name=l169 lab=TOP}
C {lab_pin.sym} 1400 30 0 1 {name=l170 lab=bot2}
C {sg13g2_pr/cap_cpara.sym} 1700 0 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l171 lab=bot2}
C {lab_pin.sym} 1700 30 0 1 {name=l172 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MNS2 l=0.5u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l173 lab=VIN}
C {lab_pin.sym} 1420 230 0 1 {name=l174 lab=bot2}
C {lab_pin.sym} 1380 200 0 0 {name=l175 lab=sample_buffered}
C {lab_pin.sym} 1420 200 0 1 {name=l176 lab=VSS}
T {0.3 um a unit, 0.35-0.85 V} 1510 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 290 0 0 {name=MPS2 l=0.3u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 260 0 1 {name=l177 lab=bot2}
C {lab_pin.sym} 1420 320 0 1 {name=l178 lab=VIN}
C {lab_pin.sym} 1380 290 0 0 {name=l179 lab=sampleb}
C {lab_pin.sym} 1420 290 0 1 {name=l180 lab=VDDD}
T {NMOS width, L 0.3 um} 1510 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=MNK2 l=0.5u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=l181 lab=bot2}
C {lab_pin.sym} 1420 430 0 1 {name=l182 lab=VCM}
C {lab_pin.sym} 1380 400 0 0 {name=l183 lab=park_buffered}
C {lab_pin.sym} 1420 400 0 1 {name=l184 lab=VSS}
T {0.3 um a unit, long L for VT} 1510 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 490 0 0 {name=MPK2 l=0.3u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 460 0 1 {name=l185 lab=VCM}
C {lab_pin.sym} 1420 520 0 1 {name=l186 lab=bot2}
C {lab_pin.sym} 1380 490 0 0 {name=l187 lab=parkb}
C {lab_pin.sym} 1420 490 0 1 {name=l188 lab=VDDD}
T {NMOS width, L 0.3 um} 1510 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 600 0 0 {name=MR2P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 1 {name=l189 lab=VREFP}
C {lab_pin.sym} 1420 630 0 1 {name=l190 lab=bot2}
C {lab_pin.sym} 1380 600 0 0 {name=l191 lab=refpb2}
C {lab_pin.sym} 1420 600 0 1 {name=l192 lab=VDDD}
T {0.15 um a unit, tau 0.35 ns} 1510 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 710 0 0 {name=MR2N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 680 0 1 {name=l193 lab=bot2}
C {lab_pin.sym} 1420 740 0 1 {name=l194 lab=VREFN}
C {lab_pin.sym} 1380 710 0 0 {name=l195 lab=refn2}
C {lab_pin.sym} 1420 710 0 1 {name=l196 lab=VSS}
T {0.15 um a unit, tau 0.4 ns at ss_cold} 1510 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 900 0 0 {name=MPD2A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 870 0 1 {name=l197 lab=VDDD}
C {lab_pin.sym} 1420 930 0 1 {name=l198 lab=dnb2}
C {lab_pin.sym} 1380 900 0 0 {name=l199 lab=DN[2]}
C {lab_pin.sym} 1420 900 0 1 {name=l200 lab=VDDD}
T {input buffer} 1510 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 990 0 0 {name=MND2A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 960 0 1 {name=l201 lab=dnb2}
C {lab_pin.sym} 1420 1020 0 1 {name=l202 lab=VSS}
C {lab_pin.sym} 1380 990 0 0 {name=l203 lab=DN[2]}
C {lab_pin.sym} 1420 990 0 1 {name=l204 lab=VSS}
T {pull-down, half PMOS} 1510 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1100 0 0 {name=MPD2B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1070 0 1 {name=l205 lab=VDDD}
C {lab_pin.sym} 1420 1130 0 1 {name=l206 lab=dn2}
C {lab_pin.sym} 1380 1100 0 0 {name=l207 lab=dnb2}
C {lab_pin.sym} 1420 1100 0 1 {name=l208 lab=VDDD}
T {twice NMOS, even edges} 1510 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1190 0 0 {name=MND2B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1160 0 1 {name=l209 lab=dn2}
C {lab_pin.sym} 1420 1220 0 1 {name=l210 lab=VSS}
C {lab_pin.sym} 1380 1190 0 0 {name=l211 lab=dnb2}
C {lab_pin.sym} 1420 1190 0 1 {name=l212 lab=VSS}
T {pull-down, half PMOS} 1510 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1300 0 0 {name=MPP2a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1270 0 1 {name=l213 lab=VDDD}
C {lab_pin.sym} 1420 1330 0 1 {name=l214 lab=refpb2}
C {lab_pin.sym} 1380 1300 0 0 {name=l215 lab=set_buffered}
C {lab_pin.sym} 1420 1300 0 1 {name=l216 lab=VDDD}
T {VREFP unless stepped} 1510 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1300 0 0 {name=MPP2b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1270 0 1 {name=l217 lab=VDDD}
C {lab_pin.sym} 1620 1330 0 1 {name=l218 lab=refpb2}
C {lab_pin.sym} 1580 1300 0 0 {name=l219 lab=dnb2}
C {lab_pin.sym} 1620 1300 0 1 {name=l220 lab=VDDD}
T {parallel pull-up} 1710 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1390 0 0 {name=MNP2a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1360 0 1 {name=l221 lab=refpb2}
C {lab_pin.sym} 1420 1420 0 1 {name=l222 lab=refpb2_stack1}
C {lab_pin.sym} 1380 1390 0 0 {name=l223 lab=set_buffered}
C {lab_pin.sym} 1420 1390 0 1 {name=l224 lab=VSS}
T {series stack, widened} 1510 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1390 0 0 {name=MNP2b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1360 0 1 {name=l225 lab=refpb2_stack1}
C {lab_pin.sym} 1620 1420 0 1 {name=l226 lab=VSS}
C {lab_pin.sym} 1580 1390 0 0 {name=l227 lab=dnb2}
C {lab_pin.sym} 1620 1390 0 1 {name=l228 lab=VSS}
T {series stack, widened} 1710 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1500 0 0 {name=MPN2a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1470 0 1 {name=l229 lab=VDDD}
C {lab_pin.sym} 1420 1530 0 1 {name=l230 lab=refnb2}
C {lab_pin.sym} 1380 1500 0 0 {name=l231 lab=set_buffered}
C {lab_pin.sym} 1420 1500 0 1 {name=l232 lab=VDDD}
T {VREFN when stepped} 1510 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1500 0 0 {name=MPN2b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 1 {name=l233 lab=VDDD}
C {lab_pin.sym} 1620 1530 0 1 {name=l234 lab=refnb2}
C {lab_pin.sym} 1580 1500 0 0 {name=l235 lab=dn2}
C {lab_pin.sym} 1620 1500 0 1 {name=l236 lab=VDDD}
T {parallel pull-up} 1710 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1590 0 0 {name=MNN2a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1560 0 1 {name=l237 lab=refnb2}
C {lab_pin.sym} 1420 1620 0 1 {name=l238 lab=refnb2_stack1}
C {lab_pin.sym} 1380 1590 0 0 {name=l239 lab=set_buffered}
C {lab_pin.sym} 1420 1590 0 1 {name=l240 lab=VSS}
T {series stack, widened} 1510 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1590 0 0 {name=MNN2b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1560 0 1 {name=l241 lab=refnb2_stack1}
C {lab_pin.sym} 1620 1620 0 1 {name=l242 lab=VSS}
C {lab_pin.sym} 1580 1590 0 0 {name=l243 lab=dn2}
C {lab_pin.sym} 1620 1590 0 1 {name=l244 lab=VSS}
T {series stack, widened} 1710 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1700 0 0 {name=MPN2C l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1670 0 1 {name=l245 lab=VDDD}
C {lab_pin.sym} 1420 1730 0 1 {name=l246 lab=refn2}
C {lab_pin.sym} 1380 1700 0 0 {name=l247 lab=refnb2}
C {lab_pin.sym} 1420 1700 0 1 {name=l248 lab=VDDD}
T {twice NMOS, even edges} 1510 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1790 0 0 {name=MNN2C l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1760 0 1 {name=l249 lab=refn2}
C {lab_pin.sym} 1420 1820 0 1 {name=l250 lab=VSS}
C {lab_pin.sym} 1380 1790 0 0 {name=l251 lab=refnb2}
C {lab_pin.sym} 1420 1790 0 1 {name=l252 lab=VSS}
T {pull-down, half PMOS} 1510 1780 0 0 0.2 0.2 {}
T {group 2, DN[1]} 2060 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2100 0 0 0 {name=CU1[1:0] model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l253 lab=TOP}
C {lab_pin.sym} 2100 30 0 1 {name=l254 lab=bot1}
C {sg13g2_pr/cap_cpara.sym} 2400 0 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 1 {name=l255 lab=bot1}
C {lab_pin.sym} 2400 30 0 1 {name=l256 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 200 0 0 {name=MNS1 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 170 0 1 {name=l257 lab=VIN}
C {lab_pin.sym} 2120 230 0 1 {name=l258 lab=bot1}
C {lab_pin.sym} 2080 200 0 0 {name=l259 lab=sample_buffered}
C {lab_pin.sym} 2120 200 0 1 {name=l260 lab=VSS}
T {0.3 um a unit, 0.35-0.85 V} 2210 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 290 0 0 {name=MPS1 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 260 0 1 {name=l261 lab=bot1}
C {lab_pin.sym} 2120 320 0 1 {name=l262 lab=VIN}
C {lab_pin.sym} 2080 290 0 0 {name=l263 lab=sampleb}
C {lab_pin.sym} 2120 290 0 1 {name=l264 lab=VDDD}
T {NMOS width, L 0.3 um} 2210 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 400 0 0 {name=MNK1 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 370 0 1 {name=l265 lab=bot1}
C {lab_pin.sym} 2120 430 0 1 {name=l266 lab=VCM}
C {lab_pin.sym} 2080 400 0 0 {name=l267 lab=park_buffered}
C {lab_pin.sym} 2120 400 0 1 {name=l268 lab=VSS}
T {0.3 um a unit, long L for VT} 2210 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 490 0 0 {name=MPK1 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 460 0 1 {name=l269 lab=VCM}
C {lab_pin.sym} 2120 520 0 1 {name=l270 lab=bot1}
C {lab_pin.sym} 2080 490 0 0 {name=l271 lab=parkb}
C {lab_pin.sym} 2120 490 0 1 {name=l272 lab=VDDD}
T {NMOS width, L 0.3 um} 2210 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 600 0 0 {name=MR1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 570 0 1 {name=l273 lab=VREFP}
C {lab_pin.sym} 2120 630 0 1 {name=l274 lab=bot1}
C {lab_pin.sym} 2080 600 0 0 {name=l275 lab=refpb1}
C {lab_pin.sym} 2120 600 0 1 {name=l276 lab=VDDD}
T {0.15 um a unit, tau 0.35 ns} 2210 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 710 0 0 {name=MR1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 680 0 1 {name=l277 lab=bot1}
C {lab_pin.sym} 2120 740 0 1 {name=l278 lab=VREFN}
C {lab_pin.sym} 2080 710 0 0 {name=l279 lab=refn1}
C {lab_pin.sym} 2120 710 0 1 {name=l280 lab=VSS}
T {0.15 um a unit, tau 0.45 ns at ss_cold} 2210 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 900 0 0 {name=MPD1A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 870 0 1 {name=l281 lab=VDDD}
C {lab_pin.sym} 2120 930 0 1 {name=l282 lab=dnb1}
C {lab_pin.sym} 2080 900 0 0 {name=l283 lab=DN[1]}
C {lab_pin.sym} 2120 900 0 1 {name=l284 lab=VDDD}
T {input buffer} 2210 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 990 0 0 {name=MND1A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 960 0 1 {name=l285 lab=dnb1}
C {lab_pin.sym} 2120 1020 0 1 {name=l286 lab=VSS}
C {lab_pin.sym} 2080 990 0 0 {name=l287 lab=DN[1]}
C {lab_pin.sym} 2120 990 0 1 {name=l288 lab=VSS}
T {pull-down, half PMOS} 2210 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1100 0 0 {name=MPD1B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1070 0 1 {name=l289 lab=VDDD}
C {lab_pin.sym} 2120 1130 0 1 {name=l290 lab=dn1}
C {lab_pin.sym} 2080 1100 0 0 {name=l291 lab=dnb1}
C {lab_pin.sym} 2120 1100 0 1 {name=l292 lab=VDDD}
T {twice NMOS, even edges} 2210 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1190 0 0 {name=MND1B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1160 0 1 {name=l293 lab=dn1}
C {lab_pin.sym} 2120 1220 0 1 {name=l294 lab=VSS}
C {lab_pin.sym} 2080 1190 0 0 {name=l295 lab=dnb1}
C {lab_pin.sym} 2120 1190 0 1 {name=l296 lab=VSS}
T {pull-down, half PMOS} 2210 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1300 0 0 {name=MPP1a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1270 0 1 {name=l297 lab=VDDD}
C {lab_pin.sym} 2120 1330 0 1 {name=l298 lab=refpb1}
C {lab_pin.sym} 2080 1300 0 0 {name=l299 lab=set_buffered}
C {lab_pin.sym} 2120 1300 0 1 {name=l300 lab=VDDD}
T {VREFP unless stepped} 2210 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1300 0 0 {name=MPP1b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1270 0 1 {name=l301 lab=VDDD}
C {lab_pin.sym} 2320 1330 0 1 {name=l302 lab=refpb1}
C {lab_pin.sym} 2280 1300 0 0 {name=l303 lab=dnb1}
C {lab_pin.sym} 2320 1300 0 1 {name=l304 lab=VDDD}
T {parallel pull-up} 2410 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1390 0 0 {name=MNP1a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1360 0 1 {name=l305 lab=refpb1}
C {lab_pin.sym} 2120 1420 0 1 {name=l306 lab=refpb1_stack1}
C {lab_pin.sym} 2080 1390 0 0 {name=l307 lab=set_buffered}
C {lab_pin.sym} 2120 1390 0 1 {name=l308 lab=VSS}
T {series stack, widened} 2210 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1390 0 0 {name=MNP1b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1360 0 1 {name=l309 lab=refpb1_stack1}
C {lab_pin.sym} 2320 1420 0 1 {name=l310 lab=VSS}
C {lab_pin.sym} 2280 1390 0 0 {name=l311 lab=dnb1}
C {lab_pin.sym} 2320 1390 0 1 {name=l312 lab=VSS}
T {series stack, widened} 2410 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1500 0 0 {name=MPN1a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1470 0 1 {name=l313 lab=VDDD}
C {lab_pin.sym} 2120 1530 0 1 {name=l314 lab=refnb1}
C {lab_pin.sym} 2080 1500 0 0 {name=l315 lab=set_buffered}
C {lab_pin.sym} 2120 1500 0 1 {name=l316 lab=VDDD}
T {VREFN when stepped} 2210 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1500 0 0 {name=MPN1b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1470 0 1 {name=l317 lab=VDDD}
C {lab_pin.sym} 2320 1530 0 1 {name=l318 lab=refnb1}
C {lab_pin.sym} 2280 1500 0 0 {name=l319 lab=dn1}
C {lab_pin.sym} 2320 1500 0 1 {name=l320 lab=VDDD}
T {parallel pull-up} 2410 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1590 0 0 {name=MNN1a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1560 0 1 {name=l321 lab=refnb1}
C {lab_pin.sym} 2120 1620 0 1 {name=l322 lab=refnb1_stack1}
C {lab_pin.sym} 2080 1590 0 0 {name=l323 lab=set_buffered}
C {lab_pin.sym} 2120 1590 0 1 {name=l324 lab=VSS}
T {series stack, widened} 2210 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1590 0 0 {name=MNN1b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1560 0 1 {name=l325 lab=refnb1_stack1}
C {lab_pin.sym} 2320 1620 0 1 {name=l326 lab=VSS}
C {lab_pin.sym} 2280 1590 0 0 {name=l327 lab=dn1}
C {lab_pin.sym} 2320 1590 0 1 {name=l328 lab=VSS}
T {series stack, widened} 2410 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1700 0 0 {name=MPN1C l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1670 0 1 {name=l329 lab=VDDD}
C {lab_pin.sym} 2120 1730 0 1 {name=l330 lab=refn1}
C {lab_pin.sym} 2080 1700 0 0 {name=l331 lab=refnb1}
C {lab_pin.sym} 2120 1700 0 1 {name=l332 lab=VDDD}
T {twice NMOS, even edges} 2210 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1790 0 0 {name=MNN1C l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1760 0 1 {name=l333 lab=refn1}
C {lab_pin.sym} 2120 1820 0 1 {name=l334 lab=VSS}
C {lab_pin.sym} 2080 1790 0 0 {name=l335 lab=refnb1}
C {lab_pin.sym} 2120 1790 0 1 {name=l336 lab=VSS}
T {pull-down, half PMOS} 2210 1780 0 0 0.2 0.2 {}
T {group 1, DN[0]} 2760 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2800 0 0 0 {name=CU0 model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 -30 0 1 {name=l337 lab=TOP}
C {lab_pin.sym} 2800 30 0 1 {name=l338 lab=bot0}
C {sg13g2_pr/cap_cpara.sym} 3100 0 0 0 {name=CW0 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3100 -30 0 1 {name=l339 lab=bot0}
C {lab_pin.sym} 3100 30 0 1 {name=l340 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 200 0 0 {name=MNS0 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 170 0 1 {name=l341 lab=VIN}
C {lab_pin.sym} 2820 230 0 1 {name=l342 lab=bot0}
C {lab_pin.sym} 2780 200 0 0 {name=l343 lab=sample_buffered}
C {lab_pin.sym} 2820 200 0 1 {name=l344 lab=VSS}
T {0.3 um a unit, 0.35-0.85 V} 2910 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 290 0 0 {name=MPS0 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 260 0 1 {name=l345 lab=bot0}
C {lab_pin.sym} 2820 320 0 1 {name=l346 lab=VIN}
C {lab_pin.sym} 2780 290 0 0 {name=l347 lab=sampleb}
C {lab_pin.sym} 2820 290 0 1 {name=l348 lab=VDDD}
T {NMOS width, L 0.3 um} 2910 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 400 0 0 {name=MNK0 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 370 0 1 {name=l349 lab=bot0}
C {lab_pin.sym} 2820 430 0 1 {name=l350 lab=VCM}
C {lab_pin.sym} 2780 400 0 0 {name=l351 lab=park_buffered}
C {lab_pin.sym} 2820 400 0 1 {name=l352 lab=VSS}
T {0.3 um a unit, long L for VT} 2910 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 490 0 0 {name=MPK0 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 460 0 1 {name=l353 lab=VCM}
C {lab_pin.sym} 2820 520 0 1 {name=l354 lab=bot0}
C {lab_pin.sym} 2780 490 0 0 {name=l355 lab=parkb}
C {lab_pin.sym} 2820 490 0 1 {name=l356 lab=VDDD}
T {NMOS width, L 0.3 um} 2910 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 600 0 0 {name=MR0P l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 570 0 1 {name=l357 lab=VREFP}
C {lab_pin.sym} 2820 630 0 1 {name=l358 lab=bot0}
C {lab_pin.sym} 2780 600 0 0 {name=l359 lab=refpb0}
C {lab_pin.sym} 2820 600 0 1 {name=l360 lab=VDDD}
T {0.15 um a unit, tau 0.2 ns at ss_cold} 2910 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 710 0 0 {name=MR0N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 680 0 1 {name=l361 lab=bot0}
C {lab_pin.sym} 2820 740 0 1 {name=l362 lab=VREFN}
C {lab_pin.sym} 2780 710 0 0 {name=l363 lab=refn0}
C {lab_pin.sym} 2820 710 0 1 {name=l364 lab=VSS}
T {0.15 um a unit, tau 0.25 ns at ss_cold} 2910 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 900 0 0 {name=MPD0A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 870 0 1 {name=l365 lab=VDDD}
C {lab_pin.sym} 2820 930 0 1 {name=l366 lab=dnb0}
C {lab_pin.sym} 2780 900 0 0 {name=l367 lab=DN[0]}
C {lab_pin.sym} 2820 900 0 1 {name=l368 lab=VDDD}
T {input buffer} 2910 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 990 0 0 {name=MND0A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 960 0 1 {name=l369 lab=dnb0}
C {lab_pin.sym} 2820 1020 0 1 {name=l370 lab=VSS}
C {lab_pin.sym} 2780 990 0 0 {name=l371 lab=DN[0]}
C {lab_pin.sym} 2820 990 0 1 {name=l372 lab=VSS}
T {pull-down, half PMOS} 2910 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1100 0 0 {name=MPD0B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1070 0 1 {name=l373 lab=VDDD}
C {lab_pin.sym} 2820 1130 0 1 {name=l374 lab=dn0}
C {lab_pin.sym} 2780 1100 0 0 {name=l375 lab=dnb0}
C {lab_pin.sym} 2820 1100 0 1 {name=l376 lab=VDDD}
T {twice NMOS, even edges} 2910 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1190 0 0 {name=MND0B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1160 0 1 {name=l377 lab=dn0}
C {lab_pin.sym} 2820 1220 0 1 {name=l378 lab=VSS}
C {lab_pin.sym} 2780 1190 0 0 {name=l379 lab=dnb0}
C {lab_pin.sym} 2820 1190 0 1 {name=l380 lab=VSS}
T {pull-down, half PMOS} 2910 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1300 0 0 {name=MPP0a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1270 0 1 {name=l381 lab=VDDD}
C {lab_pin.sym} 2820 1330 0 1 {name=l382 lab=refpb0}
C {lab_pin.sym} 2780 1300 0 0 {name=l383 lab=set_buffered}
C {lab_pin.sym} 2820 1300 0 1 {name=l384 lab=VDDD}
T {VREFP unless stepped} 2910 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1300 0 0 {name=MPP0b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1270 0 1 {name=l385 lab=VDDD}
C {lab_pin.sym} 3020 1330 0 1 {name=l386 lab=refpb0}
C {lab_pin.sym} 2980 1300 0 0 {name=l387 lab=dnb0}
C {lab_pin.sym} 3020 1300 0 1 {name=l388 lab=VDDD}
T {parallel pull-up} 3110 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1390 0 0 {name=MNP0a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1360 0 1 {name=l389 lab=refpb0}
C {lab_pin.sym} 2820 1420 0 1 {name=l390 lab=refpb0_stack1}
C {lab_pin.sym} 2780 1390 0 0 {name=l391 lab=set_buffered}
C {lab_pin.sym} 2820 1390 0 1 {name=l392 lab=VSS}
T {series stack, widened} 2910 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1390 0 0 {name=MNP0b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1360 0 1 {name=l393 lab=refpb0_stack1}
C {lab_pin.sym} 3020 1420 0 1 {name=l394 lab=VSS}
C {lab_pin.sym} 2980 1390 0 0 {name=l395 lab=dnb0}
C {lab_pin.sym} 3020 1390 0 1 {name=l396 lab=VSS}
T {series stack, widened} 3110 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1500 0 0 {name=MPN0a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1470 0 1 {name=l397 lab=VDDD}
C {lab_pin.sym} 2820 1530 0 1 {name=l398 lab=refnb0}
C {lab_pin.sym} 2780 1500 0 0 {name=l399 lab=set_buffered}
C {lab_pin.sym} 2820 1500 0 1 {name=l400 lab=VDDD}
T {VREFN when stepped} 2910 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1500 0 0 {name=MPN0b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1470 0 1 {name=l401 lab=VDDD}
C {lab_pin.sym} 3020 1530 0 1 {name=l402 lab=refnb0}
C {lab_pin.sym} 2980 1500 0 0 {name=l403 lab=dn0}
C {lab_pin.sym} 3020 1500 0 1 {name=l404 lab=VDDD}
T {parallel pull-up} 3110 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1590 0 0 {name=MNN0a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1560 0 1 {name=l405 lab=refnb0}
C {lab_pin.sym} 2820 1620 0 1 {name=l406 lab=refnb0_stack1}
C {lab_pin.sym} 2780 1590 0 0 {name=l407 lab=set_buffered}
C {lab_pin.sym} 2820 1590 0 1 {name=l408 lab=VSS}
T {series stack, widened} 2910 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1590 0 0 {name=MNN0b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1560 0 1 {name=l409 lab=refnb0_stack1}
C {lab_pin.sym} 3020 1620 0 1 {name=l410 lab=VSS}
C {lab_pin.sym} 2980 1590 0 0 {name=l411 lab=dn0}
C {lab_pin.sym} 3020 1590 0 1 {name=l412 lab=VSS}
T {series stack, widened} 3110 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1700 0 0 {name=MPN0C l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1670 0 1 {name=l413 lab=VDDD}
C {lab_pin.sym} 2820 1730 0 1 {name=l414 lab=refn0}
C {lab_pin.sym} 2780 1700 0 0 {name=l415 lab=refnb0}
C {lab_pin.sym} 2820 1700 0 1 {name=l416 lab=VDDD}
T {twice NMOS, even edges} 2910 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1790 0 0 {name=MNN0C l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1760 0 1 {name=l417 lab=refn0}
C {lab_pin.sym} 2820 1820 0 1 {name=l418 lab=VSS}
C {lab_pin.sym} 2780 1790 0 0 {name=l419 lab=refnb0}
C {lab_pin.sym} 2820 1790 0 1 {name=l420 lab=VSS}
T {pull-down, half PMOS} 2910 1780 0 0 0.2 0.2 {}
T {dummy, VREFP in SET} 3460 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 3500 0 0 0 {name=CUD model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {lab_pin.sym} 3500 -30 0 1 {name=l421 lab=TOP}
C {lab_pin.sym} 3500 30 0 1 {name=l422 lab=botd}
C {sg13g2_pr/cap_cpara.sym} 3800 0 0 0 {name=CWD model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3800 -30 0 1 {name=l423 lab=botd}
C {lab_pin.sym} 3800 30 0 1 {name=l424 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 200 0 0 {name=MNSD l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 170 0 1 {name=l425 lab=VIN}
C {lab_pin.sym} 3520 230 0 1 {name=l426 lab=botd}
C {lab_pin.sym} 3480 200 0 0 {name=l427 lab=sample_buffered}
C {lab_pin.sym} 3520 200 0 1 {name=l428 lab=VSS}
T {0.3 um a unit, 0.35-0.85 V} 3610 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 290 0 0 {name=MPSD l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 260 0 1 {name=l429 lab=botd}
C {lab_pin.sym} 3520 320 0 1 {name=l430 lab=VIN}
C {lab_pin.sym} 3480 290 0 0 {name=l431 lab=sampleb}
C {lab_pin.sym} 3520 290 0 1 {name=l432 lab=VDDD}
T {NMOS width, L 0.3 um} 3610 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 400 0 0 {name=MNKD l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 370 0 1 {name=l433 lab=botd}
C {lab_pin.sym} 3520 430 0 1 {name=l434 lab=VCM}
C {lab_pin.sym} 3480 400 0 0 {name=l435 lab=park_buffered}
C {lab_pin.sym} 3520 400 0 1 {name=l436 lab=VSS}
T {0.3 um a unit, long L for VT} 3610 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 490 0 0 {name=MPKD l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 460 0 1 {name=l437 lab=VCM}
C {lab_pin.sym} 3520 520 0 1 {name=l438 lab=botd}
C {lab_pin.sym} 3480 490 0 0 {name=l439 lab=parkb}
C {lab_pin.sym} 3520 490 0 1 {name=l440 lab=VDDD}
T {NMOS width, L 0.3 um} 3610 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 600 0 0 {name=MRDP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 570 0 1 {name=l441 lab=VREFP}
C {lab_pin.sym} 3520 630 0 1 {name=l442 lab=botd}
C {lab_pin.sym} 3480 600 0 0 {name=l443 lab=setb}
C {lab_pin.sym} 3520 600 0 1 {name=l444 lab=VDDD}
T {unit reference switch} 3610 590 0 0 0.2 0.2 {}
T {top plate and shared drivers} 4160 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 4500 0 0 0 {name=CWT model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 4500 -30 0 1 {name=l445 lab=TOP}
C {lab_pin.sym} 4500 30 0 1 {name=l446 lab=VSS}
T {top-plate route} 4590 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 200 0 0 {name=MNT l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 170 0 1 {name=l447 lab=TOP}
C {lab_pin.sym} 4220 230 0 1 {name=l448 lab=VCM}
C {lab_pin.sym} 4180 200 0 0 {name=l449 lab=tops_buffered}
C {lab_pin.sym} 4220 200 0 1 {name=l450 lab=VSS}
T {5 kohm at ss_cold, long L} 4310 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 290 0 0 {name=MPT l=0.3u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 260 0 1 {name=l451 lab=VCM}
C {lab_pin.sym} 4220 320 0 1 {name=l452 lab=TOP}
C {lab_pin.sym} 4180 290 0 0 {name=l453 lab=topsb}
C {lab_pin.sym} 4220 290 0 1 {name=l454 lab=VDDD}
T {NMOS width, L 0.3 um} 4310 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 600 0 0 {name=MPTOPSA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 570 0 1 {name=l455 lab=VDDD}
C {lab_pin.sym} 4220 630 0 1 {name=l456 lab=topsb}
C {lab_pin.sym} 4180 600 0 0 {name=l457 lab=TOPS}
C {lab_pin.sym} 4220 600 0 1 {name=l458 lab=VDDD}
T {input buffer} 4310 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 690 0 0 {name=MNTOPSA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 660 0 1 {name=l459 lab=topsb}
C {lab_pin.sym} 4220 720 0 1 {name=l460 lab=VSS}
C {lab_pin.sym} 4180 690 0 0 {name=l461 lab=TOPS}
C {lab_pin.sym} 4220 690 0 1 {name=l462 lab=VSS}
T {pull-down, half PMOS} 4310 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 800 0 0 {name=MPTOPSB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 770 0 1 {name=l463 lab=VDDD}
C {lab_pin.sym} 4220 830 0 1 {name=l464 lab=tops_buffered}
C {lab_pin.sym} 4180 800 0 0 {name=l465 lab=topsb}
C {lab_pin.sym} 4220 800 0 1 {name=l466 lab=VDDD}
T {twice NMOS, even edges} 4310 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 890 0 0 {name=MNTOPSB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 860 0 1 {name=l467 lab=tops_buffered}
C {lab_pin.sym} 4220 920 0 1 {name=l468 lab=VSS}
C {lab_pin.sym} 4180 890 0 0 {name=l469 lab=topsb}
C {lab_pin.sym} 4220 890 0 1 {name=l470 lab=VSS}
T {pull-down, half PMOS} 4310 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 1000 0 0 {name=MPSAMPLEA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 970 0 1 {name=l471 lab=VDDD}
C {lab_pin.sym} 4220 1030 0 1 {name=l472 lab=sampleb}
C {lab_pin.sym} 4180 1000 0 0 {name=l473 lab=SAMPLE}
C {lab_pin.sym} 4220 1000 0 1 {name=l474 lab=VDDD}
T {twice NMOS, even edges} 4310 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 1090 0 0 {name=MNSAMPLEA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 1060 0 1 {name=l475 lab=sampleb}
C {lab_pin.sym} 4220 1120 0 1 {name=l476 lab=VSS}
C {lab_pin.sym} 4180 1090 0 0 {name=l477 lab=SAMPLE}
C {lab_pin.sym} 4220 1090 0 1 {name=l478 lab=VSS}
T {pull-down, half PMOS} 4310 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 1200 0 0 {name=MPSAMPLEB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 1170 0 1 {name=l479 lab=VDDD}
C {lab_pin.sym} 4220 1230 0 1 {name=l480 lab=sample_buffered}
C {lab_pin.sym} 4180 1200 0 0 {name=l481 lab=sampleb}
C {lab_pin.sym} 4220 1200 0 1 {name=l482 lab=VDDD}
T {drives every group} 4310 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 1290 0 0 {name=MNSAMPLEB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 1260 0 1 {name=l483 lab=sample_buffered}
C {lab_pin.sym} 4220 1320 0 1 {name=l484 lab=VSS}
C {lab_pin.sym} 4180 1290 0 0 {name=l485 lab=sampleb}
C {lab_pin.sym} 4220 1290 0 1 {name=l486 lab=VSS}
T {pull-down, half PMOS} 4310 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 1400 0 0 {name=MPPARKA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 1370 0 1 {name=l487 lab=VDDD}
C {lab_pin.sym} 4220 1430 0 1 {name=l488 lab=parkb}
C {lab_pin.sym} 4180 1400 0 0 {name=l489 lab=PARK}
C {lab_pin.sym} 4220 1400 0 1 {name=l490 lab=VDDD}
T {twice NMOS, even edges} 4310 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 1490 0 0 {name=MNPARKA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 1460 0 1 {name=l491 lab=parkb}
C {lab_pin.sym} 4220 1520 0 1 {name=l492 lab=VSS}
C {lab_pin.sym} 4180 1490 0 0 {name=l493 lab=PARK}
C {lab_pin.sym} 4220 1490 0 1 {name=l494 lab=VSS}
T {pull-down, half PMOS} 4310 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 1600 0 0 {name=MPPARKB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 1570 0 1 {name=l495 lab=VDDD}
C {lab_pin.sym} 4220 1630 0 1 {name=l496 lab=park_buffered}
C {lab_pin.sym} 4180 1600 0 0 {name=l497 lab=parkb}
C {lab_pin.sym} 4220 1600 0 1 {name=l498 lab=VDDD}
T {twice NMOS, even edges} 4310 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 1690 0 0 {name=MNPARKB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 1660 0 1 {name=l499 lab=park_buffered}
C {lab_pin.sym} 4220 1720 0 1 {name=l500 lab=VSS}
C {lab_pin.sym} 4180 1690 0 0 {name=l501 lab=parkb}
C {lab_pin.sym} 4220 1690 0 1 {name=l502 lab=VSS}
T {pull-down, half PMOS} 4310 1680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 1800 0 0 {name=MPSETA l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 1770 0 1 {name=l503 lab=VDDD}
C {lab_pin.sym} 4220 1830 0 1 {name=l504 lab=setb}
C {lab_pin.sym} 4180 1800 0 0 {name=l505 lab=SET}
C {lab_pin.sym} 4220 1800 0 1 {name=l506 lab=VDDD}
T {twice NMOS, even edges} 4310 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 1890 0 0 {name=MNSETA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 1860 0 1 {name=l507 lab=setb}
C {lab_pin.sym} 4220 1920 0 1 {name=l508 lab=VSS}
C {lab_pin.sym} 4180 1890 0 0 {name=l509 lab=SET}
C {lab_pin.sym} 4220 1890 0 1 {name=l510 lab=VSS}
T {pull-down, half PMOS} 4310 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 2000 0 0 {name=MPSETB l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 1970 0 1 {name=l511 lab=VDDD}
C {lab_pin.sym} 4220 2030 0 1 {name=l512 lab=set_buffered}
C {lab_pin.sym} 4180 2000 0 0 {name=l513 lab=setb}
C {lab_pin.sym} 4220 2000 0 1 {name=l514 lab=VDDD}
T {twice NMOS, even edges} 4310 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 2090 0 0 {name=MNSETB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 2060 0 1 {name=l515 lab=set_buffered}
C {lab_pin.sym} 4220 2120 0 1 {name=l516 lab=VSS}
C {lab_pin.sym} 4180 2090 0 0 {name=l517 lab=setb}
C {lab_pin.sym} 4220 2090 0 1 {name=l518 lab=VSS}
T {pull-down, half PMOS} 4310 2080 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p519 lab=VDDD}
C {iopin.sym} -280 -400 0 0 {name=p520 lab=VSS}
C {iopin.sym} -160 -400 0 0 {name=p521 lab=VIN}
C {iopin.sym} -40 -400 0 0 {name=p522 lab=TOP}
C {iopin.sym} 80 -400 0 0 {name=p523 lab=VREFP}
C {iopin.sym} 200 -400 0 0 {name=p524 lab=VREFN}
C {iopin.sym} 320 -400 0 0 {name=p525 lab=VCM}
C {ipin.sym} 440 -400 0 0 {name=p526 lab=TOPS}
C {ipin.sym} 560 -400 0 0 {name=p527 lab=SAMPLE}
C {ipin.sym} 680 -400 0 0 {name=p528 lab=SET}
C {ipin.sym} 800 -400 0 0 {name=p529 lab=PARK}
C {ipin.sym} 920 -400 0 0 {name=p530 lab=DN[4:0]}
