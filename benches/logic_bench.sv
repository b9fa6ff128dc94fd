// drumroll-dac logic bench
`timescale 1ns/1ps
module logic_bench;

  localparam real PERIOD = 1.0;
  localparam real SAMPLE_AT = 0.9;
  localparam real DATA_AT = 0.655;
  localparam real ZERO_AT = 0.975;
  localparam real DRIVE_AT = 0.5;
  localparam real LSB = 2.0 * (4.0e-3 / 63.0) * 50.0;
  localparam real TOLERANCE = 0.25 * LSB;
  localparam int SWEEP_PAIRS = 64;
  localparam int TOGGLE_PAIRS = 64;
  localparam int TOGGLES = 15;
  localparam int SHOWN_FAILURES = 20;
  // a failing run stops at MAX_FAILURES, far past the row's limit
  localparam int MAX_FAILURES = 1000;
  localparam int RESET_CHECKS = 4;
  localparam int NONE = -2;

  // Read RZ words at 10 ps model steps, taken from the RZ part on. The zero phase starts 0.69 ns
  // into a word, and at 25 ps backward Euler still leaves 0.18 LSB at 0.95 ns; at 10 ps the
  // reading at ZERO_AT (the 0.97 ns step) is within 0.03 LSB. DATA_AT reads the 0.65 ns step,
  // ahead of the zero phase. Both fall between steps, so no reading races the model.
  localparam real RZ_STEP_PS = 10.0;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic rz = 1'b0;
  logic clock_on = 1'b0;
  logic [5:0] da = '0;
  logic [5:0] db = '0;
  logic [5:0] pair_a [];
  logic [5:0] pair_b [];
  wire  [6:0] a, b;
  wire        clk_div;
  real        vout;

  int random_pairs = 10000;
  int rz_random_pairs;
  int pairs, reset_at_pair, last_edge;
  int rz_from_pair, rz_reset_at_pair, toggle_from_pair;
  int toggle_gap [TOGGLES];
  real toggle_phase [TOGGLES];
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

  // rz as the synchroniser's first flip-flop takes it at each pin edge, 0 in reset
  bit rz_at_edge [];
  real data_reading, late_reading;

  int bench_failures = 0;
  int reset_unknowns = 0;
  int reset_checks = 0;
  int checks = 0;
  int rz_checks = 0;
  int entering_checks = 0;
  real worst_nrz = 0.0;
  real worst_data = 0.0;
  real worst_zero = 0.0;
  bit finished = 0;

  dac_logic logic_dut (.clk(clk_div), .rst_n(rst_n), .da(da), .db(db), .a(a), .b(b));
  dac_model model_dut (.clk(clk), .rst_n(rst_n), .rz(rz), .a(a), .b(b), .clk_div(clk_div),
                       .vout(vout));

  // Fill the pair list
  function automatic int unsigned next_random();
    random_state ^= random_state << 13;
    random_state ^= random_state >> 17;
    random_state ^= random_state << 5;
    return random_state;
  endfunction

  // Lay out the run: NRZ sweep and random pairs, RZ sweep and random pairs, then rz toggles.
  // The RZ part has a tenth as many random pairs, for its finer steps cost 2.5 times as much.
  initial begin
    int unsigned word;
    if ($value$plusargs("random_pairs=%d", random_pairs))
      $display("random pairs %0d", random_pairs);
    rz_random_pairs = random_pairs / 10;
    rz_from_pair = SWEEP_PAIRS + random_pairs;
    toggle_from_pair = rz_from_pair + SWEEP_PAIRS + rz_random_pairs;
    pairs = toggle_from_pair + TOGGLE_PAIRS;
    reset_at_pair = rz_from_pair / 2;
    rz_reset_at_pair = rz_from_pair + (SWEEP_PAIRS + rz_random_pairs) / 2;
    last_edge = 3 * pairs + 200;
    pair_a = new[pairs];
    pair_b = new[pairs];
    expected_code = new[last_edge];
    expected_pair = new[last_edge];
    rz_at_edge = new[last_edge];
    for (int m = 0; m < last_edge; m++) expected_pair[m] = NONE;
    for (int k = 0; k < pairs; k++) begin
      if (k < SWEEP_PAIRS || k >= rz_from_pair && k < rz_from_pair + SWEEP_PAIRS) begin
        pair_a[k] = k % SWEEP_PAIRS;
        pair_b[k] = 63 - k % SWEEP_PAIRS;
      end else begin
        word = next_random();
        pair_a[k] = word[5:0];
        pair_b[k] = word[21:16];
      end
    end

    // Draw the toggles: 1 to 6 pin edges apart, 0.05 to 0.95 ns after the edge
    for (int i = 0; i < TOGGLES; i++) begin
      toggle_gap[i] = 1 + next_random() % 6;
      toggle_phase[i] = 0.05 + (next_random() % 901) * 0.001;
    end
  end

  // Zero phase of the word retimed at edge m: rz taken at edge m - 1, through the second flip-flop
  function automatic bit zero_phase(input int m);
    return m >= 2 && rz_at_edge[m - 1];
  endfunction

  // Check one reading of a word
  task automatic check_reading(input int m, input int code, input string what, input real target,
                               input real reading, inout real worst);
    real error, size;
    error = reading - target;
    size = (error < 0 ? -error : error) / LSB;
    if (size > worst) worst = size;
    if (!(error <= TOLERANCE && error >= -TOLERANCE)) begin
      bench_failures++;
      if (bench_failures <= SHOWN_FAILURES)
        $display("FAIL edge %0d (%s): code %0d expects %.4f V, vout %.4f V", m, what, code,
                 target, reading);
      if (bench_failures == MAX_FAILURES) report($sformatf("stop after %0d failures", MAX_FAILURES));
    end
  endtask

  // Check one word at the output in its mode
  // A word with a zero phase is read at DATA_AT against its code, also when it enters RZ from an
  // NRZ word, and at ZERO_AT against 0 V.
  task automatic check_word(input int m, input int code, input string what);
    real level;
    string mode;
    level = (code - 31.5) * LSB;
    checks++;
    if (!zero_phase(m)) begin
      check_reading(m, code, {what, ", NRZ"}, level, late_reading, worst_nrz);
    end else begin
      rz_checks++;
      mode = "RZ";
      if (!zero_phase(m - 1)) begin
        entering_checks++;
        mode = "entering RZ";
      end
      check_reading(m, code, {what, ", ", mode, " data phase"}, level, data_reading, worst_data);
      check_reading(m, code, {what, ", ", mode, " zero phase"}, 0.0, vout, worst_zero);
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

  // Check the word retimed at edge m, late in its period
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
    reset_checks++;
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
    if (edges < last_edge) rz_at_edge[edges] = rz && rst_n;
    clk = 1'b1;
    #(PERIOD / 2) clk = 1'b0;
    #(DATA_AT - PERIOD / 2) data_reading = vout;
    #(SAMPLE_AT - DATA_AT) late_reading = vout;
    #(ZERO_AT - SAMPLE_AT) sample(edges);
    #(PERIOD - ZERO_AT);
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
      // A reset check the run never reached counts as unknown outputs, not as a pass.
      if (reset_checks < RESET_CHECKS) begin
        $display("FAIL %s: %0d of %0d reset checks never made", how, RESET_CHECKS - reset_checks,
                 RESET_CHECKS);
        reset_unknowns += RESET_CHECKS - reset_checks;
      end
      $display("words checked %0d, RZ words checked %0d (%0d entering RZ), pin edges %0d",
               checks, rz_checks, entering_checks, edges);
      $display("largest errors in LSB: NRZ %.4f, RZ data phase %.4f, RZ zero phase %.4f",
               worst_nrz, worst_data, worst_zero);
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

  // Reset between clk_div edges once the bench reaches a pair
  task automatic mid_run_reset(input int at_pair, input string label);
    wait (next_pair == at_pair);
    @(posedge clk_div);
    #0.7 rst_n = 1'b0;
    $display("%s at pair %0d", label, next_pair);
    #20.0 count_unknowns({label, ", clock running"}, 1);
    #0.3 rst_n = 1'b1;
  endtask

  // Reset from power-up, clock stopped, then running
  initial begin
    #1.0 rst_n = 1'b0;
    #4.0 count_unknowns("reset, clock stopped", 0);
    clock_on = 1'b1;
    #20.0 count_unknowns("reset, clock running", 1);
    #0.3 rst_n = 1'b1;

    // Reset in mid-run, between clk_div edges
    mid_run_reset(reset_at_pair, "mid-run reset");

    // Take finer model steps from a settled NRZ word on
    // Set the model's step (what +model_step_ps sets) between its 0.625 and 0.65 ns steps: the
    // step in flight is then integrated as 10 ps, which leaves a settled output as it is, and
    // steps land on every 10 ps of the pin clock from there.
    wait (next_pair == rz_from_pair);
    @(posedge clk);
    #0.64 model_dut.step = RZ_STEP_PS;

    // Raise rz between pin edges: the RZ sweep's first word enters RZ
    @(posedge clk);
    #0.35 rz = 1'b1;
    $display("rz raised at pair %0d, model steps %.1f ps", next_pair, RZ_STEP_PS);

    // Reset in mid-run with rz high
    mid_run_reset(rz_reset_at_pair, "mid-run reset with rz high");

    // Lower and raise rz at drawn phases of the pin clock
    wait (next_pair == toggle_from_pair);
    $display("rz toggles from pair %0d", next_pair);
    for (int i = 0; i < TOGGLES; i++) begin
      repeat (toggle_gap[i]) @(posedge clk);
      #(toggle_phase[i]) rz = !rz;
    end

    // Drain the pipeline
    wait (next_pair == pairs);
    #(10 * PERIOD);
    report("end of run");
  end

endmodule
