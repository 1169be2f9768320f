`timescale 1ps/1fs

module gm_prop (
  input  real vdd25,
  input  real vprop,
  input  real vret,
  input  real bias_gm,
  output real itune
);
  import rnm_params::*;

  real target;
  real updated;
  bit moving;

  task automatic advance();
    real now = $realtime * 1e-12;
    if (lag > 0.0)
      itune = target + (itune - target) * $exp(-(now - updated) / lag);
    else
      itune = target;
    updated = now;
    // the degeneration sets the current, in units of the settled I0; the tail only has to be there
    target = bias_gm > 0.0 ? tune_p * (vprop - vret) : 0.0;
    moving = itune - target > 1e-9 || target - itune > 1e-9;
  endtask

  initial begin
    load();
    itune = 0.0;
    target = 0.0;
    updated = 0.0;
  end

  always @(vprop or vret or bias_gm) advance();

  always begin
    wait (moving);
    #(picoseconds(STEP));
    advance();
  end

endmodule
