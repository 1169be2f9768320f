`timescale 1ps / 1ps

module reset_test;

  localparam int RESET_CYCLES = 24;
  localparam int CHECK_CYCLES = 800;
  localparam int REF_HALF = 5000;

  logic        ref_clk;
  logic        fb;
  logic        rst_n;
  logic [3:0]  addr;
  logic [15:0] wdata;
  logic        we;
  logic [15:0] rdata;
  logic        enable;
  logic        start;
  logic        preset;
  logic [1:0]  cal_sel;
  logic [3:0]  band;
  logic [4:0]  code;
  logic [1:0]  nsel;
  logic        lock;
  logic        cal_fail;

  integer seed = 20261;
  integer unknowns = 0;
  integer checks = 0;
  integer cycle = 0;
  bit     checking = 1'b0;
  bit     fb_unknown = 1'b1;

  yucsaw_ctrl dut (.*);

  function automatic integer unknown_bits(input logic [39:0] value);
    integer total = 0;
    for (int i = 0; i < 40; i++) begin
      if (value[i] !== 1'b0 && value[i] !== 1'b1) total++;
    end
    return total;
  endfunction

  // reference
  initial begin
    ref_clk = 1'b0;
    forever #(REF_HALF) ref_clk = !ref_clk;
  end

  // fb: random known half periods, or unknown levels while fb_unknown is set
  initial begin
    fb = 1'bx;
    forever begin
      #(1000 + {$random(seed)} % 9000);
      if (fb_unknown) begin
        case ({$random(seed)} % 4)
          0: fb = 1'bx;
          1: fb = 1'bz;
          2: fb = 1'b0;
          default: fb = 1'b1;
        endcase
      end else begin
        fb = fb === 1'b1 ? 1'b0 : 1'b1;
      end
    end
  end

  // bus, changed after each falling reference edge: known random values, or unknown values with no
  // known write
  task automatic drive_bus(input bit unknown);
    if (unknown) begin
      case ({$random(seed)} % 3)
        0: begin
          addr = 4'bxxxx;
          wdata = 16'hzzzz;
          we = 1'bx;
        end
        1: begin
          addr = 4'($random(seed));
          wdata = 16'hxxxx;
          we = 1'b0;
        end
        default: begin
          addr = 4'bzzzz;
          wdata = 16'($random(seed));
          we = 1'bz;
        end
      endcase
    end else begin
      addr = 4'($random(seed));
      wdata = 16'($random(seed));
      we = {$random(seed)} % 8 == 0;
    end
  endtask

  // every output bit, one ps after each reference edge
  always @(ref_clk) begin
    if (checking) begin
      #1;
      unknowns += unknown_bits({rdata, enable, start, preset, cal_sel, band, code, nsel, lock, cal_fail, 5'b00000});
      checks++;
    end
  end

  initial begin
    rst_n = 1'b1;
    addr = 4'bxxxx;
    wdata = 16'hxxxx;
    we = 1'bx;
    #1 rst_n = 1'b0;

    // reset held: known bus values, then unknown ones, fb unknown throughout
    repeat (RESET_CYCLES / 2) begin
      @(negedge ref_clk) drive_bus(1'b0);
    end
    repeat (RESET_CYCLES / 2) begin
      @(negedge ref_clk) drive_bus(1'b1);
    end

    // release; checks from the first rising edge after it
    @(negedge ref_clk) rst_n = 1'b1;
    @(posedge ref_clk) checking = 1'b1;

    for (cycle = 0; cycle < CHECK_CYCLES; cycle++) begin
      @(negedge ref_clk);
      fb_unknown = (cycle >= 100 && cycle < 200) || (cycle >= 500 && cycle < 550);
      drive_bus((cycle >= 200 && cycle < 300) || (cycle >= 600 && cycle < 650));
    end

    @(negedge ref_clk);
    checking = 1'b0;
    if (checks < 2 * CHECK_CYCLES) $fatal(1, "only %0d checks of the outputs ran", checks);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
