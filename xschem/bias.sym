v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {bias.sym   beta-multiplier bias and references} -60 -100 0 0 0.2 0.2 {}
B 4 -60 -70 60 70 {}
L 4 -80 -60 -60 -60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=vdd dir=inout}
T {vdd} -55 -66 0 0 0.15 0.15 {}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=vss dir=inout}
T {vss} -55 -46 0 0 0.15 0.15 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=ibias1 dir=inout}
T {ibias1} -55 -26 0 0 0.15 0.15 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=ibias2 dir=inout}
T {ibias2} -55 -6 0 0 0.15 0.15 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vcmi dir=inout}
T {vcmi} -55 14 0 0 0.15 0.15 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vocm dir=inout}
T {vocm} -55 34 0 0 0.15 0.15 {}
T {@symname} -40 75 0 0 0.2 0.2 {}
T {@name} -40 -90 0 0 0.2 0.2 {}
