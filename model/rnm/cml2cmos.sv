`timescale 1ps/1fs

module cml2cmos (
  input  real  vdd12,
  input  logic in_p,
  input  logic in_n,
  output logic out
);
  import rnm_params::*;

  initial begin
    load();
    out = 1'b0;
  end

  always @(in_p)
    if (vdd12 >= SUPPLY_PRESENT * rnm_params::vdd12)
      out <= #(picoseconds(delay_cml2cmos)) in_p === 1'b1 && in_n === 1'b0;

endmodule
