v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd25}
C {iopin.sym} -400 30 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 60 0 0 {name=p3 lab=ramp1}
C {iopin.sym} -400 90 0 0 {name=p4 lab=ramp2}
C {iopin.sym} -400 120 0 0 {name=p5 lab=ramp3}
C {iopin.sym} -400 150 0 0 {name=p6 lab=ramp4}
C {ipin.sym} -400 180 0 0 {name=p7 lab=band3}
C {ipin.sym} -400 210 0 0 {name=p8 lab=band2}
C {ipin.sym} -400 240 0 0 {name=p9 lab=band1}
C {ipin.sym} -400 270 0 0 {name=p10 lab=band0}
T {ramp1 switched capacitors} 0 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C10 model=cap_cmim w=3.9u l=3.9u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=ramp1}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=p10}
T {23 fF step puts the lowest band near 1.1 GHz at fast 125 C} 130 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 110 0 1 {name=l3 sig_type=std_logic lab=p10}
C {lab_pin.sym} -20 140 0 0 {name=l4 sig_type=std_logic lab=band0}
C {lab_pin.sym} 20 170 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 140 0 1 {name=l6 sig_type=std_logic lab=vss}
T {switch widths kept for the 1.2 V gate drive, on-resistance times the capacitor near 5 ps} 130 120 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 280 0 0 {name=R10 w=0.5u l=38u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 250 0 0 {name=l7 sig_type=std_logic lab=p10}
C {lab_pin.sym} 0 310 0 1 {name=l8 sig_type=std_logic lab=vss}
T {plate held at ground through 100 kOhm while the switch is off, so its level never drifts and it floats through the start} 130 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 420 0 0 {name=C11 model=cap_cmim w=3.9u l=7.8u m=1 spiceprefix=X}
C {lab_pin.sym} 0 390 0 0 {name=l9 sig_type=std_logic lab=ramp1}
C {lab_pin.sym} 0 450 0 1 {name=l10 sig_type=std_logic lab=p11}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=M11 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l11 sig_type=std_logic lab=p11}
C {lab_pin.sym} -20 560 0 0 {name=l12 sig_type=std_logic lab=band1}
C {lab_pin.sym} 20 590 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 560 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 0 700 0 0 {name=R11 w=0.5u l=38u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 670 0 0 {name=l15 sig_type=std_logic lab=p11}
C {lab_pin.sym} 0 730 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 840 0 0 {name=C12 model=cap_cmim w=7.8u l=7.8u m=1 spiceprefix=X}
C {lab_pin.sym} 0 810 0 0 {name=l17 sig_type=std_logic lab=ramp1}
C {lab_pin.sym} 0 870 0 1 {name=l18 sig_type=std_logic lab=p12}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 980 0 0 {name=M12 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 950 0 1 {name=l19 sig_type=std_logic lab=p12}
C {lab_pin.sym} -20 980 0 0 {name=l20 sig_type=std_logic lab=band2}
C {lab_pin.sym} 20 1010 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 980 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 0 1120 0 0 {name=R12 w=0.5u l=38u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1090 0 0 {name=l23 sig_type=std_logic lab=p12}
C {lab_pin.sym} 0 1150 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 1260 0 0 {name=C13 model=cap_cmim w=7.8u l=15.6u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1230 0 0 {name=l25 sig_type=std_logic lab=ramp1}
C {lab_pin.sym} 0 1290 0 1 {name=l26 sig_type=std_logic lab=p13}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=M13 l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l27 sig_type=std_logic lab=p13}
C {lab_pin.sym} -20 1400 0 0 {name=l28 sig_type=std_logic lab=band3}
C {lab_pin.sym} 20 1430 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1400 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 0 1540 0 0 {name=R13 w=0.5u l=38u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1510 0 0 {name=l31 sig_type=std_logic lab=p13}
C {lab_pin.sym} 0 1570 0 1 {name=l32 sig_type=std_logic lab=vss}
T {ramp2 switched capacitors} 520 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=C20 model=cap_cmim w=3.9u l=3.9u m=1 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l33 sig_type=std_logic lab=ramp2}
C {lab_pin.sym} 520 30 0 1 {name=l34 sig_type=std_logic lab=p20}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 140 0 0 {name=M20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 110 0 1 {name=l35 sig_type=std_logic lab=p20}
C {lab_pin.sym} 500 140 0 0 {name=l36 sig_type=std_logic lab=band0}
C {lab_pin.sym} 540 170 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 140 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 520 280 0 0 {name=R20 w=0.5u l=38u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 250 0 0 {name=l39 sig_type=std_logic lab=p20}
C {lab_pin.sym} 520 310 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 520 420 0 0 {name=C21 model=cap_cmim w=3.9u l=7.8u m=1 spiceprefix=X}
C {lab_pin.sym} 520 390 0 0 {name=l41 sig_type=std_logic lab=ramp2}
C {lab_pin.sym} 520 450 0 1 {name=l42 sig_type=std_logic lab=p21}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 560 0 0 {name=M21 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 530 0 1 {name=l43 sig_type=std_logic lab=p21}
C {lab_pin.sym} 500 560 0 0 {name=l44 sig_type=std_logic lab=band1}
C {lab_pin.sym} 540 590 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 560 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 520 700 0 0 {name=R21 w=0.5u l=38u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 670 0 0 {name=l47 sig_type=std_logic lab=p21}
C {lab_pin.sym} 520 730 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 520 840 0 0 {name=C22 model=cap_cmim w=7.8u l=7.8u m=1 spiceprefix=X}
C {lab_pin.sym} 520 810 0 0 {name=l49 sig_type=std_logic lab=ramp2}
C {lab_pin.sym} 520 870 0 1 {name=l50 sig_type=std_logic lab=p22}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 980 0 0 {name=M22 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 950 0 1 {name=l51 sig_type=std_logic lab=p22}
C {lab_pin.sym} 500 980 0 0 {name=l52 sig_type=std_logic lab=band2}
C {lab_pin.sym} 540 1010 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 980 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 520 1120 0 0 {name=R22 w=0.5u l=38u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1090 0 0 {name=l55 sig_type=std_logic lab=p22}
C {lab_pin.sym} 520 1150 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 520 1260 0 0 {name=C23 model=cap_cmim w=7.8u l=15.6u m=1 spiceprefix=X}
C {lab_pin.sym} 520 1230 0 0 {name=l57 sig_type=std_logic lab=ramp2}
C {lab_pin.sym} 520 1290 0 1 {name=l58 sig_type=std_logic lab=p23}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1400 0 0 {name=M23 l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1370 0 1 {name=l59 sig_type=std_logic lab=p23}
C {lab_pin.sym} 500 1400 0 0 {name=l60 sig_type=std_logic lab=band3}
C {lab_pin.sym} 540 1430 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1400 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 520 1540 0 0 {name=R23 w=0.5u l=38u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1510 0 0 {name=l63 sig_type=std_logic lab=p23}
C {lab_pin.sym} 520 1570 0 1 {name=l64 sig_type=std_logic lab=vss}
T {ramp3 switched capacitors} 1040 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1040 0 0 0 {name=C30 model=cap_cmim w=3.9u l=3.9u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 0 {name=l65 sig_type=std_logic lab=ramp3}
C {lab_pin.sym} 1040 30 0 1 {name=l66 sig_type=std_logic lab=p30}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 140 0 0 {name=M30 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 110 0 1 {name=l67 sig_type=std_logic lab=p30}
C {lab_pin.sym} 1020 140 0 0 {name=l68 sig_type=std_logic lab=band0}
C {lab_pin.sym} 1060 170 0 1 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 140 0 1 {name=l70 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 1040 280 0 0 {name=R30 w=0.5u l=38u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 250 0 0 {name=l71 sig_type=std_logic lab=p30}
C {lab_pin.sym} 1040 310 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1040 420 0 0 {name=C31 model=cap_cmim w=3.9u l=7.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 390 0 0 {name=l73 sig_type=std_logic lab=ramp3}
C {lab_pin.sym} 1040 450 0 1 {name=l74 sig_type=std_logic lab=p31}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 560 0 0 {name=M31 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 530 0 1 {name=l75 sig_type=std_logic lab=p31}
C {lab_pin.sym} 1020 560 0 0 {name=l76 sig_type=std_logic lab=band1}
C {lab_pin.sym} 1060 590 0 1 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 560 0 1 {name=l78 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 1040 700 0 0 {name=R31 w=0.5u l=38u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 670 0 0 {name=l79 sig_type=std_logic lab=p31}
C {lab_pin.sym} 1040 730 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1040 840 0 0 {name=C32 model=cap_cmim w=7.8u l=7.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 810 0 0 {name=l81 sig_type=std_logic lab=ramp3}
C {lab_pin.sym} 1040 870 0 1 {name=l82 sig_type=std_logic lab=p32}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 980 0 0 {name=M32 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 950 0 1 {name=l83 sig_type=std_logic lab=p32}
C {lab_pin.sym} 1020 980 0 0 {name=l84 sig_type=std_logic lab=band2}
C {lab_pin.sym} 1060 1010 0 1 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 980 0 1 {name=l86 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 1040 1120 0 0 {name=R32 w=0.5u l=38u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 1090 0 0 {name=l87 sig_type=std_logic lab=p32}
C {lab_pin.sym} 1040 1150 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1040 1260 0 0 {name=C33 model=cap_cmim w=7.8u l=15.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 1230 0 0 {name=l89 sig_type=std_logic lab=ramp3}
C {lab_pin.sym} 1040 1290 0 1 {name=l90 sig_type=std_logic lab=p33}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1400 0 0 {name=M33 l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1370 0 1 {name=l91 sig_type=std_logic lab=p33}
C {lab_pin.sym} 1020 1400 0 0 {name=l92 sig_type=std_logic lab=band3}
C {lab_pin.sym} 1060 1430 0 1 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1400 0 1 {name=l94 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 1040 1540 0 0 {name=R33 w=0.5u l=38u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 1510 0 0 {name=l95 sig_type=std_logic lab=p33}
C {lab_pin.sym} 1040 1570 0 1 {name=l96 sig_type=std_logic lab=vss}
T {ramp4 switched capacitors} 1560 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1560 0 0 0 {name=C40 model=cap_cmim w=3.9u l=3.9u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 -30 0 0 {name=l97 sig_type=std_logic lab=ramp4}
C {lab_pin.sym} 1560 30 0 1 {name=l98 sig_type=std_logic lab=p40}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 140 0 0 {name=M40 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 110 0 1 {name=l99 sig_type=std_logic lab=p40}
C {lab_pin.sym} 1540 140 0 0 {name=l100 sig_type=std_logic lab=band0}
C {lab_pin.sym} 1580 170 0 1 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 140 0 1 {name=l102 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 1560 280 0 0 {name=R40 w=0.5u l=38u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 250 0 0 {name=l103 sig_type=std_logic lab=p40}
C {lab_pin.sym} 1560 310 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1560 420 0 0 {name=C41 model=cap_cmim w=3.9u l=7.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 390 0 0 {name=l105 sig_type=std_logic lab=ramp4}
C {lab_pin.sym} 1560 450 0 1 {name=l106 sig_type=std_logic lab=p41}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 560 0 0 {name=M41 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 530 0 1 {name=l107 sig_type=std_logic lab=p41}
C {lab_pin.sym} 1540 560 0 0 {name=l108 sig_type=std_logic lab=band1}
C {lab_pin.sym} 1580 590 0 1 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 560 0 1 {name=l110 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 1560 700 0 0 {name=R41 w=0.5u l=38u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 670 0 0 {name=l111 sig_type=std_logic lab=p41}
C {lab_pin.sym} 1560 730 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1560 840 0 0 {name=C42 model=cap_cmim w=7.8u l=7.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 810 0 0 {name=l113 sig_type=std_logic lab=ramp4}
C {lab_pin.sym} 1560 870 0 1 {name=l114 sig_type=std_logic lab=p42}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 980 0 0 {name=M42 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 950 0 1 {name=l115 sig_type=std_logic lab=p42}
C {lab_pin.sym} 1540 980 0 0 {name=l116 sig_type=std_logic lab=band2}
C {lab_pin.sym} 1580 1010 0 1 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 980 0 1 {name=l118 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 1560 1120 0 0 {name=R42 w=0.5u l=38u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 1090 0 0 {name=l119 sig_type=std_logic lab=p42}
C {lab_pin.sym} 1560 1150 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1560 1260 0 0 {name=C43 model=cap_cmim w=7.8u l=15.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 1230 0 0 {name=l121 sig_type=std_logic lab=ramp4}
C {lab_pin.sym} 1560 1290 0 1 {name=l122 sig_type=std_logic lab=p43}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1400 0 0 {name=M43 l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1370 0 1 {name=l123 sig_type=std_logic lab=p43}
C {lab_pin.sym} 1540 1400 0 0 {name=l124 sig_type=std_logic lab=band3}
C {lab_pin.sym} 1580 1430 0 1 {name=l125 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 1400 0 1 {name=l126 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 1560 1540 0 0 {name=R43 w=0.5u l=38u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 1510 0 0 {name=l127 sig_type=std_logic lab=p43}
C {lab_pin.sym} 1560 1570 0 1 {name=l128 sig_type=std_logic lab=vss}
T {two fingers share the drain, so the off switch adds no more to band 0 than before} 130 1380 0 0 0.2 0.2 {}
