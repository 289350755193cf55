v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {============================================================
bias.sch   OTA bias mirrors with sleep switches
============================================================} -40 -320 0 0 0.4 0.4 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -120 0 0 {name=p3 lab=IBIAS}
C {ipin.sym} -300 -80 0 0 {name=p4 lab=PD}
C {opin.sym} -300 -40 0 0 {name=p5 lab=VBN}
C {opin.sym} -300 0 0 0 {name=p6 lab=VBP}
C {opin.sym} -300 40 0 0 {name=p7 lab=VBPC}
T {Input diode} -40 60 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 240 0 0 {name=MND l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 210 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} 100 240 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 140 270 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 140 240 0 1 {name=l4 lab=VSS}
T {10 uA, reference unit} 60 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 240 0 0 {name=MSN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 210 0 1 {name=l5 lab=IBIAS}
C {lab_pin.sym} 380 240 0 0 {name=l6 lab=PDN}
C {lab_pin.sym} 420 270 0 1 {name=l7 lab=VBN}
C {lab_pin.sym} 420 240 0 1 {name=l8 lab=VSS}
T {gate-only load, isolates VBN} 340 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 240 0 0 {name=MSI l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 210 0 1 {name=l9 lab=IBIAS}
C {lab_pin.sym} 660 240 0 0 {name=l10 lab=PDP}
C {lab_pin.sym} 700 270 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 700 240 0 1 {name=l12 lab=VSS}
T {sinks IBIAS asleep} 620 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 240 0 0 {name=MKN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 210 0 1 {name=l13 lab=VBN}
C {lab_pin.sym} 940 240 0 0 {name=l14 lab=PDP}
C {lab_pin.sym} 980 270 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 980 240 0 1 {name=l16 lab=VSS}
T {parks VBN at VSS} 900 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1240 240 0 0 {name=CDN model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1240 210 0 0 {name=l17 lab=VBN}
C {lab_pin.sym} 1240 270 0 0 {name=l18 lab=VSS}
T {decap against output kick} 1180 290 0 0 0.2 0.2 {}
T {PMOS bias} -40 560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 740 0 0 {name=MNP l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 710 0 1 {name=l19 lab=VBP}
C {lab_pin.sym} 100 740 0 0 {name=l20 lab=VBN}
C {lab_pin.sym} 140 770 0 1 {name=l21 lab=FP}
C {lab_pin.sym} 140 740 0 1 {name=l22 lab=VSS}
T {copy of diode, 10 uA} 60 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 740 0 0 {name=MFP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 710 0 1 {name=l23 lab=FP}
C {lab_pin.sym} 380 740 0 0 {name=l24 lab=PDN}
C {lab_pin.sym} 420 770 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 420 740 0 1 {name=l26 lab=VSS}
T {minimum L sleep cut} 340 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 740 0 0 {name=MPD l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 770 0 1 {name=l27 lab=VDDA}
C {lab_pin.sym} 660 740 0 0 {name=l28 lab=VBP}
C {lab_pin.sym} 700 710 0 1 {name=l29 lab=VBP}
C {lab_pin.sym} 700 740 0 1 {name=l30 lab=VDDA}
T {load reference unit} 620 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 740 0 0 {name=MKP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 770 0 1 {name=l31 lab=VDDA}
C {lab_pin.sym} 940 740 0 0 {name=l32 lab=PDN}
C {lab_pin.sym} 980 710 0 1 {name=l33 lab=VBP}
C {lab_pin.sym} 980 740 0 1 {name=l34 lab=VDDA}
T {parks VBP at VDDA} 900 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1240 740 0 0 {name=CDP model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1240 710 0 0 {name=l35 lab=VBP}
C {lab_pin.sym} 1240 770 0 0 {name=l36 lab=VDDA}
T {decap to own rail} 1180 790 0 0 0.2 0.2 {}
T {PMOS cascode bias} -40 1060 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 1240 0 0 {name=MNC l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 1210 0 1 {name=l37 lab=VBPC}
C {lab_pin.sym} 100 1240 0 0 {name=l38 lab=VBN}
C {lab_pin.sym} 140 1270 0 1 {name=l39 lab=FC}
C {lab_pin.sym} 140 1240 0 1 {name=l40 lab=VSS}
T {copy of diode, 10 uA} 60 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1240 0 0 {name=MFC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1210 0 1 {name=l41 lab=FC}
C {lab_pin.sym} 380 1240 0 0 {name=l42 lab=PDN}
C {lab_pin.sym} 420 1270 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 420 1240 0 1 {name=l44 lab=VSS}
T {minimum L sleep cut} 340 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 1240 0 0 {name=MPCD l=2u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 1270 0 1 {name=l45 lab=VDDA}
C {lab_pin.sym} 660 1240 0 0 {name=l46 lab=VBPC}
C {lab_pin.sym} 700 1210 0 1 {name=l47 lab=VBPC}
C {lab_pin.sym} 700 1240 0 1 {name=l48 lab=VDDA}
T {weak diode, 0.2 V load drop} 620 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1240 0 0 {name=MKC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1270 0 1 {name=l49 lab=VDDA}
C {lab_pin.sym} 940 1240 0 0 {name=l50 lab=PDN}
C {lab_pin.sym} 980 1210 0 1 {name=l51 lab=VBPC}
C {lab_pin.sym} 980 1240 0 1 {name=l52 lab=VDDA}
T {parks VBPC at VDDA} 900 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1240 1240 0 0 {name=CDC model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1240 1210 0 0 {name=l53 lab=VBPC}
C {lab_pin.sym} 1240 1270 0 0 {name=l54 lab=VDDA}
T {decap to own rail} 1180 1290 0 0 0.2 0.2 {}
T {Sleep drivers} -40 1560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 1740 0 0 {name=MIPDP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 1770 0 1 {name=l55 lab=VDDA}
C {lab_pin.sym} 100 1740 0 0 {name=l56 lab=PD}
C {lab_pin.sym} 140 1710 0 1 {name=l57 lab=PDN}
C {lab_pin.sym} 140 1740 0 1 {name=l58 lab=VDDA}
T {driver, small sleep leak} 60 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1740 0 0 {name=MIPDN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1710 0 1 {name=l59 lab=PDN}
C {lab_pin.sym} 380 1740 0 0 {name=l60 lab=PD}
C {lab_pin.sym} 420 1770 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 420 1740 0 1 {name=l62 lab=VSS}
T {driver, small sleep leak} 340 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 1740 0 0 {name=MIPD2P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 1770 0 1 {name=l63 lab=VDDA}
C {lab_pin.sym} 660 1740 0 0 {name=l64 lab=PDN}
C {lab_pin.sym} 700 1710 0 1 {name=l65 lab=PDP}
C {lab_pin.sym} 700 1740 0 1 {name=l66 lab=VDDA}
T {driver, small sleep leak} 620 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1740 0 0 {name=MIPD2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1710 0 1 {name=l67 lab=PDP}
C {lab_pin.sym} 940 1740 0 0 {name=l68 lab=PDN}
C {lab_pin.sym} 980 1770 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 980 1740 0 1 {name=l70 lab=VSS}
T {driver, small sleep leak} 900 1790 0 0 0.2 0.2 {}
