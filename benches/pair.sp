* charging pair transfer: switching window of one oscillator stage against its threshold
.include ../build/osc_core.spice

* the oscillator held by start sets the threshold, the cascode and the tail bias
V25 vdd25 0 {vdd25}
V12 vdd12 0 {vdd}
Itune vdd25 itune 450u
Ibias bias_osc 0 20u
Vst st 0 {vdd}
Rst st start 1k
Xosc vdd25 0 itune bias_osc start r1 r2 r3 r4 osc_core

* a copy of one stage's pair, its previous ramp swept about the threshold
Vprev prev 0 {vdd25-0.8}
XQch ramp xosc.thr em 0 npn13G2 Nx=1
Vdump dumpc 0 {vdd25}
XQdu dumpc prev em 0 npn13G2 Nx=1
XQt em xosc.vtail te 0 npn13G2 Nx=3
XRt te 0 0 rppd w=2u l=0.75u
Vramp ramp 0 {vdd25-0.9}

.control
set num_threads=1
op
let thr = v(xosc.thr)
let reset_level = v(r1)
print thr reset_level
dc vprev 0.9 2.2 1m
let share = i(vramp)/(i(vramp)+i(vdump))
meas dc v02 when share=0.02 cross=1
meas dc v50 when share=0.5 cross=1
meas dc v98 when share=0.98 cross=1
let h_v = (v02 - v98)/2
print h_v
let window_centre_mv = (v50 - op1.thr)*1000
print window_centre_mv
let dv1_v = op1.reset_level - op1.thr
print dv1_v
let dv1_over_2h = dv1_v/(2*h_v)
print dv1_over_2h
.endc
.end
