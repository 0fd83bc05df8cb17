// Sequencer against its model
`timescale 1ns / 1ps

module sequencer_check #(
    parameter int WAKE_CYCLES = 25
) (
    input  logic clk,
    input  logic rst_n,
    input  logic wake,
    input  logic checking,
    output int   failures,
    output int   compares,
    output int   count_checks,
    output int   model_rises
);

  localparam int PrintLimit = 10;

  logic pd, ready;
  logic model_pd, model_ready;
  logic last_pd, last_ready, last_model_ready;
  bit counting;
  int edges_since_release;

  sequencer #(.WAKE_CYCLES(WAKE_CYCLES)) dut (
      .clk  (clk),
      .rst_n(rst_n),
      .wake (wake),
      .pd   (pd),
      .ready(ready)
  );

  sequencer_model #(.WAKE_CYCLES(WAKE_CYCLES)) model (
      .clk  (clk),
      .rst_n(rst_n),
      .wake (wake),
      .pd   (model_pd),
      .ready(model_ready)
  );

  initial begin
    failures = 0;
    compares = 0;
    count_checks = 0;
    model_rises = 0;
  end

  // test each output on its own, because Icarus 13 reports a concatenation
  // of known bits as unknown
  function automatic bit unknown();
    return $isunknown(pd) || $isunknown(ready);
  endfunction

  // print a failure, the first few only
  task automatic fail(string message);
    failures++;
    if (failures <= PrintLimit)
      $display("seq: FAIL WAKE_CYCLES %0d at %0d ns: %s", WAKE_CYCLES, $time, message);
    else if (failures == PrintLimit + 1)
      $display("seq: WAKE_CYCLES %0d, further failures not printed", WAKE_CYCLES);
  endtask

  // compare the outputs with the model
  task automatic compare(string moment);
    compares++;
    if (unknown())
      fail($sformatf("%s, unknown output pd %b ready %b", moment, pd, ready));
    else if (pd !== model_pd || ready !== model_ready)
      fail($sformatf("%s, pd %b ready %b where the model has pd %b ready %b", moment, pd, ready,
                     model_pd, model_ready));
  endtask

  // measure the edges from the release of pd to ready
  task automatic measure_count();
    if (last_pd === 1'b1 && pd === 1'b0) begin
      counting = 1;
      edges_since_release = 0;
    end else if (counting) begin
      edges_since_release++;
    end

    if (last_ready === 1'b0 && ready === 1'b1) begin
      count_checks++;
      if (!counting) fail("ready rose while pd was not released");
      else if (edges_since_release != WAKE_CYCLES)
        fail($sformatf("ready rose %0d edges after the release of pd", edges_since_release));
    end else if (counting && edges_since_release == WAKE_CYCLES && pd === 1'b0 && ready === 1'b0) begin
      count_checks++;
      fail("ready still low at the count's last edge");
    end

    if (pd !== 1'b0) counting = 0;
    if (last_model_ready === 1'b0 && model_ready === 1'b1) model_rises++;
    last_pd = pd;
    last_ready = ready;
    last_model_ready = model_ready;
  endtask

  // check after every clock edge
  always @(posedge clk) begin
    if (checking) begin
      #1;
      compare("after a clock edge");
      measure_count();
    end
  end

  // check right after reset is asserted
  always @(negedge rst_n) begin
    if (checking) begin
      #1;
      compare("after rst_n fell");
    end
  end

  // catch an unknown output between checks
  always @(pd or ready) begin
    if (checking && unknown())
      fail($sformatf("output went unknown, pd %b ready %b", pd, ready));
  end

endmodule
