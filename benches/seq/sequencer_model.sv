// Sequencer reference model
`timescale 1ns / 1ps

module sequencer_model #(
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

  typedef enum {
    Asleep,
    Waking,
    Awake,
    FirstRead,
    Swapping,
    SecondRead
  } state_e;

  state_e state;
  bit chopped;
  int synchroniser_edges;
  int phase_edges;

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
      chopped = mode;
      phase_edges = 0;
    end else if (state == Waking) begin
      phase_edges++;
      if (phase_edges == WAKE_CYCLES) begin
        state = chopped ? FirstRead : Awake;
        phase_edges = 0;
      end
    end else if (state == FirstRead) begin
      // ready holds through READ_CYCLES edges and falls on the next
      phase_edges++;
      if (phase_edges == READ_CYCLES + 1) begin
        state = Swapping;
        phase_edges = 0;
      end
    end else if (state == Swapping) begin
      phase_edges++;
      if (phase_edges == SWAP_CYCLES) state = SecondRead;
    end
  end

  assign pd = state == Asleep;
  assign ready = state == Awake || state == FirstRead || state == SecondRead;
  assign swap = state == Swapping || state == SecondRead;

endmodule
