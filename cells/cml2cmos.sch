v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd12}
C {iopin.sym} -400 30 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 60 0 0 {name=p3 lab=in_p}
C {ipin.sym} -400 90 0 0 {name=p4 lab=in_n}
C {opin.sym} -400 120 0 0 {name=p5 lab=out}
T {coupling} 0 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=gate_p}
C {sg13g2_pr/cap_cmim.sym} 0 140 0 0 {name=C2 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 0 110 0 0 {name=l3 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 0 170 0 1 {name=l4 sig_type=std_logic lab=gate_n}
T {self-bias} 520 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 420 0 0 {name=M3 l=2u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 450 0 1 {name=l15 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 500 420 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 390 0 1 {name=l17 sig_type=std_logic lab=first_p}
C {lab_pin.sym} 540 420 0 1 {name=l18 sig_type=std_logic lab=vdd12}
T {about 150 kOhm of feedback, pmos wider than the nmos so the output swing is not rectified into a bias shift} 650 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 560 0 0 {name=M4 l=2u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 590 0 1 {name=l19 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 500 560 0 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 530 0 1 {name=l21 sig_type=std_logic lab=first_n}
C {lab_pin.sym} 540 560 0 1 {name=l22 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 700 0 0 {name=M21 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 670 0 1 {name=l87 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 500 700 0 0 {name=l88 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 540 730 0 1 {name=l89 sig_type=std_logic lab=first_p}
C {lab_pin.sym} 540 700 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 840 0 0 {name=M22 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 810 0 1 {name=l91 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 500 840 0 0 {name=l92 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 540 870 0 1 {name=l93 sig_type=std_logic lab=first_n}
C {lab_pin.sym} 540 840 0 1 {name=l94 sig_type=std_logic lab=vss}
T {input inverters} 1040 -80 0 0 0.3 0.3 {}
T {sized for gain at 1.4 GHz with slow devices at -40 C} 1170 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=M5 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l23 sig_type=std_logic lab=first_p}
C {lab_pin.sym} 1020 0 0 0 {name=l24 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 1060 30 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 0 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 140 0 0 {name=M6 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l27 sig_type=std_logic lab=first_p}
C {lab_pin.sym} 1020 140 0 0 {name=l28 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 1060 110 0 1 {name=l29 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 1060 140 0 1 {name=l30 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 280 0 0 {name=M7 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 250 0 1 {name=l31 sig_type=std_logic lab=first_n}
C {lab_pin.sym} 1020 280 0 0 {name=l32 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 1060 310 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 280 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 420 0 0 {name=M8 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 450 0 1 {name=l35 sig_type=std_logic lab=first_n}
C {lab_pin.sym} 1020 420 0 0 {name=l36 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 1060 390 0 1 {name=l37 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 1060 420 0 1 {name=l38 sig_type=std_logic lab=vdd12}
T {second stage} 1560 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l39 sig_type=std_logic lab=second_p}
C {lab_pin.sym} 1540 0 0 0 {name=l40 sig_type=std_logic lab=first_p}
C {lab_pin.sym} 1580 30 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 0 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 140 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 170 0 1 {name=l43 sig_type=std_logic lab=second_p}
C {lab_pin.sym} 1540 140 0 0 {name=l44 sig_type=std_logic lab=first_p}
C {lab_pin.sym} 1580 110 0 1 {name=l45 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 1580 140 0 1 {name=l46 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 280 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 250 0 1 {name=l47 sig_type=std_logic lab=second_n}
C {lab_pin.sym} 1540 280 0 0 {name=l48 sig_type=std_logic lab=first_n}
C {lab_pin.sym} 1580 310 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 280 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 420 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 450 0 1 {name=l51 sig_type=std_logic lab=second_n}
C {lab_pin.sym} 1540 420 0 0 {name=l52 sig_type=std_logic lab=first_n}
C {lab_pin.sym} 1580 390 0 1 {name=l53 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 1580 420 0 1 {name=l54 sig_type=std_logic lab=vdd12}
T {output driver} 2080 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 0 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l71 sig_type=std_logic lab=out}
C {lab_pin.sym} 2060 0 0 0 {name=l72 sig_type=std_logic lab=second_n}
C {lab_pin.sym} 2100 30 0 1 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 0 0 1 {name=l74 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 140 0 0 {name=M18 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 170 0 1 {name=l75 sig_type=std_logic lab=out}
C {lab_pin.sym} 2060 140 0 0 {name=l76 sig_type=std_logic lab=second_n}
C {lab_pin.sym} 2100 110 0 1 {name=l77 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 2100 140 0 1 {name=l78 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 280 0 0 {name=M19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 250 0 1 {name=l79 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 2060 280 0 0 {name=l80 sig_type=std_logic lab=second_p}
C {lab_pin.sym} 2100 310 0 1 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 280 0 1 {name=l82 sig_type=std_logic lab=vss}
T {balances the load on second_p} 2210 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 420 0 0 {name=M20 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 450 0 1 {name=l83 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 2060 420 0 0 {name=l84 sig_type=std_logic lab=second_p}
C {lab_pin.sym} 2100 390 0 1 {name=l85 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 2100 420 0 1 {name=l86 sig_type=std_logic lab=vdd12}
