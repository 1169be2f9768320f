* Yucsaw synthesiser core: the leaf cells and the wires between them
* Wire loads are estimates from the floorplan: 0.2 fF per um of route on the inter-block nets, and the
* ramps' own estimate below.

.subckt yucsaw_core vdd25 vdd12 vss ref enable start band3 band2 band1 band0 nsel1 nsel0
+ code4 code3 code2 code1 code0 preset cal_sel1 cal_sel0 clk_out_p clk_out_n fb vbg

* bias
Xbias vdd25 vdd12 vss bias_osc bias_gm bias_divider bias_buffer vbg bias
Cw_bosc bias_osc vss 20f
Cw_bgm bias_gm vss 20f
Cw_bdiv bias_divider vss 20f
Cw_bbuf bias_buffer vss 20f

* phase detector and pumps
Xpfd vdd12 vss ref fb enable up upb dn dnb pfd
Cw_up up vss 10f
Cw_upb upb vss 10f
Cw_dn dn vss 10f
Cw_dnb dnb vss 10f
Xcpp vdd12 vss up upb dn dnb code4 code3 code2 code1 code0 vprop vret cp_prop
Xcpi vdd12 vss up upb dn dnb code4 code3 code2 code1 code0 preset cal_sel1 cal_sel0 vcm vint cp_int
Cw_vprop vprop vss 12f
Cw_vret vret vss 12f
Cw_vint vint vss 16f
Cw_vcm vcm vss 16f

* transconductors
Xgmp vdd25 vss vprop vret bias_gm itune gm_prop
Xgmi vdd25 vss vint vcm bias_gm itune gm_int
Cw_itune itune vss 12f

* oscillator
Xosc vdd25 vss itune bias_osc start ramp1 ramp2 ramp3 ramp4 osc_core
Xbank vdd25 vss ramp1 ramp2 ramp3 ramp4 band3 band2 band1 band0 band_bank
* ramp wires: 220 um on metal2 and 3 and the plates' parasitics, floorplan estimate; ramp4 also reaches
* the start switch
Cw_ramp1 ramp1 vss 45f
Cw_ramp2 ramp2 vss 45f
Cw_ramp3 ramp3 vss 45f
Cw_ramp4 ramp4 vss 46f

* feedback divider
Xdiv2 vdd25 vss ramp2 ramp4 bias_divider half_p half_n div2_cml
Cw_half_p half_p vss 6f
Cw_half_n half_n vss 6f
Xc2c vdd12 vss half_p half_n clk cml2cmos
Cw_clk clk vss 4f
Xdivn vdd12 vss clk nsel1 nsel0 fb div_tspc
Cw_fb fb vss 20f

* output buffer
Xbuf vdd25 vss ramp1 ramp3 bias_buffer clk_out_p clk_out_n buf_cml
.ends yucsaw_core
