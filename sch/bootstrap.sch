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
T {SAMPLE buffers with staggered edges} 200 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -60 0 0 {name=MIP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 -60 0 0 {name=l1 lab=SAMPLE}
C {lab_pin.sym} 240 -90 2 1 {name=l2 lab=VDDA}
C {lab_pin.sym} 240 -30 2 1 {name=l3 lab=SB}
C {lab_pin.sym} 240 -60 2 1 {name=l4 lab=VDDA}
T {small gate for the bridge} 280 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 40 0 0 {name=MIN1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 40 0 0 {name=l5 lab=SAMPLE}
C {lab_pin.sym} 240 10 2 1 {name=l6 lab=SB}
C {lab_pin.sym} 240 70 2 1 {name=l7 lab=VSS}
C {lab_pin.sym} 240 40 2 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 160 0 0 {name=MIP2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 160 0 0 {name=l9 lab=SB}
C {lab_pin.sym} 240 130 2 1 {name=l10 lab=VDDA}
C {lab_pin.sym} 240 190 2 1 {name=l11 lab=SA}
C {lab_pin.sym} 240 160 2 1 {name=l12 lab=VDDA}
T {slow rise delays SBO fall} 280 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 260 0 0 {name=MIN2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 260 0 0 {name=l13 lab=SB}
C {lab_pin.sym} 240 230 2 1 {name=l14 lab=SA}
C {lab_pin.sym} 240 290 2 1 {name=l15 lab=VSS}
C {lab_pin.sym} 240 260 2 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 380 0 0 {name=MIP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 380 0 0 {name=l17 lab=SA}
C {lab_pin.sym} 240 350 2 1 {name=l18 lab=VDDA}
C {lab_pin.sym} 240 410 2 1 {name=l19 lab=SBO}
C {lab_pin.sym} 240 380 2 1 {name=l20 lab=VDDA}
T {holds SBO as B falls} 280 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 480 0 0 {name=MIN3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 480 0 0 {name=l21 lab=SA}
C {lab_pin.sym} 240 450 2 1 {name=l22 lab=SBO}
C {lab_pin.sym} 240 510 2 1 {name=l23 lab=VSS}
C {lab_pin.sym} 240 480 2 1 {name=l24 lab=VSS}
T {loads SA for the delay} 280 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 600 0 0 {name=MIP4 l=1.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 600 0 0 {name=l25 lab=SAMPLE}
C {lab_pin.sym} 240 570 2 1 {name=l26 lab=VDDA}
C {lab_pin.sym} 240 630 2 1 {name=l27 lab=SC}
C {lab_pin.sym} 240 600 2 1 {name=l28 lab=VDDA}
T {slow rise delays S fall} 280 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 700 0 0 {name=MIN4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 700 0 0 {name=l29 lab=SAMPLE}
C {lab_pin.sym} 240 670 2 1 {name=l30 lab=SC}
C {lab_pin.sym} 240 730 2 1 {name=l31 lab=VSS}
C {lab_pin.sym} 240 700 2 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 820 0 0 {name=MIP5 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 820 0 0 {name=l33 lab=SC}
C {lab_pin.sym} 240 790 2 1 {name=l34 lab=VDDA}
C {lab_pin.sym} 240 850 2 1 {name=l35 lab=S}
C {lab_pin.sym} 240 820 2 1 {name=l36 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 920 0 0 {name=MIN5 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 920 0 0 {name=l37 lab=SC}
C {lab_pin.sym} 240 890 2 1 {name=l38 lab=S}
C {lab_pin.sym} 240 950 2 1 {name=l39 lab=VSS}
C {lab_pin.sym} 240 920 2 1 {name=l40 lab=VSS}
T {loads SC for the delay} 280 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 1040 0 0 {name=MIP6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 1040 0 0 {name=l41 lab=S}
C {lab_pin.sym} 240 1010 2 1 {name=l42 lab=VDDA}
C {lab_pin.sym} 240 1070 2 1 {name=l43 lab=SBI}
C {lab_pin.sym} 240 1040 2 1 {name=l44 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1140 0 0 {name=MIN6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 1140 0 0 {name=l45 lab=S}
C {lab_pin.sym} 240 1110 2 1 {name=l46 lab=SBI}
C {lab_pin.sym} 240 1170 2 1 {name=l47 lab=VSS}
C {lab_pin.sym} 240 1140 2 1 {name=l48 lab=VSS}
T {SBO falls after and rises before S, so B is grounded whenever X or VG moves.} -40 1260 0 0 0.25 0.25 {}
T {Boost capacitor and its charge path} 560 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 580 60 0 0 {name=CB model=cap_cmim w=32.6e-6 l=32.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 580 30 2 1 {name=l49 lab=T}
C {lab_pin.sym} 580 90 2 1 {name=l50 lab=B}
T {1.6 pF, ten times the VG load} 620 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -60 0 0 {name=MCH l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -60 0 0 {name=l51 lab=VG}
C {lab_pin.sym} 820 -90 2 1 {name=l52 lab=VDDA}
C {lab_pin.sym} 820 -30 2 1 {name=l53 lab=T}
C {lab_pin.sym} 820 -60 2 1 {name=l54 lab=T}
T {charges CB, bulk on T} 860 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MBD l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 200 0 0 {name=l55 lab=SBO}
C {lab_pin.sym} 820 170 2 1 {name=l56 lab=B}
C {lab_pin.sym} 820 230 2 1 {name=l57 lab=VSS}
C {lab_pin.sym} 820 200 2 1 {name=l58 lab=VSS}
T {pulls CB bottom to VSS} 860 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 320 0 0 {name=MIN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 320 0 0 {name=l59 lab=VG}
C {lab_pin.sym} 820 290 2 1 {name=l60 lab=B}
C {lab_pin.sym} 820 350 2 1 {name=l61 lab=VIN}
C {lab_pin.sym} 820 320 2 1 {name=l62 lab=VSS}
T {puts VIN under CB} 860 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 580 260 0 0 {name=CW1 model=cparasitic C=10f}
C {lab_pin.sym} 580 230 2 1 {name=l63 lab=T}
C {lab_pin.sym} 580 290 2 1 {name=l64 lab=VSS}
T {boost node wiring} 620 250 0 0 0.2 0.2 {}
T {Gate switch and its control} 1100 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -60 0 0 {name=MGA l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 -60 0 0 {name=l65 lab=X}
C {lab_pin.sym} 1140 -90 2 1 {name=l66 lab=T}
C {lab_pin.sym} 1140 -30 2 1 {name=l67 lab=TM}
C {lab_pin.sym} 1140 -60 2 1 {name=l68 lab=T}
T {two in series, cut in sleep} 1180 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 60 0 0 {name=MGB l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 60 0 0 {name=l69 lab=X}
C {lab_pin.sym} 1140 30 2 1 {name=l70 lab=TM}
C {lab_pin.sym} 1140 90 2 1 {name=l71 lab=VG}
C {lab_pin.sym} 1140 60 2 1 {name=l72 lab=T}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 200 0 0 {name=MXP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 200 0 0 {name=l73 lab=S}
C {lab_pin.sym} 1140 170 2 1 {name=l74 lab=VDDA}
C {lab_pin.sym} 1140 230 2 1 {name=l75 lab=X}
C {lab_pin.sym} 1140 200 2 1 {name=l76 lab=VDDA}
T {turns MGA and MGB off} 1180 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 320 0 0 {name=MXA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 320 0 0 {name=l77 lab=S}
C {lab_pin.sym} 1140 290 2 1 {name=l78 lab=X}
C {lab_pin.sym} 1140 350 2 1 {name=l79 lab=XM}
C {lab_pin.sym} 1140 320 2 1 {name=l80 lab=VSS}
T {starts the boost, stacked for sleep} 1180 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 420 0 0 {name=MXB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 420 0 0 {name=l81 lab=S}
C {lab_pin.sym} 1140 390 2 1 {name=l82 lab=XM}
C {lab_pin.sym} 1140 450 2 1 {name=l83 lab=B}
C {lab_pin.sym} 1140 420 2 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 540 0 0 {name=MXV l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 540 0 0 {name=l85 lab=VG}
C {lab_pin.sym} 1140 510 2 1 {name=l86 lab=X}
C {lab_pin.sym} 1140 570 2 1 {name=l87 lab=VIN}
C {lab_pin.sym} 1140 540 2 1 {name=l88 lab=VSS}
T {holds X at VIN while on} 1180 530 0 0 0.2 0.2 {}
T {Protected pull-down of VG} 1400 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 -40 0 0 {name=MPC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 -40 0 0 {name=l89 lab=VDDA}
C {lab_pin.sym} 1440 -70 2 1 {name=l90 lab=VG}
C {lab_pin.sym} 1440 -10 2 1 {name=l91 lab=PM}
C {lab_pin.sym} 1440 -40 2 1 {name=l92 lab=VSS}
T {cascode keeps VDS below VDDA} 1480 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 60 0 0 {name=MPD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 60 0 0 {name=l93 lab=SBI}
C {lab_pin.sym} 1440 30 2 1 {name=l94 lab=PM}
C {lab_pin.sym} 1440 90 2 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1440 60 2 1 {name=l96 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1420 220 0 0 {name=CW2 model=cparasitic C=20f}
C {lab_pin.sym} 1420 190 2 1 {name=l97 lab=VG}
C {lab_pin.sym} 1420 250 2 1 {name=l98 lab=VSS}
T {wiring to six switches} 1460 210 0 0 0.2 0.2 {}
