`timescale 1ns/1ps

module vecmod_model (
  input  logic       stby,
  input  logic       sign_i,
  input  logic       en_i,
  input  logic [3:0] code_i,
  input  logic       sign_q,
  input  logic       en_q,
  input  logic [3:0] code_q,
  input  logic [4:0] bal,
  input  logic       det_en,
  input  logic       sample,
  input  logic       strobe,
  output logic       cmp_out
);

  localparam int STATES = 32;
  localparam int CODES = 16;
  localparam int WORDS = 32;
  localparam real STEP_DEG = 11.25;
  localparam real PI = 3.14159265358979;
  localparam real NS = 1.0e-9;

  // PARAMETERS OF THE CORNER
  string gainlaw;
  real   tone_dbm;                // at RFIN
  real   iq_imbalance_db;         // Q-only over I-only, beyond the gain law
  real   balance_db [WORDS];      // Q gain against the balance word
  bit    balance_given [WORDS];
  real   detector_slope_v_per_db;
  real   detector_ref_dbm;        // at RFOUT
  real   detector_ref_v;
  real   detector_no_rf_v;
  real   detector_tau_s;
  real   sample_tau_s;
  real   sample_error_v;          // held minus live once the switch opens
  real   droop_v_per_s;           // fall of the held voltage
  real   comparator_offset_v;     // adds to live
  real   comparator_noise_v;      // rms, input-referred
  real   comparator_kick_v;       // held step at each strobe
  real   comparator_delay_s;
  int    comparator_seed;
  real   wake_tau_s;

  bit    tone_on = 1'b1;          // the testbench removes the tone here
  int    violations = 0;          // strobes with the detector off or sampling

  // GAIN LAW AT THE MACRO OUTPUT
  real law_db [2][2][CODES];      // path (0 I, 1 Q), sign, code
  real law_deg [2][2][CODES];
  bit  law_given [2][2][CODES];

  // PARAMETER FILE
  task automatic fail(input string message);
    $display("model error: %s", message);
    $fatal(1);
  endtask

  string given_keys [$];

  function automatic bit given(input string key);
    foreach (given_keys[index])
      if (given_keys[index] == key)
        return 1'b1;
    return 1'b0;
  endfunction

  task automatic read_parameters(input string path);
    int    file, fields, line_number, word;
    string line, key, text, number;
    real   value;
    string required [$];

    required = '{"gainlaw", "tone_dbm", "iq_imbalance_db", "detector_slope_v_per_db", "detector_ref_dbm",
                 "detector_ref_v", "detector_no_rf_v", "detector_tau_s", "sample_tau_s", "sample_error_v",
                 "droop_v_per_s", "comparator_offset_v", "comparator_noise_v", "comparator_kick_v",
                 "comparator_delay_s", "comparator_seed", "wake_tau_s"};

    file = $fopen(path, "r");
    if (file == 0)
      fail({"cannot open the parameter file ", path});
    foreach (balance_given[word])
      balance_given[word] = 1'b0;

    line_number = 0;
    while (line_number < 1000 && $fgets(line, file)) begin
      line_number++;
      fields = $sscanf(line, "%s", key);
      if (fields < 1 || key.substr(0, 0) == "#")
        continue;
      fields = $sscanf(line, "%s = %s", key, text);
      if (fields != 2)
        fail($sformatf("%s line %0d is not key = value", path, line_number));
      if (given(key))
        fail($sformatf("%s line %0d repeats %s", path, line_number, key));
      given_keys.push_back(key);
      if (key == "gainlaw") begin
        gainlaw = text;
        continue;
      end
      if ($sscanf(text, "%f", value) != 1 || value != value)
        fail($sformatf("%s line %0d: %s is not a number", path, line_number, text));
      if (key.len() > 11 && key.substr(0, 10) == "balance_db_") begin
        number = key.substr(11, key.len() - 1);
        word = number.atoi();
        if (word < 0 || word >= WORDS || $sformatf("%0d", word) != number)
          fail($sformatf("%s line %0d: no balance word in %s", path, line_number, key));
        balance_db[word] = value;
        balance_given[word] = 1'b1;
        continue;
      end
      // Icarus compares strings in a case statement wrongly, so the keys go through an if chain
      if (key == "tone_dbm") tone_dbm = value;
      else if (key == "iq_imbalance_db") iq_imbalance_db = value;
      else if (key == "detector_slope_v_per_db") detector_slope_v_per_db = value;
      else if (key == "detector_ref_dbm") detector_ref_dbm = value;
      else if (key == "detector_ref_v") detector_ref_v = value;
      else if (key == "detector_no_rf_v") detector_no_rf_v = value;
      else if (key == "detector_tau_s") detector_tau_s = value;
      else if (key == "sample_tau_s") sample_tau_s = value;
      else if (key == "sample_error_v") sample_error_v = value;
      else if (key == "droop_v_per_s") droop_v_per_s = value;
      else if (key == "comparator_offset_v") comparator_offset_v = value;
      else if (key == "comparator_noise_v") comparator_noise_v = value;
      else if (key == "comparator_kick_v") comparator_kick_v = value;
      else if (key == "comparator_delay_s") comparator_delay_s = value;
      else if (key == "comparator_seed") comparator_seed = int'(value);
      else if (key == "wake_tau_s") wake_tau_s = value;
      else fail($sformatf("%s line %0d: unknown key %s", path, line_number, key));
    end
    $fclose(file);

    foreach (required[index])
      if (!given(required[index]))
        fail({path, " has no ", required[index]});
    if (!balance_given[0] || !balance_given[WORDS - 1])
      fail({path, " needs balance_db_0 and balance_db_31"});
    if (detector_slope_v_per_db <= 0.0 || detector_tau_s <= 0.0 || sample_tau_s <= 0.0 || wake_tau_s <= 0.0
        || comparator_noise_v < 0.0 || comparator_delay_s < 0.0)
      fail({path, ": a slope, time constant, noise or delay is out of range"});
    fill_balance();
  endtask

  // words between the given ones are interpolated in dB
  task automatic fill_balance();
    int below;
    below = 0;
    for (int word = 1; word < WORDS; word++) begin
      if (!balance_given[word])
        continue;
      for (int between = below + 1; between < word; between++)
        balance_db[between] = balance_db[below]
                              + (balance_db[word] - balance_db[below]) * (between - below) / (word - below);
      below = word;
    end
    for (int word = 1; word < WORDS; word++)
      if (balance_db[word] <= balance_db[word - 1])
        fail($sformatf("balance law not rising from word %0d to %0d", word - 1, word));
  endtask

  task automatic read_gainlaw(input string path);
    int    file, fields, rows, sign, code, path_index, line_number;
    string line, name;
    real   gain, angle;

    file = $fopen(path, "r");
    if (file == 0)
      fail({"cannot open the gain law ", path});
    foreach (law_given[p, s, c])
      law_given[p][s][c] = 1'b0;

    rows = 0;
    line_number = 0;
    while (line_number < 1000 && $fgets(line, file)) begin
      line_number++;
      if (line.substr(0, 0) == "#" || line.substr(0, 3) == "path" || line.len() < 2)
        continue;
      name = line.substr(0, 0);
      fields = $sscanf(line.substr(1, line.len() - 1), ",%d,%d,%f,%f", sign, code, gain, angle);
      path_index = (name == "i") ? 0 : (name == "q") ? 1 : -1;
      if (fields != 4 || path_index < 0 || sign < 0 || sign > 1 || code < 0 || code >= CODES
          || gain != gain || angle != angle || law_given[path_index][sign][code])
        fail($sformatf("%s line %0d: bad or repeated row", path, line_number));
      law_db[path_index][sign][code] = gain;
      law_deg[path_index][sign][code] = angle;
      law_given[path_index][sign][code] = 1'b1;
      rows++;
    end
    $fclose(file);
    if (rows != 2 * 2 * CODES)
      fail($sformatf("%s has %0d of %0d rows", path, rows, 2 * 2 * CODES));
  endtask

  // COMPLEX GAIN
  function automatic real wrap_deg(input real value);
    return value - 360.0 * $floor((value + 180.0) / 360.0);
  endfunction

  function automatic real magnitude(input real re, input real im);
    return $sqrt(re * re + im * im);
  endfunction

  // The law's Q rows already carry the coupled arm's -90 deg. The VGA's own weight is turned back
  // by +90 deg, so that the hybrid below reads as its equation. Icarus functions take inputs only,
  // so the real and the imaginary part come from one call each.
  function automatic real macro_gain(input bit imaginary, input logic [13:0] controls, input logic [4:0] word);
    logic       si, ei, sq, eq;
    logic [3:0] ci, cq;
    real        amplitude_i, angle_i, amplitude_q, angle_q, weight_i_re, weight_i_im, weight_q_re, weight_q_im;
    {si, ei, ci, sq, eq, cq} = controls;
    amplitude_i = 10.0 ** (law_db[0][si][ei ? ci : 4'd0] / 20.0);
    angle_i = law_deg[0][si][ei ? ci : 4'd0] * PI / 180.0;
    amplitude_q = 10.0 ** ((law_db[1][sq][eq ? cq : 4'd0] + balance_db[word] + iq_imbalance_db) / 20.0);
    angle_q = (law_deg[1][sq][eq ? cq : 4'd0] + 90.0) * PI / 180.0;
    weight_i_re = amplitude_i * $cos(angle_i);
    weight_i_im = amplitude_i * $sin(angle_i);
    weight_q_re = amplitude_q * $cos(angle_q);
    weight_q_im = amplitude_q * $sin(angle_q);

    // hybrid: I through, Q coupled (-j)
    return imaginary ? weight_i_im - weight_q_re : weight_i_re + weight_q_im;
  endfunction

  function automatic real macro_gain_db(input logic [13:0] controls, input logic [4:0] word);
    return 20.0 * $log10(magnitude(macro_gain(0, controls, word), macro_gain(1, controls, word)));
  endfunction

  function automatic logic [13:0] decode(input logic [4:0] phase);
    logic       sign_i, en_i, sign_q, en_q;
    logic [3:0] code_i, code_q;
    `include "phase_table.svh"
    return {sign_i, en_i, code_i, sign_q, en_q, code_q};
  endfunction

  localparam logic [13:0] I_ONLY = {1'b0, 1'b1, 4'd15, 1'b0, 1'b0, 4'd0};
  localparam logic [13:0] Q_ONLY = {1'b0, 1'b0, 4'd0, 1'b0, 1'b1, 4'd15};

  // Q-only over I-only at a word, in dB
  function automatic real imbalance_db(input logic [4:0] word);
    return macro_gain_db(Q_ONLY, word) - macro_gain_db(I_ONLY, word);
  endfunction

  function automatic int ideal_word();
    int  best;
    real error, best_error;
    best = 0;
    best_error = 1.0e9;
    for (int word = 0; word < WORDS; word++) begin
      error = imbalance_db(word[4:0]);
      error = error < 0.0 ? -error : error;
      if (error < best_error) begin
        best = word;
        best_error = error;
      end
    end
    return best;
  endfunction

  // PHASE AND GAIN ERROR OF THE 32 STATES
  task automatic report(input logic [4:0] word, input bit each_state);
    logic [13:0] controls;
    real         gain_re, gain_im, turned, deviation [STATES], level_db [STATES];
    real         sum_re, sum_im, reference, mean_deviation, mean_db, phase_rms, gain_rms;

    sum_re = 0.0;
    sum_im = 0.0;
    for (int state = 0; state < STATES; state++) begin
      controls = decode(state[4:0]);
      gain_re = macro_gain(0, controls, word);
      gain_im = macro_gain(1, controls, word);
      turned = $atan2(gain_im, gain_re) + STEP_DEG * state * PI / 180.0;
      sum_re += $cos(turned);
      sum_im += $sin(turned);
      deviation[state] = turned * 180.0 / PI;
      level_db[state] = 20.0 * $log10(magnitude(gain_re, gain_im));
    end
    reference = $atan2(sum_im, sum_re) * 180.0 / PI;

    mean_deviation = 0.0;
    mean_db = 0.0;
    for (int state = 0; state < STATES; state++) begin
      deviation[state] = wrap_deg(deviation[state] - reference);
      mean_deviation += deviation[state] / STATES;
      mean_db += level_db[state] / STATES;
    end

    phase_rms = 0.0;
    gain_rms = 0.0;
    for (int state = 0; state < STATES; state++) begin
      phase_rms += (deviation[state] - mean_deviation) ** 2 / STATES;
      gain_rms += (level_db[state] - mean_db) ** 2 / STATES;
      if (each_state)
        $display("model word %0d state %0d gain_db %.3f phase_error_deg %.3f gain_error_db %.3f",
                 word, state, level_db[state], deviation[state] - mean_deviation, level_db[state] - mean_db);
    end
    $display("model_phase_rms_deg_word%0d = %.4f", word, $sqrt(phase_rms));
    $display("model_gain_rms_db_word%0d = %.4f", word, $sqrt(gain_rms));
  endtask

  // WAKE-UP OF THE RF PATH
  realtime wake_start = 0.0;

  always @(negedge stby)
    wake_start = $realtime;

  function automatic real wake_db();
    real elapsed;
    if (stby)
      return -200.0;
    elapsed = ($realtime - wake_start) * NS;
    return 20.0 * $log10(1.0 - $exp(-elapsed / wake_tau_s) + 1.0e-10);
  endfunction

  // DETECTOR, LIVE SIDE
  real     live_start = 0.0, live_target = 0.0;
  realtime live_time = 0.0;

  function automatic real live_now();
    return live_target + (live_start - live_target) * $exp(-($realtime - live_time) * NS / detector_tau_s);
  endfunction

  function automatic real detector_target();
    real level_dbm, live;
    if (det_en !== 1'b1)
      return 0.0;
    if (!tone_on || stby !== 1'b0)
      return detector_no_rf_v;
    level_dbm = tone_dbm + macro_gain_db({sign_i, en_i, code_i, sign_q, en_q, code_q}, bal) + wake_db();
    live = detector_ref_v + detector_slope_v_per_db * (level_dbm - detector_ref_dbm);
    return live > detector_no_rf_v ? live : detector_no_rf_v;
  endfunction

  task automatic retarget();
    live_start = live_now();
    live_time = $realtime;
    live_target = detector_target();
  endtask

  bit loaded = 1'b0;

  always @(stby, sign_i, en_i, code_i, sign_q, en_q, code_q, bal, det_en, tone_on, iq_imbalance_db, tone_dbm)
    if (loaded)
      retarget();

  // the RF path wakes as a single pole, so the target is refreshed for ten time constants
  always @(negedge stby)
    for (int tick = 0; tick < 100 && !stby; tick++) begin
      #(wake_tau_s / NS / 10.0);
      retarget();
    end

  // SAMPLE CAPACITOR, HELD SIDE
  real     held_start = 0.0;
  realtime held_time = 0.0, track_time = 0.0;
  real     track_from = 0.0;

  function automatic real held_now();
    return held_start - droop_v_per_s * ($realtime - held_time) * NS;
  endfunction

  always @(posedge sample) begin
    track_from = held_now();
    track_time = $realtime;
  end

  always @(negedge sample) begin
    held_start = live_now() + (track_from - live_now()) * $exp(-($realtime - track_time) * NS / sample_tau_s)
                 + sample_error_v;
    held_time = $realtime;
  end

  // COMPARATOR
  always @(posedge strobe) begin
    real difference, noise;
    if (det_en !== 1'b1 || sample !== 1'b0) begin
      violations++;
      cmp_out <= #(comparator_delay_s / NS) 1'bx;
    end else begin
      noise = comparator_noise_v * $dist_normal(comparator_seed, 0, 1000000) / 1.0e6;
      difference = live_now() - held_now() + comparator_offset_v + noise;
      cmp_out <= #(comparator_delay_s / NS) difference > 0.0;
      held_start = held_now() + comparator_kick_v;
      held_time = $realtime;
    end
  end

  initial begin
    string path;
    int    word;
    cmp_out = 1'bx;
    if (!$value$plusargs("params=%s", path))
      path = "model/params_typ.txt";
    read_parameters(path);
    read_gainlaw(gainlaw);
    loaded = 1'b1;
    retarget();
    if ($value$plusargs("report_word=%d", word))
      report(word[4:0], 1'b1);
  end

endmodule
