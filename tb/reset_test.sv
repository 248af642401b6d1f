// ============================================================================
// reset_test.sv  Unknown outputs of cedrin_ctrl from reset to lock
// ============================================================================

`timescale 1ps/1ps

// Icarus starts every flop unknown, which is what this test relies on. A
// bit counts once, however often it is unknown.

module reset_test;

  import cedrin_pkg::*;

  localparam int  INSTANCES     = 3;
  localparam int  WIDTH         = 16 + 5 + 7 + 4 + 1 + 1 + 1 + 1 + 1 + 7;
  localparam int  CYCLE_LIMIT   = 6000;      // clk_ref cycles from reset release
  localparam int  LOCK_HELD     = 200;

  // Plant
  localparam real REF_RISE_PS   = 2000.0;    // first rising edge of clk_ref
  localparam real REF_PERIOD_PS = 4000.0;
  localparam real BAND_LOW_HZ   = 3.7e9;     // band 0 at fine 0
  localparam real BAND_RATIO    = 1.023;     // band 31 at fine 0 near 7.5 GHz
  localparam real FINE_BANDS    = 1.6;       // band steps over fine 0 to 127
  localparam int  DIV_HIGH      = 8;         // DCO periods
  localparam real TAP_PS        = 7.0;
  localparam real OFFSET_PS     = 17.0;
  localparam int  TAPS          = 64;

  logic        clk_ref = 1'b0, clk_fb = 1'b0, clk_preset = 1'b0, rst_n;
  logic [63:0] tdc_q = 64'hAAAAAAAA_55555555, tdc_preset = 64'hAAAAAAAA_55555555;
  logic [3:0]  reg_addr = '0;
  logic [WIDTH-1:0] outputs [INSTANCES];

  always #2000 clk_ref    = !clk_ref;
  always #2200 clk_preset = !clk_preset;

  // --------------------------------------------------------------------------
  // Product instance
  // --------------------------------------------------------------------------

  // The product's own reset values, which run the start-up sequence
  logic [15:0] reg_rdata;
  logic [4:0]  coarse;
  logic [6:0]  fine, tdc_code;
  logic [3:0]  div_p;
  logic        tdc_cal, tdc_late, lock, lol, cal_fail;

  cedrin_ctrl product (
    .clk_fb, .clk_ref, .rst_n, .tdc_q,
    .reg_addr, .reg_wdata(16'd0), .reg_we(1'b0), .reg_rdata,
    .coarse, .fine, .div_p, .tdc_cal, .tdc_late, .lock, .lol, .cal_fail, .tdc_code
  );

  assign outputs[0] = {reg_rdata, coarse, fine, div_p, tdc_cal, tdc_late, lock, lol, cal_fail, tdc_code};

  // --------------------------------------------------------------------------
  // Plant: DCO, divider and TDC
  // --------------------------------------------------------------------------

  function automatic real dco_period_ps(input logic [4:0] coarse_code, input logic [6:0] fine_code);
    real bands;
    bands = real'(coarse_code) + FINE_BANDS * real'(fine_code) / 127.0;
    return 1.0e12 / (BAND_LOW_HZ * BAND_RATIO ** bands);
  endfunction

  function automatic logic [63:0] tdc_word(input real delay_ps);
    real taps;
    int  code;
    taps = $floor((delay_ps + OFFSET_PS) / TAP_PS);
    code = taps < 0.0 ? 0 : taps > real'(TAPS) ? TAPS : $rtoi(taps);
    return (code == 0 ? 64'd0 : {64{1'b1}} >> (TAPS - code)) ^ {32{2'b10}};
  endfunction

  real div_rise_ps = 3000.0;
  real period_ps   = 250.0;
  int  ratio       = 20;

  // A DIV edge in the second half of the reference period reads as early,
  // code 0, and one in the first half as late by its delay. Unknown codes
  // leave the DCO as it was, and the checks count them.
  initial begin
    real delay_ps;
    forever begin
      #(div_rise_ps - $realtime);
      delay_ps = div_rise_ps - REF_RISE_PS - REF_PERIOD_PS * $floor((div_rise_ps - REF_RISE_PS) / REF_PERIOD_PS);
      if (delay_ps >= REF_PERIOD_PS / 2.0)
        delay_ps = delay_ps - REF_PERIOD_PS;
      if (tdc_cal === 1'b1)
        delay_ps = tdc_late === 1'b1 ? period_ps : 0.0;
      clk_fb = 1'b1;

      // the word and the new codes just after the edge
      #1;
      tdc_q = tdc_word(delay_ps);
      if (!$isunknown(coarse) && !$isunknown(fine))
        period_ps = dco_period_ps(coarse, fine);
      if (!$isunknown(div_p))
        ratio = 16 + int'(div_p);

      #(div_rise_ps + real'(DIV_HIGH) * period_ps - $realtime);
      clk_fb = 1'b0;
      div_rise_ps = div_rise_ps + real'(ratio) * period_ps;
    end
  end

  // --------------------------------------------------------------------------
  // Preset instances
  // --------------------------------------------------------------------------

  // Tracking and hold from presets, as the benches that start in a loop
  // state build them, on their own clock and TDC words
  for (genvar i = 1; i < INSTANCES; i++) begin : gen_preset
    logic [15:0] reg_rdata;
    logic [4:0]  coarse;
    logic [6:0]  fine, tdc_code;
    logic [3:0]  div_p;
    logic        tdc_cal, tdc_late, lock, lol, cal_fail;

    cedrin_ctrl #(
      .RESET_STATE  (i == 1 ? STATE_TRACK : STATE_HOLD),
      .RESET_COARSE (5'd16),
      .RESET_FINE   (7'd64)
    ) dut (
      .clk_fb(clk_preset), .clk_ref, .rst_n, .tdc_q(tdc_preset),
      .reg_addr, .reg_wdata(16'd0), .reg_we(1'b0), .reg_rdata,
      .coarse, .fine, .div_p, .tdc_cal, .tdc_late, .lock, .lol, .cal_fail, .tdc_code
    );

    assign outputs[i] = {reg_rdata, coarse, fine, div_p, tdc_cal, tdc_late, lock, lol, cal_fail, tdc_code};
  end

  // TDC words from a fixed seed, so the loops move
  int seed = 11;

  always @(posedge clk_preset)
    #100 tdc_preset = {$random(seed), $random(seed)};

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
  always @(posedge clk_ref or negedge clk_ref or posedge clk_fb or negedge clk_fb or
           posedge clk_preset or negedge clk_preset)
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

  // --------------------------------------------------------------------------
  // Reset and lock
  // --------------------------------------------------------------------------

  real   released_ps, lock_ps;
  int    cycles = 0, lock_run = 0;
  bit    reached;
  string answer;

  initial begin
    rst_n = 1'bx;
    #1000 rst_n = 1'b0;
    #4000 watch = 1'b1;
    #(20 * 4000) rst_n = 1'b1;
    released_ps = $realtime;

    while (lock_run < LOCK_HELD && cycles < CYCLE_LIMIT) begin
      @(posedge clk_ref);
      cycles++;
      if (lock === 1'b1) begin
        if (lock_run == 0)
          lock_ps = $realtime;
        lock_run++;
      end else
        lock_run = 0;
    end
    reached = lock_run >= LOCK_HELD;
    answer  = reached ? "yes" : "no";

    if (reached)
      $display("lock_us = %0.3f", (lock_ps - released_ps) * 1.0e-6);
    $display("coarse = %0d fine = %0d div_p = %0d tdc_period_q4 = %0d kp_calibrated = %0d cal_fail = %0d",
             coarse, fine, div_p, product.loop.tdc_period, product.loop.kp_calibrated, cal_fail);
    $display("lock_reached = %s", answer);
    $display("unknown_outputs = %0d", unknown_outputs);
    if (!reached)
      $display("reset test FAILED: lock not held for %0d reference cycles within %0d", LOCK_HELD, CYCLE_LIMIT);
    if (unknown_outputs != 0)
      $display("reset test FAILED: %0d output bits unknown after reset", unknown_outputs);
    $finish;
  end

endmodule
