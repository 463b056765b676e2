v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
clkgen.sch   non-overlapping two-phase clock and chopper phases
------------------------------------------------------------} -420 -220 0 0 0.3 0.3 {}
C {iopin.sym} -360 -40 0 0 {name=p1 lab=vdd}
C {iopin.sym} -360 -10 0 0 {name=p2 lab=vss}
C {ipin.sym} -360 20 0 0 {name=p3 lab=clk}
C {ipin.sym} -360 50 0 0 {name=p4 lab=rst}
C {ipin.sym} -360 80 0 0 {name=p5 lab=d}
C {ipin.sym} -360 110 0 0 {name=p6 lab=db}
C {opin.sym} -360 140 0 0 {name=p7 lab=p1}
C {opin.sym} -360 170 0 0 {name=p8 lab=p1d}
C {opin.sym} -360 200 0 0 {name=p9 lab=p1x}
C {opin.sym} -360 230 0 0 {name=p10 lab=p1y}
C {opin.sym} -360 260 0 0 {name=p11 lab=p2}
C {opin.sym} -360 290 0 0 {name=p12 lab=p2d}
C {opin.sym} -360 320 0 0 {name=p13 lab=cmp}
C {opin.sym} -360 350 0 0 {name=p14 lab=ch}
C {opin.sym} -360 380 0 0 {name=p15 lab=chb}
T {clock input} 240 20 0 0 0.35 0.35 {}
C {clkgen_inv.sym} 300 120 0 0 {name=x1}
C {lab_pin.sym} 400 60 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 400 80 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 200 60 0 0 {name=l3 lab=clk}
C {lab_pin.sym} 400 100 0 1 {name=l4 lab=ckb}
T {restores the 1 ns input edge} 340 200 0 0 0.18 0.18 {layer=8}
C {clkgen_inv.sym} 720 120 0 0 {name=x2}
C {lab_pin.sym} 820 60 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 820 80 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 620 60 0 0 {name=l7 lab=ckb}
C {lab_pin.sym} 820 100 0 1 {name=l8 lab=ck}
T {logic load only} 760 200 0 0 0.18 0.18 {layer=8}
T {phase 1 and its delayed copy} 240 280 0 0 0.35 0.35 {}
C {clkgen_nor2.sym} 300 380 0 0 {name=x3}
C {lab_pin.sym} 400 320 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 400 340 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 200 320 0 0 {name=l11 lab=ckb}
C {lab_pin.sym} 200 340 0 0 {name=l12 lab=f2}
C {lab_pin.sym} 400 360 0 1 {name=l13 lab=a1}
T {p1 waits for p2d plus the gap delay} 340 470 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 380 0 0 {name=M1p l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 410 0 1 {name=l14 lab=a1b}
C {lab_pin.sym} 700 380 0 0 {name=l15 lab=a1}
C {lab_pin.sym} 740 350 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 740 380 0 1 {name=l17 lab=vdd}
T {pre-driver, fan-out 4} 760 420 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 380 0 0 {name=M1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 350 0 1 {name=l18 lab=a1b}
C {lab_pin.sym} 1120 380 0 0 {name=l19 lab=a1}
C {lab_pin.sym} 1160 410 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 1160 380 0 1 {name=l21 lab=vss}
T {p/n 2.5} 1180 420 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 380 0 0 {name=M2p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 410 0 1 {name=l22 lab=p1}
C {lab_pin.sym} 1540 380 0 0 {name=l23 lab=a1b}
C {lab_pin.sym} 1580 350 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 1580 380 0 1 {name=l25 lab=vdd}
T {1 ns edge into 0.5 pF} 1600 420 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 640 0 0 {name=M2n l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 610 0 1 {name=l26 lab=p1}
C {lab_pin.sym} 280 640 0 0 {name=l27 lab=a1b}
C {lab_pin.sym} 320 670 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 320 640 0 1 {name=l29 lab=vss}
T {p/n 2.5} 340 680 0 0 0.18 0.18 {layer=8}
C {clkgen_inv.sym} 720 640 0 0 {name=x4}
C {lab_pin.sym} 820 580 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 820 600 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 620 580 0 0 {name=l32 lab=a1}
C {lab_pin.sym} 820 620 0 1 {name=l33 lab=e1}
T {drives the delay RC} 760 720 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/rppd.sym} 1140 640 0 0 {name=R1 w=0.5e-6 l=35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 610 0 1 {name=l34 lab=e1}
C {lab_pin.sym} 1140 670 0 1 {name=l35 lab=r1}
T {18 kohm delay RC, rppd for its low tempco} 1180 680 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1560 640 0 0 {name=C1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 610 0 1 {name=l36 lab=r1}
C {lab_pin.sym} 1560 670 0 1 {name=l37 lab=vss}
T {150 fF, bottom plate on vss, so no plate load} 1600 680 0 0 0.18 0.18 {layer=8}
C {clkgen_invx2.sym} 300 900 0 0 {name=x5}
C {lab_pin.sym} 400 840 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 400 860 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 200 840 0 0 {name=l40 lab=r1}
C {lab_pin.sym} 400 880 0 1 {name=l41 lab=r1b}
T {fans out to p1d, p1x, p1y} 340 980 0 0 0.18 0.18 {layer=8}
C {clkgen_inv.sym} 720 900 0 0 {name=x6}
C {lab_pin.sym} 820 840 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 820 860 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 620 840 0 0 {name=l44 lab=r1b}
C {lab_pin.sym} 820 880 0 1 {name=l45 lab=r1c}
T {pre-driver} 760 980 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 900 0 0 {name=M3p l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 930 0 1 {name=l46 lab=p1d}
C {lab_pin.sym} 1120 900 0 0 {name=l47 lab=r1c}
C {lab_pin.sym} 1160 870 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 1160 900 0 1 {name=l49 lab=vdd}
T {1 ns edge into 0.3 pF} 1180 940 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 900 0 0 {name=M3n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 870 0 1 {name=l50 lab=p1d}
C {lab_pin.sym} 1540 900 0 0 {name=l51 lab=r1c}
C {lab_pin.sym} 1580 930 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 1580 900 0 1 {name=l53 lab=vss}
T {p/n 2.5} 1600 940 0 0 0.18 0.18 {layer=8}
T {decision gating} 240 1060 0 0 0.35 0.35 {}
C {clkgen_nand2.sym} 300 1160 0 0 {name=x7}
C {lab_pin.sym} 400 1100 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 400 1120 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 200 1100 0 0 {name=l56 lab=r1b}
C {lab_pin.sym} 200 1120 0 0 {name=l57 lab=db}
C {lab_pin.sym} 400 1140 0 1 {name=l58 lab=n1x}
T {D is settled before r1b rises} 340 1250 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1160 0 0 {name=M4p l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1190 0 1 {name=l59 lab=p1x}
C {lab_pin.sym} 700 1160 0 0 {name=l60 lab=n1x}
C {lab_pin.sym} 740 1130 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 740 1160 0 1 {name=l62 lab=vdd}
T {1 ns edge into 0.3 pF} 760 1200 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 1160 0 0 {name=M4n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 1130 0 1 {name=l63 lab=p1x}
C {lab_pin.sym} 1120 1160 0 0 {name=l64 lab=n1x}
C {lab_pin.sym} 1160 1190 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 1160 1160 0 1 {name=l66 lab=vss}
T {p/n 2.5} 1180 1200 0 0 0.18 0.18 {layer=8}
C {clkgen_nand2.sym} 1560 1160 0 0 {name=x8}
C {lab_pin.sym} 1660 1100 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1660 1120 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 1460 1100 0 0 {name=l69 lab=r1b}
C {lab_pin.sym} 1460 1120 0 0 {name=l70 lab=d}
C {lab_pin.sym} 1660 1140 0 1 {name=l71 lab=n1y}
T {as the p1x gate} 1600 1250 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1420 0 0 {name=M5p l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1450 0 1 {name=l72 lab=p1y}
C {lab_pin.sym} 280 1420 0 0 {name=l73 lab=n1y}
C {lab_pin.sym} 320 1390 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 320 1420 0 1 {name=l75 lab=vdd}
T {1 ns edge into 0.3 pF} 340 1460 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1420 0 0 {name=M5n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1390 0 1 {name=l76 lab=p1y}
C {lab_pin.sym} 700 1420 0 0 {name=l77 lab=n1y}
C {lab_pin.sym} 740 1450 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 740 1420 0 1 {name=l79 lab=vss}
T {p/n 2.5} 760 1460 0 0 0.18 0.18 {layer=8}
T {gap delay after p1d} 240 1580 0 0 0.35 0.35 {}
C {clkgen_inv.sym} 300 1680 0 0 {name=x9}
C {lab_pin.sym} 400 1620 0 1 {name=l80 lab=vdd}
C {lab_pin.sym} 400 1640 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 200 1620 0 0 {name=l82 lab=p1d}
C {lab_pin.sym} 400 1660 0 1 {name=l83 lab=h1}
T {taps the real p1d edge} 340 1760 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/rppd.sym} 720 1680 0 0 {name=R2 w=0.5e-6 l=96u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 1650 0 1 {name=l84 lab=h1}
C {lab_pin.sym} 720 1710 0 1 {name=l85 lab=g1}
T {50 kohm gap RC} 760 1720 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1140 1680 0 0 {name=C2 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1140 1650 0 1 {name=l86 lab=g1}
C {lab_pin.sym} 1140 1710 0 1 {name=l87 lab=vss}
T {150 fF, as C1} 1180 1720 0 0 0.18 0.18 {layer=8}
C {clkgen_inv.sym} 1560 1680 0 0 {name=x10}
C {lab_pin.sym} 1660 1620 0 1 {name=l88 lab=vdd}
C {lab_pin.sym} 1660 1640 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 1460 1620 0 0 {name=l90 lab=g1}
C {lab_pin.sym} 1660 1660 0 1 {name=l91 lab=f1}
T {logic load only} 1600 1760 0 0 0.18 0.18 {layer=8}
T {phase 2 and its delayed copy} 240 1840 0 0 0.35 0.35 {}
C {clkgen_nor2.sym} 300 1940 0 0 {name=x11}
C {lab_pin.sym} 400 1880 0 1 {name=l92 lab=vdd}
C {lab_pin.sym} 400 1900 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 200 1880 0 0 {name=l94 lab=ck}
C {lab_pin.sym} 200 1900 0 0 {name=l95 lab=f1}
C {lab_pin.sym} 400 1920 0 1 {name=l96 lab=a2}
T {p2 waits for p1d plus the gap delay} 340 2030 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1940 0 0 {name=M6p l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1970 0 1 {name=l97 lab=a2b}
C {lab_pin.sym} 700 1940 0 0 {name=l98 lab=a2}
C {lab_pin.sym} 740 1910 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 740 1940 0 1 {name=l100 lab=vdd}
T {pre-driver, fan-out 4} 760 1980 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 1940 0 0 {name=M6n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 1910 0 1 {name=l101 lab=a2b}
C {lab_pin.sym} 1120 1940 0 0 {name=l102 lab=a2}
C {lab_pin.sym} 1160 1970 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1160 1940 0 1 {name=l104 lab=vss}
T {p/n 2.5} 1180 1980 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1940 0 0 {name=M7p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1970 0 1 {name=l105 lab=p2}
C {lab_pin.sym} 1540 1940 0 0 {name=l106 lab=a2b}
C {lab_pin.sym} 1580 1910 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 1580 1940 0 1 {name=l108 lab=vdd}
T {1 ns edge into 0.5 pF} 1600 1980 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2200 0 0 {name=M7n l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2170 0 1 {name=l109 lab=p2}
C {lab_pin.sym} 280 2200 0 0 {name=l110 lab=a2b}
C {lab_pin.sym} 320 2230 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 320 2200 0 1 {name=l112 lab=vss}
T {p/n 2.5} 340 2240 0 0 0.18 0.18 {layer=8}
C {clkgen_inv.sym} 720 2200 0 0 {name=x12}
C {lab_pin.sym} 820 2140 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 820 2160 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 620 2140 0 0 {name=l115 lab=a2}
C {lab_pin.sym} 820 2180 0 1 {name=l116 lab=e2}
T {drives the delay RC} 760 2280 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/rppd.sym} 1140 2200 0 0 {name=R3 w=0.5e-6 l=35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 2170 0 1 {name=l117 lab=e2}
C {lab_pin.sym} 1140 2230 0 1 {name=l118 lab=r2}
T {18 kohm delay RC} 1180 2240 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1560 2200 0 0 {name=C3 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 2170 0 1 {name=l119 lab=r2}
C {lab_pin.sym} 1560 2230 0 1 {name=l120 lab=vss}
T {150 fF, as C1} 1600 2240 0 0 0.18 0.18 {layer=8}
C {clkgen_invx2.sym} 300 2460 0 0 {name=x13}
C {lab_pin.sym} 400 2400 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 400 2420 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 200 2400 0 0 {name=l123 lab=r2}
C {lab_pin.sym} 400 2440 0 1 {name=l124 lab=r2b}
T {as the p1d path, for equal delays} 340 2540 0 0 0.18 0.18 {layer=8}
C {clkgen_inv.sym} 720 2460 0 0 {name=x14}
C {lab_pin.sym} 820 2400 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 820 2420 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 620 2400 0 0 {name=l127 lab=r2b}
C {lab_pin.sym} 820 2440 0 1 {name=l128 lab=r2c}
T {pre-driver} 760 2540 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 2460 0 0 {name=M8p l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 2490 0 1 {name=l129 lab=p2d}
C {lab_pin.sym} 1120 2460 0 0 {name=l130 lab=r2c}
C {lab_pin.sym} 1160 2430 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 1160 2460 0 1 {name=l132 lab=vdd}
T {1 ns edge into 0.4 pF} 1180 2500 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2460 0 0 {name=M8n l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2430 0 1 {name=l133 lab=p2d}
C {lab_pin.sym} 1540 2460 0 0 {name=l134 lab=r2c}
C {lab_pin.sym} 1580 2490 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 1580 2460 0 1 {name=l136 lab=vss}
T {p/n 2.5} 1600 2500 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2720 0 0 {name=M9p l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2750 0 1 {name=l137 lab=cmp}
C {lab_pin.sym} 280 2720 0 0 {name=l138 lab=p2d}
C {lab_pin.sym} 320 2690 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 320 2720 0 1 {name=l140 lab=vdd}
T {cmp follows p2d, so kickback lands after p2d opens} 340 2760 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2720 0 0 {name=M9n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2690 0 1 {name=l141 lab=cmp}
C {lab_pin.sym} 700 2720 0 0 {name=l142 lab=p2d}
C {lab_pin.sym} 740 2750 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 740 2720 0 1 {name=l144 lab=vss}
T {p/n 2.5} 760 2760 0 0 0.18 0.18 {layer=8}
T {gap delay after p2d} 240 2880 0 0 0.35 0.35 {}
C {clkgen_inv.sym} 300 2980 0 0 {name=x15}
C {lab_pin.sym} 400 2920 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 400 2940 0 1 {name=l146 lab=vss}
C {lab_pin.sym} 200 2920 0 0 {name=l147 lab=p2d}
C {lab_pin.sym} 400 2960 0 1 {name=l148 lab=h2}
T {taps the real p2d edge} 340 3060 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/rppd.sym} 720 2980 0 0 {name=R4 w=0.5e-6 l=96u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 2950 0 1 {name=l149 lab=h2}
C {lab_pin.sym} 720 3010 0 1 {name=l150 lab=g2}
T {50 kohm gap RC} 760 3020 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1140 2980 0 0 {name=C4 model=cap_cmim w=9.87e-6 l=9.87e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1140 2950 0 1 {name=l151 lab=g2}
C {lab_pin.sym} 1140 3010 0 1 {name=l152 lab=vss}
T {as C1 less the gate of x17, so the gap keeps its length} 1180 3020 0 0 0.18 0.18 {layer=8}
C {clkgen_inv.sym} 1560 2980 0 0 {name=x16}
C {lab_pin.sym} 1660 2920 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 1660 2940 0 1 {name=l154 lab=vss}
C {lab_pin.sym} 1460 2920 0 0 {name=l155 lab=g2}
C {lab_pin.sym} 1660 2960 0 1 {name=l156 lab=f2}
T {logic load only} 1600 3060 0 0 0.18 0.18 {layer=8}
T {chopper phases at fs/2} 240 3140 0 0 0.35 0.35 {}
C {clkgen_nor3.sym} 300 3240 0 0 {name=x17}
C {lab_pin.sym} 400 3180 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 400 3200 0 1 {name=l158 lab=vss}
C {lab_pin.sym} 200 3180 0 0 {name=l159 lab=p2d}
C {lab_pin.sym} 200 3200 0 0 {name=l160 lab=g2}
C {lab_pin.sym} 200 3220 0 0 {name=l161 lab=rst}
C {lab_pin.sym} 400 3220 0 1 {name=l162 lab=gap}
T {high from the p2d fall to the p1 edge, never in rst} 340 3340 0 0 0.18 0.18 {layer=8}
T {master latch, open in p2} 240 3400 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3500 0 0 {name=M10n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3530 0 1 {name=l163 lab=togb}
C {lab_pin.sym} 280 3500 0 0 {name=l164 lab=p2}
C {lab_pin.sym} 320 3470 0 1 {name=l165 lab=m}
C {lab_pin.sym} 320 3500 0 1 {name=l166 lab=vss}
T {minimum size, p2 load as before} 340 3540 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 3500 0 0 {name=M10p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 3530 0 1 {name=l167 lab=m}
C {lab_pin.sym} 700 3500 0 0 {name=l168 lab=a2b}
C {lab_pin.sym} 740 3470 0 1 {name=l169 lab=togb}
C {lab_pin.sym} 740 3500 0 1 {name=l170 lab=vdd}
T {as M10n, a2b load as before} 760 3540 0 0 0.18 0.18 {layer=8}
C {clkgen_inv.sym} 1140 3500 0 0 {name=x19}
C {lab_pin.sym} 1240 3440 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 1240 3460 0 1 {name=l172 lab=vss}
C {lab_pin.sym} 1040 3440 0 0 {name=l173 lab=m}
C {lab_pin.sym} 1240 3480 0 1 {name=l174 lab=mb}
T {logic load only} 1180 3580 0 0 0.18 0.18 {layer=8}
C {clkgen_inv.sym} 1560 3500 0 0 {name=x23}
C {lab_pin.sym} 1660 3440 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 1660 3460 0 1 {name=l176 lab=vss}
C {lab_pin.sym} 1460 3440 0 0 {name=l177 lab=mb}
C {lab_pin.sym} 1660 3480 0 1 {name=l178 lab=mf}
T {logic load only} 1600 3580 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3760 0 0 {name=M11n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3790 0 1 {name=l179 lab=mf}
C {lab_pin.sym} 280 3760 0 0 {name=l180 lab=a2b}
C {lab_pin.sym} 320 3730 0 1 {name=l181 lab=m}
C {lab_pin.sym} 320 3760 0 1 {name=l182 lab=vss}
T {feedback switch, minimum size} 340 3800 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 3760 0 0 {name=M11p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 3790 0 1 {name=l183 lab=m}
C {lab_pin.sym} 700 3760 0 0 {name=l184 lab=p2}
C {lab_pin.sym} 740 3730 0 1 {name=l185 lab=mf}
C {lab_pin.sym} 740 3760 0 1 {name=l186 lab=vdd}
T {as M11n} 760 3800 0 0 0.18 0.18 {layer=8}
T {The master holds togb from p2 and the slave takes it in the gap. The two never overlap, so the loop cannot race. Each switch is driven by an inverter or gate output, so no latch node floats.} 240 3880 0 0 0.18 0.18 {layer=8}
T {slave latch, open in the gap} 240 3960 0 0 0.35 0.35 {}
C {clkgen_inv.sym} 300 4060 0 0 {name=x22}
C {lab_pin.sym} 400 4000 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 400 4020 0 1 {name=l188 lab=vss}
C {lab_pin.sym} 200 4000 0 0 {name=l189 lab=gap}
C {lab_pin.sym} 400 4040 0 1 {name=l190 lab=gapb}
T {logic load only} 340 4140 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 4060 0 0 {name=M12n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 4090 0 1 {name=l191 lab=mf}
C {lab_pin.sym} 700 4060 0 0 {name=l192 lab=gap}
C {lab_pin.sym} 740 4030 0 1 {name=l193 lab=tog}
C {lab_pin.sym} 740 4060 0 1 {name=l194 lab=vss}
T {minimum size} 760 4100 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 4060 0 0 {name=M12p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 4090 0 1 {name=l195 lab=tog}
C {lab_pin.sym} 1120 4060 0 0 {name=l196 lab=gapb}
C {lab_pin.sym} 1160 4030 0 1 {name=l197 lab=mf}
C {lab_pin.sym} 1160 4060 0 1 {name=l198 lab=vdd}
T {as M12n} 1180 4100 0 0 0.18 0.18 {layer=8}
C {clkgen_nor2.sym} 1560 4060 0 0 {name=x18}
C {lab_pin.sym} 1660 4000 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 1660 4020 0 1 {name=l200 lab=vss}
C {lab_pin.sym} 1460 4000 0 0 {name=l201 lab=tog}
C {lab_pin.sym} 1460 4020 0 0 {name=l202 lab=rst}
C {lab_pin.sym} 1660 4040 0 1 {name=l203 lab=togb}
T {rst sets tog and so ch} 1600 4140 0 0 0.18 0.18 {layer=8}
C {clkgen_inv.sym} 300 4320 0 0 {name=x24}
C {lab_pin.sym} 400 4260 0 1 {name=l204 lab=vdd}
C {lab_pin.sym} 400 4280 0 1 {name=l205 lab=vss}
C {lab_pin.sym} 200 4260 0 0 {name=l206 lab=togb}
C {lab_pin.sym} 400 4300 0 1 {name=l207 lab=tf}
T {logic load only} 340 4400 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 4320 0 0 {name=M13n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 4350 0 1 {name=l208 lab=tf}
C {lab_pin.sym} 700 4320 0 0 {name=l209 lab=gapb}
C {lab_pin.sym} 740 4290 0 1 {name=l210 lab=tog}
C {lab_pin.sym} 740 4320 0 1 {name=l211 lab=vss}
T {feedback switch, minimum size} 760 4360 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 4320 0 0 {name=M13p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 4350 0 1 {name=l212 lab=tog}
C {lab_pin.sym} 1120 4320 0 0 {name=l213 lab=gap}
C {lab_pin.sym} 1160 4290 0 1 {name=l214 lab=tf}
C {lab_pin.sym} 1160 4320 0 1 {name=l215 lab=vdd}
T {as M13n} 1180 4360 0 0 0.18 0.18 {layer=8}
T {chopper phase outputs} 240 4460 0 0 0.35 0.35 {}
C {clkgen_nor2.sym} 300 4560 0 0 {name=x20}
C {lab_pin.sym} 400 4500 0 1 {name=l216 lab=vdd}
C {lab_pin.sym} 400 4520 0 1 {name=l217 lab=vss}
C {lab_pin.sym} 200 4500 0 0 {name=l218 lab=togb}
C {lab_pin.sym} 200 4520 0 0 {name=l219 lab=gap}
C {lab_pin.sym} 400 4540 0 1 {name=l220 lab=ch}
T {80 fF of chopper gates} 340 4640 0 0 0.18 0.18 {layer=8}
C {clkgen_nor2.sym} 720 4560 0 0 {name=x21}
C {lab_pin.sym} 820 4500 0 1 {name=l221 lab=vdd}
C {lab_pin.sym} 820 4520 0 1 {name=l222 lab=vss}
C {lab_pin.sym} 620 4500 0 0 {name=l223 lab=tog}
C {lab_pin.sym} 620 4520 0 0 {name=l224 lab=gap}
C {lab_pin.sym} 820 4540 0 1 {name=l225 lab=chb}
T {as x20} 760 4640 0 0 0.18 0.18 {layer=8}
T {as, ad, ps and pd are left at 0, so the kit model derives them from w and ng} -420 -120 0 0 0.2 0.2 {layer=8}
