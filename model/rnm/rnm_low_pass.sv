`timescale 1ps/1fs

module rnm_low_pass (
  input  real target,
  input  real tau,
  output real value
);
  import rnm_params::*;

  // first order towards the target; a time constant of 0 follows it at once
  real level = 0.0;
  real heading = 0.0;
  real updated = 0.0;
  bit moving;

  assign value = level;

  task automatic advance();
    real now = $realtime * 1e-12;
    level = settle(level, heading, now - updated, tau);
    updated = now;
    heading = target;
    if (tau == 0.0) level = heading;
    moving = level - heading > SETTLED || heading - level > SETTLED;
  endtask

  // a change at time zero, before the wait below is reached, is taken by the first pass
  initial forever begin
    advance();
    @(target or tau);
  end

  always begin
    wait (moving);
    #(picoseconds(SETTLE_STEP));
    advance();
  end

endmodule
