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
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -300 0 0 {name=MB l=2u w=2u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -330 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 -300 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -180 -270 0 1 {name=l3 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -180 -300 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {ibias2 diode, 8 units of 2u/2u} -170 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -300 0 0 {name=MT l=2u w=2u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -330 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 -300 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 80 -270 0 1 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 80 -300 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {tail, 8 units, 1:1 with ibias2} 90 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -300 0 0 {name=M1 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -330 0 1 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} 300 -300 0 0 {name=l10 sig_type=std_logic lab=inp}
C {lab_pin.sym} 340 -270 0 1 {name=l11 sig_type=std_logic lab=fa}
C {lab_pin.sym} 340 -300 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {input pair, weak inversion} 350 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -300 0 0 {name=M2 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 -330 0 1 {name=l13 sig_type=std_logic lab=tail}
C {lab_pin.sym} 560 -300 0 0 {name=l14 sig_type=std_logic lab=inn}
C {lab_pin.sym} 600 -270 0 1 {name=l15 sig_type=std_logic lab=fb}
C {lab_pin.sym} 600 -300 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {input pair, matched to M1} 610 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -300 0 0 {name=M3A l=4u w=8u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -330 0 1 {name=l17 sig_type=std_logic lab=fa}
C {lab_pin.sym} 820 -300 0 0 {name=l18 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 860 -270 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 -300 0 1 {name=l20 sig_type=std_logic lab=vss}
T {fixed sink, 4 units, long for rout} 870 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -300 0 0 {name=M3B l=4u w=8u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -330 0 1 {name=l21 sig_type=std_logic lab=fa}
C {lab_pin.sym} 1080 -300 0 0 {name=l22 sig_type=std_logic lab=ctrl}
C {lab_pin.sym} 1120 -270 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 -300 0 1 {name=l24 sig_type=std_logic lab=vss}
T {CMFB sink, 4 units, half of the fold} 1130 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -100 0 0 {name=M4A l=4u w=8u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -130 0 1 {name=l25 sig_type=std_logic lab=fb}
C {lab_pin.sym} -220 -100 0 0 {name=l26 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -180 -70 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 -100 0 1 {name=l28 sig_type=std_logic lab=vss}
T {fixed sink, as M3A} -170 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -100 0 0 {name=M4B l=4u w=8u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -130 0 1 {name=l29 sig_type=std_logic lab=fb}
C {lab_pin.sym} 40 -100 0 0 {name=l30 sig_type=std_logic lab=ctrl}
C {lab_pin.sym} 80 -70 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 -100 0 1 {name=l32 sig_type=std_logic lab=vss}
T {CMFB sink, as M3B} 90 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -100 0 0 {name=M5 l=2u w=8u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -130 0 1 {name=l33 sig_type=std_logic lab=on}
C {lab_pin.sym} 300 -100 0 0 {name=l34 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 340 -70 0 1 {name=l35 sig_type=std_logic lab=fa}
C {lab_pin.sym} 340 -100 0 1 {name=l36 sig_type=std_logic lab=vss}
T {NMOS cascode, 2 units for gain} 350 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -100 0 0 {name=M6 l=2u w=8u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 -130 0 1 {name=l37 sig_type=std_logic lab=op}
C {lab_pin.sym} 560 -100 0 0 {name=l38 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 600 -70 0 1 {name=l39 sig_type=std_logic lab=fb}
C {lab_pin.sym} 600 -100 0 1 {name=l40 sig_type=std_logic lab=vss}
T {NMOS cascode, as M5} 610 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -100 0 0 {name=M7 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -130 0 1 {name=l41 sig_type=std_logic lab=sa}
C {lab_pin.sym} 820 -100 0 0 {name=l42 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 860 -70 0 1 {name=l43 sig_type=std_logic lab=on}
C {lab_pin.sym} 860 -100 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {PMOS cascode, short for speed} 870 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -100 0 0 {name=M8 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 1 {name=l45 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1080 -100 0 0 {name=l46 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 1120 -70 0 1 {name=l47 sig_type=std_logic lab=op}
C {lab_pin.sym} 1120 -100 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {PMOS cascode, as M7} 1130 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 100 0 0 {name=M9 l=2u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 70 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 100 0 0 {name=l50 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -180 130 0 1 {name=l51 sig_type=std_logic lab=sa}
C {lab_pin.sym} -180 100 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {output source, 4 units, half the tail} -170 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 100 0 0 {name=M10 l=2u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 70 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 100 0 0 {name=l54 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 80 130 0 1 {name=l55 sig_type=std_logic lab=sb}
C {lab_pin.sym} 80 100 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {output source, as M9} 90 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 100 0 0 {name=MBN l=2u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 70 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 100 0 0 {name=l58 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 340 130 0 1 {name=l59 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 340 100 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {2 units to vbn} 350 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 100 0 0 {name=MDN l=4u w=8u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 70 0 1 {name=l61 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 560 100 0 0 {name=l62 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 600 130 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 100 0 1 {name=l64 sig_type=std_logic lab=vss}
T {vbn diode, 2 sink units} 610 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 100 0 0 {name=MBC l=2u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 70 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 100 0 0 {name=l66 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 860 130 0 1 {name=l67 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 860 100 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {2 units to vnc} 870 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=MDC l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 70 0 1 {name=l69 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 1080 100 0 0 {name=l70 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 1120 130 0 1 {name=l71 sig_type=std_logic lab=xw}
C {lab_pin.sym} 1120 100 0 1 {name=l72 sig_type=std_logic lab=vss}
T {cascode replica unit} 1130 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 300 0 0 {name=MDW l=4u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 270 0 1 {name=l73 sig_type=std_logic lab=xw}
C {lab_pin.sym} -220 300 0 0 {name=l74 sig_type=std_logic lab=vnc}
C {lab_pin.sym} -180 330 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 300 0 1 {name=l76 sig_type=std_logic lab=vss}
T {wide-swing drop, fold node 0.12 V at tt} -170 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 300 0 0 {name=MSP l=4u w=8u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 270 0 1 {name=l77 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 40 300 0 0 {name=l78 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 80 330 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 300 0 1 {name=l80 sig_type=std_logic lab=vss}
T {2 sink units from vpc} 90 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 300 0 0 {name=MDP l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 270 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 300 0 0 {name=l82 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 340 330 0 1 {name=l83 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 340 300 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {vpc diode, about 0.2 V across the sources} 350 340 0 0 0.15 0.15 {}
T {Junction areas: as, ad, ps and pd are left at 0, so the sg13_lv models compute them from w and ng} -560 600 0 0 0.2 0.2 {}
T {Parallel units are one instance with m, because w does not scale the current linearly in these models (w = 16 um carries 2.6 times the current of w = 8 um). Copies made with m share one mismatch draw, which no row of integrator2 depends on.} -560 630 0 0 0.2 0.2 {}
