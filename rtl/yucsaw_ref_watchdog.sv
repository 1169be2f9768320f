module yucsaw_ref_watchdog (
  input  logic clk,
  input  logic rst_n,
  input  logic marker,
  output logic missing
);

  logic       marker_last;
  logic [3:0] idle;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      marker_last <= 1'b0;
      idle <= '0;
      missing <= 1'b0;
    end else begin
      marker_last <= marker;
      if (marker != marker_last) begin
        idle <= '0;
        missing <= 1'b0;
      end else if (idle == 4'd15) begin
        missing <= 1'b1;
      end else begin
        idle <= idle + 4'd1;
      end
    end
  end

endmodule
