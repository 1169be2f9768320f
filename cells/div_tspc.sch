v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd12}
C {iopin.sym} -400 30 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 60 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 90 0 0 {name=p4 lab=nsel1}
C {ipin.sym} -400 120 0 0 {name=p5 lab=nsel0}
C {opin.sym} -400 150 0 0 {name=p6 lab=fb}
T {first 2/3 cell} 0 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=div1_u}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=div1_b}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd12}
T {the swallow holds div high because a dynamic div_b held high across an edge glitches} 130 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 140 0 0 {name=M2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 sig_type=std_logic lab=div1_v}
C {lab_pin.sym} -20 140 0 0 {name=l6 sig_type=std_logic lab=mod1}
C {lab_pin.sym} 20 110 0 1 {name=l7 sig_type=std_logic lab=div1_u}
C {lab_pin.sym} 20 140 0 1 {name=l8 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 280 0 0 {name=M3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 310 0 1 {name=l9 sig_type=std_logic lab=div1_v}
C {lab_pin.sym} -20 280 0 0 {name=l10 sig_type=std_logic lab=nsel0}
C {lab_pin.sym} 20 250 0 1 {name=l11 sig_type=std_logic lab=div1_u}
C {lab_pin.sym} 20 280 0 1 {name=l12 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 420 0 0 {name=M4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l13 sig_type=std_logic lab=div1_x}
C {lab_pin.sym} -20 420 0 0 {name=l14 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 390 0 1 {name=l15 sig_type=std_logic lab=div1_v}
C {lab_pin.sym} 20 420 0 1 {name=l16 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l17 sig_type=std_logic lab=div1_x}
C {lab_pin.sym} -20 560 0 0 {name=l18 sig_type=std_logic lab=div1_b}
C {lab_pin.sym} 20 590 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 560 0 1 {name=l20 sig_type=std_logic lab=vss}
T {nsel0 next to div1_x, so that a floating div1_w cannot share charge onto the held div1_x} 130 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l21 sig_type=std_logic lab=div1_x}
C {lab_pin.sym} -20 700 0 0 {name=l22 sig_type=std_logic lab=nsel0}
C {lab_pin.sym} 20 730 0 1 {name=l23 sig_type=std_logic lab=div1_w}
C {lab_pin.sym} 20 700 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 840 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l25 sig_type=std_logic lab=div1_w}
C {lab_pin.sym} -20 840 0 0 {name=l26 sig_type=std_logic lab=mod1}
C {lab_pin.sym} 20 870 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 840 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 980 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l29 sig_type=std_logic lab=div1_y}
C {lab_pin.sym} -20 980 0 0 {name=l30 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 950 0 1 {name=l31 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 20 980 0 1 {name=l32 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1120 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1090 0 1 {name=l33 sig_type=std_logic lab=div1_y}
C {lab_pin.sym} -20 1120 0 0 {name=l34 sig_type=std_logic lab=div1_x}
C {lab_pin.sym} 20 1150 0 1 {name=l35 sig_type=std_logic lab=div1_y_s}
C {lab_pin.sym} 20 1120 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1260 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l37 sig_type=std_logic lab=div1_y_s}
C {lab_pin.sym} -20 1260 0 0 {name=l38 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 1290 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1260 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1430 0 1 {name=l41 sig_type=std_logic lab=div1_b}
C {lab_pin.sym} -20 1400 0 0 {name=l42 sig_type=std_logic lab=div1_y}
C {lab_pin.sym} 20 1370 0 1 {name=l43 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 20 1400 0 1 {name=l44 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1540 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1510 0 1 {name=l45 sig_type=std_logic lab=div1_b}
C {lab_pin.sym} -20 1540 0 0 {name=l46 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 1570 0 1 {name=l47 sig_type=std_logic lab=div1_b_s}
C {lab_pin.sym} 20 1540 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1680 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1650 0 1 {name=l49 sig_type=std_logic lab=div1_b_s}
C {lab_pin.sym} -20 1680 0 0 {name=l50 sig_type=std_logic lab=div1_y}
C {lab_pin.sym} 20 1710 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1680 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1820 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1850 0 1 {name=l53 sig_type=std_logic lab=div1}
C {lab_pin.sym} -20 1820 0 0 {name=l54 sig_type=std_logic lab=div1_b}
C {lab_pin.sym} 20 1790 0 1 {name=l55 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 20 1820 0 1 {name=l56 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1960 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1930 0 1 {name=l57 sig_type=std_logic lab=div1}
C {lab_pin.sym} -20 1960 0 0 {name=l58 sig_type=std_logic lab=div1_b}
C {lab_pin.sym} 20 1990 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1960 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2130 0 1 {name=l61 sig_type=std_logic lab=modin1_b}
C {lab_pin.sym} -20 2100 0 0 {name=l62 sig_type=std_logic lab=mod2}
C {lab_pin.sym} 20 2070 0 1 {name=l63 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 20 2100 0 1 {name=l64 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2240 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2210 0 1 {name=l65 sig_type=std_logic lab=modin1_b}
C {lab_pin.sym} -20 2240 0 0 {name=l66 sig_type=std_logic lab=mod2}
C {lab_pin.sym} 20 2270 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2240 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2380 0 0 {name=M18 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2410 0 1 {name=l69 sig_type=std_logic lab=mod1_u}
C {lab_pin.sym} -20 2380 0 0 {name=l70 sig_type=std_logic lab=modin1_b}
C {lab_pin.sym} 20 2350 0 1 {name=l71 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 20 2380 0 1 {name=l72 sig_type=std_logic lab=vdd12}
T {mod is taken at the dynamic output, which rests low and cannot glitch} 130 2360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2520 0 0 {name=M19 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2550 0 1 {name=l73 sig_type=std_logic lab=mod1_v}
C {lab_pin.sym} -20 2520 0 0 {name=l74 sig_type=std_logic lab=div1}
C {lab_pin.sym} 20 2490 0 1 {name=l75 sig_type=std_logic lab=mod1_u}
C {lab_pin.sym} 20 2520 0 1 {name=l76 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2660 0 0 {name=M20 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2690 0 1 {name=l77 sig_type=std_logic lab=mod1_x}
C {lab_pin.sym} -20 2660 0 0 {name=l78 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 2630 0 1 {name=l79 sig_type=std_logic lab=mod1_v}
C {lab_pin.sym} 20 2660 0 1 {name=l80 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2800 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2770 0 1 {name=l81 sig_type=std_logic lab=mod1_x}
C {lab_pin.sym} -20 2800 0 0 {name=l82 sig_type=std_logic lab=modin1_b}
C {lab_pin.sym} 20 2830 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2800 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2940 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2910 0 1 {name=l85 sig_type=std_logic lab=mod1_x}
C {lab_pin.sym} -20 2940 0 0 {name=l86 sig_type=std_logic lab=div1}
C {lab_pin.sym} 20 2970 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2940 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3080 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3110 0 1 {name=l89 sig_type=std_logic lab=mod1_y}
C {lab_pin.sym} -20 3080 0 0 {name=l90 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 3050 0 1 {name=l91 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 20 3080 0 1 {name=l92 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3220 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3190 0 1 {name=l93 sig_type=std_logic lab=mod1_y}
C {lab_pin.sym} -20 3220 0 0 {name=l94 sig_type=std_logic lab=mod1_x}
C {lab_pin.sym} 20 3250 0 1 {name=l95 sig_type=std_logic lab=mod1_y_s}
C {lab_pin.sym} 20 3220 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3360 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3330 0 1 {name=l97 sig_type=std_logic lab=mod1_y_s}
C {lab_pin.sym} -20 3360 0 0 {name=l98 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 3390 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 3360 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3500 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3530 0 1 {name=l101 sig_type=std_logic lab=mod1}
C {lab_pin.sym} -20 3500 0 0 {name=l102 sig_type=std_logic lab=mod1_y}
C {lab_pin.sym} 20 3470 0 1 {name=l103 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 20 3500 0 1 {name=l104 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3640 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3610 0 1 {name=l105 sig_type=std_logic lab=mod1}
C {lab_pin.sym} -20 3640 0 0 {name=l106 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 3670 0 1 {name=l107 sig_type=std_logic lab=mod1_s}
C {lab_pin.sym} 20 3640 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3780 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3750 0 1 {name=l109 sig_type=std_logic lab=mod1_s}
C {lab_pin.sym} -20 3780 0 0 {name=l110 sig_type=std_logic lab=mod1_y}
C {lab_pin.sym} 20 3810 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 3780 0 1 {name=l112 sig_type=std_logic lab=vss}
T {second 2/3 cell} 520 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=M29 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 30 0 1 {name=l113 sig_type=std_logic lab=div2_u}
C {lab_pin.sym} 500 0 0 0 {name=l114 sig_type=std_logic lab=div2_b}
C {lab_pin.sym} 540 -30 0 1 {name=l115 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 540 0 0 1 {name=l116 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 140 0 0 {name=M30 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l117 sig_type=std_logic lab=div2_v}
C {lab_pin.sym} 500 140 0 0 {name=l118 sig_type=std_logic lab=mod2}
C {lab_pin.sym} 540 110 0 1 {name=l119 sig_type=std_logic lab=div2_u}
C {lab_pin.sym} 540 140 0 1 {name=l120 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 280 0 0 {name=M31 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 310 0 1 {name=l121 sig_type=std_logic lab=div2_v}
C {lab_pin.sym} 500 280 0 0 {name=l122 sig_type=std_logic lab=nsel1}
C {lab_pin.sym} 540 250 0 1 {name=l123 sig_type=std_logic lab=div2_u}
C {lab_pin.sym} 540 280 0 1 {name=l124 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 420 0 0 {name=M32 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 450 0 1 {name=l125 sig_type=std_logic lab=div2_x}
C {lab_pin.sym} 500 420 0 0 {name=l126 sig_type=std_logic lab=div1}
C {lab_pin.sym} 540 390 0 1 {name=l127 sig_type=std_logic lab=div2_v}
C {lab_pin.sym} 540 420 0 1 {name=l128 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 560 0 0 {name=M33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 530 0 1 {name=l129 sig_type=std_logic lab=div2_x}
C {lab_pin.sym} 500 560 0 0 {name=l130 sig_type=std_logic lab=div2_b}
C {lab_pin.sym} 540 590 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 560 0 1 {name=l132 sig_type=std_logic lab=vss}
T {nsel1 next to div2_x for the same reason} 650 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 700 0 0 {name=M34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 670 0 1 {name=l133 sig_type=std_logic lab=div2_x}
C {lab_pin.sym} 500 700 0 0 {name=l134 sig_type=std_logic lab=nsel1}
C {lab_pin.sym} 540 730 0 1 {name=l135 sig_type=std_logic lab=div2_w}
C {lab_pin.sym} 540 700 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 840 0 0 {name=M35 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 810 0 1 {name=l137 sig_type=std_logic lab=div2_w}
C {lab_pin.sym} 500 840 0 0 {name=l138 sig_type=std_logic lab=mod2}
C {lab_pin.sym} 540 870 0 1 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 840 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 980 0 0 {name=M36 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1010 0 1 {name=l141 sig_type=std_logic lab=div2_y}
C {lab_pin.sym} 500 980 0 0 {name=l142 sig_type=std_logic lab=div1}
C {lab_pin.sym} 540 950 0 1 {name=l143 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 540 980 0 1 {name=l144 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1120 0 0 {name=M37 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1090 0 1 {name=l145 sig_type=std_logic lab=div2_y}
C {lab_pin.sym} 500 1120 0 0 {name=l146 sig_type=std_logic lab=div2_x}
C {lab_pin.sym} 540 1150 0 1 {name=l147 sig_type=std_logic lab=div2_y_s}
C {lab_pin.sym} 540 1120 0 1 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1260 0 0 {name=M38 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1230 0 1 {name=l149 sig_type=std_logic lab=div2_y_s}
C {lab_pin.sym} 500 1260 0 0 {name=l150 sig_type=std_logic lab=div1}
C {lab_pin.sym} 540 1290 0 1 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1260 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1400 0 0 {name=M39 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1430 0 1 {name=l153 sig_type=std_logic lab=div2_b}
C {lab_pin.sym} 500 1400 0 0 {name=l154 sig_type=std_logic lab=div2_y}
C {lab_pin.sym} 540 1370 0 1 {name=l155 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 540 1400 0 1 {name=l156 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1540 0 0 {name=M40 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1510 0 1 {name=l157 sig_type=std_logic lab=div2_b}
C {lab_pin.sym} 500 1540 0 0 {name=l158 sig_type=std_logic lab=div1}
C {lab_pin.sym} 540 1570 0 1 {name=l159 sig_type=std_logic lab=div2_b_s}
C {lab_pin.sym} 540 1540 0 1 {name=l160 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1680 0 0 {name=M41 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1650 0 1 {name=l161 sig_type=std_logic lab=div2_b_s}
C {lab_pin.sym} 500 1680 0 0 {name=l162 sig_type=std_logic lab=div2_y}
C {lab_pin.sym} 540 1710 0 1 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1680 0 1 {name=l164 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1820 0 0 {name=M42 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1850 0 1 {name=l165 sig_type=std_logic lab=div2}
C {lab_pin.sym} 500 1820 0 0 {name=l166 sig_type=std_logic lab=div2_b}
C {lab_pin.sym} 540 1790 0 1 {name=l167 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 540 1820 0 1 {name=l168 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1960 0 0 {name=M43 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1930 0 1 {name=l169 sig_type=std_logic lab=div2}
C {lab_pin.sym} 500 1960 0 0 {name=l170 sig_type=std_logic lab=div2_b}
C {lab_pin.sym} 540 1990 0 1 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1960 0 1 {name=l172 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2100 0 0 {name=M44 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2130 0 1 {name=l173 sig_type=std_logic lab=modin2_b}
C {lab_pin.sym} 500 2100 0 0 {name=l174 sig_type=std_logic lab=mod3}
C {lab_pin.sym} 540 2070 0 1 {name=l175 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 540 2100 0 1 {name=l176 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2240 0 0 {name=M45 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2210 0 1 {name=l177 sig_type=std_logic lab=modin2_b}
C {lab_pin.sym} 500 2240 0 0 {name=l178 sig_type=std_logic lab=mod3}
C {lab_pin.sym} 540 2270 0 1 {name=l179 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 2240 0 1 {name=l180 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2380 0 0 {name=M46 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2410 0 1 {name=l181 sig_type=std_logic lab=mod2_u}
C {lab_pin.sym} 500 2380 0 0 {name=l182 sig_type=std_logic lab=modin2_b}
C {lab_pin.sym} 540 2350 0 1 {name=l183 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 540 2380 0 1 {name=l184 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2520 0 0 {name=M47 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2550 0 1 {name=l185 sig_type=std_logic lab=mod2_v}
C {lab_pin.sym} 500 2520 0 0 {name=l186 sig_type=std_logic lab=div2}
C {lab_pin.sym} 540 2490 0 1 {name=l187 sig_type=std_logic lab=mod2_u}
C {lab_pin.sym} 540 2520 0 1 {name=l188 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2660 0 0 {name=M48 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2690 0 1 {name=l189 sig_type=std_logic lab=mod2_x}
C {lab_pin.sym} 500 2660 0 0 {name=l190 sig_type=std_logic lab=div1}
C {lab_pin.sym} 540 2630 0 1 {name=l191 sig_type=std_logic lab=mod2_v}
C {lab_pin.sym} 540 2660 0 1 {name=l192 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2800 0 0 {name=M49 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2770 0 1 {name=l193 sig_type=std_logic lab=mod2_x}
C {lab_pin.sym} 500 2800 0 0 {name=l194 sig_type=std_logic lab=modin2_b}
C {lab_pin.sym} 540 2830 0 1 {name=l195 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 2800 0 1 {name=l196 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2940 0 0 {name=M50 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2910 0 1 {name=l197 sig_type=std_logic lab=mod2_x}
C {lab_pin.sym} 500 2940 0 0 {name=l198 sig_type=std_logic lab=div2}
C {lab_pin.sym} 540 2970 0 1 {name=l199 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 2940 0 1 {name=l200 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 3080 0 0 {name=M51 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 3110 0 1 {name=l201 sig_type=std_logic lab=mod2_y}
C {lab_pin.sym} 500 3080 0 0 {name=l202 sig_type=std_logic lab=div1}
C {lab_pin.sym} 540 3050 0 1 {name=l203 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 540 3080 0 1 {name=l204 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3220 0 0 {name=M52 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3190 0 1 {name=l205 sig_type=std_logic lab=mod2_y}
C {lab_pin.sym} 500 3220 0 0 {name=l206 sig_type=std_logic lab=mod2_x}
C {lab_pin.sym} 540 3250 0 1 {name=l207 sig_type=std_logic lab=mod2_y_s}
C {lab_pin.sym} 540 3220 0 1 {name=l208 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3360 0 0 {name=M53 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3330 0 1 {name=l209 sig_type=std_logic lab=mod2_y_s}
C {lab_pin.sym} 500 3360 0 0 {name=l210 sig_type=std_logic lab=div1}
C {lab_pin.sym} 540 3390 0 1 {name=l211 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 3360 0 1 {name=l212 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 3500 0 0 {name=M54 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 3530 0 1 {name=l213 sig_type=std_logic lab=mod2}
C {lab_pin.sym} 500 3500 0 0 {name=l214 sig_type=std_logic lab=mod2_y}
C {lab_pin.sym} 540 3470 0 1 {name=l215 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 540 3500 0 1 {name=l216 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3640 0 0 {name=M55 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3610 0 1 {name=l217 sig_type=std_logic lab=mod2}
C {lab_pin.sym} 500 3640 0 0 {name=l218 sig_type=std_logic lab=div1}
C {lab_pin.sym} 540 3670 0 1 {name=l219 sig_type=std_logic lab=mod2_s}
C {lab_pin.sym} 540 3640 0 1 {name=l220 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3780 0 0 {name=M56 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3750 0 1 {name=l221 sig_type=std_logic lab=mod2_s}
C {lab_pin.sym} 500 3780 0 0 {name=l222 sig_type=std_logic lab=mod2_y}
C {lab_pin.sym} 540 3810 0 1 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 3780 0 1 {name=l224 sig_type=std_logic lab=vss}
T {third cell, divide by 2} 1040 -80 0 0 0.3 0.3 {}
T {no swallow devices in the last cell, since their floating node shared charge onto the held div3_x} 1170 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=M57 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 30 0 1 {name=l225 sig_type=std_logic lab=div3_u}
C {lab_pin.sym} 1020 0 0 0 {name=l226 sig_type=std_logic lab=div3_b}
C {lab_pin.sym} 1060 -30 0 1 {name=l227 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 1060 0 0 1 {name=l228 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 280 0 0 {name=M59 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 310 0 1 {name=l233 sig_type=std_logic lab=div3_v}
C {lab_pin.sym} 1020 280 0 0 {name=l234 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 250 0 1 {name=l235 sig_type=std_logic lab=div3_u}
C {lab_pin.sym} 1060 280 0 1 {name=l236 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 420 0 0 {name=M60 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 450 0 1 {name=l237 sig_type=std_logic lab=div3_x}
C {lab_pin.sym} 1020 420 0 0 {name=l238 sig_type=std_logic lab=div2}
C {lab_pin.sym} 1060 390 0 1 {name=l239 sig_type=std_logic lab=div3_v}
C {lab_pin.sym} 1060 420 0 1 {name=l240 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 560 0 0 {name=M61 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 530 0 1 {name=l241 sig_type=std_logic lab=div3_x}
C {lab_pin.sym} 1020 560 0 0 {name=l242 sig_type=std_logic lab=div3_b}
C {lab_pin.sym} 1060 590 0 1 {name=l243 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 560 0 1 {name=l244 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 980 0 0 {name=M64 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1010 0 1 {name=l253 sig_type=std_logic lab=div3_y}
C {lab_pin.sym} 1020 980 0 0 {name=l254 sig_type=std_logic lab=div2}
C {lab_pin.sym} 1060 950 0 1 {name=l255 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 1060 980 0 1 {name=l256 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1120 0 0 {name=M65 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1090 0 1 {name=l257 sig_type=std_logic lab=div3_y}
C {lab_pin.sym} 1020 1120 0 0 {name=l258 sig_type=std_logic lab=div3_x}
C {lab_pin.sym} 1060 1150 0 1 {name=l259 sig_type=std_logic lab=div3_y_s}
C {lab_pin.sym} 1060 1120 0 1 {name=l260 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1260 0 0 {name=M66 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1230 0 1 {name=l261 sig_type=std_logic lab=div3_y_s}
C {lab_pin.sym} 1020 1260 0 0 {name=l262 sig_type=std_logic lab=div2}
C {lab_pin.sym} 1060 1290 0 1 {name=l263 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1260 0 1 {name=l264 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1400 0 0 {name=M67 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1430 0 1 {name=l265 sig_type=std_logic lab=div3_b}
C {lab_pin.sym} 1020 1400 0 0 {name=l266 sig_type=std_logic lab=div3_y}
C {lab_pin.sym} 1060 1370 0 1 {name=l267 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 1060 1400 0 1 {name=l268 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1540 0 0 {name=M68 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1510 0 1 {name=l269 sig_type=std_logic lab=div3_b}
C {lab_pin.sym} 1020 1540 0 0 {name=l270 sig_type=std_logic lab=div2}
C {lab_pin.sym} 1060 1570 0 1 {name=l271 sig_type=std_logic lab=div3_b_s}
C {lab_pin.sym} 1060 1540 0 1 {name=l272 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1680 0 0 {name=M69 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1650 0 1 {name=l273 sig_type=std_logic lab=div3_b_s}
C {lab_pin.sym} 1020 1680 0 0 {name=l274 sig_type=std_logic lab=div3_y}
C {lab_pin.sym} 1060 1710 0 1 {name=l275 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1680 0 1 {name=l276 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1820 0 0 {name=M70 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1850 0 1 {name=l277 sig_type=std_logic lab=div3}
C {lab_pin.sym} 1020 1820 0 0 {name=l278 sig_type=std_logic lab=div3_b}
C {lab_pin.sym} 1060 1790 0 1 {name=l279 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 1060 1820 0 1 {name=l280 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1960 0 0 {name=M71 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1930 0 1 {name=l281 sig_type=std_logic lab=div3}
C {lab_pin.sym} 1020 1960 0 0 {name=l282 sig_type=std_logic lab=div3_b}
C {lab_pin.sym} 1060 1990 0 1 {name=l283 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1960 0 1 {name=l284 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2100 0 0 {name=M72 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2130 0 1 {name=l285 sig_type=std_logic lab=mod3_u}
C {lab_pin.sym} 1020 2100 0 0 {name=l286 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 2070 0 1 {name=l287 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 1060 2100 0 1 {name=l288 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2240 0 0 {name=M73 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2270 0 1 {name=l289 sig_type=std_logic lab=mod3_v}
C {lab_pin.sym} 1020 2240 0 0 {name=l290 sig_type=std_logic lab=div3}
C {lab_pin.sym} 1060 2210 0 1 {name=l291 sig_type=std_logic lab=mod3_u}
C {lab_pin.sym} 1060 2240 0 1 {name=l292 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2380 0 0 {name=M74 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2410 0 1 {name=l293 sig_type=std_logic lab=mod3_x}
C {lab_pin.sym} 1020 2380 0 0 {name=l294 sig_type=std_logic lab=div2}
C {lab_pin.sym} 1060 2350 0 1 {name=l295 sig_type=std_logic lab=mod3_v}
C {lab_pin.sym} 1060 2380 0 1 {name=l296 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2520 0 0 {name=M75 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2490 0 1 {name=l297 sig_type=std_logic lab=mod3_x}
C {lab_pin.sym} 1020 2520 0 0 {name=l298 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 2550 0 1 {name=l299 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 2520 0 1 {name=l300 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2660 0 0 {name=M76 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2630 0 1 {name=l301 sig_type=std_logic lab=mod3_x}
C {lab_pin.sym} 1020 2660 0 0 {name=l302 sig_type=std_logic lab=div3}
C {lab_pin.sym} 1060 2690 0 1 {name=l303 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 2660 0 1 {name=l304 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2800 0 0 {name=M77 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2830 0 1 {name=l305 sig_type=std_logic lab=mod3_y}
C {lab_pin.sym} 1020 2800 0 0 {name=l306 sig_type=std_logic lab=div2}
C {lab_pin.sym} 1060 2770 0 1 {name=l307 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 1060 2800 0 1 {name=l308 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2940 0 0 {name=M78 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2910 0 1 {name=l309 sig_type=std_logic lab=mod3_y}
C {lab_pin.sym} 1020 2940 0 0 {name=l310 sig_type=std_logic lab=mod3_x}
C {lab_pin.sym} 1060 2970 0 1 {name=l311 sig_type=std_logic lab=mod3_y_s}
C {lab_pin.sym} 1060 2940 0 1 {name=l312 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 3080 0 0 {name=M79 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 3050 0 1 {name=l313 sig_type=std_logic lab=mod3_y_s}
C {lab_pin.sym} 1020 3080 0 0 {name=l314 sig_type=std_logic lab=div2}
C {lab_pin.sym} 1060 3110 0 1 {name=l315 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 3080 0 1 {name=l316 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 3220 0 0 {name=M80 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 3250 0 1 {name=l317 sig_type=std_logic lab=mod3}
C {lab_pin.sym} 1020 3220 0 0 {name=l318 sig_type=std_logic lab=mod3_y}
C {lab_pin.sym} 1060 3190 0 1 {name=l319 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 1060 3220 0 1 {name=l320 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 3360 0 0 {name=M81 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 3330 0 1 {name=l321 sig_type=std_logic lab=mod3}
C {lab_pin.sym} 1020 3360 0 0 {name=l322 sig_type=std_logic lab=div2}
C {lab_pin.sym} 1060 3390 0 1 {name=l323 sig_type=std_logic lab=mod3_s}
C {lab_pin.sym} 1060 3360 0 1 {name=l324 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 3500 0 0 {name=M82 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 3470 0 1 {name=l325 sig_type=std_logic lab=mod3_s}
C {lab_pin.sym} 1020 3500 0 0 {name=l326 sig_type=std_logic lab=mod3_y}
C {lab_pin.sym} 1060 3530 0 1 {name=l327 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 3500 0 1 {name=l328 sig_type=std_logic lab=vss}
T {output driver} 1560 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=M83 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 30 0 1 {name=l329 sig_type=std_logic lab=fb_b}
C {lab_pin.sym} 1540 0 0 0 {name=l330 sig_type=std_logic lab=div3}
C {lab_pin.sym} 1580 -30 0 1 {name=l331 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 1580 0 0 1 {name=l332 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 140 0 0 {name=M84 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 110 0 1 {name=l333 sig_type=std_logic lab=fb_b}
C {lab_pin.sym} 1540 140 0 0 {name=l334 sig_type=std_logic lab=div3}
C {lab_pin.sym} 1580 170 0 1 {name=l335 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 140 0 1 {name=l336 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 280 0 0 {name=M85 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 310 0 1 {name=l337 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1540 280 0 0 {name=l338 sig_type=std_logic lab=fb_b}
C {lab_pin.sym} 1580 250 0 1 {name=l339 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 1580 280 0 1 {name=l340 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 420 0 0 {name=M86 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 390 0 1 {name=l341 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1540 420 0 0 {name=l342 sig_type=std_logic lab=fb_b}
C {lab_pin.sym} 1580 450 0 1 {name=l343 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 420 0 1 {name=l344 sig_type=std_logic lab=vss}
