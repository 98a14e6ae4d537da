`timescale 1ns/1ps

// Self-checking bench of trim_ctrl around the pair's behavioural model.
module logic_bench;

  localparam int  VOTES        = 5;
  localparam real PERIOD_NS    = 100_000.0;
  localparam int  MID_SCALE    = 16;

  // Clocks and decisions of a trim besides its wait
  localparam int  FIXED_CLOCKS = 3 + 10 * (VOTES + 1);
  localparam int  DECISIONS    = 10 * VOTES;

  logic       clk            = 1'b0;
  logic       rst_n          = 1'b0;
  logic       start          = 1'b0;
  logic [4:0] wait_exp       = 5'd3;
  logic       use_fuse       = 1'b0;
  logic [4:0] fuse_code      = 5'd0;
  real        photocurrent_a = 1e-9;
  real        photocurrent_b = 1e-9;

  wire        cmp_clk;
  wire        swap;
  wire        half;
  wire  [4:0] trim;
  wire  [4:0] code;
  wire        done;
  wire        fault;
  wire        cmp_out;
  real        out_a;
  real        out_b;

  rodeye_pair_model model (
    .photocurrent_a(photocurrent_a),
    .photocurrent_b(photocurrent_b),
    .trim          (trim),
    .half          (half),
    .swap          (swap),
    .cmp_clk       (cmp_clk),
    .out_a         (out_a),
    .out_b         (out_b),
    .cmp_out       (cmp_out)
  );

  trim_ctrl #(
    .VOTES(VOTES)
  ) dut (
    .clk      (clk),
    .rst_n    (rst_n),
    .start    (start),
    .wait_exp (wait_exp),
    .cmp_out  (cmp_out),
    .use_fuse (use_fuse),
    .fuse_code(fuse_code),
    .cmp_clk  (cmp_clk),
    .swap     (swap),
    .half     (half),
    .trim     (trim),
    .code     (code),
    .done     (done),
    .fault    (fault)
  );

  // Test clock, 10 kHz
  always #(PERIOD_NS / 2) clk = ~clk;

  int clocks    = 0;
  int decisions = 0;

  always @(posedge clk)
    clocks++;

  always @(posedge cmp_clk)
    decisions++;

  // Bookkeeping
  int    failures = 0;
  int    case_failures;
  string case_notes;

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      case_failures++;
      if (case_notes == "")
        case_notes = what;
      else
        case_notes = {case_notes, "; ", what};
    end
  endtask

  task automatic begin_case(input string params, input real current_a, input real current_b);
    photocurrent_a = current_a;
    photocurrent_b = current_b;
    model.load_parameters({"tests/cases/", params});
    case_failures = 0;
    case_notes    = "";
  endtask

  task automatic end_case(input string name, input string result);
    if (case_failures == 0)
      $display("%-22s %s, pass", name, result);
    else
      $display("%-22s %s, FAIL (%s)", name, result, case_notes);
  endtask

  // Clock edges
  task automatic rising_edges(input int count);
    repeat (count) @(posedge clk);
    #1;
  endtask

  task automatic mid_low_phase();
    @(negedge clk);
    #(PERIOD_NS / 4);
  endtask

  // Ideal code, where out_a meets out_b with half low
  function automatic real lsb_v();
    return (model.dac_high_v - model.dac_low_v) / 31.0;
  endfunction

  function automatic real ideal_code();
    return (model.offset_b_v - model.offset_a_v
            + model.gain_dc_v * $ln(photocurrent_b / photocurrent_a) - model.dac_low_v) / lsb_v();
  endfunction

  function automatic int clamp_code(input real value);
    if (value < 0.0)
      return 0;
    if (value > 31.0)
      return 31;
    return int'(value);
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // One trim
  // start rises in the low phase of clk, and clocks are counted from the next rising edge.
  // The state at the third edge, where the edge detector has fired, is kept for the checks,
  // and decisions are counted from there, so that a trim abandoned by this start does not count.
  logic [8:0] restart_state;
  int         clocks_taken;
  int         decisions_taken;

  task automatic run_trim(input int exponent, input bit hold_start);
    int first_clock;
    int first_decision;
    bit cleared;

    wait_exp = exponent[4:0];
    mid_low_phase();
    start          = 1'b1;
    first_clock    = clocks;
    first_decision = decisions;
    cleared        = 1'b0;
    clocks_taken   = -1;
    restart_state  = 'x;

    while (clocks - first_clock < FIXED_CLOCKS + 2 ** exponent + 10) begin
      rising_edges(1);
      if (!hold_start && clocks - first_clock == 2)
        start = 1'b0;
      if (clocks - first_clock == 3) begin
        restart_state  = {swap, half, done, fault, trim};
        first_decision = decisions;
      end
      if (done !== 1'b1)
        cleared = 1'b1;
      if (done === 1'b1 && cleared) begin
        clocks_taken = clocks - first_clock;
        break;
      end
    end
    decisions_taken = decisions - first_decision;
  endtask

  // Result checks
  // With a noiseless comparator whose offset adds to its + input, search 1 ends at the
  // largest code at most x0 - v and search 2 at the largest code below x0 + 1/2 + v, with
  // x0 the ideal code and v the comparator offset in LSB.
  task automatic check_trim(input int exponent, output string result);
    real ideal;
    real offset_lsb;
    real allowed;
    real error;
    real residual_mv;
    int  first;
    int  second;
    bit  fault_expected;
    int  settled_decisions;

    ideal          = ideal_code();
    offset_lsb     = model.comparator_offset_v / lsb_v();
    first          = clamp_code($floor(ideal - offset_lsb));
    second         = clamp_code($ceil(ideal + 0.5 + offset_lsb) - 1.0);
    fault_expected = first == 0 || first == 31 || second == 0 || second == 31;
    allowed        = model.comparator_offset_v == 0.0 ? 0.5 : 1.0;
    error          = code - (ideal < 0.0 ? 0.0 : ideal > 31.0 ? 31.0 : ideal);
    residual_mv    = 1e3 * (out_a - out_b);

    check(restart_state === {2'b00, 2'b00, 5'(MID_SCALE)},
          $sformatf("swap, half, done, fault, trim read %b at the start edge", restart_state));
    check(clocks_taken == FIXED_CLOCKS + 2 ** exponent,
          $sformatf("done after %0d clocks, not %0d", clocks_taken, FIXED_CLOCKS + 2 ** exponent));
    check(decisions_taken == DECISIONS,
          $sformatf("%0d decisions, not %0d", decisions_taken, DECISIONS));
    check(fault === fault_expected,
          $sformatf("fault %b where %b is expected", fault, fault_expected));
    check((^code) !== 1'bx && magnitude(error) <= allowed + 1e-9,
          $sformatf("code %0d is %.2f LSB from the ideal, more than %.1f", code, error, allowed));
    check(trim === code, $sformatf("trim %0d differs from code %0d", trim, code));
    check(swap === 1'b0 && half === 1'b0, "swap or half still high");

    // Still after done
    settled_decisions = decisions;
    rising_edges(5);
    check(decisions == settled_decisions, "cmp_clk runs after done");
    check(done === 1'b1, "done did not stay high");

    result = $sformatf("code %0d, ideal %.2f, fault %b, %0d clocks, %0d decisions, residual %.2f mV",
                       code, ideal, fault, clocks_taken, decisions_taken, residual_mv);
  endtask

  // Cases
  task automatic trim_case(input string name, input string params, input real current_a,
                           input real current_b, input int exponent);
    string result;

    begin_case(params, current_a, current_b);
    run_trim(exponent, 1'b0);
    check_trim(exponent, result);
    end_case(name, result);
  endtask

  task automatic start_held_case();
    string result;
    int    mark;

    begin_case("logic_nominal.params", 1e-9, 1e-9);
    run_trim(3, 1'b1);
    check_trim(3, result);

    // Two trims' time with start still high
    mark = decisions;
    rising_edges(2 * (FIXED_CLOCKS + 8));
    check(decisions == mark, "a second trim began while start stayed high");
    check(done === 1'b1, "done fell while start stayed high");

    // A new trim after start has gone low
    mid_low_phase();
    start = 1'b0;
    rising_edges(3);
    run_trim(3, 1'b0);
    check(clocks_taken == FIXED_CLOCKS + 8, "no trim after start went low and rose again");
    end_case("start_held", {result, ", one trim while start stayed high"});
  endtask

  task automatic start_through_reset_case();
    string result;
    int    mark;

    begin_case("logic_nominal.params", 1e-9, 1e-9);
    mid_low_phase();
    start = 1'b1;
    rising_edges(1);
    rst_n = 1'b0;
    rising_edges(2);
    mid_low_phase();
    rst_n = 1'b1;

    mark = decisions;
    rising_edges(FIXED_CLOCKS + 8 + 5);
    check(decisions == mark, "a trim began from a start held through reset");
    check(done === 1'b0 && trim === 5'd0, "done or trim moved after reset with start held high");

    mid_low_phase();
    start = 1'b0;
    rising_edges(3);
    run_trim(3, 1'b0);
    check_trim(3, result);
    end_case("start_through_reset", {result, ", ignored until start went low"});
  endtask

  task automatic start_during_trim_case();
    string result;

    begin_case("logic_nominal.params", 1e-9, 1e-9);
    wait_exp = 5'd3;
    mid_low_phase();
    start = 1'b1;
    rising_edges(2);
    start = 1'b0;
    rising_edges(58);
    check(swap === 1'b1 && half === 1'b1, "search 2 was not running at the second start");

    run_trim(3, 1'b0);
    check_trim(3, result);
    end_case("start_during_trim", {result, ", restarted from search 2"});
  endtask

  task automatic reset_during_trim_case();
    string result;
    int    mark;
    int    waited;

    begin_case("logic_nominal.params", 1e-9, 1e-9);
    wait_exp = 5'd3;
    mid_low_phase();
    start = 1'b1;
    rising_edges(2);
    start = 1'b0;
    rising_edges(56);

    // Reset while cmp_clk is high in search 2
    waited = 0;
    while (cmp_clk !== 1'b1 && waited < 40) begin
      #(PERIOD_NS / 4);
      waited++;
    end
    check(cmp_clk === 1'b1 && swap === 1'b1, "no cmp_clk pulse found in search 2");
    rst_n = 1'b0;
    #1;
    check({cmp_clk, swap, half, trim, code, done, fault} === 15'd0,
          $sformatf("outputs read %b in reset", {cmp_clk, swap, half, trim, code, done, fault}));
    rising_edges(2);
    mid_low_phase();
    rst_n = 1'b1;

    mark = decisions;
    rising_edges(FIXED_CLOCKS + 8 + 5);
    check(decisions == mark, "a trim ran after reset without a start");
    check({trim, done} === 6'd0, "trim or done moved after reset without a start");

    run_trim(3, 1'b0);
    check_trim(3, result);
    end_case("reset_during_trim", {result, ", all outputs 0 in reset"});
  endtask

  task automatic fuse_after_trim_case();
    string      result;
    logic [6:0] kept;
    int         mark;
    real        expected_mv;
    real        difference_mv;

    begin_case("logic_nominal.params", 1e-9, 1e-9);
    run_trim(3, 1'b0);
    check_trim(3, result);
    kept = {code, done, fault};

    // Mission mode at once
    mid_low_phase();
    fuse_code = 5'd27;
    use_fuse  = 1'b1;
    #1;
    expected_mv   = 1e3 * (27.0 - ideal_code()) * lsb_v();
    difference_mv = 1e3 * (out_a - out_b);
    check(trim === 5'd27, $sformatf("trim %0d does not follow fuse_code 27", trim));
    check(magnitude(difference_mv - expected_mv) < 1e-3,
          $sformatf("out_a - out_b %.3f mV at fuse code 27, not %.3f mV", difference_mv, expected_mv));

    // Start ignored
    rising_edges(3);
    mark = decisions;
    mid_low_phase();
    start = 1'b1;
    rising_edges(2);
    start = 1'b0;
    rising_edges(FIXED_CLOCKS + 8 + 5);
    check(decisions == mark, "a trim ran in mission mode");
    check({code, done, fault} === kept, "code, done or fault changed in mission mode");

    mid_low_phase();
    fuse_code = 5'd3;
    #1;
    check(trim === 5'd3, $sformatf("trim %0d does not follow fuse_code 3", trim));

    use_fuse  = 1'b0;
    fuse_code = 5'd0;
    rising_edges(3);
    end_case("fuse_after_trim", {result, ", then trim follows the fuses and start is ignored"});
  endtask

  task automatic fuse_during_trim_case();
    string result;
    int    mark;

    begin_case("logic_nominal.params", 1e-9, 1e-9);
    wait_exp = 5'd3;
    mid_low_phase();
    start = 1'b1;
    rising_edges(2);
    start = 1'b0;
    rising_edges(58);
    check(swap === 1'b1 && half === 1'b1, "search 2 was not running when use_fuse rose");

    mid_low_phase();
    fuse_code = 5'd9;
    use_fuse  = 1'b1;
    #1;
    check(trim === 5'd9, $sformatf("trim %0d does not follow fuse_code 9", trim));

    // Idle once use_fuse has passed its synchroniser
    rising_edges(3);
    check(swap === 1'b0 && half === 1'b0, "swap or half still high three edges after use_fuse rose");
    mark = decisions;
    rising_edges(20);
    check(decisions == mark, "cmp_clk still runs in mission mode");
    check(done === 1'b0 && fault === 1'b0, "done or fault rose in mission mode");

    mid_low_phase();
    use_fuse  = 1'b0;
    fuse_code = 5'd0;
    rising_edges(3);
    run_trim(3, 1'b0);
    check_trim(3, result);
    end_case("fuse_during_trim", {result, ", after a trim stopped by use_fuse"});
  endtask

  // Watchdog
  // Every wait above is bounded, so this only ends a bench that has gone wrong, and it prints
  // no figure.
  initial begin
    #(1000.0 * 1e9);
    $fatal(1, "logic_bench: still running after 1000 s of simulated time");
  end

  initial begin
    #(3.25 * PERIOD_NS);
    rst_n = 1'b1;

    // Offsets across the span
    trim_case("nominal",            "logic_nominal.params",          1e-9,   1e-9, 3);
    trim_case("low_end",            "logic_low_end.params",          1e-9,   1e-9, 3);
    trim_case("low",                "logic_low.params",              1e-9,   1e-9, 3);
    trim_case("high",               "logic_high.params",             1e-9,   1e-9, 3);
    trim_case("high_end",           "logic_high_end.params",         1e-9,   1e-9, 3);
    trim_case("below_span",         "logic_below_span.params",       1e-9,   1e-9, 3);
    trim_case("above_span",         "logic_above_span.params",       1e-9,   1e-9, 3);

    // Comparator offset, cancelled by the swap
    trim_case("comparator_plus",    "logic_comparator_plus.params",  1e-9,   1e-9, 3);
    trim_case("comparator_minus",   "logic_comparator_minus.params", 1e-9,   1e-9, 3);

    // Pixel A 10% brighter, the offset from the DC gain
    trim_case("light_mismatch",     "logic_nominal.params",          1.1e-9, 1e-9, 3);

    // Special cases
    start_held_case();
    start_through_reset_case();
    start_during_trim_case();
    reset_during_trim_case();
    fuse_after_trim_case();
    fuse_during_trim_case();

    // Production wait
    // This runs all 2^23 clocks at 10 kHz, 839 s of simulated time, so that the wait counter
    // is checked as built. The pixels sleep while their light is still, so the case costs
    // only the controller's clock edges.
    trim_case("production_wait",    "logic_nominal.params",          1e-9,   1e-9, 23);

    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
