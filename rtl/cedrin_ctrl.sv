// ============================================================================
// cedrin_ctrl.sv  Cedrin loop logic and register file
// ============================================================================

`timescale 1ps/1ps

module cedrin_ctrl
  import cedrin_pkg::*;
#(
  parameter logic [4:0]  RESET_RATIO      = 5'd20,
  parameter logic [9:0]  RESET_KP         = 10'd64,
  parameter logic [15:0] RESET_KI         = 16'd64,
  parameter logic [9:0]  RESET_LOCK_COUNT = 10'd64,
  parameter logic [4:0]  RESET_COARSE     = 5'd0,
  parameter logic [6:0]  RESET_FINE       = 7'd114,
  parameter logic [2:0]  RESET_STATE      = STATE_START
) (
  input  logic        clk_fb,
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic [63:0] tdc_q,

  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata,

  output logic [4:0]  coarse,
  output logic [6:0]  fine,
  output logic [3:0]  div_p,
  output logic        tdc_cal,
  output logic        tdc_late,
  output logic        lock,
  output logic        lol,
  output logic        cal_fail,
  output logic [6:0]  tdc_code
);

  // Reset enters the start-up sequence at the codes the band search starts
  // from. A bench that starts in tracking sets RESET_STATE and the codes on
  // its own instance.

  if (RESET_RATIO < 5'd16) begin : gen_ratio_check
    $error("RESET_RATIO must lie in 16..31");
  end

  // --------------------------------------------------------------------------
  // Reset synchronisers
  // --------------------------------------------------------------------------

  logic reset_ref, reset_fb;

  cedrin_reset_sync ref_reset_sync (.clk(clk_ref), .rst_n, .reset(reset_ref));
  cedrin_reset_sync fb_reset_sync  (.clk(clk_fb),  .rst_n, .reset(reset_fb));

  // --------------------------------------------------------------------------
  // Register file (clk_ref)
  // --------------------------------------------------------------------------
  // The map is in the datasheet. KP and KI are set for N = 20 and scaled by
  // 20 / N; KI is 32 times finer than KP, so KI = KP gives Ki = Kp/32.

  logic [4:0]  ratio_ref, preset_coarse_ref;
  logic [9:0]  kp_ref;
  logic [15:0] ki_ref;
  logic [9:0]  lock_count_ref, lock_count_written;
  logic [6:0]  preset_fine_ref, band_step_ref;
  logic [2:0]  state_ref;
  logic [4:0]  ratio_written;

  logic        write_ratio, write_kp, write_ki, write_lock_count;
  logic        write_preset_coarse, write_preset_fine, write_state, write_band_step;

  assign write_ratio         = reg_we && reg_addr == ADDR_RATIO;
  assign write_kp            = reg_we && reg_addr == ADDR_KP;
  assign write_ki            = reg_we && reg_addr == ADDR_KI;
  assign write_lock_count    = reg_we && reg_addr == ADDR_LOCK_COUNT;
  assign write_preset_coarse = reg_we && reg_addr == ADDR_PRESET_COARSE;
  assign write_preset_fine   = reg_we && reg_addr == ADDR_PRESET_FINE;
  assign write_state         = reg_we && reg_addr == ADDR_STATE;
  assign write_band_step     = reg_we && reg_addr == ADDR_BAND_STEP;
  assign ratio_written       = reg_wdata[4] ? reg_wdata[4:0] : 5'd16;

  // LOCK_COUNT saturates at 1023, half the acquisition watchdog's 2,048
  // samples, so acquisition always has time to reach lock
  assign lock_count_written  = |reg_wdata[15:10] ? 10'd1023 : reg_wdata[9:0];

  cedrin_reg #(.WIDTH(5), .RESET(RESET_RATIO)) ratio_reg (
    .clk(clk_ref), .reset(reset_ref), .enable(write_ratio),
    .d(ratio_written), .q(ratio_ref));

  cedrin_reg #(.WIDTH(10), .RESET(RESET_KP)) kp_reg (
    .clk(clk_ref), .reset(reset_ref), .enable(write_kp),
    .d(reg_wdata[9:0]), .q(kp_ref));

  cedrin_reg #(.WIDTH(16), .RESET(RESET_KI)) ki_reg (
    .clk(clk_ref), .reset(reset_ref), .enable(write_ki),
    .d(reg_wdata), .q(ki_ref));

  cedrin_reg #(.WIDTH(10), .RESET(RESET_LOCK_COUNT)) lock_count_reg (
    .clk(clk_ref), .reset(reset_ref), .enable(write_lock_count),
    .d(lock_count_written), .q(lock_count_ref));

  cedrin_reg #(.WIDTH(5), .RESET(RESET_COARSE)) preset_coarse_reg (
    .clk(clk_ref), .reset(reset_ref), .enable(write_preset_coarse),
    .d(reg_wdata[4:0]), .q(preset_coarse_ref));

  cedrin_reg #(.WIDTH(7), .RESET(RESET_FINE)) preset_fine_reg (
    .clk(clk_ref), .reset(reset_ref), .enable(write_preset_fine),
    .d(reg_wdata[6:0]), .q(preset_fine_ref));

  cedrin_reg #(.WIDTH(3), .RESET(RESET_STATE)) state_reg (
    .clk(clk_ref), .reset(reset_ref), .enable(write_state),
    .d(reg_wdata[2:0]), .q(state_ref));

  cedrin_reg #(.WIDTH(7)) band_step_reg (
    .clk(clk_ref), .reset(reset_ref), .enable(write_band_step),
    .d(reg_wdata[6:0]), .q(band_step_ref));

  // --------------------------------------------------------------------------
  // Settings into clk_fb
  // --------------------------------------------------------------------------
  // Each transfer copies every setting into a hold register and toggles the
  // request once. clk_fb loads the copy when the request arrives and answers
  // with the acknowledge toggle, and the hold register changes only after the
  // answer is back. Writes that arrive during a transfer leave it pending, so
  // the last value written always reaches the loop. Commands are held as
  // pending bits and cross as toggles within the same copy. A write of RATIO,
  // KP or KI crosses the same way and starts a new round of the preset gains.

  localparam int SETTINGS_WIDTH = 5 + 10 + 16 + 10 + 5 + 7 + 3 + 7 + 5;
  localparam logic [SETTINGS_WIDTH-1:0] SETTINGS_RESET = {
    RESET_RATIO, RESET_KP, RESET_KI, RESET_LOCK_COUNT,
    RESET_COARSE, RESET_FINE, RESET_STATE, 7'd0, 5'b00000};

  logic                      write_any, write_control, transfer_idle, transfer_start;
  logic                      settings_pending, settings_busy;
  logic [4:0]                command_written, command_pending, command_toggle;
  logic                      settings_request, settings_acknowledge;
  logic                      acknowledge_ref_side, request_fb_side;
  logic [SETTINGS_WIDTH-1:0] settings_ref, settings_hold, settings_fb;
  logic [4:0]                ratio_fb, preset_coarse_fb;
  logic [9:0]                kp_fb;
  logic [15:0]               ki_fb;
  logic [9:0]                lock_count_fb;
  logic [6:0]                preset_fine_fb, band_step_fb;
  logic [2:0]                state_fb;
  logic [4:0]                command_fb, command_done;

  assign write_control   = reg_we && reg_addr == ADDR_CONTROL;
  assign write_any       = (reg_we && reg_addr <= ADDR_CONTROL) || write_band_step;
  assign command_written = {write_band_step, write_ratio || write_kp || write_ki,
                            write_control ? {reg_wdata[CONTROL_RESTART], reg_wdata[CONTROL_CLEAR_LOL],
                                             reg_wdata[CONTROL_RELOAD]} : 3'b000};
  assign transfer_idle   = settings_request == acknowledge_ref_side;
  assign transfer_start  = transfer_idle && settings_pending;
  assign settings_busy   = settings_pending || !transfer_idle;

  assign settings_ref = {ratio_ref, kp_ref, ki_ref, lock_count_ref,
                         preset_coarse_ref, preset_fine_ref, state_ref, band_step_ref,
                         command_toggle ^ command_pending};

  always_ff @(posedge clk_ref or posedge reset_ref)
    if (reset_ref) begin
      settings_pending <= 1'b0;
      command_pending  <= '0;
      command_toggle   <= '0;
      settings_request <= 1'b0;
    end else begin
      settings_pending <= write_any || (settings_pending && !transfer_idle);
      if (transfer_start) begin
        settings_request <= !settings_request;
        command_toggle   <= command_toggle ^ command_pending;
      end
      command_pending <= (transfer_start ? 5'b00000 : command_pending) | command_written;
    end

  // no reset, since clk_fb reads the hold register only after a transfer
  always_ff @(posedge clk_ref)
    if (transfer_start)
      settings_hold <= settings_ref;

  cedrin_sync settings_request_sync (
    .clk(clk_fb), .reset(reset_fb), .d(settings_request), .q(request_fb_side));

  always_ff @(posedge clk_fb or posedge reset_fb)
    if (reset_fb) begin
      settings_acknowledge <= 1'b0;
      command_done         <= '0;
    end else begin
      settings_acknowledge <= request_fb_side;
      command_done         <= command_fb;
    end

  cedrin_reg #(.WIDTH(SETTINGS_WIDTH), .RESET(SETTINGS_RESET)) settings_fb_reg (
    .clk(clk_fb), .reset(reset_fb), .enable(request_fb_side != settings_acknowledge),
    .d(settings_hold), .q(settings_fb));

  cedrin_sync settings_acknowledge_sync (
    .clk(clk_ref), .reset(reset_ref), .d(settings_acknowledge), .q(acknowledge_ref_side));

  assign {ratio_fb, kp_fb, ki_fb, lock_count_fb, preset_coarse_fb,
          preset_fine_fb, state_fb, band_step_fb, command_fb} = settings_fb;

  // --------------------------------------------------------------------------
  // Reference count into clk_fb
  // --------------------------------------------------------------------------
  // A Gray count of clk_ref cycles crosses through a plain synchroniser, since
  // one bit changes at a time. The frequency windows of the sequencer read it.

  logic [9:0] ref_binary, ref_gray, ref_gray_fb, ref_count_fb;

  always_ff @(posedge clk_ref or posedge reset_ref)
    if (reset_ref) begin
      ref_binary <= '0;
      ref_gray   <= '0;
    end else begin
      ref_binary <= ref_binary + 10'd1;
      ref_gray   <= (ref_binary + 10'd1) ^ ((ref_binary + 10'd1) >> 1);
    end

  cedrin_sync #(.WIDTH(10)) ref_count_sync (
    .clk(clk_fb), .reset(reset_fb), .d(ref_gray), .q(ref_gray_fb));

  always_comb
    for (int k = 0; k < 10; k++)
      ref_count_fb[k] = ^(ref_gray_fb >> k);

  // --------------------------------------------------------------------------
  // Loop and sequencer (clk_fb)
  // --------------------------------------------------------------------------

  logic [14:0] integrator_readback;
  logic [3:0]  loop_state;
  logic [9:0]  tdc_period, kp_calibrated;
  logic [10:0] band_step_last, band_step_base;
  logic        lock_fb, lol_fb, cal_fail_fb;

  cedrin_loop #(
    .RESET_RATIO     (RESET_RATIO),
    .RESET_KP        (RESET_KP),
    .RESET_KI        (RESET_KI),
    .RESET_COARSE    (RESET_COARSE),
    .RESET_FINE      (RESET_FINE),
    .RESET_STATE     (RESET_STATE)
  ) loop (
    .clk_fb,
    .reset               (reset_fb),
    .tdc_q,
    .ref_count           (ref_count_fb),
    .ratio               (ratio_fb),
    .kp                  (kp_fb),
    .ki                  (ki_fb),
    .lock_count          (lock_count_fb),
    .preset_coarse       (preset_coarse_fb),
    .preset_fine         (preset_fine_fb),
    .mode                (state_fb),
    .band_step           (band_step_fb),
    .reload              (command_fb[0] != command_done[0]),
    .clear_lol           (command_fb[1] != command_done[1]),
    .restart             (command_fb[2] != command_done[2]),
    .gains_new           (command_fb[3] != command_done[3]),
    .band_step_new       (command_fb[4] != command_done[4]),
    .coarse,
    .fine,
    .div_p,
    .tdc_cal,
    .tdc_late,
    .tdc_code,
    .integrator_readback,
    .state               (loop_state),
    .tdc_period,
    .kp_calibrated,
    .band_step_last,
    .band_step_base,
    .lock                (lock_fb),
    .lol                 (lol_fb),
    .cal_fail            (cal_fail_fb)
  );

  // --------------------------------------------------------------------------
  // Status into clk_ref
  // --------------------------------------------------------------------------

  logic lock_ref, lol_ref;

  cedrin_sync #(.WIDTH(3)) status_sync (
    .clk(clk_ref), .reset(reset_ref), .d({lock_fb, lol_fb, cal_fail_fb}), .q({lock_ref, lol_ref, cal_fail}));

  // clk_fb stops with the ring, and its status flops then hold. clk_ref
  // watches a bit that clk_fb toggles: after STALL_CYCLES reference cycles
  // with no change, lock clears and lol sets. Lock stays clear until the
  // loop's own lock has been seen low once the clock is back, or the clock
  // has run for HOLD_CYCLES, longer than the loop takes to lose lock. lol
  // stays set until a clear command, which is taken here since clk_fb may
  // not answer.
  localparam logic [3:0] STALL_CYCLES = 4'd8;
  localparam logic [5:0] HOLD_CYCLES  = 6'd63;

  logic       fb_toggle, fb_toggle_ref, fb_toggle_seen;
  logic [3:0] stall_count;
  logic [5:0] hold_count;
  logic       stalled, stall_hold, stall_lol, clear_lol_ref;

  always_ff @(posedge clk_fb or posedge reset_fb)
    if (reset_fb)
      fb_toggle <= 1'b0;
    else
      fb_toggle <= !fb_toggle;

  cedrin_sync fb_toggle_sync (.clk(clk_ref), .reset(reset_ref), .d(fb_toggle), .q(fb_toggle_ref));

  assign stalled       = stall_count == STALL_CYCLES;
  assign clear_lol_ref = write_control && reg_wdata[CONTROL_CLEAR_LOL];

  always_ff @(posedge clk_ref or posedge reset_ref)
    if (reset_ref) begin
      fb_toggle_seen <= 1'b0;
      stall_count    <= '0;
      hold_count     <= '0;
      stall_hold     <= 1'b0;
      stall_lol      <= 1'b0;
    end else begin
      fb_toggle_seen <= fb_toggle_ref;
      if (fb_toggle_ref != fb_toggle_seen)
        stall_count <= '0;
      else if (!stalled)
        stall_count <= stall_count + 4'd1;

      if (stalled || !stall_hold)
        hold_count <= '0;
      else
        hold_count <= hold_count + 6'd1;

      if (stalled)
        stall_hold <= 1'b1;
      else if (!lock_ref || hold_count == HOLD_CYCLES)
        stall_hold <= 1'b0;

      if (stalled)
        stall_lol <= 1'b1;
      else if (clear_lol_ref)
        stall_lol <= 1'b0;
    end

  assign lock = lock_ref && !stall_hold && !stalled;
  assign lol  = lol_ref || stall_lol;

  // --------------------------------------------------------------------------
  // Read-back snapshot
  // --------------------------------------------------------------------------
  // A request and acknowledge pair of toggles runs freely between the
  // domains. clk_fb copies its values when a request arrives, and clk_ref
  // takes the copy once the acknowledge is back, so a word is never torn.
  // The request leaves reset raised, so clk_ref keeps its reset values until
  // the first copy made after reset has come back, and the clk_fb copy
  // needs no reset.

  localparam logic [3:0] LOOP_STATE_RESET = RESET_STATE == STATE_START ? LOOP_RESTART :
                                            RESET_STATE == STATE_TRACK ? LOOP_TRACK : LOOP_HOLD;
  localparam int SNAPSHOT_WIDTH = 5 + 7 + 7 + 15 + 4 + 10 + 10 + 11 + 11;
  localparam logic [SNAPSHOT_WIDTH-1:0] SNAPSHOT_RESET = {
    RESET_COARSE, RESET_FINE, 7'd32, RESET_FINE, 8'd0, LOOP_STATE_RESET, 10'd0, 10'd0, 11'd0, 11'd0};

  logic [SNAPSHOT_WIDTH-1:0] snapshot_fb, snapshot_ref;
  logic                      request, request_fb, acknowledge, acknowledge_ref;

  cedrin_sync request_sync (.clk(clk_fb), .reset(reset_fb), .d(request), .q(request_fb));

  always_ff @(posedge clk_fb or posedge reset_fb)
    if (reset_fb)
      acknowledge <= 1'b0;
    else
      acknowledge <= request_fb;

  always_ff @(posedge clk_fb)
    if (request_fb != acknowledge)
      snapshot_fb <= {coarse, fine, tdc_code, integrator_readback, loop_state, tdc_period,
                      kp_calibrated, band_step_last, band_step_base};

  cedrin_sync acknowledge_sync (.clk(clk_ref), .reset(reset_ref), .d(acknowledge), .q(acknowledge_ref));

  always_ff @(posedge clk_ref or posedge reset_ref)
    if (reset_ref)
      request <= 1'b1;
    else if (acknowledge_ref == request)
      request <= !request;

  cedrin_reg #(.WIDTH(SNAPSHOT_WIDTH), .RESET(SNAPSHOT_RESET)) snapshot_ref_reg (
    .clk(clk_ref), .reset(reset_ref), .enable(acknowledge_ref == request),
    .d(snapshot_fb), .q(snapshot_ref));

  // --------------------------------------------------------------------------
  // Read data
  // --------------------------------------------------------------------------

  logic [4:0]  coarse_ref;
  logic [6:0]  fine_ref, tdc_code_ref;
  logic [14:0] integrator_ref;
  logic [3:0]  state_now;
  logic [9:0]  tdc_period_ref, kp_calibrated_ref;
  logic [10:0] band_step_last_ref, band_step_base_ref;

  assign {coarse_ref, fine_ref, tdc_code_ref, integrator_ref, state_now, tdc_period_ref,
          kp_calibrated_ref, band_step_last_ref, band_step_base_ref} = snapshot_ref;

  // AND-OR of one-hot selects, which maps to fewer cells than a case
  function automatic logic [15:0] field(input logic selected, input logic [15:0] value);
    return value & {16{selected}};
  endfunction

  assign reg_rdata = field(reg_addr == ADDR_RATIO,          {11'd0, ratio_ref}) |
                     field(reg_addr == ADDR_KP,             {6'd0, kp_ref}) |
                     field(reg_addr == ADDR_KI,             ki_ref) |
                     field(reg_addr == ADDR_LOCK_COUNT,     {6'd0, lock_count_ref}) |
                     field(reg_addr == ADDR_PRESET_COARSE,  {11'd0, preset_coarse_ref}) |
                     field(reg_addr == ADDR_PRESET_FINE,    {9'd0, preset_fine_ref}) |
                     field(reg_addr == ADDR_STATE,          {13'd0, state_ref}) |
                     field(reg_addr == ADDR_STATUS,         {8'd0, state_now, settings_busy, cal_fail, lol, lock}) |
                     field(reg_addr == ADDR_CODES,          {1'b0, fine_ref, 3'd0, coarse_ref}) |
                     field(reg_addr == ADDR_TDC_CODE,       {9'd0, tdc_code_ref}) |
                     field(reg_addr == ADDR_INTEGRATOR,     {1'b0, integrator_ref}) |
                     field(reg_addr == ADDR_BAND_STEP,      {5'd0, band_step_base_ref}) |
                     field(reg_addr == ADDR_TDC_PERIOD,     {6'd0, tdc_period_ref}) |
                     field(reg_addr == ADDR_KP_CALIBRATED,  {6'd0, kp_calibrated_ref}) |
                     field(reg_addr == ADDR_BAND_STEP_LAST, {5'd0, band_step_last_ref});

endmodule
