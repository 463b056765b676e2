v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
clkgen_dly.sch   long-channel delay stage
------------------------------------------------------------} -420 -220 0 0 0.3 0.3 {}
C {iopin.sym} -360 -40 0 0 {name=p1 lab=vdd}
C {iopin.sym} -360 -10 0 0 {name=p2 lab=vss}
C {ipin.sym} -360 20 0 0 {name=p3 lab=a}
C {opin.sym} -360 50 0 0 {name=p4 lab=y}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 120 0 0 {name=M2 l=0.9u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 150 0 1 {name=l1 lab=y}
C {lab_pin.sym} 280 120 0 0 {name=l2 lab=a}
C {lab_pin.sym} 320 90 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 320 120 0 1 {name=l4 lab=vdd}
T {0.45 ns a stage at tt, 0.7 ns at ss_hot} 340 160 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 120 0 0 {name=M1 l=0.9u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 90 0 1 {name=l5 lab=y}
C {lab_pin.sym} 700 120 0 0 {name=l6 lab=a}
C {lab_pin.sym} 740 150 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 740 120 0 1 {name=l8 lab=vss}
T {edges under 0.9 ns at every corner, so no slow ramp meets a threshold} 760 160 0 0 0.18 0.18 {layer=8}
T {as, ad, ps and pd are left at 0, so the kit model derives them from w and ng} -420 300 0 0 0.18 0.18 {layer=8}
