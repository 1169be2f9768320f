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
C {ipin.sym} -400 120 0 0 {name=p5 lab=bias_buffer}
C {opin.sym} -400 150 0 0 {name=p6 lab=out_p}
C {opin.sym} -400 180 0 0 {name=p7 lab=out_n}
T {bias mirror} 0 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1 l=1u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=bias_buffer}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=bias_buffer}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd25}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 140 0 0 {name=MP2 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 sig_type=std_logic lab=ref_in}
C {lab_pin.sym} -20 140 0 0 {name=l6 sig_type=std_logic lab=bias_buffer}
C {lab_pin.sym} 20 110 0 1 {name=l7 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 20 140 0 1 {name=l8 sig_type=std_logic lab=vdd25}
T {tail reference} 520 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=R1 w=0.5u l=158u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -30 0 0 {name=l9 sig_type=std_logic lab=ref_in}
C {lab_pin.sym} 520 30 0 1 {name=l10 sig_type=std_logic lab=ref_c}
T {drops 0.4 V to hold the reference vce under 1.5 V} 650 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 520 140 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 110 0 1 {name=l11 sig_type=std_logic lab=ref_c}
C {lab_pin.sym} 500 140 0 0 {name=l12 sig_type=std_logic lab=tail_bias}
C {lab_pin.sym} 540 170 0 1 {name=l13 sig_type=std_logic lab=ref_e}
C {lab_pin.sym} 540 140 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 520 280 0 0 {name=R2 w=0.5u l=53u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 250 0 0 {name=l15 sig_type=std_logic lab=ref_e}
C {lab_pin.sym} 520 310 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 520 420 0 0 {name=R3 w=0.5u l=400u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 390 0 0 {name=l17 sig_type=std_logic lab=tail_bias}
C {lab_pin.sym} 520 450 0 1 {name=l18 sig_type=std_logic lab=ref_e}
T {vbe across it cancels most of the ptat slope of the bias current} 650 400 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 520 560 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 530 0 1 {name=l19 sig_type=std_logic lab=lim_top}
C {lab_pin.sym} 500 560 0 0 {name=l20 sig_type=std_logic lab=ref_in}
C {lab_pin.sym} 540 590 0 1 {name=l21 sig_type=std_logic lab=tail_bias}
C {lab_pin.sym} 540 560 0 1 {name=l22 sig_type=std_logic lab=vss}
T {beta helper, the tail bases draw about 40 % of the reference at 125 C} 650 540 0 0 0.2 0.2 {}
T {tails} 1040 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 1040 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1060 -30 0 1 {name=l23 sig_type=std_logic lab=tail_lim}
C {lab_pin.sym} 1020 0 0 0 {name=l24 sig_type=std_logic lab=tail_bias}
C {lab_pin.sym} 1060 30 0 1 {name=l25 sig_type=std_logic lab=lim_e}
C {lab_pin.sym} 1060 0 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1040 140 0 0 {name=R4 w=1u l=7.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 110 0 0 {name=l27 sig_type=std_logic lab=lim_e}
C {lab_pin.sym} 1040 170 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1040 280 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1060 250 0 1 {name=l29 sig_type=std_logic lab=tail_drv}
C {lab_pin.sym} 1020 280 0 0 {name=l30 sig_type=std_logic lab=tail_bias}
C {lab_pin.sym} 1060 310 0 1 {name=l31 sig_type=std_logic lab=drv_e}
C {lab_pin.sym} 1060 280 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1040 420 0 0 {name=R5 w=2u l=1.75u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 390 0 0 {name=l33 sig_type=std_logic lab=drv_e}
C {lab_pin.sym} 1040 450 0 1 {name=l34 sig_type=std_logic lab=vss}
T {limiter} 1560 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 1560 0 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1580 -30 0 1 {name=l35 sig_type=std_logic lab=lim_n}
C {lab_pin.sym} 1540 0 0 0 {name=l36 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 1580 30 0 1 {name=l37 sig_type=std_logic lab=tail_lim}
C {lab_pin.sym} 1580 0 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1560 140 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1580 110 0 1 {name=l39 sig_type=std_logic lab=lim_p}
C {lab_pin.sym} 1540 140 0 0 {name=l40 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 1580 170 0 1 {name=l41 sig_type=std_logic lab=tail_lim}
C {lab_pin.sym} 1580 140 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1560 280 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1580 250 0 1 {name=l43 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 1540 280 0 0 {name=l44 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 1580 310 0 1 {name=l45 sig_type=std_logic lab=lim_top}
C {lab_pin.sym} 1580 280 0 1 {name=l46 sig_type=std_logic lab=vss}
T {collectors one vbe down follow the ramp level, so vce stays under 1.5 V} 1690 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 420 0 0 {name=R6 w=1u l=11.9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 390 0 0 {name=l47 sig_type=std_logic lab=lim_top}
C {lab_pin.sym} 1560 450 0 1 {name=l48 sig_type=std_logic lab=lim_n}
C {sg13g2_pr/rppd.sym} 1560 560 0 0 {name=R7 w=1u l=11.9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 530 0 0 {name=l49 sig_type=std_logic lab=lim_top}
C {lab_pin.sym} 1560 590 0 1 {name=l50 sig_type=std_logic lab=lim_p}
T {driver bias} 2080 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 2080 0 0 0 {name=R8 w=0.5u l=105u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2080 -30 0 0 {name=l51 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 2080 30 0 1 {name=l52 sig_type=std_logic lab=base_bias}
T {drop sets the driver between saturation and 1.5 V vce} 2210 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2080 140 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2100 110 0 1 {name=l53 sig_type=std_logic lab=base_bias}
C {lab_pin.sym} 2060 140 0 0 {name=l54 sig_type=std_logic lab=lim_top}
C {lab_pin.sym} 2100 170 0 1 {name=l55 sig_type=std_logic lab=sink_c}
C {lab_pin.sym} 2100 140 0 1 {name=l56 sig_type=std_logic lab=vss}
T {cascode holds the sink vce under 1.5 V} 2210 120 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2080 280 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2100 250 0 1 {name=l57 sig_type=std_logic lab=sink_c}
C {lab_pin.sym} 2060 280 0 0 {name=l58 sig_type=std_logic lab=tail_bias}
C {lab_pin.sym} 2100 310 0 1 {name=l59 sig_type=std_logic lab=sink_e}
C {lab_pin.sym} 2100 280 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2080 420 0 0 {name=R9 w=0.5u l=44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2080 390 0 0 {name=l61 sig_type=std_logic lab=sink_e}
C {lab_pin.sym} 2080 450 0 1 {name=l62 sig_type=std_logic lab=vss}
T {ac coupling} 2600 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2600 0 0 0 {name=C1 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 -30 0 0 {name=l63 sig_type=std_logic lab=lim_p}
C {lab_pin.sym} 2600 30 0 1 {name=l64 sig_type=std_logic lab=base_p}
C {sg13g2_pr/cap_cmim.sym} 2600 140 0 0 {name=C2 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 110 0 0 {name=l65 sig_type=std_logic lab=lim_n}
C {lab_pin.sym} 2600 170 0 1 {name=l66 sig_type=std_logic lab=base_n}
C {sg13g2_pr/rppd.sym} 2600 280 0 0 {name=R10 w=0.5u l=19.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 250 0 0 {name=l67 sig_type=std_logic lab=base_bias}
C {lab_pin.sym} 2600 310 0 1 {name=l68 sig_type=std_logic lab=base_p}
C {sg13g2_pr/rppd.sym} 2600 420 0 0 {name=R11 w=0.5u l=19.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 390 0 0 {name=l69 sig_type=std_logic lab=base_bias}
C {lab_pin.sym} 2600 450 0 1 {name=l70 sig_type=std_logic lab=base_n}
T {driver} 3120 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 3120 0 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3140 -30 0 1 {name=l71 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 3100 0 0 0 {name=l72 sig_type=std_logic lab=base_p}
C {lab_pin.sym} 3140 30 0 1 {name=l73 sig_type=std_logic lab=tail_drv}
C {lab_pin.sym} 3140 0 0 1 {name=l74 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 3120 140 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3140 110 0 1 {name=l75 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 3100 140 0 0 {name=l76 sig_type=std_logic lab=base_n}
C {lab_pin.sym} 3140 170 0 1 {name=l77 sig_type=std_logic lab=tail_drv}
C {lab_pin.sym} 3140 140 0 1 {name=l78 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 3120 280 0 0 {name=R12 w=1u l=7.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3120 250 0 0 {name=l79 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 3120 310 0 1 {name=l80 sig_type=std_logic lab=out_n}
C {sg13g2_pr/rppd.sym} 3120 420 0 0 {name=R13 w=1u l=7.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3120 390 0 0 {name=l81 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 3120 450 0 1 {name=l82 sig_type=std_logic lab=out_p}
