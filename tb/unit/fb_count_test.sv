`timescale 1ps / 1ps

module fb_count_lane #(
  parameter string NAME = "",
  parameter int PERIOD = 10000,
  parameter int PHASE = 0,
  parameter int WINDOW = 64,
  parameter int LOWEST = 64,
  parameter int HIGHEST = 64
) (
  input logic ref_clk,
  input logic rst_n,
  input bit   report
);

  localparam int CYCLES = 3000;
  localparam int SETTLE = 20;

  logic        fb;
  logic        rst_fb_n;
  logic        rst_ref_n;
  logic [11:0] gray;
  logic [11:0] count;
  logic [11:0] samples [CYCLES];
  integer      taken = 0;
  integer      windows = 0;
  integer      failures = 0;

  yucsaw_reset_sync reset_fb (.clk(fb), .rst_n(rst_n), .rst_sync_n(rst_fb_n));
  yucsaw_reset_sync reset_ref (.clk(ref_clk), .rst_n(rst_n), .rst_sync_n(rst_ref_n));
  yucsaw_gray_counter #(.WIDTH(12)) counter (.clk(fb), .rst_n(rst_fb_n), .gray(gray));
  yucsaw_gray_sync #(.WIDTH(12)) sync (.clk(ref_clk), .rst_n(rst_ref_n), .gray(gray), .count(count));

  // fb rises PHASE after each reference rise at a multiple of PERIOD; PHASE 0 puts edges on reference edges
  initial begin
    fb = 1'b0;
    #(5000 + PHASE);
    forever begin
      fb = 1'b1;
      #(PERIOD / 2) fb = 1'b0;
      #(PERIOD - PERIOD / 2);
    end
  end

  always @(posedge ref_clk) begin
    if (rst_n && taken < CYCLES) begin
      #1 samples[taken] = count;
      taken++;
    end
  end

  always @(posedge report) begin
    for (int t = SETTLE; t + WINDOW < taken; t++) begin
      logic [11:0] difference;
      difference = samples[t + WINDOW] - samples[t];
      windows++;
      if (difference < LOWEST || difference > HIGHEST) begin
        if (failures < 3) $display("%s: window at cycle %0d counts %0d, expected %0d to %0d", NAME, t, difference,
                                   LOWEST, HIGHEST);
        failures++;
      end
    end
    $display("case %s windows %0d failures %0d", NAME, windows, failures);
  end

endmodule

module fb_count_test;

  logic ref_clk;
  logic rst_n;
  bit   report = 1'b0;

  initial begin
    ref_clk = 1'b0;
    forever #5000 ref_clk = !ref_clk;
  end

  fb_count_lane #(.NAME("ratio_1.25"), .PERIOD(8000), .PHASE(1234), .WINDOW(64), .LOWEST(80), .HIGHEST(80))
    ratio_125 (.*);
  fb_count_lane #(.NAME("ratio_1.25_trim"), .PERIOD(8000), .PHASE(1234), .WINDOW(1024), .LOWEST(1280),
                  .HIGHEST(1280)) ratio_125_trim (.*);
  fb_count_lane #(.NAME("ratio_0.5"), .PERIOD(20000), .PHASE(3000), .WINDOW(64), .LOWEST(32), .HIGHEST(32))
    ratio_05 (.*);
  fb_count_lane #(.NAME("ratio_2.5_search"), .PERIOD(4000), .PHASE(700), .WINDOW(256), .LOWEST(640),
                  .HIGHEST(640)) ratio_25 (.*);
  fb_count_lane #(.NAME("ratio_2.3_trim"), .PERIOD(4348), .PHASE(100), .WINDOW(1024), .LOWEST(2355),
                  .HIGHEST(2356)) ratio_23 (.*);
  fb_count_lane #(.NAME("ratio_1_coincident"), .PERIOD(10000), .PHASE(0), .WINDOW(64), .LOWEST(64),
                  .HIGHEST(64)) ratio_1_coincident (.*);
  fb_count_lane #(.NAME("ratio_2_coincident"), .PERIOD(5000), .PHASE(0), .WINDOW(64), .LOWEST(128),
                  .HIGHEST(128)) ratio_2_coincident (.*);
  fb_count_lane #(.NAME("ratio_1_opposite"), .PERIOD(10000), .PHASE(5000), .WINDOW(64), .LOWEST(64),
                  .HIGHEST(64)) ratio_1_opposite (.*);

  initial begin
    rst_n = 1'b1;
    #1 rst_n = 1'b0;
    #20000 rst_n = 1'b1;
    repeat (3010) @(posedge ref_clk);
    #10 report = 1'b1;
    #10;
    $display("failures = %0d", ratio_125.failures + ratio_125_trim.failures + ratio_05.failures
             + ratio_25.failures + ratio_23.failures + ratio_1_coincident.failures + ratio_2_coincident.failures
             + ratio_1_opposite.failures);
    $finish;
  end

endmodule
