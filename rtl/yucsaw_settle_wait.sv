module yucsaw_settle_wait (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        rearm,
  input  logic [11:0] wait_units,
  output logic        settled
);

  // one unit is 64 reference cycles
  logic [5:0]  cycles;
  logic [11:0] units;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycles <= '0;
      units <= '0;
      settled <= 1'b0;
    end else if (rearm) begin
      cycles <= '0;
      units <= '0;
      settled <= 1'b0;
    end else if (!settled) begin
      if (units >= wait_units) begin
        settled <= 1'b1;
      end else begin
        cycles <= cycles + 6'd1;
        if (cycles == 6'd63) units <= units + 12'd1;
      end
    end
  end

endmodule
