v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -120 -125 0 0 0.3 0.3 {}
T {@name} 100 -125 0 0 0.2 0.2 {}
P 4 5 -140 -100 140 -100 140 100 -140 100 -140 -100 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=vdd12 dir=inout}
L 7 -100 -120 -100 -100 {}
T {vdd12} -96 -96 0 0 0.2 0.2 {}
B 5 -42.5 117.5 -37.5 122.5 {name=vss dir=inout}
L 7 -40 120 -40 100 {}
T {vss} -36 84 0 0 0.2 0.2 {}
B 5 -162.5 -82.5 -157.5 -77.5 {name=up dir=in}
L 4 -160 -80 -140 -80 {}
T {up} -135 -84 0 0 0.2 0.2 {}
B 5 -162.5 -62.5 -157.5 -57.5 {name=upb dir=in}
L 4 -160 -60 -140 -60 {}
T {upb} -135 -64 0 0 0.2 0.2 {}
B 5 -162.5 -42.5 -157.5 -37.5 {name=dn dir=in}
L 4 -160 -40 -140 -40 {}
T {dn} -135 -44 0 0 0.2 0.2 {}
B 5 -162.5 -22.5 -157.5 -17.5 {name=dnb dir=in}
L 4 -160 -20 -140 -20 {}
T {dnb} -135 -24 0 0 0.2 0.2 {}
B 5 -162.5 -2.5 -157.5 2.5 {name=code4 dir=in}
L 4 -160 0 -140 0 {}
T {code4} -135 -4 0 0 0.2 0.2 {}
B 5 -162.5 17.5 -157.5 22.5 {name=code3 dir=in}
L 4 -160 20 -140 20 {}
T {code3} -135 16 0 0 0.2 0.2 {}
B 5 -162.5 37.5 -157.5 42.5 {name=code2 dir=in}
L 4 -160 40 -140 40 {}
T {code2} -135 36 0 0 0.2 0.2 {}
B 5 -162.5 57.5 -157.5 62.5 {name=code1 dir=in}
L 4 -160 60 -140 60 {}
T {code1} -135 56 0 0 0.2 0.2 {}
B 5 -162.5 77.5 -157.5 82.5 {name=code0 dir=in}
L 4 -160 80 -140 80 {}
T {code0} -135 76 0 0 0.2 0.2 {}
B 5 157.5 -82.5 162.5 -77.5 {name=vprop dir=out}
L 4 140 -80 160 -80 {}
T {vprop} 135 -84 0 1 0.2 0.2 {}
B 5 157.5 -62.5 162.5 -57.5 {name=vret dir=out}
L 4 140 -60 160 -60 {}
T {vret} 135 -64 0 1 0.2 0.2 {}
