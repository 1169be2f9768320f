v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd25}
C {iopin.sym} -400 30 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 210 0 0 {name=p8 lab=vdd12}
C {opin.sym} -400 60 0 0 {name=p3 lab=bias_osc}
C {opin.sym} -400 90 0 0 {name=p4 lab=bias_gm}
C {opin.sym} -400 120 0 0 {name=p5 lab=bias_divider}
C {opin.sym} -400 150 0 0 {name=p6 lab=bias_buffer}
C {opin.sym} -400 180 0 0 {name=p7 lab=vbg}
T {pmos mirror} 0 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RP1 w=1u l=77u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=psrc1}
T {0.4 V degeneration against flicker} 130 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 140 0 0 {name=MP1 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l3 sig_type=std_logic lab=vbe1}
C {lab_pin.sym} -20 140 0 0 {name=l4 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 20 110 0 1 {name=l5 sig_type=std_logic lab=psrc1}
C {lab_pin.sym} 20 140 0 1 {name=l6 sig_type=std_logic lab=vdd25}
C {sg13g2_pr/rppd.sym} 0 280 0 0 {name=RP2 w=1u l=77u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 250 0 0 {name=l7 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 0 310 0 1 {name=l8 sig_type=std_logic lab=psrc2}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 420 0 0 {name=MP2 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l9 sig_type=std_logic lab=pgate}
C {lab_pin.sym} -20 420 0 0 {name=l10 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 20 390 0 1 {name=l11 sig_type=std_logic lab=psrc2}
C {lab_pin.sym} 20 420 0 1 {name=l12 sig_type=std_logic lab=vdd25}
C {sg13g2_pr/rppd.sym} 0 560 0 0 {name=RP3 w=1u l=77u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 530 0 0 {name=l13 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 0 590 0 1 {name=l14 sig_type=std_logic lab=psrc3}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 700 0 0 {name=MP3 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 730 0 1 {name=l15 sig_type=std_logic lab=ngate}
C {lab_pin.sym} -20 700 0 0 {name=l16 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 20 670 0 1 {name=l17 sig_type=std_logic lab=psrc3}
C {lab_pin.sym} 20 700 0 1 {name=l18 sig_type=std_logic lab=vdd25}
C {sg13g2_pr/rppd.sym} 0 840 0 0 {name=RP4 w=1u l=77u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 810 0 0 {name=l19 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 0 870 0 1 {name=l20 sig_type=std_logic lab=psrc4}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 980 0 0 {name=MP4 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l21 sig_type=std_logic lab=vbg}
C {lab_pin.sym} -20 980 0 0 {name=l22 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 20 950 0 1 {name=l23 sig_type=std_logic lab=psrc4}
C {lab_pin.sym} 20 980 0 1 {name=l24 sig_type=std_logic lab=vdd25}
T {delta-vbe core} 520 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 520 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 -30 0 1 {name=l25 sig_type=std_logic lab=vbe1}
C {lab_pin.sym} 500 0 0 0 {name=l26 sig_type=std_logic lab=vbe1}
C {lab_pin.sym} 540 30 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 520 140 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 540 110 0 1 {name=l29 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 500 140 0 0 {name=l30 sig_type=std_logic lab=vbe1}
C {lab_pin.sym} 540 170 0 1 {name=l31 sig_type=std_logic lab=emitter}
C {lab_pin.sym} 540 140 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 520 280 0 0 {name=R1 w=1u l=10.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 250 0 0 {name=l33 sig_type=std_logic lab=emitter}
C {lab_pin.sym} 520 310 0 1 {name=l34 sig_type=std_logic lab=vss}
T {2.7 kohm gives 20 uA with the 1:8 pair} 650 260 0 0 0.2 0.2 {}
T {vbe multiplier} 1040 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=R2 w=1u l=64u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 -30 0 0 {name=l35 sig_type=std_logic lab=vbg}
C {lab_pin.sym} 1040 30 0 1 {name=l36 sig_type=std_logic lab=qcol}
C {sg13g2_pr/npn13G2.sym} 1040 140 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1060 110 0 1 {name=l37 sig_type=std_logic lab=qcol}
C {lab_pin.sym} 1020 140 0 0 {name=l38 sig_type=std_logic lab=qbase}
C {lab_pin.sym} 1060 170 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 140 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1040 280 0 0 {name=RA w=1u l=66u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 250 0 0 {name=l41 sig_type=std_logic lab=qcol}
C {lab_pin.sym} 1040 310 0 1 {name=l42 sig_type=std_logic lab=qbase}
T {gain 1.12 puts the flat point at 1.2 V} 1170 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 420 0 0 {name=RB w=1u l=360u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 390 0 0 {name=l43 sig_type=std_logic lab=qbase}
C {lab_pin.sym} 1040 450 0 1 {name=l44 sig_type=std_logic lab=vss}
T {sink mirror} 1560 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 0 0 0 {name=MN1 l=1u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l45 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1540 0 0 0 {name=l46 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1580 30 0 1 {name=l47 sig_type=std_logic lab=nsrc1}
C {lab_pin.sym} 1580 0 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1560 140 0 0 {name=RN1 w=1u l=77u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 110 0 0 {name=l49 sig_type=std_logic lab=nsrc1}
C {lab_pin.sym} 1560 170 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 840 0 0 {name=MN4 l=1u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 810 0 1 {name=l63 sig_type=std_logic lab=bias_divider}
C {lab_pin.sym} 1540 840 0 0 {name=l64 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1580 870 0 1 {name=l65 sig_type=std_logic lab=nsrc4}
C {lab_pin.sym} 1580 840 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1560 980 0 0 {name=RN4 w=1u l=77u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 950 0 0 {name=l67 sig_type=std_logic lab=nsrc4}
C {lab_pin.sym} 1560 1010 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1120 0 0 {name=MN5 l=1u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1090 0 1 {name=l69 sig_type=std_logic lab=bias_buffer}
C {lab_pin.sym} 1540 1120 0 0 {name=l70 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1580 1150 0 1 {name=l71 sig_type=std_logic lab=nsrc5}
C {lab_pin.sym} 1580 1120 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1560 1260 0 0 {name=RN5 w=1u l=77u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 1230 0 0 {name=l73 sig_type=std_logic lab=nsrc5}
C {lab_pin.sym} 1560 1290 0 1 {name=l74 sig_type=std_logic lab=vss}
T {start-up} 2080 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 0 0 0 {name=MS1 l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 30 0 1 {name=l75 sig_type=std_logic lab=kick}
C {lab_pin.sym} 2060 0 0 0 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 -30 0 1 {name=l77 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 2100 0 0 1 {name=l78 sig_type=std_logic lab=vdd25}
T {weak pull-up, 0.6 uA} 2210 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 140 0 0 {name=MS2 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 110 0 1 {name=l79 sig_type=std_logic lab=kick}
C {lab_pin.sym} 2060 140 0 0 {name=l80 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 2100 170 0 1 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 140 0 1 {name=l82 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 280 0 0 {name=MS3 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 250 0 1 {name=l83 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 2060 280 0 0 {name=l84 sig_type=std_logic lab=kick}
C {lab_pin.sym} 2100 310 0 1 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 280 0 1 {name=l86 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2080 420 0 0 {name=CS1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 2080 390 0 0 {name=l87 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 2080 450 0 1 {name=l88 sig_type=std_logic lab=kick}
T {lifts kick on a fast supply ramp, against the channel charge of MS1} 2210 400 0 0 0.2 0.2 {}
T {tune reference ladder} 2600 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 2600 0 0 0 {name=RL1 w=0.5u l=200u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 -30 0 0 {name=l89 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 2600 30 0 1 {name=l90 sig_type=std_logic lab=lmid}
T {a third of vdd12 from equal units} 2730 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2600 140 0 0 {name=RL2 w=0.5u l=200u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 110 0 0 {name=l91 sig_type=std_logic lab=lmid}
C {lab_pin.sym} 2600 170 0 1 {name=l92 sig_type=std_logic lab=ltap}
C {sg13g2_pr/rhigh.sym} 2600 280 0 0 {name=RL3 w=0.5u l=200u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 250 0 0 {name=l93 sig_type=std_logic lab=ltap}
C {lab_pin.sym} 2600 310 0 1 {name=l94 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 2600 420 0 0 {name=RF w=0.5u l=1100u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 390 0 0 {name=l95 sig_type=std_logic lab=ltap}
C {lab_pin.sym} 2600 450 0 1 {name=l96 sig_type=std_logic lab=vref}
T {4 Mohm with CF puts the pole near 2.5 kHz} 2730 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2600 560 0 0 {name=CF model=cap_cmim w=103u l=103u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 530 0 0 {name=l97 sig_type=std_logic lab=vref}
C {lab_pin.sym} 2600 590 0 1 {name=l98 sig_type=std_logic lab=vss}
T {reference amplifier} 3120 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 3120 0 0 0 {name=RA1 w=1u l=77u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3120 -30 0 0 {name=l99 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 3120 30 0 1 {name=l100 sig_type=std_logic lab=asrc}
C {sg13g2_pr/sg13_hv_pmos.sym} 3120 140 0 0 {name=MA1 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 170 0 1 {name=l101 sig_type=std_logic lab=atail}
C {lab_pin.sym} 3100 140 0 0 {name=l102 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 3140 110 0 1 {name=l103 sig_type=std_logic lab=asrc}
C {lab_pin.sym} 3140 140 0 1 {name=l104 sig_type=std_logic lab=vdd25}
C {sg13g2_pr/sg13_hv_pmos.sym} 3120 280 0 0 {name=MA2 l=2u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 310 0 1 {name=l105 sig_type=std_logic lab=aload}
C {lab_pin.sym} 3100 280 0 0 {name=l106 sig_type=std_logic lab=isrc}
C {lab_pin.sym} 3140 250 0 1 {name=l107 sig_type=std_logic lab=atail}
C {lab_pin.sym} 3140 280 0 1 {name=l108 sig_type=std_logic lab=vdd25}
T {feedback input, inverting through the second stage} 3250 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3120 420 0 0 {name=MA3 l=2u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 450 0 1 {name=l109 sig_type=std_logic lab=aout}
C {lab_pin.sym} 3100 420 0 0 {name=l110 sig_type=std_logic lab=vref}
C {lab_pin.sym} 3140 390 0 1 {name=l111 sig_type=std_logic lab=atail}
C {lab_pin.sym} 3140 420 0 1 {name=l112 sig_type=std_logic lab=vdd25}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 560 0 0 {name=MA4 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 530 0 1 {name=l113 sig_type=std_logic lab=aload}
C {lab_pin.sym} 3100 560 0 0 {name=l114 sig_type=std_logic lab=aload}
C {lab_pin.sym} 3140 590 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3140 560 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 700 0 0 {name=MA5 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 670 0 1 {name=l117 sig_type=std_logic lab=aout}
C {lab_pin.sym} 3100 700 0 0 {name=l118 sig_type=std_logic lab=aload}
C {lab_pin.sym} 3140 730 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3140 700 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 3120 840 0 0 {name=RA2 w=1u l=77u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3120 810 0 0 {name=l121 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 3120 870 0 1 {name=l122 sig_type=std_logic lab=bsrc}
C {sg13g2_pr/sg13_hv_pmos.sym} 3120 980 0 0 {name=MA6 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 1010 0 1 {name=l123 sig_type=std_logic lab=itgate}
C {lab_pin.sym} 3100 980 0 0 {name=l124 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 3140 950 0 1 {name=l125 sig_type=std_logic lab=bsrc}
C {lab_pin.sym} 3140 980 0 1 {name=l126 sig_type=std_logic lab=vdd25}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 1120 0 0 {name=MA7 l=2u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 1090 0 1 {name=l127 sig_type=std_logic lab=itgate}
C {lab_pin.sym} 3100 1120 0 0 {name=l128 sig_type=std_logic lab=aout}
C {lab_pin.sym} 3140 1150 0 1 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3140 1120 0 1 {name=l130 sig_type=std_logic lab=vss}
T {twice MA5 at twice its current, so no systematic offset} 3250 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3120 1260 0 0 {name=RZ w=1u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3120 1230 0 0 {name=l131 sig_type=std_logic lab=aout}
C {lab_pin.sym} 3120 1290 0 1 {name=l132 sig_type=std_logic lab=zmid}
C {sg13g2_pr/cap_cmim.sym} 3120 1400 0 0 {name=CC model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 3120 1370 0 0 {name=l133 sig_type=std_logic lab=zmid}
C {lab_pin.sym} 3120 1430 0 1 {name=l134 sig_type=std_logic lab=itgate}
T {miller compensation against the mirror gates} 3250 1380 0 0 0.2 0.2 {}
T {tune reference and copies} 3640 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3640 0 0 0 {name=MI0 l=1u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 -30 0 1 {name=l135 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 3620 0 0 0 {name=l136 sig_type=std_logic lab=itgate}
C {lab_pin.sym} 3660 30 0 1 {name=l137 sig_type=std_logic lab=isrc}
C {lab_pin.sym} 3660 0 0 1 {name=l138 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 3640 140 0 0 {name=RI0 w=1u l=74.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3640 110 0 0 {name=l139 sig_type=std_logic lab=isrc}
C {lab_pin.sym} 3640 170 0 1 {name=l140 sig_type=std_logic lab=vss}
T {I0 is vref over this rppd, 20.3 uA at typical} 3770 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3640 280 0 0 {name=MI1 l=1u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 250 0 1 {name=l141 sig_type=std_logic lab=bias_osc}
C {lab_pin.sym} 3620 280 0 0 {name=l142 sig_type=std_logic lab=itgate}
C {lab_pin.sym} 3660 310 0 1 {name=l143 sig_type=std_logic lab=osrc}
C {lab_pin.sym} 3660 280 0 1 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 3640 420 0 0 {name=RI1 w=1u l=74.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3640 390 0 0 {name=l145 sig_type=std_logic lab=osrc}
C {lab_pin.sym} 3640 450 0 1 {name=l146 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3640 560 0 0 {name=MI2 l=1u w=80u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 530 0 1 {name=l147 sig_type=std_logic lab=bias_gm}
C {lab_pin.sym} 3620 560 0 0 {name=l148 sig_type=std_logic lab=itgate}
C {lab_pin.sym} 3660 590 0 1 {name=l149 sig_type=std_logic lab=gsrc}
C {lab_pin.sym} 3660 560 0 1 {name=l150 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 3640 700 0 0 {name=RI2 w=2u l=74.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3640 670 0 0 {name=l151 sig_type=std_logic lab=gsrc}
C {lab_pin.sym} 3640 730 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3640 840 0 0 {name=CO model=cap_cmim w=100u l=100u m=1 spiceprefix=X}
C {lab_pin.sym} 3640 810 0 0 {name=l153 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 3640 870 0 1 {name=l154 sig_type=std_logic lab=bias_osc}
T {15 pF gives bias_osc the pole of bias_gm, so that the error amplifier's noise still cancels in f} 3770 820 0 0 0.2 0.2 {}
