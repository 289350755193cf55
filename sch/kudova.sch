v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {============================================================
kudova.sch   Top level of the converter
============================================================} -200 -320 0 0 0.4 0.4 {}
T {Pins} -700 -200 0 0 0.3 0.3 {}
C {ipin.sym} -700 -160 0 0 {name=p1 lab=VINP}
C {ipin.sym} -700 -140 0 0 {name=p2 lab=VINN}
C {iopin.sym} -700 -120 0 0 {name=p3 lab=VREFP}
C {iopin.sym} -700 -100 0 0 {name=p4 lab=VREFN}
C {iopin.sym} -700 -80 0 0 {name=p5 lab=VCM}
C {iopin.sym} -700 -60 0 0 {name=p6 lab=IBIAS}
C {ipin.sym} -700 -40 0 0 {name=p7 lab=CLK}
C {ipin.sym} -700 -20 0 0 {name=p8 lab=PD}
C {opin.sym} -700 0 0 0 {name=p9 lab=CODE9}
C {opin.sym} -700 20 0 0 {name=p10 lab=CODE8}
C {opin.sym} -700 40 0 0 {name=p11 lab=CODE7}
C {opin.sym} -700 60 0 0 {name=p12 lab=CODE6}
C {opin.sym} -700 80 0 0 {name=p13 lab=CODE5}
C {opin.sym} -700 100 0 0 {name=p14 lab=CODE4}
C {opin.sym} -700 120 0 0 {name=p15 lab=CODE3}
C {opin.sym} -700 140 0 0 {name=p16 lab=CODE2}
C {opin.sym} -700 160 0 0 {name=p17 lab=CODE1}
C {opin.sym} -700 180 0 0 {name=p18 lab=CODE0}
C {opin.sym} -700 200 0 0 {name=p19 lab=VALID}
C {iopin.sym} -700 220 0 0 {name=p20 lab=VDDA}
C {iopin.sym} -700 240 0 0 {name=p21 lab=VDDD}
C {iopin.sym} -700 260 0 0 {name=p22 lab=VSS}

T {Input bootstraps} -160 -60 0 0 0.3 0.3 {}
C {bootstrap.sym} 0 0 0 0 {name=xbootp}
C {lab_pin.sym} -120 0 0 0 {name=l1 lab=VDDA}
C {lab_pin.sym} -120 20 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -120 40 0 0 {name=l3 lab=VINP}
C {lab_pin.sym} -120 60 0 0 {name=l4 lab=SAMPLE1}
C {lab_pin.sym} 120 0 0 1 {name=l5 lab=VGP}
C {bootstrap.sym} 0 400 0 0 {name=xbootn}
C {lab_pin.sym} -120 400 0 0 {name=l6 lab=VDDA}
C {lab_pin.sym} -120 420 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} -120 440 0 0 {name=l8 lab=VINN}
C {lab_pin.sym} -120 460 0 0 {name=l9 lab=SAMPLE1}
C {lab_pin.sym} 120 400 0 1 {name=l10 lab=VGN}

T {First-stage DAC, P and N halves} 260 -60 0 0 0.3 0.3 {}
C {s1_dac.sym} 400 0 0 0 {name=xdac1p}
C {lab_pin.sym} 520 0 0 1 {name=l11 lab=VDDD}
C {lab_pin.sym} 520 20 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l13 lab=VINP}
C {lab_pin.sym} 280 20 0 0 {name=l14 lab=VGP}
C {lab_pin.sym} 520 40 0 1 {name=l15 lab=TOP1P}
C {lab_pin.sym} 520 60 0 1 {name=l16 lab=VREFP}
C {lab_pin.sym} 520 80 0 1 {name=l17 lab=VREFN}
C {lab_pin.sym} 520 100 0 1 {name=l18 lab=VCM}
C {lab_pin.sym} 280 40 0 0 {name=l19 lab=TOPS1}
C {lab_pin.sym} 280 60 0 0 {name=l20 lab=UP1_4,UP1_3,UP1_2,UP1_1,UP1_0}
C {lab_pin.sym} 280 80 0 0 {name=l21 lab=DN1_4,DN1_3,DN1_2,DN1_1,DN1_0}
C {lab_pin.sym} 280 100 0 0 {name=l22 lab=HOLD1}
T {N half: UP and DN crossed} 260 340 0 0 0.3 0.3 {}
C {s1_dac.sym} 400 400 0 0 {name=xdac1n}
C {lab_pin.sym} 520 400 0 1 {name=l23 lab=VDDD}
C {lab_pin.sym} 520 420 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 280 400 0 0 {name=l25 lab=VINN}
C {lab_pin.sym} 280 420 0 0 {name=l26 lab=VGN}
C {lab_pin.sym} 520 440 0 1 {name=l27 lab=TOP1N}
C {lab_pin.sym} 520 460 0 1 {name=l28 lab=VREFP}
C {lab_pin.sym} 520 480 0 1 {name=l29 lab=VREFN}
C {lab_pin.sym} 520 500 0 1 {name=l30 lab=VCM}
C {lab_pin.sym} 280 440 0 0 {name=l31 lab=TOPS1}
C {lab_pin.sym} 280 460 0 0 {name=l32 lab=DN1_4,DN1_3,DN1_2,DN1_1,DN1_0}
C {lab_pin.sym} 280 480 0 0 {name=l33 lab=UP1_4,UP1_3,UP1_2,UP1_1,UP1_0}
C {lab_pin.sym} 280 500 0 0 {name=l34 lab=HOLD1}

