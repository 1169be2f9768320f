module yucsaw_gray_counter #(
  parameter int WIDTH = 12
) (
  input  logic             clk,
  input  logic             rst_n,
  output logic [WIDTH-1:0] gray
);

  logic             odd;
  logic [WIDTH-1:0] flip;
  logic             found;

  // Gray increment: on an even count flip the lowest bit, on an odd count the bit above the lowest one
  // (the top bit at the wrap); no binary carry chain, so it keeps up with fb at band search
  always_comb begin
    flip = '0;
    found = 1'b0;
    if (!odd) begin
      flip[0] = 1'b1;
    end else begin
      for (int i = 0; i < WIDTH - 1; i++) begin
        if (!found && gray[i]) begin
          flip[i + 1] = 1'b1;
          found = 1'b1;
        end
      end
      if (!found) flip[WIDTH-1] = 1'b1;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gray <= '0;
      odd <= 1'b0;
    end else begin
      gray <= gray ^ flip;
      odd <= !odd;
    end
  end

endmodule
