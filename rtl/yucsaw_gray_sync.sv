module yucsaw_gray_sync #(
  parameter int WIDTH = 12
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] gray,
  output logic [WIDTH-1:0] count
);

  logic [WIDTH-1:0] stage1;
  logic [WIDTH-1:0] stage2;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stage1 <= '0;
      stage2 <= '0;
    end else begin
      stage1 <= gray;
      stage2 <= stage1;
    end
  end

  always_comb begin
    for (int i = 0; i < WIDTH; i++) begin
      count[i] = ^(stage2 >> i);
    end
  end

endmodule
