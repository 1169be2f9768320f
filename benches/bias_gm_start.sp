* bias cell start-up: fast and slow supply ramps, and release from forced zero and overdriven states
.include ../build/bias.spice
v12 vdd12 0 {vdd}

* supply ramps over 10 ns and 1 ms
* they start from 1 mV because the operating point at exactly zero supply gives NaN in the thermal nodes
vfast vdd25_fast 0 pwl(0 1m 10n {vdd25})
vslow vdd25_slow 0 pwl(0 1m 1m {vdd25})
vheld vdd25_held 0 {vdd25}

xfast vdd25_fast vdd12 0 fast_rest fast_gm fast_rest fast_rest fast_vbg bias
xslow vdd25_slow vdd12 0 slow_rest slow_gm slow_rest slow_rest slow_vbg bias
xzero vdd25_held vdd12 0 zero_rest zero_gm zero_rest zero_rest zero_vbg bias
xover vdd25_held vdd12 0 over_rest over_gm over_rest over_rest over_vbg bias

* consumers, the pmos diodes of both transconductors on bias_gm with their 8 pF caps, and one diode for the
* other three
vfast_gm fast_gm_pin fast_gm 0
xrfast_gm vdd25_fast fast_gm_src 0 rppd w=2u l=77u
xmfast_gm fast_gm_pin fast_gm_pin fast_gm_src vdd25_fast sg13_hv_pmos w=80u l=1u ng=8
xcfast_int vdd25_fast fast_gm_pin cap_cmim w=75u l=75u
xcfast_prop vdd25_fast fast_gm_pin cap_cmim w=75u l=75u
xrfast_rest vdd25_fast fast_rest_src 0 rppd w=3u l=77u
xmfast_rest fast_rest fast_rest fast_rest_src vdd25_fast sg13_hv_pmos w=120u l=1u ng=12

vslow_gm slow_gm_pin slow_gm 0
xrslow_gm vdd25_slow slow_gm_src 0 rppd w=2u l=77u
xmslow_gm slow_gm_pin slow_gm_pin slow_gm_src vdd25_slow sg13_hv_pmos w=80u l=1u ng=8
xcslow_int vdd25_slow slow_gm_pin cap_cmim w=75u l=75u
xcslow_prop vdd25_slow slow_gm_pin cap_cmim w=75u l=75u
xrslow_rest vdd25_slow slow_rest_src 0 rppd w=3u l=77u
xmslow_rest slow_rest slow_rest slow_rest_src vdd25_slow sg13_hv_pmos w=120u l=1u ng=12

vzero_gm zero_gm_pin zero_gm 0
xrzero_gm vdd25_held zero_gm_src 0 rppd w=2u l=77u
xmzero_gm zero_gm_pin zero_gm_pin zero_gm_src vdd25_held sg13_hv_pmos w=80u l=1u ng=8
xczero_int vdd25_held zero_gm_pin cap_cmim w=75u l=75u
xczero_prop vdd25_held zero_gm_pin cap_cmim w=75u l=75u
xrzero_rest vdd25_held zero_rest_src 0 rppd w=3u l=77u
xmzero_rest zero_rest zero_rest zero_rest_src vdd25_held sg13_hv_pmos w=120u l=1u ng=12

vover_gm over_gm_pin over_gm 0
xrover_gm vdd25_held over_gm_src 0 rppd w=2u l=77u
xmover_gm over_gm_pin over_gm_pin over_gm_src vdd25_held sg13_hv_pmos w=80u l=1u ng=8
xcover_int vdd25_held over_gm_pin cap_cmim w=75u l=75u
xcover_prop vdd25_held over_gm_pin cap_cmim w=75u l=75u
xrover_rest vdd25_held over_rest_src 0 rppd w=3u l=77u
xmover_rest over_rest over_rest over_rest_src vdd25_held sg13_hv_pmos w=120u l=1u ng=12

* held states, xzero with its mirror off and its pair cut off, xover with its mirror gate at ground
.ic v(xzero.pgate)={vdd25} v(xzero.vbe1)=0 v(xzero.ngate)=0 v(xover.pgate)=0

* gear, because trap rings from step to step on the long steps of the slow ramp
.option method=gear

.control
set num_threads=1
tran 100n 1.3m
let i_zero_start_ua = i(vzero_gm)[0]*1e6
let i_over_start_ua = i(vover_gm)[0]*1e6
print i_zero_start_ua i_over_start_ua
let i_fast = i(vfast_gm)
let i_slow = i(vslow_gm)
let i_zero = i(vzero_gm)
let i_over = i(vover_gm)
meas tran i_fast_end find i_fast at=1.3m
meas tran i_slow_end find i_slow at=1.3m
meas tran i_zero_end find i_zero at=1.3m
meas tran i_over_end find i_over at=1.3m
meas tran vbg_fast_v find v(fast_vbg) at=1.3m
meas tran vbg_slow_v find v(slow_vbg) at=1.3m

* settling time, the last entry of each bias_gm current into a 2 % band around the current of xover
* xover settles without the start-up circuit, and a cell that never starts leaves its measure failed
let band = 0.02*i_over_end
let err_fast = abs(i_fast - i_over_end) - band
let err_slow = abs(i_slow - i_over_end) - band
let err_zero = abs(i_zero - i_over_end) - band
let err_over = abs(i_over - i_over_end) - band
meas tran t_fast when err_fast=0 fall=last
meas tran t_slow when err_slow=0 fall=last
meas tran t_zero when err_zero=0 fall=last
meas tran t_over when err_over=0 fall=last
let start_fast_ns = t_fast*1e9
let start_slow_us = t_slow*1e6
meas tran start_slow_vdd_v find v(vdd25_slow) at=t_slow
let start_zero_ns = t_zero*1e9
let start_over_ns = t_over*1e9
let i_gm_fast_ua = i_fast_end*1e6
let i_gm_slow_ua = i_slow_end*1e6
let i_gm_zero_ua = i_zero_end*1e6
let i_gm_over_ua = i_over_end*1e6
print start_fast_ns start_slow_us start_zero_ns start_over_ns
let dev_fast = abs(i_fast_end - i_over_end)
let dev_slow = abs(i_slow_end - i_over_end)
let dev_zero = abs(i_zero_end - i_over_end)
let dev_most = (dev_fast + dev_slow + abs(dev_fast - dev_slow))/2
let dev_most = (dev_most + dev_zero + abs(dev_most - dev_zero))/2
let start_spread_pct = 100*dev_most/i_over_end
print i_gm_fast_ua i_gm_slow_ua i_gm_zero_ua i_gm_over_ua vbg_fast_v vbg_slow_v start_spread_pct
.endc
.end
