buffer bench: buf_cml on ramp stand-ins at 1.5, 2.1 and 2.8 GHz into 100 fF per side
.include ../build/buf_cml.spice

.param t1g5={1/1.5g} t2g1={1/2.1g} t2g8={1/2.8g} fall=0.57
.csparam t1g5={t1g5} t2g1={t2g1} t2g8={t2g8}

Vsupply vdd25 0 {vdd25}

* bias cell stand-in
* The constant-gm bias gives 20 uA at 27 C, going with absolute temperature over the rppd sheet,
* so a temperature-scaled voltage across a kit rppd sets it.
Bptat ptat 0 V = 0.2584*(temper + 273.15)/300.15
XRptat ptat ptat_sense 0 rppd w=1u l=50u
Vptat ptat_sense 0 0
Fb1g5 bias1g5 0 Vptat 1
Fb2g1 bias2g1 0 Vptat 1
Fb2g8 bias2g8 0 Vptat 1

* ramp reset level, one vbe below vdd25
* The base resistor keeps the operating point solver from stalling on this diode at the slow-cold crossing.
XQlevel vdd25 level_base level 0 npn13G2 Nx=1
XRlevel_base vdd25 level_base 0 rppd w=1u l=20u
XRlevel level 0 0 rppd w=0.5u l=67u
XClevel level 0 cap_cmim w=25u l=25u

* ramp1 and ramp3 stand-ins
Vr1g5p r1g5p level PWL(0 0 {0.15*t1g5} 0 {0.5*t1g5} {-fall} {0.75*t1g5} {-fall} {t1g5} 0) r=0
Vr1g5n r1g5n level PWL(0 {-fall} {0.25*t1g5} {-fall} {0.5*t1g5} 0 {0.65*t1g5} 0 {t1g5} {-fall}) r=0
Vr2g1p r2g1p level PWL(0 0 {0.15*t2g1} 0 {0.5*t2g1} {-fall} {0.75*t2g1} {-fall} {t2g1} 0) r=0
Vr2g1n r2g1n level PWL(0 {-fall} {0.25*t2g1} {-fall} {0.5*t2g1} 0 {0.65*t2g1} 0 {t2g1} {-fall}) r=0
Vr2g8p r2g8p level PWL(0 0 {0.15*t2g8} 0 {0.5*t2g8} {-fall} {0.75*t2g8} {-fall} {t2g8} 0) r=0
Vr2g8n r2g8n level PWL(0 {-fall} {0.25*t2g8} {-fall} {0.5*t2g8} 0 {0.65*t2g8} 0 {t2g8} {-fall}) r=0
XRs1g5p r1g5p in1g5p 0 rppd w=1u l=3.62u
XRs1g5n r1g5n in1g5n 0 rppd w=1u l=3.62u
XRs2g1p r2g1p in2g1p 0 rppd w=1u l=3.62u
XRs2g1n r2g1n in2g1n 0 rppd w=1u l=3.62u
XRs2g8p r2g8p in2g8p 0 rppd w=1u l=3.62u
XRs2g8n r2g8n in2g8n 0 rppd w=1u l=3.62u

* buffers under test
Vdd1g5 vdd25 vdd1g5 0
Vdd2g1 vdd25 vdd2g1 0
Vdd2g8 vdd25 vdd2g8 0
X1g5 vdd1g5 0 in1g5p in1g5n bias1g5 out1g5p out1g5n buf_cml
X2g1 vdd2g1 0 in2g1p in2g1n bias2g1 out2g1p out2g1n buf_cml
X2g8 vdd2g8 0 in2g8p in2g8n bias2g8 out2g8p out2g8n buf_cml

