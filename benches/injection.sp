* current injected at vprop: the tune current must follow gm_prop times Z_p, with nothing through gm_int
.include ../build/bias.spice
.include ../build/cp_prop.spice
.include ../build/cp_int.spice
.include ../build/gm_prop.spice
.include ../build/gm_int.spice
.include ../build/osc_core.spice

V25 vdd25 0 {vdd25}
V12 vdd12 0 {vdd}

* pumps idle at the nominal code
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vc4 c4 0 {vdd}
Vc3 c3 0 0
Vc2 c2 0 0
Vc1 c1 0 0
Vc0 c0 0 0
Vpre pre 0 0
Vcs1 cs1 0 0
Vcs0 cs0 0 0
Xbias vdd25 vdd12 0 bias_osc bias_gm bias_divider bias_buffer vbg bias
Rbd vdd25 bias_divider 30k
Rbb vdd25 bias_buffer 30k
Xcpp vdd12 0 up upb dn dnb c4 c3 c2 c1 c0 vprop vret cp_prop
Xcpi vdd12 0 up upb dn dnb c4 c3 c2 c1 c0 pre cs1 cs0 vcm vint cp_int
Xgmp vdd25 0 vprop vret bias_gm tune gm_prop
Xgmi vdd25 0 vint vcm bias_gm tune gm_int

* the tune current reaches the oscillator, held by start, through a meter
Vmeter tune itune 0
Vst st 0 {vdd}
Rst st start 1k
Xosc vdd25 0 itune bias_osc start r1 r2 r3 r4 osc_core

Iinj 0 vprop dc 0 ac 1

.control
set num_threads=1
ac dec 10 100k 100meg
let zp = v(vprop)-v(vret)
let gm_mag = 1000*mag(i(vmeter)/zp)
let zp_mag = mag(zp)/1000
let stray_mag = 1e6*mag((v(vint)-v(vcm))/zp)
meas ac gm_ma_per_v find gm_mag at=1e6
meas ac gm_ma_per_v_10m find gm_mag at=10e6
meas ac zp_kohm find zp_mag at=100e3
meas ac pole_hz when zp_mag=zp_kohm/sqrt(2) fall=1
meas ac stray_ppm find stray_mag at=1e6
meas ac stray_ppm_10m find stray_mag at=10e6
.endc
.end
