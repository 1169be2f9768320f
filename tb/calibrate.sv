`timescale 1ps/1fs

module calibrate;
  import rnm_params::*;

  localparam int CALIBRATION_CYCLES = 20000;
  localparam int LOCK_CYCLES = 4000;

  // the logic's reset release is synchronised inside: the bus is used only this many cycles after it
  localparam int RELEASE_CYCLES = 8;

  real vdd12_supply = 0.0;
  real vdd25_supply = 0.0;
  logic ref_clk = 1'b0;
  logic rst_n;
  logic [3:0] addr = 4'd0;
  logic [15:0] wdata = 16'd0;
  logic we = 1'b0;
  logic [15:0] rdata;
  logic enable, start, preset, lock, cal_fail, fb, clk_out_p, clk_out_n;
  logic [1:0] cal_sel, nsel;
  logic [3:0] band;
  logic [4:0] code;

  yucsaw_ctrl ctrl (
    .ref_clk(ref_clk), .fb(fb), .rst_n(rst_n), .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
    .enable(enable), .start(start), .preset(preset), .cal_sel(cal_sel), .band(band), .code(code), .nsel(nsel),
    .lock(lock), .cal_fail(cal_fail)
  );

  yucsaw_core_rnm core (
    .vdd12(vdd12_supply), .vdd25(vdd25_supply), .ref_clk(ref_clk), .enable(enable), .start(start), .band(band),
    .nsel(nsel), .code(code), .preset(preset), .cal_sel(cal_sel), .stall(1'b0), .fb(fb), .clk_out_p(clk_out_p),
    .clk_out_n(clk_out_n)
  );

  task automatic bus_write(input logic [3:0] address, input logic [15:0] data);
    @(negedge ref_clk);
    addr = address;
    wdata = data;
    we = 1'b1;
    @(negedge ref_clk);
    we = 1'b0;
  endtask

  task automatic bus_read(input logic [3:0] address, output logic [15:0] data);
    @(negedge ref_clk);
    addr = address;
    we = 1'b0;
    @(negedge ref_clk);
    data = rdata;
  endtask

  // reset is driven low at time zero, an edge that the asynchronous resets of both clock domains see
  initial rst_n = 1'b0;

  initial begin
    load();
    forever #(picoseconds(0.5 / f_ref)) ref_clk = !ref_clk;
  end

  initial begin
    int n;
    int cycles, limit;
    logic [15:0] status, units, result, count_band, count_low, count_high;
    bit trimming;

    load();
    if (!$value$plusargs("n=%d", n) || !(n == 16 || n == 18 || n == 20)) $fatal(1, "calibrate: +n=16|18|20 needed");
    vdd12_supply = rnm_params::vdd12;
    vdd25_supply = rnm_params::vdd25;
    repeat (4) @(posedge ref_clk);
    rst_n = 1'b1;
    repeat (RELEASE_CYCLES) @(posedge ref_clk);
    bus_write(4'd0, 16'((n - 16) / 2));
    bus_read(4'd0, status);
    if (status[1:0] != (n - 16) / 2) $fatal(1, "calibrate: CTRL reads %04h after writing N = %0d", status, n);

    // the calibration follows the power-up wait, whose length WAIT holds in units of 64 cycles
    bus_read(4'd10, units);
    limit = CALIBRATION_CYCLES + 64 * (int'(units[11:0]) + 1);

    // band search ends when the trim moves vint to the low preset
    cycles = 0;
    trimming = 1'b0;
    status = 16'd0;
    while (!status[5] && !status[2] && !(band_only && trimming) && cycles < limit) begin
      bus_read(4'd4, status);
      trimming = preset === 1'b1 && cal_sel === 2'b01;
      cycles += 2;
    end
    if (cycles >= limit) $fatal(1, "calibrate: no result in %0d reference cycles", cycles);

    bus_read(4'd5, result);
    bus_read(4'd6, count_band);
    bus_read(4'd7, count_low);
    bus_read(4'd8, count_high);
    $display("band = %0d", result[3:0]);
    $display("code = %0d", result[8:4]);
    $display("count_band = %0d", count_band[11:0]);
    $display("count_low = %0d", count_low[11:0]);
    $display("count_high = %0d", count_high[11:0]);
    $display("cal_fail = %0d", status[2]);
    if (!band_only) begin
      cycles = 0;
      while (lock !== 1'b1 && cycles < LOCK_CYCLES) begin
        @(posedge ref_clk);
        cycles++;
      end
      $display("lock = %0d", lock === 1'b1);
    end
    $finish;
  end

endmodule
