`timescale 1ns/1ps

module trim_search_tb;

  localparam real PERIOD_NS = 50.0;
  localparam int TRIM_LIMIT = 5000;   // cycles
  localparam int EDGE_LIMIT = 20000;

  logic       CLK = 1'b0, RST_N = 1'b0;
  logic [4:0] PHASE = '0, BAL_IN = '0;
  logic       STBY = 1'b0, TRIM_START = 1'b0, BAL_WR = 1'b0;
  logic       TRIM_DONE, TRIM_OK;
  logic [4:0] BAL;
  logic       sign_i, en_i, sign_q, en_q, det_en, sample, strobe, cmp_out;
  logic [3:0] code_i, code_q;

  vecmod_logic dut (.*);

  vecmod_model model (
    .stby(STBY), .sign_i, .en_i, .code_i, .sign_q, .en_q, .code_q, .bal(BAL),
    .det_en, .sample, .strobe, .cmp_out
  );

  initial
    for (int half = 0; half < EDGE_LIMIT; half++)
      #(PERIOD_NS / 2) CLK = ~CLK;

  initial begin
    int cycles, untrimmed;
    if (!$value$plusargs("untrimmed_word=%d", untrimmed))
      untrimmed = 16;

    // RESET AND ONE SEARCH
    repeat (3) @(negedge CLK);
    RST_N = 1'b1;
    repeat (4) @(negedge CLK);
    TRIM_START = 1'b1;
    repeat (3) @(negedge CLK);
    TRIM_START = 1'b0;
    for (cycles = 0; cycles < TRIM_LIMIT && TRIM_DONE !== 1'b1; cycles++)
      @(negedge CLK);

    $display("search_cycles = %0d", cycles);
    $display("trim_done = %b", TRIM_DONE);
    $display("trim_ok = %b", TRIM_OK);
    $display("balance_word = %0d", BAL);
    $display("first_code = %0d", dut.sar.first_code);
    $display("last_code = %0d", dut.sar.code);
    $display("model_ideal_word = %0d", model.ideal_word());
    $display("model_violations = %0d", model.violations);

    // PHASE ERROR BEFORE AND AFTER TRIM
    model.report(untrimmed[4:0], 1'b1);
    if (BAL !== untrimmed[4:0] && ^BAL !== 1'bx)
      model.report(BAL, 1'b1);
    $finish;
  end

endmodule
