module yucsaw_fb_watchdog (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       hold,
  input  logic [3:0] activity,
  output logic       stall
);

  logic [3:0] activity_last;
  logic [3:0] idle;

  // fb at twice the reference moves the count by two a cycle, so more than its lowest bit is compared
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      activity_last <= '0;
      idle <= '0;
      stall <= 1'b0;
    end else begin
      activity_last <= activity;
      stall <= 1'b0;
      if (hold || activity != activity_last) begin
        idle <= '0;
      end else if (idle == 4'd15) begin
        idle <= '0;
        stall <= 1'b1;
      end else begin
        idle <= idle + 4'd1;
      end
    end
  end

endmodule
