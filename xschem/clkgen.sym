v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {------------------------------------------------------------
clkgen.sym   non-overlapping two-phase clock generator
------------------------------------------------------------} -80 -170 0 0 0.15 0.15 {}
P 4 5 -80 -80 80 -80 80 160 -80 160 -80 -80 {}
B 5 97.5 -62.5 102.5 -57.5 {name=vdd dir=inout}
L 4 100 -60 80 -60 {}
T {vdd} 75 -66 0 1 0.15 0.15 {}
B 5 97.5 -42.5 102.5 -37.5 {name=vss dir=inout}
L 4 100 -40 80 -40 {}
T {vss} 75 -46 0 1 0.15 0.15 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=clk dir=in}
L 4 -100 -60 -80 -60 {}
T {clk} -75 -66 0 0 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=rst dir=in}
L 4 -100 -40 -80 -40 {}
T {rst} -75 -46 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=d dir=in}
L 4 -100 -20 -80 -20 {}
T {d} -75 -26 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=db dir=in}
L 4 -100 0 -80 0 {}
T {db} -75 -6 0 0 0.15 0.15 {}
B 5 97.5 -22.5 102.5 -17.5 {name=p1 dir=out}
L 4 100 -20 80 -20 {}
T {p1} 75 -26 0 1 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=p1d dir=out}
L 4 100 0 80 0 {}
T {p1d} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=p1x dir=out}
L 4 100 20 80 20 {}
T {p1x} 75 14 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=p1y dir=out}
L 4 100 40 80 40 {}
T {p1y} 75 34 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=p2 dir=out}
L 4 100 60 80 60 {}
T {p2} 75 54 0 1 0.15 0.15 {}
B 5 97.5 77.5 102.5 82.5 {name=p2d dir=out}
L 4 100 80 80 80 {}
T {p2d} 75 74 0 1 0.15 0.15 {}
B 5 97.5 97.5 102.5 102.5 {name=cmp dir=out}
L 4 100 100 80 100 {}
T {cmp} 75 94 0 1 0.15 0.15 {}
B 5 97.5 117.5 102.5 122.5 {name=ch dir=out}
L 4 100 120 80 120 {}
T {ch} 75 114 0 1 0.15 0.15 {}
B 5 97.5 137.5 102.5 142.5 {name=chb dir=out}
L 4 100 140 80 140 {}
T {chb} 75 134 0 1 0.15 0.15 {}
T {@symname} -70 -105 0 0 0.2 0.2 {}
T {@name} -70 165 0 0 0.2 0.2 {}
