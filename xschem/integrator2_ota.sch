v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
integrator2_ota.sch   PMOS-input folded-cascode OTA
------------------------------------------------------------} -560 -440 0 0 0.3 0.3 {}
C {iopin.sym} -500 -380 0 1 {name=p1 lab=vdd}
C {iopin.sym} -500 -350 0 1 {name=p2 lab=vss}
C {iopin.sym} -500 -320 0 1 {name=p3 lab=ibias}
C {iopin.sym} -500 -290 0 1 {name=p4 lab=inp}
C {iopin.sym} -500 -260 0 1 {name=p5 lab=inn}
C {iopin.sym} -500 -230 0 1 {name=p6 lab=op}
C {iopin.sym} -500 -200 0 1 {name=p7 lab=on}
C {iopin.sym} -500 -170 0 1 {name=p8 lab=ctrl}
C {iopin.sym} -500 -140 0 1 {name=p9 lab=vbn}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -300 0 0 {name=MB01 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -330 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 -300 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -180 -270 0 1 {name=l3 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -180 -300 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {ibias2 diode, 8 units of 0.63 uA} -170 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -300 0 0 {name=MB02 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -330 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 -300 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 80 -270 0 1 {name=l7 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 80 -300 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -300 0 0 {name=MB03 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -330 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 -300 0 0 {name=l10 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 340 -270 0 1 {name=l11 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 340 -300 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -300 0 0 {name=MB04 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 -330 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 -300 0 0 {name=l14 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 600 -270 0 1 {name=l15 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 600 -300 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -300 0 0 {name=MB05 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -330 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -300 0 0 {name=l18 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 860 -270 0 1 {name=l19 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 860 -300 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -300 0 0 {name=MB06 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -330 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 -300 0 0 {name=l22 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1120 -270 0 1 {name=l23 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1120 -300 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -100 0 0 {name=MB07 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -130 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 -100 0 0 {name=l26 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -180 -70 0 1 {name=l27 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -180 -100 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -100 0 0 {name=MB08 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -130 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 -100 0 0 {name=l30 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 80 -70 0 1 {name=l31 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 80 -100 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -100 0 0 {name=MT1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -130 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 -100 0 0 {name=l34 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 340 -70 0 1 {name=l35 sig_type=std_logic lab=tail}
C {lab_pin.sym} 340 -100 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {tail 5 uA, 8 units, Vsd > 0.3 V at ss_cold} 350 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -100 0 0 {name=MT2 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 -130 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 -100 0 0 {name=l38 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 600 -70 0 1 {name=l39 sig_type=std_logic lab=tail}
C {lab_pin.sym} 600 -100 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -100 0 0 {name=MT3 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -130 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -100 0 0 {name=l42 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 860 -70 0 1 {name=l43 sig_type=std_logic lab=tail}
C {lab_pin.sym} 860 -100 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -100 0 0 {name=MT4 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 -100 0 0 {name=l46 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1120 -70 0 1 {name=l47 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1120 -100 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 100 0 0 {name=MT5 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 70 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 100 0 0 {name=l50 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -180 130 0 1 {name=l51 sig_type=std_logic lab=tail}
C {lab_pin.sym} -180 100 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 100 0 0 {name=MT6 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 70 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 100 0 0 {name=l54 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 80 130 0 1 {name=l55 sig_type=std_logic lab=tail}
C {lab_pin.sym} 80 100 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 100 0 0 {name=MT7 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 70 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 100 0 0 {name=l58 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 340 130 0 1 {name=l59 sig_type=std_logic lab=tail}
C {lab_pin.sym} 340 100 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 100 0 0 {name=MT8 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 70 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 100 0 0 {name=l62 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 600 130 0 1 {name=l63 sig_type=std_logic lab=tail}
C {lab_pin.sym} 600 100 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 100 0 0 {name=M1 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 70 0 1 {name=l65 sig_type=std_logic lab=tail}
C {lab_pin.sym} 820 100 0 0 {name=l66 sig_type=std_logic lab=inp}
C {lab_pin.sym} 860 130 0 1 {name=l67 sig_type=std_logic lab=fa}
C {lab_pin.sym} 860 100 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {input pair, weak inversion, gm 70 uS at tt} 870 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 100 0 0 {name=M2 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 70 0 1 {name=l69 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1080 100 0 0 {name=l70 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1120 130 0 1 {name=l71 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1120 100 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {input pair, matched to M1} 1130 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 300 0 0 {name=M3A1 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 270 0 1 {name=l73 sig_type=std_logic lab=fa}
C {lab_pin.sym} -220 300 0 0 {name=l74 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -180 330 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 300 0 1 {name=l76 sig_type=std_logic lab=vss}
T {fixed sink, 4 units} -170 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 300 0 0 {name=M3A2 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 270 0 1 {name=l77 sig_type=std_logic lab=fa}
C {lab_pin.sym} 40 300 0 0 {name=l78 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 80 330 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 300 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 300 0 0 {name=M3A3 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 270 0 1 {name=l81 sig_type=std_logic lab=fa}
C {lab_pin.sym} 300 300 0 0 {name=l82 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 340 330 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 300 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 300 0 0 {name=M3A4 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 270 0 1 {name=l85 sig_type=std_logic lab=fa}
C {lab_pin.sym} 560 300 0 0 {name=l86 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 600 330 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 300 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 300 0 0 {name=M3B1 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 270 0 1 {name=l89 sig_type=std_logic lab=fa}
C {lab_pin.sym} 820 300 0 0 {name=l90 sig_type=std_logic lab=ctrl}
C {lab_pin.sym} 860 330 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 300 0 1 {name=l92 sig_type=std_logic lab=vss}
T {CMFB-controlled sink, 4 units} 870 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 300 0 0 {name=M3B2 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 270 0 1 {name=l93 sig_type=std_logic lab=fa}
C {lab_pin.sym} 1080 300 0 0 {name=l94 sig_type=std_logic lab=ctrl}
C {lab_pin.sym} 1120 330 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 300 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 500 0 0 {name=M3B3 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 470 0 1 {name=l97 sig_type=std_logic lab=fa}
C {lab_pin.sym} -220 500 0 0 {name=l98 sig_type=std_logic lab=ctrl}
C {lab_pin.sym} -180 530 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 500 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 500 0 0 {name=M3B4 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 470 0 1 {name=l101 sig_type=std_logic lab=fa}
C {lab_pin.sym} 40 500 0 0 {name=l102 sig_type=std_logic lab=ctrl}
C {lab_pin.sym} 80 530 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 500 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 500 0 0 {name=M4A1 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 470 0 1 {name=l105 sig_type=std_logic lab=fb}
C {lab_pin.sym} 300 500 0 0 {name=l106 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 340 530 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 500 0 1 {name=l108 sig_type=std_logic lab=vss}
T {fixed sink, 4 units} 350 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 500 0 0 {name=M4A2 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 470 0 1 {name=l109 sig_type=std_logic lab=fb}
C {lab_pin.sym} 560 500 0 0 {name=l110 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 600 530 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 500 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 500 0 0 {name=M4A3 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 470 0 1 {name=l113 sig_type=std_logic lab=fb}
C {lab_pin.sym} 820 500 0 0 {name=l114 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 860 530 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 500 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 500 0 0 {name=M4A4 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 470 0 1 {name=l117 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1080 500 0 0 {name=l118 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1120 530 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 500 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 700 0 0 {name=M4B1 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 670 0 1 {name=l121 sig_type=std_logic lab=fb}
C {lab_pin.sym} -220 700 0 0 {name=l122 sig_type=std_logic lab=ctrl}
C {lab_pin.sym} -180 730 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 700 0 1 {name=l124 sig_type=std_logic lab=vss}
T {CMFB-controlled sink, 4 units} -170 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 700 0 0 {name=M4B2 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 670 0 1 {name=l125 sig_type=std_logic lab=fb}
C {lab_pin.sym} 40 700 0 0 {name=l126 sig_type=std_logic lab=ctrl}
C {lab_pin.sym} 80 730 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 700 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 700 0 0 {name=M4B3 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 670 0 1 {name=l129 sig_type=std_logic lab=fb}
C {lab_pin.sym} 300 700 0 0 {name=l130 sig_type=std_logic lab=ctrl}
C {lab_pin.sym} 340 730 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 700 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 700 0 0 {name=M4B4 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 670 0 1 {name=l133 sig_type=std_logic lab=fb}
C {lab_pin.sym} 560 700 0 0 {name=l134 sig_type=std_logic lab=ctrl}
C {lab_pin.sym} 600 730 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 700 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 700 0 0 {name=M51 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 670 0 1 {name=l137 sig_type=std_logic lab=on}
C {lab_pin.sym} 820 700 0 0 {name=l138 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 860 730 0 1 {name=l139 sig_type=std_logic lab=fa}
C {lab_pin.sym} 860 700 0 1 {name=l140 sig_type=std_logic lab=vss}
T {NMOS cascode, 2 units} 870 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 700 0 0 {name=M52 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 670 0 1 {name=l141 sig_type=std_logic lab=on}
C {lab_pin.sym} 1080 700 0 0 {name=l142 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 1120 730 0 1 {name=l143 sig_type=std_logic lab=fa}
C {lab_pin.sym} 1120 700 0 1 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 900 0 0 {name=M61 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 870 0 1 {name=l145 sig_type=std_logic lab=op}
C {lab_pin.sym} -220 900 0 0 {name=l146 sig_type=std_logic lab=vnc}
C {lab_pin.sym} -180 930 0 1 {name=l147 sig_type=std_logic lab=fb}
C {lab_pin.sym} -180 900 0 1 {name=l148 sig_type=std_logic lab=vss}
T {NMOS cascode, 2 units} -170 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 900 0 0 {name=M62 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 870 0 1 {name=l149 sig_type=std_logic lab=op}
C {lab_pin.sym} 40 900 0 0 {name=l150 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 80 930 0 1 {name=l151 sig_type=std_logic lab=fb}
C {lab_pin.sym} 80 900 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 900 0 0 {name=M7 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 870 0 1 {name=l153 sig_type=std_logic lab=sa}
C {lab_pin.sym} 300 900 0 0 {name=l154 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 340 930 0 1 {name=l155 sig_type=std_logic lab=on}
C {lab_pin.sym} 340 900 0 1 {name=l156 sig_type=std_logic lab=vdd}
T {PMOS cascode} 350 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 900 0 0 {name=M8 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 870 0 1 {name=l157 sig_type=std_logic lab=sb}
C {lab_pin.sym} 560 900 0 0 {name=l158 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 600 930 0 1 {name=l159 sig_type=std_logic lab=op}
C {lab_pin.sym} 600 900 0 1 {name=l160 sig_type=std_logic lab=vdd}
T {PMOS cascode} 610 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 900 0 0 {name=M91 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 870 0 1 {name=l161 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 900 0 0 {name=l162 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 860 930 0 1 {name=l163 sig_type=std_logic lab=sa}
C {lab_pin.sym} 860 900 0 1 {name=l164 sig_type=std_logic lab=vdd}
T {output source, 4 units} 870 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 900 0 0 {name=M92 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 870 0 1 {name=l165 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 900 0 0 {name=l166 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1120 930 0 1 {name=l167 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1120 900 0 1 {name=l168 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 1100 0 0 {name=M93 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 1070 0 1 {name=l169 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 1100 0 0 {name=l170 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -180 1130 0 1 {name=l171 sig_type=std_logic lab=sa}
C {lab_pin.sym} -180 1100 0 1 {name=l172 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 1100 0 0 {name=M94 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 1070 0 1 {name=l173 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 1100 0 0 {name=l174 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 80 1130 0 1 {name=l175 sig_type=std_logic lab=sa}
C {lab_pin.sym} 80 1100 0 1 {name=l176 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1100 0 0 {name=M101 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1070 0 1 {name=l177 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 1100 0 0 {name=l178 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 340 1130 0 1 {name=l179 sig_type=std_logic lab=sb}
C {lab_pin.sym} 340 1100 0 1 {name=l180 sig_type=std_logic lab=vdd}
T {output source, 4 units} 350 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 1100 0 0 {name=M102 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 1070 0 1 {name=l181 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 1100 0 0 {name=l182 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 600 1130 0 1 {name=l183 sig_type=std_logic lab=sb}
C {lab_pin.sym} 600 1100 0 1 {name=l184 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1100 0 0 {name=M103 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1070 0 1 {name=l185 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1100 0 0 {name=l186 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 860 1130 0 1 {name=l187 sig_type=std_logic lab=sb}
C {lab_pin.sym} 860 1100 0 1 {name=l188 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1100 0 0 {name=M104 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1070 0 1 {name=l189 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 1100 0 0 {name=l190 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1120 1130 0 1 {name=l191 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1120 1100 0 1 {name=l192 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 1300 0 0 {name=MBN1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 1270 0 1 {name=l193 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 1300 0 0 {name=l194 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -180 1330 0 1 {name=l195 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -180 1300 0 1 {name=l196 sig_type=std_logic lab=vdd}
T {1.25 uA to vbn} -170 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 1300 0 0 {name=MBN2 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 1270 0 1 {name=l197 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 1300 0 0 {name=l198 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 80 1330 0 1 {name=l199 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 80 1300 0 1 {name=l200 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1300 0 0 {name=MDN1 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1270 0 1 {name=l201 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 300 1300 0 0 {name=l202 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 340 1330 0 1 {name=l203 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 1300 0 1 {name=l204 sig_type=std_logic lab=vss}
T {vbn reference, 2 sink units} 350 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 1300 0 0 {name=MDN2 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 1270 0 1 {name=l205 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 560 1300 0 0 {name=l206 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 600 1330 0 1 {name=l207 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 1300 0 1 {name=l208 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1300 0 0 {name=MBC1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1270 0 1 {name=l209 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1300 0 0 {name=l210 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 860 1330 0 1 {name=l211 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 860 1300 0 1 {name=l212 sig_type=std_logic lab=vdd}
T {1.25 uA to vnc} 870 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1300 0 0 {name=MBC2 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1270 0 1 {name=l213 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 1300 0 0 {name=l214 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1120 1330 0 1 {name=l215 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 1120 1300 0 1 {name=l216 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 1500 0 0 {name=MDC l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 1470 0 1 {name=l217 sig_type=std_logic lab=vnc}
C {lab_pin.sym} -220 1500 0 0 {name=l218 sig_type=std_logic lab=vnc}
C {lab_pin.sym} -180 1530 0 1 {name=l219 sig_type=std_logic lab=xw}
C {lab_pin.sym} -180 1500 0 1 {name=l220 sig_type=std_logic lab=vss}
T {cascode replica unit} -170 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 1500 0 0 {name=MDW l=4u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 1470 0 1 {name=l221 sig_type=std_logic lab=xw}
C {lab_pin.sym} 40 1500 0 0 {name=l222 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 80 1530 0 1 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 1500 0 1 {name=l224 sig_type=std_logic lab=vss}
T {wide-swing drop, fold node 0.12 V at tt} 90 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1500 0 0 {name=MSP1 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1470 0 1 {name=l225 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 300 1500 0 0 {name=l226 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 340 1530 0 1 {name=l227 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 1500 0 1 {name=l228 sig_type=std_logic lab=vss}
T {1.25 uA from vpc} 350 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 1500 0 0 {name=MSP2 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 1470 0 1 {name=l229 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 560 1500 0 0 {name=l230 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 600 1530 0 1 {name=l231 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 1500 0 1 {name=l232 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1500 0 0 {name=MDP l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1470 0 1 {name=l233 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1500 0 0 {name=l234 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 860 1530 0 1 {name=l235 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 860 1500 0 1 {name=l236 sig_type=std_logic lab=vdd}
T {vpc diode, about 0.2 V across the sources} 870 1540 0 0 0.15 0.15 {}
T {Junction areas: as, ad, ps and pd are left at 0, so the sg13_lv models compute them from w and ng} -560 1740 0 0 0.2 0.2 {}
T {Mirrors use unit devices only, because the models do not scale current linearly with w (w = 16 um carries 2.6 times the current of w = 8 um)} -560 1770 0 0 0.2 0.2 {}
