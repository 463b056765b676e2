v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bias.sch   beta-multiplier bias, start-up and references
------------------------------------------------------------} -560 -440 0 0 0.3 0.3 {}
C {iopin.sym} -500 -380 0 1 {name=p1 lab=vdd}
C {iopin.sym} -500 -350 0 1 {name=p2 lab=vss}
C {iopin.sym} -500 -320 0 1 {name=p3 lab=ibias1}
C {iopin.sym} -500 -290 0 1 {name=p4 lab=ibias2}
C {iopin.sym} -500 -260 0 1 {name=p5 lab=vcmi}
C {iopin.sym} -500 -230 0 1 {name=p6 lab=vocm}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -300 0 0 {name=MN1 l=4u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -330 0 1 {name=l1 sig_type=std_logic lab=nb}
C {lab_pin.sym} -220 -300 0 0 {name=l2 sig_type=std_logic lab=nb}
C {lab_pin.sym} -180 -270 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 -300 0 1 {name=l4 sig_type=std_logic lab=vss}
T {core unit, 2.5 uA} -170 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -300 0 0 {name=MN2A l=4u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -330 0 1 {name=l5 sig_type=std_logic lab=pb}
C {lab_pin.sym} 40 -300 0 0 {name=l6 sig_type=std_logic lab=nb}
C {lab_pin.sym} 80 -270 0 1 {name=l7 sig_type=std_logic lab=rs}
C {lab_pin.sym} 80 -300 0 1 {name=l8 sig_type=std_logic lab=vss}
T {K = 4 unit} 90 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -300 0 0 {name=MN2B l=4u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -330 0 1 {name=l9 sig_type=std_logic lab=pb}
C {lab_pin.sym} 300 -300 0 0 {name=l10 sig_type=std_logic lab=nb}
C {lab_pin.sym} 340 -270 0 1 {name=l11 sig_type=std_logic lab=rs}
C {lab_pin.sym} 340 -300 0 1 {name=l12 sig_type=std_logic lab=vss}
T {K = 4 unit} 350 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -300 0 0 {name=MN2C l=4u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 -330 0 1 {name=l13 sig_type=std_logic lab=pb}
C {lab_pin.sym} 560 -300 0 0 {name=l14 sig_type=std_logic lab=nb}
C {lab_pin.sym} 600 -270 0 1 {name=l15 sig_type=std_logic lab=rs}
C {lab_pin.sym} 600 -300 0 1 {name=l16 sig_type=std_logic lab=vss}
T {K = 4 unit} 610 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -300 0 0 {name=MN2D l=4u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -330 0 1 {name=l17 sig_type=std_logic lab=pb}
C {lab_pin.sym} 820 -300 0 0 {name=l18 sig_type=std_logic lab=nb}
C {lab_pin.sym} 860 -270 0 1 {name=l19 sig_type=std_logic lab=rs}
C {lab_pin.sym} 860 -300 0 1 {name=l20 sig_type=std_logic lab=vss}
T {K = 4 unit} 870 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1100 -300 0 0 {name=R1 w=1u l=176u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 -330 0 1 {name=l21 sig_type=std_logic lab=rs}
C {lab_pin.sym} 1100 -270 0 1 {name=l22 sig_type=std_logic lab=vss}
T {rppd 46 kohm sets the current} 1130 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -100 0 0 {name=MP1 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -130 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 -100 0 0 {name=l24 sig_type=std_logic lab=pb}
C {lab_pin.sym} -180 -70 0 1 {name=l25 sig_type=std_logic lab=nb}
C {lab_pin.sym} -180 -100 0 1 {name=l26 sig_type=std_logic lab=vdd}
T {core mirror} -170 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -100 0 0 {name=MP2 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -130 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 -100 0 0 {name=l28 sig_type=std_logic lab=pb}
C {lab_pin.sym} 80 -70 0 1 {name=l29 sig_type=std_logic lab=pb}
C {lab_pin.sym} 80 -100 0 1 {name=l30 sig_type=std_logic lab=vdd}
T {core mirror} 90 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -100 0 0 {name=O1A l=4u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -130 0 1 {name=l31 sig_type=std_logic lab=ibias1}
C {lab_pin.sym} 300 -100 0 0 {name=l32 sig_type=std_logic lab=nb}
C {lab_pin.sym} 340 -70 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 -100 0 1 {name=l34 sig_type=std_logic lab=vss}
T {ibias1 unit} 350 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -100 0 0 {name=O1B l=4u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 -130 0 1 {name=l35 sig_type=std_logic lab=ibias1}
C {lab_pin.sym} 560 -100 0 0 {name=l36 sig_type=std_logic lab=nb}
C {lab_pin.sym} 600 -70 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 -100 0 1 {name=l38 sig_type=std_logic lab=vss}
T {ibias1 unit} 610 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -100 0 0 {name=O1C l=4u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -130 0 1 {name=l39 sig_type=std_logic lab=ibias1}
C {lab_pin.sym} 820 -100 0 0 {name=l40 sig_type=std_logic lab=nb}
C {lab_pin.sym} 860 -70 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 -100 0 1 {name=l42 sig_type=std_logic lab=vss}
T {ibias1 unit} 870 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -100 0 0 {name=O1D l=4u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 1 {name=l43 sig_type=std_logic lab=ibias1}
C {lab_pin.sym} 1080 -100 0 0 {name=l44 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1120 -70 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 -100 0 1 {name=l46 sig_type=std_logic lab=vss}
T {ibias1 unit} 1130 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 100 0 0 {name=O2A l=4u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 70 0 1 {name=l47 sig_type=std_logic lab=ibias2}
C {lab_pin.sym} -220 100 0 0 {name=l48 sig_type=std_logic lab=nb}
C {lab_pin.sym} -180 130 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 100 0 1 {name=l50 sig_type=std_logic lab=vss}
T {ibias2 unit} -170 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 100 0 0 {name=O2B l=4u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 70 0 1 {name=l51 sig_type=std_logic lab=ibias2}
C {lab_pin.sym} 40 100 0 0 {name=l52 sig_type=std_logic lab=nb}
C {lab_pin.sym} 80 130 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 100 0 1 {name=l54 sig_type=std_logic lab=vss}
T {ibias2 unit} 90 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 100 0 0 {name=S1 l=100u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 70 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 100 0 0 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 130 0 1 {name=l57 sig_type=std_logic lab=su}
C {lab_pin.sym} 340 100 0 1 {name=l58 sig_type=std_logic lab=vdd}
T {start-up pull-up, 0.2 uA} 350 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 100 0 0 {name=S2 l=4u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 70 0 1 {name=l59 sig_type=std_logic lab=su}
C {lab_pin.sym} 560 100 0 0 {name=l60 sig_type=std_logic lab=nb}
C {lab_pin.sym} 600 130 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 100 0 1 {name=l62 sig_type=std_logic lab=vss}
T {turns start-up off} 610 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 100 0 0 {name=S3 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 70 0 1 {name=l63 sig_type=std_logic lab=pb}
C {lab_pin.sym} 820 100 0 0 {name=l64 sig_type=std_logic lab=su}
C {lab_pin.sym} 860 130 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 100 0 1 {name=l66 sig_type=std_logic lab=vss}
T {start-up injector} 870 140 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1100 100 0 0 {name=RT w=1u l=108.6u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 70 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 130 0 1 {name=l68 sig_type=std_logic lab=vocm}
T {0.58 of the divider, 4.5 uA total} 1130 140 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} -200 300 0 0 {name=RM w=1u l=39.3u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 270 0 1 {name=l69 sig_type=std_logic lab=vocm}
C {lab_pin.sym} -200 330 0 1 {name=l70 sig_type=std_logic lab=vcmi}
T {0.21 of the divider} -170 340 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 60 300 0 0 {name=RB w=1u l=39.3u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 60 270 0 1 {name=l71 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 60 330 0 1 {name=l72 sig_type=std_logic lab=vss}
T {0.21 of the divider} 90 340 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 320 300 0 0 {name=C1 model=cap_cmim w=90u l=90u m=4 spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l73 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 320 330 0 1 {name=l74 sig_type=std_logic lab=vss}
T {vcmi decoupling 50 pF} 350 340 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 580 300 0 0 {name=C2 model=cap_cmim w=90u l=90u m=2 spiceprefix=X}
C {lab_pin.sym} 580 270 0 1 {name=l75 sig_type=std_logic lab=vocm}
C {lab_pin.sym} 580 330 0 1 {name=l76 sig_type=std_logic lab=vss}
T {vocm decoupling 25 pF} 610 340 0 0 0.15 0.15 {}
C {capa.sym} 840 300 0 0 {name=CW1 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 840 270 0 1 {name=l77 sig_type=std_logic lab=ibias1}
C {lab_pin.sym} 840 330 0 1 {name=l78 sig_type=std_logic lab=vss}
C {capa.sym} 1100 300 0 0 {name=CW2 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1100 270 0 1 {name=l79 sig_type=std_logic lab=ibias2}
C {lab_pin.sym} 1100 330 0 1 {name=l80 sig_type=std_logic lab=vss}
C {capa.sym} -200 500 0 0 {name=CW3 m=1 value=50f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -200 470 0 1 {name=l81 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} -200 530 0 1 {name=l82 sig_type=std_logic lab=vss}
C {capa.sym} 60 500 0 0 {name=CW4 m=1 value=50f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 60 470 0 1 {name=l83 sig_type=std_logic lab=vocm}
C {lab_pin.sym} 60 530 0 1 {name=l84 sig_type=std_logic lab=vss}
T {Junction areas: as, ad, ps and pd are left at 0, so the sg13_lv models compute them from w and ng} -560 740 0 0 0.2 0.2 {}
T {Mirrors use unit devices only, because the models do not scale current linearly with w (w = 16 um carries 2.6 times the current of w = 8 um)} -560 770 0 0 0.2 0.2 {}
