// ============================================================================
// cedrin_cosim.sv  Cedrin logic for d_cosim co-simulation
// ============================================================================

`timescale 1ps/1ps

// The inputs form one 88-bit word, in_vec, split into three ports because
// the vlnggen shim cannot pass a port wider than 32 bits. Verilator keeps
// ports of the same storage class in declaration order, so the three must
// each stay 17 to 32 bits wide and in this order. A d_cosim instance lists
// the input nodes from in_vec[87] down to in_vec[0], then the output nodes
// from out_vec[27] down to out_vec[0].
//
// in_vec     Signal
// [87:72]    reg_wdata[15:0]
// [71:68]    reg_addr[3:0]
// [67]       reg_we
// [66]       rst_n
// [65]       clk_ref
// [64]       clk_fb
// [63:0]     tdc_q[63:0]
//
// out_vec    Signal
// [27]       tdc_late
// [26:20]    tdc_code[6:0]
// [19]       cal_fail
// [18]       lol
// [17]       lock
// [16]       tdc_cal
// [15:12]    div_p[3:0]
// [11:5]     fine[6:0]
// [4:0]      coarse[4:0]
//
// rst_n may be held high from time zero. Verilator starts every flop at
// zero, which the registers read as their reset values, so the logic starts
// in its reset state at the first clk_fb edge. The defaults are the
// product's, which run the start-up sequence; a run that starts in tracking
// passes RESET_STATE = 6 with its ratio, gains and codes. d_cosim drives its
// outputs low at the operating point and sends the reset codes after its
// first time step.

module cedrin_cosim
  import cedrin_pkg::*;
#(
  // Plain integers, so that Verilator takes -G values without width errors
  parameter int RESET_RATIO      = 20,
  parameter int RESET_KP         = 64,
  parameter int RESET_KI         = 64,
  parameter int RESET_LOCK_COUNT = 64,
  parameter int RESET_COARSE     = 0,
  parameter int RESET_FINE       = 114,
  parameter int RESET_STATE      = int'(STATE_START)
) (
  input  logic [23:0] in_vec_high,
  input  logic [31:0] in_vec_middle,
  input  logic [31:0] in_vec_low,
  output logic [27:0] out_vec
);

  if (RESET_RATIO < 16 || RESET_RATIO > 31 || RESET_KP < 0 || RESET_KP > 1023 ||
      RESET_KI < 0 || RESET_KI > 65535 || RESET_LOCK_COUNT < 0 ||
      RESET_LOCK_COUNT > 1023 || RESET_COARSE < 0 || RESET_COARSE > 31 ||
      RESET_FINE < 0 || RESET_FINE > 127 || RESET_STATE < 0 || RESET_STATE > 7)
  begin : gen_range_check
    $error("a reset value is out of its register's range");
  end

  logic [87:0] in_vec;

  assign in_vec = {in_vec_high, in_vec_middle, in_vec_low};

  cedrin_ctrl #(
    .RESET_RATIO      (5'(RESET_RATIO)),
    .RESET_KP         (10'(RESET_KP)),
    .RESET_KI         (16'(RESET_KI)),
    .RESET_LOCK_COUNT (10'(RESET_LOCK_COUNT)),
    .RESET_COARSE     (5'(RESET_COARSE)),
    .RESET_FINE       (7'(RESET_FINE)),
    .RESET_STATE      (3'(RESET_STATE))
  ) ctrl (
    .clk_fb    (in_vec[64]),
    .clk_ref   (in_vec[65]),
    .rst_n     (in_vec[66]),
    .reg_we    (in_vec[67]),
    .reg_addr  (in_vec[71:68]),
    .reg_wdata (in_vec[87:72]),
    .tdc_q     (in_vec[63:0]),
    .reg_rdata (),
    .tdc_late  (out_vec[27]),
    .tdc_code  (out_vec[26:20]),
    .cal_fail  (out_vec[19]),
    .lol       (out_vec[18]),
    .lock      (out_vec[17]),
    .tdc_cal   (out_vec[16]),
    .div_p     (out_vec[15:12]),
    .fine      (out_vec[11:5]),
    .coarse    (out_vec[4:0])
  );

endmodule
