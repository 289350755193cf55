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
T {minimum L sleep cut, 10 mV} 1460 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 460 0 0 {name=MLF1 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 490 0 1 {name=l25 lab=VDDA}
C {lab_pin.sym} 100 460 0 0 {name=l26 lab=VBP}
C {lab_pin.sym} 140 430 0 1 {name=l27 lab=L1P}
C {lab_pin.sym} 140 460 0 1 {name=l28 lab=VDDA}
T {fixed load, one third} 60 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 460 0 0 {name=MLF2 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 490 0 1 {name=l29 lab=VDDA}
C {lab_pin.sym} 380 460 0 0 {name=l30 lab=VBP}
C {lab_pin.sym} 420 430 0 1 {name=l31 lab=L1N}
C {lab_pin.sym} 420 460 0 1 {name=l32 lab=VDDA}
T {fixed load, one third} 340 510 0 0 0.2 0.2 {}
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
C {sg13g2_pr/cap_cpara.sym} 680 680 0 0 {name=CW1 model=cparasitic C=5f}
C {lab_pin.sym} 680 650 0 0 {name=l57 lab=O1P}
C {lab_pin.sym} 680 710 0 0 {name=l58 lab=VSS}
T {wire load} 620 730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 680 0 0 {name=CW2 model=cparasitic C=5f}
C {lab_pin.sym} 960 650 0 0 {name=l59 lab=O1N}
C {lab_pin.sym} 960 710 0 0 {name=l60 lab=VSS}
T {wire load} 900 730 0 0 0.2 0.2 {}
T {Cascode bias} -40 1000 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 1180 0 0 {name=MBCP l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 1210 0 1 {name=l61 lab=VDDA}
C {lab_pin.sym} 100 1180 0 0 {name=l62 lab=VBP}
C {lab_pin.sym} 140 1150 0 1 {name=l63 lab=VBNC}
C {lab_pin.sym} 140 1180 0 1 {name=l64 lab=VDDA}
T {half the bias branch} 60 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1180 0 0 {name=MBC l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1150 0 1 {name=l65 lab=VBNC}
C {lab_pin.sym} 380 1180 0 0 {name=l66 lab=VBNC}
C {lab_pin.sym} 420 1210 0 1 {name=l67 lab=TAIL}
C {lab_pin.sym} 420 1180 0 1 {name=l68 lab=VSS}
T {weak diode on tail, input Vds} 340 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1180 0 0 {name=MBCK l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 1150 0 1 {name=l69 lab=VBNC}
C {lab_pin.sym} 660 1180 0 0 {name=l70 lab=PDP}
C {lab_pin.sym} 700 1210 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 700 1180 0 1 {name=l72 lab=VSS}
T {parks cascodes off} 620 1230 0 0 0.2 0.2 {}
T {Second stage} -40 1500 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 1680 0 0 {name=MP21 l=0.5u w=56u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 1710 0 1 {name=l73 lab=VDDA}
C {lab_pin.sym} 100 1680 0 0 {name=l74 lab=O1P}
C {lab_pin.sym} 140 1650 0 1 {name=l75 lab=OUTP}
C {lab_pin.sym} 140 1680 0 1 {name=l76 lab=VDDA}
T {wide, lifts first-stage output} 60 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1680 0 0 {name=MP22 l=0.5u w=56u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1710 0 1 {name=l77 lab=VDDA}
C {lab_pin.sym} 380 1680 0 0 {name=l78 lab=O1N}
C {lab_pin.sym} 420 1650 0 1 {name=l79 lab=OUTN}
C {lab_pin.sym} 420 1680 0 1 {name=l80 lab=VDDA}
T {wide, lifts first-stage output} 340 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1680 0 0 {name=MN21 l=4u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 1650 0 1 {name=l81 lab=OUTP}
C {lab_pin.sym} 660 1680 0 0 {name=l82 lab=VBN}
C {lab_pin.sym} 700 1710 0 1 {name=l83 lab=F21}
C {lab_pin.sym} 700 1680 0 1 {name=l84 lab=VSS}
T {long for gain} 620 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1680 0 0 {name=MN22 l=4u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1650 0 1 {name=l85 lab=OUTN}
C {lab_pin.sym} 940 1680 0 0 {name=l86 lab=VBN}
C {lab_pin.sym} 980 1710 0 1 {name=l87 lab=F22}
C {lab_pin.sym} 980 1680 0 1 {name=l88 lab=VSS}
T {long for gain} 900 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1680 0 0 {name=MF21 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1650 0 1 {name=l89 lab=F21}
C {lab_pin.sym} 1220 1680 0 0 {name=l90 lab=PDN}
C {lab_pin.sym} 1260 1710 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1260 1680 0 1 {name=l92 lab=VSS}
T {minimum L sleep cut} 1180 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 1680 0 0 {name=MF22 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 1650 0 1 {name=l93 lab=F22}
C {lab_pin.sym} 1500 1680 0 0 {name=l94 lab=PDN}
C {lab_pin.sym} 1540 1710 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1540 1680 0 1 {name=l96 lab=VSS}
T {minimum L sleep cut} 1460 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 120 1900 0 0 {name=RZ1 w=0.5e-6 l=6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 1870 0 0 {name=l97 lab=O1P}
C {lab_pin.sym} 120 1930 0 0 {name=l98 lab=ZP}
T {nulling, zero to left half} 60 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 1900 0 0 {name=RZ2 w=0.5e-6 l=6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1870 0 0 {name=l99 lab=O1N}
C {lab_pin.sym} 400 1930 0 0 {name=l100 lab=ZN}
T {nulling, zero to left half} 340 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 680 1900 0 0 {name=CC1 model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 680 1870 0 0 {name=l101 lab=ZP}
C {lab_pin.sym} 680 1930 0 0 {name=l102 lab=OUTP}
T {Miller, loop crossing 10 MHz} 620 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 1900 0 0 {name=CC2 model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 1870 0 0 {name=l103 lab=ZN}
C {lab_pin.sym} 960 1930 0 0 {name=l104 lab=OUTN}
T {Miller, loop crossing 10 MHz} 900 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1240 1900 0 0 {name=CW3 model=cparasitic C=20f}
C {lab_pin.sym} 1240 1870 0 0 {name=l105 lab=OUTP}
C {lab_pin.sym} 1240 1930 0 0 {name=l106 lab=VSS}
T {wire load} 1180 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1520 1900 0 0 {name=CW4 model=cparasitic C=20f}
C {lab_pin.sym} 1520 1870 0 0 {name=l107 lab=OUTN}
C {lab_pin.sym} 1520 1930 0 0 {name=l108 lab=VSS}
T {wire load} 1460 1950 0 0 0.2 0.2 {}
T {Feedback capacitors and switches} -40 2120 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 120 2300 0 0 {name=CFP[1:0] model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 2270 0 0 {name=l109 lab=XP}
C {lab_pin.sym} 120 2330 0 0 {name=l110 lab=FP}
T {two DAC units, gain 16} 60 2350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 2300 0 0 {name=CFN[1:0] model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 2270 0 0 {name=l111 lab=XN}
C {lab_pin.sym} 400 2330 0 0 {name=l112 lab=FN}
T {two DAC units, gain 16} 340 2350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 2300 0 0 {name=MSI1N l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 2270 0 1 {name=l113 lab=INP}
C {lab_pin.sym} 660 2300 0 0 {name=l114 lab=AMPON}
C {lab_pin.sym} 700 2330 0 1 {name=l115 lab=XP}
C {lab_pin.sym} 700 2300 0 1 {name=l116 lab=VSS}
T {isolation, 1 kohm at ss_cold} 620 2350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2300 0 0 {name=MSI1P l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2330 0 1 {name=l117 lab=INP}
C {lab_pin.sym} 940 2300 0 0 {name=l118 lab=AMPOFF}
C {lab_pin.sym} 980 2270 0 1 {name=l119 lab=XP}
C {lab_pin.sym} 980 2300 0 1 {name=l120 lab=VDDA}
T {isolation, 1 kohm at ss_cold} 900 2350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 2300 0 0 {name=MSI2N l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 2270 0 1 {name=l121 lab=INN}
C {lab_pin.sym} 1220 2300 0 0 {name=l122 lab=AMPON}
C {lab_pin.sym} 1260 2330 0 1 {name=l123 lab=XN}
C {lab_pin.sym} 1260 2300 0 1 {name=l124 lab=VSS}
T {isolation, 1 kohm at ss_cold} 1180 2350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 2300 0 0 {name=MSI2P l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 2330 0 1 {name=l125 lab=INN}
C {lab_pin.sym} 1500 2300 0 0 {name=l126 lab=AMPOFF}
C {lab_pin.sym} 1540 2270 0 1 {name=l127 lab=XN}
C {lab_pin.sym} 1540 2300 0 1 {name=l128 lab=VDDA}
T {isolation, 1 kohm at ss_cold} 1460 2350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 2520 0 0 {name=MSH1N l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 2490 0 1 {name=l129 lab=XP}
C {lab_pin.sym} 100 2520 0 0 {name=l130 lab=HOLDON}
C {lab_pin.sym} 140 2550 0 1 {name=l131 lab=VCM}
C {lab_pin.sym} 140 2520 0 1 {name=l132 lab=VSS}
T {hold, small injection} 60 2570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2520 0 0 {name=MSH1P l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2550 0 1 {name=l133 lab=XP}
C {lab_pin.sym} 380 2520 0 0 {name=l134 lab=HOLDOFF}
C {lab_pin.sym} 420 2490 0 1 {name=l135 lab=VCM}
C {lab_pin.sym} 420 2520 0 1 {name=l136 lab=VDDA}
T {hold, small injection} 340 2570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 2520 0 0 {name=MSH2N l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 2490 0 1 {name=l137 lab=XN}
C {lab_pin.sym} 660 2520 0 0 {name=l138 lab=HOLDON}
C {lab_pin.sym} 700 2550 0 1 {name=l139 lab=VCM}
C {lab_pin.sym} 700 2520 0 1 {name=l140 lab=VSS}
T {hold, small injection} 620 2570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2520 0 0 {name=MSH2P l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2550 0 1 {name=l141 lab=XN}
C {lab_pin.sym} 940 2520 0 0 {name=l142 lab=HOLDOFF}
C {lab_pin.sym} 980 2490 0 1 {name=l143 lab=VCM}
C {lab_pin.sym} 980 2520 0 1 {name=l144 lab=VDDA}
T {hold, small injection} 900 2570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 2520 0 0 {name=MSF1N l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 2490 0 1 {name=l145 lab=FP}
C {lab_pin.sym} 1220 2520 0 0 {name=l146 lab=AMPON}
C {lab_pin.sym} 1260 2550 0 1 {name=l147 lab=OUTP}
C {lab_pin.sym} 1260 2520 0 1 {name=l148 lab=VSS}
T {Cf to output} 1180 2570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 2520 0 0 {name=MSF1P l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 2550 0 1 {name=l149 lab=FP}
C {lab_pin.sym} 1500 2520 0 0 {name=l150 lab=AMPOFF}
C {lab_pin.sym} 1540 2490 0 1 {name=l151 lab=OUTP}
C {lab_pin.sym} 1540 2520 0 1 {name=l152 lab=VDDA}
T {Cf to output} 1460 2570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 2740 0 0 {name=MSF2N l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 2710 0 1 {name=l153 lab=FN}
C {lab_pin.sym} 100 2740 0 0 {name=l154 lab=AMPON}
C {lab_pin.sym} 140 2770 0 1 {name=l155 lab=OUTN}
C {lab_pin.sym} 140 2740 0 1 {name=l156 lab=VSS}
T {Cf to output} 60 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2740 0 0 {name=MSF2P l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2770 0 1 {name=l157 lab=FN}
C {lab_pin.sym} 380 2740 0 0 {name=l158 lab=AMPOFF}
C {lab_pin.sym} 420 2710 0 1 {name=l159 lab=OUTN}
C {lab_pin.sym} 420 2740 0 1 {name=l160 lab=VDDA}
T {Cf to output} 340 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 2740 0 0 {name=MSR1N l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 2710 0 1 {name=l161 lab=FP}
C {lab_pin.sym} 660 2740 0 0 {name=l162 lab=RSTON}
C {lab_pin.sym} 700 2770 0 1 {name=l163 lab=VCM}
C {lab_pin.sym} 700 2740 0 1 {name=l164 lab=VSS}
T {Cf reset} 620 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2740 0 0 {name=MSR1P l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2770 0 1 {name=l165 lab=FP}
C {lab_pin.sym} 940 2740 0 0 {name=l166 lab=RSTOFF}
C {lab_pin.sym} 980 2710 0 1 {name=l167 lab=VCM}
C {lab_pin.sym} 980 2740 0 1 {name=l168 lab=VDDA}
T {Cf reset} 900 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 2740 0 0 {name=MSR2N l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 2710 0 1 {name=l169 lab=FN}
C {lab_pin.sym} 1220 2740 0 0 {name=l170 lab=RSTON}
C {lab_pin.sym} 1260 2770 0 1 {name=l171 lab=VCM}
C {lab_pin.sym} 1260 2740 0 1 {name=l172 lab=VSS}
T {Cf reset} 1180 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 2740 0 0 {name=MSR2P l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 2770 0 1 {name=l173 lab=FN}
C {lab_pin.sym} 1500 2740 0 0 {name=l174 lab=RSTOFF}
C {lab_pin.sym} 1540 2710 0 1 {name=l175 lab=VCM}
C {lab_pin.sym} 1540 2740 0 1 {name=l176 lab=VDDA}
T {Cf reset} 1460 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 2960 0 0 {name=MSSN l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 2930 0 1 {name=l177 lab=OUTP}
C {lab_pin.sym} 100 2960 0 0 {name=l178 lab=RSTON}
C {lab_pin.sym} 140 2990 0 1 {name=l179 lab=OUTN}
C {lab_pin.sym} 140 2960 0 1 {name=l180 lab=VSS}
T {output short} 60 3010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2960 0 0 {name=MSSP l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2990 0 1 {name=l181 lab=OUTP}
C {lab_pin.sym} 380 2960 0 0 {name=l182 lab=RSTOFF}
C {lab_pin.sym} 420 2930 0 1 {name=l183 lab=OUTN}
C {lab_pin.sym} 420 2960 0 1 {name=l184 lab=VDDA}
T {output short} 340 3010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 2960 0 0 {name=MSK1N l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 2930 0 1 {name=l185 lab=OUTP}
C {lab_pin.sym} 660 2960 0 0 {name=l186 lab=PDP}
C {lab_pin.sym} 700 2990 0 1 {name=l187 lab=VCM}
C {lab_pin.sym} 700 2960 0 1 {name=l188 lab=VSS}
T {sleep park} 620 3010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2960 0 0 {name=MSK1P l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2990 0 1 {name=l189 lab=OUTP}
C {lab_pin.sym} 940 2960 0 0 {name=l190 lab=PDN}
C {lab_pin.sym} 980 2930 0 1 {name=l191 lab=VCM}
C {lab_pin.sym} 980 2960 0 1 {name=l192 lab=VDDA}
T {sleep park} 900 3010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 2960 0 0 {name=MSK2N l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 2930 0 1 {name=l193 lab=OUTN}
C {lab_pin.sym} 1220 2960 0 0 {name=l194 lab=PDP}
C {lab_pin.sym} 1260 2990 0 1 {name=l195 lab=VCM}
C {lab_pin.sym} 1260 2960 0 1 {name=l196 lab=VSS}
T {sleep park} 1180 3010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 2960 0 0 {name=MSK2P l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 2990 0 1 {name=l197 lab=OUTN}
C {lab_pin.sym} 1500 2960 0 0 {name=l198 lab=PDN}
C {lab_pin.sym} 1540 2930 0 1 {name=l199 lab=VCM}
C {lab_pin.sym} 1540 2960 0 1 {name=l200 lab=VDDA}
T {sleep park} 1460 3010 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 120 3180 0 0 {name=CW5 model=cparasitic C=10f}
C {lab_pin.sym} 120 3150 0 0 {name=l201 lab=XP}
C {lab_pin.sym} 120 3210 0 0 {name=l202 lab=VSS}
T {shielded input route} 60 3230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 3180 0 0 {name=CW6 model=cparasitic C=10f}
C {lab_pin.sym} 400 3150 0 0 {name=l203 lab=XN}
C {lab_pin.sym} 400 3210 0 0 {name=l204 lab=VSS}
T {shielded input route} 340 3230 0 0 0.2 0.2 {}
T {Common-mode feedback} -40 3500 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 120 3680 0 0 {name=CSP model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 3650 0 0 {name=l205 lab=CTRL}
C {lab_pin.sym} 120 3710 0 0 {name=l206 lab=OUTP}
T {sense, one DAC unit} 60 3730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 3680 0 0 {name=CSN model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 3650 0 0 {name=l207 lab=CTRL}
C {lab_pin.sym} 400 3710 0 0 {name=l208 lab=OUTN}
T {sense, one DAC unit} 340 3730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 680 3680 0 0 {name=CRP model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 680 3650 0 0 {name=l209 lab=RBP}
C {lab_pin.sym} 680 3710 0 0 {name=l210 lab=RAP}
T {refresh, equal to sense} 620 3730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 3680 0 0 {name=CRN model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 3650 0 0 {name=l211 lab=RBN}
C {lab_pin.sym} 960 3710 0 0 {name=l212 lab=RAN}
T {refresh, equal to sense} 900 3730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 3680 0 0 {name=MSA1N l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 3650 0 1 {name=l213 lab=RAP}
C {lab_pin.sym} 1220 3680 0 0 {name=l214 lab=R1ON}
C {lab_pin.sym} 1260 3710 0 1 {name=l215 lab=VCM}
C {lab_pin.sym} 1260 3680 0 1 {name=l216 lab=VSS}
T {refresh to VCM} 1180 3730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 3680 0 0 {name=MSA1P l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 3710 0 1 {name=l217 lab=RAP}
C {lab_pin.sym} 1500 3680 0 0 {name=l218 lab=R1OFF}
C {lab_pin.sym} 1540 3650 0 1 {name=l219 lab=VCM}
C {lab_pin.sym} 1540 3680 0 1 {name=l220 lab=VDDA}
T {refresh to VCM} 1460 3730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 3900 0 0 {name=MSA2N l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 3870 0 1 {name=l221 lab=RAN}
C {lab_pin.sym} 100 3900 0 0 {name=l222 lab=R1ON}
C {lab_pin.sym} 140 3930 0 1 {name=l223 lab=VCM}
C {lab_pin.sym} 140 3900 0 1 {name=l224 lab=VSS}
T {refresh to VCM} 60 3950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3900 0 0 {name=MSA2P l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 3930 0 1 {name=l225 lab=RAN}
C {lab_pin.sym} 380 3900 0 0 {name=l226 lab=R1OFF}
C {lab_pin.sym} 420 3870 0 1 {name=l227 lab=VCM}
C {lab_pin.sym} 420 3900 0 1 {name=l228 lab=VDDA}
T {refresh to VCM} 340 3950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 3900 0 0 {name=MSO1N l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 3870 0 1 {name=l229 lab=RAP}
C {lab_pin.sym} 660 3900 0 0 {name=l230 lab=R1OFF}
C {lab_pin.sym} 700 3930 0 1 {name=l231 lab=OUTP}
C {lab_pin.sym} 700 3900 0 1 {name=l232 lab=VSS}
T {refresh to output} 620 3950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 3900 0 0 {name=MSO1P l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 3930 0 1 {name=l233 lab=RAP}
C {lab_pin.sym} 940 3900 0 0 {name=l234 lab=R1ON}
C {lab_pin.sym} 980 3870 0 1 {name=l235 lab=OUTP}
C {lab_pin.sym} 980 3900 0 1 {name=l236 lab=VDDA}
T {refresh to output} 900 3950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 3900 0 0 {name=MSO2N l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 3870 0 1 {name=l237 lab=RAN}
C {lab_pin.sym} 1220 3900 0 0 {name=l238 lab=R1OFF}
C {lab_pin.sym} 1260 3930 0 1 {name=l239 lab=OUTN}
C {lab_pin.sym} 1260 3900 0 1 {name=l240 lab=VSS}
T {refresh to output} 1180 3950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 3900 0 0 {name=MSO2P l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 3930 0 1 {name=l241 lab=RAN}
C {lab_pin.sym} 1500 3900 0 0 {name=l242 lab=R1ON}
C {lab_pin.sym} 1540 3870 0 1 {name=l243 lab=OUTN}
C {lab_pin.sym} 1540 3900 0 1 {name=l244 lab=VDDA}
T {refresh to output} 1460 3950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 4120 0 0 {name=MSB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 4090 0 1 {name=l245 lab=RBP}
C {lab_pin.sym} 100 4120 0 0 {name=l246 lab=REFON}
C {lab_pin.sym} 140 4150 0 1 {name=l247 lab=VBN}
C {lab_pin.sym} 140 4120 0 1 {name=l248 lab=VSS}
T {passes VBN, NMOS only} 60 4170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 4120 0 0 {name=MSB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 4090 0 1 {name=l249 lab=RBN}
C {lab_pin.sym} 380 4120 0 0 {name=l250 lab=REFON}
C {lab_pin.sym} 420 4150 0 1 {name=l251 lab=VBN}
C {lab_pin.sym} 420 4120 0 1 {name=l252 lab=VSS}
T {passes VBN, NMOS only} 340 4170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 4120 0 0 {name=MSC1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 4090 0 1 {name=l253 lab=RBP}
C {lab_pin.sym} 660 4120 0 0 {name=l254 lab=REFOFF}
C {lab_pin.sym} 700 4150 0 1 {name=l255 lab=CTRL}
C {lab_pin.sym} 700 4120 0 1 {name=l256 lab=VSS}
T {passes CTRL, NMOS only} 620 4170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 4120 0 0 {name=MSC2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 4090 0 1 {name=l257 lab=RBN}
C {lab_pin.sym} 940 4120 0 0 {name=l258 lab=REFOFF}
C {lab_pin.sym} 980 4150 0 1 {name=l259 lab=CTRL}
C {lab_pin.sym} 980 4120 0 1 {name=l260 lab=VSS}
T {passes CTRL, NMOS only} 900 4170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 4120 0 0 {name=MSCK l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 4090 0 1 {name=l261 lab=CTRL}
C {lab_pin.sym} 1220 4120 0 0 {name=l262 lab=PDP}
C {lab_pin.sym} 1260 4150 0 1 {name=l263 lab=VCM}
C {lab_pin.sym} 1260 4120 0 1 {name=l264 lab=VSS}
T {sleep discharge, low leak} 1180 4170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 4120 0 0 {name=MCM l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 4090 0 1 {name=l265 lab=VBPL}
C {lab_pin.sym} 1500 4120 0 0 {name=l266 lab=CTRL}
C {lab_pin.sym} 1540 4150 0 1 {name=l267 lab=FCM}
C {lab_pin.sym} 1540 4120 0 1 {name=l268 lab=VSS}
T {copy of bias diode} 1460 4170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 4340 0 0 {name=MFCM l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 4310 0 1 {name=l269 lab=FCM}
C {lab_pin.sym} 100 4340 0 0 {name=l270 lab=PDN}
C {lab_pin.sym} 140 4370 0 1 {name=l271 lab=VSS}
C {lab_pin.sym} 140 4340 0 1 {name=l272 lab=VSS}
T {minimum L sleep cut} 60 4390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 4340 0 0 {name=MCMD l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 4370 0 1 {name=l273 lab=VDDA}
C {lab_pin.sym} 380 4340 0 0 {name=l274 lab=VBPL}
C {lab_pin.sym} 420 4310 0 1 {name=l275 lab=VBPL}
C {lab_pin.sym} 420 4340 0 1 {name=l276 lab=VDDA}
T {diode, short for CM phase} 340 4390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 4340 0 0 {name=MCMK l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 4370 0 1 {name=l277 lab=VDDA}
C {lab_pin.sym} 660 4340 0 0 {name=l278 lab=PDN}
C {lab_pin.sym} 700 4310 0 1 {name=l279 lab=VBPL}
C {lab_pin.sym} 700 4340 0 1 {name=l280 lab=VDDA}
T {parks steered loads off} 620 4390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 4340 0 0 {name=CCT model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 4310 0 0 {name=l281 lab=CTRL}
C {lab_pin.sym} 960 4370 0 0 {name=l282 lab=VSS}
T {slows CM loop, keeps DC} 900 4390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1240 4340 0 0 {name=CW7 model=cparasitic C=5f}
C {lab_pin.sym} 1240 4310 0 0 {name=l283 lab=CTRL}
C {lab_pin.sym} 1240 4370 0 0 {name=l284 lab=VSS}
T {wire load} 1180 4390 0 0 0.2 0.2 {}
T {Switch drivers} -40 4660 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 4840 0 0 {name=MIPDP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 4870 0 1 {name=l285 lab=VDDA}
C {lab_pin.sym} 100 4840 0 0 {name=l286 lab=PD}
C {lab_pin.sym} 140 4810 0 1 {name=l287 lab=PDN}
C {lab_pin.sym} 140 4840 0 1 {name=l288 lab=VDDA}
T {driver, small sleep leak} 60 4890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 4840 0 0 {name=MIPDN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 4810 0 1 {name=l289 lab=PDN}
C {lab_pin.sym} 380 4840 0 0 {name=l290 lab=PD}
C {lab_pin.sym} 420 4870 0 1 {name=l291 lab=VSS}
C {lab_pin.sym} 420 4840 0 1 {name=l292 lab=VSS}
T {driver, small sleep leak} 340 4890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 4840 0 0 {name=MIPD2P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 4870 0 1 {name=l293 lab=VDDA}
C {lab_pin.sym} 660 4840 0 0 {name=l294 lab=PDN}
C {lab_pin.sym} 700 4810 0 1 {name=l295 lab=PDP}
C {lab_pin.sym} 700 4840 0 1 {name=l296 lab=VDDA}
T {driver, small sleep leak} 620 4890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 4840 0 0 {name=MIPD2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 4810 0 1 {name=l297 lab=PDP}
C {lab_pin.sym} 940 4840 0 0 {name=l298 lab=PDN}
C {lab_pin.sym} 980 4870 0 1 {name=l299 lab=VSS}
C {lab_pin.sym} 980 4840 0 1 {name=l300 lab=VSS}
T {driver, small sleep leak} 900 4890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 4840 0 0 {name=MIAMPP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 4870 0 1 {name=l301 lab=VDDA}
C {lab_pin.sym} 1220 4840 0 0 {name=l302 lab=AMP}
C {lab_pin.sym} 1260 4810 0 1 {name=l303 lab=AMPB}
C {lab_pin.sym} 1260 4840 0 1 {name=l304 lab=VDDA}
T {driver, small sleep leak} 1180 4890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 4840 0 0 {name=MIAMPN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 4810 0 1 {name=l305 lab=AMPB}
C {lab_pin.sym} 1500 4840 0 0 {name=l306 lab=AMP}
C {lab_pin.sym} 1540 4870 0 1 {name=l307 lab=VSS}
C {lab_pin.sym} 1540 4840 0 1 {name=l308 lab=VSS}
T {driver, small sleep leak} 1460 4890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 4840 0 0 {name=MGAMPPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 4870 0 1 {name=l309 lab=VDDA}
C {lab_pin.sym} 1780 4840 0 0 {name=l310 lab=AMPB}
C {lab_pin.sym} 1820 4810 0 1 {name=l311 lab=MGAMP_M}
C {lab_pin.sym} 1820 4840 0 1 {name=l312 lab=VDDA}
T {series pull-up} 1740 4890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 4840 0 0 {name=MGAMPPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 4870 0 1 {name=l313 lab=MGAMP_M}
C {lab_pin.sym} 2060 4840 0 0 {name=l314 lab=PDP}
C {lab_pin.sym} 2100 4810 0 1 {name=l315 lab=AMPON}
C {lab_pin.sym} 2100 4840 0 1 {name=l316 lab=VDDA}
T {series pull-up} 2020 4890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 5060 0 0 {name=MGAMPNA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 5030 0 1 {name=l317 lab=AMPON}
C {lab_pin.sym} 100 5060 0 0 {name=l318 lab=AMPB}
C {lab_pin.sym} 140 5090 0 1 {name=l319 lab=VSS}
C {lab_pin.sym} 140 5060 0 1 {name=l320 lab=VSS}
T {driver, small sleep leak} 60 5110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 5060 0 0 {name=MGAMPNB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 5030 0 1 {name=l321 lab=AMPON}
C {lab_pin.sym} 380 5060 0 0 {name=l322 lab=PDP}
C {lab_pin.sym} 420 5090 0 1 {name=l323 lab=VSS}
C {lab_pin.sym} 420 5060 0 1 {name=l324 lab=VSS}
T {driver, small sleep leak} 340 5110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 5060 0 0 {name=MIAMP2P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 5090 0 1 {name=l325 lab=VDDA}
C {lab_pin.sym} 660 5060 0 0 {name=l326 lab=AMPON}
C {lab_pin.sym} 700 5030 0 1 {name=l327 lab=AMPOFF}
C {lab_pin.sym} 700 5060 0 1 {name=l328 lab=VDDA}
T {driver, small sleep leak} 620 5110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 5060 0 0 {name=MIAMP2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 5030 0 1 {name=l329 lab=AMPOFF}
C {lab_pin.sym} 940 5060 0 0 {name=l330 lab=AMPON}
C {lab_pin.sym} 980 5090 0 1 {name=l331 lab=VSS}
C {lab_pin.sym} 980 5060 0 1 {name=l332 lab=VSS}
T {driver, small sleep leak} 900 5110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 5060 0 0 {name=MGHOLDPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 5090 0 1 {name=l333 lab=VDDA}
C {lab_pin.sym} 1220 5060 0 0 {name=l334 lab=HOLD}
C {lab_pin.sym} 1260 5030 0 1 {name=l335 lab=MGHOLD_M}
C {lab_pin.sym} 1260 5060 0 1 {name=l336 lab=VDDA}
T {series pull-up} 1180 5110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 5060 0 0 {name=MGHOLDPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 5090 0 1 {name=l337 lab=MGHOLD_M}
C {lab_pin.sym} 1500 5060 0 0 {name=l338 lab=PDP}
C {lab_pin.sym} 1540 5030 0 1 {name=l339 lab=HOLDOFF}
C {lab_pin.sym} 1540 5060 0 1 {name=l340 lab=VDDA}
T {series pull-up} 1460 5110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 5060 0 0 {name=MGHOLDNA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 5030 0 1 {name=l341 lab=HOLDOFF}
C {lab_pin.sym} 1780 5060 0 0 {name=l342 lab=HOLD}
C {lab_pin.sym} 1820 5090 0 1 {name=l343 lab=VSS}
C {lab_pin.sym} 1820 5060 0 1 {name=l344 lab=VSS}
T {driver, small sleep leak} 1740 5110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 5060 0 0 {name=MGHOLDNB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 5030 0 1 {name=l345 lab=HOLDOFF}
C {lab_pin.sym} 2060 5060 0 0 {name=l346 lab=PDP}
C {lab_pin.sym} 2100 5090 0 1 {name=l347 lab=VSS}
C {lab_pin.sym} 2100 5060 0 1 {name=l348 lab=VSS}
T {driver, small sleep leak} 2020 5110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 5280 0 0 {name=MIHOLDP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 5310 0 1 {name=l349 lab=VDDA}
C {lab_pin.sym} 100 5280 0 0 {name=l350 lab=HOLDOFF}
C {lab_pin.sym} 140 5250 0 1 {name=l351 lab=HOLDON}
C {lab_pin.sym} 140 5280 0 1 {name=l352 lab=VDDA}
T {driver, small sleep leak} 60 5330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 5280 0 0 {name=MIHOLDN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 5250 0 1 {name=l353 lab=HOLDON}
C {lab_pin.sym} 380 5280 0 0 {name=l354 lab=HOLDOFF}
C {lab_pin.sym} 420 5310 0 1 {name=l355 lab=VSS}
C {lab_pin.sym} 420 5280 0 1 {name=l356 lab=VSS}
T {driver, small sleep leak} 340 5330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 5280 0 0 {name=MGRSTPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 5310 0 1 {name=l357 lab=VDDA}
C {lab_pin.sym} 660 5280 0 0 {name=l358 lab=RST}
C {lab_pin.sym} 700 5250 0 1 {name=l359 lab=MGRST_M}
C {lab_pin.sym} 700 5280 0 1 {name=l360 lab=VDDA}
T {series pull-up} 620 5330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 5280 0 0 {name=MGRSTPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 5310 0 1 {name=l361 lab=MGRST_M}
C {lab_pin.sym} 940 5280 0 0 {name=l362 lab=PDP}
C {lab_pin.sym} 980 5250 0 1 {name=l363 lab=RSTOFF}
C {lab_pin.sym} 980 5280 0 1 {name=l364 lab=VDDA}
T {series pull-up} 900 5330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 5280 0 0 {name=MGRSTNA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 5250 0 1 {name=l365 lab=RSTOFF}
C {lab_pin.sym} 1220 5280 0 0 {name=l366 lab=RST}
C {lab_pin.sym} 1260 5310 0 1 {name=l367 lab=VSS}
C {lab_pin.sym} 1260 5280 0 1 {name=l368 lab=VSS}
T {driver, small sleep leak} 1180 5330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 5280 0 0 {name=MGRSTNB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 5250 0 1 {name=l369 lab=RSTOFF}
C {lab_pin.sym} 1500 5280 0 0 {name=l370 lab=PDP}
C {lab_pin.sym} 1540 5310 0 1 {name=l371 lab=VSS}
C {lab_pin.sym} 1540 5280 0 1 {name=l372 lab=VSS}
T {driver, small sleep leak} 1460 5330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 5280 0 0 {name=MIRSTP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 5310 0 1 {name=l373 lab=VDDA}
C {lab_pin.sym} 1780 5280 0 0 {name=l374 lab=RSTOFF}
C {lab_pin.sym} 1820 5250 0 1 {name=l375 lab=RSTON}
C {lab_pin.sym} 1820 5280 0 1 {name=l376 lab=VDDA}
T {driver, small sleep leak} 1740 5330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 5280 0 0 {name=MIRSTN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 5250 0 1 {name=l377 lab=RSTON}
C {lab_pin.sym} 2060 5280 0 0 {name=l378 lab=RSTOFF}
C {lab_pin.sym} 2100 5310 0 1 {name=l379 lab=VSS}
C {lab_pin.sym} 2100 5280 0 1 {name=l380 lab=VSS}
T {driver, small sleep leak} 2020 5330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 5500 0 0 {name=MGR1PA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 5530 0 1 {name=l381 lab=VDDA}
C {lab_pin.sym} 100 5500 0 0 {name=l382 lab=REFRESH}
C {lab_pin.sym} 140 5470 0 1 {name=l383 lab=MGR1_M}
C {lab_pin.sym} 140 5500 0 1 {name=l384 lab=VDDA}
T {series pull-up} 60 5550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 5500 0 0 {name=MGR1PB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 5530 0 1 {name=l385 lab=MGR1_M}
C {lab_pin.sym} 380 5500 0 0 {name=l386 lab=PDP}
C {lab_pin.sym} 420 5470 0 1 {name=l387 lab=R1OFF}
C {lab_pin.sym} 420 5500 0 1 {name=l388 lab=VDDA}
T {series pull-up} 340 5550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 5500 0 0 {name=MGR1NA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 5470 0 1 {name=l389 lab=R1OFF}
C {lab_pin.sym} 660 5500 0 0 {name=l390 lab=REFRESH}
C {lab_pin.sym} 700 5530 0 1 {name=l391 lab=VSS}
C {lab_pin.sym} 700 5500 0 1 {name=l392 lab=VSS}
T {driver, small sleep leak} 620 5550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 5500 0 0 {name=MGR1NB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 5470 0 1 {name=l393 lab=R1OFF}
C {lab_pin.sym} 940 5500 0 0 {name=l394 lab=PDP}
C {lab_pin.sym} 980 5530 0 1 {name=l395 lab=VSS}
C {lab_pin.sym} 980 5500 0 1 {name=l396 lab=VSS}
T {driver, small sleep leak} 900 5550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 5500 0 0 {name=MIR1P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 5530 0 1 {name=l397 lab=VDDA}
C {lab_pin.sym} 1220 5500 0 0 {name=l398 lab=R1OFF}
C {lab_pin.sym} 1260 5470 0 1 {name=l399 lab=R1ON}
C {lab_pin.sym} 1260 5500 0 1 {name=l400 lab=VDDA}
T {driver, small sleep leak} 1180 5550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 5500 0 0 {name=MIR1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 5470 0 1 {name=l401 lab=R1ON}
C {lab_pin.sym} 1500 5500 0 0 {name=l402 lab=R1OFF}
C {lab_pin.sym} 1540 5530 0 1 {name=l403 lab=VSS}
C {lab_pin.sym} 1540 5500 0 1 {name=l404 lab=VSS}
T {driver, small sleep leak} 1460 5550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 5500 0 0 {name=MIREFP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 5530 0 1 {name=l405 lab=VDDA}
C {lab_pin.sym} 1780 5500 0 0 {name=l406 lab=REFRESH}
C {lab_pin.sym} 1820 5470 0 1 {name=l407 lab=REFB}
C {lab_pin.sym} 1820 5500 0 1 {name=l408 lab=VDDA}
T {driver, small sleep leak} 1740 5550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 5500 0 0 {name=MIREFN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 5470 0 1 {name=l409 lab=REFB}
C {lab_pin.sym} 2060 5500 0 0 {name=l410 lab=REFRESH}
C {lab_pin.sym} 2100 5530 0 1 {name=l411 lab=VSS}
C {lab_pin.sym} 2100 5500 0 1 {name=l412 lab=VSS}
T {driver, small sleep leak} 2020 5550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 5720 0 0 {name=MGREFPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 5750 0 1 {name=l413 lab=VDDA}
C {lab_pin.sym} 100 5720 0 0 {name=l414 lab=REFB}
C {lab_pin.sym} 140 5690 0 1 {name=l415 lab=MGREF_M}
C {lab_pin.sym} 140 5720 0 1 {name=l416 lab=VDDA}
T {series pull-up} 60 5770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 5720 0 0 {name=MGREFPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 5750 0 1 {name=l417 lab=MGREF_M}
C {lab_pin.sym} 380 5720 0 0 {name=l418 lab=PDP}
C {lab_pin.sym} 420 5690 0 1 {name=l419 lab=REFON}
C {lab_pin.sym} 420 5720 0 1 {name=l420 lab=VDDA}
T {series pull-up} 340 5770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 5720 0 0 {name=MGREFNA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 5690 0 1 {name=l421 lab=REFON}
C {lab_pin.sym} 660 5720 0 0 {name=l422 lab=REFB}
C {lab_pin.sym} 700 5750 0 1 {name=l423 lab=VSS}
C {lab_pin.sym} 700 5720 0 1 {name=l424 lab=VSS}
T {driver, small sleep leak} 620 5770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 5720 0 0 {name=MGREFNB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 5690 0 1 {name=l425 lab=REFON}
C {lab_pin.sym} 940 5720 0 0 {name=l426 lab=PDP}
C {lab_pin.sym} 980 5750 0 1 {name=l427 lab=VSS}
C {lab_pin.sym} 980 5720 0 1 {name=l428 lab=VSS}
T {driver, small sleep leak} 900 5770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 5720 0 0 {name=MIREF2P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 5750 0 1 {name=l429 lab=VDDA}
C {lab_pin.sym} 1220 5720 0 0 {name=l430 lab=REFON}
C {lab_pin.sym} 1260 5690 0 1 {name=l431 lab=REFOFF}
C {lab_pin.sym} 1260 5720 0 1 {name=l432 lab=VDDA}
T {driver, small sleep leak} 1180 5770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 5720 0 0 {name=MIREF2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 5690 0 1 {name=l433 lab=REFOFF}
C {lab_pin.sym} 1500 5720 0 0 {name=l434 lab=REFON}
C {lab_pin.sym} 1540 5750 0 1 {name=l435 lab=VSS}
C {lab_pin.sym} 1540 5720 0 1 {name=l436 lab=VSS}
T {driver, small sleep leak} 1460 5770 0 0 0.2 0.2 {}
