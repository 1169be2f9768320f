v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -120 -85 0 0 0.3 0.3 {}
T {@name} 100 -85 0 0 0.2 0.2 {}
P 4 5 -140 -60 140 -60 140 60 -140 60 -140 -60 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=vdd25 dir=inout}
L 7 -100 -80 -100 -60 {}
T {vdd25} -96 -56 0 0 0.2 0.2 {}
B 5 -62.5 -82.5 -57.5 -77.5 {name=vdd12 dir=in}
L 7 -60 -80 -60 -60 {}
T {vdd12} -56 -56 0 0 0.2 0.2 {}
B 5 -42.5 77.5 -37.5 82.5 {name=vss dir=inout}
L 7 -40 80 -40 60 {}
T {vss} -36 44 0 0 0.2 0.2 {}
B 5 157.5 -42.5 162.5 -37.5 {name=bias_osc dir=out}
L 4 140 -40 160 -40 {}
T {bias_osc} 135 -44 0 1 0.2 0.2 {}
B 5 157.5 -22.5 162.5 -17.5 {name=bias_gm dir=out}
L 4 140 -20 160 -20 {}
T {bias_gm} 135 -24 0 1 0.2 0.2 {}
B 5 157.5 -2.5 162.5 2.5 {name=bias_divider dir=out}
L 4 140 0 160 0 {}
T {bias_divider} 135 -4 0 1 0.2 0.2 {}
B 5 157.5 17.5 162.5 22.5 {name=bias_buffer dir=out}
L 4 140 20 160 20 {}
T {bias_buffer} 135 16 0 1 0.2 0.2 {}
B 5 157.5 37.5 162.5 42.5 {name=vbg dir=out}
L 4 140 40 160 40 {}
T {vbg} 135 36 0 1 0.2 0.2 {}
