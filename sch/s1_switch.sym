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
L 4 -100 240 100 240 {}
L 4 -100 -20 -100 240 {}
L 4 100 -20 100 240 {}
B 5 117.5 -2.5 122.5 2.5 {name=VDDD dir=inout}
B 5 117.5 17.5 122.5 22.5 {name=VSS dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=VIN dir=inout}
B 5 -122.5 17.5 -117.5 22.5 {name=VG dir=in}
B 5 117.5 37.5 122.5 42.5 {name=TOP dir=inout}
B 5 117.5 57.5 122.5 62.5 {name=VREFP dir=inout}
B 5 117.5 77.5 122.5 82.5 {name=VREFN dir=inout}
B 5 117.5 97.5 122.5 102.5 {name=VCM dir=inout}
B 5 -122.5 37.5 -117.5 42.5 {name=TOPS dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=UP[4:0] dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=DN[4:0] dir=in}
B 5 -122.5 97.5 -117.5 102.5 {name=HOLD dir=in}
B 5 117.5 117.5 122.5 122.5 {name=BOT4 dir=inout}
B 5 117.5 137.5 122.5 142.5 {name=BOT3 dir=inout}
B 5 117.5 157.5 122.5 162.5 {name=BOT2 dir=inout}
B 5 117.5 177.5 122.5 182.5 {name=BOT1 dir=inout}
B 5 117.5 197.5 122.5 202.5 {name=BOT0 dir=inout}
B 5 117.5 217.5 122.5 222.5 {name=BOTD dir=inout}
L 4 100 0 120 0 {}
T {VDDD} 95 -6 0 1 0.15 0.15 {}
L 4 100 20 120 20 {}
T {VSS} 95 14 0 1 0.15 0.15 {}
L 4 -120 0 -100 0 {}
T {VIN} -95 -6 0 0 0.15 0.15 {}
L 4 -120 20 -100 20 {}
T {VG} -95 14 0 0 0.15 0.15 {}
L 4 100 40 120 40 {}
T {TOP} 95 34 0 1 0.15 0.15 {}
L 4 100 60 120 60 {}
T {VREFP} 95 54 0 1 0.15 0.15 {}
L 4 100 80 120 80 {}
T {VREFN} 95 74 0 1 0.15 0.15 {}
L 4 100 100 120 100 {}
T {VCM} 95 94 0 1 0.15 0.15 {}
L 4 -120 40 -100 40 {}
T {TOPS} -95 34 0 0 0.15 0.15 {}
L 4 -120 60 -100 60 {}
T {UP[4:0]} -95 54 0 0 0.15 0.15 {}
L 4 -120 80 -100 80 {}
T {DN[4:0]} -95 74 0 0 0.15 0.15 {}
L 4 -120 100 -100 100 {}
T {HOLD} -95 94 0 0 0.15 0.15 {}
L 4 100 120 120 120 {}
T {BOT4} 95 114 0 1 0.15 0.15 {}
L 4 100 140 120 140 {}
T {BOT3} 95 134 0 1 0.15 0.15 {}
L 4 100 160 120 160 {}
T {BOT2} 95 154 0 1 0.15 0.15 {}
L 4 100 180 120 180 {}
T {BOT1} 95 174 0 1 0.15 0.15 {}
L 4 100 200 120 200 {}
T {BOT0} 95 194 0 1 0.15 0.15 {}
L 4 100 220 120 220 {}
T {BOTD} 95 214 0 1 0.15 0.15 {}
T {@symname} -60 245 0 0 0.2 0.2 {}
T {@name} -60 -45 0 0 0.2 0.2 {}
