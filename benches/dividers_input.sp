divider input bench: div2_cml capacitance and base current on the ramp2 and ramp4 nodes
.include ../build/div2_cml.spice
.include ../build/cml2cmos.spice

.param fosc=2g quarter={0.25/fosc} fall=0.57 crossing=0.333
.csparam quarter={quarter}

Vsupply vdd25 0 {vdd25}
Vconv vconv 0 {vdd}

* bias cell stand-in
* A constant-gm output is 20 uA at 27 C and goes with absolute temperature over the rppd sheet,
* so the reference voltage follows temper and drives a kit rppd.
Bptat ptat 0 V = 0.2584*(temper + 273.15)/300.15
XRptat ptat ptat_sense 0 rppd w=1u l=50u
Vptat ptat_sense 0 0
Fcross bias_cross 0 Vptat 1
Fhigh bias_high 0 Vptat 1
Flow bias_low 0 Vptat 1
Framp bias_ramp 0 Vptat 1

* ramp reset level, one vbe below vdd25
XQlevel vdd25 vdd25 level 0 npn13G2 Nx=1
Flevel level 0 Vptat 5
XClevel level 0 cap_cmim w=25u l=25u

* both inputs at the crossing level, where the limiter is linear
Vcrossp rcrossp level DC {-crossing} AC 1
Vcrossn rcrossn level DC {-crossing} AC 0
XRcrossp rcrossp scrossp 0 rppd w=1u l=3.62u
XRcrossn rcrossn scrossn 0 rppd w=1u l=3.62u
Vscrossp scrossp cross_p 0
Vscrossn scrossn cross_n 0
Xcross vdd25 0 cross_p cross_n bias_cross crossop crosson div2_cml
Xcrossload vconv 0 crossop crosson crossclk cml2cmos

* in_p at the reset level and in_n at the bottom, limiter switched
Vhighp rhighp level DC 0 AC 1
Vhighn rhighn level DC {-fall}
XRhighp rhighp shighp 0 rppd w=1u l=3.62u
XRhighn rhighn shighn 0 rppd w=1u l=3.62u
Vshighp shighp high_p 0
Vshighn shighn high_n 0
Xhigh vdd25 0 high_p high_n bias_high highop highon div2_cml
Xhighload vconv 0 highop highon highclk cml2cmos

* in_p at the bottom and in_n at the reset level
Vlowp rlowp level DC {-fall} AC 1
Vlown rlown level DC 0
XRlowp rlowp slowp 0 rppd w=1u l=3.62u
XRlown rlown slown 0 rppd w=1u l=3.62u
Vslowp slowp low_p 0
Vslown slown low_n 0
Xlow vdd25 0 low_p low_n bias_low lowop lowon div2_cml
Xlowload vconv 0 lowop lowon lowclk cml2cmos

* running ramps at 2 GHz for the mean base current
Vramp2 ramp2 level pulse(0 {-fall} {0.2*quarter} {1.4*quarter} {quarter} {quarter} {4*quarter})
Vramp4 ramp4 level pulse(0 {-fall} {2.2*quarter} {1.4*quarter} {quarter} {quarter} {4*quarter})
XRrampp ramp2 srampp 0 rppd w=1u l=3.62u
XRrampn ramp4 srampn 0 rppd w=1u l=3.62u
Vsrampp srampp ramp_p 0
Vsrampn srampn ramp_n 0
Xramp vdd25 0 ramp_p ramp_n bias_ramp rampop rampon div2_cml
Xrampload vconv 0 rampop rampon rampclk cml2cmos

.control
set num_threads=1

* base currents with the inputs held
op
let ib_cross_ua = i(vscrossp)*1e6
let ib_on_ua = i(vshighp)*1e6
let ib_off_ua = i(vslowp)*1e6
echo "ib_cross_ua = $&ib_cross_ua"
echo "ib_on_ua = $&ib_on_ua"
echo "ib_off_ua = $&ib_off_ua"

* capacitance at 2 GHz
ac lin 1 2g 2g
let cin_cross_ff = imag(i(vscrossp)/v(cross_p))/(2*pi*2e9)*1e15
let cin_on_ff = imag(i(vshighp)/v(high_p))/(2*pi*2e9)*1e15
let cin_off_ff = imag(i(vslowp)/v(low_p))/(2*pi*2e9)*1e15
echo "cin_cross_ff = $&cin_cross_ff"
echo "cin_on_ff = $&cin_on_ff"
echo "cin_off_ff = $&cin_off_ff"

* at the crossing the two ramps move in opposite directions
alter vcrossn ac = -1
ac lin 1 2g 2g
let cin_opposed_ff = imag(i(vscrossp)/v(cross_p))/(2*pi*2e9)*1e15
echo "cin_opposed_ff = $&cin_opposed_ff"

* mean base current over ten ramp periods, after two to settle
setplot const
let period = 4*quarter
let tstop = 12*period
let tstep = period/200
tran $&tstep $&tstop
let count = length(time)
let late = time gt tstop - 10*period
let ib_mean_p_ua = integ(i(vsrampp)*late)[count-1]/(10*period)*1e6
let ib_mean_n_ua = integ(i(vsrampn)*late)[count-1]/(10*period)*1e6
echo "ib_mean_p_ua = $&ib_mean_p_ua"
echo "ib_mean_n_ua = $&ib_mean_n_ua"

.endc
.end
