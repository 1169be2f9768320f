`timescale 1ps/1fs

module div2_cml (
  input  real  vdd25,
  input  logic in_p,
  input  logic in_n,
  input  real  bias_divider,
  output logic out_p,
  output logic out_n
);
  import rnm_params::*;

  logic state = 1'b0;

  initial begin
    load();
    out_p = 1'b0;
    out_n = 1'b1;
  end

  always @(posedge in_p)
    if (in_n === 1'b0 && vdd25 >= SUPPLY_PRESENT * rnm_params::vdd25 && bias_divider > 0.5)
      state = !state;

  always @(state) begin
    out_p <= #(picoseconds(delay_div2)) state;
    out_n <= #(picoseconds(delay_div2)) !state;
  end

endmodule
