v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
ffsum.sch   passive feed-forward sum
------------------------------------------------------------} -420 -220 0 0 0.3 0.3 {}
C {iopin.sym} -360 -40 0 0 {name=p1 lab=vss}
C {ipin.sym} -360 -10 0 0 {name=p2 lab=x1p}
C {ipin.sym} -360 20 0 0 {name=p3 lab=x1n}
C {ipin.sym} -360 50 0 0 {name=p4 lab=x2p}
C {ipin.sym} -360 80 0 0 {name=p5 lab=x2n}
C {ipin.sym} -360 110 0 0 {name=p6 lab=p1}
C {ipin.sym} -360 140 0 0 {name=p7 lab=p2d}
C {ipin.sym} -360 170 0 0 {name=p8 lab=vcmi}
C {ipin.sym} -360 200 0 0 {name=p9 lab=vocm}
C {opin.sym} -360 230 0 0 {name=p10 lab=sp}
C {opin.sym} -360 260 0 0 {name=p11 lab=sn}
T {feed-forward capacitors} 240 20 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 300 120 0 0 {name=C1 model=cap_cmim w=12.85e-6 l=12.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 90 0 1 {name=l1 lab=sp}
C {lab_pin.sym} 300 150 0 1 {name=l2 lab=a1p}
T {Cf1 0.25 pF, bottom plate on the driven side} 340 160 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 720 120 0 0 {name=C2 model=cap_cmim w=12.85e-6 l=12.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 90 0 1 {name=l3 lab=sn}
C {lab_pin.sym} 720 150 0 1 {name=l4 lab=a1n}
T {as C1} 760 160 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1140 120 0 0 {name=C3 model=cap_cmim w=12.85e-6 l=12.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1140 90 0 1 {name=l5 lab=sp}
C {lab_pin.sym} 1140 150 0 1 {name=l6 lab=a2p}
T {Cf2 0.25 pF} 1180 160 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1560 120 0 0 {name=C4 model=cap_cmim w=12.85e-6 l=12.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 90 0 1 {name=l7 lab=sn}
C {lab_pin.sym} 1560 150 0 1 {name=l8 lab=a2n}
T {as C3} 1600 160 0 0 0.18 0.18 {layer=8}
T {integrating phase} 240 280 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 380 0 0 {name=M1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 350 0 1 {name=l9 lab=a1p}
C {lab_pin.sym} 280 380 0 0 {name=l10 lab=p2d}
C {lab_pin.sym} 320 410 0 1 {name=l11 lab=x1p}
C {lab_pin.sym} 320 380 0 1 {name=l12 lab=vss}
T {L 1 um keeps 0.12 V overdrive at 0.57 V, ss, -40 C} 340 420 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 380 0 0 {name=M2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 350 0 1 {name=l13 lab=a1n}
C {lab_pin.sym} 700 380 0 0 {name=l14 lab=p2d}
C {lab_pin.sym} 740 410 0 1 {name=l15 lab=x1n}
C {lab_pin.sym} 740 380 0 1 {name=l16 lab=vss}
T {as M1} 760 420 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 380 0 0 {name=M3 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 350 0 1 {name=l17 lab=a2p}
C {lab_pin.sym} 1120 380 0 0 {name=l18 lab=p2d}
C {lab_pin.sym} 1160 410 0 1 {name=l19 lab=x2p}
C {lab_pin.sym} 1160 380 0 1 {name=l20 lab=vss}
T {as M1} 1180 420 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 380 0 0 {name=M4 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 350 0 1 {name=l21 lab=a2n}
C {lab_pin.sym} 1540 380 0 0 {name=l22 lab=p2d}
C {lab_pin.sym} 1580 410 0 1 {name=l23 lab=x2n}
C {lab_pin.sym} 1580 380 0 1 {name=l24 lab=vss}
T {as M1} 1600 420 0 0 0.18 0.18 {layer=8}
T {sampling phase reset} 240 540 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 640 0 0 {name=M5 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 610 0 1 {name=l25 lab=a1p}
C {lab_pin.sym} 280 640 0 0 {name=l26 lab=p1}
C {lab_pin.sym} 320 670 0 1 {name=l27 lab=vocm}
C {lab_pin.sym} 320 640 0 1 {name=l28 lab=vss}
T {vocm up to 0.55 V, L 1 um} 340 680 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 640 0 0 {name=M6 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 610 0 1 {name=l29 lab=a1n}
C {lab_pin.sym} 700 640 0 0 {name=l30 lab=p1}
C {lab_pin.sym} 740 670 0 1 {name=l31 lab=vocm}
C {lab_pin.sym} 740 640 0 1 {name=l32 lab=vss}
T {as M5} 760 680 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 640 0 0 {name=M7 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 610 0 1 {name=l33 lab=a2p}
C {lab_pin.sym} 1120 640 0 0 {name=l34 lab=p1}
C {lab_pin.sym} 1160 670 0 1 {name=l35 lab=vocm}
C {lab_pin.sym} 1160 640 0 1 {name=l36 lab=vss}
T {as M5} 1180 680 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 640 0 0 {name=M8 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 610 0 1 {name=l37 lab=a2n}
C {lab_pin.sym} 1540 640 0 0 {name=l38 lab=p1}
C {lab_pin.sym} 1580 670 0 1 {name=l39 lab=vocm}
C {lab_pin.sym} 1580 640 0 1 {name=l40 lab=vss}
T {as M5} 1600 680 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=M9 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 870 0 1 {name=l41 lab=sp}
C {lab_pin.sym} 280 900 0 0 {name=l42 lab=p1}
C {lab_pin.sym} 320 930 0 1 {name=l43 lab=vcmi}
C {lab_pin.sym} 320 900 0 1 {name=l44 lab=vss}
T {vcmi 0.28 V at most, L 0.3 um} 340 940 0 0 0.18 0.18 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 900 0 0 {name=M10 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 870 0 1 {name=l45 lab=sn}
C {lab_pin.sym} 700 900 0 0 {name=l46 lab=p1}
C {lab_pin.sym} 740 930 0 1 {name=l47 lab=vcmi}
C {lab_pin.sym} 740 900 0 1 {name=l48 lab=vss}
T {as M9} 760 940 0 0 0.18 0.18 {layer=8}
T {estimated loads} 240 1060 0 0 0.35 0.35 {}
C {capa.sym} 300 1160 0 0 {name=C5 value=2.5f m=1}
C {lab_pin.sym} 300 1130 0 1 {name=l49 lab=a1p}
C {lab_pin.sym} 300 1190 0 1 {name=l50 lab=vss}
T {estimated bottom-plate load, 1% of Cf} 340 1200 0 0 0.18 0.18 {layer=8}
C {capa.sym} 720 1160 0 0 {name=C6 value=2.5f m=1}
C {lab_pin.sym} 720 1130 0 1 {name=l51 lab=a1n}
C {lab_pin.sym} 720 1190 0 1 {name=l52 lab=vss}
T {estimated bottom-plate load, 1% of Cf} 760 1200 0 0 0.18 0.18 {layer=8}
C {capa.sym} 1140 1160 0 0 {name=C7 value=2.5f m=1}
C {lab_pin.sym} 1140 1130 0 1 {name=l53 lab=a2p}
C {lab_pin.sym} 1140 1190 0 1 {name=l54 lab=vss}
T {estimated bottom-plate load, 1% of Cf} 1180 1200 0 0 0.18 0.18 {layer=8}
C {capa.sym} 1560 1160 0 0 {name=C8 value=2.5f m=1}
C {lab_pin.sym} 1560 1130 0 1 {name=l55 lab=a2n}
C {lab_pin.sym} 1560 1190 0 1 {name=l56 lab=vss}
T {estimated bottom-plate load, 1% of Cf} 1600 1200 0 0 0.18 0.18 {layer=8}
C {capa.sym} 300 1420 0 0 {name=C9 value=5f m=1}
C {lab_pin.sym} 300 1390 0 1 {name=l57 lab=sp}
C {lab_pin.sym} 300 1450 0 1 {name=l58 lab=vss}
T {estimated wire load} 340 1460 0 0 0.18 0.18 {layer=8}
C {capa.sym} 720 1420 0 0 {name=C10 value=5f m=1}
C {lab_pin.sym} 720 1390 0 1 {name=l59 lab=sn}
C {lab_pin.sym} 720 1450 0 1 {name=l60 lab=vss}
T {estimated wire load} 760 1460 0 0 0.18 0.18 {layer=8}
T {as, ad, ps and pd are left at 0, so the kit model derives them from w and ng} -420 -120 0 0 0.2 0.2 {layer=8}
