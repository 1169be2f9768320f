module yucsaw_trim (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [11:0] trim_target,
  input  logic [11:0] count_low,
  input  logic [11:0] count_high,
  output logic        done,
  output logic [4:0]  code,
  output logic        fail,
  output logic        out_of_reach
);

  logic signed [12:0] difference;
  logic               rising;
  logic [16:0]        target;
  logic [16:0]        product;
  logic [5:0]         quotient;
  logic               busy;
  logic signed [13:0] reach_low;
  logic signed [13:0] reach_high;

  assign difference = $signed({1'b0, count_high}) - $signed({1'b0, count_low});
  assign rising = !difference[12] && difference != 13'sd0;

  // q = round(8 T4 / D) is the largest q with (2 q - 1) D <= 16 T4; the division steps q up from 0
  // and stops at 48, the first value that saturates
  assign target = {1'b0, trim_target, 4'b0000};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      product <= '0;
      quotient <= '0;
      busy <= 1'b0;
      done <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        product <= {5'b00000, difference[11:0]};
        quotient <= '0;
        busy <= rising;
        done <= !rising;
      end else if (busy) begin
        if (product <= target && quotient != 6'd48) begin
          product <= product + {4'b0000, difference[11:0], 1'b0};
          quotient <= quotient + 6'd1;
        end else begin
          busy <= 1'b0;
          done <= 1'b1;
        end
      end
    end
  end

  // code and fail hold from done until the next start; a difference of 0 or less leaves q at 0
  assign fail = quotient < 6'd16 || quotient > 6'd47;
  assign code = quotient > 6'd47 ? 5'd31 : quotient < 6'd16 ? 5'd0 : 5'(quotient - 6'd16);

  // the vint range reaches half the preset difference beyond each preset; the target count is 1024,
  // compared here at twice its scale
  assign reach_low = $signed({1'b0, count_low, 1'b0}) - 14'(difference);
  assign reach_high = $signed({1'b0, count_high, 1'b0}) + 14'(difference);
  assign out_of_reach = reach_low > 14'sd2048 || reach_high < 14'sd2048;

endmodule
