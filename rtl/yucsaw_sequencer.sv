module yucsaw_sequencer (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        restart,
  input  logic [11:0] sample,
  input  logic        stall,
  input  logic [11:0] wait_units,
  input  logic        ref_present,
  input  logic        band_override_enable,
  input  logic [3:0]  band_override,
  input  logic        code_override_enable,
  input  logic [4:0]  code_override,
  input  logic [11:0] trim_target,
  output logic        start,
  output logic        preset,
  output logic [1:0]  cal_sel,
  output logic [3:0]  band,
  output logic [4:0]  code,
  output logic        closed,
  output logic        cal_fail,
  output logic [2:0]  state,
  output logic [11:0] count,
  output logic        lock_window_end,
  output logic [11:0] count_band,
  output logic [11:0] count_low,
  output logic [11:0] count_high
);

  localparam logic [2:0] RATE = 3'd0;
  localparam logic [2:0] SEARCH = 3'd1;
  localparam logic [2:0] LOW = 3'd2;
  localparam logic [2:0] HIGH = 3'd3;
  localparam logic [2:0] DIVIDE = 3'd4;
  localparam logic [2:0] CLOSED = 3'd5;
  localparam logic [2:0] FAILED = 3'd6;
  localparam logic [2:0] WAIT = 3'd7;

  localparam logic [10:0] SHORT_END = 11'd63;
  localparam logic [10:0] SETTLE_END = 11'd15;
  localparam logic [10:0] SEARCH_END = 11'd271;
  localparam logic [10:0] TRIM_END = 11'd1039;

  logic [2:0]  resume;
  logic [10:0] timer;
  logic [2:0]  start_timer;
  logic [11:0] window_start;
  logic        rate_good;
  logic        rate_ok;
  logic        interrupted;
  logic        hold;
  logic        short_end;
  logic        search_end;
  logic        keep;
  logic [3:0]  trial_bit;
  logic [3:0]  trial_next;
  logic [8:0]  error;
  logic [8:0]  best_error;
  logic [3:0]  best_band;
  logic        better;
  logic [3:0]  best_band_next;
  logic        band_decided;
  logic [3:0]  band_decision;
  logic        trim_start;
  logic        trim_done;
  logic [4:0]  trim_code;
  logic        trim_fail;
  logic        out_of_reach;
  logic        settled;

  assign count = sample - window_start;

  // a stall during calibration discards the window and counts the wait again, since a supply that
  // drops and returns stops the ring too
  assign interrupted = stall && (state == RATE || state == SEARCH || state == LOW || state == HIGH);

  // rate check and lock windows
  assign hold = state == RATE ? start : !ref_present;
  assign short_end = (state == RATE || state == CLOSED) && !hold && timer == SHORT_END && !interrupted;
  assign rate_ok = count[11:4] != '0 && count <= 12'd256;
  assign lock_window_end = short_end && state == CLOSED;

  // band search trial
  assign search_end = state == SEARCH && timer == SEARCH_END && !interrupted;
  assign keep = count[11:8] != '0;
  assign trial_bit = band & (~band + 4'd1);
  assign trial_next = (keep ? band : band & ~trial_bit) | (trial_bit >> 1);

  // nearest count, ties to faster band
  assign error = count >= 12'd767 ? 9'd511 : keep ? 9'(count - 12'd256) : 9'(12'd256 - count);
  assign better = error < best_error || (error == best_error && band < best_band);
  assign best_band_next = better ? band : best_band;

  // the search ends after bit 0; band 0 is the only end not counted on the way, so it gets a window of
  // its own
  assign band_decided = (short_end && state == RATE && rate_good && rate_ok && resume == SEARCH
                         && band_override_enable)
                     || (search_end && (band == 4'd0 || (trial_bit == 4'd1 && trial_next != 4'd0)));
  assign band_decision = state == RATE ? band_override : best_band_next;

  yucsaw_settle_wait settle_wait (
    .clk(clk),
    .rst_n(rst_n),
    .rearm(interrupted),
    .wait_units(wait_units),
    .settled(settled)
  );

  yucsaw_trim trim (
    .clk(clk),
    .rst_n(rst_n),
    .start(trim_start),
    .trim_target(trim_target),
    .count_low(count_low),
    .count_high(count_high),
    .done(trim_done),
    .code(trim_code),
    .fail(trim_fail),
    .out_of_reach(out_of_reach)
  );

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count_band <= '0;
      count_low <= '0;
      count_high <= '0;
    end else if (search_end) begin
      count_band <= count;
    end else if (!interrupted && timer == TRIM_END && state == LOW) begin
      count_low <= count;
    end else if (!interrupted && timer == TRIM_END && state == HIGH) begin
      count_high <= count;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= WAIT;
      resume <= SEARCH;
      timer <= '0;
      start <= 1'b1;
      start_timer <= '0;
      window_start <= '0;
      rate_good <= 1'b0;
      best_band <= 4'd8;
      best_error <= 9'd511;
      preset <= 1'b1;
      cal_sel <= 2'b00;
      band <= 4'd8;
      code <= 5'd16;
      closed <= 1'b0;
      cal_fail <= 1'b0;
      trim_start <= 1'b0;
    end else if (restart) begin
      state <= settled ? RATE : WAIT;
      resume <= SEARCH;
      timer <= '0;
      start <= 1'b1;
      start_timer <= '0;
      window_start <= sample;
      rate_good <= 1'b0;
      best_band <= 4'd8;
      best_error <= 9'd511;
      preset <= 1'b1;
      cal_sel <= 2'b00;
      band <= 4'd8;
      code <= 5'd16;
      closed <= 1'b0;
      cal_fail <= 1'b0;
      trim_start <= 1'b0;
    end else begin
      trim_start <= 1'b0;

      // start pulse, the ring held through the wait
      if (stall || state == WAIT) begin
        start <= 1'b1;
        start_timer <= '0;
      end else if (start) begin
        start_timer <= start_timer + 3'd1;
        if (start_timer == 3'd7) start <= 1'b0;
      end

      if (interrupted) begin
        if (state != RATE) resume <= state;
        state <= WAIT;
        timer <= '0;
        rate_good <= 1'b0;
      end else begin
        case (state)
          RATE, CLOSED: begin
            if (hold) begin
              timer <= '0;
              window_start <= sample;
            end else if (short_end) begin
              timer <= '0;
              window_start <= sample;
              if (state == RATE) begin
                rate_good <= rate_ok && !rate_good;
                if (rate_good && rate_ok) state <= resume;
              end
            end else begin
              timer <= timer + 11'd1;
            end
          end

          SEARCH: begin
            timer <= timer + 11'd1;
            if (timer == SETTLE_END) window_start <= sample;
            if (search_end) begin
              timer <= '0;
              best_band <= best_band_next;
              best_error <= better ? error : best_error;
              band <= trial_next;
            end
          end

          LOW: begin
            timer <= timer + 11'd1;
            if (timer == SETTLE_END) window_start <= sample;
            if (timer == TRIM_END) begin
              timer <= '0;
              cal_sel <= 2'b10;
              state <= HIGH;
            end
          end

          HIGH: begin
            timer <= timer + 11'd1;
            if (timer == SETTLE_END) window_start <= sample;
            if (timer == TRIM_END) begin
              timer <= '0;
              trim_start <= 1'b1;
              state <= DIVIDE;
            end
          end

          WAIT: begin
            if (settled) begin
              timer <= '0;
              window_start <= sample;
              state <= RATE;
            end
          end

          DIVIDE: begin
            if (trim_done) begin
              code <= trim_code;
              if (trim_fail || (out_of_reach && (band == 4'd0 || band == 4'd15))) begin
                cal_fail <= 1'b1;
                cal_sel <= 2'b00;
                state <= FAILED;
              end else begin
                preset <= 1'b0;
                cal_sel <= 2'b00;
                closed <= 1'b1;
                state <= CLOSED;
              end
            end
          end

          default: ;
        endcase

        // the band is kept; a code override skips the trim and the reach check, which rests on its counts
        if (band_decided) begin
          band <= band_decision;
          timer <= '0;
          if (code_override_enable) begin
            code <= code_override;
            preset <= 1'b0;
            cal_sel <= 2'b00;
            closed <= 1'b1;
            state <= CLOSED;
          end else begin
            cal_sel <= 2'b01;
            state <= LOW;
          end
        end
      end
    end
  end

endmodule
