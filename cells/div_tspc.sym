v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -120 -65 0 0 0.3 0.3 {}
T {@name} 100 -65 0 0 0.2 0.2 {}
P 4 5 -140 -40 140 -40 140 40 -140 40 -140 -40 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vdd12 dir=inout}
L 7 -100 -60 -100 -40 {}
T {vdd12} -96 -36 0 0 0.2 0.2 {}
B 5 -42.5 57.5 -37.5 62.5 {name=vss dir=inout}
L 7 -40 60 -40 40 {}
T {vss} -36 24 0 0 0.2 0.2 {}
B 5 -162.5 -22.5 -157.5 -17.5 {name=clk dir=in}
L 4 -160 -20 -140 -20 {}
T {clk} -135 -24 0 0 0.2 0.2 {}
B 5 -162.5 -2.5 -157.5 2.5 {name=nsel1 dir=in}
L 4 -160 0 -140 0 {}
T {nsel1} -135 -4 0 0 0.2 0.2 {}
B 5 -162.5 17.5 -157.5 22.5 {name=nsel0 dir=in}
L 4 -160 20 -140 20 {}
T {nsel0} -135 16 0 0 0.2 0.2 {}
B 5 157.5 -22.5 162.5 -17.5 {name=fb dir=out}
L 4 140 -20 160 -20 {}
T {fb} 135 -24 0 1 0.2 0.2 {}
