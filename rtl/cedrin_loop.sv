// ============================================================================
// cedrin_loop.sv  Sequencer, TDC decoder, PI filter and lock detector
// ============================================================================

`timescale 1ps/1ps

module cedrin_loop
  import cedrin_pkg::*;
#(
  parameter logic [4:0]  RESET_RATIO     = 5'd20,
  parameter logic [9:0]  RESET_KP        = 10'd64,
  parameter logic [15:0] RESET_KI        = 16'd64,
  parameter logic [4:0]  RESET_COARSE    = 5'd0,
  parameter logic [6:0]  RESET_FINE      = 7'd114,
  parameter logic [2:0]  RESET_STATE     = STATE_START
) (
  input  logic        clk_fb,
  input  logic        reset,
  input  logic [63:0] tdc_q,
  input  logic [9:0]  ref_count,

  input  logic [4:0]  ratio,
  input  logic [9:0]  kp,
  input  logic [15:0] ki,
  input  logic [9:0]  lock_count,
  input  logic [4:0]  preset_coarse,
  input  logic [6:0]  preset_fine,
  input  logic [2:0]  mode,
  input  logic [6:0]  band_step,
  input  logic        band_step_new,
  input  logic        reload,
  input  logic        clear_lol,
  input  logic        restart,
  input  logic        gains_new,

  output logic [4:0]  coarse,
  output logic [6:0]  fine,
  output logic [3:0]  div_p,
  output logic        tdc_cal,
  output logic        tdc_late,
  output logic [6:0]  tdc_code,
  output logic [14:0] integrator_readback,
  output logic [3:0]  state,
  output logic [9:0]  tdc_period,
  output logic [9:0]  kp_calibrated,
  output logic [10:0] band_step_last,
  output logic [10:0] band_step_base,
  output logic        lock,
  output logic        lol,
  output logic        cal_fail
);

  // --------------------------------------------------------------------------
  // Number formats and sequencer constants
  // --------------------------------------------------------------------------

  // Preset gains in 2^-13 fine codes, rounded: KP counts 2^-8 and KI 2^-13,
  // and the ratio's scale is Q1.8
  function automatic logic [16:0] kp_preset(input logic [9:0] kp_value, input logic [8:0] scale_value);
    logic [18:0] product;
    product   = 19'(kp_value) * 19'(scale_value) + 19'd4;
    kp_preset = 17'(product >> 3);
  endfunction

  function automatic logic [16:0] ki_preset(input logic [15:0] ki_value, input logic [8:0] scale_value);
    logic [24:0] product;
    product   = 25'(ki_value) * 25'(scale_value) + 25'd128;
    ki_preset = 17'(product >> 8);
  endfunction

  // Boundary b to b + 1 toggles the trailing ones of b and the bit above, so
  // in a binary bank its step depends on their number alone
  function automatic logic [2:0] boundary_kind(input logic [3:0] boundary);
    casez (boundary)
      4'b???0: boundary_kind = 3'd0;
      4'b??01: boundary_kind = 3'd1;
      4'b?011: boundary_kind = 3'd2;
      4'b0111: boundary_kind = 3'd3;
      default: boundary_kind = 3'd4;
    endcase
  endfunction

  localparam int FRAC       = 13;              // fraction bits of the integrator
  localparam int I_WIDTH    = 7 + FRAC;        // Q7.13, fine codes
  localparam int GAIN_WIDTH = 17;              // gains in 2^-13 fine codes a TDC code
  localparam int SUM_WIDTH  = 24;              // signed datapath
  localparam int STEP_SHIFT = FRAC - 4;        // band steps are Q7.4
  localparam int KINDS      = 5;               // kinds of coarse boundary

  localparam logic [I_WIDTH-1:0]          I_MAX        = {7'd127, {FRAC{1'b0}}};
  localparam logic [I_WIDTH-1:0]          I_RESET      = {RESET_FINE, {FRAC{1'b0}}};
  localparam logic signed [SUM_WIDTH-1:0] SUM_I_MAX    = {{(SUM_WIDTH - I_WIDTH){1'b0}}, I_MAX};
  localparam logic signed [SUM_WIDTH-1:0] HALF         = SUM_WIDTH'(1) << (FRAC - 1);
  localparam logic [GAIN_WIDTH-1:0]       KP_EFF_RESET = kp_preset(RESET_KP, gain_scale(RESET_RATIO));
  localparam logic [GAIN_WIDTH-1:0]       KI_EFF_RESET = ki_preset(RESET_KI, gain_scale(RESET_RATIO));
  localparam logic [3:0]                  STATE_RESET  = RESET_STATE == STATE_START ? LOOP_RESTART :
                                                         RESET_STATE == STATE_TRACK ? LOOP_TRACK : LOOP_HOLD;

  localparam logic [6:0]  FINE_SEARCH   = 7'd114;  // 10% of the range from the fast end
  localparam logic [6:0]  FINE_LOW      = 7'd13;   // centre window of drift tracking
  localparam logic [6:0]  FINE_HIGH     = 7'd114;
  localparam int          TRIAL_MARGIN  = 16;
  localparam logic [9:0]  WINDOW_SHORT  = 10'd32;  // clk_ref cycles
  localparam logic [9:0]  WINDOW_MEDIUM = 10'd64;
  localparam logic [9:0]  WINDOW_LONG   = 10'd256;
  // The band pair's windows stop short of the 10-bit count's wrap, since
  // the reference count sampled by a slow clk_fb can move by two at once
  localparam logic [9:0]  WINDOW_BAND   = 10'd1020;
  localparam int          CAL_SKIP      = 2;       // samples after a TDC mode change
  localparam int          CAL_SAMPLES   = 16;
  localparam int          GAIN_STEP     = 4;       // fine codes
  localparam int          GAIN_CYCLES   = 64;
  localparam logic [11:0] ACQUIRE_LIMIT = 12'd2048;
  localparam logic [6:0]  SETTLE_CYCLES = 7'd64;
  localparam int          STEP_GOOD_RUN = 8;       // good samples in a row before a coarse step in lock

  // Phases of the band search
  localparam logic [2:0] SEARCH_CLIMB     = 3'd0;
  localparam logic [2:0] SEARCH_CONFIRM   = 3'd1;
  localparam logic [2:0] SEARCH_SLOW_END  = 3'd2;
  localparam logic [2:0] SEARCH_COUNT     = 3'd3;
  localparam logic [2:0] SEARCH_NEIGHBOUR = 3'd4;

  // Odd taps of the line are inverted at the sampling elements
  localparam logic [63:0] ODD_TAPS = {32{2'b10}};

  // --------------------------------------------------------------------------
  // Sample latch
  // --------------------------------------------------------------------------
  // The word is read on the falling edge, while DIV is low, because the TDC
  // settles during the short high state. A latch open while DIV is high
  // holds the same word from that edge on, but lets the decoder and the PI
  // update start when the TDC's outputs settle instead of at the falling
  // edge, so the update has from the word's arrival to the next rising edge,
  // where the codes change, one reference cycle after the sampling edge.
  // The TDC's samplers switch after their clock tree, later than clk_fb's
  // one buffer, so a new word never reaches a register on the edge that
  // opens the latch; every model of the TDC presents its word after that
  // edge too.

  logic [63:0] sample;
  logic        sample_valid;

  always_latch
    if (reset)
      sample = '0;
    else if (clk_fb)
      sample = tdc_q;

  always_ff @(negedge clk_fb or posedge reset)
    if (reset)
      sample_valid <= 1'b0;
    else
      sample_valid <= 1'b1;

  // --------------------------------------------------------------------------
  // Decoder
  // --------------------------------------------------------------------------
  // Counting ones makes the code immune to bubbles. A zero word decodes to 32.

  logic [63:0]       thermometer;
  logic [6:0]        code;
  logic signed [7:0] error;

  assign thermometer = sample ^ ODD_TAPS;

  cedrin_ones #(.WIDTH(64)) ones (.bits(thermometer), .count(code));

  assign error = $signed({1'b0, code}) - 8'sd32;

  // The port shows the code registered on the rising edge, as the DCO codes
  // are, so that nothing outside waits on the decoder.
  cedrin_reg #(.WIDTH(7), .RESET(7'd32)) tdc_code_reg (
    .clk(clk_fb), .reset, .enable(1'b1), .d(code), .q(tdc_code));

  // --------------------------------------------------------------------------
  // Registers of the sequencer
  // --------------------------------------------------------------------------

  logic [3:0]         state_next;
  logic [4:0]         coarse_next, ratio_applied, ratio_applied_next;
  logic [6:0]         fine_next;
  logic [I_WIDTH-1:0] integrator, integrator_next;
  logic [2:0]         mode_applied;
  logic [10:0]        step_base, base_scaled;
  logic               base_valid;
  logic signed [8:0]  step_offset [KINDS];
  logic [KINDS-1:0]   offset_valid;
  logic               step_write, step_discard, steps_clear;

  cedrin_reg #(.WIDTH(4), .RESET(STATE_RESET)) state_reg (
    .clk(clk_fb), .reset, .enable(1'b1), .d(state_next), .q(state));

  cedrin_reg #(.WIDTH(5), .RESET(RESET_COARSE)) coarse_reg (
    .clk(clk_fb), .reset, .enable(1'b1), .d(coarse_next), .q(coarse));

  cedrin_reg #(.WIDTH(7), .RESET(RESET_FINE)) fine_reg (
    .clk(clk_fb), .reset, .enable(1'b1), .d(fine_next), .q(fine));

  cedrin_reg #(.WIDTH(I_WIDTH), .RESET(I_RESET)) integrator_reg (
    .clk(clk_fb), .reset, .enable(1'b1), .d(integrator_next), .q(integrator));

  cedrin_reg #(.WIDTH(5), .RESET(RESET_RATIO)) ratio_applied_reg (
    .clk(clk_fb), .reset, .enable(1'b1), .d(ratio_applied_next), .q(ratio_applied));

  cedrin_reg #(.WIDTH(3), .RESET(RESET_STATE)) mode_reg (
    .clk(clk_fb), .reset, .enable(1'b1), .d(mode), .q(mode_applied));

  assign div_p = ratio_applied[3:0];

  // Working registers, all zero at reset
  logic [11:0]        counter, counter_next;
  logic [2:0]         phase, phase_next;
  logic               window_run, window_run_next;
  logic [9:0]         window_start, window_start_next, window_count, window_count_next;
  logic [9:0]         window_length, window_length_next;
  logic [10:0]        cal_sum, cal_sum_next, offset_sum, offset_sum_next;
  logic signed [11:0] gain_sum, gain_sum_next;
  logic [6:0]         gain_base, gain_base_next, previous_code;
  logic [3:0]         gain_fraction, gain_fraction_next, gain_dither, gain_dither_next;
  logic               tdc_cal_next, tdc_late_next;
  logic [9:0]         tdc_period_next, kp_calibrated_next;
  logic               calibrated, calibrated_next;
  logic               divide_run, divide_run_next;
  logic [3:0]         divide_bit, divide_bit_next;
  logic [11:0]        divide_rest, divide_rest_next;
  logic [9:0]         quotient, quotient_next;
  logic [6:0]         settle, settle_next;
  logic               refine_armed, refine_armed_next, refine_up, refine_up_next;
  logic [2:0]         refine_kind, refine_kind_next;
  logic [I_WIDTH-1:0] refine_before, refine_before_next;
  logic               trial_done, trial_done_next;
  logic [10:0]        band_step_last_next;
  logic [13:0]        band_count, band_count_next;
  logic               neighbour_up, neighbour_up_next;
  logic               estimate_run, estimate_run_next;

  always_ff @(posedge clk_fb or posedge reset)
    if (reset) begin
      counter        <= '0;
      phase          <= '0;
      window_run     <= 1'b0;
      tdc_cal        <= 1'b0;
      tdc_late       <= 1'b0;
      tdc_period     <= '0;
      kp_calibrated  <= '0;
      calibrated     <= 1'b0;
      divide_run     <= 1'b0;
      settle         <= '0;
      refine_armed   <= 1'b0;
      trial_done     <= 1'b0;
      band_step_last <= '0;
      estimate_run   <= 1'b0;
    end else begin
      counter        <= counter_next;
      phase          <= phase_next;
      window_run     <= window_run_next;
      tdc_cal        <= tdc_cal_next;
      tdc_late       <= tdc_late_next;
      tdc_period     <= tdc_period_next;
      kp_calibrated  <= kp_calibrated_next;
      calibrated     <= calibrated_next;
      divide_run     <= divide_run_next;
      settle         <= settle_next;
      refine_armed   <= refine_armed_next;
      trial_done     <= trial_done_next;
      band_step_last <= band_step_last_next;
      estimate_run   <= estimate_run_next;
    end

  // Data registers, each written by the sequencer before it is read, so
  // they take no reset
  always_ff @(posedge clk_fb) begin
    window_start  <= window_start_next;
    window_count  <= window_count_next;
    window_length <= window_length_next;
    cal_sum       <= cal_sum_next;
    offset_sum    <= offset_sum_next;
    gain_sum      <= gain_sum_next;
    gain_base     <= gain_base_next;
    gain_fraction <= gain_fraction_next;
    gain_dither   <= gain_dither_next;
    divide_bit    <= divide_bit_next;
    divide_rest   <= divide_rest_next;
    quotient      <= quotient_next;
    refine_up     <= refine_up_next;
    refine_kind   <= refine_kind_next;
    refine_before <= refine_before_next;
    band_count    <= band_count_next;
    neighbour_up  <= neighbour_up_next;
  end

  // --------------------------------------------------------------------------
  // Gains
  // --------------------------------------------------------------------------
  // Preset gains are set for N = 20 and scaled by 20 / N. A calibrated Kp is
  // measured at the ratio in use, and its Ki is exactly Kp/32.
  //
  // The preset products are formed one bit of the scale a cycle. A round
  // takes the scale in its first cycle and starts again whenever the ratio
  // changes or RATIO, KP or KI is written, so the loop has the new gains
  // GAIN_ROUND cycles after the last change.

  localparam logic [3:0] GAIN_ROUND = 4'd10;

  logic [3:0]  gain_cycle;
  logic        gain_changed;
  logic [4:0]  ratio_taken;
  logic [8:0]  scale;
  logic [10:0] kp_sum;
  logic [16:0] ki_sum;
  logic [9:0]  kp_high;
  logic [5:0]  kp_low;
  logic [15:0] ki_high;
  logic        ki_low;

  // the ratio taken is unknown only before the first cycle of the first round
  assign gain_changed = gain_cycle != 4'd0 && (ratio_taken != ratio_applied || gains_new);

  always_ff @(posedge clk_fb or posedge reset)
    if (reset)
      gain_cycle <= '0;
    else if (gain_changed)
      gain_cycle <= '0;
    else if (gain_cycle != GAIN_ROUND)
      gain_cycle <= gain_cycle + 4'd1;

  // Shift and add, low scale bit first. Each cycle shifts one product bit
  // out, and only the bits kept by the rounding shift are stored (3 and up
  // for Kp, 8 and up for Ki). The rounding half enters as a carry in the
  // cycle of its bit.
  assign scale  = gain_scale(ratio_taken);
  assign kp_sum = 11'(ripple_sum(24'(kp_high), scale[gain_cycle - 4'd1] ? 24'(kp) : 24'd0, gain_cycle == 4'd3));
  assign ki_sum = 17'(ripple_sum(24'(ki_high), scale[gain_cycle - 4'd1] ? 24'(ki) : 24'd0, gain_cycle == 4'd8));

  always_ff @(posedge clk_fb)
    if (gain_cycle == 4'd0) begin
      ratio_taken <= ratio_applied;
      kp_high     <= '0;
      ki_high     <= '0;
    end else if (gain_cycle != GAIN_ROUND) begin
      {kp_high, kp_low} <= {kp_sum, kp_low[5:1]};
      {ki_high, ki_low} <= ki_sum;
    end

  logic                  gain_load;
  logic [GAIN_WIDTH-1:0] kp_wanted, ki_wanted, kp_eff, ki_eff;

  assign kp_wanted = calibrated ? {2'd0, kp_calibrated, 5'd0} : {1'b0, kp_high, kp_low};
  assign ki_wanted = calibrated ? {7'd0, kp_calibrated}       : {ki_high, ki_low};
  assign gain_load = calibrated || (gain_cycle == GAIN_ROUND && !gain_changed);

  cedrin_reg #(.WIDTH(GAIN_WIDTH), .RESET(KP_EFF_RESET)) kp_eff_reg (
    .clk(clk_fb), .reset, .enable(gain_load), .d(kp_wanted), .q(kp_eff));

  cedrin_reg #(.WIDTH(GAIN_WIDTH), .RESET(KI_EFF_RESET)) ki_eff_reg (
    .clk(clk_fb), .reset, .enable(gain_load), .d(ki_wanted), .q(ki_eff));

  // --------------------------------------------------------------------------
  // Coarse steps of drift tracking, acquisition and the band-step trial
  // --------------------------------------------------------------------------
  // A step moves the coarse code by one and the integrator by the stored band
  // step in the same update, so the DCO frequency barely moves. In tracking
  // the loop then opens for two cycles, and the phase change over the first
  // of them gives the error of the stored step, which is taken out of the
  // integrator before the loop closes again.

  logic        tracking, acquiring, stepping, loop_closed, update;
  logic        lock_detected, good, settled;
  logic [9:0]  lock_run;
  logic        drift_up, drift_down, rail_up, rail_down, trial_up, trial_down;
  logic        step_up, step_down;

  assign tracking    = state == LOOP_TRACK;
  assign acquiring   = state == LOOP_ACQUIRE;
  assign stepping    = state == LOOP_STEP;
  assign loop_closed = tracking || (acquiring && counter >= 12'(CAL_SKIP));
  assign update      = loop_closed && sample_valid;
  assign settled     = settle == 7'd0;

  logic [2:0] kind_up, kind_down;

  assign kind_up   = boundary_kind(coarse[3:0]);
  assign kind_down = boundary_kind(coarse[3:0] - 4'd1);

  // Coarse steps in lock wait for a run of good samples, since a lone good
  // sample among wide ones says nothing about the frequency. The run is of
  // the samples before this one, so the step is known before the code.
  logic good_run;

  assign good_run   = lock_run >= 10'(STEP_GOOD_RUN);
  // No coarse step in lock until a band step is known
  logic step_ready;
  logic [6:0] base_codes;

  assign step_ready = lock_detected && good_run && settled && base_valid;
  assign base_codes = base_scaled[10:4];
  assign drift_up   = step_ready && fine > FINE_HIGH && coarse != 5'd31;
  assign drift_down = step_ready && fine < FINE_LOW  && coarse != 5'd0;
  assign rail_up    = acquiring && settled && integrator == I_MAX && coarse != 5'd31;
  assign rail_down  = acquiring && settled && integrator == '0    && coarse != 5'd0;
  // The trial waits until the step lands TRIAL_MARGIN codes inside the centre
  // window, so that drift tracking does not step straight back.
  assign trial_up   = tracking && !trial_done && step_ready && coarse != 5'd31 &&
                      {1'b0, fine} >= {1'b0, base_codes} + 8'(FINE_LOW) + 8'(TRIAL_MARGIN);
  assign trial_down = tracking && !trial_done && step_ready && coarse != 5'd0 &&
                      {1'b0, fine} + {1'b0, base_codes} + 8'(TRIAL_MARGIN) <= 8'(FINE_HIGH);

  // The PI update's integrator base follows a step before sample_valid,
  // which comes from the falling edge, is known; without it no update is
  // taken at all.
  logic step_up_any, step_down_any;

  assign step_up_any   = tracking && (drift_up || trial_up);
  assign step_down_any = tracking && !step_up_any && (drift_down || trial_down);
  assign step_up       = sample_valid && step_up_any;
  assign step_down     = sample_valid && step_down_any;

  // --------------------------------------------------------------------------
  // PI filter
  // --------------------------------------------------------------------------
  // I' = clamp(clamp(I + step) + Ki e) and fine = clamp(round(I' + Kp e)),
  // with e = code - 32. Only the code is late, so each product is a sum of
  // the code's digits times multiples of the gain, added in one carry-save
  // sum to the integrator base or the rounding half.

  typedef logic signed [SUM_WIDTH-1:0] wide_t;

  // The selections of the PI update are AND-OR terms with one-hot selects,
  // which ABC maps to fewer cells than the same choice as a case or ?: chain.
  function automatic logic [I_WIDTH-1:0] clamp_integrator(input wide_t value);
    logic low, high;
    low  = value < 0;
    high = !low && value > SUM_I_MAX;
    return (value[I_WIDTH-1:0] & {I_WIDTH{!low && !high}}) | (I_MAX & {I_WIDTH{high}});
  endfunction

  function automatic logic [6:0] clamp_fine(input logic signed [SUM_WIDTH-FRAC:0] value);
    return value < 0   ? 7'd0   :
           value > 127 ? 7'd127 :
                         value[6:0];
  endfunction

  wide_t kp_wide, ki_wide, base;

  assign kp_wide  = {{(SUM_WIDTH - GAIN_WIDTH){1'b0}}, kp_eff};
  assign ki_wide  = {{(SUM_WIDTH - GAIN_WIDTH){1'b0}}, ki_eff};

  // One base, since the coarse step is decided ahead of the code. A band
  // step has no bits below 2^-4 codes, so only the integrator's bits from
  // there up enter the sum.
  logic [10:0]        step_size;
  logic signed [12:0] step_moved;

  logic [2:0] step_kind;

  // The boundary's step is the base plus its own offset, once that is known
  logic signed [8:0] offset_chosen;
  logic [12:0]       step_sum;

  assign step_kind = step_up_any ? kind_up : kind_down;
  always_comb begin
    offset_chosen = '0;
    for (int b = 0; b < KINDS; b++)
      offset_chosen = offset_chosen | (step_offset[b] & {9{offset_valid[b] && step_kind == 3'(b)}});
  end
  assign step_sum  = 13'(ripple_sum(24'(base_scaled), 24'(signed'(offset_chosen)), 1'b0));
  assign step_size = step_sum[12] ? 11'd0 : step_sum[11] ? 11'd2047 : step_sum[10:0];
  assign step_moved = 13'(ripple_sum(24'(integrator[I_WIDTH-1:STEP_SHIFT]),
                                   step_up_any   ? ~24'(step_size) :
                                   step_down_any ?  24'(step_size) : 24'd0,
                                   step_up_any));
  assign base       = {{(SUM_WIDTH - I_WIDTH){1'b0}},
                       clamp_integrator({{(SUM_WIDTH - 13 - STEP_SHIFT){step_moved[12]}}, step_moved,
                                         integrator[STEP_SHIFT-1:0]})};

  // Each product is taken in base-4 digits of the code: bits 1:0, 3:2 and
  // 6:4. The low digits select a multiple 0 to 3 of the gain, and 3 X is
  // the one that needs a sum. The top digit, at most 4 since the code is at
  // most 64, is taken less 2, which brings in the -32 X of e. Its multiple
  // is then -2 X to 2 X, a negative one inverted, and the 1 that completes
  // the negation goes in bit 0 of the middle digit's term, always 0 there.
  function automatic wide_t multiple(input wide_t x, input wide_t x3, input logic [1:0] digit);
    return (x & {SUM_WIDTH{digit == 2'd1}}) | ((x <<< 1) & {SUM_WIDTH{digit == 2'd2}}) |
           (x3 & {SUM_WIDTH{digit == 2'd3}});
  endfunction

  wide_t ki_three, kp_three, ki_top, kp_top;
  wide_t ki_digit [3], kp_digit [3];
  logic  top_one, top_two, top_negative;

  assign ki_three     = ripple_sum(ki_wide, ki_wide <<< 1, 1'b0);
  assign kp_three     = ripple_sum(kp_wide, kp_wide <<< 1, 1'b0);
  assign top_one      = code[4];
  assign top_two      = !code[5] && !code[4];
  assign top_negative = !code[6] && !code[5];

  assign ki_digit[0] = multiple(ki_wide, ki_three, code[1:0]);
  assign kp_digit[0] = multiple(kp_wide, kp_three, code[1:0]);
  assign ki_digit[1] = (multiple(ki_wide, ki_three, code[3:2]) <<< 2) | wide_t'(top_negative);
  assign kp_digit[1] = (multiple(kp_wide, kp_three, code[3:2]) <<< 2) | wide_t'(top_negative);
  assign ki_top      = (ki_wide & {SUM_WIDTH{top_one}}) | ((ki_wide <<< 1) & {SUM_WIDTH{top_two}});
  assign kp_top      = (kp_wide & {SUM_WIDTH{top_one}}) | ((kp_wide <<< 1) & {SUM_WIDTH{top_two}});
  assign ki_digit[2] = top_negative ? ~(ki_top <<< 4) : ki_top <<< 4;
  assign kp_digit[2] = top_negative ? ~(kp_top <<< 4) : kp_top <<< 4;

  // The integrator's sum starts from the base, and the proportional sum
  // from the rounding half. In the cycles that correct a coarse step the
  // proportional sum is taken instead as fine / 8 + Kp (code - held code)
  // after one open cycle, or fine / 4 + Kp (code - held code) after two,
  // the held code being the sample before the step shows, and the held
  // sample's Kp term is its proportional sum less the half.
  wide_t proportional_operand, proportional_previous;
  logic  correcting;

  assign correcting           = stepping && counter != 12'd0;
  assign proportional_operand = correcting && counter == 12'd1 ?
                                  ripple_sum({6'd0, {1'b0, fine} + 8'd4, 10'd0}, ~proportional_previous, 1'b1) :
                                correcting ?
                                  ripple_sum({5'd0, {1'b0, fine} + 8'd2, 11'd0}, ~proportional_previous, 1'b1)
                                           : HALF;

  // the late sums
  wide_t              integrator_sum, proportional, control;
  logic [I_WIDTH-1:0] integrator_pi;
  logic [6:0]         fine_pi;

  cedrin_add #(.WIDTH(SUM_WIDTH), .OPERANDS(4)) integral_add (
    .a(base), .b(ki_digit[0]), .c(ki_digit[1]), .d(ki_digit[2]), .sum(integrator_sum));
  cedrin_add #(.WIDTH(SUM_WIDTH), .OPERANDS(4)) proportional_add (
    .a(proportional_operand), .b(kp_digit[0]), .c(kp_digit[1]), .d(kp_digit[2]), .sum(proportional));

  always_ff @(posedge clk_fb)
    if (sample_valid && !correcting)
      proportional_previous <= proportional;

  assign integrator_pi = clamp_integrator(integrator_sum);

  // whole part and top four fraction bits, where the gain pattern centres
  logic [6:0] pi_whole;
  logic [3:0] pi_fraction;

  assign pi_whole    = integrator_pi[I_WIDTH-1:FRAC];
  assign pi_fraction = integrator_pi[FRAC-1:FRAC-4];

  cedrin_add #(.WIDTH(SUM_WIDTH)) control_add (
    .a({{(SUM_WIDTH - I_WIDTH){1'b0}}, integrator_pi}), .b(proportional), .c('0), .d('0), .sum(control));

  // rounded half up, and clamped
  assign fine_pi = clamp_fine((SUM_WIDTH - FRAC + 1)'(control >>> FRAC));

  // Acquisition leaves a railed fine code, or lock outside the centre
  // window, for the next band
  logic acquire_up, acquire_down;

  assign acquire_up   = rail_up   || (acquiring && lock_detected && fine_pi > FINE_HIGH && coarse != 5'd31);
  assign acquire_down = rail_down || (acquiring && lock_detected && fine_pi < FINE_LOW  && coarse != 5'd0);

  assign integrator_readback = integrator[I_WIDTH-1:FRAC-8];

  // --------------------------------------------------------------------------
  // Frequency windows
  // --------------------------------------------------------------------------
  // A window counts clk_fb cycles while the synchronised clk_ref count moves
  // by window_length. The synchroniser's delay is the same at both ends.

  logic [9:0] elapsed;
  logic       window_done;

  assign elapsed     = ref_count - window_start;
  assign window_done = window_run && elapsed >= window_length;

  // --------------------------------------------------------------------------
  // Band-step refinement
  // --------------------------------------------------------------------------
  // SETTLE_CYCLES after a step taken in lock, the integrator's change across
  // the step is the band step at that boundary.

  logic signed [I_WIDTH:0] refine_difference, refine_signed;
  logic signed [12:0]      refine_rounded;
  logic                    refine_carry;
  logic [10:0]             refine_value;
  logic                    refine_now, refine_valid;

  // The step down rounds -d as ~d + 1 + half, so its carry out of the
  // dropped bits comes one count earlier
  assign refine_difference = (I_WIDTH + 1)'(ripple_sum(24'(refine_before), ~24'(integrator), 1'b1));
  assign refine_signed     = refine_up ? refine_difference : ~refine_difference;
  assign refine_carry      = refine_signed[STEP_SHIFT-1] || (!refine_up && &refine_signed[STEP_SHIFT-2:0]);
  assign refine_rounded    = 13'(ripple_sum({{12{refine_signed[I_WIDTH]}}, refine_signed[I_WIDTH:STEP_SHIFT]},
                                        24'd0, refine_carry));
  assign refine_valid      = refine_rounded >= 16 && refine_rounded <= 2032;
  assign refine_value      = refine_rounded[10:0];
  assign refine_now        = update && settle == 7'd1 && refine_armed && lock_detected;
  assign step_write        = refine_now && refine_valid;

  // Stored steps: a base and an offset for each kind of boundary. The first
  // step measured since the base was set becomes the base; a later one moves
  // the base, and with it every stored step, by its own change, or sets the
  // offset of a kind not measured yet. A new estimate or a BAND_STEP write
  // sets the base. A step followed by loss of lock loses its offset, and
  // only reset or a ratio change clears them all.
  logic signed [8:0]  offset_refined;
  logic signed [11:0] refine_operand;
  logic signed [12:0] refine_less;
  logic               offset_known;
  logic [10:0]        estimate_value;
  logic               estimate_done;

  assign offset_known   = offset_valid[refine_kind];
  assign offset_refined = step_offset[refine_kind];
  assign refine_operand = offset_known ? 12'(offset_refined) : {1'b0, base_scaled};
  assign refine_less    = 13'(ripple_sum(24'(refine_value), ~24'(refine_operand), 1'b1));
  assign steps_clear    = ratio != ratio_applied;

  // The base each write leaves: the first step measured, the base less a
  // known kind's offset, or for a kind not measured yet the scaled base
  // taken as it stands, its offset set against it
  logic        base_written;
  logic [10:0] base_new;

  assign base_written = !steps_clear && (band_step_new || estimate_done || step_write);
  assign base_new     = band_step_new      ? {band_step, 4'd0} :
                        estimate_done      ? estimate_value :
                        offset_valid == '0 ? refine_value :
                        !offset_known      ? base_scaled :
                        refine_less[12]    ? 11'd16 : refine_less[10:0];

  always_ff @(posedge clk_fb or posedge reset)
    if (reset) begin
      step_base    <= '0;
      base_valid   <= 1'b0;
      offset_valid <= '0;
    end else if (steps_clear) begin
      base_valid   <= 1'b0;
      offset_valid <= '0;
    end else if (band_step_new) begin
      step_base    <= base_new;
      base_valid   <= 1'b1;
      offset_valid <= '0;
    end else if (estimate_done) begin
      step_base  <= base_new;
      base_valid <= 1'b1;
    end else if (step_write) begin
      step_base <= base_new;
      if (!offset_known)
        offset_valid[refine_kind] <= 1'b1;
    end else if (step_discard)
      offset_valid[refine_kind] <= 1'b0;

  // offsets beyond 16 codes are held there
  always_ff @(posedge clk_fb)
    if (step_write && !offset_known && !steps_clear && !band_step_new && !estimate_done)
      step_offset[refine_kind] <= offset_valid == '0                   ? 9'sd0    :
                                  refine_less > 13'sd255               ? 9'sd255  :
                                  refine_less < -13'sd255              ? -9'sd255 : 9'(refine_less);

  assign band_step_base = base_scaled;

  // --------------------------------------------------------------------------
  // Band step against temperature
  // --------------------------------------------------------------------------
  // The band step in fine codes falls as the DCO warms: by 12% from -40 to
  // 125 C at ff and 21% at ss, while the integrator climbs about 160 codes,
  // counted across the bands it steps. Between measurements the loop reads
  // the warming as the integrator's climb since the base was last written,
  // and takes the base down by 1/1024 of itself a code of climb (0.07% to
  // 0.13% a code at ff and ss), or up for a fall. The product runs serially,
  // one bit of the climb a cycle, high first, and restarts whenever the base
  // is written, when the scaled base is the base itself.

  localparam logic [2:0] RESCALE_LAST = 3'd7;

  logic [6:0]         drift_ref;
  logic signed [7:0]  drift_now, drift_held;
  logic [6:0]         drift_size;
  logic [2:0]         rescale_cycle;
  logic [17:0]        rescale_acc;
  logic [17:0]        rescale_sum;
  logic [12:0]        rescale_result;
  logic               rescale_ready;

  assign drift_now   = $signed({1'b0, integrator[I_WIDTH-1:FRAC]}) - $signed({1'b0, drift_ref});
  assign drift_size  = drift_held[7] ? 7'(-drift_held) : drift_held[6:0];
  assign rescale_sum = 18'(ripple_sum(24'({rescale_acc[16:0], 1'b0}),
                                      drift_size[3'd7 - rescale_cycle] ? 24'(step_base) : 24'd0,
                                      1'b0));
  // 11-bit base less or plus the product's whole 2^-10 part, held to 1 to
  // 127 codes
  assign rescale_result = 13'(ripple_sum(24'(step_base),
                                         drift_held[7] ? 24'(rescale_acc[17:10]) : ~24'(rescale_acc[17:10]),
                                         !drift_held[7]));

  always_ff @(posedge clk_fb or posedge reset)
    if (reset) begin
      drift_ref     <= '0;
      drift_held    <= '0;
      rescale_cycle <= '0;
      rescale_acc   <= '0;
      rescale_ready <= 1'b0;
      base_scaled   <= '0;
    end else if (base_written) begin
      drift_ref     <= integrator[I_WIDTH-1:FRAC];
      rescale_cycle <= '0;
      rescale_ready <= 1'b0;
      base_scaled   <= base_new;
    end else if (rescale_cycle == 3'd0) begin
      // the finished product is taken, and the next climb held
      if (rescale_ready)
        base_scaled <= rescale_result[12]            ? 11'd16   :
                       rescale_result[11]            ? 11'd2032 :
                       rescale_result[10:0] < 11'd16 ? 11'd16   :
                       rescale_result[10:0] > 11'd2032 ? 11'd2032 : rescale_result[10:0];
      drift_held    <= drift_now;
      rescale_acc   <= '0;
      rescale_cycle <= 3'd1;
    end else begin
      rescale_acc   <= rescale_sum;
      rescale_cycle <= rescale_cycle == RESCALE_LAST ? 3'd0 : rescale_cycle + 3'd1;
      rescale_ready <= rescale_cycle == RESCALE_LAST;
    end

  // --------------------------------------------------------------------------
  // Band-step estimate
  // --------------------------------------------------------------------------
  // The band search counts DCO cycles (DIV cycles times N) over equal windows
  // in the band found and its neighbour, so band_count ends as the band step
  // in DCO cycles a window. The gain measurement gives G, the TDC codes that
  // a fine code moves the phase in a reference cycle, as gain_sum = 256 G.
  // A step of band_count over a window of W reference periods then spans
  // band_count P / (W G) fine codes, P being the DCO period in taps. In
  // Q7.4, with P in Q6.4 and W = 1024, that is band_count P / (4 gain_sum).
  // The windows run 1,020 cycles, which the estimate leaves as a 0.4% error.
  // The product takes P's bits high first, one a cycle, and the quotient
  // one bit a cycle, on one shared adder.

  localparam logic [5:0] ESTIMATE_PRODUCT = 6'd10;
  localparam logic [5:0] ESTIMATE_LAST    = 6'd33;

  logic [5:0]  estimate_cycle;
  logic [23:0] estimate_acc, estimate_a, estimate_b, estimate_sum;
  logic [13:0] estimate_rest;
  logic        multiplying, estimate_fits;
  logic        count_up;
  logic [13:0] band_counted;

  assign count_up     = phase == SEARCH_COUNT ? coarse != 5'd0 : neighbour_up;
  assign band_counted = 14'(ripple_sum(24'(band_count), count_up ? 24'(ratio_applied) : ~24'(ratio_applied),
                                       !count_up));

  // the band above must run faster, and the difference must fit the product
  logic band_difference_fits;

  assign band_difference_fits = !band_count[13] && band_count != '0;

  assign multiplying  = estimate_cycle < ESTIMATE_PRODUCT;
  assign estimate_a   = multiplying ? {estimate_acc[22:0], 1'b0} : {9'd0, estimate_rest[13:0], estimate_acc[23]};
  assign estimate_b   = multiplying ? (tdc_period[4'd9 - estimate_cycle[3:0]] ? 24'(band_count) : 24'd0)
                                    : ~{10'd0, gain_sum, 2'd0};
  assign estimate_sum = ripple_sum(estimate_a, estimate_b, !multiplying);
  assign estimate_fits = !estimate_sum[23];

  always_ff @(posedge clk_fb)
    if (!estimate_run) begin
      estimate_cycle <= '0;
      estimate_acc   <= '0;
      estimate_rest  <= '0;
    end else begin
      estimate_cycle <= estimate_cycle + 6'd1;
      if (multiplying)
        estimate_acc <= estimate_sum;
      else begin
        estimate_acc  <= {estimate_acc[22:0], estimate_fits};
        estimate_rest <= estimate_fits ? estimate_sum[13:0] : estimate_a[13:0];
      end
    end

  assign estimate_done  = estimate_run && estimate_cycle == ESTIMATE_LAST;
  // the quotient's last bit arrives with the done cycle; a step outside
  // 1 to 127 codes is held at the end
  logic [23:0] quotient_final;

  assign quotient_final = {estimate_acc[22:0], estimate_fits};
  assign estimate_value = quotient_final > 24'd2032 ? 11'd2032 :
                          quotient_final < 24'd16   ? 11'd16   : quotient_final[10:0];

  // --------------------------------------------------------------------------
  // Gain measurement
  // --------------------------------------------------------------------------
  // The loop is opened and the fine code stepped by GAIN_STEP in a balanced
  // pattern (up 4, down 8, up 4 cycles, four times). The phase moves GAIN_STEP
  // times G taps a cycle against the step, G being the TDC codes a fine code
  // moves the phase in one reference cycle. The sum over 64 cycles is 256 G,
  // and Kp = 0.125 / G, in 2^-8 units, is 8192 over that sum. A change of
  // fine code set at one rising edge shows in the sample read two edges later.
  // The pattern is centred on the integrator, whose top four fraction bits a
  // first-order accumulator adds back as a carry into the code, so its mean
  // frequency is the locked one to 1/16 code and the phase stays near the
  // set point. On a whole code alone the phase would drift by the dropped
  // fraction, up to 7 taps in 16 cycles at ff, into the TDC's end.

  function automatic logic gain_sign(input logic [1:0] quarter);
    gain_sign = quarter == 2'd0 || quarter == 2'd3;
  endfunction

  logic signed [7:0] code_step;
  logic [1:0]        gain_quarter_seen;

  assign code_step       = $signed({1'b0, code}) - $signed({1'b0, previous_code});
  assign gain_quarter_seen = 2'((counter - 12'd2) >> 2);

  logic [4:0] dither_sum;
  logic [3:0] dither_next;
  logic [6:0] gain_code;

  assign dither_sum  = {1'b0, gain_dither} + {1'b0, gain_fraction};
  assign dither_next = dither_sum[3:0];
  assign gain_code   = gain_base + 7'(dither_sum[4]);

  // --------------------------------------------------------------------------
  // Lock detector
  // --------------------------------------------------------------------------
  // Lock needs lock_count consecutive samples with |e| < 4 (a count of 0 acts
  // as 1). In tracking, lock is lost, and lol set until reset or a clear
  // command, after four saturated samples in a row, or while locked when a
  // count of wide samples reaches LOSS_COUNT. The count rises on a sample
  // with |e| of 4 or more and falls on a good one, so a frequency error that
  // keeps the code inside the span is caught even when a good sample breaks
  // the run now and then (31 wide samples of every 32 reach the count after
  // 33). The count holds for SETTLE_CYCLES after a coarse step, since the
  // phase error that a step leaves decays over about 30 samples. A coarse
  // step in lock needs a run of good samples, so wide samples broken by lone
  // good ones cannot hold the count off.

  localparam int LOSS_COUNT = 32;

  logic [2:0]  saturated_run;
  logic [5:0]  wide_count;
  logic [10:0] lock_counted;
  logic        saturated, lock_reached, lost;

  assign good         = (error > -8'sd4) && (error < 8'sd4);
  assign saturated    = (code == 7'd0) || (code == 7'd64);
  assign lock_counted = 11'(ripple_sum(24'(lock_run), 24'd0, 1'b1));
  assign lock_reached = good && lock_counted >= {1'b0, lock_count};
  assign lost         = tracking && update &&
                        ((saturated && saturated_run >= 3'd3) ||
                         (lock_detected && settled && !good && wide_count >= 6'(LOSS_COUNT - 1)));
  assign step_discard = lost && !settled;

  // Tracking and its coarse steps form one span for the detector
  function automatic logic [1:0] lock_span(input logic [3:0] loop_state);
    lock_span = loop_state == LOOP_ACQUIRE ? 2'd1 :
                (loop_state == LOOP_TRACK || loop_state == LOOP_STEP) ? 2'd2 : 2'd0;
  endfunction

  logic lock_restart;

  assign lock_restart = lock_span(state) == 2'd0 || lock_span(state_next) != lock_span(state);

  always_ff @(posedge clk_fb or posedge reset)
    if (reset) begin
      lock_run      <= '0;
      saturated_run <= '0;
      wide_count    <= '0;
      lock_detected <= 1'b0;
      lol           <= 1'b0;
    end else begin
      if (lock_restart) begin
        lock_run      <= '0;
        saturated_run <= '0;
        wide_count    <= '0;
        lock_detected <= 1'b0;
      end else if (update) begin
        if (!good)
          lock_run <= '0;
        else if (lock_run != 10'h3ff)
          lock_run <= lock_counted[9:0];

        if (!saturated)
          saturated_run <= '0;
        else if (saturated_run != 3'd4)
          saturated_run <= saturated_run + 3'd1;

        if (!lock_detected || lost)
          wide_count <= '0;
        else if (!settled)
          wide_count <= wide_count;
        else if (!good)
          wide_count <= wide_count + 6'd1;
        else if (wide_count != 6'd0)
          wide_count <= wide_count - 6'd1;

        if (lost)
          lock_detected <= 1'b0;
        else if (lock_reached)
          lock_detected <= 1'b1;
      end

      if (lost)
        lol <= 1'b1;
      else if (clear_lol)
        lol <= 1'b0;
    end

  // Registered from the next state, so that no decode of the state reaches
  // the status synchroniser and lock falls on the edge that sets lol
  logic lock_detected_next;

  assign lock_detected_next = !lock_restart && (update ? !lost && (lock_reached || lock_detected) : lock_detected);

  always_ff @(posedge clk_fb or posedge reset)
    if (reset) begin
      lock     <= 1'b0;
      cal_fail <= 1'b0;
    end else begin
      lock     <= lock_detected_next && lock_span(state_next) == 2'd2;
      cal_fail <= state_next == LOOP_FAIL;
    end

  // --------------------------------------------------------------------------
  // Sequencer
  // --------------------------------------------------------------------------

  logic               start_mode, restart_now;
  logic signed [15:0] count_error, fine_moved;
  logic [6:0]         fine_counted;
  logic signed [11:0] period_measured;
  logic [9:0]         period_taps;
  logic [11:0]        rest_shifted, quotient_bit;
  logic [12:0]        rest_less;
  logic [9:0]         quotient_with_bit;
  logic [9:0]         kp_from_quotient;
  logic               rest_fits;
  logic [1:0]         gain_quarter_now;
  logic signed [15:0] codes_counted;

  assign start_mode   = mode_applied == STATE_START;
  assign restart_now  = (mode != mode_applied && mode == STATE_START) ||
                        (start_mode && (restart || lost ||
                         (ratio != ratio_applied && state != LOOP_RESTART)));
  assign count_error  = $signed({6'd0, window_count}) - $signed({6'd0, window_length});

  // fine code moved by the count error, at a nominal 16 codes a count over 64
  // cycles and 4 over 256
  assign codes_counted = phase == 3'd0 ? count_error <<< 4 : count_error <<< 2;
  assign fine_moved    = $signed({9'd0, fine}) - codes_counted;
  assign fine_counted  = fine_moved < 0 ? 7'd0 : fine_moved > 127 ? 7'd127 : fine_moved[6:0];

  // TDC period, offset subtracted, Q6.4 taps
  assign period_measured = $signed({1'b0, cal_sum + {4'd0, code}}) - $signed({1'b0, offset_sum});
  assign period_taps     = period_measured[9:0];

  // One bit of 8192 / gain_sum. The division starts only with gain_sum at
  // 9 or more, so the quotient is at most 910 and its four top bits, shifted
  // out, are always 0.
  assign rest_shifted      = {divide_rest[10:0], divide_bit == 4'd13};
  assign rest_less         = 13'(ripple_sum(24'(rest_shifted), ~{12'd0, gain_sum}, 1'b1));
  assign rest_fits         = !rest_less[12];
  assign quotient_bit      = rest_fits ? rest_less[11:0] : rest_shifted;
  assign quotient_with_bit = {quotient[8:0], rest_fits};
  assign kp_from_quotient  = quotient_with_bit;

  assign gain_quarter_now = counter[3:2];

  // Error of a coarse step: 1/G is 8 Kp, since alpha = Kp G = 0.125, so a
  // phase change of one TDC code in a cycle is 8 Kp fine codes, and over two
  // cycles 4 Kp. A change of 2 to 16 codes over the first open cycle is
  // corrected at once. A smaller one lies within the quantisation, yet up
  // to 1/G codes of frequency error left behind would park the phase 8
  // codes off through the proportional path until the integrator took it,
  // 9 taps at ff; so the loop stays open a second cycle and corrects from
  // the change over both, which halves that. A change over 16 codes in a
  // cycle, a 30-code error of the stored step, is a disturbance, and
  // correcting from it would throw the loop out of lock.
  localparam logic signed [SUM_WIDTH-1:0] STEP_MAX_ONE = SUM_I_MAX >>> 3;
  localparam logic signed [SUM_WIDTH-1:0] STEP_MAX_TWO = SUM_I_MAX >>> 2;

  logic [I_WIDTH-1:0] integrator_corrected;
  logic [6:0]         fine_corrected;
  logic               step_missed, step_missed_one, step_missed_two, step_wait;

  assign step_missed_one      = (code_step > 8'sd1 || code_step < -8'sd1) &&
                                code_step <= 8'sd16 && code_step >= -8'sd16;
  assign step_missed_two      = code_step != 8'sd0 && code_step <= 8'sd32 && code_step >= -8'sd32;
  assign step_wait            = counter == 12'd1 && code_step >= -8'sd1 && code_step <= 8'sd1;
  assign step_missed          = counter == 12'd1 ? step_missed_one : step_missed_two;

  // the code before the step shows is held over the first open cycle where
  // the loop waits for a second
  always_ff @(posedge clk_fb)
    if (sample_valid && !(stepping && step_wait))
      previous_code <= code;
  assign integrator_corrected = proportional < 0 ? '0 :
                                counter == 12'd1 ? (proportional > STEP_MAX_ONE ? I_MAX : {proportional[I_WIDTH-4:0], 3'd0}) :
                                                   (proportional > STEP_MAX_TWO ? I_MAX : {proportional[I_WIDTH-3:0], 2'd0});
  assign fine_corrected       = integrator_corrected[I_WIDTH-1:FRAC] +
                                7'(integrator_corrected[FRAC-1] && integrator_corrected[I_WIDTH-1:FRAC] != 7'd127);

  always_comb begin
    state_next           = state;
    coarse_next          = coarse;
    fine_next            = fine;
    integrator_next      = integrator;
    ratio_applied_next   = start_mode ? ratio_applied : ratio;
    counter_next         = counter + ((counter != 12'hfff) ? 12'd1 : 12'd0);
    phase_next           = phase;
    window_run_next      = window_run;
    window_start_next    = window_start;
    window_count_next    = window_count + ((window_count != 10'h3ff) ? 10'd1 : 10'd0);
    window_length_next   = window_length;
    cal_sum_next         = cal_sum;
    offset_sum_next      = offset_sum;
    gain_sum_next        = gain_sum;
    gain_base_next       = gain_base;
    gain_fraction_next   = gain_fraction;
    gain_dither_next     = gain_dither;
    tdc_cal_next         = 1'b0;
    tdc_late_next        = 1'b0;
    tdc_period_next      = tdc_period;
    kp_calibrated_next   = kp_calibrated;
    calibrated_next      = calibrated;
    divide_run_next      = 1'b0;
    divide_bit_next      = divide_bit;
    divide_rest_next     = divide_rest;
    quotient_next        = quotient;
    settle_next          = settle;
    refine_armed_next    = refine_armed;
    refine_up_next       = refine_up;
    refine_kind_next     = refine_kind;
    refine_before_next   = refine_before;
    trial_done_next      = trial_done;
    band_step_last_next  = band_step_last;
    band_count_next      = band_count;
    neighbour_up_next    = neighbour_up;
    estimate_run_next    = estimate_run && !estimate_done;

    // ------------------------------------------------------------------------
    // Closed loop: PI update, coarse steps and refinement
    // ------------------------------------------------------------------------

    if (update) begin
      integrator_next = integrator_pi;
      fine_next       = fine_pi;
      if (settle != 7'd0)
        settle_next = settle - 7'd1;
      if (step_up || step_down) begin
        if (tracking) begin
          state_next   = LOOP_STEP;
          counter_next = '0;
        end
        coarse_next          = step_up ? coarse + 5'd1 : coarse - 5'd1;
        settle_next          = SETTLE_CYCLES;
        refine_armed_next    = lock_detected;
        refine_up_next       = step_up;
        refine_kind_next     = step_up ? kind_up : kind_down;
        refine_before_next   = integrator;
      end
      if (refine_now && refine_valid) begin
        band_step_last_next = refine_value;
        trial_done_next     = 1'b1;
      end
      if (refine_now)
        refine_armed_next = 1'b0;
    end else if (!loop_closed && !stepping) begin
      settle_next       = '0;
      refine_armed_next = 1'b0;
    end

    // Kp = 8192 / gain_sum, one quotient bit a cycle
    if (divide_run) begin
      divide_rest_next = quotient_bit;
      quotient_next    = quotient_with_bit;
      if (divide_bit == 4'd0) begin
        kp_calibrated_next = kp_from_quotient;
        calibrated_next    = 1'b1;
      end else begin
        divide_bit_next = divide_bit - 4'd1;
        divide_run_next = 1'b1;
      end
    end

    // ------------------------------------------------------------------------
    // States
    // ------------------------------------------------------------------------

    case (state)
      LOOP_RESTART: begin
        // lowest band first, the new ratio one cycle later
        coarse_next        = 5'd0;
        fine_next          = FINE_SEARCH;
        integrator_next    = {FINE_SEARCH, {FRAC{1'b0}}};
        ratio_applied_next = ratio;
        state_next         = LOOP_SEARCH;
        phase_next         = SEARCH_CLIMB;
        window_run_next    = 1'b0;
        counter_next       = '0;
      end

      LOOP_SEARCH: begin
        if (!window_run) begin
          window_run_next    = 1'b1;
          window_start_next  = ref_count;
          window_count_next  = '0;
          window_length_next = phase == SEARCH_CLIMB    ? WINDOW_SHORT :
                               phase >= SEARCH_COUNT    ? WINDOW_BAND  : WINDOW_LONG;
          if (phase == SEARCH_COUNT)
            band_count_next = '0;
        end else if (window_done) begin
          window_run_next = 1'b0;
          case (phase)
            SEARCH_CLIMB:
              if (window_count <= WINDOW_SHORT - 10'd2) begin
                if (coarse == 5'd31)
                  state_next = LOOP_FAIL;
                else
                  coarse_next = coarse + 5'd1;
              end else
                phase_next = SEARCH_CONFIRM;
            SEARCH_CONFIRM:
              if (window_count >= WINDOW_LONG - 10'd1) begin
                if (coarse == 5'd0) begin
                  phase_next = SEARCH_SLOW_END;
                  fine_next  = 7'd0;
                end else
                  phase_next = SEARCH_COUNT;
              end else if (coarse == 5'd31)
                state_next = LOOP_FAIL;
              else
                coarse_next = coarse + 5'd1;
            SEARCH_SLOW_END:
              // the lowest band at its slow end still runs fast
              if (window_count >= WINDOW_LONG + 10'd2)
                state_next = LOOP_FAIL;
              else begin
                fine_next  = FINE_SEARCH;
                phase_next = SEARCH_COUNT;
              end
            SEARCH_COUNT: begin
              // the band below, or band 1 when the search ended in band 0
              neighbour_up_next = coarse == 5'd0;
              coarse_next       = coarse == 5'd0 ? 5'd1 : coarse - 5'd1;
              phase_next        = SEARCH_NEIGHBOUR;
            end
            default: begin
              coarse_next = neighbour_up ? coarse - 5'd1 : coarse + 5'd1;
              phase_next  = SEARCH_CLIMB;
              state_next  = band_difference_fits ? LOOP_FREQUENCY : LOOP_FAIL;
            end
          endcase
        end else if (phase >= SEARCH_COUNT)
          band_count_next = band_counted;
        integrator_next = {fine_next, {FRAC{1'b0}}};
      end

      LOOP_FREQUENCY: begin
        if (!window_run) begin
          window_run_next    = 1'b1;
          window_start_next  = ref_count;
          window_count_next  = '0;
          window_length_next = phase == 3'd0 ? WINDOW_MEDIUM : WINDOW_LONG;
        end else if (window_done) begin
          window_run_next = 1'b0;
          fine_next = fine_counted;
          if (phase == 3'd0)
            phase_next = 3'd1;
          else begin
            state_next   = LOOP_TDC_OFFSET;
            counter_next = '0;
            cal_sum_next = '0;
          end
        end
        integrator_next = {fine_next, {FRAC{1'b0}}};
      end

      LOOP_TDC_OFFSET, LOOP_TDC_PERIOD: begin
        // START and STOP both from DIV, then STOP from DIV_LATE
        tdc_cal_next  = 1'b1;
        tdc_late_next = state == LOOP_TDC_PERIOD;
        if (!sample_valid)
          counter_next = counter;
        else if (counter >= 12'(CAL_SKIP))
          cal_sum_next = cal_sum + {4'd0, code};
        if (sample_valid && counter == 12'(CAL_SKIP + CAL_SAMPLES - 1)) begin
          counter_next = '0;
          cal_sum_next = '0;
          if (state == LOOP_TDC_OFFSET) begin
            offset_sum_next = cal_sum + {4'd0, code};
            state_next      = LOOP_TDC_PERIOD;
          end else begin
            tdc_period_next = period_taps;
            tdc_cal_next    = 1'b0;
            tdc_late_next   = 1'b0;
            state_next      = (period_measured < 12'sd128 || period_measured > 12'sd992) ?
                              LOOP_FAIL : LOOP_ACQUIRE;
          end
        end
      end

      LOOP_ACQUIRE: begin
        // A railed fine code, or lock outside the centre window, moves to the
        // next band through a new counted frequency step, since no band step
        // is known before the gain measurement.
        if (counter >= ACQUIRE_LIMIT)
          state_next = LOOP_FAIL;
        else if (update && (acquire_up || acquire_down)) begin
          coarse_next     = acquire_up ? coarse + 5'd1 : coarse - 5'd1;
          integrator_next = {fine_pi, {FRAC{1'b0}}};
          state_next      = LOOP_FREQUENCY;
          phase_next      = 3'd0;
          window_run_next = 1'b0;
        end else if (update && lock_detected && settled &&
                     fine_pi >= FINE_LOW && fine_pi <= FINE_HIGH) begin
          state_next     = LOOP_GAIN;
          counter_next   = '0;
          gain_base_next     = pi_whole;
          gain_fraction_next = pi_fraction;
          gain_dither_next   = '0;
          gain_sum_next      = '0;
        end
      end

      LOOP_GAIN: begin
        // the integrator holds while the fine code is stepped
        integrator_next = integrator;
        // lock was taken with the code in 13 to 114, so the integrator's
        // whole part plus the carry stays 5 codes inside 0 to 127 either way
        gain_dither_next = dither_next;
        if (counter < 12'(GAIN_CYCLES))
          fine_next = gain_sign(gain_quarter_now) ? gain_code + 7'(GAIN_STEP) : gain_code - 7'(GAIN_STEP);
        else
          fine_next = gain_base;
        if (counter >= 12'd2 && counter < 12'(GAIN_CYCLES + 2))
          gain_sum_next = gain_sign(gain_quarter_seen) ? gain_sum - 12'(code_step) : gain_sum + 12'(code_step);
        if (counter == 12'(GAIN_CYCLES + 2)) begin
          if (gain_sum < 12'sd9)
            state_next = LOOP_FAIL;
          else begin
            state_next        = LOOP_TRACK;
            estimate_run_next = 1'b1;
            divide_run_next   = 1'b1;
            divide_bit_next  = 4'd13;
            divide_rest_next = '0;
          end
        end
      end

      LOOP_STEP: begin
        // the step's error shows in the sample after the first open cycle,
        // or where that is within a code, after the second
        if (counter >= 12'd1 && sample_valid && !step_wait) begin
          if (step_missed) begin
            integrator_next = integrator_corrected;
            fine_next       = fine_corrected;
          end
          state_next = LOOP_TRACK;
        end
      end

      LOOP_FAIL: begin
        coarse_next     = 5'd0;
        fine_next       = 7'd0;
        integrator_next = '0;
      end

      LOOP_HOLD, LOOP_TRACK: begin
        if (reload && !start_mode) begin
          coarse_next     = preset_coarse;
          fine_next       = preset_fine;
          integrator_next = {preset_fine, {FRAC{1'b0}}};
        end
      end

      default: state_next = LOOP_HOLD;
    endcase

    // ------------------------------------------------------------------------
    // Mode changes and restarts
    // ------------------------------------------------------------------------

    if (restart_now) begin
      state_next         = LOOP_RESTART;
      ratio_applied_next = ratio_applied;
      coarse_next        = 5'd0;
      fine_next          = FINE_SEARCH;
      integrator_next    = {FINE_SEARCH, {FRAC{1'b0}}};
      calibrated_next    = 1'b0;
      divide_run_next    = 1'b0;
      estimate_run_next  = 1'b0;
      trial_done_next    = 1'b0;
      settle_next        = '0;
      refine_armed_next  = 1'b0;
    end else if (mode != mode_applied) begin
      state_next = mode == STATE_TRACK ? LOOP_TRACK : LOOP_HOLD;
      ratio_applied_next = ratio;
    end
  end

endmodule
