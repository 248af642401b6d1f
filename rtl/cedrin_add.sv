// ============================================================================
// cedrin_add.sv  Adder for the late sums of the PI update
// ============================================================================

`timescale 1ps/1ps

// Brent-Kung prefix, written out so that the carry tree keeps its shape
// through ABC. It is about twice as deep as a Kogge-Stone tree with half its
// merges, and the routed PI update keeps some 800 ps of slack at the slow
// corner with the deeper tree. OPERANDS of 3 or 4 first take c, then d, in
// through a level of full adders each.

module cedrin_add #(
  parameter int WIDTH    = 36,
  parameter int OPERANDS = 2
) (
  input  logic [WIDTH-1:0] a,
  input  logic [WIDTH-1:0] b,
  input  logic [WIDTH-1:0] c,
  input  logic [WIDTH-1:0] d,
  output logic [WIDTH-1:0] sum
);

  // --------------------------------------------------------------------------
  // Carry-save levels
  // --------------------------------------------------------------------------

  logic [WIDTH-1:0] x, y;

  if (OPERANDS == 4) begin : g_four
    logic [WIDTH-1:0] u, v;
    assign u = a ^ b ^ c;
    assign v = ((a & b) | (a & c) | (b & c)) << 1;
    assign x = u ^ v ^ d;
    assign y = ((u & v) | (u & d) | (v & d)) << 1;
  end else if (OPERANDS == 3) begin : g_three
    logic unused_d;
    assign x        = a ^ b ^ c;
    assign y        = ((a & b) | (a & c) | (b & c)) << 1;
    assign unused_d = ^d;
  end else begin : g_two
    logic unused_cd;
    assign x         = a;
    assign y         = b;
    assign unused_cd = ^{c, d};
  end

  // --------------------------------------------------------------------------
  // Parallel prefix
  // --------------------------------------------------------------------------
  // g[stage][i] and p[stage][i] are the generate and propagate of a span of
  // bits ending at bit i. The first SPANS stages merge spans up a binary
  // tree, so bit 2^(k+1) - 1 and its like cover every bit below them; the
  // stages after that hand each span down to the bits between.

  localparam int SPANS  = $clog2(WIDTH - 1);  // levels until a span covers WIDTH - 1 bits
  localparam int STAGES = 2 * SPANS - 1;

  logic [WIDTH-1:0] half;
  logic [WIDTH-2:0] carry;  // into bits 1 and up; the carry out is not kept

  assign half = x ^ y;

  // one bit a net, so that each simulator orders the stages bit by bit
  wire g [STAGES+1][WIDTH-1] /* verilator split_var */;
  wire p [STAGES+1][WIDTH-1] /* verilator split_var */;

  for (genvar i = 0; i < WIDTH - 1; i++) begin : g_bit
    assign g[0][i] = x[i] & y[i];
    assign p[0][i] = half[i];
    assign carry[i] = g[STAGES][i];
  end

  for (genvar stage = 0; stage < STAGES; stage++) begin : g_stage
    localparam int LEVEL = stage < SPANS ? stage : STAGES - 1 - stage;
    localparam int STEP  = 1 << LEVEL;

    for (genvar i = 0; i < WIDTH - 1; i++) begin : g_node
      if (stage < SPANS ? (i + 1) % (2 * STEP) == 0 :
                          (i + 1) % (2 * STEP) == STEP && i >= 2 * STEP) begin : g_merge
        assign g[stage+1][i] = g[stage][i] | (p[stage][i] & g[stage][i - STEP]);
        assign p[stage+1][i] = p[stage][i] & p[stage][i - STEP];
      end else begin : g_keep
        assign g[stage+1][i] = g[stage][i];
        assign p[stage+1][i] = p[stage][i];
      end
    end
  end

  assign sum = half ^ {carry, 1'b0};

endmodule
