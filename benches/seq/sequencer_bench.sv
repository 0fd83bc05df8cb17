// Sequencer self-checking bench
`timescale 1ns / 1ps

module sequencer_bench;

  localparam int DefaultCycles = 25;
  localparam int ShortestCycles = 1;
  localparam int RandomCycles = 4000;
  localparam int RandomSeed = 4099;
  localparam int TimeLimitNs = 1_000_000;

  logic clk = 0;
  logic rst_n = 1;
  logic wake = 0;
  logic checking = 0;
  logic reset_start = 0;
  logic reset_done;

  int edges_driven = 0;
  int resets_driven = 0;
  int own_failures = 0;
  int reset_failures, reset_checks;
  int default_failures, default_compares, default_counts, default_rises;
  int shortest_failures, shortest_compares, shortest_counts, shortest_rises;
  int seed = RandomSeed;
  int wake_hold = 0;
  int reset_hold = 0;

  always #5 clk = ~clk;

  sequencer_reset_test reset_test (
      .start   (reset_start),
      .done    (reset_done),
      .failures(reset_failures),
      .checks  (reset_checks)
  );

  sequencer_check #(.WAKE_CYCLES(DefaultCycles)) default_check (
      .clk         (clk),
      .rst_n       (rst_n),
      .wake        (wake),
      .checking    (checking),
      .failures    (default_failures),
      .compares    (default_compares),
      .count_checks(default_counts),
      .model_rises (default_rises)
  );

  sequencer_check #(.WAKE_CYCLES(ShortestCycles)) shortest_check (
      .clk         (clk),
      .rst_n       (rst_n),
      .wake        (wake),
      .checking    (checking),
      .failures    (shortest_failures),
      .compares    (shortest_compares),
      .count_checks(shortest_counts),
      .model_rises (shortest_rises)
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

  // confirm that one sequencer had all its checks
  task automatic account(int cycles, int compares, int counts, int rises);
    $display("seq: WAKE_CYCLES %0d, %0d comparisons of %0d expected, %0d ready counts for %0d rises",
             cycles, compares, edges_driven + resets_driven, counts, rises);
    if (compares != edges_driven + resets_driven) begin
      own_failures++;
      $display("seq: FAIL WAKE_CYCLES %0d, comparisons missing", cycles);
    end
    if (rises == 0 || counts < rises) begin
      own_failures++;
      $display("seq: FAIL WAKE_CYCLES %0d, ready counts missing", cycles);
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

    // random wake and rst_n at random points of each cycle
    scenario($sformatf("%0d random cycles, seed %0d", RandomCycles, RandomSeed));
    repeat (RandomCycles) begin
      @(posedge clk);
      edges_driven++;
      #(2 + $unsigned($random(seed)) % 7);
      if (wake_hold == 0) begin
        wake = !wake;
        if (wake) wake_hold = $unsigned($random(seed)) % (2 * DefaultCycles + 10);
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
    account(DefaultCycles, default_compares, default_counts, default_rises);
    account(ShortestCycles, shortest_compares, shortest_counts, shortest_rises);
    if (reset_checks == 0) begin
      own_failures++;
      $display("seq: FAIL reset test, no checks ran");
    end

    failures = reset_failures + default_failures + shortest_failures + own_failures;
    checks = reset_checks + default_compares + default_counts + shortest_compares + shortest_counts;
    $display("seq: %0d checks run, %0d resets and %0d clock edges compared", checks, resets_driven,
             edges_driven);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
