v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
integrator1.sch   first integrator of the modulator
--------------------------------------------------------} -600 -1000 0 0 0.4 0.4 {}
C {iopin.sym} -1200 -900 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1200 -860 0 0 {name=p2 lab=vss}
C {ipin.sym} -1200 -820 0 0 {name=p3 lab=xp}
C {ipin.sym} -1200 -780 0 0 {name=p4 lab=xn}
C {ipin.sym} -1200 -740 0 0 {name=p5 lab=yp}
C {ipin.sym} -1200 -700 0 0 {name=p6 lab=yn}
C {ipin.sym} -1200 -660 0 0 {name=p7 lab=p1}
C {ipin.sym} -1200 -620 0 0 {name=p8 lab=p1d}
C {ipin.sym} -1200 -580 0 0 {name=p9 lab=p1x}
C {ipin.sym} -1200 -540 0 0 {name=p10 lab=p1y}
C {ipin.sym} -1200 -500 0 0 {name=p11 lab=p2}
C {ipin.sym} -1200 -460 0 0 {name=p12 lab=p2d}
C {ipin.sym} -1300 -460 0 0 {name=p21 lab=ch}
C {ipin.sym} -1300 -420 0 0 {name=p22 lab=chb}
C {ipin.sym} -1200 -420 0 0 {name=p13 lab=rst}
C {ipin.sym} -1200 -380 0 0 {name=p14 lab=vcmi}
C {ipin.sym} -1200 -340 0 0 {name=p15 lab=vocm}
C {iopin.sym} -1200 -300 0 0 {name=p16 lab=ibias}
C {opin.sym} -1200 -260 0 0 {name=p17 lab=op}
C {opin.sym} -1200 -220 0 0 {name=p18 lab=on}
C {iopin.sym} -1200 -180 0 0 {name=p19 lab=fp}
C {iopin.sym} -1200 -140 0 0 {name=p20 lab=fn}
T {input select, 0.25 um to pass 0.4 V} -800 -1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -900 0 0 {name=MX1 l=0.25u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 -930 0 1 {name=l1 sig_type=std_logic lab=xp}
C {lab_pin.sym} -820 -900 0 0 {name=l2 sig_type=std_logic lab=p1x}
C {lab_pin.sym} -780 -870 0 1 {name=l3 sig_type=std_logic lab=ap}
C {lab_pin.sym} -780 -900 0 1 {name=l4 sig_type=std_logic lab=vss}
T {small against the 10 kohm source} -740 -920 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -700 0 0 {name=MX2 l=0.25u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 -730 0 1 {name=l5 sig_type=std_logic lab=xn}
C {lab_pin.sym} -820 -700 0 0 {name=l6 sig_type=std_logic lab=p1x}
C {lab_pin.sym} -780 -670 0 1 {name=l7 sig_type=std_logic lab=an}
C {lab_pin.sym} -780 -700 0 1 {name=l8 sig_type=std_logic lab=vss}
T {as MX1} -740 -720 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -900 0 0 {name=MY1 l=0.25u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 -930 0 1 {name=l9 sig_type=std_logic lab=yn}
C {lab_pin.sym} -520 -900 0 0 {name=l10 sig_type=std_logic lab=p1y}
C {lab_pin.sym} -480 -870 0 1 {name=l11 sig_type=std_logic lab=ap}
C {lab_pin.sym} -480 -900 0 1 {name=l12 sig_type=std_logic lab=vss}
T {Y wires crossed} -440 -920 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -700 0 0 {name=MY2 l=0.25u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 -730 0 1 {name=l13 sig_type=std_logic lab=yp}
C {lab_pin.sym} -520 -700 0 0 {name=l14 sig_type=std_logic lab=p1y}
C {lab_pin.sym} -480 -670 0 1 {name=l15 sig_type=std_logic lab=an}
C {lab_pin.sym} -480 -700 0 1 {name=l16 sig_type=std_logic lab=vss}
T {as MX1} -440 -720 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -900 0 0 {name=MR1 l=0.25u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -930 0 1 {name=l17 sig_type=std_logic lab=ap}
C {lab_pin.sym} -220 -900 0 0 {name=l18 sig_type=std_logic lab=p2d}
C {lab_pin.sym} -180 -870 0 1 {name=l19 sig_type=std_logic lab=vcmx}
C {lab_pin.sym} -180 -900 0 1 {name=l20 sig_type=std_logic lab=vss}
T {as MX1, returns to the input CM} -140 -920 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -700 0 0 {name=MR2 l=0.25u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -730 0 1 {name=l21 sig_type=std_logic lab=an}
C {lab_pin.sym} -220 -700 0 0 {name=l22 sig_type=std_logic lab=p2d}
C {lab_pin.sym} -180 -670 0 1 {name=l23 sig_type=std_logic lab=vcmx}
C {lab_pin.sym} -180 -700 0 1 {name=l24 sig_type=std_logic lab=vss}
T {as MX1} -140 -720 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 100 -900 0 0 {name=CS1P model=cap_cmim w=63.25u l=63.25u m=1 spiceprefix=X}
C {lab_pin.sym} 100 -930 0 1 {name=l25 sig_type=std_logic lab=tp}
C {lab_pin.sym} 100 -870 0 1 {name=l26 sig_type=std_logic lab=ap}
T {Cs1, 6 pF (kT/C)} 160 -920 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 100 -650 0 0 {name=CS1N model=cap_cmim w=63.25u l=63.25u m=1 spiceprefix=X}
C {lab_pin.sym} 100 -680 0 1 {name=l27 sig_type=std_logic lab=tn}
C {lab_pin.sym} 100 -620 0 1 {name=l28 sig_type=std_logic lab=an}
T {as CS1P} 160 -670 0 0 0.25 0.25 {}
T {OTA side, 1 um against threshold roll-off} 400 -1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -900 0 0 {name=MT1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -930 0 1 {name=l29 sig_type=std_logic lab=tp}
C {lab_pin.sym} 380 -900 0 0 {name=l30 sig_type=std_logic lab=p1}
C {lab_pin.sym} 420 -870 0 1 {name=l31 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 420 -900 0 1 {name=l32 sig_type=std_logic lab=vss}
T {small to limit injection} 460 -920 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -700 0 0 {name=MT2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -730 0 1 {name=l33 sig_type=std_logic lab=tn}
C {lab_pin.sym} 380 -700 0 0 {name=l34 sig_type=std_logic lab=p1}
C {lab_pin.sym} 420 -670 0 1 {name=l35 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 420 -700 0 1 {name=l36 sig_type=std_logic lab=vss}
T {as MT1} 460 -720 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -900 0 0 {name=MS1 l=1u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -930 0 1 {name=l37 sig_type=std_logic lab=tp}
C {lab_pin.sym} 680 -900 0 0 {name=l38 sig_type=std_logic lab=p2}
C {lab_pin.sym} 720 -870 0 1 {name=l39 sig_type=std_logic lab=sump}
C {lab_pin.sym} 720 -900 0 1 {name=l40 sig_type=std_logic lab=vss}
T {a few ns with Cs1} 760 -920 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -700 0 0 {name=MS2 l=1u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -730 0 1 {name=l41 sig_type=std_logic lab=tn}
C {lab_pin.sym} 680 -700 0 0 {name=l42 sig_type=std_logic lab=p2}
C {lab_pin.sym} 720 -670 0 1 {name=l43 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 720 -700 0 1 {name=l44 sig_type=std_logic lab=vss}
T {as MS1} 760 -720 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -900 0 0 {name=CI1P model=cap_cmim w=100u l=100u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -930 0 1 {name=l45 sig_type=std_logic lab=sump}
C {lab_pin.sym} 1000 -870 0 1 {name=l46 sig_type=std_logic lab=fp}
T {Ci1, 15 pF} 1060 -920 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -650 0 0 {name=CI1N model=cap_cmim w=100u l=100u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -680 0 1 {name=l47 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 1000 -620 0 1 {name=l48 sig_type=std_logic lab=fn}
T {as CI1P} 1060 -670 0 0 0.25 0.25 {}
T {OTA input isolation} 900 -1000 0 0 0.3 0.3 {}
T {The OTA gates are cut off from the sum nodes from the fall of p2 to the rise of p1,
so the chopper swaps them holding the settled end of p2. Swapped just after p2d falls,
they carried the load's kick on x1 across the sum nodes and gave +0.5% of ratio error.} 900 -1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -900 0 0 {name=MIS1 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -930 0 1 {name=l108 sig_type=std_logic lab=sump}
C {lab_pin.sym} 1380 -900 0 0 {name=l109 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1420 -870 0 1 {name=l110 sig_type=std_logic lab=sumpi}
C {lab_pin.sym} 1420 -900 0 1 {name=l111 sig_type=std_logic lab=vss}
T {as the input chopper switches} 1460 -920 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -900 0 0 {name=MIS2 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -930 0 1 {name=l112 sig_type=std_logic lab=sump}
C {lab_pin.sym} 1680 -900 0 0 {name=l113 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1720 -870 0 1 {name=l114 sig_type=std_logic lab=sumpi}
C {lab_pin.sym} 1720 -900 0 1 {name=l115 sig_type=std_logic lab=vss}
T {as MIS1} 1760 -920 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -700 0 0 {name=MIS3 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -730 0 1 {name=l116 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 1380 -700 0 0 {name=l117 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1420 -670 0 1 {name=l118 sig_type=std_logic lab=sumni}
C {lab_pin.sym} 1420 -700 0 1 {name=l119 sig_type=std_logic lab=vss}
T {as MIS1} 1460 -720 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -700 0 0 {name=MIS4 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -730 0 1 {name=l120 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 1680 -700 0 0 {name=l121 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1720 -670 0 1 {name=l122 sig_type=std_logic lab=sumni}
C {lab_pin.sym} 1720 -700 0 1 {name=l123 sig_type=std_logic lab=vss}
T {as MIS1} 1760 -720 0 0 0.25 0.25 {}
T {reset} -800 -450 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -350 0 0 {name=MRO l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 -380 0 1 {name=l49 sig_type=std_logic lab=op}
C {lab_pin.sym} -820 -350 0 0 {name=l50 sig_type=std_logic lab=rst}
C {lab_pin.sym} -780 -320 0 1 {name=l51 sig_type=std_logic lab=on}
C {lab_pin.sym} -780 -350 0 1 {name=l52 sig_type=std_logic lab=vss}
T {passes 0.57 V at ss_cold} -740 -370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -350 0 0 {name=MRIP l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 -380 0 1 {name=l53 sig_type=std_logic lab=sump}
C {lab_pin.sym} -520 -350 0 0 {name=l54 sig_type=std_logic lab=rst}
C {lab_pin.sym} -480 -320 0 1 {name=l55 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} -480 -350 0 1 {name=l56 sig_type=std_logic lab=vss}
T {small, low injection} -440 -370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -200 0 0 {name=MRIN l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 -230 0 1 {name=l104 sig_type=std_logic lab=sumn}
C {lab_pin.sym} -520 -200 0 0 {name=l105 sig_type=std_logic lab=rst}
C {lab_pin.sym} -480 -170 0 1 {name=l106 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} -480 -200 0 1 {name=l107 sig_type=std_logic lab=vss}
T {as MRIP} -440 -220 0 0 0.25 0.25 {}
T {Both sum nodes go to vcmi during rst, not only to each other. The output common
mode is still settling when rst falls, and through Ci1 it drags the sum nodes,
which then recover only through the Cs1 charge each cycle.} 900 -450 0 0 0.2 0.2 {}
C {integrator1_ota.sym} 0 -300 0 0 {name=xota}
C {lab_pin.sym} -100 -300 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 -280 0 0 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} -100 -260 0 0 {name=l59 sig_type=std_logic lab=sumni}
C {lab_pin.sym} -100 -240 0 0 {name=l60 sig_type=std_logic lab=sumpi}
C {lab_pin.sym} -100 -220 0 0 {name=l61 sig_type=std_logic lab=op}
C {lab_pin.sym} -100 -200 0 0 {name=l62 sig_type=std_logic lab=on}
C {lab_pin.sym} -100 -180 0 0 {name=l63 sig_type=std_logic lab=cmc}
C {lab_pin.sym} -100 -160 0 0 {name=l64 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -100 -140 0 0 {name=l65 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -100 -120 0 0 {name=l200 sig_type=std_logic lab=ch}
C {lab_pin.sym} -100 -100 0 0 {name=l201 sig_type=std_logic lab=chb}
C {integrator1_cmfb.sym} 500 -300 0 0 {name=xcmfb}
C {lab_pin.sym} 400 -300 0 0 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 -280 0 0 {name=l67 sig_type=std_logic lab=fp}
C {lab_pin.sym} 400 -260 0 0 {name=l68 sig_type=std_logic lab=fn}
C {lab_pin.sym} 400 -240 0 0 {name=l69 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 400 -220 0 0 {name=l70 sig_type=std_logic lab=vocm}
C {lab_pin.sym} 400 -200 0 0 {name=l71 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 400 -180 0 0 {name=l72 sig_type=std_logic lab=p1}
C {lab_pin.sym} 400 -160 0 0 {name=l73 sig_type=std_logic lab=p2}
T {estimated loads, 1% bottom plate plus wiring} -800 0 0 0 0.3 0.3 {}
T {sg13_lv junction areas come from w and ng (ad, as, pd, ps left at 0)} -800 -60 0 0 0.3 0.3 {}
C {capa.sym} -800 150 0 0 {name=CB1 m=1 value=60f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -800 120 0 1 {name=l74 sig_type=std_logic lab=ap}
C {lab_pin.sym} -800 180 0 1 {name=l75 sig_type=std_logic lab=vss}
T {estimated load} -740 130 0 0 0.25 0.25 {}
C {capa.sym} -550 150 0 0 {name=CB2 m=1 value=60f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -550 120 0 1 {name=l76 sig_type=std_logic lab=an}
C {lab_pin.sym} -550 180 0 1 {name=l77 sig_type=std_logic lab=vss}
T {estimated load} -490 130 0 0 0.25 0.25 {}
C {capa.sym} -300 150 0 0 {name=CB3 m=1 value=150f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -300 120 0 1 {name=l78 sig_type=std_logic lab=fp}
C {lab_pin.sym} -300 180 0 1 {name=l79 sig_type=std_logic lab=vss}
T {estimated load} -240 130 0 0 0.25 0.25 {}
C {capa.sym} -50 150 0 0 {name=CB4 m=1 value=150f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -50 120 0 1 {name=l80 sig_type=std_logic lab=fn}
C {lab_pin.sym} -50 180 0 1 {name=l81 sig_type=std_logic lab=vss}
T {estimated load} 10 130 0 0 0.25 0.25 {}
C {capa.sym} 200 150 0 0 {name=CW1 m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 120 0 1 {name=l82 sig_type=std_logic lab=sump}
C {lab_pin.sym} 200 180 0 1 {name=l83 sig_type=std_logic lab=vss}
T {estimated load} 260 130 0 0 0.25 0.25 {}
C {capa.sym} -800 350 0 0 {name=CW2 m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -800 320 0 1 {name=l84 sig_type=std_logic lab=sumn}
C {lab_pin.sym} -800 380 0 1 {name=l85 sig_type=std_logic lab=vss}
T {estimated load} -740 330 0 0 0.25 0.25 {}
C {capa.sym} -550 350 0 0 {name=CW3 m=1 value=50f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -550 320 0 1 {name=l86 sig_type=std_logic lab=op}
C {lab_pin.sym} -550 380 0 1 {name=l87 sig_type=std_logic lab=vss}
T {estimated load} -490 330 0 0 0.25 0.25 {}
C {capa.sym} -300 350 0 0 {name=CW4 m=1 value=50f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -300 320 0 1 {name=l88 sig_type=std_logic lab=on}
C {lab_pin.sym} -300 380 0 1 {name=l89 sig_type=std_logic lab=vss}
T {estimated load} -240 330 0 0 0.25 0.25 {}
C {capa.sym} -50 350 0 0 {name=CW5 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -50 320 0 1 {name=l90 sig_type=std_logic lab=tp}
C {lab_pin.sym} -50 380 0 1 {name=l91 sig_type=std_logic lab=vss}
T {estimated load} 10 330 0 0 0.25 0.25 {}
C {capa.sym} 200 350 0 0 {name=CW6 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 320 0 1 {name=l92 sig_type=std_logic lab=tn}
C {lab_pin.sym} 200 380 0 1 {name=l93 sig_type=std_logic lab=vss}
T {estimated load} 260 330 0 0 0.25 0.25 {}
T {input common-mode reference} -800 550 0 0 0.3 0.3 {}
T {Cs1 input plates return to vcmx, the mean of the four inputs, so the OTA input
common mode settles at vcmi whatever the source common mode. Equal arms scale X and Y
by the same factor, so B is unchanged. The arms are kept at 250 kohm because vcmx is
the only common-mode reference of the sum nodes in p2. At 1.5 Mohm the recovery after
reset had a time constant of about 15 us instead of 6 us.} -800 590 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -800 750 0 0 {name=RA1 w=1u l=176u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -800 720 0 1 {name=l94 sig_type=std_logic lab=xp}
C {lab_pin.sym} -800 780 0 1 {name=l95 sig_type=std_logic lab=vcmx}
T {250 kohm, 4% load on 10 kohm} -770 790 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} -550 750 0 0 {name=RA2 w=1u l=176u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -550 720 0 1 {name=l96 sig_type=std_logic lab=xn}
C {lab_pin.sym} -550 780 0 1 {name=l97 sig_type=std_logic lab=vcmx}
T {as RA1} -520 790 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} -300 750 0 0 {name=RA3 w=1u l=176u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 720 0 1 {name=l98 sig_type=std_logic lab=yp}
C {lab_pin.sym} -300 780 0 1 {name=l99 sig_type=std_logic lab=vcmx}
T {as RA1} -270 790 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} -50 750 0 0 {name=RA4 w=1u l=176u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -50 720 0 1 {name=l100 sig_type=std_logic lab=yn}
C {lab_pin.sym} -50 780 0 1 {name=l101 sig_type=std_logic lab=vcmx}
T {as RA1} -20 790 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 200 750 0 0 {name=CMX model=cap_cmim w=45u l=45u m=1 spiceprefix=X}
C {lab_pin.sym} 200 720 0 1 {name=l102 sig_type=std_logic lab=vcmx}
C {lab_pin.sym} 200 780 0 1 {name=l103 sig_type=std_logic lab=vss}
T {3 pF, bottom plate on vss, so no extra load} 230 790 0 0 0.25 0.25 {}
