`timescale 1ps/1fs

module band_bank (
  input  real        vdd25,
  input  logic [3:0] band,
  output real        f0
);
  import rnm_params::*;

  initial begin
    load();
    f0 = $isunknown(band) ? 0.0 : band_f0[band];
  end

  always @(band) begin
    assert (!$isunknown(band)) else $error("band_bank: band %b is unknown", band);
    f0 = $isunknown(band) ? 0.0 : band_f0[band];
  end

endmodule
