// Sequencer self-checking bench
`timescale 1ns / 1ps

module sequencer_bench;

  localparam int DefaultCycles = 28;
  localparam int DefaultRead = 2;
  localparam int DefaultSwap = 6;
  localparam int ShortestCycles = 1;
  localparam int ShortestRead = 1;
  localparam int ShortestSwap = 1;
  localparam int RandomCycles = 4000;
  localparam int RandomSeed = 4099;
  localparam int TimeLimitNs = 1_000_000;

  // edges from the release of pd to the second ready
  localparam int DefaultSecondRead = DefaultCycles + DefaultRead + 1 + DefaultSwap;
  localparam int ShortestSecondRead = ShortestCycles + ShortestRead + 1 + ShortestSwap;

  logic clk = 0;
  logic rst_n = 1;
  logic wake = 0;
  logic mode = 0;
  logic checking = 0;
  logic reset_start = 0;
  logic reset_done;

  int edges_driven = 0;
  int resets_driven = 0;
  int own_failures = 0;
  int reset_failures, reset_checks;
  int default_failures, default_compares, default_counts, default_rises;
  int default_second_counts, default_second_rises;
  int shortest_failures, shortest_compares, shortest_counts, shortest_rises;
  int shortest_second_counts, shortest_second_rises;
  int seed = RandomSeed;
  int wake_hold = 0;
  int reset_hold = 0;

  always #5 clk = ~clk;

  sequencer_reset_test #(
      .WAKE_CYCLES(DefaultCycles),
      .READ_CYCLES(DefaultRead),
      .SWAP_CYCLES(DefaultSwap)
  ) reset_test (
      .start   (reset_start),
      .done    (reset_done),
      .failures(reset_failures),
      .checks  (reset_checks)
  );

  sequencer_check #(
      .WAKE_CYCLES(DefaultCycles),
      .READ_CYCLES(DefaultRead),
      .SWAP_CYCLES(DefaultSwap)
  ) default_check (
      .clk               (clk),
      .rst_n             (rst_n),
      .wake              (wake),
      .mode              (mode),
      .checking          (checking),
      .failures          (default_failures),
      .compares          (default_compares),
      .count_checks      (default_counts),
      .model_rises       (default_rises),
      .second_checks     (default_second_counts),
      .model_second_rises(default_second_rises)
  );

  sequencer_check #(
      .WAKE_CYCLES(ShortestCycles),
      .READ_CYCLES(ShortestRead),
      .SWAP_CYCLES(ShortestSwap)
  ) shortest_check (
      .clk               (clk),
      .rst_n             (rst_n),
      .wake              (wake),
      .mode              (mode),
      .checking          (checking),
      .failures          (shortest_failures),
      .compares          (shortest_compares),
      .count_checks      (shortest_counts),
      .model_rises       (shortest_rises),
      .second_checks     (shortest_second_counts),
      .model_second_rises(shortest_second_rises)
  );

  // wait some clock edges, then move 2 ns past the last
  task automatic run(int edges);
    repeat (edges) @(posedge clk);
    #2;
    edges_driven += edges;
  endtask

  task automatic assert_reset();
    rst_n = 0;
    resets_driven++;
  endtask

  task automatic scenario(string name);
    $display("seq: %s (failures so far %0d)", name,
             reset_failures + default_failures + shortest_failures);
  endtask

  // pulse wake for some edges, then sleep
  task automatic wake_for(int edges);
    wake = 1;
    run(edges);
    wake = 0;
    run(3);
  endtask

  // pulse wake in the chopped read so that it falls on each edge of both reads and the swap wait
  task automatic wake_falls_in_each_phase(int cycles, int read_cycles, int swap_cycles);
    int first_read_end = cycles + read_cycles + 1;
    int second_read_start = first_read_end + swap_cycles;

    mode = 1;
    scenario($sformatf("WAKE_CYCLES %0d, wake falling in the first read", cycles));
    for (int edges = cycles; edges <= first_read_end; edges++) wake_for(edges);
    scenario($sformatf("WAKE_CYCLES %0d, wake falling in the swap wait", cycles));
    for (int edges = first_read_end + 1; edges <= second_read_start; edges++) wake_for(edges);
    scenario($sformatf("WAKE_CYCLES %0d, wake falling in the second read", cycles));
    for (int edges = second_read_start + 1; edges <= second_read_start + 3; edges++)
      wake_for(edges);
    mode = 0;
  endtask

  // confirm that one sequencer had all its checks
  task automatic account(int cycles, int read_cycles, int swap_cycles, int compares, int counts,
                         int rises, int second_counts, int second_rises);
    $display("seq: WAKE_CYCLES %0d, %0d comparisons of %0d expected, %0d ready counts for %0d rises",
             cycles, compares, edges_driven + resets_driven, counts, rises);
    $display({"seq: WAKE_CYCLES %0d, READ_CYCLES %0d, SWAP_CYCLES %0d, ",
              "%0d second-read counts for %0d second rises"}, cycles, read_cycles, swap_cycles,
             second_counts, second_rises);
    if (compares != edges_driven + resets_driven) begin
      own_failures++;
      $display("seq: FAIL WAKE_CYCLES %0d, comparisons missing", cycles);
    end
    if (rises == 0 || counts < rises) begin
      own_failures++;
      $display("seq: FAIL WAKE_CYCLES %0d, ready counts missing", cycles);
    end
    if (second_rises == 0 || second_counts < second_rises) begin
      own_failures++;
      $display("seq: FAIL WAKE_CYCLES %0d, second-read counts missing", cycles);
    end
  endtask

  // stop a run that hangs
  initial begin
    #(TimeLimitNs);
    $fatal(1, "seq: the bench did not finish in %0d ns of simulated time", TimeLimitNs);
  end

  initial begin
    int failures;
    int checks;

    // reset from unknown inputs
    reset_start = 1;
    wait (reset_done);
    $display("seq: reset test done, %0d checks, %0d failures", reset_checks, reset_failures);

    // start the model comparison in reset
    @(posedge clk);
    #2;
    checking = 1;
    scenario("reset with wake low");
    assert_reset();
    run(4);
    rst_n = 1;
    run(4);

    scenario("wake and sleep");
    wake_for(DefaultCycles + 5);
    wake_for(2 * DefaultCycles);

    scenario("wake held through ready and beyond");
    wake_for(4 * DefaultCycles);

    scenario("wake falling before ready");
    wake_for(1);
    wake_for(DefaultCycles / 2);
    wake_for(DefaultCycles - 1);
    wake_for(DefaultCycles);
    wake_for(DefaultCycles + 1);

    scenario("wake low for one edge restarts the count");
    wake = 1;
    run(DefaultCycles / 2);
    wake = 0;
    run(1);
    wake = 1;
    run(DefaultCycles + 3);
    wake = 0;
    run(1);
    wake_for(DefaultCycles + 3);

    scenario("reset asserted during a count");
    wake = 1;
    run(DefaultCycles / 2);
    assert_reset();
    run(3);
    rst_n = 1;
    run(DefaultCycles + 6);
    wake = 0;
    run(3);

    scenario("reset asserted while ready");
    wake = 1;
    run(DefaultCycles + 3);
    assert_reset();
    run(2);
    rst_n = 1;
    run(DefaultCycles + 6);
    wake = 0;
    run(3);

    scenario("reset pulse shorter than a clock period during a count");
    wake = 1;
    run(DefaultCycles / 2);
    assert_reset();
    #3 rst_n = 1;
    run(DefaultCycles + 6);
    wake = 0;
    run(3);

    scenario("mode high through the whole sequence");
    mode = 1;
    wake_for(DefaultSecondRead + 10);
    wake_for(4 * DefaultCycles);
    wake_for(ShortestSecondRead + 2);
    mode = 0;
    wake_for(DefaultSecondRead + 10);

    scenario("mode changing during a burst");
    mode = 0;
    wake = 1;
    run(DefaultCycles / 2);
    mode = 1;
    run(DefaultSecondRead);
    wake = 0;
    run(3);
    wake = 1;
    run(DefaultCycles + 1);
    mode = 0;
    run(DefaultSecondRead);
    wake = 0;
    run(3);

    scenario("mode toggling on every edge of a burst");
    for (int first_mode = 0; first_mode <= 1; first_mode++) begin
      mode = first_mode[0];
      wake = 1;
      repeat (DefaultSecondRead + 5) begin
        run(1);
        mode = !mode;
      end
      wake = 0;
      run(3);
    end

    wake_falls_in_each_phase(DefaultCycles, DefaultRead, DefaultSwap);
    wake_falls_in_each_phase(ShortestCycles, ShortestRead, ShortestSwap);

    scenario("reset asserted in the first read");
    mode = 1;
    wake = 1;
    run(DefaultCycles + 1);
    assert_reset();
    run(3);
    rst_n = 1;
    run(DefaultSecondRead + 6);
    wake = 0;
    run(3);

    scenario("reset asserted in the swap wait, mode low at its release");
    wake = 1;
    run(DefaultCycles + DefaultRead + 3);
    assert_reset();
    run(1);
    mode = 0;
    run(2);
    rst_n = 1;
    run(DefaultSecondRead + 6);
    wake = 0;
    run(3);

    scenario("reset asserted in the second read");
    mode = 1;
    wake = 1;
    run(DefaultSecondRead + 3);
    assert_reset();
    run(2);
    rst_n = 1;
    run(DefaultSecondRead + 6);
    wake = 0;
    run(3);

    scenario("reset pulse shorter than a clock period in the swap wait");
    wake = 1;
    run(DefaultCycles + DefaultRead + 3);
    assert_reset();
    #3 rst_n = 1;
    run(DefaultSecondRead + 6);
    wake = 0;
    mode = 0;
    run(3);

    // random wake, mode and rst_n at random points of each cycle
    scenario($sformatf("%0d random cycles, seed %0d", RandomCycles, RandomSeed));
    repeat (RandomCycles) begin
      @(posedge clk);
      edges_driven++;
      #(2 + $unsigned($random(seed)) % 7);
      if ($unsigned($random(seed)) % 16 == 0) mode = !mode;
      if (wake_hold == 0) begin
        wake = !wake;
        if (wake) wake_hold = $unsigned($random(seed)) % (DefaultSecondRead + DefaultCycles + 10);
        else wake_hold = $unsigned($random(seed)) % 6;
      end else begin
        wake_hold--;
      end
      if (!rst_n) begin
        if (reset_hold == 0) rst_n = 1;
        else reset_hold--;
      end else if ($unsigned($random(seed)) % 300 == 0) begin
        assert_reset();
        reset_hold = $unsigned($random(seed)) % 4;
      end
    end
    run(1);
    checking = 0;

    // make sure every check ran
    account(DefaultCycles, DefaultRead, DefaultSwap, default_compares, default_counts,
            default_rises, default_second_counts, default_second_rises);
    account(ShortestCycles, ShortestRead, ShortestSwap, shortest_compares, shortest_counts,
            shortest_rises, shortest_second_counts, shortest_second_rises);
    if (reset_checks == 0) begin
      own_failures++;
      $display("seq: FAIL reset test, no checks ran");
    end

    failures = reset_failures + default_failures + shortest_failures + own_failures;
    checks = reset_checks + default_compares + default_counts + default_second_counts
        + shortest_compares + shortest_counts + shortest_second_counts;
    $display("seq: %0d checks run, %0d resets and %0d clock edges compared", checks, resets_driven,
             edges_driven);
    $display("second_reads = %0d", default_second_counts + shortest_second_counts);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
