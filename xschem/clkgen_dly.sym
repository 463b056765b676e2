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
clkgen_dly.sym   long-channel delay stage
------------------------------------------------------------} -80 -170 0 0 0.15 0.15 {}
P 4 5 -80 -80 80 -80 80 0 -80 0 -80 -80 {}
B 5 97.5 -62.5 102.5 -57.5 {name=vdd dir=inout}
L 4 100 -60 80 -60 {}
T {vdd} 75 -66 0 1 0.15 0.15 {}
B 5 97.5 -42.5 102.5 -37.5 {name=vss dir=inout}
L 4 100 -40 80 -40 {}
T {vss} 75 -46 0 1 0.15 0.15 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=a dir=in}
L 4 -100 -60 -80 -60 {}
T {a} -75 -66 0 0 0.15 0.15 {}
B 5 97.5 -22.5 102.5 -17.5 {name=y dir=out}
L 4 100 -20 80 -20 {}
T {y} 75 -26 0 1 0.15 0.15 {}
T {@symname} -70 -105 0 0 0.2 0.2 {}
T {@name} -70 5 0 0 0.2 0.2 {}
