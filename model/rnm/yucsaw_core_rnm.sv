`timescale 1ps/1fs

module yucsaw_core_rnm (
  input  real        vdd12,
  input  real        vdd25,
  input  logic       ref_clk,
  input  logic       enable,
  input  logic       start,
  input  logic [3:0] band,
  input  logic [1:0] nsel,
  input  logic [4:0] code,
  input  logic       preset,
  input  logic [1:0] cal_sel,
  input  logic       stall,
  output logic       fb,
  output logic       clk_out_p,
  output logic       clk_out_n
);

  logic up, upb, dn, dnb;
  logic ramp1, ramp2, ramp3, ramp4;
  logic divided_p, divided_n, divided;
  real vprop, vret, vint, vcm;
  real itune_prop, itune_int, itune;
  real f0;
  real bias_osc, bias_gm, bias_divider, bias_buffer;

  bias bias (
    .vdd25(vdd25), .vdd12(vdd12), .bias_osc(bias_osc), .bias_gm(bias_gm), .bias_divider(bias_divider),
    .bias_buffer(bias_buffer)
  );

  pfd pfd (
    .vdd12(vdd12), .ref_clk(ref_clk), .fb(fb), .enable(enable), .up(up), .upb(upb), .dn(dn), .dnb(dnb)
  );

  cp_prop cp_prop (
    .vdd12(vdd12), .up(up), .upb(upb), .dn(dn), .dnb(dnb), .code(code), .vprop(vprop), .vret(vret)
  );

  cp_int cp_int (
    .vdd12(vdd12), .up(up), .upb(upb), .dn(dn), .dnb(dnb), .code(code), .preset(preset), .cal_sel(cal_sel),
    .vcm(vcm), .vint(vint)
  );

  gm_prop gm_prop (.vdd25(vdd25), .vprop(vprop), .vret(vret), .bias_gm(bias_gm), .itune(itune_prop));

  gm_int gm_int (.vdd25(vdd25), .vint(vint), .vcm(vcm), .bias_gm(bias_gm), .itune(itune_int));

  // the two transconductors' output currents sum on the itune node
  assign itune = itune_prop + itune_int;

  band_bank band_bank (.vdd25(vdd25), .band(band), .f0(f0));

  osc_core osc_core (
    .vdd25(vdd25), .itune(itune), .bias_osc(bias_osc), .f0(f0), .start(start), .stall(stall),
    .ramp1(ramp1), .ramp2(ramp2), .ramp3(ramp3), .ramp4(ramp4)
  );

  div2_cml div2_cml (
    .vdd25(vdd25), .in_p(ramp2), .in_n(ramp4), .bias_divider(bias_divider), .out_p(divided_p), .out_n(divided_n)
  );

  cml2cmos cml2cmos (.vdd12(vdd12), .in_p(divided_p), .in_n(divided_n), .out(divided));

  div_tspc div_tspc (.vdd12(vdd12), .clk(divided), .nsel(nsel), .fb(fb));

  buf_cml buf_cml (
    .vdd25(vdd25), .in_p(ramp1), .in_n(ramp3), .bias_buffer(bias_buffer), .out_p(clk_out_p), .out_n(clk_out_n)
  );

endmodule
