v {xschem version=3.4.8RC file_version=1.3}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -120 -20 120 -20 120 820 -120 820 -120 -20 {}
T {@symname} -60 -50 0 0 0.3 0.3 {}
T {@name} -60 -80 0 0 0.3 0.3 {}
L 4 120 20 140 20 {}
T {VDDA} 115 14 0 1 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=VDDA dir=inout}
L 4 120 60 140 60 {}
T {VSS} 115 54 0 1 0.2 0.2 {}
B 5 137.5 57.5 142.5 62.5 {name=VSS dir=inout}
L 4 120 100 140 100 {}
T {INP} 115 94 0 1 0.2 0.2 {}
B 5 137.5 97.5 142.5 102.5 {name=INP dir=inout}
L 4 120 140 140 140 {}
T {INN} 115 134 0 1 0.2 0.2 {}
B 5 137.5 137.5 142.5 142.5 {name=INN dir=inout}
L 4 120 180 140 180 {}
T {XP} 115 174 0 1 0.2 0.2 {}
B 5 137.5 177.5 142.5 182.5 {name=XP dir=inout}
L 4 120 220 140 220 {}
T {XN} 115 214 0 1 0.2 0.2 {}
B 5 137.5 217.5 142.5 222.5 {name=XN dir=inout}
L 4 120 260 140 260 {}
T {OUTP} 115 254 0 1 0.2 0.2 {}
B 5 137.5 257.5 142.5 262.5 {name=OUTP dir=inout}
L 4 120 300 140 300 {}
T {OUTN} 115 294 0 1 0.2 0.2 {}
B 5 137.5 297.5 142.5 302.5 {name=OUTN dir=inout}
L 4 120 340 140 340 {}
T {FP} 115 334 0 1 0.2 0.2 {}
B 5 137.5 337.5 142.5 342.5 {name=FP dir=inout}
L 4 120 380 140 380 {}
T {FN} 115 374 0 1 0.2 0.2 {}
B 5 137.5 377.5 142.5 382.5 {name=FN dir=inout}
L 4 120 420 140 420 {}
T {AZP} 115 414 0 1 0.2 0.2 {}
B 5 137.5 417.5 142.5 422.5 {name=AZP dir=inout}
L 4 120 460 140 460 {}
T {AZN} 115 454 0 1 0.2 0.2 {}
B 5 137.5 457.5 142.5 462.5 {name=AZN dir=inout}
L 4 120 500 140 500 {}
T {CTRL} 115 494 0 1 0.2 0.2 {}
B 5 137.5 497.5 142.5 502.5 {name=CTRL dir=inout}
L 4 120 540 140 540 {}
T {RAP} 115 534 0 1 0.2 0.2 {}
B 5 137.5 537.5 142.5 542.5 {name=RAP dir=inout}
L 4 120 580 140 580 {}
T {RAN} 115 574 0 1 0.2 0.2 {}
B 5 137.5 577.5 142.5 582.5 {name=RAN dir=inout}
L 4 120 620 140 620 {}
T {RBP} 115 614 0 1 0.2 0.2 {}
B 5 137.5 617.5 142.5 622.5 {name=RBP dir=inout}
L 4 120 660 140 660 {}
T {RBN} 115 654 0 1 0.2 0.2 {}
B 5 137.5 657.5 142.5 662.5 {name=RBN dir=inout}
L 4 120 700 140 700 {}
T {VCM} 115 694 0 1 0.2 0.2 {}
B 5 137.5 697.5 142.5 702.5 {name=VCM dir=inout}
L 4 120 740 140 740 {}
T {PDN} 115 734 0 1 0.2 0.2 {}
B 5 137.5 737.5 142.5 742.5 {name=PDN dir=out}
L 4 120 780 140 780 {}
T {PDP} 115 774 0 1 0.2 0.2 {}
B 5 137.5 777.5 142.5 782.5 {name=PDP dir=out}
L 4 -140 20 -120 20 {}
T {VBN} -115 14 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=VBN dir=in}
L 4 -140 60 -120 60 {}
T {HOLD} -115 54 0 0 0.2 0.2 {}
B 5 -142.5 57.5 -137.5 62.5 {name=HOLD dir=in}
L 4 -140 100 -120 100 {}
T {RST} -115 94 0 0 0.2 0.2 {}
B 5 -142.5 97.5 -137.5 102.5 {name=RST dir=in}
L 4 -140 140 -120 140 {}
T {AMP} -115 134 0 0 0.2 0.2 {}
B 5 -142.5 137.5 -137.5 142.5 {name=AMP dir=in}
L 4 -140 180 -120 180 {}
T {REFRESH} -115 174 0 0 0.2 0.2 {}
B 5 -142.5 177.5 -137.5 182.5 {name=REFRESH dir=in}
L 4 -140 220 -120 220 {}
T {PD} -115 214 0 0 0.2 0.2 {}
B 5 -142.5 217.5 -137.5 222.5 {name=PD dir=in}
