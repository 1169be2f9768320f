Pump currents, code transfer and Icp R_p
.include ../build/cp_prop.spice
.include ../build/cp_int.spice

Vdd vdd 0 {vdd}
Vhi hi 0 {vdd}
Vpre preset 0 0
Vs1 cal_sel1 0 0
Vs0 cal_sel0 0 0

* code, 16 unless stepped below
Vc4 code4 0 {vdd}
Vc3 code3 0 0
Vc2 code2 0 0
Vc1 code1 0 0
Vc0 code0 0 0

* outputs forced, every pump through its own ammeter
Vint vint 0 {vdd/2}
Vprop vprop 0 {vdd/2}
Vret vret 0 {vdd/2}
Viu vint iu 0
Vid vint id 0
Vio vint io 0
Vpu vprop pu 0
Vpd vprop pd 0
Vpo vprop po 0

* held up, held down, idle
Xiu vdd 0 hi 0 0 hi code4 code3 code2 code1 code0 preset cal_sel1 cal_sel0 cmu iu cp_int
Xid vdd 0 0 hi hi 0 code4 code3 code2 code1 code0 preset cal_sel1 cal_sel0 cmd id cp_int
Xio vdd 0 0 hi 0 hi code4 code3 code2 code1 code0 preset cal_sel1 cal_sel0 vcm io cp_int
Xpu vdd 0 hi 0 0 hi code4 code3 code2 code1 code0 pu vret cp_prop
Xpd vdd 0 0 hi hi 0 code4 code3 code2 code1 code0 pd vret cp_prop
Xpo vdd 0 0 hi 0 hi code4 code3 code2 code1 code0 po vret cp_prop

* proportional pump into its own filter, held up and held down
Xru vdd 0 hi 0 0 hi code4 code3 code2 code1 code0 vpu vru cp_prop
Xrd vdd 0 0 hi hi 0 code4 code3 code2 code1 code0 vpd vrd cp_prop

.control
set num_threads=1
op
let vsupply = v(vdd)
let half = vsupply/2

* nominal code at mid-rail
let cpi_up_ua = -(i(viu) - i(vio))*1e6
let cpi_dn_ua = (i(vid) - i(vio))*1e6
let cpp_up_ua = -(i(vpu) - i(vpo))*1e6
let cpp_dn_ua = (i(vpd) - i(vpo))*1e6
let icp_rp_v = ((v(vpu) - v(vru)) - (v(vpd) - v(vrd)))/2
let icp_rp_share = icp_rp_v/vsupply
let vcm_err_mv = (v(vcm) - half)*1e3
echo "cpi_up_ua = $&cpi_up_ua"
echo "cpi_dn_ua = $&cpi_dn_ua"
echo "cpp_up_ua = $&cpp_up_ua"
echo "cpp_dn_ua = $&cpp_dn_ua"
echo "icp_rp_v = $&icp_rp_v"
echo "icp_rp_share = $&icp_rp_share"
echo "vcm_err_mv = $&vcm_err_mv"
let cpi_nominal = (cpi_up_ua + cpi_dn_ua)/2
let cpp_nominal = (cpp_up_ua + cpp_dn_ua)/2
set cpi_mid = ( "$&cpi_up_ua" "$&cpi_dn_ua" )
set cpp_mid = ( "$&cpp_up_ua" "$&cpp_dn_ua" )
set cpi_n = "$&cpi_nominal"
set cpp_n = "$&cpp_nominal"
set vs = "$&vsupply"
let low = half - 0.2
let high = half + 0.2
set low = "$&low"
set high = "$&high"

* integral pump over vint from 0.3 to 0.9 V
dc vint 0.3 0.9 0.05
let up = -(i(viu) - i(vio))*1e6
let dn = (i(vid) - i(vio))*1e6
let cpi_match_pct = vecmax(abs(up - dn)/(up + dn))*200
let cpi_flat_pct = max(vecmax(abs(up/$cpi_mid[1] - 1)), vecmax(abs(dn/$cpi_mid[2] - 1)))*100
echo "cpi_match_pct = $&cpi_match_pct"
echo "cpi_flat_pct = $&cpi_flat_pct"

* proportional pump within 0.2 V of vret
dc vprop $low $high 0.05
let up = -(i(vpu) - i(vpo))*1e6
let dn = (i(vpd) - i(vpo))*1e6
let cpp_match_pct = vecmax(abs(up - dn)/(up + dn))*200
let cpp_flat_pct = max(vecmax(abs(up/$cpp_mid[1] - 1)), vecmax(abs(dn/$cpp_mid[2] - 1)))*100
echo "cpp_match_pct = $&cpp_match_pct"
echo "cpp_flat_pct = $&cpp_flat_pct"

* code transfer against (16 + code)/32 of the code 16 current
set cpi_last = 0
set cpp_last = 0
set cpi_err = 0
set cpp_err = 0
set cpi_step = 2
set cpp_step = 2
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let b4 = floor($code/16)
  let b3 = floor($code/8) - 2*floor($code/16)
  let b2 = floor($code/4) - 2*floor($code/8)
  let b1 = floor($code/2) - 2*floor($code/4)
  let b0 = $code - 2*floor($code/2)
  alter vc4 = b4*$vs
  alter vc3 = b3*$vs
  alter vc2 = b2*$vs
  alter vc1 = b1*$vs
  alter vc0 = b0*$vs
  op
  let ideal = (16 + $code)/32
  let ri = -(i(viu) - i(vid))/2*1e6/$cpi_n
  let rp = -(i(vpu) - i(vpd))/2*1e6/$cpp_n
  let ei = max($cpi_err, abs(ri - ideal)*100)
  let ep = max($cpp_err, abs(rp - ideal)*100)
  set cpi_err = "$&ei"
  set cpp_err = "$&ep"
  if $code gt 0
    let si = min($cpi_step, (ri - $cpi_last)*32)
    let sp = min($cpp_step, (rp - $cpp_last)*32)
    set cpi_step = "$&si"
    set cpp_step = "$&sp"
  end
  if $code eq 0
    set cpi_r0 = "$&ri"
    set cpp_r0 = "$&rp"
  end
  set cpi_last = "$&ri"
  set cpp_last = "$&rp"
end

let cpi_code0_ratio = $cpi_r0
let cpi_code31_ratio = $cpi_last
let cpi_code_err_pct = $cpi_err
let cpi_step_min_lsb = $cpi_step
let cpp_code0_ratio = $cpp_r0
let cpp_code31_ratio = $cpp_last
let cpp_code_err_pct = $cpp_err
let cpp_step_min_lsb = $cpp_step
echo "cpi_code0_ratio = $&cpi_code0_ratio"
echo "cpi_code31_ratio = $&cpi_code31_ratio"
echo "cpi_code_err_pct = $&cpi_code_err_pct"
echo "cpi_step_min_lsb = $&cpi_step_min_lsb"
echo "cpp_code0_ratio = $&cpp_code0_ratio"
echo "cpp_code31_ratio = $&cpp_code31_ratio"
echo "cpp_code_err_pct = $&cpp_code_err_pct"
echo "cpp_step_min_lsb = $&cpp_step_min_lsb"
.endc
.end
