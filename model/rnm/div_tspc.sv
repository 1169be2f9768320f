`timescale 1ps/1fs

module div_tspc (
  input  real        vdd12,
  input  logic       clk,
  input  logic [1:0] nsel,
  output logic       fb
);
  import rnm_params::*;

  int count;
  int ratio;
  logic state = 1'b0;

  initial begin
    load();
    fb = 1'b0;
    count = 0;
    ratio = 10;
  end

  // the ratio is taken at the end of each output cycle, as the 2/3 cells' modulus inputs are
  always @(posedge clk)
    if (vdd12 >= SUPPLY_PRESENT * rnm_params::vdd12) begin
      count++;
      if (count >= ratio) begin
        assert (!$isunknown(nsel) && nsel != 2'b11) else $error("div_tspc: nsel %b is not a legal ratio", nsel);
        ratio = 8 + 2 * (nsel[1] === 1'b1) + (nsel[0] === 1'b1);
        count = 0;
      end
      state = count < ratio / 2;
    end

  always @(state) fb <= #(picoseconds(delay_tspc)) state;

endmodule
