`timescale 1ns / 1ps

module lock_test;

  logic        clk;
  logic        rst_n;
  logic        run;
  logic        window_end;
  logic [11:0] count;
  logic        lock;
  logic        lost;
  logic [7:0]  window_count;
  logic [7:0]  sum;
  integer      failures = 0;
  integer      checks = 0;
  integer      losses = 0;
  integer      seed = 7;

  yucsaw_lock_detect dut (.*);

  initial begin
    clk = 1'b0;
    forever #5 clk = !clk;
  end

  always @(posedge clk) if (lost) losses++;

  task automatic window(input integer value);
    @(negedge clk);
    count = 12'(value);
    window_end = 1'b1;
    @(negedge clk);
    window_end = 1'b0;
    repeat (2) @(negedge clk);
  endtask

  task automatic expect_lock(input string name, input bit expected);
    checks++;
    if (lock !== expected) begin
      $display("%s: lock %b, expected %b", name, lock, expected);
      failures++;
    end else begin
      $display("case %s lock %b count %0d sum %0d", name, lock, window_count, $signed(sum));
    end
  endtask

  task automatic expect_value(input string name, input logic [7:0] value, input logic [7:0] expected);
    checks++;
    if (value !== expected) begin
      $display("%s: %0d, expected %0d", name, $signed(value), $signed(expected));
      failures++;
    end
  endtask

  task automatic acquire();
    run = 1'b0;
    @(negedge clk) run = 1'b1;
    repeat (4) window(64);
  endtask

  // fb count after t reference cycles at numerator / denominator of the reference
  function automatic integer fb_count(input integer t, input integer numerator, input integer denominator);
    return (t * numerator) / denominator;
  endfunction

  initial begin
    integer lost_before;
    bit ever_locked;
    integer previous;
    integer current;
    rst_n = 1'b1;
    run = 1'b0;
    window_end = 1'b0;
    count = '0;
    #1 rst_n = 1'b0;
    #20 rst_n = 1'b1;

    // four windows at 64 set lock, three do not
    @(negedge clk) run = 1'b1;
    repeat (3) window(64);
    expect_lock("three_windows", 1'b0);
    window(64);
    expect_lock("four_windows", 1'b1);

    // 63 and 65 pass in lock while the sum stays within 1
    window(65);
    expect_lock("window_65", 1'b1);
    expect_value("sum_after_65", sum, 8'd1);
    window(63);
    expect_lock("window_63", 1'b1);
    expect_value("sum_after_63", sum, 8'd0);
    window(63);
    window(65);
    expect_lock("window_63_65", 1'b1);

    // 66 and 62 clear lock and flag the loss; the window before brings the sum back within 1, so that
    // the window check alone clears it
    window(64);
    lost_before = losses;
    window(63);
    window(66);
    expect_lock("window_66", 1'b0);
    expect_value("count_66", window_count, 8'd66);
    expect_value("sum_66", sum, 8'd1);
    expect_value("loss_66", 8'(losses - lost_before), 8'd1);
    acquire();
    expect_lock("reacquired", 1'b1);
    lost_before = losses;
    window(65);
    window(62);
    expect_lock("window_62", 1'b0);
    expect_value("count_62", window_count, 8'd62);
    expect_value("sum_62", sum, 8'hff);
    expect_value("loss_62", 8'(losses - lost_before), 8'd1);

    // acquisition through 65 and 63 with the sum within 1
    run = 1'b0;
    @(negedge clk) run = 1'b1;
    window(64);
    window(65);
    window(63);
    window(64);
    expect_lock("acquire_65_63", 1'b1);

    // two windows of 65 in lock: each passes alone, the sum of 2 clears lock
    window(65);
    window(65);
    expect_lock("sum_2", 1'b0);

    // a steady error of +1/128 gives windows of 64 and 65 that each pass; the sum never lets lock set
    acquire();
    run = 1'b0;
    @(negedge clk) run = 1'b1;
    ever_locked = 1'b0;
    previous = fb_count(0, 129, 128);
    for (int k = 1; k <= 200; k++) begin
      current = fb_count(64 * k, 129, 128);
      window(current - previous);
      previous = current;
      if (lock) ever_locked = 1'b1;
    end
    checks++;
    if (ever_locked) begin
      $display("steady_plus_1_128: lock was set");
      failures++;
    end else begin
      $display("case steady_plus_1_128 lock never set");
    end

    // in lock, samples that each take the old or the new value keep lock: the sum stays within 1
    acquire();
    previous = 0;
    ever_locked = 1'b1;
    for (int k = 1; k <= 200; k++) begin
      current = 64 * k - ({$random(seed)} % 2);
      window(current - previous);
      previous = current;
      if (!lock) ever_locked = 1'b0;
    end
    checks++;
    if (!ever_locked) begin
      $display("coincident_samples: lock cleared");
      failures++;
    end else begin
      $display("case coincident_samples lock held");
    end

    // a stop of the run clears lock without a loss of lock
    lost_before = losses;
    run = 1'b0;
    @(negedge clk);
    expect_lock("run_low", 1'b0);
    expect_value("loss_run_low", 8'(losses - lost_before), 8'd0);

    $display("failures = %0d", failures + (checks == 22 ? 0 : 1));
    $finish;
  end

endmodule
