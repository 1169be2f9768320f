** a small cell with one device of each rated kind
.subckt blk vdd vss a
XQ1 vdd a e vss npn13G2 Nx=1
XR1 e vss vss rppd w=1u l=10u m=1 b=0
XM1 a g vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM2 g a
+ vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XC1 g vss cap_cmim w=5u l=5u m=1
.ends
