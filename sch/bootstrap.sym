v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 100 -80 100 -80 -20 {}
T {@symname} -60 105 0 0 0.3 0.3 {}
T {@name} -60 -40 0 0 0.3 0.3 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VDDA dir=inout}
L 4 -120 0 -80 0 {}
T {VDDA} -75 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=VSS dir=inout}
L 4 -120 20 -80 20 {}
T {VSS} -75 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=VIN dir=in}
L 4 -120 40 -80 40 {}
T {VIN} -75 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=SAMPLE dir=in}
L 4 -120 60 -80 60 {}
T {SAMPLE} -75 54 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=VG dir=out}
L 4 80 0 120 0 {}
T {VG} 75 -6 0 1 0.2 0.2 {}
