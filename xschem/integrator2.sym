v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {integrator2.sym   second integrator} -60 -100 0 0 0.2 0.2 {}
B 4 -60 -70 60 270 {}
L 4 -80 -60 -60 -60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=vdd dir=inout}
T {vdd} -55 -66 0 0 0.15 0.15 {}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=vss dir=inout}
T {vss} -55 -46 0 0 0.15 0.15 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=ip dir=inout}
T {ip} -55 -26 0 0 0.15 0.15 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=in dir=inout}
T {in} -55 -6 0 0 0.15 0.15 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=p1 dir=inout}
T {p1} -55 14 0 0 0.15 0.15 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=p1d dir=inout}
T {p1d} -55 34 0 0 0.15 0.15 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=p2 dir=inout}
T {p2} -55 54 0 0 0.15 0.15 {}
L 4 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=p2d dir=inout}
T {p2d} -55 74 0 0 0.15 0.15 {}
L 4 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=rst dir=inout}
T {rst} -55 94 0 0 0.15 0.15 {}
L 4 -80 120 -60 120 {}
B 5 -82.5 117.5 -77.5 122.5 {name=vcmi dir=inout}
T {vcmi} -55 114 0 0 0.15 0.15 {}
L 4 -80 140 -60 140 {}
B 5 -82.5 137.5 -77.5 142.5 {name=vocm dir=inout}
T {vocm} -55 134 0 0 0.15 0.15 {}
L 4 -80 160 -60 160 {}
B 5 -82.5 157.5 -77.5 162.5 {name=ibias dir=inout}
T {ibias} -55 154 0 0 0.15 0.15 {}
L 4 -80 180 -60 180 {}
B 5 -82.5 177.5 -77.5 182.5 {name=op dir=inout}
T {op} -55 174 0 0 0.15 0.15 {}
L 4 -80 200 -60 200 {}
B 5 -82.5 197.5 -77.5 202.5 {name=on dir=inout}
T {on} -55 194 0 0 0.15 0.15 {}
L 4 -80 220 -60 220 {}
B 5 -82.5 217.5 -77.5 222.5 {name=fp dir=inout}
T {fp} -55 214 0 0 0.15 0.15 {}
L 4 -80 240 -60 240 {}
B 5 -82.5 237.5 -77.5 242.5 {name=fn dir=inout}
T {fn} -55 234 0 0 0.15 0.15 {}
T {@symname} -40 275 0 0 0.2 0.2 {}
T {@name} -40 -90 0 0 0.2 0.2 {}
