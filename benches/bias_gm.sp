* transconductors gm_int and gm_prop with the bias cell into the oscillator's itune input
.include ../build/bias.spice
v12 vdd12 0 {vdd}
.include ../build/gm_int.spice
.include ../build/gm_prop.spice

* one supply source per cell
vbias vdd25_bias 0 {vdd25}
vint_sup vdd25_int 0 {vdd25}
vprop_sup vdd25_prop 0 {vdd25}
vload vdd25_load 0 {vdd25}

* inputs around vdd12/2
vcm_src vcm 0 {vdd/2}
vint_dif vint vcm dc 0 ac 0
vret_src vret 0 {vdd/2}
vprop_dif vprop vret dc 0 ac 0

xbias vdd25_bias vdd12 0 bias_osc bias_gm bias_divider bias_buffer vbg bias
xint vdd25_int 0 vint vcm bias_gm int_out gm_int
xprop vdd25_prop 0 vprop vret bias_gm prop_out gm_prop
vint_out int_out itune 0
vprop_out prop_out itune 0

* itune input of osc_core, a diode-connected npn over 330 ohm
xqload load load qemit 0 npn13G2 Nx=1
xrload qemit 0 0 rppd w=2u l=2.3u

* probes
vshift itune load 0
iprobe 0 itune dc 0 ac 0
hsense int_noise 0 vint_out 1

* the other bias consumers, as their degenerated pmos diodes
xrosc vdd25_load osc_src 0 rppd w=1u l=77u
xmosc bias_osc bias_osc osc_src vdd25_load sg13_hv_pmos w=40u l=1u ng=4
xrdiv vdd25_load div_src 0 rppd w=1u l=77u
xmdiv bias_divider bias_divider div_src vdd25_load sg13_hv_pmos w=40u l=1u ng=4
xrbuf vdd25_load buf_src 0 rppd w=1u l=77u
xmbuf bias_buffer bias_buffer buf_src vdd25_load sg13_hv_pmos w=40u l=1u ng=4

.control
set num_threads=1

* operating point and supply currents
op
let i0_int_ua = i(vint_out)*1e6
let i0_prop_ua = i(vprop_out)*1e6
let idd_int_ua = -i(vint_sup)*1e6 - i0_int_ua
let idd_prop_ua = -i(vprop_sup)*1e6 - i0_prop_ua
let idd_bias_ua = -i(vbias)*1e6
let itune_v = v(itune)
print i0_int_ua i0_prop_ua idd_int_ua idd_prop_ua idd_bias_ua itune_v

* gm_int transfer over vint = vcm -0.3 to +0.3 V
dc vint_dif -0.35 0.35 0.005
let gm = deriv(i(vint_out))
meas dc gm_int_a find gm at=0
meas dc ilo_int find i(vint_out) at=-0.3
meas dc ihi_int find i(vint_out) at=0.3
meas dc gmmin_int min gm from=-0.3 to=0.3
meas dc gmmax_int max gm from=-0.3 to=0.3
let gm_int_mav = gm_int_a*1e3
let gm_int_chord_mav = (ihi_int - ilo_int)/0.6*1e3
let dev_up = gmmax_int - gm_int_a
let dev_down = gm_int_a - gmmin_int
let lin_int_pct = 50*(dev_up + dev_down + abs(dev_up - dev_down))/gm_int_a
print gm_int_mav gm_int_chord_mav lin_int_pct

* gm_prop transfer, vprop = vret -0.3 to +0.3 V
dc vprop_dif -0.35 0.35 0.005
let gm = deriv(i(vprop_out))
meas dc gm_prop_a find gm at=0
meas dc gmmin_prop min gm from=-0.3 to=0.3
meas dc gmmax_prop max gm from=-0.3 to=0.3
let gm_prop_mav = gm_prop_a*1e3
let dev_up = gmmax_prop - gm_prop_a
let dev_down = gm_prop_a - gmmin_prop
let lin_prop_pct = 50*(dev_up + dev_down + abs(dev_up - dev_down))/gm_prop_a
print gm_prop_mav lin_prop_pct

* output compliance, itune lifted above the load until the current falls 1 %
dc vshift 0 1.4 0.005
meas dc i_comp_ref find i(vint_out) at=0
let i_comp_knee = 0.99*i_comp_ref
meas dc shift_max when i(vint_out)=i_comp_knee fall=1
meas dc itune_max_v find v(itune) at=shift_max

* small-signal bandwidth and input capacitance, vint to itune
alter vint_dif ac = 1
ac dec 20 1e5 1e10
let g = abs(i(vint_out))
let cin = abs(imag(i(vint_dif)))/(2*pi*frequency)
meas ac g_lf find g at=1e5
meas ac g_peak max g
meas ac cin_int find cin at=1e6
let g_3db = g_lf/sqrt(2)
meas ac f3db_int when g=g_3db fall=1
let f3db_int_mhz = f3db_int/1e6
let peak_int_db = 20*log10(g_peak/g_lf)
let cin_int_ff = cin_int*1e15
print f3db_int_mhz peak_int_db cin_int_ff

* output impedance at the itune load, current injected into itune
alter vint_dif ac = 0
alter iprobe ac = 1
ac dec 10 1e4 1e9
let z = abs(v(itune)/i(vint_out))
meas ac zout_1m find z at=1e6
meas ac zout_100m find z at=1e8
let zout_int_mohm = zout_1m/1e6
let zout_int_100m_kohm = zout_100m/1e3
print zout_int_mohm zout_int_100m_kohm

* output current noise of gm_int, with the bias cell's share
alter iprobe ac = 0
noise v(int_noise) vint_dif dec 10 1e3 1e9
setplot previous
let in_100k_pa = onoise_spectrum[20]*1e12
let in_1m_pa = onoise_spectrum[30]*1e12
let in_10m_pa = onoise_spectrum[40]*1e12
print in_100k_pa in_1m_pa in_10m_pa
.endc
.end
