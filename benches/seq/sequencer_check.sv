// Sequencer against its model
`timescale 1ns / 1ps

module sequencer_check #(
    parameter int WAKE_CYCLES = 28,
    parameter int READ_CYCLES = 2,
    parameter int SWAP_CYCLES = 6
) (
    input  logic clk,
    input  logic rst_n,
    input  logic wake,
    input  logic mode,
    input  logic checking,
    output int   failures,
    output int   compares,
    output int   count_checks,
    output int   model_rises,
    output int   second_checks,
    output int   model_second_rises
);

  localparam int PrintLimit = 10;

  // Ready holds through READ_CYCLES edges after its first rise, falls with the
  // rise of swap on the next, and rises again SWAP_CYCLES edges after that.
  localparam int SecondReadEdges = READ_CYCLES + 1 + SWAP_CYCLES;

  logic pd, ready, swap;
  logic model_pd, model_ready, model_swap;
  logic last_pd, last_ready, last_swap, last_model_ready, last_model_swap;
  bit counting;
  bit chopped;
  int edges_since_release;
  int first_rise_edge;
  int ready_rises;

  sequencer #(
      .WAKE_CYCLES(WAKE_CYCLES),
      .READ_CYCLES(READ_CYCLES),
      .SWAP_CYCLES(SWAP_CYCLES)
  ) dut (
      .clk  (clk),
      .rst_n(rst_n),
      .wake (wake),
      .mode (mode),
      .pd   (pd),
      .ready(ready),
      .swap (swap)
  );

  sequencer_model #(
      .WAKE_CYCLES(WAKE_CYCLES),
      .READ_CYCLES(READ_CYCLES),
      .SWAP_CYCLES(SWAP_CYCLES)
  ) model (
      .clk  (clk),
      .rst_n(rst_n),
      .wake (wake),
      .mode (mode),
      .pd   (model_pd),
      .ready(model_ready),
      .swap (model_swap)
  );

  initial begin
    failures = 0;
    compares = 0;
    count_checks = 0;
    model_rises = 0;
    second_checks = 0;
    model_second_rises = 0;
  end

  // test each output on its own, because Icarus 13 reports a concatenation
  // of known bits as unknown
  function automatic bit unknown();
    return $isunknown(pd) || $isunknown(ready) || $isunknown(swap);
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
      fail($sformatf("%s, unknown output pd %b ready %b swap %b", moment, pd, ready, swap));
    else if (pd !== model_pd || ready !== model_ready || swap !== model_swap)
      fail($sformatf("%s, pd %b ready %b swap %b where the model has pd %b ready %b swap %b",
                     moment, pd, ready, swap, model_pd, model_ready, model_swap));
  endtask

  // measure the edges from the release of pd to each ready and to swap
  task automatic measure_count();
    if (last_pd === 1'b1 && pd === 1'b0) begin
      counting = 1;
      chopped = mode === 1'b1;
      edges_since_release = 0;
      ready_rises = 0;
    end else if (counting) begin
      edges_since_release++;
    end

    // first and second ready
    if (last_ready === 1'b0 && ready === 1'b1) begin
      if (!counting) begin
        count_checks++;
        fail("ready rose while pd was not released");
      end else if (ready_rises == 0) begin
        count_checks++;
        first_rise_edge = edges_since_release;
        if (edges_since_release != WAKE_CYCLES)
          fail($sformatf("ready rose %0d edges after the release of pd", edges_since_release));
      end else begin
        second_checks++;
        if (!chopped) fail("ready rose again with mode low at the release of pd");
        else if (edges_since_release - first_rise_edge != SecondReadEdges)
          fail($sformatf("ready rose again %0d edges after its first rise",
                         edges_since_release - first_rise_edge));
      end
      ready_rises++;
    end else if (counting && pd === 1'b0 && ready === 1'b0) begin
      if (ready_rises == 0 && edges_since_release == WAKE_CYCLES) begin
        count_checks++;
        fail("ready still low at the count's last edge");
      end else if (ready_rises == 1 && chopped
                   && edges_since_release == first_rise_edge + SecondReadEdges) begin
        second_checks++;
        fail("ready still low at the swap wait's last edge");
      end
    end

    // swap only between the two reads of the chopped read
    if (last_swap === 1'b0 && swap === 1'b1) begin
      if (!counting || !chopped) fail("swap rose outside the chopped read");
      else if (ready_rises != 1 || last_ready !== 1'b1 || ready !== 1'b0)
        fail("swap rose on an edge where ready did not fall after its first rise");
      else if (edges_since_release - first_rise_edge != READ_CYCLES + 1)
        fail($sformatf("swap rose %0d edges after the first ready",
                       edges_since_release - first_rise_edge));
    end else if (counting && chopped && ready_rises == 1 && pd === 1'b0 && swap === 1'b0
                 && edges_since_release == first_rise_edge + READ_CYCLES + 1)
      fail("swap still low at the first read's last edge");
    if (pd === 1'b1 && swap !== 1'b0) fail("swap high in power-down");

    if (pd !== 1'b0) counting = 0;
    if (last_model_ready === 1'b0 && model_ready === 1'b1) begin
      if (last_model_swap === 1'b1) model_second_rises++;
      else model_rises++;
    end
    last_pd = pd;
    last_ready = ready;
    last_swap = swap;
    last_model_ready = model_ready;
    last_model_swap = model_swap;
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
  always @(pd or ready or swap) begin
    if (checking && unknown())
      fail($sformatf("output went unknown, pd %b ready %b swap %b", pd, ready, swap));
  end

endmodule
