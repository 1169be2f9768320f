v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd25}
C {iopin.sym} -400 30 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 60 0 0 {name=p3 lab=itune}
C {iopin.sym} -400 90 0 0 {name=p4 lab=bias_osc}
C {ipin.sym} -400 120 0 0 {name=p5 lab=start}
C {iopin.sym} -400 150 0 0 {name=p6 lab=ramp1}
C {iopin.sym} -400 180 0 0 {name=p7 lab=ramp2}
C {iopin.sym} -400 210 0 0 {name=p8 lab=ramp3}
C {iopin.sym} -400 240 0 0 {name=p9 lab=ramp4}
T {timing capacitors} 0 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=8.5u l=8.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=ramp1}
T {at least half of band 0's node, against vdd25 so the levels ride on the supply} 130 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 140 0 0 {name=C2 model=cap_cmim w=8.5u l=8.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 110 0 0 {name=l3 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 0 170 0 1 {name=l4 sig_type=std_logic lab=ramp2}
C {sg13g2_pr/cap_cmim.sym} 0 280 0 0 {name=C3 model=cap_cmim w=8.5u l=8.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 250 0 0 {name=l5 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 0 310 0 1 {name=l6 sig_type=std_logic lab=ramp3}
C {sg13g2_pr/cap_cmim.sym} 0 420 0 0 {name=C4 model=cap_cmim w=8.5u l=8.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 390 0 0 {name=l7 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 0 450 0 1 {name=l8 sig_type=std_logic lab=ramp4}
T {charging pairs} 520 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 520 0 0 0 {name=Qch1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 -30 0 1 {name=l9 sig_type=std_logic lab=ramp1}
C {lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=thr}
C {lab_pin.sym} 540 30 0 1 {name=l11 sig_type=std_logic lab=em1}
C {lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {single emitter keeps the ramp node small} 650 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 520 140 0 0 {name=Qdu1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 110 0 1 {name=l13 sig_type=std_logic lab=dump1}
C {lab_pin.sym} 500 140 0 0 {name=l14 sig_type=std_logic lab=ramp4}
C {lab_pin.sym} 540 170 0 1 {name=l15 sig_type=std_logic lab=em1}
C {lab_pin.sym} 540 140 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 520 280 0 0 {name=Qch2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 250 0 1 {name=l17 sig_type=std_logic lab=ramp2}
C {lab_pin.sym} 500 280 0 0 {name=l18 sig_type=std_logic lab=thr}
C {lab_pin.sym} 540 310 0 1 {name=l19 sig_type=std_logic lab=em2}
C {lab_pin.sym} 540 280 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 520 420 0 0 {name=Qdu2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 390 0 1 {name=l21 sig_type=std_logic lab=dump2}
C {lab_pin.sym} 500 420 0 0 {name=l22 sig_type=std_logic lab=ramp1}
C {lab_pin.sym} 540 450 0 1 {name=l23 sig_type=std_logic lab=em2}
C {lab_pin.sym} 540 420 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 520 560 0 0 {name=Qch3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 530 0 1 {name=l25 sig_type=std_logic lab=ramp3}
C {lab_pin.sym} 500 560 0 0 {name=l26 sig_type=std_logic lab=thr}
C {lab_pin.sym} 540 590 0 1 {name=l27 sig_type=std_logic lab=em3}
C {lab_pin.sym} 540 560 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 520 700 0 0 {name=Qdu3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 670 0 1 {name=l29 sig_type=std_logic lab=dump3}
C {lab_pin.sym} 500 700 0 0 {name=l30 sig_type=std_logic lab=ramp2}
C {lab_pin.sym} 540 730 0 1 {name=l31 sig_type=std_logic lab=em3}
C {lab_pin.sym} 540 700 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 520 840 0 0 {name=Qch4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 810 0 1 {name=l33 sig_type=std_logic lab=ramp4}
C {lab_pin.sym} 500 840 0 0 {name=l34 sig_type=std_logic lab=thr}
C {lab_pin.sym} 540 870 0 1 {name=l35 sig_type=std_logic lab=em4}
C {lab_pin.sym} 540 840 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 520 980 0 0 {name=Qdu4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 950 0 1 {name=l37 sig_type=std_logic lab=dump4}
C {lab_pin.sym} 500 980 0 0 {name=l38 sig_type=std_logic lab=ramp3}
C {lab_pin.sym} 540 1010 0 1 {name=l39 sig_type=std_logic lab=em4}
C {lab_pin.sym} 540 980 0 1 {name=l40 sig_type=std_logic lab=vss}
T {dump cascodes} 1040 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 1040 0 0 0 {name=Qdc1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1060 -30 0 1 {name=l41 sig_type=std_logic lab=reset3}
C {lab_pin.sym} 1020 0 0 0 {name=l42 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1060 30 0 1 {name=l43 sig_type=std_logic lab=dump1}
C {lab_pin.sym} 1060 0 0 1 {name=l44 sig_type=std_logic lab=vss}
T {the dump current releases the reset two stages back} 1170 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1040 140 0 0 {name=Qdc2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1060 110 0 1 {name=l45 sig_type=std_logic lab=reset4}
C {lab_pin.sym} 1020 140 0 0 {name=l46 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1060 170 0 1 {name=l47 sig_type=std_logic lab=dump2}
C {lab_pin.sym} 1060 140 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1040 280 0 0 {name=Qdc3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1060 250 0 1 {name=l49 sig_type=std_logic lab=reset1}
C {lab_pin.sym} 1020 280 0 0 {name=l50 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1060 310 0 1 {name=l51 sig_type=std_logic lab=dump3}
C {lab_pin.sym} 1060 280 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1040 420 0 0 {name=Qdc4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1060 390 0 1 {name=l53 sig_type=std_logic lab=reset2}
C {lab_pin.sym} 1020 420 0 0 {name=l54 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1060 450 0 1 {name=l55 sig_type=std_logic lab=dump4}
C {lab_pin.sym} 1060 420 0 1 {name=l56 sig_type=std_logic lab=vss}
T {tails} 1560 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 1560 0 0 0 {name=Qt1 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 1580 -30 0 1 {name=l57 sig_type=std_logic lab=em1}
C {lab_pin.sym} 1540 0 0 0 {name=l58 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 1580 30 0 1 {name=l59 sig_type=std_logic lab=te1}
C {lab_pin.sym} 1580 0 0 1 {name=l60 sig_type=std_logic lab=vss}
T {1.5x the tune input at equal density} 1690 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 140 0 0 {name=Rt1 w=2u l=0.75u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 110 0 0 {name=l61 sig_type=std_logic lab=te1}
C {lab_pin.sym} 1560 170 0 1 {name=l62 sig_type=std_logic lab=ts1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 280 0 0 {name=Mt1 l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 250 0 1 {name=l63 sig_type=std_logic lab=ts1}
C {lab_pin.sym} 1540 280 0 0 {name=l64 sig_type=std_logic lab=run}
C {lab_pin.sym} 1580 310 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 280 0 1 {name=l66 sig_type=std_logic lab=vss}
T {tail off while start holds the ring} 1690 260 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1560 420 0 0 {name=Qt2 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 1580 390 0 1 {name=l67 sig_type=std_logic lab=em2}
C {lab_pin.sym} 1540 420 0 0 {name=l68 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 1580 450 0 1 {name=l69 sig_type=std_logic lab=te2}
C {lab_pin.sym} 1580 420 0 1 {name=l70 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1560 560 0 0 {name=Rt2 w=2u l=0.75u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 530 0 0 {name=l71 sig_type=std_logic lab=te2}
C {lab_pin.sym} 1560 590 0 1 {name=l72 sig_type=std_logic lab=ts2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 700 0 0 {name=Mt2 l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 670 0 1 {name=l73 sig_type=std_logic lab=ts2}
C {lab_pin.sym} 1540 700 0 0 {name=l74 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 1580 730 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 700 0 1 {name=l76 sig_type=std_logic lab=vss}
T {always on, matches the other three tails} 1690 680 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1560 840 0 0 {name=Qt3 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 1580 810 0 1 {name=l77 sig_type=std_logic lab=em3}
C {lab_pin.sym} 1540 840 0 0 {name=l78 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 1580 870 0 1 {name=l79 sig_type=std_logic lab=te3}
C {lab_pin.sym} 1580 840 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1560 980 0 0 {name=Rt3 w=2u l=0.75u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 950 0 0 {name=l81 sig_type=std_logic lab=te3}
C {lab_pin.sym} 1560 1010 0 1 {name=l82 sig_type=std_logic lab=ts3}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1120 0 0 {name=Mt3 l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1090 0 1 {name=l83 sig_type=std_logic lab=ts3}
C {lab_pin.sym} 1540 1120 0 0 {name=l84 sig_type=std_logic lab=run}
C {lab_pin.sym} 1580 1150 0 1 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 1120 0 1 {name=l86 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1560 1260 0 0 {name=Qt4 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 1580 1230 0 1 {name=l87 sig_type=std_logic lab=em4}
C {lab_pin.sym} 1540 1260 0 0 {name=l88 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 1580 1290 0 1 {name=l89 sig_type=std_logic lab=te4}
C {lab_pin.sym} 1580 1260 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1560 1400 0 0 {name=Rt4 w=2u l=0.75u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 1370 0 0 {name=l91 sig_type=std_logic lab=te4}
C {lab_pin.sym} 1560 1430 0 1 {name=l92 sig_type=std_logic lab=ts4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1540 0 0 {name=Mt4 l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1510 0 1 {name=l93 sig_type=std_logic lab=ts4}
C {lab_pin.sym} 1540 1540 0 0 {name=l94 sig_type=std_logic lab=run}
C {lab_pin.sym} 1580 1570 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 1540 0 1 {name=l96 sig_type=std_logic lab=vss}
T {reset followers} 2080 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 2080 0 0 0 {name=Qf1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2100 -30 0 1 {name=l97 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 2060 0 0 0 {name=l98 sig_type=std_logic lab=reset1}
C {lab_pin.sym} 2100 30 0 1 {name=l99 sig_type=std_logic lab=ramp1}
C {lab_pin.sym} 2100 0 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2080 140 0 0 {name=Qf2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2100 110 0 1 {name=l101 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 2060 140 0 0 {name=l102 sig_type=std_logic lab=reset2}
C {lab_pin.sym} 2100 170 0 1 {name=l103 sig_type=std_logic lab=ramp2}
C {lab_pin.sym} 2100 140 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2080 280 0 0 {name=Qf3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2100 250 0 1 {name=l105 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 2060 280 0 0 {name=l106 sig_type=std_logic lab=reset3}
C {lab_pin.sym} 2100 310 0 1 {name=l107 sig_type=std_logic lab=ramp3}
C {lab_pin.sym} 2100 280 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2080 420 0 0 {name=Qf4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2100 390 0 1 {name=l109 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 2060 420 0 0 {name=l110 sig_type=std_logic lab=reset4}
C {lab_pin.sym} 2100 450 0 1 {name=l111 sig_type=std_logic lab=ramp4}
C {lab_pin.sym} 2100 420 0 1 {name=l112 sig_type=std_logic lab=vss}
T {reset pull-ups} 2600 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 0 0 0 {name=Mp1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 30 0 1 {name=l113 sig_type=std_logic lab=reset1}
C {lab_pin.sym} 2580 0 0 0 {name=l114 sig_type=std_logic lab=vpu}
C {lab_pin.sym} 2620 -30 0 1 {name=l115 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 2620 0 0 1 {name=l116 sig_type=std_logic lab=vdd25}
T {a third of the tail, so the dump always wins} 2730 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 140 0 0 {name=Mp2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 170 0 1 {name=l117 sig_type=std_logic lab=reset2}
C {lab_pin.sym} 2580 140 0 0 {name=l118 sig_type=std_logic lab=vpu}
C {lab_pin.sym} 2620 110 0 1 {name=l119 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 2620 140 0 1 {name=l120 sig_type=std_logic lab=vdd25}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 280 0 0 {name=Mp3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 310 0 1 {name=l121 sig_type=std_logic lab=reset3}
C {lab_pin.sym} 2580 280 0 0 {name=l122 sig_type=std_logic lab=vpu}
C {lab_pin.sym} 2620 250 0 1 {name=l123 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 2620 280 0 1 {name=l124 sig_type=std_logic lab=vdd25}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 420 0 0 {name=Mp4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 450 0 1 {name=l125 sig_type=std_logic lab=reset4}
C {lab_pin.sym} 2580 420 0 0 {name=l126 sig_type=std_logic lab=vpu}
C {lab_pin.sym} 2620 390 0 1 {name=l127 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 2620 420 0 1 {name=l128 sig_type=std_logic lab=vdd25}
T {reset clamps} 3120 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 3120 0 0 0 {name=Qk1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3140 -30 0 1 {name=l129 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 3100 0 0 0 {name=l130 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 3140 30 0 1 {name=l131 sig_type=std_logic lab=reset1}
C {lab_pin.sym} 3140 0 0 1 {name=l132 sig_type=std_logic lab=vss}
T {one vbe of swing keeps each follower off at the ramp bottom} 3250 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3120 140 0 0 {name=Qk2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3140 110 0 1 {name=l133 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 3100 140 0 0 {name=l134 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 3140 170 0 1 {name=l135 sig_type=std_logic lab=reset2}
C {lab_pin.sym} 3140 140 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 3120 280 0 0 {name=Qk3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3140 250 0 1 {name=l137 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 3100 280 0 0 {name=l138 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 3140 310 0 1 {name=l139 sig_type=std_logic lab=reset3}
C {lab_pin.sym} 3140 280 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 3120 420 0 0 {name=Qk4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3140 390 0 1 {name=l141 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 3100 420 0 0 {name=l142 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 3140 450 0 1 {name=l143 sig_type=std_logic lab=reset4}
C {lab_pin.sym} 3140 420 0 1 {name=l144 sig_type=std_logic lab=vss}
T {reset caps} 3120 480 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 3120 560 0 0 {name=Cr1 model=cap_cmim w=1.6u l=1.6u m=1 spiceprefix=X}
T {take the follower's base charge, so the reset top stays at vdd25} 3250 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 3120 530 0 0 {name=l353 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 3120 590 0 1 {name=l354 sig_type=std_logic lab=reset1}
C {sg13g2_pr/cap_cmim.sym} 3120 700 0 0 {name=Cr2 model=cap_cmim w=1.6u l=1.6u m=1 spiceprefix=X}
C {lab_pin.sym} 3120 670 0 0 {name=l355 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 3120 730 0 1 {name=l356 sig_type=std_logic lab=reset2}
C {sg13g2_pr/cap_cmim.sym} 3120 840 0 0 {name=Cr3 model=cap_cmim w=1.6u l=1.6u m=1 spiceprefix=X}
C {lab_pin.sym} 3120 810 0 0 {name=l357 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 3120 870 0 1 {name=l358 sig_type=std_logic lab=reset3}
C {sg13g2_pr/cap_cmim.sym} 3120 980 0 0 {name=Cr4 model=cap_cmim w=1.6u l=1.6u m=1 spiceprefix=X}
C {lab_pin.sym} 3120 950 0 0 {name=l359 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 3120 1010 0 1 {name=l360 sig_type=std_logic lab=reset4}
T {tune input} 3640 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 3640 0 0 0 {name=Qin model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 3660 -30 0 1 {name=l145 sig_type=std_logic lab=itune}
C {lab_pin.sym} 3620 0 0 0 {name=l146 sig_type=std_logic lab=itune}
C {lab_pin.sym} 3660 30 0 1 {name=l147 sig_type=std_logic lab=tin}
C {lab_pin.sym} 3660 0 0 1 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 3640 140 0 0 {name=Rin w=2u l=1.25u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3640 110 0 0 {name=l149 sig_type=std_logic lab=tin}
C {lab_pin.sym} 3640 170 0 1 {name=l150 sig_type=std_logic lab=tis}
C {sg13g2_pr/sg13_hv_nmos.sym} 3640 280 0 0 {name=Min l=0.45u w=13.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 250 0 1 {name=l151 sig_type=std_logic lab=tis}
C {lab_pin.sym} 3620 280 0 0 {name=l152 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 3660 310 0 1 {name=l153 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3660 280 0 1 {name=l154 sig_type=std_logic lab=vss}
T {two thirds of a tail switch, so the 1.5x ratio holds at every corner} 3770 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3640 420 0 0 {name=Rtl w=1u l=2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3640 390 0 0 {name=l155 sig_type=std_logic lab=itune}
C {lab_pin.sym} 3640 450 0 1 {name=l156 sig_type=std_logic lab=vtail}
T {kicks from the tails stay off the tune input} 3770 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3640 560 0 0 {name=Ctl model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 3640 530 0 0 {name=l157 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 3640 590 0 1 {name=l158 sig_type=std_logic lab=vss}
T {pull-up bias} 4160 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 4160 0 0 0 {name=Qpd model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4180 -30 0 1 {name=l159 sig_type=std_logic lab=pcol}
C {lab_pin.sym} 4140 0 0 0 {name=l160 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 4180 30 0 1 {name=l161 sig_type=std_logic lab=pbe}
C {lab_pin.sym} 4180 0 0 1 {name=l162 sig_type=std_logic lab=vss}
T {sixth of the tail at half density} 4290 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4160 140 0 0 {name=Rpd w=1u l=5.65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4160 110 0 0 {name=l163 sig_type=std_logic lab=pbe}
C {lab_pin.sym} 4160 170 0 1 {name=l164 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4160 280 0 0 {name=Mpd l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4180 310 0 1 {name=l165 sig_type=std_logic lab=vpu}
C {lab_pin.sym} 4140 280 0 0 {name=l166 sig_type=std_logic lab=vpu}
C {lab_pin.sym} 4180 250 0 1 {name=l167 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 4180 280 0 1 {name=l168 sig_type=std_logic lab=vdd25}
T {level bias} 4680 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4680 0 0 0 {name=Mb l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4700 30 0 1 {name=l169 sig_type=std_logic lab=bias_osc}
C {lab_pin.sym} 4660 0 0 0 {name=l170 sig_type=std_logic lab=bias_osc}
C {lab_pin.sym} 4700 -30 0 1 {name=l171 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 4700 0 0 1 {name=l172 sig_type=std_logic lab=vdd25}
T {long devices for the 2.5x mirror} 4810 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4680 140 0 0 {name=Mb2 l=1u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4700 170 0 1 {name=l173 sig_type=std_logic lab=nbm}
C {lab_pin.sym} 4660 140 0 0 {name=l174 sig_type=std_logic lab=bias_osc}
C {lab_pin.sym} 4700 110 0 1 {name=l175 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 4700 140 0 1 {name=l176 sig_type=std_logic lab=vdd25}
C {sg13g2_pr/npn13G2.sym} 4680 280 0 0 {name=Qbn model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4700 250 0 1 {name=l177 sig_type=std_logic lab=nbn}
C {lab_pin.sym} 4660 280 0 0 {name=l178 sig_type=std_logic lab=nbn}
C {lab_pin.sym} 4700 310 0 1 {name=l179 sig_type=std_logic lab=bbe}
C {lab_pin.sym} 4700 280 0 1 {name=l180 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 4680 420 0 0 {name=Rbn w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4680 390 0 0 {name=l181 sig_type=std_logic lab=bbe}
C {lab_pin.sym} 4680 450 0 1 {name=l182 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 4680 560 0 0 {name=Ql model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4700 530 0 1 {name=l183 sig_type=std_logic lab=lcol}
C {lab_pin.sym} 4660 560 0 0 {name=l184 sig_type=std_logic lab=nbn}
C {lab_pin.sym} 4700 590 0 1 {name=l185 sig_type=std_logic lab=lbe}
C {lab_pin.sym} 4700 560 0 1 {name=l186 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 4680 700 0 0 {name=Rl w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4680 670 0 0 {name=l187 sig_type=std_logic lab=lbe}
C {lab_pin.sym} 4680 730 0 1 {name=l188 sig_type=std_logic lab=vss}
T {levels} 5200 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 5200 0 0 0 {name=Rc w=1u l=22.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5200 -30 0 0 {name=l189 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 5200 30 0 1 {name=l190 sig_type=std_logic lab=vcas}
T {0.3 V below vdd25 keeps the dump pairs and cascodes out of saturation} 5330 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5200 140 0 0 {name=Rthr w=1u l=4.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5200 110 0 0 {name=l191 sig_type=std_logic lab=nlev_top}
C {lab_pin.sym} 5200 170 0 1 {name=l192 sig_type=std_logic lab=nlev}
T {sets dv1 with rlev, a share of the ratio current} 5330 120 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 5200 280 0 0 {name=Qthr model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 5220 250 0 1 {name=l193 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 5180 280 0 0 {name=l194 sig_type=std_logic lab=nlev}
C {lab_pin.sym} 5220 310 0 1 {name=l195 sig_type=std_logic lab=thr}
C {lab_pin.sym} 5220 280 0 1 {name=l196 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 5200 420 0 0 {name=Qths model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 5220 390 0 1 {name=l197 sig_type=std_logic lab=thr}
C {lab_pin.sym} 5180 420 0 0 {name=l198 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 5220 450 0 1 {name=l199 sig_type=std_logic lab=ths}
C {lab_pin.sym} 5220 420 0 1 {name=l200 sig_type=std_logic lab=vss}
T {near the whole tail, tracks the reset followers' vbe} 5330 400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5200 560 0 0 {name=Rths w=1u l=1.0u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5200 530 0 0 {name=l201 sig_type=std_logic lab=ths}
C {lab_pin.sym} 5200 590 0 1 {name=l202 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 5200 700 0 0 {name=Cthr model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 5200 670 0 0 {name=l203 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 5200 730 0 1 {name=l204 sig_type=std_logic lab=thr}
C {sg13g2_pr/cap_cmim.sym} 5200 840 0 0 {name=Ccas model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 5200 810 0 0 {name=l205 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 5200 870 0 1 {name=l206 sig_type=std_logic lab=vcas}
T {start} 5720 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5720 0 0 0 {name=Ms1 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5740 -30 0 1 {name=l207 sig_type=std_logic lab=startb}
C {lab_pin.sym} 5700 0 0 0 {name=l208 sig_type=std_logic lab=start}
C {lab_pin.sym} 5740 30 0 1 {name=l209 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5740 0 0 1 {name=l210 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 5720 140 0 0 {name=Rs1 w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5720 110 0 0 {name=l211 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 5720 170 0 1 {name=l212 sig_type=std_logic lab=startb}
C {sg13g2_pr/sg13_hv_pmos.sym} 5720 280 0 0 {name=Ms2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5740 310 0 1 {name=l213 sig_type=std_logic lab=hold}
C {lab_pin.sym} 5700 280 0 0 {name=l214 sig_type=std_logic lab=startb}
C {lab_pin.sym} 5740 250 0 1 {name=l215 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 5740 280 0 1 {name=l216 sig_type=std_logic lab=vdd25}
C {sg13g2_pr/sg13_hv_nmos.sym} 5720 420 0 0 {name=Ms3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5740 390 0 1 {name=l217 sig_type=std_logic lab=hold}
C {lab_pin.sym} 5700 420 0 0 {name=l218 sig_type=std_logic lab=startb}
C {lab_pin.sym} 5740 450 0 1 {name=l219 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5740 420 0 1 {name=l220 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 5720 560 0 0 {name=Ms5 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5740 590 0 1 {name=l221 sig_type=std_logic lab=run}
C {lab_pin.sym} 5700 560 0 0 {name=l222 sig_type=std_logic lab=hold}
C {lab_pin.sym} 5740 530 0 1 {name=l223 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 5740 560 0 1 {name=l224 sig_type=std_logic lab=vdd25}
C {sg13g2_pr/sg13_hv_nmos.sym} 5720 700 0 0 {name=Ms6 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5740 670 0 1 {name=l225 sig_type=std_logic lab=run}
C {lab_pin.sym} 5700 700 0 0 {name=l226 sig_type=std_logic lab=hold}
C {lab_pin.sym} 5740 730 0 1 {name=l227 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5740 700 0 1 {name=l228 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 5720 840 0 0 {name=Ms4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5740 810 0 1 {name=l229 sig_type=std_logic lab=ramp4}
C {lab_pin.sym} 5700 840 0 0 {name=l230 sig_type=std_logic lab=hold}
C {lab_pin.sym} 5740 870 0 1 {name=l231 sig_type=std_logic lab=floor}
C {lab_pin.sym} 5740 840 0 1 {name=l232 sig_type=std_logic lab=vss}
T {stage 4 waits below the threshold, the others at the reset level} 5850 820 0 0 0.2 0.2 {}
T {start bleeds} 6240 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6240 0 0 0 {name=Mh1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6260 -30 0 1 {name=l233 sig_type=std_logic lab=ramp1}
C {lab_pin.sym} 6220 0 0 0 {name=l234 sig_type=std_logic lab=hold}
C {lab_pin.sym} 6260 30 0 1 {name=l235 sig_type=std_logic lab=bl1}
C {lab_pin.sym} 6260 0 0 1 {name=l236 sig_type=std_logic lab=vss}
T {a reset-level current for the followers while the tails are off} 6370 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 6240 140 0 0 {name=Rh1 w=0.5u l=29u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6240 110 0 0 {name=l237 sig_type=std_logic lab=bl1}
C {lab_pin.sym} 6240 170 0 1 {name=l238 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 6240 280 0 0 {name=Mh2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6260 250 0 1 {name=l239 sig_type=std_logic lab=ramp2}
C {lab_pin.sym} 6220 280 0 0 {name=l240 sig_type=std_logic lab=hold}
C {lab_pin.sym} 6260 310 0 1 {name=l241 sig_type=std_logic lab=bl2}
C {lab_pin.sym} 6260 280 0 1 {name=l242 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 6240 420 0 0 {name=Rh2 w=0.5u l=29u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6240 390 0 0 {name=l243 sig_type=std_logic lab=bl2}
C {lab_pin.sym} 6240 450 0 1 {name=l244 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 6240 560 0 0 {name=Mh3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6260 530 0 1 {name=l245 sig_type=std_logic lab=ramp3}
C {lab_pin.sym} 6220 560 0 0 {name=l246 sig_type=std_logic lab=hold}
C {lab_pin.sym} 6260 590 0 1 {name=l247 sig_type=std_logic lab=bl3}
C {lab_pin.sym} 6260 560 0 1 {name=l248 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 6240 700 0 0 {name=Rh3 w=0.5u l=29u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6240 670 0 0 {name=l249 sig_type=std_logic lab=bl3}
C {lab_pin.sym} 6240 730 0 1 {name=l250 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 6240 840 0 0 {name=Mh4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6260 810 0 1 {name=l251 sig_type=std_logic lab=ramp4}
C {lab_pin.sym} 6220 840 0 0 {name=l252 sig_type=std_logic lab=hold}
C {lab_pin.sym} 6260 870 0 1 {name=l253 sig_type=std_logic lab=bl4}
C {lab_pin.sym} 6260 840 0 1 {name=l254 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 6240 980 0 0 {name=Rh4 w=0.5u l=29u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6240 950 0 0 {name=l255 sig_type=std_logic lab=bl4}
C {lab_pin.sym} 6240 1010 0 1 {name=l256 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 4160 420 0 0 {name=Qpc model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4180 390 0 1 {name=l257 sig_type=std_logic lab=vpu}
C {lab_pin.sym} 4140 420 0 0 {name=l258 sig_type=std_logic lab=vpu}
C {lab_pin.sym} 4180 450 0 1 {name=l259 sig_type=std_logic lab=pcol}
C {lab_pin.sym} 4180 420 0 1 {name=l260 sig_type=std_logic lab=vss}
T {diode drop keeps qpd within its vce rating} 4290 400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4680 840 0 0 {name=Rlc w=0.5u l=34u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4680 810 0 1 {name=l261 sig_type=std_logic lab=nlev}
C {lab_pin.sym} 4680 870 0 1 {name=l262 sig_type=std_logic lab=lcol}
T {drops 0.9 V so ql stays within its vce rating} 4810 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4680 980 0 0 {name=Mbc l=0.45u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4700 1010 0 1 {name=l263 sig_type=std_logic lab=nbn}
C {lab_pin.sym} 4660 980 0 0 {name=l264 sig_type=std_logic lab=pcol}
C {lab_pin.sym} 4700 950 0 1 {name=l265 sig_type=std_logic lab=nbm}
C {lab_pin.sym} 4700 980 0 1 {name=l266 sig_type=std_logic lab=vdd25}
T {wide hv cascode takes the drop, mb2 saturated at 125 c and under 1 V} 4810 960 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5200 980 0 0 {name=Rlev w=1u l=19.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5200 950 0 0 {name=l267 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 5200 1010 0 1 {name=l268 sig_type=std_logic lab=nlev_top}
T {level on its own branch, so the cascodes' base current stays out of dv1} 5330 960 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 4680 1120 0 0 {name=Qlb model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4700 1090 0 1 {name=l269 sig_type=std_logic lab=ccol}
C {lab_pin.sym} 4660 1120 0 0 {name=l270 sig_type=std_logic lab=nbn}
C {lab_pin.sym} 4700 1150 0 1 {name=l271 sig_type=std_logic lab=cbe}
C {lab_pin.sym} 4700 1120 0 1 {name=l272 sig_type=std_logic lab=vss}
T {twin of ql, carries rc's current} 4810 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4680 1260 0 0 {name=Rlb w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4680 1230 0 0 {name=l273 sig_type=std_logic lab=cbe}
C {lab_pin.sym} 4680 1290 0 1 {name=l274 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 4680 1400 0 0 {name=Rlbc w=0.5u l=34u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4680 1370 0 1 {name=l275 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 4680 1430 0 1 {name=l276 sig_type=std_logic lab=ccol}
T {drops 0.9 V so qlb stays within its vce rating} 4810 1380 0 0 0.2 0.2 {}
T {start floor} 6760 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 6760 0 0 0 {name=Qfl model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 6780 -30 0 1 {name=l277 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 6740 0 0 0 {name=l278 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 6780 30 0 1 {name=l279 sig_type=std_logic lab=floor_top}
C {lab_pin.sym} 6780 0 0 1 {name=l280 sig_type=std_logic lab=vss}
T {holds ramp4 below the threshold and within qf4's vce rating while start is high} 6890 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 6760 140 0 0 {name=Rfl w=0.5u l=2.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6760 110 0 0 {name=l281 sig_type=std_logic lab=floor_top}
C {lab_pin.sym} 6760 170 0 1 {name=l282 sig_type=std_logic lab=floor}
C {sg13g2_pr/rhigh.sym} 6760 280 0 0 {name=Rfk w=0.5u l=50u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6760 250 0 0 {name=l283 sig_type=std_logic lab=floor_top}
C {lab_pin.sym} 6760 310 0 1 {name=l284 sig_type=std_logic lab=vss}
T {keeps the follower's emitter defined while start is low} 6890 260 0 0 0.2 0.2 {}
T {stall detectors} 7280 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 7280 0 0 0 {name=Qodd1 model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 7300 -30 0 1 {name=l285 sig_type=std_logic lab=odd_collector}
C {lab_pin.sym} 7260 0 0 0 {name=l286 sig_type=std_logic lab=ramp1}
C {lab_pin.sym} 7300 30 0 1 {name=l287 sig_type=std_logic lab=odd_emitter}
C {lab_pin.sym} 7300 0 0 1 {name=l288 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 7280 140 0 0 {name=Qodd3 model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 7300 110 0 1 {name=l289 sig_type=std_logic lab=odd_collector}
C {lab_pin.sym} 7260 140 0 0 {name=l290 sig_type=std_logic lab=ramp3}
C {lab_pin.sym} 7300 170 0 1 {name=l291 sig_type=std_logic lab=odd_emitter}
C {lab_pin.sym} 7300 140 0 1 {name=l292 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 7280 280 0 0 {name=Qoddr model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 7300 250 0 1 {name=l293 sig_type=std_logic lab=dump1}
C {lab_pin.sym} 7260 280 0 0 {name=l294 sig_type=std_logic lab=thr}
C {lab_pin.sym} 7300 310 0 1 {name=l295 sig_type=std_logic lab=odd_reference}
C {lab_pin.sym} 7300 280 0 1 {name=l296 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 7280 420 0 0 {name=Roddr w=2u l=0.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7280 390 0 0 {name=l297 sig_type=std_logic lab=odd_reference}
C {lab_pin.sym} 7280 450 0 1 {name=l298 sig_type=std_logic lab=odd_emitter}
C {sg13g2_pr/npn13G2.sym} 7280 560 0 0 {name=Qoddt model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 7300 530 0 1 {name=l299 sig_type=std_logic lab=odd_emitter}
C {lab_pin.sym} 7260 560 0 0 {name=l300 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 7300 590 0 1 {name=l301 sig_type=std_logic lab=odd_tail}
C {lab_pin.sym} 7300 560 0 1 {name=l302 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 7280 700 0 0 {name=Roddt w=0.5u l=12u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7280 670 0 0 {name=l303 sig_type=std_logic lab=odd_tail}
C {lab_pin.sym} 7280 730 0 1 {name=l304 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 7280 840 0 0 {name=Qoddc model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 7300 810 0 1 {name=l305 sig_type=std_logic lab=odd_steer}
C {lab_pin.sym} 7260 840 0 0 {name=l306 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 7300 870 0 1 {name=l307 sig_type=std_logic lab=odd_collector}
C {lab_pin.sym} 7300 840 0 1 {name=l308 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 7280 980 0 0 {name=Rodds w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7280 950 0 0 {name=l309 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 7280 1010 0 1 {name=l310 sig_type=std_logic lab=odd_steer}
C {sg13g2_pr/npn13G2.sym} 7280 1120 0 0 {name=Qoddk model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 7300 1090 0 1 {name=l311 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 7260 1120 0 0 {name=l312 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 7300 1150 0 1 {name=l313 sig_type=std_logic lab=odd_steer}
C {lab_pin.sym} 7300 1120 0 1 {name=l314 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 7280 1260 0 0 {name=Qodds model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 7300 1230 0 1 {name=l315 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 7260 1260 0 0 {name=l316 sig_type=std_logic lab=odd_steer}
C {lab_pin.sym} 7300 1290 0 1 {name=l317 sig_type=std_logic lab=dump1}
C {lab_pin.sym} 7300 1260 0 1 {name=l318 sig_type=std_logic lab=vss}
T {idle unless ramps 1 and 3 are both below the threshold, then dump1 goes to vdd25 and ramp3 resets} 7410 -20 0 0 0.2 0.2 {}
T {diode holds the steering base a vbe below vdd25 at any tail current} 7410 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 7800 0 0 0 {name=Qeven2 model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 7820 -30 0 1 {name=l319 sig_type=std_logic lab=even_collector}
C {lab_pin.sym} 7780 0 0 0 {name=l320 sig_type=std_logic lab=ramp2}
C {lab_pin.sym} 7820 30 0 1 {name=l321 sig_type=std_logic lab=even_emitter}
C {lab_pin.sym} 7820 0 0 1 {name=l322 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 7800 140 0 0 {name=Qeven4 model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 7820 110 0 1 {name=l323 sig_type=std_logic lab=even_collector}
C {lab_pin.sym} 7780 140 0 0 {name=l324 sig_type=std_logic lab=ramp4}
C {lab_pin.sym} 7820 170 0 1 {name=l325 sig_type=std_logic lab=even_emitter}
C {lab_pin.sym} 7820 140 0 1 {name=l326 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 7800 280 0 0 {name=Qevenr model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 7820 250 0 1 {name=l327 sig_type=std_logic lab=dump2}
C {lab_pin.sym} 7780 280 0 0 {name=l328 sig_type=std_logic lab=thr}
C {lab_pin.sym} 7820 310 0 1 {name=l329 sig_type=std_logic lab=even_reference}
C {lab_pin.sym} 7820 280 0 1 {name=l330 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 7800 420 0 0 {name=Revenr w=2u l=0.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7800 390 0 0 {name=l331 sig_type=std_logic lab=even_reference}
C {lab_pin.sym} 7800 450 0 1 {name=l332 sig_type=std_logic lab=even_emitter}
C {sg13g2_pr/npn13G2.sym} 7800 560 0 0 {name=Qevent model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 7820 530 0 1 {name=l333 sig_type=std_logic lab=even_emitter}
C {lab_pin.sym} 7780 560 0 0 {name=l334 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 7820 590 0 1 {name=l335 sig_type=std_logic lab=even_tail}
C {lab_pin.sym} 7820 560 0 1 {name=l336 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 7800 700 0 0 {name=Revent w=0.5u l=12u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7800 670 0 0 {name=l337 sig_type=std_logic lab=even_tail}
C {lab_pin.sym} 7800 730 0 1 {name=l338 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 7800 840 0 0 {name=Qevenc model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 7820 810 0 1 {name=l339 sig_type=std_logic lab=even_steer}
C {lab_pin.sym} 7780 840 0 0 {name=l340 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 7820 870 0 1 {name=l341 sig_type=std_logic lab=even_collector}
C {lab_pin.sym} 7820 840 0 1 {name=l342 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 7800 980 0 0 {name=Revens w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7800 950 0 0 {name=l343 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 7800 1010 0 1 {name=l344 sig_type=std_logic lab=even_steer}
C {sg13g2_pr/npn13G2.sym} 7800 1120 0 0 {name=Qevenk model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 7820 1090 0 1 {name=l345 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 7780 1120 0 0 {name=l346 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 7820 1150 0 1 {name=l347 sig_type=std_logic lab=even_steer}
C {lab_pin.sym} 7820 1120 0 1 {name=l348 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 7800 1260 0 0 {name=Qevens model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 7820 1230 0 1 {name=l349 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 7780 1260 0 0 {name=l350 sig_type=std_logic lab=even_steer}
C {lab_pin.sym} 7820 1290 0 1 {name=l351 sig_type=std_logic lab=dump2}
C {lab_pin.sym} 7820 1260 0 1 {name=l352 sig_type=std_logic lab=vss}
T {the same for ramps 2 and 4, on dump2} 7930 -20 0 0 0.2 0.2 {}
T {self-heating off: under 1 k at these currents, and with it the operating point fails} 7410 1380 0 0 0.2 0.2 {}
