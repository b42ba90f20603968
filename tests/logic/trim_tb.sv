`timescale 1ns/1ps

module trim_tb;

  localparam real PERIOD_NS = 50.0;
  localparam int TRIM_LIMIT = 5000;    // cycles
  localparam int EDGE_LIMIT = 2000000;
  localparam int SEARCH_CYCLES = 262; // tone check and both searches at the default counts
  localparam real SETTLED_NS = 200.0; // detector settling, the longer end

  logic       CLK = 1'b0, RST_N;
  logic [4:0] PHASE = '0, BAL_IN = '0;
  logic       STBY = 1'b0, TRIM_START = 1'b0, BAL_WR = 1'b0;
  logic       TRIM_DONE, TRIM_OK;
  logic [4:0] BAL;
  logic       sign_i, en_i, sign_q, en_q, det_en, sample, strobe, cmp_out;
  logic [3:0] code_i, code_q;

  vecmod_logic dut (.*);

  logic [11:0] decoded;

  phase_decoder reference (
    .phase(PHASE), .sign_i(decoded[11]), .en_i(decoded[10]), .code_i(decoded[9:6]),
    .sign_q(decoded[5]), .en_q(decoded[4]), .code_q(decoded[3:0])
  );

  vecmod_model model (
    .stby(STBY), .sign_i, .en_i, .code_i, .sign_q, .en_q, .code_q, .bal(BAL),
    .det_en, .sample, .strobe, .cmp_out
  );

  initial
    for (int half = 0; half < EDGE_LIMIT; half++)
      #(PERIOD_NS / 2) CLK = ~CLK;

  int failures = 0;

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  // UNKNOWN OUTPUTS AND STROBE TIMING, WATCHED ALL ALONG
  // Icarus' $isunknown misses on a concatenation, so the bits are reduced instead.
  int unknown_cycles = 0;

  always @(posedge CLK)
    if (RST_N && (^{TRIM_DONE, TRIM_OK, BAL, sign_i, en_i, code_i, sign_q, en_q, code_q, det_en, sample, strobe}) === 1'bx)
      unknown_cycles++;

  realtime state_changed = 0.0, sample_fell = 0.0;
  int early_strobes = 0;

  always @(en_i, en_q, BAL)
    state_changed = $realtime;

  always @(negedge sample)
    sample_fell = $realtime;

  always @(posedge strobe)
    if ($realtime - state_changed < SETTLED_NS || $realtime - sample_fell < SETTLED_NS)
      early_strobes++;

  // THE SEARCHES AS SEEN AT THE PORTS
  // Each decision is rebuilt from the forced state, the trial word and cmp_out, so that the
  // testbench needs nothing inside the logic and runs on the gate netlist as well.
  logic held_i = 1'b0, held_q = 1'b0;
  int   steps [2], codes [2];
  int   sequence_errors = 0;

  always @(negedge sample)
    {held_i, held_q} = {en_i, en_q};

  always @(posedge TRIM_START) begin
    steps = '{0, 0};
    codes = '{0, 0};
  end

  always @(posedge strobe) begin
    int   search, mask, trial;
    logic judged_i, judged_q;
    {judged_i, judged_q} = {en_i, en_q};
    trial = BAL;
    @(negedge strobe);
    if ({held_i, held_q, judged_i, judged_q} == 4'b1001)
      search = 0;
    else if ({held_i, held_q, judged_i, judged_q} == 4'b0110)
      search = 1;
    else
      search = -1;
    if (search >= 0) begin
      mask = 16 >> steps[search];
      if (steps[search] >= 5 || trial != (codes[search] | mask))
        sequence_errors++;
      codes[search] = (search == 0 ? !cmp_out : cmp_out) ? trial : trial & ~mask;
      steps[search]++;
    end
  end

  // STEPS OF A CASE
  task automatic restart();
    RST_N = 1'b0;
    STBY = 1'b0;
    TRIM_START = 1'b0;
    BAL_WR = 1'b0;
    BAL_IN = '0;
    model.tone_on = 1'b1;
    model.iq_imbalance_db = 0.0;
    model.comparator_offset_v = 0.0;
    repeat (3) @(negedge CLK);
    RST_N = 1'b1;
    repeat (4) @(negedge CLK);
  endtask

  task automatic start();
    @(negedge CLK) TRIM_START = 1'b1;
    repeat (3) @(negedge CLK);
    TRIM_START = 1'b0;
  endtask

  task automatic finish(output int cycles);
    for (cycles = 0; cycles < TRIM_LIMIT && TRIM_DONE !== 1'b1; cycles++)
      @(negedge CLK);
  endtask

  function automatic int distance(input int a, input int b);
    return a > b ? a - b : b - a;
  endfunction

  // every finished search must follow the TRIM_OK rules on its own two codes
  task automatic summary(input string name, input int ideal, input int cycles);
    int  first, second;
    bit  rules_ok;
    first = codes[0];
    second = codes[1];
    rules_ok = first != 0 && first != 31 && second != 0 && second != 31 && distance(first, second) <= 8;
    $display("case %s: codes %0d %0d word %0d ideal %0d trim_ok %b cycles %0d", name, first, second, BAL, ideal,
             TRIM_OK, cycles);
    check({det_en, sample, strobe} === 3'b000, {name, ": detector left on after the search"});
    if (cycles == SEARCH_CYCLES) begin
      check(steps[0] == 5 && steps[1] == 5, {name, ": a search did not make five decisions"});
      check(TRIM_OK === rules_ok, {name, ": TRIM_OK against the rail and split rules"});
      check(BAL == (first + second + 1) / 2, {name, ": word is not the mean of the two codes"});
    end
  endtask

  // One search, judged against the word the model calls ideal. TRIM_OK is expected high only when
  // the ideal word lies inside the range, because a search that ends on a rail cannot be told from
  // one that ran out of range. A case that also drives a search onto a rail or the codes apart gives
  // its own expectation (0 or 1).
  task automatic search_case(input string name, input real imbalance_db, input real offset_v, input int expected_ok,
                             output int word);
    int cycles, ideal;
    restart();
    model.iq_imbalance_db = imbalance_db;
    model.comparator_offset_v = offset_v;
    ideal = model.ideal_word();
    if (expected_ok < 0)
      expected_ok = ideal > 0 && ideal < 31;
    start();
    finish(cycles);
    summary(name, ideal, cycles);
    word = BAL;
    check(TRIM_DONE === 1'b1 && cycles == SEARCH_CYCLES, {name, ": search did not run to its end"});
    check(distance(BAL, ideal) <= 1, {name, ": word more than one code from the ideal"});
    check(TRIM_OK === expected_ok[0], $sformatf("%s: TRIM_OK %b, expected %0d", name, TRIM_OK, expected_ok));
  endtask

  // CASES
  initial begin
    int  balanced, word, cycles, kept;
    real offsets [3];
    string offset_names [3];
    int  written [3];

    #1;
    $display("model_wake_ns = %.2f", model.wake_tau_s * $ln(1.0 / (1.0 - 10.0 ** (-0.5 / 20.0))) * 1.0e9);
    model.report(5'd16, 1'b1);

    // balanced and within the budgets
    search_case("balanced", 0.0, 0.0, -1, balanced);
    search_case("offset_plus_3mv", 0.0, 3.0e-3, 1, word);
    check(distance(word, balanced) <= 1, "offset_plus_3mv: word moved by more than one code");
    search_case("offset_minus_3mv", 0.0, -3.0e-3, 1, word);
    check(distance(word, balanced) <= 1, "offset_minus_3mv: word moved by more than one code");

    // codes 11 apart: TRIM_OK must fall on the split alone
    search_case("offset_plus_20mv", 0.0, 20.0e-3, 0, word);

    // I/Q imbalance, Q-only over I-only
    search_case("imbalance_plus_2p5db", 2.5, 0.0, -1, word);
    search_case("imbalance_minus_2p5db", -2.5, 0.0, -1, word);
    search_case("imbalance_minus_2db", -2.0, 0.0, -1, word);

    // ideal word 1: the offset sends one search to the rail and TRIM_OK must fall on the rail alone
    search_case("imbalance_plus_2p5db_offset_plus_3mv", 2.5, 3.0e-3, 0, word);
    search_case("imbalance_plus_2p5db_offset_minus_3mv", 2.5, -3.0e-3, 0, word);

    // no tone, with the offset each way and none
    offsets = '{-3.0e-3, 0.0, 3.0e-3};
    offset_names = '{"minus_3mv", "none", "plus_3mv"};
    foreach (offsets[index]) begin
      restart();
      model.tone_on = 1'b0;
      model.comparator_offset_v = offsets[index];
      start();
      finish(cycles);
      summary({"no_tone_offset_", offset_names[index]}, -1, cycles);
      check(TRIM_DONE === 1'b1 && TRIM_OK === 1'b0, $sformatf("no tone, offset %.1f mV: TRIM_OK high", offsets[index] * 1.0e3));
    end

    // STBY rising during the second search aborts it and keeps the word
    restart();
    @(negedge CLK) BAL_IN = 5'd9;
    BAL_WR = 1'b1;
    repeat (3) @(negedge CLK);
    BAL_WR = 1'b0;
    kept = BAL;
    start();
    for (cycles = 0; cycles < TRIM_LIMIT && steps[1] == 0; cycles++)
      @(negedge CLK);
    repeat (20) @(negedge CLK);
    STBY = 1'b1;
    for (cycles = 0; cycles < 10 && TRIM_DONE !== 1'b1; cycles++)
      @(negedge CLK);
    repeat (2) @(negedge CLK);
    $display("case stby_second_search: done after %0d cycles, trim_ok %b word %0d", cycles, TRIM_OK, BAL);
    check(TRIM_DONE === 1'b1 && cycles <= 4, "stby: search not aborted within 4 cycles");
    check(TRIM_OK === 1'b0, "stby: TRIM_OK high after an abort");
    check(BAL == kept, "stby: word changed by an aborted search");
    check({det_en, sample, strobe} === 3'b000 && {sign_i, en_i, code_i, sign_q, en_q, code_q} == decoded,
          "stby: controls left on after the abort");
    STBY = 1'b0;

    // TRIM_START in standby does nothing but report
    restart();
    STBY = 1'b1;
    repeat (3) @(negedge CLK);
    start();
    finish(cycles);
    $display("case start_in_standby: trim_ok %b det_en %b cycles %0d", TRIM_OK, det_en, cycles);
    check(TRIM_DONE === 1'b1 && TRIM_OK === 1'b0 && det_en === 1'b0, "start in standby: not refused");

    // a start right after standby wakes with the detector
    STBY = 1'b0;
    @(negedge CLK);
    start();
    finish(cycles);
    summary("start_after_standby", model.ideal_word(), cycles);
    check(TRIM_OK === 1'b1 && distance(BAL, model.ideal_word()) <= 1, "start after standby: wrong word");

    // BAL_WR during a search is ignored
    restart();
    start();
    repeat (100) @(negedge CLK);
    BAL_IN = 5'd5;
    BAL_WR = 1'b1;
    repeat (4) @(negedge CLK);
    BAL_WR = 1'b0;
    finish(cycles);
    summary("bal_wr_in_search", model.ideal_word(), cycles);
    check(TRIM_OK === 1'b1 && distance(BAL, model.ideal_word()) <= 1, "BAL_WR in a search: search result lost");

    // BAL follows BAL_IN while BAL_WR is high after a search, and the flags stay
    written = '{7, 0, 31};
    foreach (written[index]) begin
      @(negedge CLK) BAL_IN = written[index];
      BAL_WR = 1'b1;
      repeat (4) @(negedge CLK);
      check(BAL == written[index], $sformatf("BAL_WR after a search: BAL %0d for BAL_IN %0d", BAL, written[index]));
    end
    BAL_WR = 1'b0;
    @(negedge CLK) BAL_IN = 5'd3;
    repeat (4) @(negedge CLK);
    $display("case bal_wr_after_search: word %0d trim_done %b trim_ok %b", BAL, TRIM_DONE, TRIM_OK);
    check(BAL == 5'd31, "BAL_WR low: BAL did not hold");
    check(TRIM_DONE === 1'b1 && TRIM_OK === 1'b1, "BAL_WR: flags of the last search changed");

    model.report(balanced[4:0], 1'b0);
    $display("unknown_output_cycles = %0d", unknown_cycles);
    $display("early_strobes = %0d", early_strobes);
    $display("sequence_errors = %0d", sequence_errors);
    $display("model_violations = %0d", model.violations);
    check(unknown_cycles == 0, "an output was unknown out of reset");
    check(early_strobes == 0, "a strobe came before the detector or the hold had settled");
    check(model.violations == 0, "the model saw a strobe with the detector off or sampling");
    check(sequence_errors == 0, "a trial word did not follow from the decisions before it");
    $display("bench_failures = %0d", failures);
    $finish;
  end

endmodule
