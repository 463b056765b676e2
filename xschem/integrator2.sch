v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
integrator2.sch   second integrator with switches and reset
------------------------------------------------------------} -560 -440 0 0 0.3 0.3 {}
C {iopin.sym} -500 -380 0 1 {name=p1 lab=vdd}
C {iopin.sym} -500 -350 0 1 {name=p2 lab=vss}
C {iopin.sym} -500 -320 0 1 {name=p3 lab=ip}
C {iopin.sym} -500 -290 0 1 {name=p4 lab=in}
C {iopin.sym} -500 -260 0 1 {name=p5 lab=p1}
C {iopin.sym} -500 -230 0 1 {name=p6 lab=p1d}
C {iopin.sym} -500 -200 0 1 {name=p7 lab=p2}
C {iopin.sym} -500 -170 0 1 {name=p8 lab=p2d}
C {iopin.sym} -500 -140 0 1 {name=p9 lab=rst}
C {iopin.sym} -500 -110 0 1 {name=p10 lab=vcmi}
C {iopin.sym} -500 -80 0 1 {name=p11 lab=vocm}
C {iopin.sym} -500 -50 0 1 {name=p12 lab=ibias}
C {iopin.sym} -500 -20 0 1 {name=p13 lab=op}
C {iopin.sym} -500 10 0 1 {name=p14 lab=on}
C {iopin.sym} -500 40 0 1 {name=p15 lab=fp}
C {iopin.sym} -500 70 0 1 {name=p16 lab=fn}
C {integrator2_ota.sym} -200 -300 0 0 {name=xota}
C {lab_pin.sym} -280 -360 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 -340 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 -320 0 0 {name=l3 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -280 -300 0 0 {name=l4 sig_type=std_logic lab=inp}
C {lab_pin.sym} -280 -280 0 0 {name=l5 sig_type=std_logic lab=inn}
C {lab_pin.sym} -280 -260 0 0 {name=l6 sig_type=std_logic lab=op}
C {lab_pin.sym} -280 -240 0 0 {name=l7 sig_type=std_logic lab=on}
C {lab_pin.sym} -280 -220 0 0 {name=l8 sig_type=std_logic lab=ctrl}
C {lab_pin.sym} -280 -200 0 0 {name=l9 sig_type=std_logic lab=vbn}
C {integrator2_cmfb.sym} 60 -300 0 0 {name=xcmfb}
C {lab_pin.sym} -20 -360 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 -340 0 0 {name=l11 sig_type=std_logic lab=p1}
C {lab_pin.sym} -20 -320 0 0 {name=l12 sig_type=std_logic lab=p2}
C {lab_pin.sym} -20 -300 0 0 {name=l13 sig_type=std_logic lab=fp}
C {lab_pin.sym} -20 -280 0 0 {name=l14 sig_type=std_logic lab=fn}
C {lab_pin.sym} -20 -260 0 0 {name=l15 sig_type=std_logic lab=ctrl}
C {lab_pin.sym} -20 -240 0 0 {name=l16 sig_type=std_logic lab=vocm}
C {lab_pin.sym} -20 -220 0 0 {name=l17 sig_type=std_logic lab=vbn}
C {sg13g2_pr/cap_cmim.sym} 320 -300 0 0 {name=CSP model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=l18 sig_type=std_logic lab=bp}
C {lab_pin.sym} 320 -270 0 1 {name=l19 sig_type=std_logic lab=ap}
T {Cs2 1 pF} 350 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 580 -300 0 0 {name=CSN model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {lab_pin.sym} 580 -330 0 1 {name=l20 sig_type=std_logic lab=bn}
C {lab_pin.sym} 580 -270 0 1 {name=l21 sig_type=std_logic lab=an}
T {Cs2 1 pF} 610 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -300 0 0 {name=S1P l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -330 0 1 {name=l22 sig_type=std_logic lab=ip}
C {lab_pin.sym} 820 -300 0 0 {name=l23 sig_type=std_logic lab=p1d}
C {lab_pin.sym} 860 -270 0 1 {name=l24 sig_type=std_logic lab=ap}
C {lab_pin.sym} 860 -300 0 1 {name=l25 sig_type=std_logic lab=vss}
T {x1 up to 0.57 V, L = 1 um} 870 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -300 0 0 {name=S1N l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -330 0 1 {name=l26 sig_type=std_logic lab=in}
C {lab_pin.sym} 1080 -300 0 0 {name=l27 sig_type=std_logic lab=p1d}
C {lab_pin.sym} 1120 -270 0 1 {name=l28 sig_type=std_logic lab=an}
C {lab_pin.sym} 1120 -300 0 1 {name=l29 sig_type=std_logic lab=vss}
T {x1 up to 0.57 V, L = 1 um} 1130 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -100 0 0 {name=S2P l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -130 0 1 {name=l30 sig_type=std_logic lab=bp}
C {lab_pin.sym} -220 -100 0 0 {name=l31 sig_type=std_logic lab=p1}
C {lab_pin.sym} -180 -70 0 1 {name=l32 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} -180 -100 0 1 {name=l33 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -100 0 0 {name=S2N l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -130 0 1 {name=l34 sig_type=std_logic lab=bn}
C {lab_pin.sym} 40 -100 0 0 {name=l35 sig_type=std_logic lab=p1}
C {lab_pin.sym} 80 -70 0 1 {name=l36 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 80 -100 0 1 {name=l37 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -100 0 0 {name=S3P l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -130 0 1 {name=l38 sig_type=std_logic lab=ap}
C {lab_pin.sym} 300 -100 0 0 {name=l39 sig_type=std_logic lab=p2d}
C {lab_pin.sym} 340 -70 0 1 {name=l40 sig_type=std_logic lab=vocm}
C {lab_pin.sym} 340 -100 0 1 {name=l41 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -100 0 0 {name=S3N l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 -130 0 1 {name=l42 sig_type=std_logic lab=an}
C {lab_pin.sym} 560 -100 0 0 {name=l43 sig_type=std_logic lab=p2d}
C {lab_pin.sym} 600 -70 0 1 {name=l44 sig_type=std_logic lab=vocm}
C {lab_pin.sym} 600 -100 0 1 {name=l45 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -100 0 0 {name=S4P l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -130 0 1 {name=l46 sig_type=std_logic lab=bp}
C {lab_pin.sym} 820 -100 0 0 {name=l47 sig_type=std_logic lab=p2}
C {lab_pin.sym} 860 -70 0 1 {name=l48 sig_type=std_logic lab=inn}
C {lab_pin.sym} 860 -100 0 1 {name=l49 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -100 0 0 {name=S4N l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 1 {name=l50 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1080 -100 0 0 {name=l51 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1120 -70 0 1 {name=l52 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1120 -100 0 1 {name=l53 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} -200 100 0 0 {name=CIP model=cap_cmim w=25.77u l=25.77u m=2 spiceprefix=X}
C {lab_pin.sym} -200 70 0 1 {name=l54 sig_type=std_logic lab=inn}
C {lab_pin.sym} -200 130 0 1 {name=l55 sig_type=std_logic lab=fp}
T {Ci2 2 pF (2 units)} -170 140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 60 100 0 0 {name=CIN model=cap_cmim w=25.77u l=25.77u m=2 spiceprefix=X}
C {lab_pin.sym} 60 70 0 1 {name=l56 sig_type=std_logic lab=inp}
C {lab_pin.sym} 60 130 0 1 {name=l57 sig_type=std_logic lab=fn}
T {Ci2 2 pF (2 units)} 90 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 100 0 0 {name=R1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 70 0 1 {name=l58 sig_type=std_logic lab=op}
C {lab_pin.sym} 300 100 0 0 {name=l59 sig_type=std_logic lab=rst}
C {lab_pin.sym} 340 130 0 1 {name=l60 sig_type=std_logic lab=on}
C {lab_pin.sym} 340 100 0 1 {name=l61 sig_type=std_logic lab=vss}
T {reset, L = 1 um} 350 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 100 0 0 {name=R2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 70 0 1 {name=l62 sig_type=std_logic lab=inp}
C {lab_pin.sym} 560 100 0 0 {name=l63 sig_type=std_logic lab=rst}
C {lab_pin.sym} 600 130 0 1 {name=l64 sig_type=std_logic lab=inn}
C {lab_pin.sym} 600 100 0 1 {name=l65 sig_type=std_logic lab=vss}
T {reset, L = 1 um} 610 140 0 0 0.15 0.15 {}
C {capa.sym} 840 100 0 0 {name=CAP1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 840 70 0 1 {name=l66 sig_type=std_logic lab=ap}
C {lab_pin.sym} 840 130 0 1 {name=l67 sig_type=std_logic lab=vss}
C {capa.sym} 1100 100 0 0 {name=CAN1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1100 70 0 1 {name=l68 sig_type=std_logic lab=an}
C {lab_pin.sym} 1100 130 0 1 {name=l69 sig_type=std_logic lab=vss}
C {capa.sym} -200 300 0 0 {name=CFP m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -200 270 0 1 {name=l70 sig_type=std_logic lab=fp}
C {lab_pin.sym} -200 330 0 1 {name=l71 sig_type=std_logic lab=vss}
C {capa.sym} 60 300 0 0 {name=CFN m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 60 270 0 1 {name=l72 sig_type=std_logic lab=fn}
C {lab_pin.sym} 60 330 0 1 {name=l73 sig_type=std_logic lab=vss}
C {capa.sym} 320 300 0 0 {name=COP m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 320 270 0 1 {name=l74 sig_type=std_logic lab=op}
C {lab_pin.sym} 320 330 0 1 {name=l75 sig_type=std_logic lab=vss}
C {capa.sym} 580 300 0 0 {name=CON m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 580 270 0 1 {name=l76 sig_type=std_logic lab=on}
C {lab_pin.sym} 580 330 0 1 {name=l77 sig_type=std_logic lab=vss}
T {Junction areas: as, ad, ps and pd are left at 0, so the sg13_lv models compute them from w and ng} -560 540 0 0 0.2 0.2 {}
