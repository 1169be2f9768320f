* bias_gm against 40 mV steps of vint and vprop, with both transconductors into the oscillator's itune input
.include ../build/bias.spice
v12 vdd12 0 {vdd}
.include ../build/gm_int.spice
.include ../build/gm_prop.spice

v25 vdd25 0 {vdd25}

* references from ladders off vdd12
rcm1 vdd12 vcm 10k
rcm2 vcm 0 10k
ccm vcm 0 10p
rret1 vdd12 vret 10k
rret2 vret 0 10k
cret vret 0 10p

* 40 mV steps with 1 ns edges through 1 kOhm, vint first and vprop 1 us later
vint_step int_src vcm pwl(0 0 50n 0 51n 40m)
rint int_src vint 1k
cint vint 0 16f
vprop_step prop_src vret pwl(0 0 1050n 0 1051n 40m)
rprop prop_src vprop 1k
cprop vprop 0 12f

xbias vdd25 vdd12 0 bias_osc bias_gm bias_divider bias_buffer vbg bias
cwire_gm bias_gm 0 20f
xint vdd25 0 vint vcm bias_gm int_out gm_int
xprop vdd25 0 vprop vret bias_gm prop_out gm_prop
vint_out int_out itune 0
vprop_out prop_out itune 0
cwire_tune itune 0 12f

* itune input of osc_core, a diode-connected npn over 330 ohm
xqload itune itune qemit 0 npn13G2 Nx=1
xrload qemit 0 0 rppd w=2u l=2.3u

* the other bias consumers, as their degenerated pmos diodes
xrosc vdd25 osc_src 0 rppd w=1u l=77u
xmosc bias_osc bias_osc osc_src vdd25 sg13_hv_pmos w=40u l=1u ng=4
xrdiv vdd25 div_src 0 rppd w=1u l=77u
xmdiv bias_divider bias_divider div_src vdd25 sg13_hv_pmos w=40u l=1u ng=4
xrbuf vdd25 buf_src 0 rppd w=1u l=77u
xmbuf bias_buffer bias_buffer buf_src vdd25 sg13_hv_pmos w=40u l=1u ng=4

.control
set num_threads=1
tran 20p 2050n 0 100p
let itune_ua = (i(vint_out) + i(vprop_out))*1e6

* bias_gm in uV about its operating point
* a meas result keeps only seven digits, 1 uV of the 1.1 V line, so the line is offset before it is read
meas tran gm_rest find v(bias_gm) at=49n
let gm_uv = (v(bias_gm) - gm_rest)*1e6

* vint step
meas tran int_end find gm_uv at=1049n
let dev_int = gm_uv - int_end
meas tran int_top max dev_int from=50n to=1049n
meas tran int_bottom min dev_int from=50n to=1049n
let kick_int = (int_top - int_bottom + abs(int_top + int_bottom))/2
let err_int = abs(dev_int) - 0.1*kick_int
meas tran t_int when err_int=0 fall=last from=50n to=1049n
meas tran area_int integ dev_int from=50n to=1049n
meas tran tune_int_before find itune_ua at=49n
meas tran tune_int_end find itune_ua at=1049n
meas tran tune_int_20n find itune_ua at=71n
let kick_int_mv = kick_int*1e-3
let settle_int_ns = t_int*1e9 - 50
let area_int_mv_ns = area_int*1e6
let tune_int_step_ua = tune_int_end - tune_int_before
let tune_int_lag_pct = 100*(tune_int_end - tune_int_20n)/tune_int_step_ua
print kick_int_mv settle_int_ns area_int_mv_ns tune_int_step_ua tune_int_lag_pct

* vprop step
meas tran prop_end find gm_uv at=2049n
let dev_prop = gm_uv - prop_end
meas tran prop_top max dev_prop from=1050n to=2049n
meas tran prop_bottom min dev_prop from=1050n to=2049n
let kick_prop = (prop_top - prop_bottom + abs(prop_top + prop_bottom))/2
let err_prop = abs(dev_prop) - 0.1*kick_prop
meas tran t_prop when err_prop=0 fall=last from=1050n to=2049n
meas tran area_prop integ dev_prop from=1050n to=2049n
meas tran tune_prop_end find itune_ua at=2049n
meas tran tune_prop_20n find itune_ua at=1071n
let kick_prop_mv = kick_prop*1e-3
let settle_prop_ns = t_prop*1e9 - 1050
let area_prop_mv_ns = area_prop*1e6
let tune_prop_step_ua = tune_prop_end - tune_int_end
let tune_prop_lag_pct = 100*(tune_prop_end - tune_prop_20n)/tune_prop_step_ua
print kick_prop_mv settle_prop_ns area_prop_mv_ns tune_prop_step_ua tune_prop_lag_pct

* bias_gm against vint at the loop's bandwidth
alter vint_step ac = 1
ac dec 20 1e5 1e9
let gain = abs(v(bias_gm))
meas ac follow_int_2m find gain at=2e6
let follow_int_2m_mv = follow_int_2m*40
print follow_int_2m_mv
.endc
.end
