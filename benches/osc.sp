* oscillator tuning: every band at the lowest and highest control
.include ../build/osc_core.spice
.include ../build/band_bank.spice
.include ../build/bias.spice
.include ../build/gm_prop.spice
.include ../build/gm_int.spice
.include ../build/div2_cml.spice
.include ../build/cml2cmos.spice
.include ../build/div_tspc.spice
.include ../build/buf_cml.spice
.include ../build/osc_stress.spice

* one window a band: every code at the highest control, a window to settle, then every code at the lowest
.param twin=6n tfirst=2n vlow=0.3 vhigh=0.9

* stall cases after the last window: ramps 2 and 4, then ramps 1 and 3, are held 0.1 V below the
* threshold for tforce with both steering nodes at rest, then let go for tcase
.param tstall=201n tforce=1.5n tedge=0.3n tcase=30n

* supplies
V25 vdd25 0 {vdd25}
V12 vdd12 0 {vdd}
* the 3.3 V input feeds only the regulator, which this bench does not hold yet
V33 vdd33 0 {vdd33}

* bias and transconductors, the proportional input at rest
Xbias vdd25 vdd12 0 bias_osc bias_gm bias_divider bias_buffer vbg bias
Rvr1 vdd12 vret 10k
Rvr2 vret 0 10k
Cvr vret 0 10p
Rvc1 vdd12 vcm 10k
Rvc2 vcm 0 10k
Cvc vcm 0 10p
Vctl ctl 0 pwl 0 {vhigh} {tfirst+16*twin} {vhigh} {tfirst+16*twin+50p} {vlow}
Rctl ctl vint 1k
Cint vint 0 50f
Xgp vdd25 0 vret vret bias_gm itune gm_prop
Xgi vdd25 0 vint vcm bias_gm itune gm_int

* band code counts up every window
Vb0 c0 0 pulse(0 {vdd} {tfirst+twin} 500p 500p {twin-500p} {2*twin})
Vb1 c1 0 pulse(0 {vdd} {tfirst+2*twin} 500p 500p {2*twin-500p} {4*twin})
Vb2 c2 0 pulse(0 {vdd} {tfirst+4*twin} 500p 500p {4*twin-500p} {8*twin})
Vb3 c3 0 pulse(0 {vdd} {tfirst+8*twin} 500p 500p {8*twin-500p} {16*twin})
Rb0 c0 band0 1k
Rb1 c1 band1 1k
Rb2 c2 band2 1k
Rb3 c3 band3 1k

* start held through the operating point
Vst st 0 pwl 0 {vdd} 0.5n {vdd} 0.55n 0
Rst st start 1k

* stall fixture, zero through the operating point and the tuning windows
* the gates ramp the conductances in and out, since hard edges overstress the band plates' switches
Ecopy threshold_copy 0 xosc.thr 0 1
Vbelow threshold_copy stall_low 0.1
Vrest vdd25 steer_rest 0.8
Veven even_gate 0 pwl(0 0 {tstall} 0 {tstall+tedge} 1 {tstall+tforce-tedge} 1 {tstall+tforce} 0)
Vodd odd_gate 0 pwl(0 0 {tstall+tforce+tcase} 0 {tstall+tforce+tcase+tedge} 1 {tstall+2*tforce+tcase-tedge} 1
+ {tstall+2*tforce+tcase} 0)
Bforce1 ramp1 stall_low i=v(odd_gate)*v(ramp1,stall_low)/100
Bforce3 ramp3 stall_low i=v(odd_gate)*v(ramp3,stall_low)/100
Bforce2 ramp2 stall_low i=v(even_gate)*v(ramp2,stall_low)/100
Bforce4 ramp4 stall_low i=v(even_gate)*v(ramp4,stall_low)/100
Bodd xosc.odd_steer steer_rest i=max(v(even_gate),v(odd_gate))*v(xosc.odd_steer,steer_rest)/100
Beven xosc.even_steer steer_rest i=max(v(even_gate),v(odd_gate))*v(xosc.even_steer,steer_rest)/100

* oscillator and its loads, with the core's wire loads
Xosc vdd25 0 itune bias_osc start ramp1 ramp2 ramp3 ramp4 osc_core
Xbank vdd25 0 ramp1 ramp2 ramp3 ramp4 band3 band2 band1 band0 band_bank
* ramp wires: 220 um on metal2 and 3 and the plates' parasitics, floorplan estimate
Cw_ramp1 ramp1 0 45f
Cw_ramp2 ramp2 0 45f
Cw_ramp3 ramp3 0 45f
Cw_ramp4 ramp4 0 46f

* feedback divider at N = 20
Xdiv vdd25 0 ramp2 ramp4 bias_divider half_p half_n div2_cml
Cw_half_p half_p 0 6f
Cw_half_n half_n 0 6f
Xc2c vdd12 0 half_p half_n clk cml2cmos
Cw_clk clk 0 4f
Vns1 ns1_s 0 {vdd}
Rns1 ns1_s ns1 1k
Vns0 ns0_s 0 0
Rns0 ns0_s ns0 1k
Xdivn vdd12 0 clk ns1 ns0 fb div_tspc
Cw_fb fb 0 20f

* output buffer
Xbuf vdd25 0 ramp1 ramp3 bias_buffer outp outn buf_cml
Cop outp 0 100f
Con outn 0 100f

* the TSPC cells' dynamic nodes hold no DC state, so they start as the dividers deck starts them; without
* them the operating point at fast failed in every step ngspice tries
.ic v(clk)=0 v(xdivn.div1_b)={vdd} v(xdivn.div2_b)={vdd} v(xdivn.div3_b)={vdd}
.ic v(xdivn.mod1)=0 v(xdivn.mod2)=0 v(xdivn.mod3)=0
.tran 10p {tstall+2*(tforce+tcase)}
.control
set num_threads=1
save v(ramp1) v(ramp2) v(ramp3) v(ramp4) v(xosc.reset1) v(xosc.thr) v(vdd25)
run
set filetype=binary
write stress.raw
wrdata osc.dat v(ramp1) v(ramp2) v(ramp3) v(ramp4) v(xosc.reset1) v(xosc.thr) v(vdd25)
.endc
.end
