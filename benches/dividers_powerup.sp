divider power-up bench: div2_cml, cml2cmos and div_tspc from unpowered, N = 16, 18 and 20 side by side
.include ../build/div2_cml.spice
.include ../build/cml2cmos.spice
.include ../build/div_tspc.spice

.param fosc=2g quarter={0.25/fosc} fall=0.57 half={vdd/2}
.csparam quarter={quarter} half={half}

* supplies ramp up together in 2 ns
Vdiv vdd25 0 pwl(0 0 2n {vdd25})
Vconv vconv 0 pwl(0 0 2n {vdd})
Vtspc vtspc 0 pwl(0 0 2n {vdd})
Vlogic vlogic 0 pwl(0 0 2n {vdd})
Vhalf mid 0 {half}

* bias cell stand-in
* A constant-gm output is 20 uA at 27 C and goes with absolute temperature over the rppd sheet,
* so the reference voltage follows temper and drives a kit rppd.
Bptat ptat 0 V = 0.2584*(temper + 273.15)/300.15
XRptat ptat ptat_sense 0 rppd w=1u l=50u
Vptat ptat_sense 0 0
* The bias cell's outputs come up with vdd25.
Bbias16 bias16 0 I = i(vptat)*v(vdd25)/{vdd25}
Bbias18 bias18 0 I = i(vptat)*v(vdd25)/{vdd25}
Bbias20 bias20 0 I = i(vptat)*v(vdd25)/{vdd25}

* ramp2 and ramp4 stand-ins, one vbe below vdd25 at the reset level, running from 3 ns
XQlevel vdd25 vdd25 level 0 npn13G2 Nx=1
XRlevel level 0 0 rppd w=1u l=64u
XClevel level 0 cap_cmim w=25u l=25u
Vramp2 ramp2 level pulse(0 {-fall} {3n+0.2*quarter} {1.4*quarter} {quarter} {quarter} {4*quarter})
Vramp4 ramp4 level pulse(0 {-fall} {3n+2.2*quarter} {1.4*quarter} {quarter} {quarter} {4*quarter})

* Each chain has 10 fF of wire on its block-to-block nets and 5 fF on fb, which also drives three
* inverters of the kit's inv_1 size in place of the phase detector's input.

* N = 16
XRp16 ramp2 in16p 0 rppd w=1u l=3.62u
XRn16 ramp4 in16n 0 rppd w=1u l=3.62u
Xdiv16 vdd25 0 in16p in16n bias16 cml16p cml16n div2_cml
Cw16p cml16p 0 10f
Cw16n cml16n 0 10f
Xconv16 vconv 0 cml16p cml16n clk16 cml2cmos
Cw16c clk16 0 10f
Xtspc16 vtspc 0 clk16 0 0 fb16 div_tspc
XMn16a o16 fb16 0 0 sg13_lv_nmos w=0.74u l=0.13u
XMp16a o16 fb16 vlogic vlogic sg13_lv_pmos w=1.12u l=0.13u
XMn16b o16 fb16 0 0 sg13_lv_nmos w=0.74u l=0.13u
XMp16b o16 fb16 vlogic vlogic sg13_lv_pmos w=1.12u l=0.13u
XMn16c o16 fb16 0 0 sg13_lv_nmos w=0.74u l=0.13u
XMp16c o16 fb16 vlogic vlogic sg13_lv_pmos w=1.12u l=0.13u
Cw16f fb16 0 5f

* N = 18
XRp18 ramp2 in18p 0 rppd w=1u l=3.62u
XRn18 ramp4 in18n 0 rppd w=1u l=3.62u
Xdiv18 vdd25 0 in18p in18n bias18 cml18p cml18n div2_cml
Cw18p cml18p 0 10f
Cw18n cml18n 0 10f
Xconv18 vconv 0 cml18p cml18n clk18 cml2cmos
Cw18c clk18 0 10f
Xtspc18 vtspc 0 clk18 0 vlogic fb18 div_tspc
XMn18a o18 fb18 0 0 sg13_lv_nmos w=0.74u l=0.13u
XMp18a o18 fb18 vlogic vlogic sg13_lv_pmos w=1.12u l=0.13u
XMn18b o18 fb18 0 0 sg13_lv_nmos w=0.74u l=0.13u
XMp18b o18 fb18 vlogic vlogic sg13_lv_pmos w=1.12u l=0.13u
XMn18c o18 fb18 0 0 sg13_lv_nmos w=0.74u l=0.13u
XMp18c o18 fb18 vlogic vlogic sg13_lv_pmos w=1.12u l=0.13u
Cw18f fb18 0 5f

* N = 20
XRp20 ramp2 in20p 0 rppd w=1u l=3.62u
XRn20 ramp4 in20n 0 rppd w=1u l=3.62u
Xdiv20 vdd25 0 in20p in20n bias20 cml20p cml20n div2_cml
Cw20p cml20p 0 10f
Cw20n cml20n 0 10f
Xconv20 vconv 0 cml20p cml20n clk20 cml2cmos
Cw20c clk20 0 10f
Xtspc20 vtspc 0 clk20 vlogic 0 fb20 div_tspc
XMn20a o20 fb20 0 0 sg13_lv_nmos w=0.74u l=0.13u
XMp20a o20 fb20 vlogic vlogic sg13_lv_pmos w=1.12u l=0.13u
XMn20b o20 fb20 0 0 sg13_lv_nmos w=0.74u l=0.13u
XMp20b o20 fb20 vlogic vlogic sg13_lv_pmos w=1.12u l=0.13u
XMn20c o20 fb20 0 0 sg13_lv_nmos w=0.74u l=0.13u
XMp20c o20 fb20 vlogic vlogic sg13_lv_pmos w=1.12u l=0.13u
Cw20f fb20 0 5f

* The operating point is taken with every supply at zero, so no cell starts in a chosen state.

.control
set num_threads=1

* Supplies and ramps are up by 3 ns. The coupled gates of cml2cmos are kicked above vdd12 by the
* supply step and need up to 50 ns to return to their trip level, so counting starts at 80 ns.
setplot const
let period = 4*quarter
let settle = 80n
let tstop = settle + 82*period
let tstep = period/100
tran $&tstep $&tstop

* ratio: rising input crossings counted between rising fb edges
let count = length(time)
let t = time[1,count-1]
let after = t gt settle
let inhigh = v(in16p) gt v(in16n)
let inup = inhigh[1,count-1] gt inhigh[0,count-2]
foreach n 16 18 20
  let fbhigh = v(fb$n) gt v(mid)
  let fbup = fbhigh[1,count-1] gt fbhigh[0,count-2]
  let edges = fbup*after
  let periods = mean(edges)*length(t) - 1
  if periods < 2.5
    echo "error: fb at N = $n shows fewer than four edges after power-up"
    quit 1
  end
  let first = vecmin(t*edges + (1 - edges))
  let last = vecmax(t*edges)
  let window = (t ge first)*(t lt last)
  let ratio = mean(inup*window)*length(t)/periods
  echo "powerup_ratio_n{$n} = $&ratio"
end

.endc
.end
