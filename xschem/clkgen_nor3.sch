v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
clkgen_nor3.sch   clock generator three-input NOR
------------------------------------------------------------} -420 -220 0 0 0.3 0.3 {}
C {iopin.sym} -360 -40 0 0 {name=p1 lab=vdd}
C {iopin.sym} -360 -10 0 0 {name=p2 lab=vss}
C {ipin.sym} -360 20 0 0 {name=p3 lab=a}
C {ipin.sym} -360 50 0 0 {name=p4 lab=b}
C {ipin.sym} -360 80 0 0 {name=p5 lab=c}
C {opin.sym} -360 110 0 0 {name=p6 lab=y}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 120 0 0 {name=M4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 150 0 1 {name=l1 lab=top}
C {lab_pin.sym} 280 120 0 0 {name=l2 lab=c}
C {lab_pin.sym} 320 90 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 320 120 0 1 {name=l4 lab=vdd}
T {series three, 3x width} 340 160 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 120 0 0 {name=M5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 150 0 1 {name=l5 lab=mid}
C {lab_pin.sym} 700 120 0 0 {name=l6 lab=b}
C {lab_pin.sym} 740 90 0 1 {name=l7 lab=top}
C {lab_pin.sym} 740 120 0 1 {name=l8 lab=vdd}
T {as M4} 760 160 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 120 0 0 {name=M6 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 150 0 1 {name=l9 lab=y}
C {lab_pin.sym} 1120 120 0 0 {name=l10 lab=a}
C {lab_pin.sym} 1160 90 0 1 {name=l11 lab=mid}
C {lab_pin.sym} 1160 120 0 1 {name=l12 lab=vdd}
T {as M4, a is the fastest input} 1180 160 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 120 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 90 0 1 {name=l13 lab=y}
C {lab_pin.sym} 1540 120 0 0 {name=l14 lab=a}
C {lab_pin.sym} 1580 150 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1580 120 0 1 {name=l16 lab=vss}
T {minimum-size logic} 1600 160 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 380 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 350 0 1 {name=l17 lab=y}
C {lab_pin.sym} 280 380 0 0 {name=l18 lab=b}
C {lab_pin.sym} 320 410 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 320 380 0 1 {name=l20 lab=vss}
T {as M1} 340 420 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 380 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 350 0 1 {name=l21 lab=y}
C {lab_pin.sym} 700 380 0 0 {name=l22 lab=c}
C {lab_pin.sym} 740 410 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 740 380 0 1 {name=l24 lab=vss}
T {as M1} 760 420 0 0 0.18 0.18 {layer=8}
T {as, ad, ps and pd are left at 0, so the kit model derives them from w and ng} -420 560 0 0 0.18 0.18 {layer=8}
