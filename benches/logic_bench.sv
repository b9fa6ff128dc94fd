// drumroll-dac logic bench
`timescale 1ns/1ps
module logic_bench;

  localparam real PERIOD = 1.0;
  localparam real SAMPLE_AT = 0.9;
  localparam real DRIVE_AT = 0.5;
  localparam real LSB = 2.0 * (4.0e-3 / 63.0) * 50.0;
  localparam real TOLERANCE = 0.25 * LSB;
  localparam int SWEEP_PAIRS = 64;
  localparam int SHOWN_FAILURES = 20;
  localparam int NONE = -2;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic clock_on = 1'b0;
  logic [5:0] da = '0;
  logic [5:0] db = '0;
  logic [5:0] pair_a [];
  logic [5:0] pair_b [];
  wire  [6:0] a, b;
  wire        clk_div;
  real        vout;

  int random_pairs = 10000;
  int pairs, reset_at_pair, last_edge;
  int edges = 0;
  int reset_edges = 0;
  int rises_since_release = 0;
  int next_pair = 0;
  bit zero_hold = 0;

  // Words expected at each pin edge: pair -1 marks lanes held in reset, NONE no word
  int expected_code [];
  int expected_pair [];
  int pending = 0;
  int unsigned random_state = 32'h2545_F491;

  int bench_failures = 0;
  int reset_unknowns = 0;
  int checks = 0;
  bit finished = 0;

  dac_logic logic_dut (.clk(clk_div), .rst_n(rst_n), .da(da), .db(db), .a(a), .b(b));
  dac_model model_dut (.clk(clk), .rst_n(rst_n), .a(a), .b(b), .clk_div(clk_div), .vout(vout));

  // Fill the pair list
  function automatic int unsigned next_random();
    random_state ^= random_state << 13;
    random_state ^= random_state >> 17;
    random_state ^= random_state << 5;
    return random_state;
  endfunction

  initial begin
    int unsigned word;
    if ($value$plusargs("random_pairs=%d", random_pairs))
      $display("random pairs %0d", random_pairs);
    pairs = SWEEP_PAIRS + random_pairs;
    reset_at_pair = pairs / 2;
    last_edge = 3 * pairs + 200;
    pair_a = new[pairs];
    pair_b = new[pairs];
    expected_code = new[last_edge];
    expected_pair = new[last_edge];
    for (int m = 0; m < last_edge; m++) expected_pair[m] = NONE;
    for (int k = 0; k < SWEEP_PAIRS; k++) begin
      pair_a[k] = k;
      pair_b[k] = 63 - k;
    end
    for (int k = SWEEP_PAIRS; k < pairs; k++) begin
      word = next_random();
      pair_a[k] = word[5:0];
      pair_b[k] = word[21:16];
    end
  end

  // Check one word at the output
  task automatic check_word(input int m, input int code, input string what);
    real target, error;
    target = (code - 31.5) * LSB;
    error = vout - target;
    checks++;
    if (!(error <= TOLERANCE && error >= -TOLERANCE)) begin
      bench_failures++;
      if (bench_failures <= SHOWN_FAILURES)
        $display("FAIL edge %0d (%s): code %0d expects %.4f V, vout %.4f V", m, what, code,
                 target, vout);
    end
  endtask

  // Expect a word at edge m
  task automatic expect_word(input int m, input int code, input int pair);
    if (m < last_edge) begin
      if (expected_pair[m] == NONE) pending++;
      expected_code[m] = code;
      expected_pair[m] = pair;
    end
  endtask

  // Sample late in the word retimed at edge m
  task automatic sample(input int m);
    if (m >= last_edge) begin
      bench_failures++;
      $display("FAIL edge %0d: past the bench's last edge", m);
    end else if (expected_pair[m] != NONE) begin
      if (expected_pair[m] < 0) check_word(m, expected_code[m], "lanes in reset");
      else check_word(m, expected_code[m], $sformatf("pair %0d", expected_pair[m]));
      expected_pair[m] = NONE;
      pending--;
      zero_hold = 0;
    end else if (zero_hold) begin
      check_word(m, 0, "reset");
    end
  endtask

  // Count outputs left unknown
  // vout is judged only with the clock running, because the retime flip-flops may flush only then.
  task automatic count_unknowns(input string label, input bit with_vout);
    int count_before;
    count_before = reset_unknowns;
    if ($isunknown(a)) reset_unknowns++;
    if ($isunknown(b)) reset_unknowns++;
    if ($isunknown(clk_div)) reset_unknowns++;
    if (with_vout && vout != vout) reset_unknowns++;
    $display("reset check (%s): a=%b b=%b clk_div=%b vout=%.4f, unknown outputs %0d", label, a, b,
             clk_div, vout, reset_unknowns - count_before);
    if (a !== '0 && !$isunknown(a) || b !== '0 && !$isunknown(b)) begin
      bench_failures++;
      $display("FAIL %s: lanes not cleared in reset", label);
    end
  endtask

  // Run the pin clock and sample each word
  // The edge is counted before clk rises, so that clk_div's handler reads the edge that made it
  // even from a model with no delay. From the third edge in reset, the flushed retime flip-flops
  // must play code 0.
  initial forever begin
    wait (clock_on);
    edges++;
    if (!rst_n) begin
      reset_edges++;
      if (reset_edges >= 3) zero_hold = 1;
    end else begin
      reset_edges = 0;
    end
    clk = 1'b1;
    #(PERIOD / 2) clk = 1'b0;
    #(SAMPLE_AT - PERIOD / 2) sample(edges);
    #(PERIOD - SAMPLE_AT);
  end

  // Register the expected pair on each clk_div rise, then drive the next
  always @(posedge clk_div) begin
    int e0;
    e0 = edges;
    rises_since_release++;
    if (rises_since_release <= 2) begin
      expect_word(e0 + 2, 0, -1);
      expect_word(e0 + 3, 0, -1);
    end else if (next_pair < pairs) begin
      expect_word(e0 + 2, da, next_pair);
      expect_word(e0 + 3, db, next_pair);
      next_pair++;
      if (next_pair % 1000 == 0) begin
        $display("pair %0d of %0d", next_pair, pairs);
        $fflush;
      end
      #(DRIVE_AT);
      if (next_pair < pairs) begin
        da = pair_a[next_pair];
        db = pair_b[next_pair];
      end
    end
  end

  // Drop the words in flight at a reset and replay their pairs
  always @(negedge rst_n) begin
    int replay;
    replay = next_pair;
    for (int m = 0; m < last_edge; m++)
      if (expected_pair[m] != NONE) begin
        if (expected_pair[m] >= 0 && expected_pair[m] < replay) replay = expected_pair[m];
        expected_pair[m] = NONE;
      end
    pending = 0;
    zero_hold = 0;
    reset_edges = 0;
    rises_since_release = 0;
    next_pair = replay;
    if (next_pair < pairs) begin
      da = pair_a[next_pair];
      db = pair_b[next_pair];
    end
  end

  // Report the figures
  task automatic report(input string how);
    if (!finished) begin
      finished = 1;
      if (next_pair < pairs) begin
        $display("FAIL %s: pairs %0d to %0d never registered", how, next_pair, pairs - 1);
        bench_failures += 2 * (pairs - next_pair);
      end
      if (pending > 0) begin
        $display("FAIL %s: %0d words registered and never sampled", how, pending);
        bench_failures += pending;
      end
      $display("words checked %0d, pin edges %0d", checks, edges);
      $display("bench_failures = %0d", bench_failures);
      $display("reset_unknowns = %0d", reset_unknowns);
      $finish;
    end
  endtask

  initial begin
    wait (pairs > 0);
    #(4 * pairs * PERIOD + 1000.0);
    report("time-out");
  end

  // Reset from power-up, clock stopped, then running
  initial begin
    #1.0 rst_n = 1'b0;
    #4.0 count_unknowns("reset, clock stopped", 0);
    clock_on = 1'b1;
    #20.0 count_unknowns("reset, clock running", 1);
    #0.3 rst_n = 1'b1;

    // Reset in mid-run, between clk_div edges
    wait (next_pair == reset_at_pair);
    @(posedge clk_div);
    #0.7 rst_n = 1'b0;
    $display("reset in mid-run at pair %0d", next_pair);
    #20.0 count_unknowns("mid-run reset, clock running", 1);
    #0.3 rst_n = 1'b1;

    // Drain the pipeline
    wait (next_pair == pairs);
    #(10 * PERIOD);
    report("end of run");
  end

endmodule
