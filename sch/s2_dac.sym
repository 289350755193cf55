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
L 4 -100 140 100 140 {}
L 4 -100 -20 -100 140 {}
L 4 100 -20 100 140 {}
B 5 117.5 -2.5 122.5 2.5 {name=VDDD dir=inout}
B 5 117.5 17.5 122.5 22.5 {name=VSS dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=VIN dir=inout}
B 5 117.5 37.5 122.5 42.5 {name=TOP dir=inout}
B 5 117.5 57.5 122.5 62.5 {name=VREFP dir=inout}
B 5 117.5 77.5 122.5 82.5 {name=VREFN dir=inout}
B 5 117.5 97.5 122.5 102.5 {name=VCM dir=inout}
B 5 -122.5 17.5 -117.5 22.5 {name=TOPS dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=SAMPLE dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=SET dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=PARK dir=in}
B 5 -122.5 97.5 -117.5 102.5 {name=DN[4:0] dir=in}
L 4 100 0 120 0 {}
T {VDDD} 95 -6 0 1 0.15 0.15 {}
L 4 100 20 120 20 {}
T {VSS} 95 14 0 1 0.15 0.15 {}
L 4 -120 0 -100 0 {}
T {VIN} -95 -6 0 0 0.15 0.15 {}
L 4 100 40 120 40 {}
T {TOP} 95 34 0 1 0.15 0.15 {}
L 4 100 60 120 60 {}
T {VREFP} 95 54 0 1 0.15 0.15 {}
L 4 100 80 120 80 {}
T {VREFN} 95 74 0 1 0.15 0.15 {}
L 4 100 100 120 100 {}
T {VCM} 95 94 0 1 0.15 0.15 {}
L 4 -120 20 -100 20 {}
T {TOPS} -95 14 0 0 0.15 0.15 {}
L 4 -120 40 -100 40 {}
T {SAMPLE} -95 34 0 0 0.15 0.15 {}
L 4 -120 60 -100 60 {}
T {SET} -95 54 0 0 0.15 0.15 {}
L 4 -120 80 -100 80 {}
T {PARK} -95 74 0 0 0.15 0.15 {}
L 4 -120 100 -100 100 {}
T {DN[4:0]} -95 94 0 0 0.15 0.15 {}
T {@symname} -60 145 0 0 0.2 0.2 {}
T {@name} -60 -45 0 0 0.2 0.2 {}
