v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
integrator1_cmfb.sch   switched-capacitor common-mode feedback
--------------------------------------------------------} -600 -1000 0 0 0.4 0.4 {}
C {iopin.sym} -900 -800 0 0 {name=p1 lab=vss}
C {ipin.sym} -900 -760 0 0 {name=p2 lab=fp}
C {ipin.sym} -900 -720 0 0 {name=p3 lab=fn}
C {opin.sym} -900 -680 0 0 {name=p4 lab=cmc}
C {ipin.sym} -900 -640 0 0 {name=p5 lab=vocm}
C {ipin.sym} -900 -600 0 0 {name=p6 lab=vbn}
C {ipin.sym} -900 -560 0 0 {name=p7 lab=p1}
C {ipin.sym} -900 -520 0 0 {name=p8 lab=p2}
C {sg13g2_pr/cap_cmim.sym} -400 -500 0 0 {name=CCP model=cap_cmim w=18.3u l=18.3u m=1 spiceprefix=X}
C {lab_pin.sym} -400 -530 0 1 {name=l1 sig_type=std_logic lab=cmc}
C {lab_pin.sym} -400 -470 0 1 {name=l2 sig_type=std_logic lab=fp}
T {sense, 0.5 pF} -340 -520 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -200 -500 0 0 {name=CCN model=cap_cmim w=18.3u l=18.3u m=1 spiceprefix=X}
C {lab_pin.sym} -200 -530 0 1 {name=l3 sig_type=std_logic lab=cmc}
C {lab_pin.sym} -200 -470 0 1 {name=l4 sig_type=std_logic lab=fn}
T {sense, 0.5 pF} -140 -520 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 100 -500 0 0 {name=CSP model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} 100 -530 0 1 {name=l5 sig_type=std_logic lab=tap}
C {lab_pin.sym} 100 -470 0 1 {name=l6 sig_type=std_logic lab=bap}
T {refresh, 0.3 pF} 160 -520 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 400 -500 0 0 {name=CSN model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -530 0 1 {name=l7 sig_type=std_logic lab=tan}
C {lab_pin.sym} 400 -470 0 1 {name=l8 sig_type=std_logic lab=ban}
T {refresh, 0.3 pF} 460 -520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -250 0 0 {name=MS1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -280 0 1 {name=l9 sig_type=std_logic lab=tap}
C {lab_pin.sym} 80 -250 0 0 {name=l10 sig_type=std_logic lab=p2}
C {lab_pin.sym} 120 -220 0 1 {name=l11 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 120 -250 0 1 {name=l12 sig_type=std_logic lab=vss}
T {narrowest device, low injection into cmc} 160 -270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -100 0 0 {name=MS2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -130 0 1 {name=l13 sig_type=std_logic lab=bap}
C {lab_pin.sym} 80 -100 0 0 {name=l14 sig_type=std_logic lab=p2}
C {lab_pin.sym} 120 -70 0 1 {name=l15 sig_type=std_logic lab=vocm}
C {lab_pin.sym} 120 -100 0 1 {name=l16 sig_type=std_logic lab=vss}
T {minimum charge, L = 1 um} 160 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -250 0 0 {name=MS3 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -280 0 1 {name=l17 sig_type=std_logic lab=tan}
C {lab_pin.sym} 380 -250 0 0 {name=l18 sig_type=std_logic lab=p2}
C {lab_pin.sym} 420 -220 0 1 {name=l19 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 -250 0 1 {name=l20 sig_type=std_logic lab=vss}
T {as MS1} 460 -270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=MS4 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l21 sig_type=std_logic lab=ban}
C {lab_pin.sym} 380 -100 0 0 {name=l22 sig_type=std_logic lab=p2}
C {lab_pin.sym} 420 -70 0 1 {name=l23 sig_type=std_logic lab=vocm}
C {lab_pin.sym} 420 -100 0 1 {name=l24 sig_type=std_logic lab=vss}
T {as MS2} 460 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -250 0 0 {name=MS5 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -280 0 1 {name=l25 sig_type=std_logic lab=tap}
C {lab_pin.sym} 680 -250 0 0 {name=l26 sig_type=std_logic lab=p1}
C {lab_pin.sym} 720 -220 0 1 {name=l27 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 720 -250 0 1 {name=l28 sig_type=std_logic lab=vss}
T {as MS1} 760 -270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -100 0 0 {name=MS6 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -130 0 1 {name=l29 sig_type=std_logic lab=bap}
C {lab_pin.sym} 680 -100 0 0 {name=l30 sig_type=std_logic lab=p1}
C {lab_pin.sym} 720 -70 0 1 {name=l31 sig_type=std_logic lab=fp}
C {lab_pin.sym} 720 -100 0 1 {name=l32 sig_type=std_logic lab=vss}
T {as MS2} 760 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -250 0 0 {name=MS7 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -280 0 1 {name=l33 sig_type=std_logic lab=tan}
C {lab_pin.sym} 980 -250 0 0 {name=l34 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1020 -220 0 1 {name=l35 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1020 -250 0 1 {name=l36 sig_type=std_logic lab=vss}
T {as MS1} 1060 -270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -100 0 0 {name=MS8 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=l37 sig_type=std_logic lab=ban}
C {lab_pin.sym} 980 -100 0 0 {name=l38 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1020 -70 0 1 {name=l39 sig_type=std_logic lab=fn}
C {lab_pin.sym} 1020 -100 0 1 {name=l40 sig_type=std_logic lab=vss}
T {as MS2} 1060 -120 0 0 0.25 0.25 {}
T {estimated loads} -900 100 0 0 0.3 0.3 {}
T {sg13_lv junction areas come from w and ng (ad, as, pd, ps left at 0)} -900 40 0 0 0.3 0.3 {}
C {capa.sym} -700 200 0 0 {name=CW1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -700 170 0 1 {name=l41 sig_type=std_logic lab=cmc}
C {lab_pin.sym} -700 230 0 1 {name=l42 sig_type=std_logic lab=vss}
T {estimated wire load} -640 180 0 0 0.25 0.25 {}
C {capa.sym} -400 200 0 0 {name=CW2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -400 170 0 1 {name=l43 sig_type=std_logic lab=bap}
C {lab_pin.sym} -400 230 0 1 {name=l44 sig_type=std_logic lab=vss}
T {estimated bottom plate} -340 180 0 0 0.25 0.25 {}
C {capa.sym} -100 200 0 0 {name=CW3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -100 170 0 1 {name=l45 sig_type=std_logic lab=ban}
C {lab_pin.sym} -100 230 0 1 {name=l46 sig_type=std_logic lab=vss}
T {estimated bottom plate} -40 180 0 0 0.25 0.25 {}
