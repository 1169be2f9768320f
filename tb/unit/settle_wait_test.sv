`timescale 1ns / 1ps

module settle_wait_test;

  logic        clk;
  logic        rst_n;
  logic        rearm;
  logic [11:0] wait_units;
  logic        settled;
  integer      failures = 0;

  yucsaw_settle_wait dut (.*);

  initial begin
    clk = 1'b0;
    forever #5 clk = !clk;
  end

  // rising edges from now until settled is high
  task automatic edges_to_settled(output integer count);
    count = 0;
    while (settled !== 1'b1 && count < 100000) begin
      @(posedge clk);
      #1;
      count++;
    end
  endtask

  task automatic expect_edges(input string name, input integer count, input integer expected);
    if (count != expected) begin
      $display("%s: settled after %0d cycles, expected %0d", name, count, expected);
      failures++;
    end else begin
      $display("case %s settled after %0d cycles", name, count);
    end
  endtask

  task automatic from_reset(input integer units, output integer count);
    wait_units = 12'(units);
    rearm = 1'b0;
    @(negedge clk) rst_n = 1'b0;
    @(negedge clk);
    if (settled !== 1'b0) begin
      $display("reset: settled %b", settled);
      failures++;
    end
    rst_n = 1'b1;
    edges_to_settled(count);
  endtask

  initial begin
    integer count;
    rst_n = 1'b1;
    rearm = 1'b0;
    wait_units = '0;

    // known answers: the units' cycles and one more to decide
    from_reset(3, count);
    expect_edges("units_3", count, 3 * 64 + 1);
    from_reset(6, count);
    expect_edges("units_6", count, 6 * 64 + 1);
    from_reset(0, count);
    expect_edges("units_0", count, 1);

    // a rearm part way through starts the count again
    wait_units = 12'd4;
    @(negedge clk) rst_n = 1'b0;
    @(negedge clk) rst_n = 1'b1;
    repeat (100) @(negedge clk);
    rearm = 1'b1;
    @(negedge clk) rearm = 1'b0;
    edges_to_settled(count);
    expect_edges("rearm", count, 4 * 64 + 1);

    // a rearm after settling clears it
    @(negedge clk) rearm = 1'b1;
    @(negedge clk) rearm = 1'b0;
    if (settled !== 1'b0) begin
      $display("rearm_settled: settled %b after a rearm", settled);
      failures++;
    end else begin
      $display("case rearm_settled cleared");
    end

    // a shorter wait written part way through ends it at once
    wait_units = 12'd100;
    @(negedge clk) rst_n = 1'b0;
    @(negedge clk) rst_n = 1'b1;
    repeat (200) @(negedge clk);
    wait_units = 12'd2;
    edges_to_settled(count);
    expect_edges("shortened", count, 1);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
