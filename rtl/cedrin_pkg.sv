// ============================================================================
// cedrin_pkg.sv  Cedrin logic states and register map
// ============================================================================

`timescale 1ps/1ps

package cedrin_pkg;

  // --------------------------------------------------------------------------
  // Modes requested through STATE
  // --------------------------------------------------------------------------

  localparam logic [2:0] STATE_HOLD  = 3'd0;
  localparam logic [2:0] STATE_START = 3'd1;
  localparam logic [2:0] STATE_TRACK = 3'd6;

  // --------------------------------------------------------------------------
  // Loop states
  // --------------------------------------------------------------------------

  localparam logic [3:0] LOOP_HOLD       = 4'd0;
  localparam logic [3:0] LOOP_SEARCH     = 4'd1;
  localparam logic [3:0] LOOP_FREQUENCY  = 4'd2;
  localparam logic [3:0] LOOP_TDC_OFFSET = 4'd3;
  localparam logic [3:0] LOOP_TDC_PERIOD = 4'd4;
  localparam logic [3:0] LOOP_ACQUIRE    = 4'd5;
  localparam logic [3:0] LOOP_TRACK      = 4'd6;
  localparam logic [3:0] LOOP_GAIN       = 4'd7;
  localparam logic [3:0] LOOP_STEP       = 4'd8;
  localparam logic [3:0] LOOP_FAIL       = 4'd9;
  localparam logic [3:0] LOOP_RESTART    = 4'd10;

  // --------------------------------------------------------------------------
  // Register addresses
  // --------------------------------------------------------------------------

  localparam logic [3:0] ADDR_RATIO          = 4'd0;
  localparam logic [3:0] ADDR_KP             = 4'd1;
  localparam logic [3:0] ADDR_KI             = 4'd2;
  localparam logic [3:0] ADDR_LOCK_COUNT     = 4'd3;
  localparam logic [3:0] ADDR_PRESET_COARSE  = 4'd4;
  localparam logic [3:0] ADDR_PRESET_FINE    = 4'd5;
  localparam logic [3:0] ADDR_STATE          = 4'd6;
  localparam logic [3:0] ADDR_CONTROL        = 4'd7;
  localparam logic [3:0] ADDR_STATUS         = 4'd8;
  localparam logic [3:0] ADDR_CODES          = 4'd9;
  localparam logic [3:0] ADDR_TDC_CODE       = 4'd10;
  localparam logic [3:0] ADDR_INTEGRATOR     = 4'd11;
  localparam logic [3:0] ADDR_BAND_STEP      = 4'd12;
  localparam logic [3:0] ADDR_TDC_PERIOD     = 4'd13;
  localparam logic [3:0] ADDR_KP_CALIBRATED  = 4'd14;
  localparam logic [3:0] ADDR_BAND_STEP_LAST = 4'd15;

  // CONTROL bits, write 1 to act
  localparam int CONTROL_RELOAD    = 0;
  localparam int CONTROL_CLEAR_LOL = 1;
  localparam int CONTROL_RESTART   = 2;

  // --------------------------------------------------------------------------
  // Gain scale against the ratio
  // --------------------------------------------------------------------------
  // round(256 * 20 / N): the loop's phase gain grows with N, so kp and ki,
  // which are set for N = 20, are multiplied by this Q1.8 factor.

  function automatic logic [8:0] gain_scale(input logic [4:0] ratio);
    case (ratio)
      5'd16:   gain_scale = 9'd320;
      5'd17:   gain_scale = 9'd301;
      5'd18:   gain_scale = 9'd284;
      5'd19:   gain_scale = 9'd269;
      5'd20:   gain_scale = 9'd256;
      5'd21:   gain_scale = 9'd244;
      5'd22:   gain_scale = 9'd233;
      5'd23:   gain_scale = 9'd223;
      5'd24:   gain_scale = 9'd213;
      5'd25:   gain_scale = 9'd205;
      5'd26:   gain_scale = 9'd197;
      5'd27:   gain_scale = 9'd190;
      5'd28:   gain_scale = 9'd183;
      5'd29:   gain_scale = 9'd177;
      5'd30:   gain_scale = 9'd171;
      5'd31:   gain_scale = 9'd165;
      default: gain_scale = 9'd320;
    endcase
  endfunction

  // --------------------------------------------------------------------------
  // Ripple-carry sum
  // --------------------------------------------------------------------------
  // For sums that have most of a cycle to settle. Yosys maps + to a
  // lookahead carry tree of about twice the cells. Callers size the
  // operands and the result; the unused top bits fall away in synthesis.

  function automatic logic [23:0] ripple_sum(input logic [23:0] a, input logic [23:0] b, input logic carry);
    logic c;
    c = carry;
    for (int i = 0; i < 24; i++) begin
      ripple_sum[i] = a[i] ^ b[i] ^ c;
      c             = (a[i] & b[i]) | (a[i] & c) | (b[i] & c);
    end
  endfunction

endpackage
