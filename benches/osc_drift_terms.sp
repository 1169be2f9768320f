* oscillator drift terms at fixed codes with temperature-flat currents (diagnostic, not a product bench)
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include ../build/osc_core.spice
.include ../build/band_bank.spice
.include ../build/div2_cml.spice
.include ../build/buf_cml.spice
.include ../build/bias.spice

* supplies
V25 vdd25 0 2.5
V12 vdd12 0 1.2

* ideal, temperature-flat currents stand in for the tune path and the level bias
Itune vdd25 itune 400u
Ilevel bias_osc 0 20.3u

* divider and buffer tails from the bias cell; they only load the ramps
Xbias vdd25 vdd12 0 unused bias_gm bias_divider bias_buffer vbg bias
Iunused vdd25 unused 20u

* band 4
Vb2 band2 0 1.2
Vb0 band0 0 0
Vb1 band1 0 0
Vb3 band3 0 0

Vst st 0 pwl 0 1.2 0.5n 1.2 0.55n 0
Rst st start 1k

Xosc vdd25 0 itune bias_osc start ramp1 ramp2 ramp3 ramp4 osc_core
Xbank vdd25 0 ramp1 ramp2 ramp3 ramp4 band3 band2 band1 band0 band_bank
Xdiv vdd25 0 ramp2 ramp4 bias_divider dp dn div2_cml
Xbuf vdd25 0 ramp1 ramp3 bias_buffer outp outn buf_cml
Cop outp 0 100f
Con outn 0 100f

.option rshunt=1e10 reltol=1e-4 method=gear
.control
set num_threads=1
foreach t -40 27 125
  option temp=$t
  tran 2.5p 12n
  let out = v(ramp1) - v(ramp3)
  let levels = v(vdd25) - v(xosc.nlev)
  meas tran ta when out=0 fall=10
  meas tran tb when out=0 fall=20
  let f_ghz = 10 / (tb - ta) / 1e9
  meas tran top max v(ramp1) from=8n to=12n
  meas tran bottom min v(ramp1) from=8n to=12n
  meas tran thr avg v(xosc.thr) from=8n to=12n
  meas tran dv1_r avg levels from=8n to=12n
  let dv1 = top - thr
  let vbe_gap = dv1 - dv1_r
  let h = 3 * 1.380649e-23 * ($t + 273.15) / 1.602177e-19
  echo "temp $t"
  print f_ghz dv1 dv1_r vbe_gap h top bottom thr
end
.endc
.end
