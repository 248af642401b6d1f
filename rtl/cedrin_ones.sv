// ============================================================================
// cedrin_ones.sv  Ones count of the TDC word as a tree of 3:2 counters
// ============================================================================

`timescale 1ps/1ps

// Written as a sum bit by bit, the count maps to a chain of about twenty
// full adders, too slow for the PI update's time after the sample. The tree
// takes 10 levels for 64 bits.

module cedrin_ones #(
  parameter int WIDTH = 64,
  parameter int COUNT = $clog2(WIDTH + 1)
) (
  input  logic [WIDTH-1:0] bits,
  output logic [COUNT-1:0] count
);

  // --------------------------------------------------------------------------
  // Shape of the tree
  // --------------------------------------------------------------------------

  // operands left after a number of levels
  function automatic int operands(input int level);
    int n;
    n = WIDTH;
    for (int l = 0; l < level; l++)
      n = 2 * (n / 3) + n % 3;
    return n;
  endfunction

  function automatic int depth();
    int l;
    l = 0;
    for (int k = 0; k < WIDTH; k++)
      if (operands(l) > 2)
        l++;
    return l;
  endfunction

  localparam int LEVELS = depth();

  // --------------------------------------------------------------------------
  // Levels
  // --------------------------------------------------------------------------
  // Every operand is COUNT bits wide. No operand can exceed the sum of all,
  // which is at most WIDTH, so a carry shifted up never loses a bit. A level
  // lists its sums ahead of its carries, so the next level's counters take
  // operands of one weight.

  // split_var lets Verilator order the levels instead of the whole array
  wire [COUNT-1:0] level [LEVELS+1][WIDTH] /* verilator split_var */;

  for (genvar k = 0; k < WIDTH; k++) begin : g_input
    assign level[0][k] = COUNT'(bits[k]);
  end

  for (genvar l = 0; l < LEVELS; l++) begin : g_level
    localparam int N = operands(l);
    localparam int G = N / 3;

    for (genvar g = 0; g < G; g++) begin : g_counter
      wire [COUNT-1:0] a = level[l][3*g];
      wire [COUNT-1:0] b = level[l][3*g+1];
      wire [COUNT-1:0] c = level[l][3*g+2];
      assign level[l+1][g]   = a ^ b ^ c;
      assign level[l+1][G+g] = ((a & b) | (a & c) | (b & c)) << 1;
    end

    for (genvar r = 0; r < N % 3; r++) begin : g_pass
      assign level[l+1][2*G+r] = level[l][3*G+r];
    end

    for (genvar z = 2 * G + N % 3; z < WIDTH; z++) begin : g_unused
      assign level[l+1][z] = '0;
    end
  end

  cedrin_add #(.WIDTH(COUNT)) final_add (
    .a(level[LEVELS][0]), .b(level[LEVELS][1]), .c('0), .d('0), .sum(count));

endmodule
