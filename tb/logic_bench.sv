`timescale 1ps/1fs

module logic_bench;
  import rnm_params::*;

  localparam int CLOSE_CYCLES = 16000;
  localparam int LOCK_CYCLES = 6000;
  localparam int HOLD_CYCLES = 500;
  localparam int FREQUENCY_CYCLES = 1000;
  localparam int WATCH_CYCLES = 4000;
  localparam int STOP_EDGES = 200;
  localparam real LATE_SUPPLY = 20e-6;
  localparam real VDD12_LATE = 50e-6;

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
  logic enable, start, preset, lock, cal_fail, core_fb, fb, clk_out_p, clk_out_n;
  logic [1:0] cal_sel, nsel;
  logic [3:0] band;
  logic [4:0] code;
  logic stall = 1'b0;

  // bench sources: the reference can stop (held low), and the logic's fb can come from a bench clock
  bit reference_running = 1'b1;
  bit bench_fb_on = 1'b0;
  bit bench_fb_coincident = 1'b0;
  real bench_fb_ratio = 1.0;
  logic bench_fb = 1'b0;

  string case_name;
  int n;
  int failures;
  int lock_rises;
  int fb_edges;
  int start_rises;

  yucsaw_ctrl ctrl (
    .ref_clk(ref_clk), .fb(fb), .rst_n(rst_n), .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
    .enable(enable), .start(start), .preset(preset), .cal_sel(cal_sel), .band(band), .code(code), .nsel(nsel),
    .lock(lock), .cal_fail(cal_fail)
  );

  yucsaw_core_rnm core (
    .vdd12(vdd12_supply), .vdd25(vdd25_supply), .ref_clk(ref_clk), .enable(enable), .start(start), .band(band),
    .nsel(nsel), .code(code), .preset(preset), .cal_sel(cal_sel), .stall(stall), .fb(core_fb),
    .clk_out_p(clk_out_p), .clk_out_n(clk_out_n)
  );

  assign fb = bench_fb_on ? bench_fb : core_fb;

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
    forever begin
      #(picoseconds(0.5 / f_ref));
      ref_clk = reference_running ? !ref_clk : 1'b0;
      if (bench_fb_coincident) bench_fb = ref_clk;
    end
  end

  initial begin
    load();
    wait (bench_fb_on && !bench_fb_coincident);
    forever #(picoseconds(0.5 / (f_ref * bench_fb_ratio))) bench_fb = !bench_fb;
  end

  always @(posedge lock) lock_rises++;
  always @(posedge core_fb) fb_edges++;
  always @(posedge start) start_rises++;

  task automatic report(string check, bit pass, string figures);
    $display("%s %s %s: %s", pass ? "PASS" : "FAIL", case_name, check, figures);
    if (!pass) failures++;
  endtask

  task automatic cycles(int count);
    repeat (count) @(posedge ref_clk);
  endtask

  function automatic int count_at(int window, int trial_band, real vint);
    return $floor(window * frequency(trial_band, vint, vret) / (n * f_ref));
  endfunction

  // the band whose 256-cycle count at the middle preset is nearest 256; a tie keeps the faster band
  function automatic int expected_band();
    int best = 0;
    real distance, best_distance = 1e9;
    for (int trial = 0; trial < 16; trial++) begin
      distance = 256.0 * frequency(trial, vpreset_mid, vret) / (n * f_ref) - 256.0;
      if (distance < 0) distance = -distance;
      if (distance < best_distance) begin
        best = trial;
        best_distance = distance;
      end
    end
    return best;
  endfunction

  function automatic int expected_code(int kept_band, int target);
    int difference = count_at(1024, kept_band, vpreset_high) - count_at(1024, kept_band, vpreset_low);
    if (difference <= 0) return -1;
    return (16 * target + difference) / (2 * difference) - 16;
  endfunction

  task automatic power_up(real vdd25_delay);
    vdd12_supply = rnm_params::vdd12;
    if (vdd25_delay == 0.0) vdd25_supply = rnm_params::vdd25;
    cycles(4);
    rst_n = 1'b1;
    cycles(RELEASE_CYCLES);
    if (vdd25_delay > 0.0)
      fork
        #(picoseconds(vdd25_delay)) vdd25_supply = rnm_params::vdd25;
      join_none
  endtask

  task automatic select_n();
    logic [15:0] control;
    bus_write(4'd0, 16'((n - 16) / 2));
    bus_read(4'd0, control);
    report("nsel", control[1:0] == (n - 16) / 2 && nsel === 2'((n - 16) / 2),
           $sformatf("CTRL reads %04h, nsel %b for N = %0d", control, nsel, n));
  endtask

  // the calibration follows the power-up wait, whose length the WAIT register holds in units of 64 cycles
  task automatic wait_closed(output logic [15:0] status, output int waited);
    logic [15:0] units;
    bus_read(4'd10, units);
    status = 16'd0;
    waited = 0;
    while (!status[5] && !status[2] && waited < CLOSE_CYCLES + 64 * (int'(units[11:0]) + 1)) begin
      bus_read(4'd4, status);
      waited += 2;
    end
  endtask

  task automatic wait_lock(int limit, output int waited);
    waited = 0;
    while (lock !== 1'b1 && waited < limit) begin
      @(posedge ref_clk);
      waited++;
    end
  endtask

  task automatic check_calibration(int want_band, int want_code, bit exact);
    logic [15:0] status, result, count_band, count_low, count_high;
    int waited;
    wait_closed(status, waited);
    bus_read(4'd5, result);
    bus_read(4'd6, count_band);
    bus_read(4'd7, count_low);
    bus_read(4'd8, count_high);
    report("closed", status[5] && !status[2],
           $sformatf("closed %0d cal_fail %0d after %0d cycles", status[5], status[2], waited));
    report("band", result[3:0] == want_band,
           $sformatf("band %0d, expected %0d (model count %.2f at the middle preset), count_band %0d",
                     result[3:0], want_band, 256.0 * frequency(want_band, vpreset_mid, vret) / (n * f_ref),
                     count_band[11:0]));
    report("code", exact ? result[8:4] == want_code
                         : (int'(result[8:4]) - want_code <= 1 && want_code - int'(result[8:4]) <= 1),
           $sformatf("code %0d, expected %0d%s (model counts %0d %0d, logic %0d %0d)", result[8:4], want_code,
                     exact ? "" : " +-1", count_at(1024, result[3:0], vpreset_low),
                     count_at(1024, result[3:0], vpreset_high), count_low[11:0], count_high[11:0]));
    $display("RESULT %s band = %0d code = %0d", case_name, result[3:0], result[8:4]);
  endtask

  task automatic check_lock(string check, int limit);
    int waited, first, held;
    wait_lock(limit, waited);
    report(check, lock === 1'b1, $sformatf("lock after %0d cycles, vint %.4f V", waited, core.vint));
    first = lock_rises;
    held = 0;
    while (lock === 1'b1 && held < HOLD_CYCLES) begin
      @(posedge ref_clk);
      held++;
    end
    report({check, "_held"}, held == HOLD_CYCLES && lock_rises == first,
           $sformatf("held %0d of %0d cycles", held, HOLD_CYCLES));
  endtask

  // the window's ends sit half a reference period from the edges, where no fb edge comes in lock
  task automatic check_frequency();
    int first_edges, edge_first, edge_last;
    real first_time, period;
    @(negedge ref_clk);
    first_edges = fb_edges;
    @(posedge core_fb);
    first_time = $realtime;
    edge_first = fb_edges;
    repeat (FREQUENCY_CYCLES - 1) @(negedge ref_clk);
    @(posedge core_fb);
    edge_last = fb_edges;
    period = ($realtime - first_time) * 1e-12 / (edge_last - edge_first);
    @(negedge ref_clk);
    report("frequency_error", fb_edges - first_edges == FREQUENCY_CYCLES,
           $sformatf("%0d fb cycles in %0d reference cycles, error %0d; mean fb period off by %.3f ppm",
                     fb_edges - first_edges, FREQUENCY_CYCLES, fb_edges - first_edges - FREQUENCY_CYCLES,
                     (period * f_ref - 1.0) * 1e6));
  endtask

  task automatic calibrate_and_lock();
    int want_band = expected_band();
    power_up(0.0);
    select_n();
    check_calibration(want_band, expected_code(want_band, 511), 1'b0);
    check_lock("lock", LOCK_CYCLES);
    check_frequency();
  endtask

  task automatic unreachable();
    logic [15:0] status;
    int waited;
    power_up(0.0);
    select_n();
    wait_closed(status, waited);
    cycles(WATCH_CYCLES);
    report("cal_fail", status[2] && cal_fail === 1'b1,
           $sformatf("cal_fail %0d after %0d cycles (end band %0d reaches %.4g Hz at vint_max, target %.4g Hz)",
                     status[2], waited, expected_band(), frequency(expected_band(), vint_max, vret), n * f_ref));
    report("no_lock", lock_rises == 0, $sformatf("lock declared %0d times", lock_rises));
  endtask

  task automatic reference_stop();
    int edges_at_stop, edges_at_drop;
    real vint_stop, vint_held, vint_return;
    logic [15:0] status;
    calibrate_and_lock();
    @(negedge ref_clk);
    vint_stop = core.vint;
    reference_running = 1'b0;
    edges_at_stop = fb_edges;
    while (lock === 1'b1 && fb_edges - edges_at_stop < STOP_EDGES) @(posedge core_fb);
    edges_at_drop = fb_edges;
    report("lock_drop", lock !== 1'b1 && edges_at_drop - edges_at_stop <= 20,
           $sformatf("lock %b, low %0d fb cycles after the reference stopped", lock, edges_at_drop - edges_at_stop));
    while (enable === 1'b1 && fb_edges - edges_at_stop < STOP_EDGES) @(posedge core_fb);
    vint_held = core.vint;
    #(picoseconds(3e-6));
    vint_return = core.vint;
    report("vint_held", enable !== 1'b1 && (vint_return - vint_held) ** 2 < 1e-3 ** 2,
           $sformatf("enable %b, vint %.5f V at the stop, %.5f V when enable fell, %.5f V 3 us later", enable,
                     vint_stop, vint_held, vint_return));
    reference_running = 1'b1;
    check_lock("relock", LOCK_CYCLES);
    bus_read(4'd4, status);
    report("ref_lost", status[3], $sformatf("status %04h", status));
  endtask

  task automatic bench_feedback(real ratio, bit coincident);
    int want_band = expected_band();
    logic [15:0] status;
    int waited;
    bench_fb_ratio = ratio;
    bench_fb_coincident = coincident;
    bench_fb_on = 1'b1;
    power_up(0.0);
    bus_write(4'd1, 16'h10 | 16'(want_band));
    bus_write(4'd2, 16'h20 | 16'(expected_code(want_band, 511)));
    select_n();
    wait_closed(status, waited);
    report("closed", status[5], $sformatf("closed %0d after %0d cycles", status[5], waited));
  endtask

  task automatic small_error();
    logic [15:0] status, counts;
    bench_feedback(1.0 + 1.0 / 128.0, 1'b0);
    cycles(WATCH_CYCLES);
    bus_read(4'd4, status);
    bus_read(4'd9, counts);
    report("no_lock", lock_rises == 0 || (lock === 1'b0 && status[1]),
           $sformatf("lock declared %0d times, lock %b, loss_of_lock %0d, last window %0d, sum %0d", lock_rises,
                     lock, status[1], counts[7:0], $signed(counts[15:8])));
  endtask

  task automatic fb_off();
    logic [15:0] counts;
    bench_feedback(1.03, 1'b0);
    cycles(WATCH_CYCLES);
    bus_read(4'd9, counts);
    report("no_lock", lock_rises == 0,
           $sformatf("lock declared %0d times, last window %0d", lock_rises, counts[7:0]));
  endtask

  task automatic fb_coincident();
    int first;
    bench_feedback(1.0, 1'b1);
    check_lock("lock", LOCK_CYCLES);
    first = lock_rises;
    cycles(WATCH_CYCLES);
    report("lock_kept", lock === 1'b1 && lock_rises == first,
           $sformatf("lock %b, declared %0d times in %0d more cycles", lock, lock_rises - first, WATCH_CYCLES));
  endtask

  task automatic stall_after_lock();
    int starts;
    logic [15:0] status;
    calibrate_and_lock();
    starts = start_rises;
    stall = 1'b1;
    #(picoseconds(1e-9));
    stall = 1'b0;
    cycles(40);
    report("restart", start_rises > starts, $sformatf("start pulsed %0d times in 40 cycles", start_rises - starts));
    check_lock("relock", LOCK_CYCLES);
    bus_read(4'd4, status);
    report("fb_restart", status[4], $sformatf("status %04h", status));
  endtask

  // the trim counts carry one edge of window phase each, which can move a code that lies near half a
  // step by one, so a late or stalled start must keep the band and come within one code of a clean one
  task automatic clean_match(int clean_band, int clean_code);
    logic [15:0] result;
    int gap;
    bus_read(4'd5, result);
    gap = int'(result[8:4]) - clean_code;
    report("clean_match", result[3:0] == clean_band && gap >= -1 && gap <= 1,
           $sformatf("band %0d code %0d, clean case band %0d code %0d", result[3:0], result[8:4], clean_band,
                     clean_code));
  endtask

  task automatic late_ring(int clean_band, int clean_code);
    int want_band = expected_band();
    power_up(LATE_SUPPLY);
    select_n();
    check_calibration(want_band, expected_code(want_band, 511), 1'b0);
    clean_match(clean_band, clean_code);
    check_lock("lock", LOCK_CYCLES);
  endtask

  task automatic stall_in_search(int clean_band, int clean_code);
    int want_band = expected_band();
    power_up(0.0);
    select_n();
    for (int waited = 0; band === 4'd8 && waited < CLOSE_CYCLES; waited++) @(posedge ref_clk);
    cycles(100);
    report("stalled_in_search", preset === 1'b1 && cal_sel === 2'b00,
           $sformatf("stall at band %0d, preset %b, cal_sel %b", band, preset, cal_sel));
    stall = 1'b1;
    #(picoseconds(1e-9));
    stall = 1'b0;
    check_calibration(want_band, expected_code(want_band, 511), 1'b0);
    clean_match(clean_band, clean_code);
    check_lock("lock", LOCK_CYCLES);
  endtask

  // supplies from 0 V with the filters' measured time constants, the logic's reset released once vdd12 is
  // up; the ring must stay held until vcm is within a tenth of calibration_held's 50 mV and I0 within
  // 1 % (3 mV of vint at the ends of the trim's reach), and the calibration must match a settled one
  task automatic power_up_settling(real vdd12_delay, int clean_band, int clean_code);
    int want_band = expected_band();
    real vcm_error, i0_error;
    if (tau_i0 == 0.0 || tau_vcm == 0.0) $fatal(1, "logic_bench: %s needs +settling=FILE", case_name);
    vdd25_supply = rnm_params::vdd25;
    if (vdd12_delay > 0.0) #(picoseconds(vdd12_delay));
    vdd12_supply = rnm_params::vdd12;
    cycles(4);
    rst_n = 1'b1;
    cycles(RELEASE_CYCLES);
    select_n();
    @(negedge start);
    vcm_error = core.vcm - vcm;
    i0_error = core.bias_osc - 1.0;
    report("filters_settled", vcm_error ** 2 < 5e-3 ** 2 && i0_error ** 2 < 0.01 ** 2,
           $sformatf("start released %.1f us after vdd12 with vcm %.2f mV and I0 %.3f %% off", $realtime * 1e-6
                     - vdd12_delay * 1e6, vcm_error * 1e3, i0_error * 100.0));
    check_calibration(want_band, expected_code(want_band, 511), 1'b0);
    clean_match(clean_band, clean_code);
    check_lock("lock", LOCK_CYCLES);
  endtask

  initial begin
    int clean_band, clean_code;
    string scenario;
    load();
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "logic_bench: no +case=NAME");
    if (!$value$plusargs("n=%d", n) || !(n == 16 || n == 18 || n == 20)) $fatal(1, "logic_bench: +n=16|18|20 needed");
    if (!$value$plusargs("clean_band=%d", clean_band)) clean_band = -1;
    if (!$value$plusargs("clean_code=%d", clean_code)) clean_code = -1;

    if (!$value$plusargs("scenario=%s", scenario)) $fatal(1, "logic_bench: no +scenario=NAME");
    if (scenario == "calibrate") calibrate_and_lock();
    else if (scenario == "unreachable") unreachable();
    else if (scenario == "reference_stop") reference_stop();
    else if (scenario == "small_error") small_error();
    else if (scenario == "fb_off") fb_off();
    else if (scenario == "fb_coincident") fb_coincident();
    else if (scenario == "stall_after_lock") stall_after_lock();
    else if (scenario == "late_ring") late_ring(clean_band, clean_code);
    else if (scenario == "stall_in_search") stall_in_search(clean_band, clean_code);
    else if (scenario == "power_up") power_up_settling(0.0, clean_band, clean_code);
    else if (scenario == "vdd12_late") power_up_settling(VDD12_LATE, clean_band, clean_code);
    else $fatal(1, "logic_bench: unknown scenario %s", scenario);

    $display("DONE %s failures %0d", case_name, failures);
    $finish;
  end

endmodule
