v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd12}
C {iopin.sym} -400 30 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 60 0 0 {name=p3 lab=up}
C {ipin.sym} -400 90 0 0 {name=p4 lab=upb}
C {ipin.sym} -400 120 0 0 {name=p5 lab=dn}
C {ipin.sym} -400 150 0 0 {name=p6 lab=dnb}
C {ipin.sym} -400 180 0 0 {name=p7 lab=code4}
C {ipin.sym} -400 210 0 0 {name=p8 lab=code3}
C {ipin.sym} -400 240 0 0 {name=p9 lab=code2}
C {ipin.sym} -400 270 0 0 {name=p10 lab=code1}
C {ipin.sym} -400 300 0 0 {name=p11 lab=code0}
C {opin.sym} -400 330 0 0 {name=p12 lab=vprop}
C {opin.sym} -400 360 0 0 {name=p13 lab=vret}
T {loop filter} 0 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RP w=1u l=7.32u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vprop}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=vret}
C {sg13g2_pr/cap_cmim.sym} 0 140 0 0 {name=CP model=cap_cmim w=65.8u l=65.8u m=1 spiceprefix=X}
C {lab_pin.sym} 0 110 0 0 {name=l3 sig_type=std_logic lab=vprop}
C {lab_pin.sym} 0 170 0 1 {name=l4 sig_type=std_logic lab=vret}
T {return ladder} 520 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=R1 w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -30 0 0 {name=l5 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 520 30 0 1 {name=l6 sig_type=std_logic lab=vret}
T {vret also takes the dummy currents, so only source and sink mismatch reaches it} 650 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 140 0 0 {name=R2 w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 110 0 0 {name=l7 sig_type=std_logic lab=vret}
C {lab_pin.sym} 520 170 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 520 280 0 0 {name=C1 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 520 250 0 0 {name=l9 sig_type=std_logic lab=vret}
C {lab_pin.sym} 520 310 0 1 {name=l10 sig_type=std_logic lab=vss}
T {reference ladder} 1040 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=R3 w=0.5u l=115u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 -30 0 0 {name=l11 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 1040 30 0 1 {name=l12 sig_type=std_logic lab=tap}
C {sg13g2_pr/rppd.sym} 1040 140 0 0 {name=R4 w=0.5u l=115u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 110 0 0 {name=l13 sig_type=std_logic lab=tap}
C {lab_pin.sym} 1040 170 0 1 {name=l14 sig_type=std_logic lab=vss}
T {amplifier bias} 1560 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=M1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 30 0 1 {name=l15 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1540 0 0 0 {name=l16 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1580 -30 0 1 {name=l17 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 1580 0 0 1 {name=l18 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/rppd.sym} 1560 140 0 0 {name=R5 w=0.5u l=190u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 110 0 0 {name=l19 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1560 170 0 1 {name=l20 sig_type=std_logic lab=nb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 280 0 0 {name=M2 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 250 0 1 {name=l21 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1540 280 0 0 {name=l22 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1580 310 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 280 0 1 {name=l24 sig_type=std_logic lab=vss}
T {unit current} 2080 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 0 0 0 {name=M3 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l25 sig_type=std_logic lab=ot}
C {lab_pin.sym} 2060 0 0 0 {name=l26 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2100 30 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 0 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 140 0 0 {name=M4 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 110 0 1 {name=l29 sig_type=std_logic lab=om}
C {lab_pin.sym} 2060 140 0 0 {name=l30 sig_type=std_logic lab=r}
C {lab_pin.sym} 2100 170 0 1 {name=l31 sig_type=std_logic lab=ot}
C {lab_pin.sym} 2100 140 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 280 0 0 {name=M5 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 250 0 1 {name=l33 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2060 280 0 0 {name=l34 sig_type=std_logic lab=tap}
C {lab_pin.sym} 2100 310 0 1 {name=l35 sig_type=std_logic lab=ot}
C {lab_pin.sym} 2100 280 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 420 0 0 {name=M6 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 450 0 1 {name=l37 sig_type=std_logic lab=om}
C {lab_pin.sym} 2060 420 0 0 {name=l38 sig_type=std_logic lab=om}
C {lab_pin.sym} 2100 390 0 1 {name=l39 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 2100 420 0 1 {name=l40 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 560 0 0 {name=M7 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 590 0 1 {name=l41 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2060 560 0 0 {name=l42 sig_type=std_logic lab=om}
C {lab_pin.sym} 2100 530 0 1 {name=l43 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 2100 560 0 1 {name=l44 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/cap_cmim.sym} 2080 700 0 0 {name=C2 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 2080 670 0 0 {name=l45 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 2080 730 0 1 {name=l46 sig_type=std_logic lab=pg}
C {sg13g2_pr/rppd.sym} 2080 840 0 0 {name=R6 w=1u l=345.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2080 810 0 0 {name=l47 sig_type=std_logic lab=r}
C {lab_pin.sym} 2080 870 0 1 {name=l48 sig_type=std_logic lab=vss}
T {about 46 R_p, so Icp R_p is 0.142 vdd12 at code 16, 0.1625 with the detector's extra charge} 2210 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 980 0 0 {name=M8 l=4u w=32u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 1010 0 1 {name=l49 sig_type=std_logic lab=r}
C {lab_pin.sym} 2060 980 0 0 {name=l50 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2100 950 0 1 {name=l51 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 2100 980 0 1 {name=l52 sig_type=std_logic lab=vdd12}
T {code dac} 2600 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 0 0 0 {name=M9 l=4u w=16u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 30 0 1 {name=l53 sig_type=std_logic lab=sum}
C {lab_pin.sym} 2580 0 0 0 {name=l54 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2620 -30 0 1 {name=l55 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 2620 0 0 1 {name=l56 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 140 0 0 {name=M10 l=4u w=16u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 170 0 1 {name=l57 sig_type=std_logic lab=d4}
C {lab_pin.sym} 2580 140 0 0 {name=l58 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2620 110 0 1 {name=l59 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 2620 140 0 1 {name=l60 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 280 0 0 {name=M11 l=4u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 310 0 1 {name=l61 sig_type=std_logic lab=d3}
C {lab_pin.sym} 2580 280 0 0 {name=l62 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2620 250 0 1 {name=l63 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 2620 280 0 1 {name=l64 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 420 0 0 {name=M12 l=4u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 450 0 1 {name=l65 sig_type=std_logic lab=d2}
C {lab_pin.sym} 2580 420 0 0 {name=l66 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2620 390 0 1 {name=l67 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 2620 420 0 1 {name=l68 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 560 0 0 {name=M13 l=4u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 590 0 1 {name=l69 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2580 560 0 0 {name=l70 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2620 530 0 1 {name=l71 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 2620 560 0 1 {name=l72 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 700 0 0 {name=M14 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 730 0 1 {name=l73 sig_type=std_logic lab=d0}
C {lab_pin.sym} 2580 700 0 0 {name=l74 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2620 670 0 1 {name=l75 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 2620 700 0 1 {name=l76 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 840 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 810 0 1 {name=l77 sig_type=std_logic lab=sum}
C {lab_pin.sym} 2580 840 0 0 {name=l78 sig_type=std_logic lab=code4}
C {lab_pin.sym} 2620 870 0 1 {name=l79 sig_type=std_logic lab=d4}
C {lab_pin.sym} 2620 840 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 980 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 950 0 1 {name=l81 sig_type=std_logic lab=sum}
C {lab_pin.sym} 2580 980 0 0 {name=l82 sig_type=std_logic lab=code3}
C {lab_pin.sym} 2620 1010 0 1 {name=l83 sig_type=std_logic lab=d3}
C {lab_pin.sym} 2620 980 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1120 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1090 0 1 {name=l85 sig_type=std_logic lab=sum}
C {lab_pin.sym} 2580 1120 0 0 {name=l86 sig_type=std_logic lab=code2}
C {lab_pin.sym} 2620 1150 0 1 {name=l87 sig_type=std_logic lab=d2}
C {lab_pin.sym} 2620 1120 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1260 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1230 0 1 {name=l89 sig_type=std_logic lab=sum}
C {lab_pin.sym} 2580 1260 0 0 {name=l90 sig_type=std_logic lab=code1}
C {lab_pin.sym} 2620 1290 0 1 {name=l91 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2620 1260 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1400 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1370 0 1 {name=l93 sig_type=std_logic lab=sum}
C {lab_pin.sym} 2580 1400 0 0 {name=l94 sig_type=std_logic lab=code0}
C {lab_pin.sym} 2620 1430 0 1 {name=l95 sig_type=std_logic lab=d0}
C {lab_pin.sym} 2620 1400 0 1 {name=l96 sig_type=std_logic lab=vss}
T {output mirrors} 3120 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 0 0 0 {name=M20 l=2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 -30 0 1 {name=l97 sig_type=std_logic lab=n1}
C {lab_pin.sym} 3100 0 0 0 {name=l98 sig_type=std_logic lab=sum}
C {lab_pin.sym} 3140 30 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3140 0 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 140 0 0 {name=M21 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 110 0 1 {name=l101 sig_type=std_logic lab=sum}
C {lab_pin.sym} 3100 140 0 0 {name=l102 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 3140 170 0 1 {name=l103 sig_type=std_logic lab=n1}
C {lab_pin.sym} 3140 140 0 1 {name=l104 sig_type=std_logic lab=vss}
T {cascodes hold every nmos mirror drain at the same voltage} 3250 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 280 0 0 {name=M22 l=2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 250 0 1 {name=l105 sig_type=std_logic lab=n2}
C {lab_pin.sym} 3100 280 0 0 {name=l106 sig_type=std_logic lab=sum}
C {lab_pin.sym} 3140 310 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3140 280 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 420 0 0 {name=M23 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 390 0 1 {name=l109 sig_type=std_logic lab=pm}
C {lab_pin.sym} 3100 420 0 0 {name=l110 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 3140 450 0 1 {name=l111 sig_type=std_logic lab=n2}
C {lab_pin.sym} 3140 420 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 560 0 0 {name=M24 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 590 0 1 {name=l113 sig_type=std_logic lab=pm}
C {lab_pin.sym} 3100 560 0 0 {name=l114 sig_type=std_logic lab=pm}
C {lab_pin.sym} 3140 530 0 1 {name=l115 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 3140 560 0 1 {name=l116 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 700 0 0 {name=M25 l=2u w=39u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 670 0 1 {name=l117 sig_type=std_logic lab=n3}
C {lab_pin.sym} 3100 700 0 0 {name=l118 sig_type=std_logic lab=sum}
C {lab_pin.sym} 3140 730 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3140 700 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 840 0 0 {name=M26 l=1u w=130u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 810 0 1 {name=l121 sig_type=std_logic lab=sn}
C {lab_pin.sym} 3100 840 0 0 {name=l122 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 3140 870 0 1 {name=l123 sig_type=std_logic lab=n3}
C {lab_pin.sym} 3140 840 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 980 0 0 {name=M27 l=1u w=104u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 1010 0 1 {name=l125 sig_type=std_logic lab=sp}
C {lab_pin.sym} 3100 980 0 0 {name=l126 sig_type=std_logic lab=pm}
C {lab_pin.sym} 3140 950 0 1 {name=l127 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 3140 980 0 1 {name=l128 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 1120 0 0 {name=M28 l=2u w=4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 1150 0 1 {name=l129 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 3100 1120 0 0 {name=l130 sig_type=std_logic lab=pg}
C {lab_pin.sym} 3140 1090 0 1 {name=l131 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 3140 1120 0 1 {name=l132 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 1260 0 0 {name=M29 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 1230 0 1 {name=l133 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 3100 1260 0 0 {name=l134 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 3140 1290 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3140 1260 0 1 {name=l136 sig_type=std_logic lab=vss}
T {steering switches} 3640 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 0 0 0 {name=M30 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 30 0 1 {name=l137 sig_type=std_logic lab=vprop}
C {lab_pin.sym} 3620 0 0 0 {name=l138 sig_type=std_logic lab=upb}
C {lab_pin.sym} 3660 -30 0 1 {name=l139 sig_type=std_logic lab=sp}
C {lab_pin.sym} 3660 0 0 1 {name=l140 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 140 0 0 {name=M31 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 170 0 1 {name=l141 sig_type=std_logic lab=vret}
C {lab_pin.sym} 3620 140 0 0 {name=l142 sig_type=std_logic lab=up}
C {lab_pin.sym} 3660 110 0 1 {name=l143 sig_type=std_logic lab=sp}
C {lab_pin.sym} 3660 140 0 1 {name=l144 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 280 0 0 {name=M32 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 250 0 1 {name=l145 sig_type=std_logic lab=vprop}
C {lab_pin.sym} 3620 280 0 0 {name=l146 sig_type=std_logic lab=dn}
C {lab_pin.sym} 3660 310 0 1 {name=l147 sig_type=std_logic lab=sn}
C {lab_pin.sym} 3660 280 0 1 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 420 0 0 {name=M33 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 390 0 1 {name=l149 sig_type=std_logic lab=vret}
C {lab_pin.sym} 3620 420 0 0 {name=l150 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 3660 450 0 1 {name=l151 sig_type=std_logic lab=sn}
C {lab_pin.sym} 3660 420 0 1 {name=l152 sig_type=std_logic lab=vss}
T {line loads} 4160 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4160 0 0 0 {name=M34 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4180 -30 0 1 {name=l153 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4140 0 0 0 {name=l154 sig_type=std_logic lab=up}
C {lab_pin.sym} 4180 30 0 1 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4180 0 0 1 {name=l156 sig_type=std_logic lab=vss}
T {each pfd output sees one pmos and one nmos gate} 4290 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4160 140 0 0 {name=M35 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4180 110 0 1 {name=l157 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4140 140 0 0 {name=l158 sig_type=std_logic lab=upb}
C {lab_pin.sym} 4180 170 0 1 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4180 140 0 1 {name=l160 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4160 280 0 0 {name=M36 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4180 310 0 1 {name=l161 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 4140 280 0 0 {name=l162 sig_type=std_logic lab=dn}
C {lab_pin.sym} 4180 250 0 1 {name=l163 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 4180 280 0 1 {name=l164 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 4160 420 0 0 {name=M37 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4180 450 0 1 {name=l165 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 4140 420 0 0 {name=l166 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 4180 390 0 1 {name=l167 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 4180 420 0 1 {name=l168 sig_type=std_logic lab=vdd12}
