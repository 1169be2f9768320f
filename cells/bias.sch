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
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 280 0 0 {name=MN2 l=1u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 250 0 1 {name=l51 sig_type=std_logic lab=bias_osc}
C {lab_pin.sym} 1540 280 0 0 {name=l52 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1580 310 0 1 {name=l53 sig_type=std_logic lab=nsrc2}
C {lab_pin.sym} 1580 280 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1560 420 0 0 {name=RN2 w=1u l=77u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 390 0 0 {name=l55 sig_type=std_logic lab=nsrc2}
C {lab_pin.sym} 1560 450 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 560 0 0 {name=MN3 l=1u w=80u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 530 0 1 {name=l57 sig_type=std_logic lab=bias_gm}
C {lab_pin.sym} 1540 560 0 0 {name=l58 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1580 590 0 1 {name=l59 sig_type=std_logic lab=nsrc3}
C {lab_pin.sym} 1580 560 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1560 700 0 0 {name=RN3 w=2u l=77u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 670 0 0 {name=l61 sig_type=std_logic lab=nsrc3}
C {lab_pin.sym} 1560 730 0 1 {name=l62 sig_type=std_logic lab=vss}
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
