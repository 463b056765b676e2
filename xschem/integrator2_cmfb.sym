v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {integrator2_cmfb.sym   switched-capacitor CMFB} -60 -100 0 0 0.2 0.2 {}
B 4 -60 -70 60 110 {}
L 4 -80 -60 -60 -60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=vss dir=inout}
T {vss} -55 -66 0 0 0.15 0.15 {}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=p1 dir=inout}
T {p1} -55 -46 0 0 0.15 0.15 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=p2 dir=inout}
T {p2} -55 -26 0 0 0.15 0.15 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=fp dir=inout}
T {fp} -55 -6 0 0 0.15 0.15 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=fn dir=inout}
T {fn} -55 14 0 0 0.15 0.15 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=ctrl dir=inout}
T {ctrl} -55 34 0 0 0.15 0.15 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=vocm dir=inout}
T {vocm} -55 54 0 0 0.15 0.15 {}
L 4 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=vbn dir=inout}
T {vbn} -55 74 0 0 0.15 0.15 {}
T {@symname} -40 115 0 0 0.2 0.2 {}
T {@name} -40 -90 0 0 0.2 0.2 {}
