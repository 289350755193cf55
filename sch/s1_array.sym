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
L 4 -100 120 100 120 {}
L 4 -100 -20 -100 120 {}
L 4 100 -20 100 120 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VSS dir=inout}
B 5 -122.5 17.5 -117.5 22.5 {name=TOP dir=inout}
B 5 117.5 -2.5 122.5 2.5 {name=BOT4 dir=inout}
B 5 117.5 17.5 122.5 22.5 {name=BOT3 dir=inout}
B 5 117.5 37.5 122.5 42.5 {name=BOT2 dir=inout}
B 5 117.5 57.5 122.5 62.5 {name=BOT1 dir=inout}
B 5 117.5 77.5 122.5 82.5 {name=BOT0 dir=inout}
B 5 117.5 97.5 122.5 102.5 {name=BOTD dir=inout}
L 4 -120 0 -100 0 {}
T {VSS} -95 -6 0 0 0.15 0.15 {}
L 4 -120 20 -100 20 {}
T {TOP} -95 14 0 0 0.15 0.15 {}
L 4 100 0 120 0 {}
T {BOT4} 95 -6 0 1 0.15 0.15 {}
L 4 100 20 120 20 {}
T {BOT3} 95 14 0 1 0.15 0.15 {}
L 4 100 40 120 40 {}
T {BOT2} 95 34 0 1 0.15 0.15 {}
L 4 100 60 120 60 {}
T {BOT1} 95 54 0 1 0.15 0.15 {}
L 4 100 80 120 80 {}
T {BOT0} 95 74 0 1 0.15 0.15 {}
L 4 100 100 120 100 {}
T {BOTD} 95 94 0 1 0.15 0.15 {}
T {@symname} -60 125 0 0 0.2 0.2 {}
T {@name} -60 -45 0 0 0.2 0.2 {}
