module yucsaw_ref_marker (
  input  logic clk,
  input  logic rst_n,
  output logic marker
);

  logic [1:0] count;

  // the marker changes every fourth reference cycle, so that fb down to a quarter of the reference still
  // samples each change
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count <= '0;
      marker <= 1'b0;
    end else begin
      count <= count + 2'd1;
      if (count == 2'd3) marker <= !marker;
    end
  end

endmodule
