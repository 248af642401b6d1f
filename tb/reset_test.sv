// ============================================================================
// reset_test.sv  Unknown outputs of cedrin_ctrl after reset
// ============================================================================

`timescale 1ps/1ps

// Icarus starts every flop unknown, which is what this test relies on. A
// bit counts once, however often it is unknown.

module reset_test;

  import cedrin_pkg::*;

  localparam int INSTANCES = 3;
  localparam int WIDTH     = 16 + 5 + 7 + 4 + 1 + 1 + 1 + 1 + 1 + 7;

  logic        clk_ref = 1'b0, clk_fb = 1'b0, rst_n;
  logic [63:0] tdc_q = 64'hAAAAAAAA_55555555;
  logic [3:0]  reg_addr = '0;
  logic [WIDTH-1:0] outputs [INSTANCES];

  always #2000 clk_ref = !clk_ref;
  always #2200 clk_fb  = !clk_fb;

  // --------------------------------------------------------------------------
  // Instances
  // --------------------------------------------------------------------------

  // The product's own reset values (start-up sequence), then tracking and
  // hold from presets, as the benches that start in a loop state build it
  for (genvar i = 0; i < INSTANCES; i++) begin : gen_dut
    logic [15:0] reg_rdata;
    logic [4:0]  coarse;
    logic [6:0]  fine, tdc_code;
    logic [3:0]  div_p;
    logic        tdc_cal, tdc_late, lock, lol, cal_fail;

    if (i == 0) begin : g_product
      cedrin_ctrl dut (
        .clk_fb, .clk_ref, .rst_n, .tdc_q,
        .reg_addr, .reg_wdata(16'd0), .reg_we(1'b0), .reg_rdata,
        .coarse, .fine, .div_p, .tdc_cal, .tdc_late, .lock, .lol, .cal_fail, .tdc_code
      );
    end else begin : g_preset
      cedrin_ctrl #(
        .RESET_STATE  (i == 1 ? STATE_TRACK : STATE_HOLD),
        .RESET_COARSE (5'd16),
        .RESET_FINE   (7'd64)
      ) dut (
        .clk_fb, .clk_ref, .rst_n, .tdc_q,
        .reg_addr, .reg_wdata(16'd0), .reg_we(1'b0), .reg_rdata,
        .coarse, .fine, .div_p, .tdc_cal, .tdc_late, .lock, .lol, .cal_fail, .tdc_code
      );
    end

    assign outputs[i] = {reg_rdata, coarse, fine, div_p, tdc_cal, tdc_late, lock, lol, cal_fail, tdc_code};
  end

  // --------------------------------------------------------------------------
  // Checks
  // --------------------------------------------------------------------------

  bit watch = 1'b0;
  bit seen [INSTANCES][WIDTH];
  int unknown_outputs = 0;

  initial
    for (int i = 0; i < INSTANCES; i++)
      for (int k = 0; k < WIDTH; k++)
        seen[i][k] = 1'b0;

  // Bit by bit, because $isunknown of a wide word misreports in Icarus
  always @(posedge clk_ref or negedge clk_ref or posedge clk_fb or negedge clk_fb)
    if (watch)
      for (int i = 0; i < INSTANCES; i++)
        for (int k = 0; k < WIDTH; k++)
          if ((outputs[i][k] === 1'bx || outputs[i][k] === 1'bz) && !seen[i][k]) begin
            seen[i][k] = 1'b1;
            unknown_outputs++;
            $display("unknown output: instance %0d bit %0d at %0t ps, reg_addr %0d", i, k, $time, reg_addr);
          end

  always @(negedge clk_ref)
    reg_addr <= reg_addr + 4'd1;

  // TDC words from a fixed seed, so the loops move
  int seed = 11;

  always @(posedge clk_fb)
    #100 tdc_q = {$random(seed), $random(seed)};

  initial begin
    rst_n = 1'bx;
    #1000 rst_n = 1'b0;
    #4000 watch = 1'b1;
    #(20 * 4000) rst_n = 1'b1;
    repeat (2000) @(posedge clk_ref);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
