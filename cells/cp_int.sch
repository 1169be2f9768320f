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
C {ipin.sym} -400 330 0 0 {name=p12 lab=preset}
C {ipin.sym} -400 360 0 0 {name=p13 lab=cal_sel1}
C {ipin.sym} -400 390 0 0 {name=p14 lab=cal_sel0}
C {opin.sym} -400 420 0 0 {name=p15 lab=vcm}
C {opin.sym} -400 450 0 0 {name=p16 lab=vint}
T {integrating capacitor} 0 -80 0 0 0.3 0.3 {}
T {three plates, 45 pF: the zero near K/7, so that a phase step's slow tail fades within the lock run} 130 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CI1 model=cap_cmim w=100u l=100u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vint}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 140 0 0 {name=CI2 model=cap_cmim w=100u l=100u m=1 spiceprefix=X}
C {lab_pin.sym} 0 110 0 0 {name=l3 sig_type=std_logic lab=vint}
C {lab_pin.sym} 0 170 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 280 0 0 {name=CI3 model=cap_cmim w=100u l=100u m=1 spiceprefix=X}
C {lab_pin.sym} 0 250 0 0 {name=l5 sig_type=std_logic lab=vint}
C {lab_pin.sym} 0 310 0 1 {name=l6 sig_type=std_logic lab=vss}
T {common-mode ladder} 520 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=R1 w=0.5u l=80u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -30 0 0 {name=l9 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 520 30 0 1 {name=l10 sig_type=std_logic lab=ladder}
C {sg13g2_pr/rppd.sym} 520 140 0 0 {name=R2 w=0.5u l=80u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 110 0 0 {name=l11 sig_type=std_logic lab=ladder}
C {lab_pin.sym} 520 170 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 520 280 0 0 {name=C1 model=cap_cmim w=103u l=103u m=1 spiceprefix=X}
C {lab_pin.sym} 520 250 0 0 {name=l13 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 520 310 0 1 {name=l14 sig_type=std_logic lab=vss}
T {amplifier bias} 1040 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=M1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 30 0 1 {name=l15 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1020 0 0 0 {name=l16 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 1060 0 0 1 {name=l18 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/rppd.sym} 1040 140 0 0 {name=R3 w=0.5u l=190u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 110 0 0 {name=l19 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1040 170 0 1 {name=l20 sig_type=std_logic lab=nb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 280 0 0 {name=M2 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 250 0 1 {name=l21 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1020 280 0 0 {name=l22 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1060 310 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 280 0 1 {name=l24 sig_type=std_logic lab=vss}
T {unit current} 1560 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=M3 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l25 sig_type=std_logic lab=ot}
C {lab_pin.sym} 1540 0 0 0 {name=l26 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1580 30 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 0 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 140 0 0 {name=M4 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 110 0 1 {name=l29 sig_type=std_logic lab=om}
C {lab_pin.sym} 1540 140 0 0 {name=l30 sig_type=std_logic lab=r}
C {lab_pin.sym} 1580 170 0 1 {name=l31 sig_type=std_logic lab=ot}
C {lab_pin.sym} 1580 140 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 280 0 0 {name=M5 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 250 0 1 {name=l33 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1540 280 0 0 {name=l34 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1580 310 0 1 {name=l35 sig_type=std_logic lab=ot}
C {lab_pin.sym} 1580 280 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 420 0 0 {name=M6 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 450 0 1 {name=l37 sig_type=std_logic lab=om}
C {lab_pin.sym} 1540 420 0 0 {name=l38 sig_type=std_logic lab=om}
C {lab_pin.sym} 1580 390 0 1 {name=l39 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 1580 420 0 1 {name=l40 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 560 0 0 {name=M7 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 590 0 1 {name=l41 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1540 560 0 0 {name=l42 sig_type=std_logic lab=om}
C {lab_pin.sym} 1580 530 0 1 {name=l43 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 1580 560 0 1 {name=l44 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/cap_cmim.sym} 1560 700 0 0 {name=C2 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 670 0 0 {name=l45 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 1560 730 0 1 {name=l46 sig_type=std_logic lab=pg}
C {sg13g2_pr/cap_cmim.sym} 1560 840 0 0 {name=C3 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 810 0 0 {name=l47 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1560 870 0 1 {name=l48 sig_type=std_logic lab=r}
T {pole splitting for the 232 kOhm node} 1690 820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 980 0 0 {name=R4 w=0.5u l=463.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 950 0 0 {name=l49 sig_type=std_logic lab=r}
C {lab_pin.sym} 1560 1010 0 1 {name=l50 sig_type=std_logic lab=vss}
T {sets Icp_i to 10.3 uA at code 16, 12.6 uA of charge per phase behind the detector} 1690 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1120 0 0 {name=M8 l=2u w=8u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1150 0 1 {name=l51 sig_type=std_logic lab=r}
C {lab_pin.sym} 1540 1120 0 0 {name=l52 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1580 1090 0 1 {name=l53 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 1580 1120 0 1 {name=l54 sig_type=std_logic lab=vdd12}
T {code dac} 2080 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 0 0 0 {name=M9 l=2u w=4u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 30 0 1 {name=l55 sig_type=std_logic lab=sum}
C {lab_pin.sym} 2060 0 0 0 {name=l56 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2100 -30 0 1 {name=l57 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 2100 0 0 1 {name=l58 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 140 0 0 {name=M10 l=2u w=4u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 170 0 1 {name=l59 sig_type=std_logic lab=d4}
C {lab_pin.sym} 2060 140 0 0 {name=l60 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2100 110 0 1 {name=l61 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 2100 140 0 1 {name=l62 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 280 0 0 {name=M11 l=2u w=2u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 310 0 1 {name=l63 sig_type=std_logic lab=d3}
C {lab_pin.sym} 2060 280 0 0 {name=l64 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2100 250 0 1 {name=l65 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 2100 280 0 1 {name=l66 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 420 0 0 {name=M12 l=2u w=1u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 450 0 1 {name=l67 sig_type=std_logic lab=d2}
C {lab_pin.sym} 2060 420 0 0 {name=l68 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2100 390 0 1 {name=l69 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 2100 420 0 1 {name=l70 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 560 0 0 {name=M13 l=2u w=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 590 0 1 {name=l71 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2060 560 0 0 {name=l72 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2100 530 0 1 {name=l73 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 2100 560 0 1 {name=l74 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 700 0 0 {name=M14 l=2u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 730 0 1 {name=l75 sig_type=std_logic lab=d0}
C {lab_pin.sym} 2060 700 0 0 {name=l76 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2100 670 0 1 {name=l77 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 2100 700 0 1 {name=l78 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 840 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 810 0 1 {name=l79 sig_type=std_logic lab=sum}
C {lab_pin.sym} 2060 840 0 0 {name=l80 sig_type=std_logic lab=code4}
C {lab_pin.sym} 2100 870 0 1 {name=l81 sig_type=std_logic lab=d4}
C {lab_pin.sym} 2100 840 0 1 {name=l82 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 980 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 950 0 1 {name=l83 sig_type=std_logic lab=sum}
C {lab_pin.sym} 2060 980 0 0 {name=l84 sig_type=std_logic lab=code3}
C {lab_pin.sym} 2100 1010 0 1 {name=l85 sig_type=std_logic lab=d3}
C {lab_pin.sym} 2100 980 0 1 {name=l86 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1120 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 1090 0 1 {name=l87 sig_type=std_logic lab=sum}
C {lab_pin.sym} 2060 1120 0 0 {name=l88 sig_type=std_logic lab=code2}
C {lab_pin.sym} 2100 1150 0 1 {name=l89 sig_type=std_logic lab=d2}
C {lab_pin.sym} 2100 1120 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1260 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 1230 0 1 {name=l91 sig_type=std_logic lab=sum}
C {lab_pin.sym} 2060 1260 0 0 {name=l92 sig_type=std_logic lab=code1}
C {lab_pin.sym} 2100 1290 0 1 {name=l93 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2100 1260 0 1 {name=l94 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1400 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 1370 0 1 {name=l95 sig_type=std_logic lab=sum}
C {lab_pin.sym} 2060 1400 0 0 {name=l96 sig_type=std_logic lab=code0}
C {lab_pin.sym} 2100 1430 0 1 {name=l97 sig_type=std_logic lab=d0}
C {lab_pin.sym} 2100 1400 0 1 {name=l98 sig_type=std_logic lab=vss}
T {output mirrors} 2600 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 0 0 0 {name=M20 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=l99 sig_type=std_logic lab=n1}
C {lab_pin.sym} 2580 0 0 0 {name=l100 sig_type=std_logic lab=sum}
C {lab_pin.sym} 2620 30 0 1 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 0 0 1 {name=l102 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 140 0 0 {name=M21 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 110 0 1 {name=l103 sig_type=std_logic lab=sum}
C {lab_pin.sym} 2580 140 0 0 {name=l104 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2620 170 0 1 {name=l105 sig_type=std_logic lab=n1}
C {lab_pin.sym} 2620 140 0 1 {name=l106 sig_type=std_logic lab=vss}
T {cascodes hold every nmos mirror drain at the same voltage} 2730 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 280 0 0 {name=M22 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 250 0 1 {name=l107 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2580 280 0 0 {name=l108 sig_type=std_logic lab=sum}
C {lab_pin.sym} 2620 310 0 1 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 280 0 1 {name=l110 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 420 0 0 {name=M23 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 390 0 1 {name=l111 sig_type=std_logic lab=pm}
C {lab_pin.sym} 2580 420 0 0 {name=l112 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2620 450 0 1 {name=l113 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2620 420 0 1 {name=l114 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 560 0 0 {name=M24 l=4u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 590 0 1 {name=l115 sig_type=std_logic lab=pm}
C {lab_pin.sym} 2580 560 0 0 {name=l116 sig_type=std_logic lab=pm}
C {lab_pin.sym} 2620 530 0 1 {name=l117 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 2620 560 0 1 {name=l118 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 700 0 0 {name=M25 l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 670 0 1 {name=l119 sig_type=std_logic lab=n3}
C {lab_pin.sym} 2580 700 0 0 {name=l120 sig_type=std_logic lab=sum}
C {lab_pin.sym} 2620 730 0 1 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 700 0 1 {name=l122 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 840 0 0 {name=M26 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 810 0 1 {name=l123 sig_type=std_logic lab=sn}
C {lab_pin.sym} 2580 840 0 0 {name=l124 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2620 870 0 1 {name=l125 sig_type=std_logic lab=n3}
C {lab_pin.sym} 2620 840 0 1 {name=l126 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 980 0 0 {name=M27 l=4u w=64u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1010 0 1 {name=l127 sig_type=std_logic lab=sp}
C {lab_pin.sym} 2580 980 0 0 {name=l128 sig_type=std_logic lab=pm}
C {lab_pin.sym} 2620 950 0 1 {name=l129 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 2620 980 0 1 {name=l130 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1120 0 0 {name=M28 l=2u w=2u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1150 0 1 {name=l131 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2580 1120 0 0 {name=l132 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2620 1090 0 1 {name=l133 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 2620 1120 0 1 {name=l134 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1260 0 0 {name=M29 l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1230 0 1 {name=l135 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2580 1260 0 0 {name=l136 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2620 1290 0 1 {name=l137 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 1260 0 1 {name=l138 sig_type=std_logic lab=vss}
T {steering switches} 3120 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 0 0 0 {name=M30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 30 0 1 {name=l139 sig_type=std_logic lab=vint}
C {lab_pin.sym} 3100 0 0 0 {name=l140 sig_type=std_logic lab=upb}
C {lab_pin.sym} 3140 -30 0 1 {name=l141 sig_type=std_logic lab=sp}
C {lab_pin.sym} 3140 0 0 1 {name=l142 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 140 0 0 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 170 0 1 {name=l143 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 3100 140 0 0 {name=l144 sig_type=std_logic lab=up}
C {lab_pin.sym} 3140 110 0 1 {name=l145 sig_type=std_logic lab=sp}
C {lab_pin.sym} 3140 140 0 1 {name=l146 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 280 0 0 {name=M32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 250 0 1 {name=l147 sig_type=std_logic lab=vint}
C {lab_pin.sym} 3100 280 0 0 {name=l148 sig_type=std_logic lab=dn}
C {lab_pin.sym} 3140 310 0 1 {name=l149 sig_type=std_logic lab=sn}
C {lab_pin.sym} 3140 280 0 1 {name=l150 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 420 0 0 {name=M33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 390 0 1 {name=l151 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 3100 420 0 0 {name=l152 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 3140 450 0 1 {name=l153 sig_type=std_logic lab=sn}
C {lab_pin.sym} 3140 420 0 1 {name=l154 sig_type=std_logic lab=vss}
T {line loads} 3640 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 0 0 0 {name=M34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 -30 0 1 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3620 0 0 0 {name=l156 sig_type=std_logic lab=up}
C {lab_pin.sym} 3660 30 0 1 {name=l157 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3660 0 0 1 {name=l158 sig_type=std_logic lab=vss}
T {each pfd output sees one pmos and one nmos gate} 3770 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 140 0 0 {name=M35 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 110 0 1 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3620 140 0 0 {name=l160 sig_type=std_logic lab=upb}
C {lab_pin.sym} 3660 170 0 1 {name=l161 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3660 140 0 1 {name=l162 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 280 0 0 {name=M36 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 310 0 1 {name=l163 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 3620 280 0 0 {name=l164 sig_type=std_logic lab=dn}
C {lab_pin.sym} 3660 250 0 1 {name=l165 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 3660 280 0 1 {name=l166 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 420 0 0 {name=M37 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 450 0 1 {name=l167 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 3620 420 0 0 {name=l168 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 3660 390 0 1 {name=l169 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 3660 420 0 1 {name=l170 sig_type=std_logic lab=vdd12}
T {dummy follower} 4160 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4160 0 0 0 {name=M38 l=2u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4180 30 0 1 {name=l171 sig_type=std_logic lab=pt}
C {lab_pin.sym} 4140 0 0 0 {name=l172 sig_type=std_logic lab=pb}
C {lab_pin.sym} 4180 -30 0 1 {name=l173 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 4180 0 0 1 {name=l174 sig_type=std_logic lab=vdd12}
T {two input pairs so that dummy tracks vint from 0.3 to 0.9 V} 4290 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4160 140 0 0 {name=M39 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4180 170 0 1 {name=l175 sig_type=std_logic lab=pa}
C {lab_pin.sym} 4140 140 0 0 {name=l176 sig_type=std_logic lab=vint}
C {lab_pin.sym} 4180 110 0 1 {name=l177 sig_type=std_logic lab=pt}
C {lab_pin.sym} 4180 140 0 1 {name=l178 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 4160 280 0 0 {name=M40 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4180 310 0 1 {name=l179 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 4140 280 0 0 {name=l180 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 4180 250 0 1 {name=l181 sig_type=std_logic lab=pt}
C {lab_pin.sym} 4180 280 0 1 {name=l182 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 4160 420 0 0 {name=M41 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4180 390 0 1 {name=l183 sig_type=std_logic lab=pa}
C {lab_pin.sym} 4140 420 0 0 {name=l184 sig_type=std_logic lab=pa}
C {lab_pin.sym} 4180 450 0 1 {name=l185 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4180 420 0 1 {name=l186 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4160 560 0 0 {name=M42 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4180 530 0 1 {name=l187 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 4140 560 0 0 {name=l188 sig_type=std_logic lab=pa}
C {lab_pin.sym} 4180 590 0 1 {name=l189 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4180 560 0 1 {name=l190 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4160 700 0 0 {name=M43 l=2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4180 670 0 1 {name=l191 sig_type=std_logic lab=nt}
C {lab_pin.sym} 4140 700 0 0 {name=l192 sig_type=std_logic lab=nb}
C {lab_pin.sym} 4180 730 0 1 {name=l193 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4180 700 0 1 {name=l194 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4160 840 0 0 {name=M44 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4180 810 0 1 {name=l195 sig_type=std_logic lab=na}
C {lab_pin.sym} 4140 840 0 0 {name=l196 sig_type=std_logic lab=vint}
C {lab_pin.sym} 4180 870 0 1 {name=l197 sig_type=std_logic lab=nt}
C {lab_pin.sym} 4180 840 0 1 {name=l198 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4160 980 0 0 {name=M45 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4180 950 0 1 {name=l199 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 4140 980 0 0 {name=l200 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 4180 1010 0 1 {name=l201 sig_type=std_logic lab=nt}
C {lab_pin.sym} 4180 980 0 1 {name=l202 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4160 1120 0 0 {name=M46 l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4180 1150 0 1 {name=l203 sig_type=std_logic lab=na}
C {lab_pin.sym} 4140 1120 0 0 {name=l204 sig_type=std_logic lab=na}
C {lab_pin.sym} 4180 1090 0 1 {name=l205 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 4180 1120 0 1 {name=l206 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 4160 1260 0 0 {name=M47 l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4180 1290 0 1 {name=l207 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 4140 1260 0 0 {name=l208 sig_type=std_logic lab=na}
C {lab_pin.sym} 4180 1230 0 1 {name=l209 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 4180 1260 0 1 {name=l210 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/cap_cmim.sym} 4160 1400 0 0 {name=C4 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 4160 1370 0 0 {name=l211 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 4160 1430 0 1 {name=l212 sig_type=std_logic lab=vss}
T {preset ladder} 4680 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4680 0 0 0 {name=M48 l=0.13u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4700 30 0 1 {name=l213 sig_type=std_logic lab=ptop}
C {lab_pin.sym} 4660 0 0 0 {name=l214 sig_type=std_logic lab=presetb}
C {lab_pin.sym} 4700 -30 0 1 {name=l215 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 4700 0 0 1 {name=l216 sig_type=std_logic lab=vdd12}
T {the ladder draws 0.5 mA only while preset is high} 4810 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4680 140 0 0 {name=R5 w=4u l=4.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4680 110 0 0 {name=l217 sig_type=std_logic lab=ptop}
C {lab_pin.sym} 4680 170 0 1 {name=l218 sig_type=std_logic lab=pl7}
T {end segments shortened by the switch resistance} 4810 120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4680 280 0 0 {name=R6 w=4u l=4.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4680 250 0 0 {name=l219 sig_type=std_logic lab=pl7}
C {lab_pin.sym} 4680 310 0 1 {name=l220 sig_type=std_logic lab=pl6}
C {sg13g2_pr/rppd.sym} 4680 420 0 0 {name=R7 w=4u l=4.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4680 390 0 0 {name=l221 sig_type=std_logic lab=pl6}
C {lab_pin.sym} 4680 450 0 1 {name=l222 sig_type=std_logic lab=phigh}
C {sg13g2_pr/rppd.sym} 4680 560 0 0 {name=R8 w=4u l=4.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4680 530 0 0 {name=l223 sig_type=std_logic lab=phigh}
C {lab_pin.sym} 4680 590 0 1 {name=l224 sig_type=std_logic lab=pmid}
C {sg13g2_pr/rppd.sym} 4680 700 0 0 {name=R9 w=4u l=4.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4680 670 0 0 {name=l225 sig_type=std_logic lab=pmid}
C {lab_pin.sym} 4680 730 0 1 {name=l226 sig_type=std_logic lab=plow}
C {sg13g2_pr/rppd.sym} 4680 840 0 0 {name=R10 w=4u l=4.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4680 810 0 0 {name=l227 sig_type=std_logic lab=plow}
C {lab_pin.sym} 4680 870 0 1 {name=l228 sig_type=std_logic lab=pl2}
C {sg13g2_pr/rppd.sym} 4680 980 0 0 {name=R11 w=4u l=4.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4680 950 0 0 {name=l229 sig_type=std_logic lab=pl2}
C {lab_pin.sym} 4680 1010 0 1 {name=l230 sig_type=std_logic lab=pl1}
C {sg13g2_pr/rppd.sym} 4680 1120 0 0 {name=R12 w=4u l=4.25u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4680 1090 0 0 {name=l231 sig_type=std_logic lab=pl1}
C {lab_pin.sym} 4680 1150 0 1 {name=l232 sig_type=std_logic lab=pbot}
C {sg13g2_pr/sg13_lv_nmos.sym} 4680 1260 0 0 {name=M49 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4700 1230 0 1 {name=l233 sig_type=std_logic lab=pbot}
C {lab_pin.sym} 4660 1260 0 0 {name=l234 sig_type=std_logic lab=preset}
C {lab_pin.sym} 4700 1290 0 1 {name=l235 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4700 1260 0 1 {name=l236 sig_type=std_logic lab=vss}
T {preset decode} 5200 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 0 0 0 {name=M50 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5220 30 0 1 {name=l237 sig_type=std_logic lab=presetb}
C {lab_pin.sym} 5180 0 0 0 {name=l238 sig_type=std_logic lab=preset}
C {lab_pin.sym} 5220 -30 0 1 {name=l239 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 5220 0 0 1 {name=l240 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 140 0 0 {name=M51 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5220 110 0 1 {name=l241 sig_type=std_logic lab=presetb}
C {lab_pin.sym} 5180 140 0 0 {name=l242 sig_type=std_logic lab=preset}
C {lab_pin.sym} 5220 170 0 1 {name=l243 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5220 140 0 1 {name=l244 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 280 0 0 {name=M52 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5220 310 0 1 {name=l245 sig_type=std_logic lab=s1b}
C {lab_pin.sym} 5180 280 0 0 {name=l246 sig_type=std_logic lab=cal_sel1}
C {lab_pin.sym} 5220 250 0 1 {name=l247 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 5220 280 0 1 {name=l248 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 420 0 0 {name=M53 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5220 390 0 1 {name=l249 sig_type=std_logic lab=s1b}
C {lab_pin.sym} 5180 420 0 0 {name=l250 sig_type=std_logic lab=cal_sel1}
C {lab_pin.sym} 5220 450 0 1 {name=l251 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5220 420 0 1 {name=l252 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 560 0 0 {name=M54 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5220 590 0 1 {name=l253 sig_type=std_logic lab=s0b}
C {lab_pin.sym} 5180 560 0 0 {name=l254 sig_type=std_logic lab=cal_sel0}
C {lab_pin.sym} 5220 530 0 1 {name=l255 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 5220 560 0 1 {name=l256 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 700 0 0 {name=M55 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5220 670 0 1 {name=l257 sig_type=std_logic lab=s0b}
C {lab_pin.sym} 5180 700 0 0 {name=l258 sig_type=std_logic lab=cal_sel0}
C {lab_pin.sym} 5220 730 0 1 {name=l259 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5220 700 0 1 {name=l260 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 840 0 0 {name=M56 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5220 870 0 1 {name=l261 sig_type=std_logic lab=lown}
C {lab_pin.sym} 5180 840 0 0 {name=l262 sig_type=std_logic lab=s1b}
C {lab_pin.sym} 5220 810 0 1 {name=l263 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 5220 840 0 1 {name=l264 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 980 0 0 {name=M57 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5220 1010 0 1 {name=l265 sig_type=std_logic lab=lown}
C {lab_pin.sym} 5180 980 0 0 {name=l266 sig_type=std_logic lab=cal_sel0}
C {lab_pin.sym} 5220 950 0 1 {name=l267 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 5220 980 0 1 {name=l268 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 1120 0 0 {name=M58 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5220 1090 0 1 {name=l269 sig_type=std_logic lab=lown}
C {lab_pin.sym} 5180 1120 0 0 {name=l270 sig_type=std_logic lab=s1b}
C {lab_pin.sym} 5220 1150 0 1 {name=l271 sig_type=std_logic lab=lw1}
C {lab_pin.sym} 5220 1120 0 1 {name=l272 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 1260 0 0 {name=M59 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5220 1230 0 1 {name=l273 sig_type=std_logic lab=lw1}
C {lab_pin.sym} 5180 1260 0 0 {name=l274 sig_type=std_logic lab=cal_sel0}
C {lab_pin.sym} 5220 1290 0 1 {name=l275 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5220 1260 0 1 {name=l276 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 1400 0 0 {name=M60 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5220 1430 0 1 {name=l277 sig_type=std_logic lab=highn}
C {lab_pin.sym} 5180 1400 0 0 {name=l278 sig_type=std_logic lab=cal_sel1}
C {lab_pin.sym} 5220 1370 0 1 {name=l279 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 5220 1400 0 1 {name=l280 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 1540 0 0 {name=M61 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5220 1570 0 1 {name=l281 sig_type=std_logic lab=highn}
C {lab_pin.sym} 5180 1540 0 0 {name=l282 sig_type=std_logic lab=s0b}
C {lab_pin.sym} 5220 1510 0 1 {name=l283 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 5220 1540 0 1 {name=l284 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 1680 0 0 {name=M62 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5220 1650 0 1 {name=l285 sig_type=std_logic lab=highn}
C {lab_pin.sym} 5180 1680 0 0 {name=l286 sig_type=std_logic lab=cal_sel1}
C {lab_pin.sym} 5220 1710 0 1 {name=l287 sig_type=std_logic lab=hw1}
C {lab_pin.sym} 5220 1680 0 1 {name=l288 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 1820 0 0 {name=M63 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5220 1790 0 1 {name=l289 sig_type=std_logic lab=hw1}
C {lab_pin.sym} 5180 1820 0 0 {name=l290 sig_type=std_logic lab=s0b}
C {lab_pin.sym} 5220 1850 0 1 {name=l291 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5220 1820 0 1 {name=l292 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 1960 0 0 {name=M64 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5220 1990 0 1 {name=l293 sig_type=std_logic lab=lw2}
C {lab_pin.sym} 5180 1960 0 0 {name=l294 sig_type=std_logic lab=presetb}
C {lab_pin.sym} 5220 1930 0 1 {name=l295 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 5220 1960 0 1 {name=l296 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 2100 0 0 {name=M65 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5220 2130 0 1 {name=l297 sig_type=std_logic lab=sellow}
C {lab_pin.sym} 5180 2100 0 0 {name=l298 sig_type=std_logic lab=lown}
C {lab_pin.sym} 5220 2070 0 1 {name=l299 sig_type=std_logic lab=lw2}
C {lab_pin.sym} 5220 2100 0 1 {name=l300 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 2240 0 0 {name=M66 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5220 2210 0 1 {name=l301 sig_type=std_logic lab=sellow}
C {lab_pin.sym} 5180 2240 0 0 {name=l302 sig_type=std_logic lab=presetb}
C {lab_pin.sym} 5220 2270 0 1 {name=l303 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5220 2240 0 1 {name=l304 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 2380 0 0 {name=M67 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5220 2350 0 1 {name=l305 sig_type=std_logic lab=sellow}
C {lab_pin.sym} 5180 2380 0 0 {name=l306 sig_type=std_logic lab=lown}
C {lab_pin.sym} 5220 2410 0 1 {name=l307 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5220 2380 0 1 {name=l308 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 2520 0 0 {name=M68 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5220 2550 0 1 {name=l309 sig_type=std_logic lab=hw2}
C {lab_pin.sym} 5180 2520 0 0 {name=l310 sig_type=std_logic lab=presetb}
C {lab_pin.sym} 5220 2490 0 1 {name=l311 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 5220 2520 0 1 {name=l312 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 2660 0 0 {name=M69 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5220 2690 0 1 {name=l313 sig_type=std_logic lab=selhigh}
C {lab_pin.sym} 5180 2660 0 0 {name=l314 sig_type=std_logic lab=highn}
C {lab_pin.sym} 5220 2630 0 1 {name=l315 sig_type=std_logic lab=hw2}
C {lab_pin.sym} 5220 2660 0 1 {name=l316 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 2800 0 0 {name=M70 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5220 2770 0 1 {name=l317 sig_type=std_logic lab=selhigh}
C {lab_pin.sym} 5180 2800 0 0 {name=l318 sig_type=std_logic lab=presetb}
C {lab_pin.sym} 5220 2830 0 1 {name=l319 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5220 2800 0 1 {name=l320 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 2940 0 0 {name=M71 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5220 2910 0 1 {name=l321 sig_type=std_logic lab=selhigh}
C {lab_pin.sym} 5180 2940 0 0 {name=l322 sig_type=std_logic lab=highn}
C {lab_pin.sym} 5220 2970 0 1 {name=l323 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5220 2940 0 1 {name=l324 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 3080 0 0 {name=M72 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5220 3110 0 1 {name=l325 sig_type=std_logic lab=selmidn}
C {lab_pin.sym} 5180 3080 0 0 {name=l326 sig_type=std_logic lab=preset}
C {lab_pin.sym} 5220 3050 0 1 {name=l327 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 5220 3080 0 1 {name=l328 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 3220 0 0 {name=M73 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5220 3250 0 1 {name=l329 sig_type=std_logic lab=selmidn}
C {lab_pin.sym} 5180 3220 0 0 {name=l330 sig_type=std_logic lab=lown}
C {lab_pin.sym} 5220 3190 0 1 {name=l331 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 5220 3220 0 1 {name=l332 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 3360 0 0 {name=M74 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5220 3390 0 1 {name=l333 sig_type=std_logic lab=selmidn}
C {lab_pin.sym} 5180 3360 0 0 {name=l334 sig_type=std_logic lab=highn}
C {lab_pin.sym} 5220 3330 0 1 {name=l335 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 5220 3360 0 1 {name=l336 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 3500 0 0 {name=M75 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5220 3470 0 1 {name=l337 sig_type=std_logic lab=selmidn}
C {lab_pin.sym} 5180 3500 0 0 {name=l338 sig_type=std_logic lab=preset}
C {lab_pin.sym} 5220 3530 0 1 {name=l339 sig_type=std_logic lab=mw1}
C {lab_pin.sym} 5220 3500 0 1 {name=l340 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 3640 0 0 {name=M76 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5220 3610 0 1 {name=l341 sig_type=std_logic lab=mw1}
C {lab_pin.sym} 5180 3640 0 0 {name=l342 sig_type=std_logic lab=lown}
C {lab_pin.sym} 5220 3670 0 1 {name=l343 sig_type=std_logic lab=mw2}
C {lab_pin.sym} 5220 3640 0 1 {name=l344 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 3780 0 0 {name=M77 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5220 3750 0 1 {name=l345 sig_type=std_logic lab=mw2}
C {lab_pin.sym} 5180 3780 0 0 {name=l346 sig_type=std_logic lab=highn}
C {lab_pin.sym} 5220 3810 0 1 {name=l347 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5220 3780 0 1 {name=l348 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 4200 0 0 {name=M80 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5220 4230 0 1 {name=l357 sig_type=std_logic lab=selhighn}
C {lab_pin.sym} 5180 4200 0 0 {name=l358 sig_type=std_logic lab=selhigh}
C {lab_pin.sym} 5220 4170 0 1 {name=l359 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 5220 4200 0 1 {name=l360 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 4340 0 0 {name=M81 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5220 4310 0 1 {name=l361 sig_type=std_logic lab=selhighn}
C {lab_pin.sym} 5180 4340 0 0 {name=l362 sig_type=std_logic lab=selhigh}
C {lab_pin.sym} 5220 4370 0 1 {name=l363 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5220 4340 0 1 {name=l364 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 4480 0 0 {name=M82 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5220 4510 0 1 {name=l365 sig_type=std_logic lab=selmid}
C {lab_pin.sym} 5180 4480 0 0 {name=l366 sig_type=std_logic lab=selmidn}
C {lab_pin.sym} 5220 4450 0 1 {name=l367 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 5220 4480 0 1 {name=l368 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 4620 0 0 {name=M83 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5220 4590 0 1 {name=l369 sig_type=std_logic lab=selmid}
C {lab_pin.sym} 5180 4620 0 0 {name=l370 sig_type=std_logic lab=selmidn}
C {lab_pin.sym} 5220 4650 0 1 {name=l371 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5220 4620 0 1 {name=l372 sig_type=std_logic lab=vss}
T {preset switches} 5720 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5720 0 0 0 {name=M84 l=0.13u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5740 -30 0 1 {name=l373 sig_type=std_logic lab=vint}
C {lab_pin.sym} 5700 0 0 0 {name=l374 sig_type=std_logic lab=sellow}
C {lab_pin.sym} 5740 30 0 1 {name=l375 sig_type=std_logic lab=plow}
C {lab_pin.sym} 5740 0 0 1 {name=l376 sig_type=std_logic lab=vss}
T {settles 45 pF in a few hundred ns, and only the mid level needs both devices} 5850 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5720 280 0 0 {name=M86 l=0.13u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5740 250 0 1 {name=l381 sig_type=std_logic lab=vint}
C {lab_pin.sym} 5700 280 0 0 {name=l382 sig_type=std_logic lab=selmid}
C {lab_pin.sym} 5740 310 0 1 {name=l383 sig_type=std_logic lab=pmid}
C {lab_pin.sym} 5740 280 0 1 {name=l384 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5720 420 0 0 {name=M87 l=0.13u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5740 450 0 1 {name=l385 sig_type=std_logic lab=vint}
C {lab_pin.sym} 5700 420 0 0 {name=l386 sig_type=std_logic lab=selmidn}
C {lab_pin.sym} 5740 390 0 1 {name=l387 sig_type=std_logic lab=pmid}
C {lab_pin.sym} 5740 420 0 1 {name=l388 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 5720 700 0 0 {name=M89 l=0.13u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5740 730 0 1 {name=l393 sig_type=std_logic lab=vint}
C {lab_pin.sym} 5700 700 0 0 {name=l394 sig_type=std_logic lab=selhighn}
C {lab_pin.sym} 5740 670 0 1 {name=l395 sig_type=std_logic lab=phigh}
C {lab_pin.sym} 5740 700 0 1 {name=l396 sig_type=std_logic lab=vdd12}
T {tap clamps} 6240 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6240 0 0 0 {name=M90 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6260 -30 0 1 {name=l397 sig_type=std_logic lab=plow}
C {lab_pin.sym} 6220 0 0 0 {name=l398 sig_type=std_logic lab=presetb}
C {lab_pin.sym} 6260 30 0 1 {name=l399 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 6260 0 0 1 {name=l400 sig_type=std_logic lab=vss}
T {off switches see no voltage, so their leakage stays out of vint} 6370 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6240 140 0 0 {name=M91 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6260 170 0 1 {name=l401 sig_type=std_logic lab=plow}
C {lab_pin.sym} 6220 140 0 0 {name=l402 sig_type=std_logic lab=preset}
C {lab_pin.sym} 6260 110 0 1 {name=l403 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 6260 140 0 1 {name=l404 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 6240 280 0 0 {name=M92 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6260 250 0 1 {name=l405 sig_type=std_logic lab=pmid}
C {lab_pin.sym} 6220 280 0 0 {name=l406 sig_type=std_logic lab=presetb}
C {lab_pin.sym} 6260 310 0 1 {name=l407 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 6260 280 0 1 {name=l408 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 6240 420 0 0 {name=M93 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6260 450 0 1 {name=l409 sig_type=std_logic lab=pmid}
C {lab_pin.sym} 6220 420 0 0 {name=l410 sig_type=std_logic lab=preset}
C {lab_pin.sym} 6260 390 0 1 {name=l411 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 6260 420 0 1 {name=l412 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 6240 560 0 0 {name=M94 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6260 530 0 1 {name=l413 sig_type=std_logic lab=phigh}
C {lab_pin.sym} 6220 560 0 0 {name=l414 sig_type=std_logic lab=presetb}
C {lab_pin.sym} 6260 590 0 1 {name=l415 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 6260 560 0 1 {name=l416 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 6240 700 0 0 {name=M95 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6260 730 0 1 {name=l417 sig_type=std_logic lab=phigh}
C {lab_pin.sym} 6220 700 0 0 {name=l418 sig_type=std_logic lab=preset}
C {lab_pin.sym} 6260 670 0 1 {name=l419 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 6260 700 0 1 {name=l420 sig_type=std_logic lab=vdd12}
C {sg13g2_pr/rhigh.sym} 520 420 0 0 {name=RF w=0.5u l=1100u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 390 0 0 {name=l421 sig_type=std_logic lab=ladder}
C {lab_pin.sym} 520 450 0 1 {name=l422 sig_type=std_logic lab=vcm}
T {with C1 a pole near 2.5 kHz, so vdd12 ripple at 10 kHz stays out of vint - vcm} 650 400 0 0 0.2 0.2 {}
