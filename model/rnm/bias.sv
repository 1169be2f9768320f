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
  real reference;
  real target;
  real updated;
  bit core;
  bit moving;

  task automatic advance();
    real now = $realtime * 1e-12;
    reference = settle(reference, target, now - updated, tau_i0);
    updated = now;
    target = vdd12 >= SUPPLY_PRESENT * rnm_params::vdd12 ? 1.0 : 0.0;
    if (tau_i0 == 0.0) reference = target;
    core = vdd25 >= SUPPLY_PRESENT * rnm_params::vdd25;
    bias_osc = core ? reference : 0.0;
    bias_gm = bias_osc;
    bias_divider = core ? 1.0 : 0.0;
    bias_buffer = bias_divider;
    moving = reference - target > SETTLED || target - reference > SETTLED;
  endtask

  initial begin
    load();
    reference = 0.0;
    target = 0.0;
    updated = 0.0;
    advance();
  end

  always @(vdd25 or vdd12) advance();

  always begin
    wait (moving);
    #(picoseconds(SETTLE_STEP));
    advance();
  end

endmodule
