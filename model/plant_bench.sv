// ============================================================================
// plant_bench.sv  Fixed-code bench of the plant, runs in Icarus
// ============================================================================

`timescale 1ps/1ps

module plant_bench;

  logic [4:0]  coarse = 5'd22;
  logic [6:0]  fine = 7'd71;
  logic [3:0]  div_p = 4'd4;
  logic        tdc_cal = 1'b1;
  logic        tdc_late = 1'b0;
  logic        clk_ref, clk_fb;
  logic [63:0] tdc_q;

  cedrin_plant plant (.coarse, .fine, .div_p, .tdc_cal, .tdc_late, .clk_ref, .clk_fb, .tdc_q);

  localparam logic [63:0] ODD_TAPS = {32{2'b10}};

  function automatic int ones(input logic [63:0] word);
    int count;
    count = 0;
    for (int k = 0; k < 64; k++)
      count += int'(word[k] ^ ODD_TAPS[k]);
    return count;
  endfunction

  realtime ref_rise, ref_fall, ref_next, div_rise, div_fall, div_next;

  initial begin
    // Calibration codes, offset then one DCO period
    repeat (3) @(posedge clk_fb);
    #1;
    $display("cal_offset_code = %0d", ones(tdc_q));
    tdc_late = 1'b1;
    repeat (2) @(posedge clk_fb);
    #1;
    $display("cal_period_code = %0d", ones(tdc_q));

    // Reference and divider waveforms
    @(posedge clk_ref) ref_rise = $realtime;
    @(negedge clk_ref) ref_fall = $realtime;
    @(posedge clk_ref) ref_next = $realtime;
    @(posedge clk_fb) div_rise = $realtime;
    @(negedge clk_fb) div_fall = $realtime;
    @(posedge clk_fb) div_next = $realtime;
    $display("ref_period_ps = %.3f", ref_next - ref_rise);
    $display("ref_high_ps = %.3f", ref_fall - ref_rise);
    $display("div_period_ps = %.3f", div_next - div_rise);
    $display("div_high_ps = %.3f", div_fall - div_rise);

    // Ratio 24 at the same codes
    div_p = 4'd8;
    repeat (2) @(posedge clk_fb);
    div_rise = $realtime;
    @(posedge clk_fb) div_next = $realtime;
    $display("div_period_n24_ps = %.3f", div_next - div_rise);

    // Temperature, sampled at the next DIV edge
    plant.temperature_c = -40.0;
    repeat (2) @(posedge clk_fb);
    #1;
    $display("dco_cold_ghz = %.6f", plant.dco_hz * 1.0e-9);
    plant.temperature_c = 75.0;
    repeat (2) @(posedge clk_fb);
    #1;
    $display("dco_warm_ghz = %.6f", plant.dco_hz * 1.0e-9);

    $display("assertion_failures = %0d", plant.failures);
    $finish;
  end

endmodule
