`timescale 1ps/1fs

module buf_cml (
  input  real  vdd25,
  input  logic in_p,
  input  logic in_n,
  input  real  bias_buffer,
  output logic out_p,
  output logic out_n
);
  import rnm_params::*;

  bit driven;

  initial load();

  assign driven = vdd25 >= SUPPLY_PRESENT * rnm_params::vdd25 && bias_buffer > 0.5;
  assign out_p = driven && in_p === 1'b1 && in_n === 1'b0;
  assign out_n = driven && in_n === 1'b1 && in_p === 1'b0;

endmodule
