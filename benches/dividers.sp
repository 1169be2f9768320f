divider chain bench: div2_cml, cml2cmos and div_tspc on ramp stand-ins, N = 16, 18 and 20 side by side
.include ../build/div2_cml.spice
.include ../build/cml2cmos.spice
.include ../build/div_tspc.spice

.param fosc=2g quarter={0.25/fosc} fall=0.57 half={vdd/2}
.csparam quarter={quarter} half={half}

Vdiv vdd25 0 {vdd25}
Vconv vconv 0 {vdd}
Vtspc vtspc 0 {vdd}
Vlogic vlogic 0 {vdd}
Vhalf mid 0 {half}

* bias cell stand-in
* A constant-gm output is 20 uA at 27 C and goes with absolute temperature over the rppd sheet,
* so the reference voltage follows temper and drives a kit rppd.
Bptat ptat 0 V = 0.2584*(temper + 273.15)/300.15
XRptat ptat ptat_sense 0 rppd w=1u l=50u
Vptat ptat_sense 0 0
Fbias16 bias16 0 Vptat 1
Fbias18 bias18 0 Vptat 1
Fbias20 bias20 0 Vptat 1

* ramp2 and ramp4 stand-ins, one vbe below vdd25 at the reset level
Vlevel vstand 0 {vdd25}
XQlevel vstand vstand level 0 npn13G2 Nx=1
Flevel level 0 Vptat 5
XClevel level 0 cap_cmim w=25u l=25u
Vramp2 ramp2 level pulse(0 {-fall} {0.2*quarter} {1.4*quarter} {quarter} {quarter} {4*quarter})
Vramp4 ramp4 level pulse(0 {-fall} {2.2*quarter} {1.4*quarter} {quarter} {quarter} {4*quarter})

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

* starting state
* The dynamic TSPC nodes float at a dc operating point, so the clock and the cell outputs are
* given a state; the chain must divide from it without a reset.
.ic v(clk16)=0 v(xtspc16.div1_b)={vdd} v(xtspc16.div2_b)={vdd} v(xtspc16.div3_b)={vdd}
.ic v(xtspc16.mod1)=0 v(xtspc16.mod2)=0 v(xtspc16.mod3)=0
.ic v(clk18)=0 v(xtspc18.div1_b)={vdd} v(xtspc18.div2_b)={vdd} v(xtspc18.div3_b)={vdd}
.ic v(xtspc18.mod1)=0 v(xtspc18.mod2)=0 v(xtspc18.mod3)=0
.ic v(clk20)=0 v(xtspc20.div1_b)={vdd} v(xtspc20.div2_b)={vdd} v(xtspc20.div3_b)={vdd}
.ic v(xtspc20.mod1)=0 v(xtspc20.mod2)=0 v(xtspc20.mod3)=0

.control
set num_threads=1

set tags = ( 1500 2000 2800 )
let index = 1
foreach f 1.5e9 2e9 2.8e9
  set tag = $tags[$&index]
  alterparam fosc=$f
  reset
  setplot const

  * 25 input periods to settle, then four periods of fb at N = 20
  let period = 4*quarter
  let settle = 25*period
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
      echo "error: fb at N = $n shows fewer than four edges at $tag MHz"
      quit 1
    end
    let first = vecmin(t*edges + (1 - edges))
    let last = vecmax(t*edges)
    let window = (t ge first)*(t lt last)
    let ratio = mean(inup*window)*length(t)/periods
    echo "ratio_n{$n}_f{$tag} = $&ratio"
  end

  * fb edges at N = 20, between 10 and 90 % of vdd
  let t0 = time[0,count-2]
  let y = v(fb20)
  let y0 = y[0,count-2]
  let y1 = y[1,count-1]
  let slope = (y1 - y0) + (y1 eq y0)
  let low = 0.2*half
  let high = 1.8*half
  let cross = (t0 gt settle)*(y0 lt low)*(y1 ge low)
  let rise_start = vecmin((t0 + (low - y0)*(t - t0)/slope)*cross + (1 - cross))
  let cross = (t0 gt rise_start)*(y0 lt high)*(y1 ge high)
  let rise_end = vecmin((t0 + (high - y0)*(t - t0)/slope)*cross + (1 - cross))
  let cross = (t0 gt settle)*(y0 gt high)*(y1 le high)
  let fall_start = vecmin((t0 + (high - y0)*(t - t0)/slope)*cross + (1 - cross))
  let cross = (t0 gt fall_start)*(y0 gt low)*(y1 le low)
  let fall_end = vecmin((t0 + (low - y0)*(t - t0)/slope)*cross + (1 - cross))
  if rise_end > tstop or fall_end > tstop
    echo "error: no full fb edge at $tag MHz"
    quit 1
  end
  let fb_rise = (rise_end - rise_start)*1e12
  let fb_fall = (fall_end - fall_start)*1e12

  * clock duty at N = 16 and supply currents per instance
  let late = time gt settle
  let span = tstop - settle
  let duty = integ((v(clk16) gt v(mid))*late)[count-1]/span*100
  let idd25 = -integ(i(vdiv)*late)[count-1]/span/3*1e6
  let iddconv = -integ(i(vconv)*late)[count-1]/span/3*1e6
  let iddtspc = -integ(i(vtspc)*late)[count-1]/span/3*1e6
  echo "fb_rise_ps_f{$tag} = $&fb_rise"
  echo "fb_fall_ps_f{$tag} = $&fb_fall"
  echo "clk_duty_pct_f{$tag} = $&duty"
  echo "idd25_div2_ua_f{$tag} = $&idd25"
  echo "idd12_conv_ua_f{$tag} = $&iddconv"
  echo "idd12_tspc_ua_f{$tag} = $&iddtspc"
  let index = index + 1
end

.endc
.end
