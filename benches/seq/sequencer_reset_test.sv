// Sequencer reset from unknown inputs
`timescale 1ns / 1ps

module sequencer_reset_test (
    input  logic start,
    output logic done,
    output int   failures,
    output int   checks
);

  // the sequencer's default, which the analog benches use
  localparam int DefaultCycles = 25;
  localparam int PrintLimit = 10;

  logic clk, rst_n, wake;
  logic pd, ready;
  bit armed;

  sequencer dut (
      .clk  (clk),
      .rst_n(rst_n),
      .wake (wake),
      .pd   (pd),
      .ready(ready)
  );

  initial begin
    done = 0;
    failures = 0;
    checks = 0;
  end

  // test each output on its own, because Icarus 13 reports a concatenation
  // of known bits as unknown
  function automatic bit unknown();
    return $isunknown(pd) || $isunknown(ready);
  endfunction

  // print a failure, the first few only
  task automatic fail(string message);
    failures++;
    if (failures <= PrintLimit) $display("seq: FAIL reset test at %0d ns: %s", $time, message);
    else if (failures == PrintLimit + 1) $display("seq: reset test, further failures not printed");
  endtask

  // check that both outputs are known
  task automatic expect_known(string step);
    checks++;
    if (unknown()) fail($sformatf("%s, unknown output pd %b ready %b", step, pd, ready));
  endtask

  // check both outputs against given values
  task automatic expect_outputs(string step, logic pd_value, logic ready_value);
    checks++;
    if (unknown())
      fail($sformatf("%s, unknown output pd %b ready %b", step, pd, ready));
    else if (pd !== pd_value || ready !== ready_value)
      fail($sformatf("%s, pd %b ready %b where pd %b ready %b is due", step, pd, ready, pd_value,
                     ready_value));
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
  always @(pd or ready) begin
    if (armed && unknown())
      fail($sformatf("output went unknown, pd %b ready %b", pd, ready));
  end

  initial begin
    clk   = 1'bz;
    rst_n = 1'bz;
    wake  = 1'bz;
    wait (start);

    // leave the inputs undriven, then drive them unknown
    #10;
    {clk, rst_n, wake} = 3'bxxx;
    #5 clk = 1;
    #5 clk = 1'bx;
    #5;

    // assert reset with the clock and wake unknown
    $display("seq: reset test, rst_n falls with the clock and wake unknown");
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

    // run the clock in reset with wake unknown
    $display("seq: reset test, clock running in reset");
    repeat (4) begin
      tick();
      expect_outputs("clock edge in reset", 1, 0);
      fall();
    end

    // release reset with wake unknown, held two edges by the synchroniser
    $display("seq: reset test, rst_n released with wake unknown");
    #2 rst_n = 1;
    #1 expect_outputs("rst_n released", 1, 0);
    repeat (2) begin
      tick();
      expect_outputs("synchroniser edge", 1, 0);
      fall();
    end

    // keep wake unknown past a full count
    // Any known output passes here, because the sequencer may take an unknown wake as high.
    repeat (DefaultCycles + 5) begin
      tick();
      expect_known("clock edge with wake unknown");
      fall();
    end

    // settle to power-down once wake is known
    $display("seq: reset test, wake low then high");
    wake = 0;
    repeat (3) begin
      tick();
      expect_outputs("clock edge with wake low", 1, 0);
      fall();
    end

    // wake up and count the default cycles
    wake = 1;
    tick();
    expect_outputs("edge that releases pd", 0, 0);
    fall();
    for (int edge_count = 1; edge_count <= DefaultCycles + 2; edge_count++) begin
      tick();
      expect_outputs($sformatf("edge %0d after the release of pd", edge_count), 0,
                     edge_count >= DefaultCycles);
      fall();
    end

    // assert reset again with the clock unknown
    $display("seq: reset test, rst_n falls while ready");
    clk = 1'bx;
    #2 rst_n = 0;
    #1 expect_outputs("rst_n fell with ready high", 1, 0);
    wake = 1'bx;
    #5 expect_outputs("wake unknown in reset", 1, 0);

    armed = 0;
    done  = 1;
  end

endmodule
