v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
integrator1_ota.sch   PMOS-input folded-cascode OTA
--------------------------------------------------------} -600 -1000 0 0 0.4 0.4 {}
C {iopin.sym} -900 -800 0 0 {name=p1 lab=vdd}
C {iopin.sym} -900 -760 0 0 {name=p2 lab=vss}
C {ipin.sym} -900 -720 0 0 {name=p3 lab=inp}
C {ipin.sym} -900 -680 0 0 {name=p4 lab=inn}
C {opin.sym} -900 -640 0 0 {name=p5 lab=op}
C {opin.sym} -900 -600 0 0 {name=p6 lab=on}
C {ipin.sym} -900 -560 0 0 {name=p7 lab=cmc}
C {iopin.sym} -900 -520 0 0 {name=p8 lab=ibias}
C {opin.sym} -900 -480 0 0 {name=p9 lab=vbn}
C {ipin.sym} -900 -440 0 0 {name=p10 lab=ch}
C {ipin.sym} -900 -400 0 0 {name=p11 lab=chb}
T {ibias1 of 10 uA at tt makes each 4u/2u unit 1.25 uA (6.0 to 11.4 uA over the corners)} -900 -380 0 0 0.3 0.3 {}
T {sg13_lv junction areas come from w and ng (ad, as, pd, ps left at 0)} -900 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -600 0 0 {name=MPR l=2u w=4u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 -570 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -620 -600 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -580 -630 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -580 -600 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {ibias diode, eight units: current for ss_cold settling, headroom at ss_hot} -540 -620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -600 0 0 {name=MPT l=2u w=4u ng=1 m=28 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -570 0 1 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} -320 -600 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -280 -630 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 -600 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {tail 35 uA} -240 -620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -350 0 0 {name=MP1 l=1.5u w=140u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -320 0 1 {name=l9 sig_type=std_logic lab=xa}
C {lab_pin.sym} -420 -350 0 0 {name=l10 sig_type=std_logic lab=ga}
C {lab_pin.sym} -380 -380 0 1 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} -380 -350 0 1 {name=l12 sig_type=std_logic lab=tail}
T {input pair, 210 um^2 (flicker), gm 235 uS at ss_hot} -340 -370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -350 0 0 {name=MP2 l=1.5u w=140u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -320 0 1 {name=l13 sig_type=std_logic lab=xb}
C {lab_pin.sym} -120 -350 0 0 {name=l14 sig_type=std_logic lab=gb}
C {lab_pin.sym} -80 -380 0 1 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} -80 -350 0 1 {name=l16 sig_type=std_logic lab=tail}
T {matched half of MP1} -40 -370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 100 0 0 {name=MN1 l=4u w=44u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 70 0 1 {name=l17 sig_type=std_logic lab=xa}
C {lab_pin.sym} -420 100 0 0 {name=l18 sig_type=std_logic lab=cmc}
C {lab_pin.sym} -380 130 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 100 0 1 {name=l20 sig_type=std_logic lab=vss}
T {sink, 176 um^2 (flicker, low Vdsat)} -340 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 100 0 0 {name=MN2 l=4u w=44u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 70 0 1 {name=l21 sig_type=std_logic lab=xb}
C {lab_pin.sym} -120 100 0 0 {name=l22 sig_type=std_logic lab=cmc}
C {lab_pin.sym} -80 130 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 100 0 1 {name=l24 sig_type=std_logic lab=vss}
T {matched half of MN1} -40 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MNC1 l=1u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l25 sig_type=std_logic lab=op}
C {lab_pin.sym} 180 0 0 0 {name=l26 sig_type=std_logic lab=gba}
C {lab_pin.sym} 220 30 0 1 {name=l27 sig_type=std_logic lab=sa}
C {lab_pin.sym} 220 0 0 1 {name=l28 sig_type=std_logic lab=vss}
T {boosted cascode, small gate for a fast boost loop} 260 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MNC2 l=1u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l29 sig_type=std_logic lab=on}
C {lab_pin.sym} 480 0 0 0 {name=l30 sig_type=std_logic lab=gbb}
C {lab_pin.sym} 520 30 0 1 {name=l31 sig_type=std_logic lab=sb}
C {lab_pin.sym} 520 0 0 1 {name=l32 sig_type=std_logic lab=vss}
T {matched half of MNC1} 560 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -250 0 0 {name=MPC1 l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -220 0 1 {name=l33 sig_type=std_logic lab=op}
C {lab_pin.sym} 180 -250 0 0 {name=l34 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 220 -280 0 1 {name=l35 sig_type=std_logic lab=ya}
C {lab_pin.sym} 220 -250 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {PMOS cascode} 260 -270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -250 0 0 {name=MPC2 l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -220 0 1 {name=l37 sig_type=std_logic lab=on}
C {lab_pin.sym} 480 -250 0 0 {name=l38 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 520 -280 0 1 {name=l39 sig_type=std_logic lab=yb}
C {lab_pin.sym} 520 -250 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {matched half of MPC1} 560 -270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -500 0 0 {name=MPS1 l=4u w=4u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -470 0 1 {name=l41 sig_type=std_logic lab=ya}
C {lab_pin.sym} 180 -500 0 0 {name=l42 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 220 -530 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -500 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {output source, 10 uA, 4 um long units to cut its flicker fourfold} 260 -520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -500 0 0 {name=MPS2 l=4u w=4u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -470 0 1 {name=l45 sig_type=std_logic lab=yb}
C {lab_pin.sym} 480 -500 0 0 {name=l46 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 520 -530 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 -500 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {matched half of MPS1} 560 -520 0 0 0.25 0.25 {}
T {cascode and sink references} 900 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -600 0 0 {name=MPA l=2u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -570 0 1 {name=l49 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 880 -600 0 0 {name=l50 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 920 -630 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -600 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {2.5 uA} 960 -620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -300 0 0 {name=MNAC l=3u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -330 0 1 {name=l53 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 880 -300 0 0 {name=l54 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 920 -270 0 1 {name=l55 sig_type=std_logic lab=na}
C {lab_pin.sym} 920 -300 0 1 {name=l56 sig_type=std_logic lab=vss}
T {cascode replica, sets na} 960 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -150 0 0 {name=MNA l=4u w=3.7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -180 0 1 {name=l57 sig_type=std_logic lab=na}
C {lab_pin.sym} 880 -150 0 0 {name=l58 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 920 -120 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 -150 0 1 {name=l60 sig_type=std_logic lab=vss}
T {sink replica, 2 of 22 fingers, width set for out CM} 960 -170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -600 0 0 {name=MPB l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -570 0 1 {name=l61 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1180 -600 0 0 {name=l62 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1220 -630 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -600 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {1.25 uA} 1260 -620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -300 0 0 {name=MNB l=6u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=l65 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1180 -300 0 0 {name=l66 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1220 -270 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 -300 0 1 {name=l68 sig_type=std_logic lab=vss}
T {sets the fold-node voltage} 1260 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -600 0 0 {name=MPCT l=2u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -570 0 1 {name=l69 sig_type=std_logic lab=pm}
C {lab_pin.sym} 1480 -600 0 0 {name=l70 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1520 -630 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 -600 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {source replica at half current, triode} 1560 -620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -450 0 0 {name=MPCB l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -420 0 1 {name=l73 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1480 -450 0 0 {name=l74 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1520 -480 0 1 {name=l75 sig_type=std_logic lab=pm}
C {lab_pin.sym} 1520 -450 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {cascode replica at 8x density} 1560 -470 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -300 0 0 {name=MNCB l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -330 0 1 {name=l77 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1480 -300 0 0 {name=l78 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1520 -270 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 -300 0 1 {name=l80 sig_type=std_logic lab=vss}
T {about 1.25 uA} 1560 -320 0 0 0.25 0.25 {}
T {cascode gain boost, one amplifier a side} 900 100 0 0 0.3 0.3 {}
T {Each amplifier holds its fold node at na, the drain of the sink replica, so the low
output keeps the cascode out of triode. The pair is PMOS because na sits near 0.2 V.} 900 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=MBTA l=2u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 300 0 0 {name=l101 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 920 330 0 1 {name=l102 sig_type=std_logic lab=bta}
C {lab_pin.sym} 920 300 0 1 {name=l103 sig_type=std_logic lab=vdd}
T {tail 2.5 uA, so that the boost doublet settles at ss_cold} 940 280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 450 0 0 {name=MBIA l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 420 0 1 {name=l104 sig_type=std_logic lab=bta}
C {lab_pin.sym} 880 450 0 0 {name=l105 sig_type=std_logic lab=sa}
C {lab_pin.sym} 920 480 0 1 {name=l106 sig_type=std_logic lab=gba}
C {lab_pin.sym} 920 450 0 1 {name=l107 sig_type=std_logic lab=bta}
T {senses its own cascode source, behind the chopper} 940 430 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 450 0 0 {name=MBRA l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1170 420 0 1 {name=l108 sig_type=std_logic lab=bta}
C {lab_pin.sym} 1130 450 0 0 {name=l109 sig_type=std_logic lab=na}
C {lab_pin.sym} 1170 480 0 1 {name=l110 sig_type=std_logic lab=bda}
C {lab_pin.sym} 1170 450 0 1 {name=l111 sig_type=std_logic lab=bta}
T {reference input} 1190 430 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 650 0 0 {name=MBMA l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 620 0 1 {name=l112 sig_type=std_logic lab=gba}
C {lab_pin.sym} 880 650 0 0 {name=l113 sig_type=std_logic lab=bda}
C {lab_pin.sym} 920 680 0 1 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 650 0 1 {name=l115 sig_type=std_logic lab=vss}
T {mirror output} 940 630 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 650 0 0 {name=MBDA l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 620 0 1 {name=l116 sig_type=std_logic lab=bda}
C {lab_pin.sym} 1130 650 0 0 {name=l117 sig_type=std_logic lab=bda}
C {lab_pin.sym} 1170 680 0 1 {name=l118 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1170 650 0 1 {name=l119 sig_type=std_logic lab=vss}
T {mirror diode} 1190 630 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 300 0 0 {name=MBTB l=2u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 300 0 0 {name=l121 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1520 330 0 1 {name=l122 sig_type=std_logic lab=btb}
C {lab_pin.sym} 1520 300 0 1 {name=l123 sig_type=std_logic lab=vdd}
T {as MBTA} 1540 280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 450 0 0 {name=MBIB l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 420 0 1 {name=l124 sig_type=std_logic lab=btb}
C {lab_pin.sym} 1480 450 0 0 {name=l125 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1520 480 0 1 {name=l126 sig_type=std_logic lab=gbb}
C {lab_pin.sym} 1520 450 0 1 {name=l127 sig_type=std_logic lab=btb}
T {as MBIA} 1540 430 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 450 0 0 {name=MBRB l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 420 0 1 {name=l128 sig_type=std_logic lab=btb}
C {lab_pin.sym} 1730 450 0 0 {name=l129 sig_type=std_logic lab=na}
C {lab_pin.sym} 1770 480 0 1 {name=l130 sig_type=std_logic lab=bdb}
C {lab_pin.sym} 1770 450 0 1 {name=l131 sig_type=std_logic lab=btb}
T {as MBRA} 1790 430 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 650 0 0 {name=MBMB l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 620 0 1 {name=l132 sig_type=std_logic lab=gbb}
C {lab_pin.sym} 1480 650 0 0 {name=l133 sig_type=std_logic lab=bdb}
C {lab_pin.sym} 1520 680 0 1 {name=l134 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 650 0 1 {name=l135 sig_type=std_logic lab=vss}
T {as MBMA} 1540 630 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 650 0 0 {name=MBDB l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 620 0 1 {name=l136 sig_type=std_logic lab=bdb}
C {lab_pin.sym} 1730 650 0 0 {name=l137 sig_type=std_logic lab=bdb}
C {lab_pin.sym} 1770 680 0 1 {name=l138 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1770 650 0 1 {name=l139 sig_type=std_logic lab=vss}
T {as MBDA} 1790 630 0 0 0.25 0.25 {}
T {chopper at fs/2, ch and chb never overlap} -900 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 400 0 0 {name=MCI1 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -880 370 0 1 {name=l200 sig_type=std_logic lab=inn}
C {lab_pin.sym} -920 400 0 0 {name=l201 sig_type=std_logic lab=ch}
C {lab_pin.sym} -880 430 0 1 {name=l202 sig_type=std_logic lab=ga}
C {lab_pin.sym} -880 400 0 1 {name=l203 sig_type=std_logic lab=vss}
T {input chopper, W/L 38 puts the pole with 1.7 pF far above crossover} -860 380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 400 0 0 {name=MCI2 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 370 0 1 {name=l204 sig_type=std_logic lab=inp}
C {lab_pin.sym} -620 400 0 0 {name=l205 sig_type=std_logic lab=ch}
C {lab_pin.sym} -580 430 0 1 {name=l206 sig_type=std_logic lab=gb}
C {lab_pin.sym} -580 400 0 1 {name=l207 sig_type=std_logic lab=vss}
T {as MCI1} -560 380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 400 0 0 {name=MCI3 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 370 0 1 {name=l208 sig_type=std_logic lab=inn}
C {lab_pin.sym} -320 400 0 0 {name=l209 sig_type=std_logic lab=chb}
C {lab_pin.sym} -280 430 0 1 {name=l210 sig_type=std_logic lab=gb}
C {lab_pin.sym} -280 400 0 1 {name=l211 sig_type=std_logic lab=vss}
T {as MCI1} -260 380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MCI4 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l212 sig_type=std_logic lab=inp}
C {lab_pin.sym} -20 400 0 0 {name=l213 sig_type=std_logic lab=chb}
C {lab_pin.sym} 20 430 0 1 {name=l214 sig_type=std_logic lab=ga}
C {lab_pin.sym} 20 400 0 1 {name=l215 sig_type=std_logic lab=vss}
T {as MCI1} 40 380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 600 0 0 {name=MCO1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -880 570 0 1 {name=l216 sig_type=std_logic lab=xa}
C {lab_pin.sym} -920 600 0 0 {name=l217 sig_type=std_logic lab=ocha}
C {lab_pin.sym} -880 630 0 1 {name=l218 sig_type=std_logic lab=sa}
C {lab_pin.sym} -880 600 0 1 {name=l219 sig_type=std_logic lab=vss}
T {output chopper, W/L 62 drops under 5 mV at the full sink current} -860 580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 600 0 0 {name=MCO2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 570 0 1 {name=l220 sig_type=std_logic lab=xb}
C {lab_pin.sym} -620 600 0 0 {name=l221 sig_type=std_logic lab=ocha}
C {lab_pin.sym} -580 630 0 1 {name=l222 sig_type=std_logic lab=sb}
C {lab_pin.sym} -580 600 0 1 {name=l223 sig_type=std_logic lab=vss}
T {as MCO1} -560 580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 600 0 0 {name=MCO3 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 570 0 1 {name=l224 sig_type=std_logic lab=xa}
C {lab_pin.sym} -320 600 0 0 {name=l225 sig_type=std_logic lab=ochb}
C {lab_pin.sym} -280 630 0 1 {name=l226 sig_type=std_logic lab=sb}
C {lab_pin.sym} -280 600 0 1 {name=l227 sig_type=std_logic lab=vss}
T {as MCO1} -260 580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MCO4 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l228 sig_type=std_logic lab=xb}
C {lab_pin.sym} -20 600 0 0 {name=l229 sig_type=std_logic lab=ochb}
C {lab_pin.sym} 20 630 0 1 {name=l230 sig_type=std_logic lab=sa}
C {lab_pin.sym} 20 600 0 1 {name=l231 sig_type=std_logic lab=vss}
T {as MCO1} 40 580 0 0 0.25 0.25 {}
T {The output chopper closes while ch and chb are both low, so the fold nodes never float} -900 800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 900 0 0 {name=MIPA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -880 930 0 1 {name=l300 sig_type=std_logic lab=ocha}
C {lab_pin.sym} -920 900 0 0 {name=l301 sig_type=std_logic lab=chb}
C {lab_pin.sym} -880 870 0 1 {name=l302 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -880 900 0 1 {name=l303 sig_type=std_logic lab=vdd}
T {inverter for MCO1 and MCO2, about 1 ns into 40 fF} -860 880 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 1000 0 0 {name=MINA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -880 970 0 1 {name=l304 sig_type=std_logic lab=ocha}
C {lab_pin.sym} -920 1000 0 0 {name=l305 sig_type=std_logic lab=chb}
C {lab_pin.sym} -880 1030 0 1 {name=l306 sig_type=std_logic lab=vss}
C {lab_pin.sym} -880 1000 0 1 {name=l307 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 900 0 0 {name=MIPB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 930 0 1 {name=l308 sig_type=std_logic lab=ochb}
C {lab_pin.sym} -620 900 0 0 {name=l309 sig_type=std_logic lab=ch}
C {lab_pin.sym} -580 870 0 1 {name=l310 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -580 900 0 1 {name=l311 sig_type=std_logic lab=vdd}
T {as MIPA, for MCO3 and MCO4} -560 880 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 1000 0 0 {name=MINB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 970 0 1 {name=l312 sig_type=std_logic lab=ochb}
C {lab_pin.sym} -620 1000 0 0 {name=l313 sig_type=std_logic lab=ch}
C {lab_pin.sym} -580 1030 0 1 {name=l314 sig_type=std_logic lab=vss}
C {lab_pin.sym} -580 1000 0 1 {name=l315 sig_type=std_logic lab=vss}