T {First-stage comparator} 680 -60 0 0 0.3 0.3 {}
C {comparator.sym} 800 0 0 0 {name=xcmp1}
C {lab_pin.sym} 680 0 0 0 {name=l35 lab=VDDA}
C {lab_pin.sym} 680 20 0 0 {name=l36 lab=VSS}
C {lab_pin.sym} 680 40 0 0 {name=l37 lab=TOP1N}
C {lab_pin.sym} 680 60 0 0 {name=l38 lab=TOP1P}
C {lab_pin.sym} 680 80 0 0 {name=l39 lab=CK1}
C {lab_pin.sym} 680 100 0 0 {name=l40 lab=PD}
C {lab_pin.sym} 920 0 0 1 {name=l41 lab=CMP1P}
C {lab_pin.sym} 920 20 0 1 {name=l42 lab=CMP1N}

T {Residue amplifier} 1060 -60 0 0 0.3 0.3 {}
C {residue_amp.sym} 1200 0 0 0 {name=xamp}
C {lab_pin.sym} 1340 20 0 1 {name=l43 lab=VDDA}
C {lab_pin.sym} 1340 60 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 1340 100 0 1 {name=l45 lab=TOP1P}
C {lab_pin.sym} 1340 140 0 1 {name=l46 lab=TOP1N}
C {lab_pin.sym} 1340 180 0 1 {name=l47 lab=OUTP}
C {lab_pin.sym} 1340 220 0 1 {name=l48 lab=OUTN}
C {lab_pin.sym} 1340 260 0 1 {name=l49 lab=VCM}
C {lab_pin.sym} 1060 20 0 0 {name=l50 lab=VBN}
C {lab_pin.sym} 1060 60 0 0 {name=l51 lab=VBP}
C {lab_pin.sym} 1060 100 0 0 {name=l52 lab=VBPC}
C {lab_pin.sym} 1060 140 0 0 {name=l53 lab=HOLD_A}
C {lab_pin.sym} 1060 180 0 0 {name=l54 lab=RST_A}
C {lab_pin.sym} 1060 220 0 0 {name=l55 lab=AMP}
C {lab_pin.sym} 1060 260 0 0 {name=l56 lab=REFRESH}
C {lab_pin.sym} 1060 300 0 0 {name=l57 lab=PD}

