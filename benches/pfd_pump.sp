Phase detector and both pumps at lock
.param toff=0 vsel=0
.include ../build/pfd.spice
.include ../build/cp_prop.spice
.include ../build/cp_int.spice

* one supply per cell
Vpfd vdd_pfd 0 {vdd}
Vcpp vdd_cpp 0 {vdd}
Vcpi vdd_cpi 0 {vdd}

* clocks, fb late by toff
Vref ref_src 0 pulse(0 {vdd} 1n 50p 50p 4.95n 10n)
Vfb fb_src 0 pulse(0 {vdd} {1n+toff} 50p 50p 4.95n 10n)
XRref ref_src ref 0 rppd w=1u l=1.1u b=0
XRfb fb_src fb 0 rppd w=1u l=1.1u b=0
Cw_fb fb 0 20f

* enable rises after the operating point, so both flops start reset
Ven enable 0 pwl(0 0 0.5n 0 0.6n {vdd})

* code 16, no preset
Vc4 code4 0 {vdd}
Vc3 code3 0 0
Vc2 code2 0 0
Vc1 code1 0 0
Vc0 code0 0 0
Vpre preset 0 0
Vs1 cal_sel1 0 0
Vs0 cal_sel0 0 0

Xpfd vdd_pfd 0 ref fb enable up upb dn dnb pfd
Cw_up up 0 10f
Cw_upb upb 0 10f
Cw_dn dn 0 10f
Cw_dnb dnb 0 10f
Xcpp vdd_cpp 0 up upb dn dnb code4 code3 code2 code1 code0 vprop vret cp_prop
Xcpi vdd_cpi 0 up upb dn dnb code4 code3 code2 code1 code0 preset cal_sel1 cal_sel0 vcm vint cp_int
Cw_vprop vprop 0 12f
Cw_vret vret 0 12f
Cw_vint vint 0 16f
Cw_vcm vcm 0 16f

* input devices of gm_prop and gm_int
Vtail tail 0 {vdd}
XGp1 tail vprop tail tail sg13_lv_pmos w=40u l=0.35u ng=8
XGp2 tail vret tail tail sg13_lv_pmos w=40u l=0.35u ng=8
XGi1 tail vint tail tail sg13_lv_pmos w=40u l=0.35u ng=8
XGi2 tail vcm tail tail sg13_lv_pmos w=40u l=0.35u ng=8

* vint starts at vcm unless vsel is set
.ic v(vint)={vsel == 0 ? vdd/2 : vsel}

.control
set num_threads=1

* offset search at vcm, 0.3 V and 0.9 V
set offsets = ( )
foreach vs 0 0.3 0.9
  alterparam vsel = $vs
  alterparam toff = -40p
  reset
  tran 10p 61n
  meas tran va find v(vint) at=20.5n
  meas tran vb find v(vint) at=60.5n
  let early = vb - va
  set early_s = "$&early"
  alterparam toff = 40p
  reset
  tran 10p 61n
  meas tran va find v(vint) at=20.5n
  meas tran vb find v(vint) at=60.5n
  let late = vb - va
  let slope = (late - $early_s)/80p
  if slope le 0
    echo "Error: the integral pump does not respond to the fb offset"
    quit 1
  end
  * zero net charge per cycle
  let lag = -40p - $early_s/slope
  set offsets = ( $offsets "$&lag" )
  if $vs = 0
    * detector gain with the nominal 60 pF
    let gain = slope*60e-12/4*1e6
    set gain_s = "$&gain"
    set slope_s = "$&slope"
  end
end

* locked state at vcm
alterparam vsel = 0
alterparam toff = $offsets[1]
reset
tran 10p 61n
meas tran va find v(vint) at=20.5n
meas tran vb find v(vint) at=60.5n
let spe_mid_ps = ($offsets[1] - (vb - va)/$slope_s)*1e12
let spe_low_ps = $offsets[2]*1e12
let spe_high_ps = $offsets[3]*1e12
let spe_ps = max(abs(spe_mid_ps), max(abs(spe_low_ps), abs(spe_high_ps)))
let pd_gain_ua = $gain_s
echo "spe_ps = $&spe_ps"
echo "spe_mid_ps = $&spe_mid_ps"
echo "spe_low_ps = $&spe_low_ps"
echo "spe_high_ps = $&spe_high_ps"
echo "pd_gain_ua = $&pd_gain_ua"

* timing
meas tran vsupply find v(vdd_pfd) at=20n
let half = vsupply/2
meas tran tup trig v(ref) val=$&half rise=3 targ v(up) val=$&half rise=3
meas tran tdn trig v(fb) val=$&half rise=3 targ v(dn) val=$&half rise=3
meas tran wup trig v(up) val=$&half rise=3 targ v(up) val=$&half fall=3
meas tran wdn trig v(dn) val=$&half rise=3 targ v(dn) val=$&half fall=3
let skew_ps = (tdn - tup)*1e12
let reset_ps = min(wup, wdn)*1e12
echo "skew_ps = $&skew_ps"
echo "reset_ps = $&reset_ps"

* 100 MHz ripple
let p = v(vprop) - v(vret)
meas tran p0 find p at=20.5n
meas tran p1 find p at=60.5n
let pd = p - p0 - (p1 - p0)*(time - 20.5n)/40n
let pc = pd*cos(2*pi*1e8*time)
let ps = pd*sin(2*pi*1e8*time)
meas tran pcos integ pc from=20.5n to=60.5n
meas tran psin integ ps from=20.5n to=60.5n
let ripple_prop_mv = 2*sqrt(pcos^2 + psin^2)/40n*1e3

meas tran i0 find v(vint) at=20.5n
meas tran i1 find v(vint) at=60.5n
let id = v(vint) - i0 - (i1 - i0)*(time - 20.5n)/40n
let ic = id*cos(2*pi*1e8*time)
let is = id*sin(2*pi*1e8*time)
meas tran icos integ ic from=20.5n to=60.5n
meas tran isin integ is from=20.5n to=60.5n
let ripple_int_mv = 2*sqrt(icos^2 + isin^2)/40n*1e3
echo "ripple_prop_mv = $&ripple_prop_mv"
echo "ripple_int_mv = $&ripple_int_mv"

* supply current
meas tran ipfd avg i(vpfd) from=20.5n to=60.5n
meas tran icpp avg i(vcpp) from=20.5n to=60.5n
meas tran icpi avg i(vcpi) from=20.5n to=60.5n
let idd_pfd_ua = -ipfd*1e6
let idd_cpp_ua = -icpp*1e6
let idd_cpi_ua = -icpi*1e6
let idd12_ua = idd_pfd_ua + idd_cpp_ua + idd_cpi_ua
echo "idd_pfd_ua = $&idd_pfd_ua"
echo "idd_cpp_ua = $&idd_cpp_ua"
echo "idd_cpi_ua = $&idd_cpi_ua"
echo "idd12_ua = $&idd12_ua"
.endc
.end
