// ============================================================================
// cedrin_ctrl.sv  Cedrin loop logic and register file
// ============================================================================

`timescale 1ps/1ps

module cedrin_ctrl
  import cedrin_pkg::*;
#(
  parameter logic [4:0]  RESET_RATIO      = 5'd20,
  parameter logic [9:0]  RESET_KP         = 10'd64,
  parameter logic [9:0]  RESET_KI         = 10'd2,
  parameter logic [15:0] RESET_LOCK_COUNT = 16'd64,
  parameter logic [4:0]  RESET_COARSE     = 5'd16,
  parameter logic [6:0]  RESET_FINE       = 7'd64,
  parameter logic [2:0]  RESET_STATE      = STATE_TRACK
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
  output logic        lock,
  output logic        lol,
  output logic        cal_fail,
  output logic [6:0]  tdc_code
);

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
  // Address  Name           Bits                                Access
  //  0       RATIO          [4:0] N, writes below 16 give 16    rw
  //  1       KP             [9:0] 2^-8 fine codes per TDC code  rw
  //  2       KI             [9:0] 2^-8 fine codes per TDC code  rw
  //  3       LOCK_COUNT     [15:0] cycles with |e| < 4          rw
  //  4       PRESET_COARSE  [4:0]                               rw
  //  5       PRESET_FINE    [6:0]                               rw
  //  6       STATE          [2:0] requested state               rw
  //  7       CONTROL        [0] reload codes, [1] clear lol     write 1
  //  8       STATUS         [0] lock, [1] lol, [2] cal_fail,    ro
  //                         [6:4] loop state
  //  9       CODES          [4:0] coarse, [14:8] fine           ro
  // 10       TDC_CODE       [6:0] last decoded code             ro
  // 11       INTEGRATOR     [14:0] Q7.8 fine codes              ro
  // The kp and ki values are set for N = 20, and the loop scales both by
  // 20 / N.

  logic [4:0]  ratio_ref, preset_coarse_ref;
  logic [9:0]  kp_ref, ki_ref;
  logic [15:0] lock_count_ref;
  logic [6:0]  preset_fine_ref;
  logic [2:0]  state_ref;
  logic [4:0]  ratio_written;

  logic        write_ratio, write_kp, write_ki, write_lock_count;
  logic        write_preset_coarse, write_preset_fine, write_state;

  assign write_ratio         = reg_we && reg_addr == ADDR_RATIO;
  assign write_kp            = reg_we && reg_addr == ADDR_KP;
  assign write_ki            = reg_we && reg_addr == ADDR_KI;
  assign write_lock_count    = reg_we && reg_addr == ADDR_LOCK_COUNT;
  assign write_preset_coarse = reg_we && reg_addr == ADDR_PRESET_COARSE;
  assign write_preset_fine   = reg_we && reg_addr == ADDR_PRESET_FINE;
  assign write_state         = reg_we && reg_addr == ADDR_STATE;
  assign ratio_written       = reg_wdata[4] ? reg_wdata[4:0] : 5'd16;

  cedrin_reg #(.WIDTH(5), .RESET(RESET_RATIO)) ratio_reg (
    .clk(clk_ref), .reset(reset_ref), .enable(write_ratio),
    .d(ratio_written), .q(ratio_ref));

  cedrin_reg #(.WIDTH(10), .RESET(RESET_KP)) kp_reg (
    .clk(clk_ref), .reset(reset_ref), .enable(write_kp),
    .d(reg_wdata[9:0]), .q(kp_ref));

  cedrin_reg #(.WIDTH(10), .RESET(RESET_KI)) ki_reg (
    .clk(clk_ref), .reset(reset_ref), .enable(write_ki),
    .d(reg_wdata[9:0]), .q(ki_ref));

  cedrin_reg #(.WIDTH(16), .RESET(RESET_LOCK_COUNT)) lock_count_reg (
    .clk(clk_ref), .reset(reset_ref), .enable(write_lock_count),
    .d(reg_wdata), .q(lock_count_ref));

  cedrin_reg #(.WIDTH(5), .RESET(RESET_COARSE)) preset_coarse_reg (
    .clk(clk_ref), .reset(reset_ref), .enable(write_preset_coarse),
    .d(reg_wdata[4:0]), .q(preset_coarse_ref));

  cedrin_reg #(.WIDTH(7), .RESET(RESET_FINE)) preset_fine_reg (
    .clk(clk_ref), .reset(reset_ref), .enable(write_preset_fine),
    .d(reg_wdata[6:0]), .q(preset_fine_ref));

  cedrin_reg #(.WIDTH(3), .RESET(RESET_STATE)) state_reg (
    .clk(clk_ref), .reset(reset_ref), .enable(write_state),
    .d(reg_wdata[2:0]), .q(state_ref));

  // Commands travel as toggles inside the settings word, so each one reaches
  // clk_fb with the settings written before it.
  logic settings_toggle, reload_toggle, clear_toggle;

  always_ff @(posedge clk_ref or posedge reset_ref)
    if (reset_ref) begin
      settings_toggle <= 1'b0;
      reload_toggle   <= 1'b0;
      clear_toggle    <= 1'b0;
    end else if (reg_we) begin
      settings_toggle <= !settings_toggle;
      if (reg_addr == ADDR_CONTROL) begin
        reload_toggle <= reload_toggle ^ reg_wdata[CONTROL_RELOAD];
        clear_toggle  <= clear_toggle  ^ reg_wdata[CONTROL_CLEAR_LOL];
      end
    end

  // --------------------------------------------------------------------------
  // Settings into clk_fb
  // --------------------------------------------------------------------------
  // The toggle changes with the settings, and the two flops of its
  // synchroniser hold the load back until the settings have been stable for
  // a clk_fb cycle. Settings are quasi-static, so their bits need no
  // synchronisers of their own.

  localparam int SETTINGS_WIDTH = 5 + 10 + 10 + 16 + 5 + 7 + 3 + 2;
  localparam logic [SETTINGS_WIDTH-1:0] SETTINGS_RESET = {
    RESET_RATIO, RESET_KP, RESET_KI, RESET_LOCK_COUNT,
    RESET_COARSE, RESET_FINE, RESET_STATE, 2'b00};

  logic [SETTINGS_WIDTH-1:0] settings_ref, settings_fb;
  logic                      toggle_fb, toggle_seen, settings_load;
  logic [4:0]                ratio_fb, preset_coarse_fb;
  logic [9:0]                kp_fb, ki_fb;
  logic [15:0]               lock_count_fb;
  logic [6:0]                preset_fine_fb;
  logic [2:0]                state_fb;
  logic                      reload_fb, clear_fb, reload_done, clear_done;

  assign settings_ref = {ratio_ref, kp_ref, ki_ref, lock_count_ref,
                         preset_coarse_ref, preset_fine_ref, state_ref,
                         reload_toggle, clear_toggle};

  cedrin_sync settings_sync (.clk(clk_fb), .reset(reset_fb), .d(settings_toggle), .q(toggle_fb));

  always_ff @(posedge clk_fb or posedge reset_fb)
    if (reset_fb) begin
      toggle_seen <= 1'b0;
      reload_done <= 1'b0;
      clear_done  <= 1'b0;
    end else begin
      toggle_seen <= toggle_fb;
      reload_done <= reload_fb;
      clear_done  <= clear_fb;
    end

  assign settings_load = toggle_fb != toggle_seen;

  cedrin_reg #(.WIDTH(SETTINGS_WIDTH), .RESET(SETTINGS_RESET)) settings_fb_reg (
    .clk(clk_fb), .reset(reset_fb), .enable(settings_load),
    .d(settings_ref), .q(settings_fb));

  assign {ratio_fb, kp_fb, ki_fb, lock_count_fb, preset_coarse_fb,
          preset_fine_fb, state_fb, reload_fb, clear_fb} = settings_fb;

  // --------------------------------------------------------------------------
  // Loop (clk_fb)
  // --------------------------------------------------------------------------

  logic [14:0] integrator_readback;
  logic        lock_fb, lol_fb;

  cedrin_loop #(
    .RESET_RATIO  (RESET_RATIO),
    .RESET_KP     (RESET_KP),
    .RESET_KI     (RESET_KI),
    .RESET_COARSE (RESET_COARSE),
    .RESET_FINE   (RESET_FINE)
  ) loop (
    .clk_fb,
    .reset               (reset_fb),
    .tdc_q,
    .ratio               (ratio_fb),
    .kp                  (kp_fb),
    .ki                  (ki_fb),
    .lock_count          (lock_count_fb),
    .preset_coarse       (preset_coarse_fb),
    .preset_fine         (preset_fine_fb),
    .state               (state_fb),
    .reload              (reload_fb != reload_done),
    .clear_lol           (clear_fb != clear_done),
    .coarse,
    .fine,
    .div_p,
    .tdc_code,
    .integrator_readback,
    .lock                (lock_fb),
    .lol                 (lol_fb)
  );

  assign tdc_cal = 1'b0;

  // --------------------------------------------------------------------------
  // Status into clk_ref
  // --------------------------------------------------------------------------

  cedrin_sync #(.WIDTH(2)) status_sync (
    .clk(clk_ref), .reset(reset_ref), .d({lock_fb, lol_fb}), .q({lock, lol}));

  assign cal_fail = 1'b0;

  // --------------------------------------------------------------------------
  // Read-back snapshot
  // --------------------------------------------------------------------------
  // A request and acknowledge pair of toggles runs freely between the
  // domains. clk_fb copies its values when a request arrives, and clk_ref
  // takes the copy once the acknowledge is back, so a word is never torn.

  localparam int SNAPSHOT_WIDTH = 5 + 7 + 7 + 15 + 3;
  localparam logic [SNAPSHOT_WIDTH-1:0] SNAPSHOT_RESET = {
    RESET_COARSE, RESET_FINE, 7'd32, RESET_FINE, 8'd0, RESET_STATE};

  logic [SNAPSHOT_WIDTH-1:0] snapshot_fb, snapshot_ref;
  logic                      request, request_fb, acknowledge, acknowledge_ref;

  cedrin_sync request_sync (.clk(clk_fb), .reset(reset_fb), .d(request), .q(request_fb));

  always_ff @(posedge clk_fb or posedge reset_fb)
    if (reset_fb)
      acknowledge <= 1'b0;
    else
      acknowledge <= request_fb;

  cedrin_reg #(.WIDTH(SNAPSHOT_WIDTH), .RESET(SNAPSHOT_RESET)) snapshot_fb_reg (
    .clk(clk_fb), .reset(reset_fb), .enable(request_fb != acknowledge),
    .d({coarse, fine, tdc_code, integrator_readback, state_fb}), .q(snapshot_fb));

  cedrin_sync acknowledge_sync (.clk(clk_ref), .reset(reset_ref), .d(acknowledge), .q(acknowledge_ref));

  always_ff @(posedge clk_ref or posedge reset_ref)
    if (reset_ref)
      request <= 1'b0;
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
  logic [2:0]  state_now;

  assign {coarse_ref, fine_ref, tdc_code_ref, integrator_ref, state_now} = snapshot_ref;

  always_comb
    case (reg_addr)
      ADDR_RATIO:         reg_rdata = {11'd0, ratio_ref};
      ADDR_KP:            reg_rdata = {6'd0, kp_ref};
      ADDR_KI:            reg_rdata = {6'd0, ki_ref};
      ADDR_LOCK_COUNT:    reg_rdata = lock_count_ref;
      ADDR_PRESET_COARSE: reg_rdata = {11'd0, preset_coarse_ref};
      ADDR_PRESET_FINE:   reg_rdata = {9'd0, preset_fine_ref};
      ADDR_STATE:         reg_rdata = {13'd0, state_ref};
      ADDR_STATUS:        reg_rdata = {9'd0, state_now, 1'b0, cal_fail, lol, lock};
      ADDR_CODES:         reg_rdata = {1'b0, fine_ref, 3'd0, coarse_ref};
      ADDR_TDC_CODE:      reg_rdata = {9'd0, tdc_code_ref};
      ADDR_INTEGRATOR:    reg_rdata = {1'b0, integrator_ref};
      default:            reg_rdata = 16'd0;
    endcase

endmodule
