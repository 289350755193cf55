v {xschem version=3.4.8RC file_version=1.3}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -120 -20 120 -20 120 640 -120 640 -120 -20 {}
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
T {OUTP} 115 174 0 1 0.2 0.2 {}
B 5 137.5 177.5 142.5 182.5 {name=OUTP dir=out}
L 4 120 220 140 220 {}
T {OUTN} 115 214 0 1 0.2 0.2 {}
B 5 137.5 217.5 142.5 222.5 {name=OUTN dir=out}
L 4 120 260 140 260 {}
T {VCM} 115 254 0 1 0.2 0.2 {}
B 5 137.5 257.5 142.5 262.5 {name=VCM dir=inout}
L 4 -140 20 -120 20 {}
T {VBN} -115 14 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=VBN dir=in}
L 4 -140 60 -120 60 {}
T {VBP} -115 54 0 0 0.2 0.2 {}
B 5 -142.5 57.5 -137.5 62.5 {name=VBP dir=in}
L 4 -140 100 -120 100 {}
T {VBPC} -115 94 0 0 0.2 0.2 {}
B 5 -142.5 97.5 -137.5 102.5 {name=VBPC dir=in}
L 4 -140 140 -120 140 {}
T {HOLD} -115 134 0 0 0.2 0.2 {}
B 5 -142.5 137.5 -137.5 142.5 {name=HOLD dir=in}
L 4 -140 180 -120 180 {}
T {RST} -115 174 0 0 0.2 0.2 {}
B 5 -142.5 177.5 -137.5 182.5 {name=RST dir=in}
L 4 -140 220 -120 220 {}
T {AMP} -115 214 0 0 0.2 0.2 {}
B 5 -142.5 217.5 -137.5 222.5 {name=AMP dir=in}
L 4 -140 260 -120 260 {}
T {REFRESH} -115 254 0 0 0.2 0.2 {}
B 5 -142.5 257.5 -137.5 262.5 {name=REFRESH dir=in}
L 4 -140 300 -120 300 {}
T {PD} -115 294 0 0 0.2 0.2 {}
B 5 -142.5 297.5 -137.5 302.5 {name=PD dir=in}
