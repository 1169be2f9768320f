v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd25}
C {iopin.sym} -400 30 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 60 0 0 {name=p3 lab=in_p}
C {ipin.sym} -400 90 0 0 {name=p4 lab=in_n}
C {iopin.sym} -400 120 0 0 {name=p5 lab=bias_divider}
C {opin.sym} -400 150 0 0 {name=p6 lab=out_p}
C {opin.sym} -400 180 0 0 {name=p7 lab=out_n}
T {bias mirror} 0 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=1u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=bias_divider}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=bias_divider}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd25}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 140 0 0 {name=M2 l=1u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -20 140 0 0 {name=l6 sig_type=std_logic lab=bias_divider}
C {lab_pin.sym} 20 110 0 1 {name=l7 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 20 140 0 1 {name=l8 sig_type=std_logic lab=vdd25}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 280 0 0 {name=M3 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l9 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -20 280 0 0 {name=l10 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 310 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 280 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 420 0 0 {name=M4 l=1u w=6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 390 0 1 {name=l13 sig_type=std_logic lab=limiter_tail}
C {lab_pin.sym} -20 420 0 0 {name=l14 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 450 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 420 0 1 {name=l16 sig_type=std_logic lab=vss}
T {tails of 120, 140 and 140 uA} 130 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=M5 l=1u w=7u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l17 sig_type=std_logic lab=master_tail}
C {lab_pin.sym} -20 560 0 0 {name=l18 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 590 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 560 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=M6 l=1u w=7u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l21 sig_type=std_logic lab=slave_tail}
C {lab_pin.sym} -20 700 0 0 {name=l22 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 730 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 700 0 1 {name=l24 sig_type=std_logic lab=vss}
T {input limiter} 520 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 520 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 -30 0 1 {name=l25 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 500 0 0 0 {name=l26 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 540 30 0 1 {name=l27 sig_type=std_logic lab=emitter_p}
C {lab_pin.sym} 540 0 0 1 {name=l28 sig_type=std_logic lab=vss}
T {single emitter keeps each ramp load near 5 fF} 650 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 520 140 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 110 0 1 {name=l29 sig_type=std_logic lab=ck}
C {lab_pin.sym} 500 140 0 0 {name=l30 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 540 170 0 1 {name=l31 sig_type=std_logic lab=emitter_n}
C {lab_pin.sym} 540 140 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 520 280 0 0 {name=R1 w=1u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 250 0 0 {name=l33 sig_type=std_logic lab=emitter_p}
C {lab_pin.sym} 520 310 0 1 {name=l34 sig_type=std_logic lab=limiter_tail}
T {degeneration cuts the Miller and base-emitter load on the ramps} 650 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 420 0 0 {name=R2 w=1u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 390 0 0 {name=l35 sig_type=std_logic lab=emitter_n}
C {lab_pin.sym} 520 450 0 1 {name=l36 sig_type=std_logic lab=limiter_tail}
C {sg13g2_pr/npn13G2.sym} 520 560 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 530 0 1 {name=l37 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 500 560 0 0 {name=l38 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 540 590 0 1 {name=l39 sig_type=std_logic lab=limiter_top}
C {lab_pin.sym} 540 560 0 1 {name=l40 sig_type=std_logic lab=vss}
T {one vbe down puts ck at the clock-pair level} 650 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 700 0 0 {name=R3 w=1u l=8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 670 0 0 {name=l41 sig_type=std_logic lab=limiter_top}
C {lab_pin.sym} 520 730 0 1 {name=l42 sig_type=std_logic lab=ck}
C {sg13g2_pr/rppd.sym} 520 840 0 0 {name=R4 w=1u l=8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 810 0 0 {name=l43 sig_type=std_logic lab=limiter_top}
C {lab_pin.sym} 520 870 0 1 {name=l44 sig_type=std_logic lab=ckb}
T {master latch} 1040 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 1040 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1060 -30 0 1 {name=l45 sig_type=std_logic lab=master_n}
C {lab_pin.sym} 1020 0 0 0 {name=l46 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1060 30 0 1 {name=l47 sig_type=std_logic lab=master_data}
C {lab_pin.sym} 1060 0 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1040 140 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1060 110 0 1 {name=l49 sig_type=std_logic lab=master_p}
C {lab_pin.sym} 1020 140 0 0 {name=l50 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 1060 170 0 1 {name=l51 sig_type=std_logic lab=master_data}
C {lab_pin.sym} 1060 140 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1040 280 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1060 250 0 1 {name=l53 sig_type=std_logic lab=master_n}
C {lab_pin.sym} 1020 280 0 0 {name=l54 sig_type=std_logic lab=master_p}
C {lab_pin.sym} 1060 310 0 1 {name=l55 sig_type=std_logic lab=master_hold}
C {lab_pin.sym} 1060 280 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1040 420 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1060 390 0 1 {name=l57 sig_type=std_logic lab=master_p}
C {lab_pin.sym} 1020 420 0 0 {name=l58 sig_type=std_logic lab=master_n}
C {lab_pin.sym} 1060 450 0 1 {name=l59 sig_type=std_logic lab=master_hold}
C {lab_pin.sym} 1060 420 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1040 560 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1060 530 0 1 {name=l61 sig_type=std_logic lab=master_data}
C {lab_pin.sym} 1020 560 0 0 {name=l62 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1060 590 0 1 {name=l63 sig_type=std_logic lab=master_tail}
C {lab_pin.sym} 1060 560 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1040 700 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1060 670 0 1 {name=l65 sig_type=std_logic lab=master_hold}
C {lab_pin.sym} 1020 700 0 0 {name=l66 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1060 730 0 1 {name=l67 sig_type=std_logic lab=master_tail}
C {lab_pin.sym} 1060 700 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1040 840 0 0 {name=R5 w=1u l=8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 810 0 0 {name=l69 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 1040 870 0 1 {name=l70 sig_type=std_logic lab=master_p}
C {sg13g2_pr/rppd.sym} 1040 980 0 0 {name=R6 w=1u l=8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 950 0 0 {name=l71 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 1040 1010 0 1 {name=l72 sig_type=std_logic lab=master_n}
T {slave latch} 1560 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 1560 0 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1580 -30 0 1 {name=l73 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1540 0 0 0 {name=l74 sig_type=std_logic lab=master_p}
C {lab_pin.sym} 1580 30 0 1 {name=l75 sig_type=std_logic lab=slave_data}
C {lab_pin.sym} 1580 0 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1560 140 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1580 110 0 1 {name=l77 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 1540 140 0 0 {name=l78 sig_type=std_logic lab=master_n}
C {lab_pin.sym} 1580 170 0 1 {name=l79 sig_type=std_logic lab=slave_data}
C {lab_pin.sym} 1580 140 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1560 280 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1580 250 0 1 {name=l81 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1540 280 0 0 {name=l82 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 1580 310 0 1 {name=l83 sig_type=std_logic lab=slave_hold}
C {lab_pin.sym} 1580 280 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1560 420 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1580 390 0 1 {name=l85 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 1540 420 0 0 {name=l86 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1580 450 0 1 {name=l87 sig_type=std_logic lab=slave_hold}
C {lab_pin.sym} 1580 420 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1560 560 0 0 {name=Q14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1580 530 0 1 {name=l89 sig_type=std_logic lab=slave_data}
C {lab_pin.sym} 1540 560 0 0 {name=l90 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1580 590 0 1 {name=l91 sig_type=std_logic lab=slave_tail}
C {lab_pin.sym} 1580 560 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1560 700 0 0 {name=Q15 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1580 670 0 1 {name=l93 sig_type=std_logic lab=slave_hold}
C {lab_pin.sym} 1540 700 0 0 {name=l94 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1580 730 0 1 {name=l95 sig_type=std_logic lab=slave_tail}
C {lab_pin.sym} 1580 700 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1560 840 0 0 {name=R7 w=1u l=8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 810 0 0 {name=l97 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 1560 870 0 1 {name=l98 sig_type=std_logic lab=out_p}
C {sg13g2_pr/rppd.sym} 1560 980 0 0 {name=R8 w=1u l=8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 950 0 0 {name=l99 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 1560 1010 0 1 {name=l100 sig_type=std_logic lab=out_n}
