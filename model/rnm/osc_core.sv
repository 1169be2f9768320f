`timescale 1ps/1fs

module osc_core (
  input  real  vdd25,
  input  real  itune,
  input  real  bias_osc,
  input  real  f0,
  input  logic start,
  input  logic stall,
  output logic ramp1,
  output logic ramp2,
  output logic ramp3,
  output logic ramp4
);
  import rnm_params::*;

  real edge_time;
  real frequency;
  real relative;
  real lowest;
  real highest;
  int quarter;
  int generation;
  int running_generation;
  bit running;
  bit powered;
  bit outside;

  // the reach of the band's frequency over the control range, vint and vprop each within vint_min to vint_max;
  // vint is stepped through its range since the curvature may put the extreme inside it
  task automatic reach();
    real vint, relative;
    lowest = tune(vint_min, vint_min);
    highest = lowest;
    for (int step = 0; step <= 100; step++) begin
      vint = vint_min + (vint_max - vint_min) * step / 100.0;
      relative = tune(vint, vint_min);
      if (relative < lowest) lowest = relative;
      if (relative > highest) highest = relative;
      relative = tune(vint, vint_max);
      if (relative < lowest) lowest = relative;
      if (relative > highest) highest = relative;
    end
  endtask

  initial begin
    load();
    reach();
    {ramp1, ramp2, ramp3, ramp4} = 4'b1100;
  end

  assign powered = vdd25 >= SUPPLY_PRESENT * rnm_params::vdd25 && bias_osc > 0.5;

  // start held high keeps the ring still; its fall starts the single-ramp mode if the ring is powered
  always @(posedge start or posedge stall) running = 1'b0;

  always @(negedge start)
    if (powered && stall !== 1'b1) begin
      generation++;
      edge_time = $realtime * 1e-12;
      running = 1'b1;
    end

  always @(powered)
    if (running && !powered) begin
      $error("osc_core: supply or bias lost while the ring runs (vdd25 %.3f V, bias %.2f)", vdd25, bias_osc);
      running = 1'b0;
    end

  always begin
    wait (running);
    running_generation = generation;
    while (running && generation == running_generation) begin
      // the tune current adds to the charge current, which follows I0 as the threshold does, so f0 does not
      // move with I0 and the gain goes with 1/I0
      relative = itune / bias_osc;
      frequency = f0 * (1.0 + relative);
      // an excursion is reported once and ends 1 % of f0 back inside the reach
      if (relative < lowest - 1e-9 || relative > highest + 1e-9) begin
        if (!outside)
          $error("osc_core: %.6g Hz outside the band's reach %.6g to %.6g Hz", frequency,
                 f0 * (1.0 + lowest), f0 * (1.0 + highest));
        outside = 1;
      end else if (relative > lowest + 0.01 && relative < highest - 0.01)
        outside = 0;
      if (frequency <= 0.0) begin
        $error("osc_core: no frequency (f0 %.4g Hz, itune %.4g, I0 %.3f)", f0, itune, bias_osc);
        running = 1'b0;
      end else begin
        edge_time += 0.25 / frequency;
        if (edge_time < $realtime * 1e-12) edge_time = $realtime * 1e-12;
        #(picoseconds(edge_time) - $realtime);
        if (running && generation == running_generation) begin
          case (quarter)
            0: {ramp1, ramp3} = 2'b01;
            1: {ramp2, ramp4} = 2'b01;
            2: {ramp1, ramp3} = 2'b10;
            3: {ramp2, ramp4} = 2'b10;
          endcase
          quarter = (quarter + 1) % 4;
        end
      end
    end
  end

endmodule