* 100 fF loads
XC1g5p out1g5p 0 cap_cmim w=8.11u l=8.11u
XC1g5n out1g5n 0 cap_cmim w=8.11u l=8.11u
XC2g1p out2g1p 0 cap_cmim w=8.11u l=8.11u
XC2g1n out2g1n 0 cap_cmim w=8.11u l=8.11u
XC2g8p out2g8p 0 cap_cmim w=8.11u l=8.11u
XC2g8n out2g8n 0 cap_cmim w=8.11u l=8.11u

* operating point start
* Without it the solve starts from zero and the hbt self-heating sends it into gmin stepping.
.nodeset v(level)={vdd25-0.8}
.nodeset v(x1g5.lim_top)={vdd25-0.8} v(x1g5.tail_bias)=0.95 v(x1g5.ref_in)=1.7
.nodeset v(x2g1.lim_top)={vdd25-0.8} v(x2g1.tail_bias)=0.95 v(x2g1.ref_in)=1.7
.nodeset v(x2g8.lim_top)={vdd25-0.8} v(x2g8.tail_bias)=0.95 v(x2g8.ref_in)=1.7

.control
set num_threads=1
* the coupling capacitors settle in about 10 ns, so only the last three periods are measured
tran 0.5p 16n 0 1.5p

foreach band 1g5 2g1 2g8
  foreach name vmax vmin tlo thi tlo2 thi2 tr1 tf1 tr2 tf2 tr3 isupply
    let $name = 1e99
  end
  let from = 16n - 3*t$band
  let vd = v(out{$band}p) - v(out{$band}n)
  meas tran vmax max vd from=$&from to=16n
  meas tran vmin min vd from=$&from to=16n

  * rise and fall between 20 and 80 % of the differential swing
  let lo = vmin + 0.2*(vmax - vmin)
  let hi = vmin + 0.8*(vmax - vmin)
  meas tran tlo when vd=$&lo rise=1 td=$&from
  meas tran thi when vd=$&hi rise=1 td=$&tlo
  meas tran tlo2 when vd=$&hi fall=1 td=$&from
  meas tran thi2 when vd=$&lo fall=1 td=$&tlo2

  meas tran tr1 when vd=0 rise=1 td=$&from
  meas tran tf1 when vd=0 fall=1 td=$&tr1
  meas tran tr2 when vd=0 rise=1 td=$&tf1
  meas tran tf2 when vd=0 fall=1 td=$&tr2
  meas tran tr3 when vd=0 rise=1 td=$&tf2
  meas tran isupply avg i(vdd$band) from=$&from to=16n

  foreach name vmax vmin tlo thi tlo2 thi2 tr1 tf1 tr2 tf2 tr3 isupply
    if $name > 1e98
      echo "error: measure $name failed at $band"
      quit 1
    end
  end
  let swing = (vmax - vmin)/2*1e3
  let trise = (thi - tlo)*1e12
  let tfall = (thi2 - tlo2)*1e12
  let duty = (tf1 - tr1 + tf2 - tr2)/(tr3 - tr1)*100
  let idd = isupply*1e3
  echo "swing_{$band}_mv = $&swing"
  echo "trise_{$band}_ps = $&trise"
  echo "tfall_{$band}_ps = $&tfall"
  echo "duty_{$band}_pct = $&duty"
  echo "idd_{$band}_ma = $&idd"
end

* largest npn collector-emitter voltage at 2.1 GHz, start-up included
set collectors = ( x2g1.ref_c x2g1.lim_top x2g1.tail_lim x2g1.tail_drv x2g1.lim_n x2g1.lim_p vdd2g1 x2g1.base_bias x2g1.sink_c out2g1n out2g1p )
set emitters = ( ref_e tail_bias lim_e drv_e tail_lim tail_lim lim_top sink_c sink_e tail_drv tail_drv )
let vce_max_v = 0
let index = 1
while index <= 11
  let vce = vecmax(v($collectors[$&index]) - v(x2g1.$emitters[$&index]))
  if vce > vce_max_v
    let vce_max_v = vce
  end
  let index = index + 1
end
echo "vce_max_v = $&vce_max_v"
.endc
.end