T {Second-stage DAC, P and N halves} 1560 -60 0 0 0.3 0.3 {}
C {s2_dac.sym} 1700 0 0 0 {name=xdac2p}
C {lab_pin.sym} 1820 0 0 1 {name=l58 lab=VDDD}
C {lab_pin.sym} 1820 20 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1580 0 0 0 {name=l60 lab=OUTP}
C {lab_pin.sym} 1820 40 0 1 {name=l61 lab=TOP2P}
C {lab_pin.sym} 1820 60 0 1 {name=l62 lab=VREFP}
C {lab_pin.sym} 1820 80 0 1 {name=l63 lab=VREFN}
C {lab_pin.sym} 1820 100 0 1 {name=l64 lab=VCM}
C {lab_pin.sym} 1580 20 0 0 {name=l65 lab=TOPS2}
C {lab_pin.sym} 1580 40 0 0 {name=l66 lab=SAMPLE2}
C {lab_pin.sym} 1580 60 0 0 {name=l67 lab=SET2}
C {lab_pin.sym} 1580 80 0 0 {name=l68 lab=PARK2}
C {lab_pin.sym} 1580 100 0 0 {name=l69 lab=DN2P_4,DN2P_3,DN2P_2,DN2P_1,DN2P_0}
C {s2_dac.sym} 1700 400 0 0 {name=xdac2n}
C {lab_pin.sym} 1820 400 0 1 {name=l70 lab=VDDD}
C {lab_pin.sym} 1820 420 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1580 400 0 0 {name=l72 lab=OUTN}
C {lab_pin.sym} 1820 440 0 1 {name=l73 lab=TOP2N}
C {lab_pin.sym} 1820 460 0 1 {name=l74 lab=VREFP}
C {lab_pin.sym} 1820 480 0 1 {name=l75 lab=VREFN}
C {lab_pin.sym} 1820 500 0 1 {name=l76 lab=VCM}
C {lab_pin.sym} 1580 420 0 0 {name=l77 lab=TOPS2}
C {lab_pin.sym} 1580 440 0 0 {name=l78 lab=SAMPLE2}
C {lab_pin.sym} 1580 460 0 0 {name=l79 lab=SET2}
C {lab_pin.sym} 1580 480 0 0 {name=l80 lab=PARK2}
C {lab_pin.sym} 1580 500 0 0 {name=l81 lab=DN2N_4,DN2N_3,DN2N_2,DN2N_1,DN2N_0}

T {Second-stage comparator} 1980 -60 0 0 0.3 0.3 {}
C {comparator.sym} 2100 0 0 0 {name=xcmp2}
C {lab_pin.sym} 1980 0 0 0 {name=l82 lab=VDDA}
C {lab_pin.sym} 1980 20 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 1980 40 0 0 {name=l84 lab=TOP2N}
C {lab_pin.sym} 1980 60 0 0 {name=l85 lab=TOP2P}
C {lab_pin.sym} 1980 80 0 0 {name=l86 lab=CK2}
C {lab_pin.sym} 1980 100 0 0 {name=l87 lab=PD}
C {lab_pin.sym} 2220 0 0 1 {name=l88 lab=CMP2P}
C {lab_pin.sym} 2220 20 0 1 {name=l89 lab=CMP2N}

T {Bias and reference decoupling} 660 560 0 0 0.3 0.3 {}
C {bias.sym} 1200 600 0 0 {name=xbias}
C {lab_pin.sym} 1340 620 0 1 {name=l90 lab=VDDA}
C {lab_pin.sym} 1340 660 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1340 700 0 1 {name=l92 lab=IBIAS}
C {lab_pin.sym} 1060 620 0 0 {name=l93 lab=PD}
C {lab_pin.sym} 1340 740 0 1 {name=l94 lab=VBN}
C {lab_pin.sym} 1340 780 0 1 {name=l95 lab=VBP}
C {lab_pin.sym} 1340 820 0 1 {name=l96 lab=VBPC}
C {ref_decap.sym} 800 600 0 0 {name=xdecap}
C {lab_pin.sym} 920 600 0 1 {name=l97 lab=VREFP}
C {lab_pin.sym} 920 620 0 1 {name=l98 lab=VREFN}
C {lab_pin.sym} 920 640 0 1 {name=l99 lab=VCM}
C {lab_pin.sym} 920 660 0 1 {name=l100 lab=VSS}

