v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -10 80 -10 {}
L 4 -80 430 80 430 {}
L 4 -80 -10 -80 430 {}
L 4 80 -10 80 430 {}
T {@symname} -70 435 0 0 0.3 0.3 {}
T {@name} -70 -30 0 0 0.3 0.3 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdd dir=inout}
L 4 -100 0 -80 0 {}
T {vdd} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout}
L 4 -100 20 -80 20 {}
T {vss} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=xp dir=in}
L 4 -100 40 -80 40 {}
T {xp} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=xn dir=in}
L 4 -100 60 -80 60 {}
T {xn} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=yp dir=in}
L 4 -100 80 -80 80 {}
T {yp} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=yn dir=in}
L 4 -100 100 -80 100 {}
T {yn} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=p1 dir=in}
L 4 -100 120 -80 120 {}
T {p1} -75 114 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=p1d dir=in}
L 4 -100 140 -80 140 {}
T {p1d} -75 134 0 0 0.2 0.2 {}
B 5 -102.5 157.5 -97.5 162.5 {name=p1x dir=in}
L 4 -100 160 -80 160 {}
T {p1x} -75 154 0 0 0.2 0.2 {}
B 5 -102.5 177.5 -97.5 182.5 {name=p1y dir=in}
L 4 -100 180 -80 180 {}
T {p1y} -75 174 0 0 0.2 0.2 {}
B 5 -102.5 197.5 -97.5 202.5 {name=p2 dir=in}
L 4 -100 200 -80 200 {}
T {p2} -75 194 0 0 0.2 0.2 {}
B 5 -102.5 217.5 -97.5 222.5 {name=p2d dir=in}
L 4 -100 220 -80 220 {}
T {p2d} -75 214 0 0 0.2 0.2 {}
B 5 -102.5 237.5 -97.5 242.5 {name=ch dir=in}
L 4 -100 240 -80 240 {}
T {ch} -75 234 0 0 0.2 0.2 {}
B 5 -102.5 257.5 -97.5 262.5 {name=chb dir=in}
L 4 -100 260 -80 260 {}
T {chb} -75 254 0 0 0.2 0.2 {}
B 5 -102.5 277.5 -97.5 282.5 {name=rst dir=in}
L 4 -100 280 -80 280 {}
T {rst} -75 274 0 0 0.2 0.2 {}
B 5 -102.5 297.5 -97.5 302.5 {name=vcmi dir=in}
L 4 -100 300 -80 300 {}
T {vcmi} -75 294 0 0 0.2 0.2 {}
B 5 -102.5 317.5 -97.5 322.5 {name=vocm dir=in}
L 4 -100 320 -80 320 {}
T {vocm} -75 314 0 0 0.2 0.2 {}
B 5 -102.5 337.5 -97.5 342.5 {name=ibias dir=inout}
L 4 -100 340 -80 340 {}
T {ibias} -75 334 0 0 0.2 0.2 {}
B 5 -102.5 357.5 -97.5 362.5 {name=op dir=out}
L 4 -100 360 -80 360 {}
T {op} -75 354 0 0 0.2 0.2 {}
B 5 -102.5 377.5 -97.5 382.5 {name=on dir=out}
L 4 -100 380 -80 380 {}
T {on} -75 374 0 0 0.2 0.2 {}
B 5 -102.5 397.5 -97.5 402.5 {name=fp dir=inout}
L 4 -100 400 -80 400 {}
T {fp} -75 394 0 0 0.2 0.2 {}
B 5 -102.5 417.5 -97.5 422.5 {name=fn dir=inout}
L 4 -100 420 -80 420 {}
T {fn} -75 414 0 0 0.2 0.2 {}
