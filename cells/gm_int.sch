v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd25}
C {iopin.sym} -400 30 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 60 0 0 {name=p3 lab=vint}
C {ipin.sym} -400 90 0 0 {name=p4 lab=vcm}
C {ipin.sym} -400 120 0 0 {name=p5 lab=bias_gm}
C {opin.sym} -400 150 0 0 {name=p6 lab=itune}
T {bias input} 0 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RB w=1u l=77u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=bsrc}
T {0.4 V degeneration at 20 uA} 130 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 140 0 0 {name=MB l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l3 sig_type=std_logic lab=bias_gm}
C {lab_pin.sym} -20 140 0 0 {name=l4 sig_type=std_logic lab=bias_gm}
C {lab_pin.sym} 20 110 0 1 {name=l5 sig_type=std_logic lab=bsrc}
C {lab_pin.sym} 20 140 0 1 {name=l6 sig_type=std_logic lab=vdd25}
T {tails} 520 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=RT1 w=3u l=77u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -30 0 0 {name=l7 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 520 30 0 1 {name=l8 sig_type=std_logic lab=tsrc1}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 140 0 0 {name=MT1 l=1u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l9 sig_type=std_logic lab=tail_in}
C {lab_pin.sym} 500 140 0 0 {name=l10 sig_type=std_logic lab=bias_gm}
C {lab_pin.sym} 540 110 0 1 {name=l11 sig_type=std_logic lab=tsrc1}
C {lab_pin.sym} 540 140 0 1 {name=l12 sig_type=std_logic lab=vdd25}
C {sg13g2_pr/rppd.sym} 520 280 0 0 {name=RT2 w=3u l=77u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 250 0 0 {name=l13 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 520 310 0 1 {name=l14 sig_type=std_logic lab=tsrc2}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 420 0 0 {name=MT2 l=1u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 450 0 1 {name=l15 sig_type=std_logic lab=tail_ref}
C {lab_pin.sym} 500 420 0 0 {name=l16 sig_type=std_logic lab=bias_gm}
C {lab_pin.sym} 540 390 0 1 {name=l17 sig_type=std_logic lab=tsrc2}
C {lab_pin.sym} 540 420 0 1 {name=l18 sig_type=std_logic lab=vdd25}
T {degenerated pair} 1040 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=RD w=1u l=76.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 -30 0 0 {name=l19 sig_type=std_logic lab=dmid}
C {lab_pin.sym} 1040 30 0 1 {name=l20 sig_type=std_logic lab=tail_ref}
T {23 kohm in all, over ten times the pair's 2/gm at 125 C} 1170 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 140 0 0 {name=M1 l=0.35u w=160u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l21 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1020 140 0 0 {name=l22 sig_type=std_logic lab=vint}
C {lab_pin.sym} 1060 110 0 1 {name=l23 sig_type=std_logic lab=tail_in}
C {lab_pin.sym} 1060 140 0 1 {name=l24 sig_type=std_logic lab=tail_in}
T {wide for weak inversion, bodies tied to sources} 1170 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 280 0 0 {name=M2 l=0.35u w=160u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 310 0 1 {name=l25 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1020 280 0 0 {name=l26 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1060 250 0 1 {name=l27 sig_type=std_logic lab=tail_ref}
C {lab_pin.sym} 1060 280 0 1 {name=l28 sig_type=std_logic lab=tail_ref}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 420 0 0 {name=MX l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 390 0 1 {name=l29 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1020 420 0 0 {name=l30 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1060 450 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 420 0 1 {name=l32 sig_type=std_logic lab=vss}
T {nmos mirror} 1560 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=MN1 l=1u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l33 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1540 0 0 0 {name=l34 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1580 30 0 1 {name=l35 sig_type=std_logic lab=nsrc1}
C {lab_pin.sym} 1580 0 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1560 140 0 0 {name=RN1 w=1u l=16u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 110 0 0 {name=l37 sig_type=std_logic lab=nsrc1}
C {lab_pin.sym} 1560 170 0 1 {name=l38 sig_type=std_logic lab=vss}
T {0.25 V only, more puts M2 into triode at slow} 1690 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 280 0 0 {name=MN2 l=1u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 250 0 1 {name=l39 sig_type=std_logic lab=nmid}
C {lab_pin.sym} 1540 280 0 0 {name=l40 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1580 310 0 1 {name=l41 sig_type=std_logic lab=nsrc2}
C {lab_pin.sym} 1580 280 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1560 420 0 0 {name=RN2 w=1u l=16u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 390 0 0 {name=l43 sig_type=std_logic lab=nsrc2}
C {lab_pin.sym} 1560 450 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 560 0 0 {name=MN3 l=0.45u w=30u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 530 0 1 {name=l45 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1540 560 0 0 {name=l46 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 1580 590 0 1 {name=l47 sig_type=std_logic lab=nmid}
C {lab_pin.sym} 1580 560 0 1 {name=l48 sig_type=std_logic lab=vss}
T {cascode bias} 2080 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 2080 0 0 0 {name=RC1 w=0.5u l=77u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2080 -30 0 0 {name=l49 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 2080 30 0 1 {name=l50 sig_type=std_logic lab=csrc1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 140 0 0 {name=MC1 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 170 0 1 {name=l51 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 2060 140 0 0 {name=l52 sig_type=std_logic lab=bias_gm}
C {lab_pin.sym} 2100 110 0 1 {name=l53 sig_type=std_logic lab=csrc1}
C {lab_pin.sym} 2100 140 0 1 {name=l54 sig_type=std_logic lab=vdd25}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 280 0 0 {name=MC2 l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 250 0 1 {name=l55 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 2060 280 0 0 {name=l56 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 2100 310 0 1 {name=l57 sig_type=std_logic lab=nrep}
C {lab_pin.sym} 2100 280 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 420 0 0 {name=MC3 l=0.5u w=3.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 390 0 1 {name=l59 sig_type=std_logic lab=nrep}
C {lab_pin.sym} 2060 420 0 0 {name=l60 sig_type=std_logic lab=nrep}
C {lab_pin.sym} 2100 450 0 1 {name=l61 sig_type=std_logic lab=csrc2}
C {lab_pin.sym} 2100 420 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2080 560 0 0 {name=RC2 w=1u l=96u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2080 530 0 0 {name=l63 sig_type=std_logic lab=csrc2}
C {lab_pin.sym} 2080 590 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2080 700 0 0 {name=RC3 w=1u l=156u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2080 670 0 0 {name=l65 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 2080 730 0 1 {name=l66 sig_type=std_logic lab=csrc3}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 840 0 0 {name=MC4 l=0.2u w=1.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 870 0 1 {name=l67 sig_type=std_logic lab=prep}
C {lab_pin.sym} 2060 840 0 0 {name=l68 sig_type=std_logic lab=ptop}
C {lab_pin.sym} 2100 810 0 1 {name=l69 sig_type=std_logic lab=csrc3}
C {lab_pin.sym} 2100 840 0 1 {name=l70 sig_type=std_logic lab=csrc3}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 980 0 0 {name=MC5 l=0.45u w=3.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 1010 0 1 {name=l71 sig_type=std_logic lab=ptop}
C {lab_pin.sym} 2060 980 0 0 {name=l72 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 2100 950 0 1 {name=l73 sig_type=std_logic lab=prep}
C {lab_pin.sym} 2100 980 0 1 {name=l74 sig_type=std_logic lab=prep}
C {sg13g2_pr/rppd.sym} 2080 1120 0 0 {name=RC4 w=1u l=270u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2080 1090 0 0 {name=l75 sig_type=std_logic lab=ptop}
C {lab_pin.sym} 2080 1150 0 1 {name=l76 sig_type=std_logic lab=pcas}
T {sets about 0.3 V across the mirror devices} 2210 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1260 0 0 {name=MC6 l=0.5u w=3.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 1230 0 1 {name=l77 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 2060 1260 0 0 {name=l78 sig_type=std_logic lab=nrep}
C {lab_pin.sym} 2100 1290 0 1 {name=l79 sig_type=std_logic lab=csrc4}
C {lab_pin.sym} 2100 1260 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2080 1400 0 0 {name=RC5 w=1u l=96u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2080 1370 0 0 {name=l81 sig_type=std_logic lab=csrc4}
C {lab_pin.sym} 2080 1430 0 1 {name=l82 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2080 1540 0 0 {name=CC1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 2080 1510 0 0 {name=l83 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 2080 1570 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2080 1680 0 0 {name=CC2 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 2080 1650 0 0 {name=l85 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 2080 1710 0 1 {name=l86 sig_type=std_logic lab=vss}
T {output mirror} 2600 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 2600 0 0 0 {name=RP1 w=1u l=44.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 -30 0 0 {name=l87 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 2600 30 0 1 {name=l88 sig_type=std_logic lab=psrc1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 140 0 0 {name=MP1 l=0.2u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 170 0 1 {name=l89 sig_type=std_logic lab=pmid1}
C {lab_pin.sym} 2580 140 0 0 {name=l90 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 2620 110 0 1 {name=l91 sig_type=std_logic lab=psrc1}
C {lab_pin.sym} 2620 140 0 1 {name=l92 sig_type=std_logic lab=psrc1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 280 0 0 {name=MP2 l=0.45u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 310 0 1 {name=l93 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 2580 280 0 0 {name=l94 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 2620 250 0 1 {name=l95 sig_type=std_logic lab=pmid1}
C {lab_pin.sym} 2620 280 0 1 {name=l96 sig_type=std_logic lab=pmid1}
C {sg13g2_pr/rppd.sym} 2600 420 0 0 {name=RP3 w=6.6u l=44.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 390 0 0 {name=l97 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 2600 450 0 1 {name=l98 sig_type=std_logic lab=psrc2}
T {1:6.6 gives 225 uA from the 34 uA left} 2730 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 560 0 0 {name=MP3 l=0.2u w=66u ng=26 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 590 0 1 {name=l99 sig_type=std_logic lab=pmid2}
C {lab_pin.sym} 2580 560 0 0 {name=l100 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 2620 530 0 1 {name=l101 sig_type=std_logic lab=psrc2}
C {lab_pin.sym} 2620 560 0 1 {name=l102 sig_type=std_logic lab=psrc2}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 700 0 0 {name=MP4 l=0.45u w=130u ng=26 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 730 0 1 {name=l103 sig_type=std_logic lab=itune}
C {lab_pin.sym} 2580 700 0 0 {name=l104 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 2620 670 0 1 {name=l105 sig_type=std_logic lab=pmid2}
C {lab_pin.sym} 2620 700 0 1 {name=l106 sig_type=std_logic lab=pmid2}
T {hv, up to 1.4 V across it at fast} 2730 680 0 0 0.2 0.2 {}
T {offset source} 3120 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 3120 0 0 0 {name=RS1 w=1.25u l=77u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3120 -30 0 0 {name=l107 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 3120 30 0 1 {name=l108 sig_type=std_logic lab=ssrc1}
C {sg13g2_pr/sg13_hv_pmos.sym} 3120 140 0 0 {name=MS1 l=1u w=50u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 170 0 1 {name=l109 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 3100 140 0 0 {name=l110 sig_type=std_logic lab=bias_gm}
C {lab_pin.sym} 3140 110 0 1 {name=l111 sig_type=std_logic lab=ssrc1}
C {lab_pin.sym} 3140 140 0 1 {name=l112 sig_type=std_logic lab=vdd25}
T {25 uA off the mirror input, so the quiescent current stays while the slope rises} 3250 120 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1040 560 0 0 {name=RDH w=1u l=2.3u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 530 0 0 {name=l113 sig_type=std_logic lab=tail_in}
C {lab_pin.sym} 1040 590 0 1 {name=l114 sig_type=std_logic lab=dmid}
T {a 15 % share in rhigh cancels the drift of the pair and mirrors} 1170 540 0 0 0.2 0.2 {}
T {1 um keeps the diode gds loss near 4 %} 1690 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 280 0 0 {name=CB model=cap_cmim w=75u l=75u m=1 spiceprefix=X}
C {lab_pin.sym} 0 250 0 0 {name=l115 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 0 310 0 1 {name=l116 sig_type=std_logic lab=bias_gm}
T {8 pF holds bias_gm still against the charge from the tails' drains} 130 260 0 0 0.2 0.2 {}
