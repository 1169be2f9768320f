* bench model of osc_core: frequency in proportion to the tune current, four quadrature outputs
.subckt osc_core vdd25 vss itune bias_osc start ramp1 ramp2 ramp3 ramp4 params: hz_per_amp=4.44e12 level=1.45 swing=0.25
Rtune itune vss 2k
Rbias vdd25 bias_osc 35k
* phase in cycles on a 1 F integrator
Bphase vss phase i={hz_per_amp}*v(itune,vss)/2k
Cphase phase vss 1
Rphase phase vss 1e15
B1 r1 vss v={level}+{swing}*sin(2*pi*v(phase))
B3 r3 vss v={level}-{swing}*sin(2*pi*v(phase))
B2 r2 vss v={level}+{swing}*cos(2*pi*v(phase))
B4 r4 vss v={level}-{swing}*cos(2*pi*v(phase))
R1 r1 ramp1 100
R2 r2 ramp2 100
R3 r3 ramp3 100
R4 r4 ramp4 100
.ic v(phase)=0
.ends osc_core
