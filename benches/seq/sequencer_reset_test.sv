// Sequencer reset from unknown inputs
`timescale 1ns / 1ps

module sequencer_reset_test #(
    parameter int WAKE_CYCLES = 28,
    parameter int READ_CYCLES = 2,
    parameter int SWAP_CYCLES = 6
) (
    input  logic start,
    output logic done,
    output int   failures,
    output int   checks
);

  localparam int PrintLimit = 10;
  localparam int FirstReadEnd = WAKE_CYCLES + READ_CYCLES + 1;
  localparam int SecondReadStart = FirstReadEnd + SWAP_CYCLES;

  logic clk, rst_n, wake, mode;
  logic pd, ready, swap;
  bit armed;

  // the sequencer's defaults, which the analog benches use
  sequencer dut (
      .clk  (clk),
      .rst_n(rst_n),
      .wake (wake),
      .mode (mode),
      .pd   (pd),
      .ready(ready),
      .swap (swap)
  );

  initial begin
    done = 0;
    failures = 0;
    checks = 0;
  end

  // test each output on its own, because Icarus 13 reports a concatenation
  // of known bits as unknown
  function automatic bit unknown();
    return $isunknown(pd) || $isunknown(ready) || $isunknown(swap);
  endfunction

  // print a failure, the first few only
  task automatic fail(string message);
    failures++;
    if (failures <= PrintLimit) $display("seq: FAIL reset test at %0d ns: %s", $time, message);
    else if (failures == PrintLimit + 1) $display("seq: reset test, further failures not printed");
  endtask

  // check that every output is known
  task automatic expect_known(string step);
    checks++;
    if (unknown())
      fail($sformatf("%s, unknown output pd %b ready %b swap %b", step, pd, ready, swap));
  endtask

  // check the outputs against given values
  task automatic expect_outputs(string step, logic pd_value, logic ready_value,
                                logic swap_value = 0);
    checks++;
    if (unknown())
      fail($sformatf("%s, unknown output pd %b ready %b swap %b", step, pd, ready, swap));
    else if (pd !== pd_value || ready !== ready_value || swap !== swap_value)
      fail($sformatf("%s, pd %b ready %b swap %b where pd %b ready %b swap %b is due", step, pd,
                     ready, swap, pd_value, ready_value, swap_value));
  endtask

  // give one rising edge at 100 MHz, then sample
  task automatic tick();
    #5 clk = 1;
    #1;
  endtask

  task automatic fall();
    #4 clk = 0;
  endtask

  // catch an unknown output from the reset onward
  always @(pd or ready or swap) begin
    if (armed && unknown())
      fail($sformatf("output went unknown, pd %b ready %b swap %b", pd, ready, swap));
  end

  initial begin
    clk   = 1'bz;
    rst_n = 1'bz;
    wake  = 1'bz;
    mode  = 1'bz;
    wait (start);

    // confirm the bench's defaults
    checks++;
    if (dut.WAKE_CYCLES != WAKE_CYCLES || dut.READ_CYCLES != READ_CYCLES
        || dut.SWAP_CYCLES != SWAP_CYCLES)
      fail($sformatf("the sequencer's defaults are %0d, %0d and %0d, the bench's %0d, %0d and %0d",
                     dut.WAKE_CYCLES, dut.READ_CYCLES, dut.SWAP_CYCLES, WAKE_CYCLES, READ_CYCLES,
                     SWAP_CYCLES));

    // leave the inputs undriven, then drive them unknown
    #10;
    {clk, rst_n, wake, mode} = 4'bxxxx;
    #5 clk = 1;
    #5 clk = 1'bx;
    #5;

    // assert reset with the clock, wake and mode unknown
    $display("seq: reset test, rst_n falls with the clock, wake and mode unknown");
    rst_n = 0;
    armed = 1;
    #1 expect_outputs("rst_n fell", 1, 0);

    // move an unknown clock in reset
    clk = 1;
    #4 expect_outputs("clock high in reset", 1, 0);
    clk = 1'bx;
    #4 expect_outputs("clock unknown in reset", 1, 0);
    clk = 0;
    #4 expect_outputs("clock low in reset", 1, 0);
    clk = 1'bx;
    #4 expect_outputs("clock unknown in reset", 1, 0);
    clk = 1'bz;
    #4 expect_outputs("clock undriven in reset", 1, 0);
    clk = 0;

    // run the clock in reset with wake unknown and mode moving
    $display("seq: reset test, clock running in reset");
    for (int edge_count = 0; edge_count < 4; edge_count++) begin
      mode = edge_count[0] ? 1'b1 : 1'bx;
      tick();
      expect_outputs("clock edge in reset", 1, 0);
      fall();
    end

    // release reset with wake and mode unknown, held two edges by the synchroniser
    $display("seq: reset test, rst_n released with wake and mode unknown");
    mode = 1'bx;
    #2 rst_n = 1;
    #1 expect_outputs("rst_n released", 1, 0);
    repeat (2) begin
      tick();
      expect_outputs("synchroniser edge", 1, 0);
      fall();
    end

    // keep wake unknown past a full chopped read
    // Any known output passes here, because the sequencer may take an unknown wake as high.
    mode = 1;
    repeat (SecondReadStart + 5) begin
      tick();
      expect_known("clock edge with wake unknown");
      fall();
    end

    // settle to power-down once wake is known, whatever mode does
    $display("seq: reset test, wake low with mode moving, then high");
    wake = 0;
    for (int edge_count = 0; edge_count < 4; edge_count++) begin
      mode = edge_count[0] ? 1'bx : 1'b1;
      tick();
      expect_outputs("clock edge with wake low", 1, 0);
      fall();
    end

    // wake up with mode low and count the default cycles
    wake = 1;
    mode = 0;
    tick();
    expect_outputs("edge that releases pd", 0, 0);
    fall();
    for (int edge_count = 1; edge_count <= SecondReadStart + 2; edge_count++) begin
      mode = 1;
      tick();
      expect_outputs($sformatf("edge %0d after the release of pd, mode low", edge_count), 0,
                     edge_count >= WAKE_CYCLES);
      fall();
    end

    // assert reset again with the clock unknown
    $display("seq: reset test, rst_n falls while ready");
    clk = 1'bx;
    #2 rst_n = 0;
    #1 expect_outputs("rst_n fell with ready high", 1, 0);
    wake = 1'bx;
    mode = 1'bx;
    #5 expect_outputs("wake and mode unknown in reset", 1, 0);

    // release reset and run the chopped read
    $display("seq: reset test, chopped read after reset");
    clk = 0;
    wake = 0;
    #2 rst_n = 1;
    repeat (3) begin
      tick();
      expect_outputs("clock edge with wake low after reset", 1, 0);
      fall();
    end
    wake = 1;
    mode = 1;
    tick();
    expect_outputs("edge that releases pd", 0, 0);
    fall();
    for (int edge_count = 1; edge_count <= SecondReadStart + 2; edge_count++) begin
      mode = 1'bx;
      tick();
      expect_outputs($sformatf("edge %0d after the release of pd, mode high", edge_count), 0,
                     (edge_count >= WAKE_CYCLES && edge_count < FirstReadEnd)
                     || edge_count >= SecondReadStart, edge_count >= FirstReadEnd);
      fall();
    end

    // assert reset in the second read
    $display("seq: reset test, rst_n falls in the second read");
    clk = 1'bx;
    #2 rst_n = 0;
    #1 expect_outputs("rst_n fell in the second read", 1, 0);
    wake = 1'bx;
    #5 expect_outputs("wake and mode unknown in reset", 1, 0);

    armed = 0;
    done  = 1;
  end

endmodule
