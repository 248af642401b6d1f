// ============================================================================
// cedrin_loop.sv  TDC decoder, PI filter and lock detector
// ============================================================================

`timescale 1ps/1ps

module cedrin_loop
  import cedrin_pkg::*;
#(
  parameter logic [4:0] RESET_RATIO  = 5'd20,
  parameter logic [9:0] RESET_KP     = 10'd64,
  parameter logic [9:0] RESET_KI     = 10'd2,
  parameter logic [4:0] RESET_COARSE = 5'd16,
  parameter logic [6:0] RESET_FINE   = 7'd64
) (
  input  logic        clk_fb,
  input  logic        reset,
  input  logic [63:0] tdc_q,

  input  logic [4:0]  ratio,
  input  logic [9:0]  kp,
  input  logic [9:0]  ki,
  input  logic [15:0] lock_count,
  input  logic [4:0]  preset_coarse,
  input  logic [6:0]  preset_fine,
  input  logic [2:0]  state,
  input  logic        reload,
  input  logic        clear_lol,

  output logic [4:0]  coarse,
  output logic [6:0]  fine,
  output logic [3:0]  div_p,
  output logic [6:0]  tdc_code,
  output logic [14:0] integrator_readback,
  output logic        lock,
  output logic        lol
);

  // --------------------------------------------------------------------------
  // Number formats
  // --------------------------------------------------------------------------

  localparam int FRAC       = 16;              // fraction bits of the integrator
  localparam int I_WIDTH    = 7 + FRAC;        // Q7.16, fine codes
  localparam int GAIN_WIDTH = 10 + 9;          // kp times gain_scale, Q.16
  localparam int SUM_WIDTH  = 28;              // signed datapath

  localparam logic [I_WIDTH-1:0]          I_MAX        = {7'd127, {FRAC{1'b0}}};
  localparam logic [I_WIDTH-1:0]          I_RESET      = {RESET_FINE, {FRAC{1'b0}}};
  localparam logic signed [SUM_WIDTH-1:0] SUM_I_MAX    = {{(SUM_WIDTH - I_WIDTH){1'b0}}, I_MAX};
  localparam logic signed [SUM_WIDTH-1:0] HALF         = SUM_WIDTH'(1) << (FRAC - 1);
  localparam logic [GAIN_WIDTH-1:0]       KP_EFF_RESET = GAIN_WIDTH'(RESET_KP) * GAIN_WIDTH'(gain_scale(RESET_RATIO));
  localparam logic [GAIN_WIDTH-1:0]       KI_EFF_RESET = GAIN_WIDTH'(RESET_KI) * GAIN_WIDTH'(gain_scale(RESET_RATIO));
  localparam logic [3:0]                  DIV_P_RESET  = RESET_RATIO[3:0];

  // Odd taps of the line are inverted at the sampling elements
  localparam logic [63:0] ODD_TAPS = {32{2'b10}};

  // --------------------------------------------------------------------------
  // Sample register
  // --------------------------------------------------------------------------
  // The word is taken on the falling edge, while DIV is low, because the TDC
  // settles during the short high state. The codes then change on the next
  // rising edge, one reference cycle after the sampling edge.

  logic [63:0] sample;
  logic        sample_valid;

  always_ff @(negedge clk_fb or posedge reset)
    if (reset) begin
      sample       <= '0;
      sample_valid <= 1'b0;
    end else begin
      sample       <= tdc_q;
      sample_valid <= 1'b1;
    end

  // --------------------------------------------------------------------------
  // Decoder
  // --------------------------------------------------------------------------
  // Counting ones makes the code immune to bubbles. A zero word decodes to 32.

  logic [63:0]       thermometer;
  logic [6:0]        code;
  logic signed [7:0] error;

  assign thermometer = sample ^ ODD_TAPS;

  always_comb begin
    code = '0;
    for (int k = 0; k < 64; k++)
      code = code + {6'd0, thermometer[k]};
  end

  assign error    = $signed({1'b0, code}) - 8'sd32;
  assign tdc_code = code;

  // --------------------------------------------------------------------------
  // Gains scaled by the ratio
  // --------------------------------------------------------------------------

  logic [GAIN_WIDTH-1:0] scale, kp_scaled, ki_scaled, kp_eff, ki_eff;

  assign scale     = {10'd0, gain_scale(ratio)};
  assign kp_scaled = {9'd0, kp} * scale;
  assign ki_scaled = {9'd0, ki} * scale;

  cedrin_reg #(.WIDTH(GAIN_WIDTH), .RESET(KP_EFF_RESET)) kp_eff_reg (
    .clk(clk_fb), .reset, .enable(1'b1), .d(kp_scaled), .q(kp_eff));

  cedrin_reg #(.WIDTH(GAIN_WIDTH), .RESET(KI_EFF_RESET)) ki_eff_reg (
    .clk(clk_fb), .reset, .enable(1'b1), .d(ki_scaled), .q(ki_eff));

  cedrin_reg #(.WIDTH(4), .RESET(DIV_P_RESET)) div_p_reg (
    .clk(clk_fb), .reset, .enable(1'b1), .d(ratio[3:0]), .q(div_p));

  // --------------------------------------------------------------------------
  // PI filter
  // --------------------------------------------------------------------------

  logic [I_WIDTH-1:0]          integrator, integrator_next;
  logic [6:0]                  fine_next;
  logic signed [SUM_WIDTH-1:0] error_wide, kp_wide, ki_wide;
  logic signed [SUM_WIDTH-1:0] integrator_sum, control_sum, rounded;
  logic                        tracking, update;

  assign tracking = (state == STATE_TRACK);
  assign update   = tracking && sample_valid;

  assign error_wide = {{(SUM_WIDTH - 8){error[7]}}, error};
  assign kp_wide    = {{(SUM_WIDTH - GAIN_WIDTH){1'b0}}, kp_eff};
  assign ki_wide    = {{(SUM_WIDTH - GAIN_WIDTH){1'b0}}, ki_eff};

  // integrator with anti-windup
  assign integrator_sum  = {{(SUM_WIDTH - I_WIDTH){1'b0}}, integrator} + ki_wide * error_wide;
  assign integrator_next = integrator_sum < 0         ? '0 :
                           integrator_sum > SUM_I_MAX ? I_MAX :
                                                        integrator_sum[I_WIDTH-1:0];

  // proportional path, rounded half up and clamped
  assign control_sum = {{(SUM_WIDTH - I_WIDTH){1'b0}}, integrator_next} + kp_wide * error_wide;
  assign rounded     = (control_sum + HALF) >>> FRAC;
  assign fine_next   = rounded < 0   ? 7'd0   :
                       rounded > 127 ? 7'd127 :
                                       rounded[6:0];

  cedrin_reg #(.WIDTH(I_WIDTH), .RESET(I_RESET)) integrator_reg (
    .clk(clk_fb), .reset, .enable(reload || update),
    .d(reload ? {preset_fine, {FRAC{1'b0}}} : integrator_next), .q(integrator));

  cedrin_reg #(.WIDTH(7), .RESET(RESET_FINE)) fine_reg (
    .clk(clk_fb), .reset, .enable(reload || update),
    .d(reload ? preset_fine : fine_next), .q(fine));

  cedrin_reg #(.WIDTH(5), .RESET(RESET_COARSE)) coarse_reg (
    .clk(clk_fb), .reset, .enable(reload), .d(preset_coarse), .q(coarse));

  assign integrator_readback = integrator[I_WIDTH-1:FRAC-8];

  // --------------------------------------------------------------------------
  // Lock detector
  // --------------------------------------------------------------------------
  // Lock needs lock_count consecutive samples with |e| < 4 (a count of 0 acts
  // as 1). Four consecutive saturated samples drop lock and set lol, which
  // stays set until reset or a clear command.

  logic [15:0] lock_run;
  logic [2:0]  saturated_run;
  logic        good, saturated, lock_reached, lost;

  assign good         = (error > -8'sd4) && (error < 8'sd4);
  assign saturated    = (code == 7'd0) || (code == 7'd64);
  assign lock_reached = good && ({1'b0, lock_run} + 17'd1 >= {1'b0, lock_count});
  assign lost         = saturated && (saturated_run >= 3'd3);

  always_ff @(posedge clk_fb or posedge reset)
    if (reset) begin
      lock_run      <= '0;
      saturated_run <= '0;
      lock          <= 1'b0;
      lol           <= 1'b0;
    end else if (!tracking) begin
      lock_run      <= '0;
      saturated_run <= '0;
      lock          <= 1'b0;
      if (clear_lol)
        lol <= 1'b0;
    end else if (!update) begin
      if (clear_lol)
        lol <= 1'b0;
    end else begin
      if (!good)
        lock_run <= '0;
      else if (lock_run != 16'hffff)
        lock_run <= lock_run + 16'd1;

      if (!saturated)
        saturated_run <= '0;
      else if (saturated_run != 3'd4)
        saturated_run <= saturated_run + 3'd1;

      if (lost) begin
        lock <= 1'b0;
        lol  <= 1'b1;
      end else begin
        if (lock_reached)
          lock <= 1'b1;
        if (clear_lol)
          lol <= 1'b0;
      end
    end

endmodule
