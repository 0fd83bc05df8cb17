// Lavix power-down sequencer
`timescale 1ns / 1ps

module sequencer #(
    parameter int WAKE_CYCLES = 28,
    parameter int READ_CYCLES = 2,
    parameter int SWAP_CYCLES = 6
) (
    input  logic clk,
    input  logic rst_n,
    input  logic wake,
    input  logic mode,
    output logic pd,
    output logic ready,
    output logic swap
);

  localparam int LastCount = WAKE_CYCLES + READ_CYCLES + SWAP_CYCLES;
  localparam int CountBits = $clog2(LastCount + 1);

  logic [1:0] reset_sync;
  logic reset_n;
  logic chopped;
  logic [CountBits-1:0] count;

  // A zero swap wait would raise ready on the edge that drops it.
  if (WAKE_CYCLES < 1 || READ_CYCLES < 0 || SWAP_CYCLES < 1)
    $error("sequencer: WAKE_CYCLES and SWAP_CYCLES must be at least 1, READ_CYCLES at least 0");

  // release reset on a clock edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // power-down, count, ready and swap
  // The count runs from the release of pd and stops at ready, or in the
  // chopped read at the second ready.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      pd      <= 1'b1;
      ready   <= 1'b0;
      swap    <= 1'b0;
      chopped <= 1'b0;
      count   <= '0;
    end else if (!wake) begin
      pd      <= 1'b1;
      ready   <= 1'b0;
      swap    <= 1'b0;
      chopped <= 1'b0;
      count   <= '0;
    end else if (pd) begin
      pd      <= 1'b0;
      chopped <= mode;
      count   <= '0;
    end else if (!ready || (chopped && !swap)) begin
      count <= count + 1'b1;
      if (count == CountBits'(WAKE_CYCLES - 1)) ready <= 1'b1;
      if (chopped && count == CountBits'(WAKE_CYCLES + READ_CYCLES)) begin
        ready <= 1'b0;
        swap  <= 1'b1;
      end
      if (chopped && count == CountBits'(LastCount)) ready <= 1'b1;
    end
  end

endmodule
