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

  // currents relative to their settled values; I0 is a share of vdd12 behind a low-pass, mirrored by the
  // core on vdd25, and the divider and buffer tails come from the core alone
  real target;
  real reference;
  real tau;
  bit core;

  rnm_low_pass i0_filter (.target(target), .tau(tau), .value(reference));

  task automatic evaluate();
    target = vdd12 >= SUPPLY_PRESENT * rnm_params::vdd12 ? 1.0 : 0.0;
    core = vdd25 >= SUPPLY_PRESENT * rnm_params::vdd25;
    bias_osc = core ? reference : 0.0;
    bias_gm = bias_osc;
    bias_divider = core ? 1.0 : 0.0;
    bias_buffer = bias_divider;
  endtask

  initial begin
    load();
    tau = tau_i0;
    evaluate();
  end

  always @(vdd25 or vdd12 or reference) evaluate();

endmodule
