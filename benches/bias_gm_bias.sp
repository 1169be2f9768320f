* bias cell currents, vbg and sink compliance, at the corner and with vdd25 moved 5 % either way
.include ../build/bias.spice
v12 vdd12 0 {vdd}
.include ../build/gm_int.spice
.include ../build/gm_prop.spice

vbias vdd25_bias 0 {vdd25}
vload vdd25_load 0 {vdd25}

xbias vdd25_bias vdd12 0 osc gm divider buffer vbg bias
vosc osc_pin osc 0
vgm gm_pin gm 0
vdiv divider_pin divider 0
vbuf buffer_pin buffer 0

* bias_gm into both transconductors, idle at vdd12/2
vcm_src vcm 0 {vdd/2}
xint vdd25_load 0 vcm vcm gm_pin itune gm_int
xprop vdd25_load 0 vcm vcm gm_pin itune gm_prop
xqload itune itune qemit 0 npn13G2 Nx=1
xrload qemit 0 0 rppd w=2u l=2.3u

* the other consumers, as their degenerated pmos diodes
xrosc vdd25_load osc_src 0 rppd w=1u l=77u
xmosc osc_pin osc_pin osc_src vdd25_load sg13_hv_pmos w=40u l=1u ng=4
xrdiv vdd25_load div_src 0 rppd w=1u l=77u
xmdiv divider_pin divider_pin div_src vdd25_load sg13_hv_pmos w=40u l=1u ng=4
xrbuf vdd25_load buf_src 0 rppd w=1u l=77u
xmbuf buffer_pin buffer_pin buf_src vdd25_load sg13_hv_pmos w=40u l=1u ng=4

* a second bias cell with its bias_osc output swept for compliance
vcomp_sup vdd25_comp 0 {vdd25}
xcomp vdd25_comp vdd12 0 comp_osc comp_gm comp_div comp_buf comp_vbg bias
vcomp comp_osc 0 1.5
vcomp_gm comp_gm 0 1.5
vcomp_div comp_div 0 1.5
vcomp_buf comp_buf 0 1.5

.control
set num_threads=1

op
let i_osc_ua = i(vosc)*1e6
let i_gm_ua = i(vgm)*1e6
let i_div_ua = i(vdiv)*1e6
let i_buf_ua = i(vbuf)*1e6
let vbg_v = v(vbg)
let idd_bias_ua = -i(vbias)*1e6
let gm_port_v = v(gm)
let osc_port_v = v(osc)
print i_osc_ua i_gm_ua i_div_ua i_buf_ua vbg_v idd_bias_ua gm_port_v osc_port_v
let vlow = 0.95*v(vdd25_bias)
let vhigh = 1.05*v(vdd25_bias)
let vport_lo = v(vdd25_bias) - 1.0
let vport_hi = v(vdd25_bias) - 0.7
set vlow = $&vlow
set vhigh = $&vhigh
set vtop = $&v(vdd25_bias)
set vport_lo = $&vport_lo
set vport_hi = $&vport_hi
set i_gm = $&i_gm_ua
set vbg = $&vbg_v

* vdd25 5 % low and high
alter vbias dc = $vlow
alter vload dc = $vlow
op
let i_gm_low_ua = i(vgm)*1e6
let vbg_low_v = v(vbg)
print i_gm_low_ua vbg_low_v
set i_gm_low = $&i_gm_low_ua
set vbg_low = $&vbg_low_v
alter vbias dc = $vhigh
alter vload dc = $vhigh
op
let i_gm_high_ua = i(vgm)*1e6
let vbg_high_v = v(vbg)
let i_gm_line_pct = 100*(i_gm_high_ua - $i_gm_low)/$i_gm
let vbg_line_pct = 100*(vbg_high_v - $vbg_low)/$vbg
print i_gm_high_ua vbg_high_v i_gm_line_pct vbg_line_pct

* sink compliance, the port voltage where the current is 2 % below its value at vdd25 - 1 V
dc vcomp 0.1 $vtop 0.005
let i_port = -i(vcomp)
meas dc i_ref find i_port at=$vport_lo
meas dc i_top find i_port at=$vport_hi
let i_knee = 0.98*i_ref
meas dc compliance_v when i_port=i_knee rise=1
let rout_mohm = 0.3/(i_top - i_ref)/1e6
print compliance_v rout_mohm
.endc
.end
