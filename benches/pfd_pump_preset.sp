Integral pump presets
.include ../build/cp_int.spice

Vdd vdd 0 {vdd}
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vc4 code4 0 {vdd}
Vc3 code3 0 0
Vc2 code2 0 0
Vc1 code1 0 0
Vc0 code0 0 0

* low from 10 ns, high from 510 ns, released at 1010 ns, middle from 1100 ns
Vpre preset 0 pwl(0 0 10n 0 10.1n {vdd} 1010n {vdd} 1010.1n 0 1100n 0 1100.1n {vdd})
Vs1 cal_sel1 0 pwl(0 0 510n 0 510.1n {vdd} 1050n {vdd} 1050.1n 0)
Vs0 cal_sel0 0 pwl(0 {vdd} 510n {vdd} 510.1n 0)

Xcpi vdd 0 up upb dn dnb code4 code3 code2 code1 code0 preset cal_sel1 cal_sel0 vcm vint cp_int
Cw_vint vint 0 16f
Cw_vcm vcm 0 16f
Vtail tail 0 {vdd}
XGi1 tail vint tail tail sg13_lv_pmos w=40u l=0.35u ng=8
XGi2 tail vcm tail tail sg13_lv_pmos w=40u l=0.35u ng=8
.ic v(vint)=0.9

.control
set num_threads=1
tran 1n 1600n
meas tran vsupply find v(vdd) at=500n
meas tran vlow find v(vint) at=505n
meas tran vhigh find v(vint) at=1005n
meas tran vmid find v(vint) at=1595n
meas tran vref find v(vcm) at=1595n
let preset_low_err_mv = (vlow - 0.375*vsupply)*1e3
let preset_high_err_mv = (vhigh - 0.625*vsupply)*1e3
let preset_mid_err_mv = (vmid - vref)*1e3
let vcm_err_mv = (vref - vsupply/2)*1e3
echo "preset_low_err_mv = $&preset_low_err_mv"
echo "preset_high_err_mv = $&preset_high_err_mv"
echo "preset_mid_err_mv = $&preset_mid_err_mv"
echo "vcm_err_mv = $&vcm_err_mv"

* time to within 1 mV, from 0.9 V to the low level and from low to high
let near_low = vlow + 1m
let near_high = vhigh - 1m
meas tran tlow when v(vint)=$&near_low fall=1 from=10n
meas tran thigh when v(vint)=$&near_high rise=1 from=510n
let preset_settle_low_ns = (tlow - 10.1n)*1e9
let preset_settle_ns = (thigh - 510.1n)*1e9
echo "preset_settle_low_ns = $&preset_settle_low_ns"
echo "preset_settle_ns = $&preset_settle_ns"

meas tran ion avg i(vdd) from=400n to=500n
meas tran ioff avg i(vdd) from=1020n to=1090n
let preset_ua = -ion*1e6
let idle_ua = -ioff*1e6
echo "preset_ua = $&preset_ua"
echo "idle_ua = $&idle_ua"
.endc
.end
