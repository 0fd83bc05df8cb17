// Sequencer reference model
`timescale 1ns / 1ps

module sequencer_model #(
    parameter int WAKE_CYCLES = 25
) (
    input  logic clk,
    input  logic rst_n,
    input  logic wake,
    output logic pd,
    output logic ready
);

  typedef enum {
    Asleep,
    Waking,
    Awake
  } state_e;

  state_e state;
  int synchroniser_edges;
  int waking_edges;

  // step the state on each edge and at reset
  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state = Asleep;
      synchroniser_edges = 0;
    end else if (synchroniser_edges < 2) begin
      // hold reset through the synchroniser's two edges
      synchroniser_edges++;
    end else if (!wake) begin
      state = Asleep;
    end else if (state == Asleep) begin
      state = Waking;
      waking_edges = 0;
    end else if (state == Waking) begin
      waking_edges++;
      if (waking_edges == WAKE_CYCLES) state = Awake;
    end
  end

  assign pd = state == Asleep;
  assign ready = state == Awake;

endmodule
