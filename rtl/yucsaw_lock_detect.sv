module yucsaw_lock_detect (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        run,
  input  logic        window_end,
  input  logic [11:0] count,
  output logic        lock,
  output logic        lost,
  output logic [7:0]  window_count,
  output logic [7:0]  sum
);

  logic [1:0]         good;
  logic signed [12:0] sum_next;
  logic               window_ok;
  logic               sum_ok;

  // the windows share their end samples, so the running sum of count - 64 equals the count between the
  // first and the last sample less 64 a window, and the old-or-new uncertainty of the samples between
  // cancels; a restart begins the sum at 0
  assign sum_next = $signed({1'b0, count}) - 13'sd64 + (good != 2'd0 ? 13'(signed'(sum)) : 13'sd0);
  assign window_ok = count >= 12'd63 && count <= 12'd65;
  assign sum_ok = sum_next >= -13'sd1 && sum_next <= 13'sd1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      good <= '0;
      lock <= 1'b0;
      lost <= 1'b0;
      window_count <= '0;
      sum <= '0;
    end else begin
      lost <= 1'b0;
      if (!run) begin
        good <= '0;
        lock <= 1'b0;
      end else if (window_end) begin
        window_count <= count[11:8] != '0 ? 8'd255 : count[7:0];
        if (sum_next > 13'sd127) sum <= 8'h7f;
        else if (sum_next < -13'sd128) sum <= 8'h80;
        else sum <= sum_next[7:0];

        if (window_ok && sum_ok) begin
          if (good == 2'd3) lock <= 1'b1;
          else good <= good + 2'd1;
        end else begin
          good <= '0;
          lock <= 1'b0;
          lost <= lock;
        end
      end
    end
  end

endmodule
