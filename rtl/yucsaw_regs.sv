module yucsaw_regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  addr,
  // the top four data bits name no field
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [15:0] wdata,
  /* verilator lint_on UNUSEDSIGNAL */
  input  logic        we,
  output logic [15:0] rdata,
  output logic [1:0]  nsel,
  output logic        restart,
  output logic        band_override_enable,
  output logic [3:0]  band_override,
  output logic        code_override_enable,
  output logic [4:0]  code_override,
  output logic [11:0] trim_target,
  output logic [11:0] wait_units,
  input  logic        lock,
  input  logic        lock_lost,
  input  logic        cal_fail,
  input  logic        ref_lost,
  input  logic        fb_restart,
  input  logic        closed,
  input  logic [2:0]  state,
  input  logic [3:0]  band,
  input  logic [4:0]  code,
  input  logic [11:0] count_band,
  input  logic [11:0] count_low,
  input  logic [11:0] count_high,
  input  logic [7:0]  lock_count,
  input  logic [7:0]  lock_sum
);

  localparam logic [3:0] CTRL = 4'd0;
  localparam logic [3:0] BAND_OVR = 4'd1;
  localparam logic [3:0] CODE_OVR = 4'd2;
  localparam logic [3:0] TRIM = 4'd3;
  localparam logic [3:0] STATUS = 4'd4;
  localparam logic [3:0] RESULT = 4'd5;
  localparam logic [3:0] COUNT_BAND = 4'd6;
  localparam logic [3:0] COUNT_LOW = 4'd7;
  localparam logic [3:0] COUNT_HIGH = 4'd8;
  localparam logic [3:0] COUNT_LOCK = 4'd9;
  localparam logic [3:0] WAIT = 4'd10;

  // power-up wait in units of 64 reference cycles: 563 us at the fastest reference (125 MHz), over the
  // 423 us that I0 takes to come within 1 mV after vdd12 rises at slow (tools/settling_cases.py)
  localparam logic [11:0] WAIT_DEFAULT = 12'd1100;

  logic loss_of_lock_seen;
  logic ref_lost_seen;
  logic fb_restart_seen;

  // writes
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      nsel <= 2'b10;
      restart <= 1'b0;
      band_override_enable <= 1'b0;
      band_override <= '0;
      code_override_enable <= 1'b0;
      code_override <= '0;
      trim_target <= 12'd511;
      wait_units <= WAIT_DEFAULT;
    end else begin
      restart <= 1'b0;
      if (we) begin
        case (addr)
          CTRL: begin
            nsel <= wdata[1:0];
            restart <= 1'b1;
          end
          BAND_OVR: begin
            band_override <= wdata[3:0];
            band_override_enable <= wdata[4];
          end
          CODE_OVR: begin
            code_override <= wdata[4:0];
            code_override_enable <= wdata[5];
          end
          TRIM: trim_target <= wdata[11:0];
          WAIT: wait_units <= wdata[11:0];
          default: ;
        endcase
      end
    end
  end

  // sticky status, event wins
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      loss_of_lock_seen <= 1'b0;
      ref_lost_seen <= 1'b0;
      fb_restart_seen <= 1'b0;
    end else begin
      if (lock_lost) loss_of_lock_seen <= 1'b1;
      else if (we && addr == STATUS && wdata[1]) loss_of_lock_seen <= 1'b0;

      if (ref_lost) ref_lost_seen <= 1'b1;
      else if (we && addr == STATUS && wdata[3]) ref_lost_seen <= 1'b0;

      if (fb_restart) fb_restart_seen <= 1'b1;
      else if (we && addr == STATUS && wdata[4]) fb_restart_seen <= 1'b0;
    end
  end

  // read data
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rdata <= '0;
    end else begin
      case (addr)
        CTRL: rdata <= {14'd0, nsel};
        BAND_OVR: rdata <= {11'd0, band_override_enable, band_override};
        CODE_OVR: rdata <= {10'd0, code_override_enable, code_override};
        TRIM: rdata <= {4'd0, trim_target};
        STATUS: rdata <= {4'd0, 1'b0, state, 2'd0, closed, fb_restart_seen, ref_lost_seen, cal_fail,
                          loss_of_lock_seen, lock};
        RESULT: rdata <= {7'd0, code, band};
        COUNT_BAND: rdata <= {4'd0, count_band};
        COUNT_LOW: rdata <= {4'd0, count_low};
        COUNT_HIGH: rdata <= {4'd0, count_high};
        COUNT_LOCK: rdata <= {lock_sum, lock_count};
        WAIT: rdata <= {4'd0, wait_units};
        default: rdata <= '0;
      endcase
    end
  end

endmodule
