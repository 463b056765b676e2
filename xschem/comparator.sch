v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
comparator.sch   StrongARM comparator with NOR SR latch
------------------------------------------------------------} -420 -220 0 0 0.3 0.3 {}
C {iopin.sym} -360 -40 0 0 {name=p1 lab=vdd}
C {iopin.sym} -360 -10 0 0 {name=p2 lab=vss}
C {ipin.sym} -360 20 0 0 {name=p3 lab=sp}
C {ipin.sym} -360 50 0 0 {name=p4 lab=sn}
C {ipin.sym} -360 80 0 0 {name=p5 lab=cmp}
C {opin.sym} -360 110 0 0 {name=p6 lab=d}
C {opin.sym} -360 140 0 0 {name=p7 lab=db}
T {clock} 240 20 0 0 0.35 0.35 {}
C {comparator_inv.sym} 300 120 0 0 {name=x1}
C {lab_pin.sym} 400 60 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 400 80 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 200 60 0 0 {name=l3 lab=cmp}
C {lab_pin.sym} 400 100 0 1 {name=l4 lab=cmpb}
T {tail and resets run on cmpb} 340 200 0 0 0.18 0.18 {layer=8}
T {StrongARM} 240 280 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 380 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 410 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 280 380 0 0 {name=l6 lab=cmpb}
C {lab_pin.sym} 320 350 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 320 380 0 1 {name=l8 lab=vdd}
T {tail, on while cmp is high, sets the 1 mV decision time} 340 420 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 380 0 0 {name=M2 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 410 0 1 {name=l9 lab=xa}
C {lab_pin.sym} 700 380 0 0 {name=l10 lab=sp}
C {lab_pin.sym} 740 350 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 740 380 0 1 {name=l12 lab=vdd}
T {input pair, PMOS for vcmi = 0.21 vdd, 4 um2 for about 3 mV of offset} 760 420 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 380 0 0 {name=M3 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 410 0 1 {name=l13 lab=xb}
C {lab_pin.sym} 1120 380 0 0 {name=l14 lab=sn}
C {lab_pin.sym} 1160 350 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 1160 380 0 1 {name=l16 lab=vdd}
T {matches M2} 1180 420 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 380 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 410 0 1 {name=l17 lab=outa}
C {lab_pin.sym} 1540 380 0 0 {name=l18 lab=outb}
C {lab_pin.sym} 1580 350 0 1 {name=l19 lab=xa}
C {lab_pin.sym} 1580 380 0 1 {name=l20 lab=vdd}
T {regenerative pair} 1600 420 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 640 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 670 0 1 {name=l21 lab=outb}
C {lab_pin.sym} 280 640 0 0 {name=l22 lab=outa}
C {lab_pin.sym} 320 610 0 1 {name=l23 lab=xb}
C {lab_pin.sym} 320 640 0 1 {name=l24 lab=vdd}
T {matches M4} 340 680 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 640 0 0 {name=M6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 610 0 1 {name=l25 lab=outa}
C {lab_pin.sym} 700 640 0 0 {name=l26 lab=outb}
C {lab_pin.sym} 740 670 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 740 640 0 1 {name=l28 lab=vss}
T {regenerative pair} 760 680 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 640 0 0 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 610 0 1 {name=l29 lab=outb}
C {lab_pin.sym} 1120 640 0 0 {name=l30 lab=outa}
C {lab_pin.sym} 1160 670 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1160 640 0 1 {name=l32 lab=vss}
T {matches M6} 1180 680 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 640 0 0 {name=M8 l=0.5u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 610 0 1 {name=l33 lab=outa}
C {lab_pin.sym} 1540 640 0 0 {name=l34 lab=cmpb}
C {lab_pin.sym} 1580 670 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1580 640 0 1 {name=l36 lab=vss}
T {reset to vss, long, as its charge mismatch refers to the input} 1600 680 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=M9 l=0.5u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 870 0 1 {name=l37 lab=outb}
C {lab_pin.sym} 280 900 0 0 {name=l38 lab=cmpb}
C {lab_pin.sym} 320 930 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 320 900 0 1 {name=l40 lab=vss}
T {as M8} 340 940 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 900 0 0 {name=M10 l=0.5u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 870 0 1 {name=l41 lab=xa}
C {lab_pin.sym} 700 900 0 0 {name=l42 lab=cmpb}
C {lab_pin.sym} 740 930 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 740 900 0 1 {name=l44 lab=vss}
T {as M8} 760 940 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 900 0 0 {name=M11 l=0.5u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 870 0 1 {name=l45 lab=xb}
C {lab_pin.sym} 1120 900 0 0 {name=l46 lab=cmpb}
C {lab_pin.sym} 1160 930 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1160 900 0 1 {name=l48 lab=vss}
T {as M8} 1180 940 0 0 0.18 0.18 {layer=8}
T {isolating buffers} 240 1060 0 0 0.35 0.35 {}
C {comparator_inv.sym} 300 1160 0 0 {name=x2}
C {lab_pin.sym} 400 1100 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 400 1120 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 200 1100 0 0 {name=l51 lab=outa}
C {lab_pin.sym} 400 1140 0 1 {name=l52 lab=ra}
T {The latch's Miller load depends on the held state. Placed straight on outa and outb, it gave an offset of over 1 mV toward flipping D, so it is buffered.} 340 1240 0 0 0.18 0.18 {layer=8}
C {comparator_inv.sym} 720 1160 0 0 {name=x3}
C {lab_pin.sym} 820 1100 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 820 1120 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 620 1100 0 0 {name=l55 lab=ra}
C {lab_pin.sym} 820 1140 0 1 {name=l56 lab=reset}
T {minimum size} 760 1240 0 0 0.18 0.18 {layer=8}
C {comparator_inv.sym} 1140 1160 0 0 {name=x4}
C {lab_pin.sym} 1240 1100 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1240 1120 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 1040 1100 0 0 {name=l59 lab=outb}
C {lab_pin.sym} 1240 1140 0 1 {name=l60 lab=sb}
T {matches x2} 1180 1240 0 0 0.18 0.18 {layer=8}
C {comparator_inv.sym} 1560 1160 0 0 {name=x5}
C {lab_pin.sym} 1660 1100 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1660 1120 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 1460 1100 0 0 {name=l63 lab=sb}
C {lab_pin.sym} 1660 1140 0 1 {name=l64 lab=set}
T {matches x3} 1600 1240 0 0 0.18 0.18 {layer=8}
T {NOR SR latch and output buffers} 240 1320 0 0 0.35 0.35 {}
C {comparator_nor2.sym} 300 1420 0 0 {name=x6}
C {lab_pin.sym} 400 1360 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 400 1380 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 200 1360 0 0 {name=l67 lab=reset}
C {lab_pin.sym} 200 1380 0 0 {name=l68 lab=qb}
C {lab_pin.sym} 400 1400 0 1 {name=l69 lab=q}
T {both inputs rest low, which holds the latch} 340 1510 0 0 0.18 0.18 {layer=8}
C {comparator_nor2.sym} 720 1420 0 0 {name=x7}
C {lab_pin.sym} 820 1360 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 820 1380 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 620 1360 0 0 {name=l72 lab=set}
C {lab_pin.sym} 620 1380 0 0 {name=l73 lab=q}
C {lab_pin.sym} 820 1400 0 1 {name=l74 lab=qb}
T {set follows outb, high when sp is above sn} 760 1510 0 0 0.18 0.18 {layer=8}
C {comparator_inv.sym} 1140 1420 0 0 {name=x8}
C {lab_pin.sym} 1240 1360 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1240 1380 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 1040 1360 0 0 {name=l77 lab=qb}
C {lab_pin.sym} 1240 1400 0 1 {name=l78 lab=d}
T {drives two gates and the bs buffer} 1180 1500 0 0 0.18 0.18 {layer=8}
C {comparator_inv.sym} 1560 1420 0 0 {name=x9}
C {lab_pin.sym} 1660 1360 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1660 1380 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 1460 1360 0 0 {name=l81 lab=q}
C {lab_pin.sym} 1660 1400 0 1 {name=l82 lab=db}
T {as x8} 1600 1500 0 0 0.18 0.18 {layer=8}
T {as, ad, ps and pd are left at 0, so the kit model derives them from w and ng} -420 -120 0 0 0.2 0.2 {layer=8}
