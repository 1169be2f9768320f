`timescale 1ps/1fs

module bias (
  input  real vdd25,
  input  real vdd12,
  output real bias_osc,
  output real bias_gm,
  output real bias_divider,
  output real bias_buffer
);
  import rnm_params::*;

  // currents relative to their nominal values: the core needs vdd25 and the tune-path reference needs vdd12
  real current;

  task automatic evaluate();
    current = (vdd25 >= SUPPLY_PRESENT * rnm_params::vdd25 && vdd12 >= SUPPLY_PRESENT * rnm_params::vdd12) ? 1.0 : 0.0;
    bias_osc = current;
    bias_gm = current;
    bias_divider = current;
    bias_buffer = current;
  endtask

  initial begin
    load();
    evaluate();
  end

  always @(vdd25 or vdd12) evaluate();

endmodule
