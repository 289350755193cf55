v {xschem version=3.4.8RC file_version=1.3}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -120 -20 120 -20 120 320 -120 320 -120 -20 {}
T {@symname} -60 -50 0 0 0.3 0.3 {}
T {@name} -60 -80 0 0 0.3 0.3 {}
L 4 120 20 140 20 {}
T {VDDA} 115 14 0 1 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=VDDA dir=inout}
L 4 120 60 140 60 {}
T {VSS} 115 54 0 1 0.2 0.2 {}
B 5 137.5 57.5 142.5 62.5 {name=VSS dir=inout}
L 4 120 100 140 100 {}
T {IBIAS} 115 94 0 1 0.2 0.2 {}
B 5 137.5 97.5 142.5 102.5 {name=IBIAS dir=inout}
L 4 -140 20 -120 20 {}
T {PD} -115 14 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=PD dir=in}
L 4 120 140 140 140 {}
T {VBN} 115 134 0 1 0.2 0.2 {}
B 5 137.5 137.5 142.5 142.5 {name=VBN dir=out}
L 4 120 180 140 180 {}
T {VBP} 115 174 0 1 0.2 0.2 {}
B 5 137.5 177.5 142.5 182.5 {name=VBP dir=out}
L 4 120 220 140 220 {}
T {VBPC} 115 214 0 1 0.2 0.2 {}
B 5 137.5 217.5 142.5 222.5 {name=VBPC dir=out}
