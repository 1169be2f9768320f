`timescale 1ns / 1ps

module trim_test;

  logic        clk;
  logic        rst_n;
  logic        start;
  logic [11:0] trim_target;
  logic [11:0] count_low;
  logic [11:0] count_high;
  logic        done;
  logic [4:0]  code;
  logic        fail;
  logic        out_of_reach;
  integer      failures = 0;
  integer      cases = 0;

  yucsaw_trim dut (.*);

  initial begin
    clk = 1'b0;
    forever #5 clk = !clk;
  end

  task automatic check(input string name, input integer target, input integer low, input integer high,
                       input integer expected_code, input bit expected_fail, input bit expected_reach);
    integer cycles;
    trim_target = 12'(target);
    count_low = 12'(low);
    count_high = 12'(high);
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    cycles = 0;
    while (!done && cycles < 100) begin
      @(negedge clk);
      cycles++;
    end
    cases++;
    if (!done) begin
      $display("%s: no result within 100 cycles", name);
      failures++;
    end else if (code !== 5'(expected_code) || fail !== expected_fail || out_of_reach !== expected_reach) begin
      $display("%s: code %0d fail %b out_of_reach %b, expected %0d %b %b", name, code, fail, out_of_reach,
               expected_code, expected_fail, expected_reach);
      failures++;
    end else begin
      $display("case %s code %0d fail %b out_of_reach %b after %0d cycles", name, code, fail, out_of_reach,
               cycles);
    end
  endtask

  initial begin
    rst_n = 1'b1;
    start = 1'b0;
    trim_target = '0;
    count_low = '0;
    count_high = '0;
    #1 rst_n = 1'b0;
    #20 rst_n = 1'b1;

    // q = floor((16 T4 + D) / (2 D)), code = q - 16
    check("nominal", 511, 1000, 1128, 16, 1'b0, 1'b0);
    check("d_100", 511, 1000, 1100, 25, 1'b0, 1'b0);
    check("d_150", 511, 1000, 1150, 11, 1'b0, 1'b0);
    check("exact_25", 100, 1000, 1032, 9, 1'b0, 1'b0);
    check("half_up_20.5", 41, 1000, 1016, 5, 1'b0, 1'b0);
    check("lowest_code", 511, 1000, 1255, 0, 1'b0, 1'b0);
    check("highest_code", 511, 1000, 1087, 31, 1'b0, 1'b0);

    // saturation both ways
    check("below_q_15", 511, 1000, 1264, 0, 1'b1, 1'b0);
    check("above_q_48", 511, 1000, 1086, 31, 1'b1, 1'b0);
    check("above_d_64", 511, 1000, 1064, 31, 1'b1, 1'b0);
    check("above_largest_target", 4095, 1000, 1001, 31, 1'b1, 1'b1);
    check("below_d_2000", 511, 100, 2100, 0, 1'b1, 1'b0);
    check("difference_0", 511, 1000, 1000, 0, 1'b1, 1'b1);
    check("difference_negative", 511, 1128, 1000, 0, 1'b1, 1'b1);

    // reach of the end band: 2 count_low - D > 2048 or 2 count_high + D < 2048
    check("reach_low_edge", 511, 1088, 1216, 16, 1'b0, 1'b0);
    check("reach_low_beyond", 511, 1089, 1217, 16, 1'b0, 1'b1);
    check("reach_high_edge", 511, 832, 960, 16, 1'b0, 1'b0);
    check("reach_high_beyond", 511, 831, 959, 16, 1'b0, 1'b1);

    $display("failures = %0d", failures + (cases == 18 ? 0 : 1));
    $finish;
  end

endmodule
