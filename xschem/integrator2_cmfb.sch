v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
integrator2_cmfb.sch   switched-capacitor common-mode feedback
------------------------------------------------------------} -560 -440 0 0 0.3 0.3 {}
C {iopin.sym} -500 -380 0 1 {name=p1 lab=vss}
C {iopin.sym} -500 -350 0 1 {name=p2 lab=p1}
C {iopin.sym} -500 -320 0 1 {name=p3 lab=p2}
C {iopin.sym} -500 -290 0 1 {name=p4 lab=fp}
C {iopin.sym} -500 -260 0 1 {name=p5 lab=fn}
C {iopin.sym} -500 -230 0 1 {name=p6 lab=ctrl}
C {iopin.sym} -500 -200 0 1 {name=p7 lab=vocm}
C {iopin.sym} -500 -170 0 1 {name=p8 lab=vbn}
C {sg13g2_pr/cap_cmim.sym} -200 -300 0 0 {name=C1P model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} -200 -330 0 1 {name=l1 sig_type=std_logic lab=ctrl}
C {lab_pin.sym} -200 -270 0 1 {name=l2 sig_type=std_logic lab=fp}
T {sense 0.3 pF} -170 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 60 -300 0 0 {name=C1N model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} 60 -330 0 1 {name=l3 sig_type=std_logic lab=ctrl}
C {lab_pin.sym} 60 -270 0 1 {name=l4 sig_type=std_logic lab=fn}
T {sense 0.3 pF} 90 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 320 -300 0 0 {name=C2P model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=l5 sig_type=std_logic lab=tp}
C {lab_pin.sym} 320 -270 0 1 {name=l6 sig_type=std_logic lab=bp}
T {refresh 0.15 pF} 350 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 580 -300 0 0 {name=C2N model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} 580 -330 0 1 {name=l7 sig_type=std_logic lab=tn}
C {lab_pin.sym} 580 -270 0 1 {name=l8 sig_type=std_logic lab=bn}
T {refresh 0.15 pF} 610 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -300 0 0 {name=S1P l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -330 0 1 {name=l9 sig_type=std_logic lab=bp}
C {lab_pin.sym} 820 -300 0 0 {name=l10 sig_type=std_logic lab=p1}
C {lab_pin.sym} 860 -270 0 1 {name=l11 sig_type=std_logic lab=fp}
C {lab_pin.sym} 860 -300 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -300 0 0 {name=S1N l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -330 0 1 {name=l13 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1080 -300 0 0 {name=l14 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1120 -270 0 1 {name=l15 sig_type=std_logic lab=fn}
C {lab_pin.sym} 1120 -300 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -100 0 0 {name=S2P l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -130 0 1 {name=l17 sig_type=std_logic lab=tp}
C {lab_pin.sym} -220 -100 0 0 {name=l18 sig_type=std_logic lab=p1}
C {lab_pin.sym} -180 -70 0 1 {name=l19 sig_type=std_logic lab=ctrl}
C {lab_pin.sym} -180 -100 0 1 {name=l20 sig_type=std_logic lab=vss}
T {minimum w, L 0.5 um balances injection and 125 C leakage on ctrl} -170 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -100 0 0 {name=S2N l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -130 0 1 {name=l21 sig_type=std_logic lab=tn}
C {lab_pin.sym} 40 -100 0 0 {name=l22 sig_type=std_logic lab=p1}
C {lab_pin.sym} 80 -70 0 1 {name=l23 sig_type=std_logic lab=ctrl}
C {lab_pin.sym} 80 -100 0 1 {name=l24 sig_type=std_logic lab=vss}
T {minimum w, see XS2P} 90 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -100 0 0 {name=S3P l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -130 0 1 {name=l25 sig_type=std_logic lab=bp}
C {lab_pin.sym} 300 -100 0 0 {name=l26 sig_type=std_logic lab=p2}
C {lab_pin.sym} 340 -70 0 1 {name=l27 sig_type=std_logic lab=vocm}
C {lab_pin.sym} 340 -100 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -100 0 0 {name=S3N l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 -130 0 1 {name=l29 sig_type=std_logic lab=bn}
C {lab_pin.sym} 560 -100 0 0 {name=l30 sig_type=std_logic lab=p2}
C {lab_pin.sym} 600 -70 0 1 {name=l31 sig_type=std_logic lab=vocm}
C {lab_pin.sym} 600 -100 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -100 0 0 {name=S4P l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -130 0 1 {name=l33 sig_type=std_logic lab=tp}
C {lab_pin.sym} 820 -100 0 0 {name=l34 sig_type=std_logic lab=p2}
C {lab_pin.sym} 860 -70 0 1 {name=l35 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 860 -100 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -100 0 0 {name=S4N l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 1 {name=l37 sig_type=std_logic lab=tn}
C {lab_pin.sym} 1080 -100 0 0 {name=l38 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1120 -70 0 1 {name=l39 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1120 -100 0 1 {name=l40 sig_type=std_logic lab=vss}
C {capa.sym} -200 100 0 0 {name=CL1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -200 70 0 1 {name=l41 sig_type=std_logic lab=bp}
C {lab_pin.sym} -200 130 0 1 {name=l42 sig_type=std_logic lab=vss}
C {capa.sym} 60 100 0 0 {name=CL2 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 60 70 0 1 {name=l43 sig_type=std_logic lab=bn}
C {lab_pin.sym} 60 130 0 1 {name=l44 sig_type=std_logic lab=vss}
C {capa.sym} 320 100 0 0 {name=CL3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 320 70 0 1 {name=l45 sig_type=std_logic lab=fp}
C {lab_pin.sym} 320 130 0 1 {name=l46 sig_type=std_logic lab=vss}
C {capa.sym} 580 100 0 0 {name=CL4 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 580 70 0 1 {name=l47 sig_type=std_logic lab=fn}
C {lab_pin.sym} 580 130 0 1 {name=l48 sig_type=std_logic lab=vss}
T {Junction areas: as, ad, ps and pd are left at 0, so the sg13_lv models compute them from w and ng} -560 340 0 0 0.2 0.2 {}
