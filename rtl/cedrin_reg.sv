// ============================================================================
// cedrin_reg.sv  Register with a parameter reset value
// ============================================================================

`timescale 1ps/1ps

// The flops hold the value XOR its reset value, so an all-zero state is the
// reset state. A two-state co-simulation starts from zeros with no reset
// edge, and this makes it start with every preset in place.

module cedrin_reg #(
  parameter int               WIDTH = 1,
  parameter logic [WIDTH-1:0] RESET = '0
) (
  input  logic             clk,
  input  logic             reset,
  input  logic             enable,
  input  logic [WIDTH-1:0] d,
  output logic [WIDTH-1:0] q
);

  logic [WIDTH-1:0] stored;

  always_ff @(posedge clk or posedge reset)
    if (reset)
      stored <= '0;
    else if (enable)
      stored <= d ^ RESET;

  assign q = stored ^ RESET;

endmodule
