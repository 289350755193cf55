v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 100 100 100 {}
L 4 -100 -20 -100 100 {}
L 4 100 -20 100 100 {}
B 5 117.5 -2.5 122.5 2.5 {name=VREFP dir=inout}
B 5 117.5 17.5 122.5 22.5 {name=VREFN dir=inout}
B 5 117.5 37.5 122.5 42.5 {name=VCM dir=inout}
B 5 117.5 57.5 122.5 62.5 {name=VSS dir=inout}
L 4 100 0 120 0 {}
T {VREFP} 95 -6 0 1 0.15 0.15 {}
L 4 100 20 120 20 {}
T {VREFN} 95 14 0 1 0.15 0.15 {}
L 4 100 40 120 40 {}
T {VCM} 95 34 0 1 0.15 0.15 {}
L 4 100 60 120 60 {}
T {VSS} 95 54 0 1 0.15 0.15 {}
T {@symname} -60 105 0 0 0.2 0.2 {}
T {@name} -60 -45 0 0 0.2 0.2 {}
