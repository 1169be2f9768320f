module yucsaw_ctrl (
  input  logic        ref_clk,
  input  logic        fb,
  input  logic        rst_n,
  input  logic [3:0]  addr,
  input  logic [15:0] wdata,
  input  logic        we,
  output logic [15:0] rdata,
  output logic        enable,
  output logic        start,
  output logic        preset,
  output logic [1:0]  cal_sel,
  output logic [3:0]  band,
  output logic [4:0]  code,
  output logic [1:0]  nsel,
  output logic        lock,
  output logic        cal_fail
);

  logic        rst_ref_n;
  logic        rst_fb_n;
  logic [11:0] gray;
  logic [11:0] sample;
  logic        marker;
  logic        marker_fb;
  logic        ref_missing;
  logic        ref_missing_ref;
  logic        stall;
  logic        restart;
  logic        band_override_enable;
  logic [3:0]  band_override;
  logic        code_override_enable;
  logic [4:0]  code_override;
  logic [11:0] trim_target;
  logic [11:0] wait_units;
  logic        closed;
  logic [2:0]  state;
  logic [11:0] count;
  logic        lock_window_end;
  logic [11:0] count_band;
  logic [11:0] count_low;
  logic [11:0] count_high;
  logic        lock_ref;
  logic        lock_lost;
  logic [7:0]  lock_count;
  logic [7:0]  lock_sum;

  // resets
  yucsaw_reset_sync reset_ref (
    .clk(ref_clk),
    .rst_n(rst_n),
    .rst_sync_n(rst_ref_n)
  );

  yucsaw_reset_sync reset_fb (
    .clk(fb),
    .rst_n(rst_n),
    .rst_sync_n(rst_fb_n)
  );

  // fb count into the reference domain
  yucsaw_gray_counter #(
    .WIDTH(12)
  ) fb_counter (
    .clk(fb),
    .rst_n(rst_fb_n),
    .gray(gray)
  );

  yucsaw_gray_sync #(
    .WIDTH(12)
  ) fb_count_sync (
    .clk(ref_clk),
    .rst_n(rst_ref_n),
    .gray(gray),
    .count(sample)
  );

  // reference watchdog in the fb domain
  yucsaw_ref_marker ref_marker (
    .clk(ref_clk),
    .rst_n(rst_ref_n),
    .marker(marker)
  );

  yucsaw_sync_bit marker_sync (
    .clk(fb),
    .rst_n(rst_fb_n),
    .d(marker),
    .q(marker_fb)
  );

  yucsaw_ref_watchdog ref_watchdog (
    .clk(fb),
    .rst_n(rst_fb_n),
    .marker(marker_fb),
    .missing(ref_missing)
  );

  yucsaw_sync_bit ref_missing_sync (
    .clk(ref_clk),
    .rst_n(rst_ref_n),
    .d(ref_missing),
    .q(ref_missing_ref)
  );

  // fb watchdog in the reference domain
  yucsaw_fb_watchdog fb_watchdog (
    .clk(ref_clk),
    .rst_n(rst_ref_n),
    .hold(start),
    .activity(sample[3:0]),
    .stall(stall)
  );

  yucsaw_sequencer sequencer (
    .clk(ref_clk),
    .rst_n(rst_ref_n),
    .restart(restart),
    .sample(sample),
    .stall(stall),
    .ref_present(!ref_missing_ref),
    .band_override_enable(band_override_enable),
    .band_override(band_override),
    .code_override_enable(code_override_enable),
    .code_override(code_override),
    .trim_target(trim_target),
    .wait_units(wait_units),
    .start(start),
    .preset(preset),
    .cal_sel(cal_sel),
    .band(band),
    .code(code),
    .closed(closed),
    .cal_fail(cal_fail),
    .state(state),
    .count(count),
    .lock_window_end(lock_window_end),
    .count_band(count_band),
    .count_low(count_low),
    .count_high(count_high)
  );

  yucsaw_lock_detect lock_detect (
    .clk(ref_clk),
    .rst_n(rst_ref_n),
    .run(closed && !ref_missing_ref),
    .window_end(lock_window_end),
    .count(count),
    .lock(lock_ref),
    .lost(lock_lost),
    .window_count(lock_count),
    .sum(lock_sum)
  );

  yucsaw_regs regs (
    .clk(ref_clk),
    .rst_n(rst_ref_n),
    .addr(addr),
    .wdata(wdata),
    .we(we),
    .rdata(rdata),
    .nsel(nsel),
    .restart(restart),
    .band_override_enable(band_override_enable),
    .band_override(band_override),
    .code_override_enable(code_override_enable),
    .code_override(code_override),
    .trim_target(trim_target),
    .wait_units(wait_units),
    .lock(lock_ref),
    .lock_lost(lock_lost),
    .cal_fail(cal_fail),
    .ref_lost(ref_missing_ref),
    .fb_restart(stall),
    .closed(closed),
    .state(state),
    .band(band),
    .code(code),
    .count_band(count_band),
    .count_low(count_low),
    .count_high(count_high),
    .lock_count(lock_count),
    .lock_sum(lock_sum)
  );

  // a missing reference drops enable and lock straight from the fb domain, since the reference domain
  // does not run then
  assign enable = closed && !ref_missing;
  assign lock = lock_ref && !ref_missing;

endmodule
