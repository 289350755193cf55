v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {============================================================
s1_switch.sch   First-stage DAC half, switches and drivers
============================================================} 0 -600 0 0 0.4 0.4 {}
T {group 16, UP[4] DN[4]} -40 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 300 0 0 0 {name=CW4 model=cparasitic C=12f spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l3 lab=BOT4}
C {lab_pin.sym} 300 30 0 1 {name=l4 lab=VSS}
T {route to the array edge} 390 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MI4 l=0.13u w=3.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=VIN}
C {lab_pin.sym} 20 230 0 1 {name=l6 lab=BOT4}
C {lab_pin.sym} -20 200 0 0 {name=l7 lab=VG}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=wi}
T {0.2 um a unit, light VG load} 110 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 350 0 0 {name=MR4P l=0.13u w=4.8u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 320 0 1 {name=l9 lab=VREFP}
C {lab_pin.sym} 20 380 0 1 {name=l10 lab=BOT4}
C {lab_pin.sym} -20 350 0 0 {name=l11 lab=upb4}
C {lab_pin.sym} 20 350 0 1 {name=l12 lab=VDDD}
T {0.3 um a unit, tau 0.6 ns} 110 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 460 0 0 {name=MR4N l=0.13u w=4.8u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l13 lab=BOT4}
C {lab_pin.sym} 20 490 0 1 {name=l14 lab=VREFN}
C {lab_pin.sym} -20 460 0 0 {name=l15 lab=dn4}
C {lab_pin.sym} 20 460 0 1 {name=l16 lab=VSS}
T {0.3 um a unit, tau 0.6 ns} 110 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNC4 l=0.5u w=12.8u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l17 lab=BOT4}
C {lab_pin.sym} 20 630 0 1 {name=l18 lab=VCM}
C {lab_pin.sym} -20 600 0 0 {name=l19 lab=vcm4}
C {lab_pin.sym} 20 600 0 1 {name=l20 lab=VSS}
T {0.8 um a unit, long L for VT} 110 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 690 0 0 {name=MPC4 l=0.3u w=12.8u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 660 0 1 {name=l21 lab=VCM}
C {lab_pin.sym} 20 720 0 1 {name=l22 lab=BOT4}
C {lab_pin.sym} -20 690 0 0 {name=l23 lab=vcmb4}
C {lab_pin.sym} 20 690 0 1 {name=l24 lab=VDDD}
T {NMOS width, L 0.3 um} 110 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPU4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l25 lab=VDDD}
C {lab_pin.sym} 20 830 0 1 {name=l26 lab=upb4}
C {lab_pin.sym} -20 800 0 0 {name=l27 lab=UP[4]}
C {lab_pin.sym} 20 800 0 1 {name=l28 lab=VDDD}
T {sized to group} 110 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 890 0 0 {name=MNU4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 860 0 1 {name=l29 lab=upb4}
C {lab_pin.sym} 20 920 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} -20 890 0 0 {name=l31 lab=UP[4]}
C {lab_pin.sym} 20 890 0 1 {name=l32 lab=VSS}
T {pull-down, half PMOS} 110 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPD4A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l33 lab=VDDD}
C {lab_pin.sym} 20 1030 0 1 {name=l34 lab=dnb4}
C {lab_pin.sym} -20 1000 0 0 {name=l35 lab=DN[4]}
C {lab_pin.sym} 20 1000 0 1 {name=l36 lab=VDDD}
T {input buffer} 110 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1090 0 0 {name=MND4A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1060 0 1 {name=l37 lab=dnb4}
C {lab_pin.sym} 20 1120 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} -20 1090 0 0 {name=l39 lab=DN[4]}
C {lab_pin.sym} 20 1090 0 1 {name=l40 lab=VSS}
T {pull-down, half PMOS} 110 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPD4B l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l41 lab=VDDD}
C {lab_pin.sym} 20 1230 0 1 {name=l42 lab=dn4}
C {lab_pin.sym} -20 1200 0 0 {name=l43 lab=dnb4}
C {lab_pin.sym} 20 1200 0 1 {name=l44 lab=VDDD}
T {sized to group} 110 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1290 0 0 {name=MND4B l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1260 0 1 {name=l45 lab=dn4}
C {lab_pin.sym} 20 1320 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} -20 1290 0 0 {name=l47 lab=dnb4}
C {lab_pin.sym} 20 1290 0 1 {name=l48 lab=VSS}
T {pull-down, half PMOS} 110 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MPH4a l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l49 lab=VDDD}
C {lab_pin.sym} 20 1430 0 1 {name=l50 lab=vcmb4}
C {lab_pin.sym} -20 1400 0 0 {name=l51 lab=hold_buffered}
C {lab_pin.sym} 20 1400 0 1 {name=l52 lab=VDDD}
T {VCM enable, sized to group} 110 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1400 0 0 {name=MPH4b l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1370 0 1 {name=l53 lab=VDDD}
C {lab_pin.sym} 220 1430 0 1 {name=l54 lab=vcmb4}
C {lab_pin.sym} 180 1400 0 0 {name=l55 lab=upb4}
C {lab_pin.sym} 220 1400 0 1 {name=l56 lab=VDDD}
T {parallel pull-up} 310 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1400 0 0 {name=MPH4c l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1370 0 1 {name=l57 lab=VDDD}
C {lab_pin.sym} 420 1430 0 1 {name=l58 lab=vcmb4}
C {lab_pin.sym} 380 1400 0 0 {name=l59 lab=dnb4}
C {lab_pin.sym} 420 1400 0 1 {name=l60 lab=VDDD}
T {parallel pull-up} 510 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1490 0 0 {name=MNH4a l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1460 0 1 {name=l61 lab=vcmb4}
C {lab_pin.sym} 20 1520 0 1 {name=l62 lab=vcmb4_stack1}
C {lab_pin.sym} -20 1490 0 0 {name=l63 lab=hold_buffered}
C {lab_pin.sym} 20 1490 0 1 {name=l64 lab=VSS}
T {series stack, widened} 110 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1490 0 0 {name=MNH4b l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1460 0 1 {name=l65 lab=vcmb4_stack1}
C {lab_pin.sym} 220 1520 0 1 {name=l66 lab=vcmb4_stack2}
C {lab_pin.sym} 180 1490 0 0 {name=l67 lab=upb4}
C {lab_pin.sym} 220 1490 0 1 {name=l68 lab=VSS}
T {series stack, widened} 310 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1490 0 0 {name=MNH4c l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1460 0 1 {name=l69 lab=vcmb4_stack2}
C {lab_pin.sym} 420 1520 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 380 1490 0 0 {name=l71 lab=dnb4}
C {lab_pin.sym} 420 1490 0 1 {name=l72 lab=VSS}
T {series stack, widened} 510 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MPV4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l73 lab=VDDD}
C {lab_pin.sym} 20 1630 0 1 {name=l74 lab=vcm4}
C {lab_pin.sym} -20 1600 0 0 {name=l75 lab=vcmb4}
C {lab_pin.sym} 20 1600 0 1 {name=l76 lab=VDDD}
T {twice NMOS, rise within 1.5x fall} 110 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1690 0 0 {name=MNV4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1660 0 1 {name=l77 lab=vcm4}
C {lab_pin.sym} 20 1720 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} -20 1690 0 0 {name=l79 lab=vcmb4}
C {lab_pin.sym} 20 1690 0 1 {name=l80 lab=VSS}
T {pull-down, half PMOS} 110 1680 0 0 0.2 0.2 {}
T {group 8, UP[3] DN[3]} 660 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1000 0 0 0 {name=CW3 model=cparasitic C=7f spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=l83 lab=BOT3}
C {lab_pin.sym} 1000 30 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=MI3 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=l85 lab=VIN}
C {lab_pin.sym} 720 230 0 1 {name=l86 lab=BOT3}
C {lab_pin.sym} 680 200 0 0 {name=l87 lab=VG}
C {lab_pin.sym} 720 200 0 1 {name=l88 lab=wi}
T {0.2 um a unit, light VG load} 810 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 350 0 0 {name=MR3P l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 320 0 1 {name=l89 lab=VREFP}
C {lab_pin.sym} 720 380 0 1 {name=l90 lab=BOT3}
C {lab_pin.sym} 680 350 0 0 {name=l91 lab=upb3}
C {lab_pin.sym} 720 350 0 1 {name=l92 lab=VDDD}
T {0.3 um a unit, tau 0.6 ns} 810 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 460 0 0 {name=MR3N l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 430 0 1 {name=l93 lab=BOT3}
C {lab_pin.sym} 720 490 0 1 {name=l94 lab=VREFN}
C {lab_pin.sym} 680 460 0 0 {name=l95 lab=dn3}
C {lab_pin.sym} 720 460 0 1 {name=l96 lab=VSS}
T {0.3 um a unit, tau 0.6 ns} 810 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 600 0 0 {name=MNC3 l=0.5u w=6.4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 570 0 1 {name=l97 lab=BOT3}
C {lab_pin.sym} 720 630 0 1 {name=l98 lab=VCM}
C {lab_pin.sym} 680 600 0 0 {name=l99 lab=vcm3}
C {lab_pin.sym} 720 600 0 1 {name=l100 lab=VSS}
T {0.8 um a unit, long L for VT} 810 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 690 0 0 {name=MPC3 l=0.3u w=6.4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 660 0 1 {name=l101 lab=VCM}
C {lab_pin.sym} 720 720 0 1 {name=l102 lab=BOT3}
C {lab_pin.sym} 680 690 0 0 {name=l103 lab=vcmb3}
C {lab_pin.sym} 720 690 0 1 {name=l104 lab=VDDD}
T {NMOS width, L 0.3 um} 810 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 800 0 0 {name=MPU3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 770 0 1 {name=l105 lab=VDDD}
C {lab_pin.sym} 720 830 0 1 {name=l106 lab=upb3}
C {lab_pin.sym} 680 800 0 0 {name=l107 lab=UP[3]}
C {lab_pin.sym} 720 800 0 1 {name=l108 lab=VDDD}
T {sized to group} 810 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 890 0 0 {name=MNU3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 860 0 1 {name=l109 lab=upb3}
C {lab_pin.sym} 720 920 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 680 890 0 0 {name=l111 lab=UP[3]}
C {lab_pin.sym} 720 890 0 1 {name=l112 lab=VSS}
T {pull-down, half PMOS} 810 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1000 0 0 {name=MPD3A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 970 0 1 {name=l113 lab=VDDD}
C {lab_pin.sym} 720 1030 0 1 {name=l114 lab=dnb3}
C {lab_pin.sym} 680 1000 0 0 {name=l115 lab=DN[3]}
C {lab_pin.sym} 720 1000 0 1 {name=l116 lab=VDDD}
T {input buffer} 810 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1090 0 0 {name=MND3A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1060 0 1 {name=l117 lab=dnb3}
C {lab_pin.sym} 720 1120 0 1 {name=l118 lab=VSS}
C {lab_pin.sym} 680 1090 0 0 {name=l119 lab=DN[3]}
C {lab_pin.sym} 720 1090 0 1 {name=l120 lab=VSS}
T {pull-down, half PMOS} 810 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1200 0 0 {name=MPD3B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1170 0 1 {name=l121 lab=VDDD}
C {lab_pin.sym} 720 1230 0 1 {name=l122 lab=dn3}
C {lab_pin.sym} 680 1200 0 0 {name=l123 lab=dnb3}
C {lab_pin.sym} 720 1200 0 1 {name=l124 lab=VDDD}
T {sized to group} 810 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1290 0 0 {name=MND3B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1260 0 1 {name=l125 lab=dn3}
C {lab_pin.sym} 720 1320 0 1 {name=l126 lab=VSS}
C {lab_pin.sym} 680 1290 0 0 {name=l127 lab=dnb3}
C {lab_pin.sym} 720 1290 0 1 {name=l128 lab=VSS}
T {pull-down, half PMOS} 810 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1400 0 0 {name=MPH3a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1370 0 1 {name=l129 lab=VDDD}
C {lab_pin.sym} 720 1430 0 1 {name=l130 lab=vcmb3}
C {lab_pin.sym} 680 1400 0 0 {name=l131 lab=hold_buffered}
C {lab_pin.sym} 720 1400 0 1 {name=l132 lab=VDDD}
T {VCM enable, sized to group} 810 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1400 0 0 {name=MPH3b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1370 0 1 {name=l133 lab=VDDD}
C {lab_pin.sym} 920 1430 0 1 {name=l134 lab=vcmb3}
C {lab_pin.sym} 880 1400 0 0 {name=l135 lab=upb3}
C {lab_pin.sym} 920 1400 0 1 {name=l136 lab=VDDD}
T {parallel pull-up} 1010 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1400 0 0 {name=MPH3c l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1370 0 1 {name=l137 lab=VDDD}
C {lab_pin.sym} 1120 1430 0 1 {name=l138 lab=vcmb3}
C {lab_pin.sym} 1080 1400 0 0 {name=l139 lab=dnb3}
C {lab_pin.sym} 1120 1400 0 1 {name=l140 lab=VDDD}
T {parallel pull-up} 1210 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1490 0 0 {name=MNH3a l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1460 0 1 {name=l141 lab=vcmb3}
C {lab_pin.sym} 720 1520 0 1 {name=l142 lab=vcmb3_stack1}
C {lab_pin.sym} 680 1490 0 0 {name=l143 lab=hold_buffered}
C {lab_pin.sym} 720 1490 0 1 {name=l144 lab=VSS}
T {series stack, widened} 810 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1490 0 0 {name=MNH3b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1460 0 1 {name=l145 lab=vcmb3_stack1}
C {lab_pin.sym} 920 1520 0 1 {name=l146 lab=vcmb3_stack2}
C {lab_pin.sym} 880 1490 0 0 {name=l147 lab=upb3}
C {lab_pin.sym} 920 1490 0 1 {name=l148 lab=VSS}
T {series stack, widened} 1010 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1490 0 0 {name=MNH3c l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1460 0 1 {name=l149 lab=vcmb3_stack2}
C {lab_pin.sym} 1120 1520 0 1 {name=l150 lab=VSS}
C {lab_pin.sym} 1080 1490 0 0 {name=l151 lab=dnb3}
C {lab_pin.sym} 1120 1490 0 1 {name=l152 lab=VSS}
T {series stack, widened} 1210 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1600 0 0 {name=MPV3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1570 0 1 {name=l153 lab=VDDD}
C {lab_pin.sym} 720 1630 0 1 {name=l154 lab=vcm3}
C {lab_pin.sym} 680 1600 0 0 {name=l155 lab=vcmb3}
C {lab_pin.sym} 720 1600 0 1 {name=l156 lab=VDDD}
T {twice NMOS, rise within 1.5x fall} 810 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1690 0 0 {name=MNV3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1660 0 1 {name=l157 lab=vcm3}
C {lab_pin.sym} 720 1720 0 1 {name=l158 lab=VSS}
C {lab_pin.sym} 680 1690 0 0 {name=l159 lab=vcmb3}
C {lab_pin.sym} 720 1690 0 1 {name=l160 lab=VSS}
T {pull-down, half PMOS} 810 1680 0 0 0.2 0.2 {}
T {group 4, UP[2] DN[2]} 1360 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1700 0 0 0 {name=CW2 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l163 lab=BOT2}
C {lab_pin.sym} 1700 30 0 1 {name=l164 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MI2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l165 lab=VIN}
C {lab_pin.sym} 1420 230 0 1 {name=l166 lab=BOT2}
C {lab_pin.sym} 1380 200 0 0 {name=l167 lab=VG}
C {lab_pin.sym} 1420 200 0 1 {name=l168 lab=wi}
T {0.2 um a unit, light VG load} 1510 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 350 0 0 {name=MR2P l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 320 0 1 {name=l169 lab=VREFP}
C {lab_pin.sym} 1420 380 0 1 {name=l170 lab=BOT2}
C {lab_pin.sym} 1380 350 0 0 {name=l171 lab=upb2}
C {lab_pin.sym} 1420 350 0 1 {name=l172 lab=VDDD}
T {0.3 um a unit, tau 0.6 ns} 1510 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 460 0 0 {name=MR2N l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 430 0 1 {name=l173 lab=BOT2}
C {lab_pin.sym} 1420 490 0 1 {name=l174 lab=VREFN}
C {lab_pin.sym} 1380 460 0 0 {name=l175 lab=dn2}
C {lab_pin.sym} 1420 460 0 1 {name=l176 lab=VSS}
T {0.3 um a unit, tau 0.6 ns} 1510 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=MNC2 l=0.5u w=3.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 1 {name=l177 lab=BOT2}
C {lab_pin.sym} 1420 630 0 1 {name=l178 lab=VCM}
C {lab_pin.sym} 1380 600 0 0 {name=l179 lab=vcm2}
C {lab_pin.sym} 1420 600 0 1 {name=l180 lab=VSS}
T {0.8 um a unit, long L for VT} 1510 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 690 0 0 {name=MPC2 l=0.3u w=3.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 660 0 1 {name=l181 lab=VCM}
C {lab_pin.sym} 1420 720 0 1 {name=l182 lab=BOT2}
C {lab_pin.sym} 1380 690 0 0 {name=l183 lab=vcmb2}
C {lab_pin.sym} 1420 690 0 1 {name=l184 lab=VDDD}
T {NMOS width, L 0.3 um} 1510 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 800 0 0 {name=MPU2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 770 0 1 {name=l185 lab=VDDD}
C {lab_pin.sym} 1420 830 0 1 {name=l186 lab=upb2}
C {lab_pin.sym} 1380 800 0 0 {name=l187 lab=UP[2]}
C {lab_pin.sym} 1420 800 0 1 {name=l188 lab=VDDD}
T {sized to group} 1510 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 890 0 0 {name=MNU2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 860 0 1 {name=l189 lab=upb2}
C {lab_pin.sym} 1420 920 0 1 {name=l190 lab=VSS}
C {lab_pin.sym} 1380 890 0 0 {name=l191 lab=UP[2]}
C {lab_pin.sym} 1420 890 0 1 {name=l192 lab=VSS}
T {pull-down, half PMOS} 1510 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1000 0 0 {name=MPD2A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 970 0 1 {name=l193 lab=VDDD}
C {lab_pin.sym} 1420 1030 0 1 {name=l194 lab=dnb2}
C {lab_pin.sym} 1380 1000 0 0 {name=l195 lab=DN[2]}
C {lab_pin.sym} 1420 1000 0 1 {name=l196 lab=VDDD}
T {input buffer} 1510 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1090 0 0 {name=MND2A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1060 0 1 {name=l197 lab=dnb2}
C {lab_pin.sym} 1420 1120 0 1 {name=l198 lab=VSS}
C {lab_pin.sym} 1380 1090 0 0 {name=l199 lab=DN[2]}
C {lab_pin.sym} 1420 1090 0 1 {name=l200 lab=VSS}
T {pull-down, half PMOS} 1510 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1200 0 0 {name=MPD2B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 1 {name=l201 lab=VDDD}
C {lab_pin.sym} 1420 1230 0 1 {name=l202 lab=dn2}
C {lab_pin.sym} 1380 1200 0 0 {name=l203 lab=dnb2}
C {lab_pin.sym} 1420 1200 0 1 {name=l204 lab=VDDD}
T {sized to group} 1510 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1290 0 0 {name=MND2B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1260 0 1 {name=l205 lab=dn2}
C {lab_pin.sym} 1420 1320 0 1 {name=l206 lab=VSS}
C {lab_pin.sym} 1380 1290 0 0 {name=l207 lab=dnb2}
C {lab_pin.sym} 1420 1290 0 1 {name=l208 lab=VSS}
T {pull-down, half PMOS} 1510 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1400 0 0 {name=MPH2a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1370 0 1 {name=l209 lab=VDDD}
C {lab_pin.sym} 1420 1430 0 1 {name=l210 lab=vcmb2}
C {lab_pin.sym} 1380 1400 0 0 {name=l211 lab=hold_buffered}
C {lab_pin.sym} 1420 1400 0 1 {name=l212 lab=VDDD}
T {VCM enable, sized to group} 1510 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1400 0 0 {name=MPH2b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1370 0 1 {name=l213 lab=VDDD}
C {lab_pin.sym} 1620 1430 0 1 {name=l214 lab=vcmb2}
C {lab_pin.sym} 1580 1400 0 0 {name=l215 lab=upb2}
C {lab_pin.sym} 1620 1400 0 1 {name=l216 lab=VDDD}
T {parallel pull-up} 1710 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1400 0 0 {name=MPH2c l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1370 0 1 {name=l217 lab=VDDD}
C {lab_pin.sym} 1820 1430 0 1 {name=l218 lab=vcmb2}
C {lab_pin.sym} 1780 1400 0 0 {name=l219 lab=dnb2}
C {lab_pin.sym} 1820 1400 0 1 {name=l220 lab=VDDD}
T {parallel pull-up} 1910 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1490 0 0 {name=MNH2a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1460 0 1 {name=l221 lab=vcmb2}
C {lab_pin.sym} 1420 1520 0 1 {name=l222 lab=vcmb2_stack1}
C {lab_pin.sym} 1380 1490 0 0 {name=l223 lab=hold_buffered}
C {lab_pin.sym} 1420 1490 0 1 {name=l224 lab=VSS}
T {series stack, widened} 1510 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1490 0 0 {name=MNH2b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1460 0 1 {name=l225 lab=vcmb2_stack1}
C {lab_pin.sym} 1620 1520 0 1 {name=l226 lab=vcmb2_stack2}
C {lab_pin.sym} 1580 1490 0 0 {name=l227 lab=upb2}
C {lab_pin.sym} 1620 1490 0 1 {name=l228 lab=VSS}
T {series stack, widened} 1710 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1490 0 0 {name=MNH2c l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1460 0 1 {name=l229 lab=vcmb2_stack2}
C {lab_pin.sym} 1820 1520 0 1 {name=l230 lab=VSS}
C {lab_pin.sym} 1780 1490 0 0 {name=l231 lab=dnb2}
C {lab_pin.sym} 1820 1490 0 1 {name=l232 lab=VSS}
T {series stack, widened} 1910 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1600 0 0 {name=MPV2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1570 0 1 {name=l233 lab=VDDD}
C {lab_pin.sym} 1420 1630 0 1 {name=l234 lab=vcm2}
C {lab_pin.sym} 1380 1600 0 0 {name=l235 lab=vcmb2}
C {lab_pin.sym} 1420 1600 0 1 {name=l236 lab=VDDD}
T {twice NMOS, rise within 1.5x fall} 1510 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1690 0 0 {name=MNV2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1660 0 1 {name=l237 lab=vcm2}
C {lab_pin.sym} 1420 1720 0 1 {name=l238 lab=VSS}
C {lab_pin.sym} 1380 1690 0 0 {name=l239 lab=vcmb2}
C {lab_pin.sym} 1420 1690 0 1 {name=l240 lab=VSS}
T {pull-down, half PMOS} 1510 1680 0 0 0.2 0.2 {}
T {group 2, UP[1] DN[1]} 2060 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 2400 0 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 1 {name=l243 lab=BOT1}
C {lab_pin.sym} 2400 30 0 1 {name=l244 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 200 0 0 {name=MI1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 170 0 1 {name=l245 lab=VIN}
C {lab_pin.sym} 2120 230 0 1 {name=l246 lab=BOT1}
C {lab_pin.sym} 2080 200 0 0 {name=l247 lab=VG}
C {lab_pin.sym} 2120 200 0 1 {name=l248 lab=wi}
T {0.2 um a unit, light VG load} 2210 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 350 0 0 {name=MR1P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 320 0 1 {name=l249 lab=VREFP}
C {lab_pin.sym} 2120 380 0 1 {name=l250 lab=BOT1}
C {lab_pin.sym} 2080 350 0 0 {name=l251 lab=upb1}
C {lab_pin.sym} 2120 350 0 1 {name=l252 lab=VDDD}
T {0.3 um a unit, tau 0.6 ns} 2210 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 460 0 0 {name=MR1N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 430 0 1 {name=l253 lab=BOT1}
C {lab_pin.sym} 2120 490 0 1 {name=l254 lab=VREFN}
C {lab_pin.sym} 2080 460 0 0 {name=l255 lab=dn1}
C {lab_pin.sym} 2120 460 0 1 {name=l256 lab=VSS}
T {0.3 um a unit, tau 0.8 ns at ss_cold} 2210 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 600 0 0 {name=MNC1 l=0.5u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 570 0 1 {name=l257 lab=BOT1}
C {lab_pin.sym} 2120 630 0 1 {name=l258 lab=VCM}
C {lab_pin.sym} 2080 600 0 0 {name=l259 lab=vcm1}
C {lab_pin.sym} 2120 600 0 1 {name=l260 lab=VSS}
T {0.8 um a unit, long L for VT} 2210 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 690 0 0 {name=MPC1 l=0.3u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 660 0 1 {name=l261 lab=VCM}
C {lab_pin.sym} 2120 720 0 1 {name=l262 lab=BOT1}
C {lab_pin.sym} 2080 690 0 0 {name=l263 lab=vcmb1}
C {lab_pin.sym} 2120 690 0 1 {name=l264 lab=VDDD}
T {NMOS width, L 0.3 um} 2210 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 800 0 0 {name=MPU1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 770 0 1 {name=l265 lab=VDDD}
C {lab_pin.sym} 2120 830 0 1 {name=l266 lab=upb1}
C {lab_pin.sym} 2080 800 0 0 {name=l267 lab=UP[1]}
C {lab_pin.sym} 2120 800 0 1 {name=l268 lab=VDDD}
T {light load, kept at 0.6 um} 2210 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 890 0 0 {name=MNU1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 860 0 1 {name=l269 lab=upb1}
C {lab_pin.sym} 2120 920 0 1 {name=l270 lab=VSS}
C {lab_pin.sym} 2080 890 0 0 {name=l271 lab=UP[1]}
C {lab_pin.sym} 2120 890 0 1 {name=l272 lab=VSS}
T {pull-down, half PMOS} 2210 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1000 0 0 {name=MPD1A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 970 0 1 {name=l273 lab=VDDD}
C {lab_pin.sym} 2120 1030 0 1 {name=l274 lab=dnb1}
C {lab_pin.sym} 2080 1000 0 0 {name=l275 lab=DN[1]}
C {lab_pin.sym} 2120 1000 0 1 {name=l276 lab=VDDD}
T {input buffer} 2210 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1090 0 0 {name=MND1A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1060 0 1 {name=l277 lab=dnb1}
C {lab_pin.sym} 2120 1120 0 1 {name=l278 lab=VSS}
C {lab_pin.sym} 2080 1090 0 0 {name=l279 lab=DN[1]}
C {lab_pin.sym} 2120 1090 0 1 {name=l280 lab=VSS}
T {pull-down, half PMOS} 2210 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1200 0 0 {name=MPD1B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1170 0 1 {name=l281 lab=VDDD}
C {lab_pin.sym} 2120 1230 0 1 {name=l282 lab=dn1}
C {lab_pin.sym} 2080 1200 0 0 {name=l283 lab=dnb1}
C {lab_pin.sym} 2120 1200 0 1 {name=l284 lab=VDDD}
T {light load, kept at 0.6 um} 2210 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1290 0 0 {name=MND1B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1260 0 1 {name=l285 lab=dn1}
C {lab_pin.sym} 2120 1320 0 1 {name=l286 lab=VSS}
C {lab_pin.sym} 2080 1290 0 0 {name=l287 lab=dnb1}
C {lab_pin.sym} 2120 1290 0 1 {name=l288 lab=VSS}
T {pull-down, half PMOS} 2210 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1400 0 0 {name=MPH1a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1370 0 1 {name=l289 lab=VDDD}
C {lab_pin.sym} 2120 1430 0 1 {name=l290 lab=vcmb1}
C {lab_pin.sym} 2080 1400 0 0 {name=l291 lab=hold_buffered}
C {lab_pin.sym} 2120 1400 0 1 {name=l292 lab=VDDD}
T {VCM enable, kept at 0.6 um} 2210 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1400 0 0 {name=MPH1b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1370 0 1 {name=l293 lab=VDDD}
C {lab_pin.sym} 2320 1430 0 1 {name=l294 lab=vcmb1}
C {lab_pin.sym} 2280 1400 0 0 {name=l295 lab=upb1}
C {lab_pin.sym} 2320 1400 0 1 {name=l296 lab=VDDD}
T {parallel pull-up} 2410 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1400 0 0 {name=MPH1c l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 1370 0 1 {name=l297 lab=VDDD}
C {lab_pin.sym} 2520 1430 0 1 {name=l298 lab=vcmb1}
C {lab_pin.sym} 2480 1400 0 0 {name=l299 lab=dnb1}
C {lab_pin.sym} 2520 1400 0 1 {name=l300 lab=VDDD}
T {parallel pull-up} 2610 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1490 0 0 {name=MNH1a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1460 0 1 {name=l301 lab=vcmb1}
C {lab_pin.sym} 2120 1520 0 1 {name=l302 lab=vcmb1_stack1}
C {lab_pin.sym} 2080 1490 0 0 {name=l303 lab=hold_buffered}
C {lab_pin.sym} 2120 1490 0 1 {name=l304 lab=VSS}
T {series stack, widened} 2210 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1490 0 0 {name=MNH1b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1460 0 1 {name=l305 lab=vcmb1_stack1}
C {lab_pin.sym} 2320 1520 0 1 {name=l306 lab=vcmb1_stack2}
C {lab_pin.sym} 2280 1490 0 0 {name=l307 lab=upb1}
C {lab_pin.sym} 2320 1490 0 1 {name=l308 lab=VSS}
T {series stack, widened} 2410 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1490 0 0 {name=MNH1c l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 1460 0 1 {name=l309 lab=vcmb1_stack2}
C {lab_pin.sym} 2520 1520 0 1 {name=l310 lab=VSS}
C {lab_pin.sym} 2480 1490 0 0 {name=l311 lab=dnb1}
C {lab_pin.sym} 2520 1490 0 1 {name=l312 lab=VSS}
T {series stack, widened} 2610 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1600 0 0 {name=MPV1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1570 0 1 {name=l313 lab=VDDD}
C {lab_pin.sym} 2120 1630 0 1 {name=l314 lab=vcm1}
C {lab_pin.sym} 2080 1600 0 0 {name=l315 lab=vcmb1}
C {lab_pin.sym} 2120 1600 0 1 {name=l316 lab=VDDD}
T {twice NMOS, rise within 1.5x fall} 2210 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1690 0 0 {name=MNV1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1660 0 1 {name=l317 lab=vcm1}
C {lab_pin.sym} 2120 1720 0 1 {name=l318 lab=VSS}
C {lab_pin.sym} 2080 1690 0 0 {name=l319 lab=vcmb1}
C {lab_pin.sym} 2120 1690 0 1 {name=l320 lab=VSS}
T {pull-down, half PMOS} 2210 1680 0 0 0.2 0.2 {}
T {group 1, UP[0] DN[0]} 2760 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 3100 0 0 0 {name=CW0 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3100 -30 0 1 {name=l323 lab=BOT0}
C {lab_pin.sym} 3100 30 0 1 {name=l324 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 200 0 0 {name=MI0 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 170 0 1 {name=l325 lab=VIN}
C {lab_pin.sym} 2820 230 0 1 {name=l326 lab=BOT0}
C {lab_pin.sym} 2780 200 0 0 {name=l327 lab=VG}
C {lab_pin.sym} 2820 200 0 1 {name=l328 lab=wi}
T {0.2 um a unit, light VG load} 2910 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 350 0 0 {name=MR0P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 320 0 1 {name=l329 lab=VREFP}
C {lab_pin.sym} 2820 380 0 1 {name=l330 lab=BOT0}
C {lab_pin.sym} 2780 350 0 0 {name=l331 lab=upb0}
C {lab_pin.sym} 2820 350 0 1 {name=l332 lab=VDDD}
T {0.3 um a unit, tau 0.6 ns} 2910 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 460 0 0 {name=MR0N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 430 0 1 {name=l333 lab=BOT0}
C {lab_pin.sym} 2820 490 0 1 {name=l334 lab=VREFN}
C {lab_pin.sym} 2780 460 0 0 {name=l335 lab=dn0}
C {lab_pin.sym} 2820 460 0 1 {name=l336 lab=VSS}
T {0.3 um a unit, tau 0.9 ns at ss_cold} 2910 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 600 0 0 {name=MNC0 l=0.5u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 570 0 1 {name=l337 lab=BOT0}
C {lab_pin.sym} 2820 630 0 1 {name=l338 lab=VCM}
C {lab_pin.sym} 2780 600 0 0 {name=l339 lab=vcm0}
C {lab_pin.sym} 2820 600 0 1 {name=l340 lab=VSS}
T {0.8 um a unit, long L for VT} 2910 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 690 0 0 {name=MPC0 l=0.3u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 660 0 1 {name=l341 lab=VCM}
C {lab_pin.sym} 2820 720 0 1 {name=l342 lab=BOT0}
C {lab_pin.sym} 2780 690 0 0 {name=l343 lab=vcmb0}
C {lab_pin.sym} 2820 690 0 1 {name=l344 lab=VDDD}
T {NMOS width, L 0.3 um} 2910 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 800 0 0 {name=MPU0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 770 0 1 {name=l345 lab=VDDD}
C {lab_pin.sym} 2820 830 0 1 {name=l346 lab=upb0}
C {lab_pin.sym} 2780 800 0 0 {name=l347 lab=UP[0]}
C {lab_pin.sym} 2820 800 0 1 {name=l348 lab=VDDD}
T {light load, kept at 0.6 um} 2910 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 890 0 0 {name=MNU0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 860 0 1 {name=l349 lab=upb0}
C {lab_pin.sym} 2820 920 0 1 {name=l350 lab=VSS}
C {lab_pin.sym} 2780 890 0 0 {name=l351 lab=UP[0]}
C {lab_pin.sym} 2820 890 0 1 {name=l352 lab=VSS}
T {pull-down, half PMOS} 2910 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1000 0 0 {name=MPD0A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 970 0 1 {name=l353 lab=VDDD}
C {lab_pin.sym} 2820 1030 0 1 {name=l354 lab=dnb0}
C {lab_pin.sym} 2780 1000 0 0 {name=l355 lab=DN[0]}
C {lab_pin.sym} 2820 1000 0 1 {name=l356 lab=VDDD}
T {input buffer} 2910 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1090 0 0 {name=MND0A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1060 0 1 {name=l357 lab=dnb0}
C {lab_pin.sym} 2820 1120 0 1 {name=l358 lab=VSS}
C {lab_pin.sym} 2780 1090 0 0 {name=l359 lab=DN[0]}
C {lab_pin.sym} 2820 1090 0 1 {name=l360 lab=VSS}
T {pull-down, half PMOS} 2910 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1200 0 0 {name=MPD0B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1170 0 1 {name=l361 lab=VDDD}
C {lab_pin.sym} 2820 1230 0 1 {name=l362 lab=dn0}
C {lab_pin.sym} 2780 1200 0 0 {name=l363 lab=dnb0}
C {lab_pin.sym} 2820 1200 0 1 {name=l364 lab=VDDD}
T {light load, kept at 0.6 um} 2910 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1290 0 0 {name=MND0B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1260 0 1 {name=l365 lab=dn0}
C {lab_pin.sym} 2820 1320 0 1 {name=l366 lab=VSS}
C {lab_pin.sym} 2780 1290 0 0 {name=l367 lab=dnb0}
C {lab_pin.sym} 2820 1290 0 1 {name=l368 lab=VSS}
T {pull-down, half PMOS} 2910 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1400 0 0 {name=MPH0a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1370 0 1 {name=l369 lab=VDDD}
C {lab_pin.sym} 2820 1430 0 1 {name=l370 lab=vcmb0}
C {lab_pin.sym} 2780 1400 0 0 {name=l371 lab=hold_buffered}
C {lab_pin.sym} 2820 1400 0 1 {name=l372 lab=VDDD}
T {VCM enable, kept at 0.6 um} 2910 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1400 0 0 {name=MPH0b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1370 0 1 {name=l373 lab=VDDD}
C {lab_pin.sym} 3020 1430 0 1 {name=l374 lab=vcmb0}
C {lab_pin.sym} 2980 1400 0 0 {name=l375 lab=upb0}
C {lab_pin.sym} 3020 1400 0 1 {name=l376 lab=VDDD}
T {parallel pull-up} 3110 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 1400 0 0 {name=MPH0c l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 1370 0 1 {name=l377 lab=VDDD}
C {lab_pin.sym} 3220 1430 0 1 {name=l378 lab=vcmb0}
C {lab_pin.sym} 3180 1400 0 0 {name=l379 lab=dnb0}
C {lab_pin.sym} 3220 1400 0 1 {name=l380 lab=VDDD}
T {parallel pull-up} 3310 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1490 0 0 {name=MNH0a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1460 0 1 {name=l381 lab=vcmb0}
C {lab_pin.sym} 2820 1520 0 1 {name=l382 lab=vcmb0_stack1}
C {lab_pin.sym} 2780 1490 0 0 {name=l383 lab=hold_buffered}
C {lab_pin.sym} 2820 1490 0 1 {name=l384 lab=VSS}
T {series stack, widened} 2910 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1490 0 0 {name=MNH0b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1460 0 1 {name=l385 lab=vcmb0_stack1}
C {lab_pin.sym} 3020 1520 0 1 {name=l386 lab=vcmb0_stack2}
C {lab_pin.sym} 2980 1490 0 0 {name=l387 lab=upb0}
C {lab_pin.sym} 3020 1490 0 1 {name=l388 lab=VSS}
T {series stack, widened} 3110 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1490 0 0 {name=MNH0c l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 1460 0 1 {name=l389 lab=vcmb0_stack2}
C {lab_pin.sym} 3220 1520 0 1 {name=l390 lab=VSS}
C {lab_pin.sym} 3180 1490 0 0 {name=l391 lab=dnb0}
C {lab_pin.sym} 3220 1490 0 1 {name=l392 lab=VSS}
T {series stack, widened} 3310 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1600 0 0 {name=MPV0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1570 0 1 {name=l393 lab=VDDD}
C {lab_pin.sym} 2820 1630 0 1 {name=l394 lab=vcm0}
C {lab_pin.sym} 2780 1600 0 0 {name=l395 lab=vcmb0}
C {lab_pin.sym} 2820 1600 0 1 {name=l396 lab=VDDD}
T {twice NMOS, rise within 1.5x fall} 2910 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1690 0 0 {name=MNV0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1660 0 1 {name=l397 lab=vcm0}
C {lab_pin.sym} 2820 1720 0 1 {name=l398 lab=VSS}
C {lab_pin.sym} 2780 1690 0 0 {name=l399 lab=vcmb0}
C {lab_pin.sym} 2820 1690 0 1 {name=l400 lab=VSS}
T {pull-down, half PMOS} 2910 1680 0 0 0.2 0.2 {}
T {dummy, VCM after sampling} 3460 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 3800 0 0 0 {name=CWD model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3800 -30 0 1 {name=l403 lab=BOTD}
C {lab_pin.sym} 3800 30 0 1 {name=l404 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 200 0 0 {name=MID l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 170 0 1 {name=l405 lab=VIN}
C {lab_pin.sym} 3520 230 0 1 {name=l406 lab=BOTD}
C {lab_pin.sym} 3480 200 0 0 {name=l407 lab=VG}
C {lab_pin.sym} 3520 200 0 1 {name=l408 lab=wi}
T {0.2 um a unit, light VG load} 3610 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 350 0 0 {name=MNCD l=0.5u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 320 0 1 {name=l409 lab=BOTD}
C {lab_pin.sym} 3520 380 0 1 {name=l410 lab=VCM}
C {lab_pin.sym} 3480 350 0 0 {name=l411 lab=hold_buffered}
C {lab_pin.sym} 3520 350 0 1 {name=l412 lab=VSS}
T {unit VCM gate, long L for VT} 3610 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 440 0 0 {name=MPCD l=0.3u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 410 0 1 {name=l413 lab=VCM}
C {lab_pin.sym} 3520 470 0 1 {name=l414 lab=BOTD}
C {lab_pin.sym} 3480 440 0 0 {name=l415 lab=holdb}
C {lab_pin.sym} 3520 440 0 1 {name=l416 lab=VDDD}
T {NMOS width, L 0.3 um} 3610 430 0 0 0.2 0.2 {}
T {input switch well} 3860 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/isolbox.sym} 3900 60 0 0 {name=DWI model=isolbox l=6u w=12u spiceprefix=X}
C {lab_pin.sym} 3900 0 0 1 {name=l471 lab=wi}
C {lab_pin.sym} 3900 60 0 1 {name=l472 lab=VDDD}
C {lab_pin.sym} 3900 120 0 1 {name=l473 lab=VSS}
T {own well of MI4 to MID and MWV} 3940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 260 0 0 {name=MWV l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 230 0 1 {name=l474 lab=VIN}
C {lab_pin.sym} 3920 290 0 1 {name=l475 lab=wi}
C {lab_pin.sym} 3880 260 0 0 {name=l476 lab=VG}
C {lab_pin.sym} 3920 260 0 1 {name=l477 lab=wi}
T {well at VIN while sampling} 3960 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 380 0 0 {name=MWS l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 350 0 1 {name=l478 lab=wi}
C {lab_pin.sym} 3920 410 0 1 {name=l479 lab=VCM}
C {lab_pin.sym} 3880 380 0 0 {name=l480 lab=hold_buffered}
C {lab_pin.sym} 3920 380 0 1 {name=l481 lab=VSS}
T {well at VCM within 70 ns of HOLD} 3960 370 0 0 0.2 0.2 {}
T {top plate to VCM} 4160 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 4500 0 0 0 {name=CWT model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 4500 -30 0 1 {name=l417 lab=TOP}
C {lab_pin.sym} 4500 30 0 1 {name=l418 lab=VSS}
T {top-plate route outside the array} 4590 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 200 0 0 {name=MNT l=0.5u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 170 0 1 {name=l419 lab=TOP}
C {lab_pin.sym} 4220 230 0 1 {name=l420 lab=VCM}
C {lab_pin.sym} 4180 200 0 0 {name=l421 lab=tops_buffered}
C {lab_pin.sym} 4220 200 0 1 {name=l422 lab=VSS}
T {1.9 kohm at ss_cold, long L} 4310 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 290 0 0 {name=MPT l=0.3u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 260 0 1 {name=l423 lab=VCM}
C {lab_pin.sym} 4220 320 0 1 {name=l424 lab=TOP}
C {lab_pin.sym} 4180 290 0 0 {name=l425 lab=topsb}
C {lab_pin.sym} 4220 290 0 1 {name=l426 lab=VDDD}
T {NMOS width, L 0.3 um} 4310 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 800 0 0 {name=MPTA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 770 0 1 {name=l427 lab=VDDD}
C {lab_pin.sym} 4220 830 0 1 {name=l428 lab=topsb}
C {lab_pin.sym} 4180 800 0 0 {name=l429 lab=TOPS}
C {lab_pin.sym} 4220 800 0 1 {name=l430 lab=VDDD}
T {drives 10 um gate} 4310 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 890 0 0 {name=MNTA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 860 0 1 {name=l431 lab=topsb}
C {lab_pin.sym} 4220 920 0 1 {name=l432 lab=VSS}
C {lab_pin.sym} 4180 890 0 0 {name=l433 lab=TOPS}
C {lab_pin.sym} 4220 890 0 1 {name=l434 lab=VSS}
T {pull-down, half PMOS} 4310 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 1000 0 0 {name=MPTB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 970 0 1 {name=l435 lab=VDDD}
C {lab_pin.sym} 4220 1030 0 1 {name=l436 lab=tops_buffered}
C {lab_pin.sym} 4180 1000 0 0 {name=l437 lab=topsb}
C {lab_pin.sym} 4220 1000 0 1 {name=l438 lab=VDDD}
T {drives 10 um gate} 4310 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 1090 0 0 {name=MNTB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 1060 0 1 {name=l439 lab=tops_buffered}
C {lab_pin.sym} 4220 1120 0 1 {name=l440 lab=VSS}
C {lab_pin.sym} 4180 1090 0 0 {name=l441 lab=topsb}
C {lab_pin.sym} 4220 1090 0 1 {name=l442 lab=VSS}
T {pull-down, half PMOS} 4310 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 1200 0 0 {name=MPHA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 1170 0 1 {name=l443 lab=VDDD}
C {lab_pin.sym} 4220 1230 0 1 {name=l444 lab=holdb}
C {lab_pin.sym} 4180 1200 0 0 {name=l445 lab=HOLD}
C {lab_pin.sym} 4220 1200 0 1 {name=l446 lab=VDDD}
T {input buffer} 4310 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 1290 0 0 {name=MNHA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 1260 0 1 {name=l447 lab=holdb}
C {lab_pin.sym} 4220 1320 0 1 {name=l448 lab=VSS}
C {lab_pin.sym} 4180 1290 0 0 {name=l449 lab=HOLD}
C {lab_pin.sym} 4220 1290 0 1 {name=l450 lab=VSS}
T {pull-down, half PMOS} 4310 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 1400 0 0 {name=MPHB l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 1370 0 1 {name=l451 lab=VDDD}
C {lab_pin.sym} 4220 1430 0 1 {name=l452 lab=hold_buffered}
C {lab_pin.sym} 4180 1400 0 0 {name=l453 lab=holdb}
C {lab_pin.sym} 4220 1400 0 1 {name=l454 lab=VDDD}
T {twelve gate loads} 4310 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 1490 0 0 {name=MNHB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 1460 0 1 {name=l455 lab=hold_buffered}
C {lab_pin.sym} 4220 1520 0 1 {name=l456 lab=VSS}
C {lab_pin.sym} 4180 1490 0 0 {name=l457 lab=holdb}
C {lab_pin.sym} 4220 1490 0 1 {name=l458 lab=VSS}
T {pull-down, half PMOS} 4310 1480 0 0 0.2 0.2 {}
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
C {iopin.sym} 1040 -400 0 0 {name=p480 lab=BOT4}
C {iopin.sym} 1160 -400 0 0 {name=p481 lab=BOT3}
C {iopin.sym} 1280 -400 0 0 {name=p482 lab=BOT2}
C {iopin.sym} 1400 -400 0 0 {name=p483 lab=BOT1}
C {iopin.sym} 1520 -400 0 0 {name=p484 lab=BOT0}
C {iopin.sym} 1640 -400 0 0 {name=p485 lab=BOTD}
