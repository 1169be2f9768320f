v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -120 -65 0 0 0.3 0.3 {}
T {@name} 100 -65 0 0 0.2 0.2 {}
P 4 5 -140 -40 140 -40 140 40 -140 40 -140 -40 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vdd25 dir=inout}
L 7 -100 -60 -100 -40 {}
T {vdd25} -96 -36 0 0 0.2 0.2 {}
B 5 -42.5 57.5 -37.5 62.5 {name=vss dir=inout}
L 7 -40 60 -40 40 {}
T {vss} -36 24 0 0 0.2 0.2 {}
B 5 -162.5 -22.5 -157.5 -17.5 {name=vprop dir=in}
L 4 -160 -20 -140 -20 {}
T {vprop} -135 -24 0 0 0.2 0.2 {}
B 5 -162.5 -2.5 -157.5 2.5 {name=vret dir=in}
L 4 -160 0 -140 0 {}
T {vret} -135 -4 0 0 0.2 0.2 {}
B 5 -162.5 17.5 -157.5 22.5 {name=bias_gm dir=in}
L 4 -160 20 -140 20 {}
T {bias_gm} -135 16 0 0 0.2 0.2 {}
B 5 157.5 -22.5 162.5 -17.5 {name=itune dir=out}
L 4 140 -20 160 -20 {}
T {itune} 135 -24 0 1 0.2 0.2 {}