T {Wiring between blocks, estimated} 2300 340 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 2300 400 0 0 {name=cw1 model=cparasitic C=25f}
C {lab_pin.sym} 2300 370 0 0 {name=l101 lab=TOP1P}
C {lab_pin.sym} 2300 430 0 0 {name=l102 lab=VSS}
T {top plate to comparator and amplifier, 300 um} 2320 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2300 500 0 0 {name=cw2 model=cparasitic C=25f}
C {lab_pin.sym} 2300 470 0 0 {name=l103 lab=TOP1N}
C {lab_pin.sym} 2300 530 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2300 600 0 0 {name=cw3 model=cparasitic C=20f}
C {lab_pin.sym} 2300 570 0 0 {name=l105 lab=OUTP}
C {lab_pin.sym} 2300 630 0 0 {name=l106 lab=VSS}
T {amplifier output to second DAC, 250 um} 2320 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2300 700 0 0 {name=cw4 model=cparasitic C=20f}
C {lab_pin.sym} 2300 670 0 0 {name=l107 lab=OUTN}
C {lab_pin.sym} 2300 730 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2300 800 0 0 {name=cw5 model=cparasitic C=10f}
C {lab_pin.sym} 2300 770 0 0 {name=l109 lab=TOP2P}
C {lab_pin.sym} 2300 830 0 0 {name=l110 lab=VSS}
T {second top plate to comparator, 120 um} 2320 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2300 900 0 0 {name=cw6 model=cparasitic C=10f}
C {lab_pin.sym} 2300 870 0 0 {name=l111 lab=TOP2N}
C {lab_pin.sym} 2300 930 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2500 400 0 0 {name=cw7 model=cparasitic C=15f}
C {lab_pin.sym} 2500 370 0 0 {name=l113 lab=VGP}
C {lab_pin.sym} 2500 430 0 0 {name=l114 lab=VSS}
T {boosted gate along the array, 200 um} 2520 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2500 500 0 0 {name=cw8 model=cparasitic C=15f}
C {lab_pin.sym} 2500 470 0 0 {name=l115 lab=VGN}
C {lab_pin.sym} 2500 530 0 0 {name=l116 lab=VSS}

T {Logic, co-simulated} -200 700 0 0 0.3 0.3 {}
C {code.sym} -200 760 0 0 {name=LOGIC only_toplevel=false value="
* kudova_ctrl runs twice through d_cosim, each copy driving half the
* controls, since the Verilator shim reads at most 32 output bits. Every
* bridge and the co-simulation have their delays set here.
abridge_in [CLK PD CMP1P CMP2P] [d_clk d_pd d_cmp1 d_cmp2] logic_in
.model logic_in adc_bridge in_low=\{vddd/2\} in_high=\{vddd/2\} rise_delay=20p fall_delay=20p
afront [d_clk d_pd d_cmp1 d_cmp2] [d_f25 d_f24 d_f23 d_f22 d_f21 d_f20 d_f19 d_f18
+ d_sample1 d_tops1 d_hold1 d_up4 d_up3 d_up2 d_up1 d_up0 d_dn4 d_dn3 d_dn2 d_dn1 d_dn0
+ d_ck1 d_hold_a d_rst_a d_refresh d_amp] logic_front
.model logic_front d_cosim simulation=\\"$ROOT/build/kudova_front.so\\" delay=50p irreversible=1
aback [d_clk d_pd d_cmp1 d_cmp2] [d_ck2 d_tops2 d_sample2 d_set2 d_park2
+ d_dn2p4 d_dn2p3 d_dn2p2 d_dn2p1 d_dn2p0 d_dn2n4 d_dn2n3 d_dn2n2 d_dn2n1 d_dn2n0
+ d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid] logic_back
.model logic_back d_cosim simulation=\\"$ROOT/build/kudova_back.so\\" delay=50p irreversible=2
abridge_out [d_sample1 d_tops1 d_hold1 d_up4 d_up3 d_up2 d_up1 d_up0 d_dn4 d_dn3 d_dn2 d_dn1 d_dn0
+ d_ck1 d_hold_a d_rst_a d_refresh d_amp d_ck2 d_tops2 d_sample2 d_set2 d_park2
+ d_dn2p4 d_dn2p3 d_dn2p2 d_dn2p1 d_dn2p0 d_dn2n4 d_dn2n3 d_dn2n2 d_dn2n1 d_dn2n0
+ d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid]
+ [SAMPLE1 TOPS1 HOLD1 UP1_4 UP1_3 UP1_2 UP1_1 UP1_0 DN1_4 DN1_3 DN1_2 DN1_1 DN1_0
+ CK1 HOLD_A RST_A REFRESH AMP CK2 TOPS2 SAMPLE2 SET2 PARK2
+ DN2P_4 DN2P_3 DN2P_2 DN2P_1 DN2P_0 DN2N_4 DN2N_3 DN2N_2 DN2N_1 DN2N_0
+ CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VALID] logic_out
.model logic_out dac_bridge out_low=0 out_high=\{vddd\} t_rise=100p t_fall=100p
"}
