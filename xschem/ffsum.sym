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
ffsum.sym   passive feed-forward sum
------------------------------------------------------------} -80 -170 0 0 0.15 0.15 {}
P 4 5 -80 -80 80 -80 80 100 -80 100 -80 -80 {}
B 5 97.5 -62.5 102.5 -57.5 {name=vss dir=inout}
L 4 100 -60 80 -60 {}
T {vss} 75 -66 0 1 0.15 0.15 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=x1p dir=in}
L 4 -100 -60 -80 -60 {}
T {x1p} -75 -66 0 0 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=x1n dir=in}
L 4 -100 -40 -80 -40 {}
T {x1n} -75 -46 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=x2p dir=in}
L 4 -100 -20 -80 -20 {}
T {x2p} -75 -26 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=x2n dir=in}
L 4 -100 0 -80 0 {}
T {x2n} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=p1 dir=in}
L 4 -100 20 -80 20 {}
T {p1} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=p2d dir=in}
L 4 -100 40 -80 40 {}
T {p2d} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=vcmi dir=in}
L 4 -100 60 -80 60 {}
T {vcmi} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=vocm dir=in}
L 4 -100 80 -80 80 {}
T {vocm} -75 74 0 0 0.15 0.15 {}
B 5 97.5 -42.5 102.5 -37.5 {name=sp dir=out}
L 4 100 -40 80 -40 {}
T {sp} 75 -46 0 1 0.15 0.15 {}
B 5 97.5 -22.5 102.5 -17.5 {name=sn dir=out}
L 4 100 -20 80 -20 {}
T {sn} 75 -26 0 1 0.15 0.15 {}
T {@symname} -70 -105 0 0 0.2 0.2 {}
T {@name} -70 105 0 0 0.2 0.2 {}
