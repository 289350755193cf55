v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
L 4 -40 -260 1700 -260 {}
T {bootstrap.sch   bootstrapped gate drive for the input switches} -40 -250 0 0 0.4 0.4 {}
L 4 -40 -200 1700 -200 {}
C {iopin.sym} -20 -120 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -20 -90 0 0 {name=p2 lab=VSS}
C {ipin.sym} -20 -60 0 0 {name=p3 lab=VIN}
C {ipin.sym} -20 -30 0 0 {name=p4 lab=SAMPLE}
C {opin.sym} -20 0 0 0 {name=p5 lab=VG}
T {SAMPLE buffers and staggered releases} 200 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -60 0 0 {name=MIP1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 -60 0 0 {name=l1 lab=SAMPLE}
C {lab_pin.sym} 240 -90 2 1 {name=l2 lab=VDDA}
C {lab_pin.sym} 240 -30 2 1 {name=l3 lab=SB}
C {lab_pin.sym} 240 -60 2 1 {name=l4 lab=VDDA}
T {SAMPLE buffer, SB rises in 1.2-3.1 ns} 280 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 60 0 0 {name=MIN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 60 0 0 {name=l5 lab=SAMPLE}
C {lab_pin.sym} 240 30 2 1 {name=l6 lab=SB}
C {lab_pin.sym} 240 90 2 1 {name=l7 lab=VSS}
C {lab_pin.sym} 240 60 2 1 {name=l8 lab=VSS}
T {small, SB 0.8 mV under VSS at most as SAMPLE falls} 280 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 220 180 0 0 {name=CSB model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 220 150 2 1 {name=l9 lab=SB}
C {lab_pin.sym} 220 210 2 1 {name=l10 lab=VSS}
T {slows SB, 1.6 mV over VDDA at most as SAMPLE rises} 280 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 300 0 0 {name=MIP2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 300 0 0 {name=l11 lab=SB}
C {lab_pin.sym} 240 270 2 1 {name=l12 lab=VDDA}
C {lab_pin.sym} 240 330 2 1 {name=l13 lab=SA}
C {lab_pin.sym} 240 300 2 1 {name=l14 lab=VDDA}
T {weak rise of SA sets the release delay} 280 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 420 0 0 {name=MIN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 420 0 0 {name=l15 lab=SB}
C {lab_pin.sym} 240 390 2 1 {name=l16 lab=SA}
C {lab_pin.sym} 240 450 2 1 {name=l17 lab=VSS}
C {lab_pin.sym} 240 420 2 1 {name=l18 lab=VSS}
T {SA falls at once, SBO up 1.5-4.3 ns after SAMPLE} 280 410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 220 540 0 0 {name=CA model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 220 510 2 1 {name=l19 lab=SA}
C {lab_pin.sym} 220 570 2 1 {name=l20 lab=VSS}
T {SBO falls 5.6-16 ns after SAMPLE rises} 280 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 660 0 0 {name=MIP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 660 0 0 {name=l21 lab=SA}
C {lab_pin.sym} 240 630 2 1 {name=l22 lab=VDDA}
C {lab_pin.sym} 240 690 2 1 {name=l23 lab=SBO}
C {lab_pin.sym} 240 660 2 1 {name=l24 lab=VDDA}
T {drives SBO and CO} 280 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 780 0 0 {name=MIN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 780 0 0 {name=l25 lab=SA}
C {lab_pin.sym} 240 750 2 1 {name=l26 lab=SBO}
C {lab_pin.sym} 240 810 2 1 {name=l27 lab=VSS}
C {lab_pin.sym} 240 780 2 1 {name=l28 lab=VSS}
T {small, SBO 1.8 mV under VSS at most as SA falls} 280 770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 220 900 0 0 {name=CO model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 220 870 2 1 {name=l29 lab=SBO}
C {lab_pin.sym} 220 930 2 1 {name=l30 lab=VSS}
T {SBO within 1.8 mV of the rails} 280 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 1020 0 0 {name=MIP6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 1020 0 0 {name=l31 lab=SBO}
C {lab_pin.sym} 240 990 2 1 {name=l32 lab=VDDA}
C {lab_pin.sym} 240 1050 2 1 {name=l33 lab=SQ}
C {lab_pin.sym} 240 1020 2 1 {name=l34 lab=VDDA}
T {MBH off 1.5-4.7 ns after MBD} 280 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1140 0 0 {name=MIN6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 1140 0 0 {name=l35 lab=SBO}
C {lab_pin.sym} 240 1110 2 1 {name=l36 lab=SQ}
C {lab_pin.sym} 240 1170 2 1 {name=l37 lab=VSS}
C {lab_pin.sym} 240 1140 2 1 {name=l38 lab=VSS}
T {weak fall of SQ delays MBH} 280 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 220 1260 0 0 {name=CQ model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 220 1230 2 1 {name=l39 lab=SQ}
C {lab_pin.sym} 220 1290 2 1 {name=l40 lab=VSS}
T {MBH on 4.5-12.6 ns after SAMPLE falls} 280 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 1380 0 0 {name=MIP7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 1380 0 0 {name=l41 lab=SQ}
C {lab_pin.sym} 240 1350 2 1 {name=l42 lab=VDDA}
C {lab_pin.sym} 240 1410 2 1 {name=l43 lab=SBOD}
C {lab_pin.sym} 240 1380 2 1 {name=l44 lab=VDDA}
T {drives the MBH gate} 280 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1500 0 0 {name=MIN7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 1500 0 0 {name=l45 lab=SQ}
C {lab_pin.sym} 240 1470 2 1 {name=l46 lab=SBOD}
C {lab_pin.sym} 240 1530 2 1 {name=l47 lab=VSS}
C {lab_pin.sym} 240 1500 2 1 {name=l48 lab=VSS}
T {SBOD within 4 mV of the rails} 280 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 220 1620 0 0 {name=CD model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 220 1590 2 1 {name=l118 lab=SBOD}
C {lab_pin.sym} 220 1650 2 1 {name=l119 lab=VSS}
T {SBOD within 2.3 mV of the rails} 280 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 1740 0 0 {name=MIP4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 1740 0 0 {name=l49 lab=SAMPLE}
C {lab_pin.sym} 240 1710 2 1 {name=l50 lab=VDDA}
C {lab_pin.sym} 240 1770 2 1 {name=l51 lab=SC}
C {lab_pin.sym} 240 1740 2 1 {name=l52 lab=VDDA}
T {weak rise of SC delays the fall of S} 280 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1860 0 0 {name=MIN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 1860 0 0 {name=l53 lab=SAMPLE}
C {lab_pin.sym} 240 1830 2 1 {name=l54 lab=SC}
C {lab_pin.sym} 240 1890 2 1 {name=l55 lab=VSS}
C {lab_pin.sym} 240 1860 2 1 {name=l56 lab=VSS}
T {SC falls at once, S up 0.8-2.1 ns after SAMPLE} 280 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 220 1980 0 0 {name=CC model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 220 1950 2 1 {name=l57 lab=SC}
C {lab_pin.sym} 220 2010 2 1 {name=l58 lab=VSS}
T {S falls 3.0-9.2 ns after SAMPLE} 280 1970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 2100 0 0 {name=MIP5 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 2100 0 0 {name=l59 lab=SC}
C {lab_pin.sym} 240 2070 2 1 {name=l60 lab=VDDA}
C {lab_pin.sym} 240 2130 2 1 {name=l61 lab=S}
C {lab_pin.sym} 240 2100 2 1 {name=l62 lab=VDDA}
T {drives S and CS} 280 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 2220 0 0 {name=MIN5 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 2220 0 0 {name=l63 lab=SC}
C {lab_pin.sym} 240 2190 2 1 {name=l64 lab=S}
C {lab_pin.sym} 240 2250 2 1 {name=l65 lab=VSS}
C {lab_pin.sym} 240 2220 2 1 {name=l66 lab=VSS}
T {S falls in 1.4-3.6 ns} 280 2210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 220 2340 0 0 {name=CS model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 220 2310 2 1 {name=l67 lab=S}
C {lab_pin.sym} 220 2370 2 1 {name=l68 lab=VSS}
T {S within 2.4 mV of the rails} 280 2330 0 0 0.2 0.2 {}
T {Boost capacitor and its plate} 560 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 580 -60 0 0 {name=CB model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 580 -90 2 1 {name=l69 lab=T}
C {lab_pin.sym} 580 -30 2 1 {name=l70 lab=B}
T {0.49 pF, VG - VIN 0.79-0.90 VDDA} 640 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 580 60 0 0 {name=CP model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 580 30 2 1 {name=l71 lab=B}
C {lab_pin.sym} 580 90 2 1 {name=l72 lab=VSS}
T {0.15 pF, slows B so that VG keeps up} 640 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 180 0 0 {name=MCH l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 560 180 0 0 {name=l73 lab=VG}
C {lab_pin.sym} 600 150 2 1 {name=l74 lab=VDDA}
C {lab_pin.sym} 600 210 2 1 {name=l75 lab=T}
C {lab_pin.sym} 600 180 2 1 {name=l76 lab=T}
T {recharges CB to VDDA in the hold} 640 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 300 0 0 {name=MBD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 300 0 0 {name=l77 lab=SBO}
C {lab_pin.sym} 600 270 2 1 {name=l78 lab=B}
C {lab_pin.sym} 600 330 2 1 {name=l79 lab=VSS}
C {lab_pin.sym} 600 300 2 1 {name=l80 lab=VSS}
T {weak, B falls at 0.7 V/ns at most} 640 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 420 0 0 {name=MBH l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 420 0 0 {name=l81 lab=SBOD}
C {lab_pin.sym} 600 390 2 1 {name=l82 lab=B}
C {lab_pin.sym} 600 450 2 1 {name=l83 lab=VSS}
C {lab_pin.sym} 600 420 2 1 {name=l84 lab=VSS}
T {B 0.9 mV under VSS at most in the hold} 640 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 540 0 0 {name=MIN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 540 0 0 {name=l85 lab=VG}
C {lab_pin.sym} 600 510 2 1 {name=l86 lab=B}
C {lab_pin.sym} 600 570 2 1 {name=l87 lab=VIN}
C {lab_pin.sym} 600 540 2 1 {name=l88 lab=B}
T {weak, B at 0.9 VIN 2.2-7.1 ns after MBH is off} 640 530 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 580 660 0 0 {name=DW model=isolbox l=6u w=8u spiceprefix=X}
C {lab_pin.sym} 580 600 2 1 {name=l89 lab=B}
C {lab_pin.sym} 580 660 2 1 {name=l90 lab=VDDA}
C {lab_pin.sym} 580 720 2 1 {name=l91 lab=VSS}
T {own well of MIN, MXV and MVB} 640 710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 580 840 0 0 {name=CW1 model=cparasitic C=10f}
C {lab_pin.sym} 580 810 2 1 {name=l92 lab=T}
C {lab_pin.sym} 580 870 2 1 {name=l93 lab=VSS}
T {boost node wiring} 640 830 0 0 0.2 0.2 {}
T {Gate switch and its control} 1100 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -60 0 0 {name=MG l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 -60 0 0 {name=l94 lab=X}
C {lab_pin.sym} 1140 -90 2 1 {name=l95 lab=T}
C {lab_pin.sym} 1140 -30 2 1 {name=l96 lab=VG}
C {lab_pin.sym} 1140 -60 2 1 {name=l97 lab=T}
T {VG lags T by 23 mV at most} 1180 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 60 0 0 {name=MXP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 60 0 0 {name=l98 lab=S}
C {lab_pin.sym} 1140 30 2 1 {name=l99 lab=VDDA}
C {lab_pin.sym} 1140 90 2 1 {name=l100 lab=X}
C {lab_pin.sym} 1140 60 2 1 {name=l101 lab=VDDA}
T {beats MXV, X at 0.9 VDDA 1.1-4.3 ns after S falls} 1180 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 180 0 0 {name=MXA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 180 0 0 {name=l102 lab=S}
C {lab_pin.sym} 1140 150 2 1 {name=l103 lab=X}
C {lab_pin.sym} 1140 210 2 1 {name=l104 lab=B}
C {lab_pin.sym} 1140 180 2 1 {name=l105 lab=VSS}
T {keeps X near B so MG stays on} 1180 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 300 0 0 {name=MXV l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 300 0 0 {name=l106 lab=VG}
C {lab_pin.sym} 1140 270 2 1 {name=l107 lab=X}
C {lab_pin.sym} 1140 330 2 1 {name=l108 lab=VIN}
C {lab_pin.sym} 1140 300 2 1 {name=l109 lab=B}
T {holds X at VIN while on, MXP wins} 1180 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1120 420 0 0 {name=CX model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1120 390 2 1 {name=l110 lab=X}
C {lab_pin.sym} 1120 450 2 1 {name=l111 lab=VSS}
T {slows X, VG rises over 0.4-0.8 ns} 1180 410 0 0 0.2 0.2 {}
T {Gate pull-down to the plate} 1400 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 -60 0 0 {name=MVB l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 -60 0 0 {name=l112 lab=X}
C {lab_pin.sym} 1440 -90 2 1 {name=l113 lab=VG}
C {lab_pin.sym} 1440 -30 2 1 {name=l114 lab=B}
C {lab_pin.sym} 1440 -60 2 1 {name=l115 lab=B}
T {VG within 0.9 mV of B in the hold} 1480 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1420 60 0 0 {name=CW2 model=cparasitic C=20f}
C {lab_pin.sym} 1420 30 2 1 {name=l116 lab=VG}
C {lab_pin.sym} 1420 90 2 1 {name=l117 lab=VSS}
T {wiring to the input switches} 1480 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1420 180 0 0 {name=CGT model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 1420 150 2 1 {name=l120 lab=T}
C {lab_pin.sym} 1420 210 2 1 {name=l121 lab=VG}
T {hold kicks on VG go to T, no boost lost} 1480 170 0 0 0.2 0.2 {}
T {X is never boosted above VDDA, so B is brought down first with VG riding on T, and VG is then pulled onto B. Every NMOS that touches VG sits in the well at B.} -40 2520 0 0 0.25 0.25 {}
