v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -120 -165 0 0 0.3 0.3 {}
T {@name} 100 -165 0 0 0.2 0.2 {}
P 4 5 -140 -140 140 -140 140 140 -140 140 -140 -140 {}
B 5 -102.5 -162.5 -97.5 -157.5 {name=vdd12 dir=inout}
L 7 -100 -160 -100 -140 {}
T {vdd12} -96 -136 0 0 0.2 0.2 {}
B 5 -42.5 157.5 -37.5 162.5 {name=vss dir=inout}
L 7 -40 160 -40 140 {}
T {vss} -36 124 0 0 0.2 0.2 {}
B 5 -162.5 -122.5 -157.5 -117.5 {name=up dir=in}
L 4 -160 -120 -140 -120 {}
T {up} -135 -124 0 0 0.2 0.2 {}
B 5 -162.5 -102.5 -157.5 -97.5 {name=upb dir=in}
L 4 -160 -100 -140 -100 {}
T {upb} -135 -104 0 0 0.2 0.2 {}
B 5 -162.5 -82.5 -157.5 -77.5 {name=dn dir=in}
L 4 -160 -80 -140 -80 {}
T {dn} -135 -84 0 0 0.2 0.2 {}
B 5 -162.5 -62.5 -157.5 -57.5 {name=dnb dir=in}
L 4 -160 -60 -140 -60 {}
T {dnb} -135 -64 0 0 0.2 0.2 {}
B 5 -162.5 -42.5 -157.5 -37.5 {name=code4 dir=in}
L 4 -160 -40 -140 -40 {}
T {code4} -135 -44 0 0 0.2 0.2 {}
B 5 -162.5 -22.5 -157.5 -17.5 {name=code3 dir=in}
L 4 -160 -20 -140 -20 {}
T {code3} -135 -24 0 0 0.2 0.2 {}
B 5 -162.5 -2.5 -157.5 2.5 {name=code2 dir=in}
L 4 -160 0 -140 0 {}
T {code2} -135 -4 0 0 0.2 0.2 {}
B 5 -162.5 17.5 -157.5 22.5 {name=code1 dir=in}
L 4 -160 20 -140 20 {}
T {code1} -135 16 0 0 0.2 0.2 {}
B 5 -162.5 37.5 -157.5 42.5 {name=code0 dir=in}
L 4 -160 40 -140 40 {}
T {code0} -135 36 0 0 0.2 0.2 {}
B 5 -162.5 57.5 -157.5 62.5 {name=preset dir=in}
L 4 -160 60 -140 60 {}
T {preset} -135 56 0 0 0.2 0.2 {}
B 5 -162.5 77.5 -157.5 82.5 {name=cal_sel1 dir=in}
L 4 -160 80 -140 80 {}
T {cal_sel1} -135 76 0 0 0.2 0.2 {}
B 5 -162.5 97.5 -157.5 102.5 {name=cal_sel0 dir=in}
L 4 -160 100 -140 100 {}
T {cal_sel0} -135 96 0 0 0.2 0.2 {}
B 5 157.5 -122.5 162.5 -117.5 {name=vcm dir=out}
L 4 140 -120 160 -120 {}
T {vcm} 135 -124 0 1 0.2 0.2 {}
B 5 157.5 -102.5 162.5 -97.5 {name=vint dir=out}
L 4 140 -100 160 -100 {}
T {vint} 135 -104 0 1 0.2 0.2 {}
