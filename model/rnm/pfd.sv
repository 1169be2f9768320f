`timescale 1ps/1fs

module pfd (
  input  real  vdd12,
  input  logic ref_clk,
  input  logic fb,
  input  logic enable,
  output logic up,
  output logic upb,
  output logic dn,
  output logic dnb
);
  import rnm_params::*;

  logic up_state = 1'b0;
  logic dn_state = 1'b0;
  logic held;
  logic both;

  initial begin
    load();
    up = 1'b0;
    dn = 1'b0;
  end

  assign held = enable !== 1'b1 || vdd12 < SUPPLY_PRESENT * rnm_params::vdd12;

  always @(posedge ref_clk or posedge held)
    up_state <= !held;

  always @(posedge fb or posedge held)
    dn_state <= !held;

  always @(negedge ref_clk)
    assert (!$isunknown(enable)) else $error("pfd: enable is unknown in a reference cycle");

  // both flops set: the reset path clears them after the reset pulse
  assign both = up_state && dn_state;

  always @(posedge both) begin
    #(picoseconds(reset));
    up_state <= 1'b0;
    dn_state <= 1'b0;
  end

  always @(up_state) up <= #(picoseconds(detector_delay)) up_state;
  always @(dn_state) dn <= #(picoseconds(detector_delay)) dn_state;
  assign upb = !up;
  assign dnb = !dn;

endmodule
