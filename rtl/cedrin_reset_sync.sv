// ============================================================================
// cedrin_reset_sync.sv  Reset synchroniser, asynchronous assert
// ============================================================================

`timescale 1ps/1ps

// The output is active high, so the zero state of a two-state simulator is
// the released state and the loop tracks from the first clock edge.

module cedrin_reset_sync (
  input  logic clk,
  input  logic rst_n,
  output logic reset
);

  logic meta;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      meta  <= 1'b1;
      reset <= 1'b1;
    end else begin
      meta  <= 1'b0;
      reset <= meta;
    end

endmodule
