// Lavix power-down sequencer
`timescale 1ns / 1ps

module sequencer #(
    parameter int WAKE_CYCLES = 25
) (
    input  logic clk,
    input  logic rst_n,
    input  logic wake,
    output logic pd,
    output logic ready
);

  localparam int CountBits = $clog2(WAKE_CYCLES + 1);

  logic [1:0] reset_sync;
  logic reset_n;
  logic [CountBits-1:0] count;

  // release reset on a clock edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // power-down, count and ready
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      pd    <= 1'b1;
      ready <= 1'b0;
      count <= '0;
    end else if (!wake) begin
      pd    <= 1'b1;
      ready <= 1'b0;
      count <= '0;
    end else if (pd) begin
      pd    <= 1'b0;
      count <= '0;
    end else if (!ready) begin
      count <= count + 1'b1;
      if (count == CountBits'(WAKE_CYCLES - 1)) ready <= 1'b1;
    end
  end

endmodule
