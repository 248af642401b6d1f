// ============================================================================
// cedrin_add.sv  Adder for the late sums of the PI update
// ============================================================================

`timescale 1ps/1ps

// Kogge-Stone prefix, the shallowest carry tree, since the PI update's sums
// start late in the cycle. Yosys's own adder is a Brent-Kung tree, about
// twice as deep. OPERANDS of 3 or 4 first take c, then d, in through a level
// of full adders each.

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
  // g[level][i] and p[level][i] are the generate and propagate of bits i
  // down to i - 2^level + 1; each level merges a bit's span with the span
  // that ends just below it.

  localparam int SPANS = $clog2(WIDTH - 1);  // levels until a span covers WIDTH - 1 bits

  logic [WIDTH-1:0] half;
  logic [WIDTH-2:0] carry;  // into bits 1 and up; the carry out is not kept

  assign half = x ^ y;

  // one bit a net, so that each simulator orders the levels bit by bit
  wire g [SPANS+1][WIDTH-1] /* verilator split_var */;
  wire p [SPANS+1][WIDTH-1] /* verilator split_var */;

  for (genvar i = 0; i < WIDTH - 1; i++) begin : g_bit
    assign g[0][i] = x[i] & y[i];
    assign p[0][i] = half[i];
    assign carry[i] = g[SPANS][i];
  end

  for (genvar level = 0; level < SPANS; level++) begin : g_level
    for (genvar i = 0; i < WIDTH - 1; i++) begin : g_node
      if (i >= (1 << level)) begin : g_merge
        assign g[level+1][i] = g[level][i] | (p[level][i] & g[level][i - (1 << level)]);
        assign p[level+1][i] = p[level][i] & p[level][i - (1 << level)];
      end else begin : g_keep
        assign g[level+1][i] = g[level][i];
        assign p[level+1][i] = p[level][i];
      end
    end
  end

  assign sum = half ^ {carry, 1'b0};

endmodule
