v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -120 -85 0 0 0.3 0.3 {}
T {@name} 100 -85 0 0 0.2 0.2 {}
P 4 5 -140 -60 140 -60 140 60 -140 60 -140 -60 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=vdd12 dir=inout}
L 7 -100 -80 -100 -60 {}
T {vdd12} -96 -56 0 0 0.2 0.2 {}
B 5 -42.5 77.5 -37.5 82.5 {name=vss dir=inout}
L 7 -40 80 -40 60 {}
T {vss} -36 44 0 0 0.2 0.2 {}
B 5 -162.5 -42.5 -157.5 -37.5 {name=ref dir=in}
L 4 -160 -40 -140 -40 {}
T {ref} -135 -44 0 0 0.2 0.2 {}
B 5 -162.5 -22.5 -157.5 -17.5 {name=fb dir=in}
L 4 -160 -20 -140 -20 {}
T {fb} -135 -24 0 0 0.2 0.2 {}
B 5 -162.5 -2.5 -157.5 2.5 {name=enable dir=in}
L 4 -160 0 -140 0 {}
T {enable} -135 -4 0 0 0.2 0.2 {}
B 5 157.5 -42.5 162.5 -37.5 {name=up dir=out}
L 4 140 -40 160 -40 {}
T {up} 135 -44 0 1 0.2 0.2 {}
B 5 157.5 -22.5 162.5 -17.5 {name=upb dir=out}
L 4 140 -20 160 -20 {}
T {upb} 135 -24 0 1 0.2 0.2 {}
B 5 157.5 -2.5 162.5 2.5 {name=dn dir=out}
L 4 140 0 160 0 {}
T {dn} 135 -4 0 1 0.2 0.2 {}
B 5 157.5 17.5 162.5 22.5 {name=dnb dir=out}
L 4 140 20 160 20 {}
T {dnb} 135 16 0 1 0.2 0.2 {}
