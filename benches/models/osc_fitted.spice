* bench model of osc_core for the loop's settling run: frequency against the tune current, fitted at the corner
* osc_f0, osc_i0, osc_gain, osc_curve, osc_level and osc_swing are .param lines of the deck

* the tune input and the bias_osc load as drawn in osc_core, so that the transconductors see their own load
.subckt osc_inputs vdd25 vss itune bias_osc
XQin itune itune tin vss npn13G2 Nx=2
XRin tin tis vss rppd w=2u l=1.25u b=0
XMin tis vdd25 vss vss sg13_hv_nmos w=13.3u l=0.45u ng=1
XMb bias_osc bias_osc vdd25 vdd25 sg13_lv_pmos w=1u l=1u ng=1
.ends osc_inputs

.subckt osc_core vdd25 vss itune bias_osc start ramp1 ramp2 ramp3 ramp4
Vsense itune sensed 0
Xinputs vdd25 vss sensed bias_osc osc_inputs

* phase in cycles on 1 pF
Bphase vss phase i=1e-12*({osc_f0}+{osc_gain}*(i(Vsense)-{osc_i0})+{osc_curve}*(i(Vsense)-{osc_i0})^2)
Cphase phase vss 1p
.ic v(phase)=0

* each ramp a quarter period behind the one before
B1 r1 vss v={osc_level}+{osc_swing}*sin(2*pi*v(phase))
B2 r2 vss v={osc_level}-{osc_swing}*cos(2*pi*v(phase))
B3 r3 vss v={osc_level}-{osc_swing}*sin(2*pi*v(phase))
B4 r4 vss v={osc_level}+{osc_swing}*cos(2*pi*v(phase))
R1 r1 ramp1 100
R2 r2 ramp2 100
R3 r3 ramp3 100
R4 r4 ramp4 100
.ends osc_core
