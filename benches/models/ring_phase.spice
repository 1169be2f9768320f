* bench models of the ring, its band bank, the feedback divider and the buffer for the loop's settling run,
* in the phase domain: fb comes straight from the ring's phase, so no node moves at the ring's rate
* osc_f0, osc_i0, osc_gain, osc_curve, osc_lag and ring_delay are .param lines of the deck

* the ring's phase reaches the divider through a global node, since yucsaw_core has no port for it
.global ring_phase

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

* frequency in GHz behind the tune path's lag, one pole of the measured equivalent delay
Bfreq vss freq i=1e-9*({osc_f0}+{osc_gain}*(i(Vsense)-{osc_i0})+{osc_curve}*(i(Vsense)-{osc_i0})^2)
Rfreq freq vss 1
Cfreq freq vss {osc_lag}

* phase in cycles against osc_f0, so that the node stays small over a long run
Bphase vss ring_phase i=1e-9*(v(freq)*1e9-{osc_f0})
Cphase ring_phase vss 1n
.ic v(ring_phase)=0

* ramps held near their middle level
R1 ramp1 rest 1k
R2 ramp2 rest 1k
R3 ramp3 rest 1k
R4 ramp4 rest 1k
Vrest rest vss {vdd25-0.5}
.ends osc_core

.subckt band_bank vdd25 vss ramp1 ramp2 ramp3 ramp4 band3 band2 band1 band0
.ends band_bank

* the CML stages keep their tail mirrors' inputs, so that bias sees its loads
.subckt div2_cml vdd25 vss in_p in_n bias_divider out_p out_n
XM1 bias_divider bias_divider vdd25 vdd25 sg13_hv_pmos w=4u l=1u ng=2
Rp out_p rest 1k
Rn out_n rest 1k
Vrest rest vss {vdd25-0.25}
.ends div2_cml

.subckt cml2cmos vdd12 vss in_p in_n out
Rout out vss 1k
.ends cml2cmos

* fb rises each time the ring has run 20 cycles (N = 20 whatever nsel says), ring_delay after the ring's
* own crossing, with the 47 ps edge (20 to 80 %) of the transistor divider at typical
.subckt div_tspc vdd12 vss clk nsel1 nsel0 fb
Bfb fb_s vss v={vdd}*(0.5+0.5*tanh(50*sin(2*pi*({osc_f0}*(time-{ring_delay})+v(ring_phase))/20)))
Rfb fb_s fb 200
.ends div_tspc

.subckt buf_cml vdd25 vss in_p in_n bias_buffer out_p out_n
XMP1 bias_buffer bias_buffer vdd25 vdd25 sg13_hv_pmos w=8u l=1u ng=4
Rp out_p rest 1k
Rn out_n rest 1k
Vrest rest vss {vdd25-0.2}
.ends buf_cml
