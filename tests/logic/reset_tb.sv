`timescale 1ns/1ps

module reset_tb;

  logic       CLK = 1'b0, RST_N;
  logic [4:0] PHASE = 5'd3, BAL_IN = 5'd21;
  logic       STBY = 1'b0, TRIM_START = 1'b0, BAL_WR = 1'b0, cmp_out = 1'b0;
  logic       TRIM_DONE, TRIM_OK;
  logic [4:0] BAL;
  logic       sign_i, en_i, sign_q, en_q, det_en, sample, strobe;
  logic [3:0] code_i, code_q;

  vecmod_logic dut (.*);

  // the trim outputs depend on no input while reset is asserted, the VGA controls follow PHASE
  logic [9:0]  trim_outputs;
  logic [21:0] all_outputs;
  logic [21:0] unknown_known_inputs = '0;
  logic [9:0]  unknown_unknown_inputs = '0;

  assign trim_outputs = {TRIM_DONE, TRIM_OK, BAL, det_en, sample, strobe};
  assign all_outputs = {trim_outputs, sign_i, en_i, code_i, sign_q, en_q, code_q};

  function automatic logic [21:0] unknown_bits(input logic [21:0] bits);
    logic [21:0] unknown;
    for (int index = 0; index < 22; index++)
      unknown[index] = bits[index] === 1'bx || bits[index] === 1'bz;
    return unknown;
  endfunction

  task automatic clock(input int cycles);
    for (int cycle = 0; cycle < cycles; cycle++) begin
      #25 CLK = 1'b1;
      #25 CLK = 1'b0;
    end
  endtask

  initial begin
    int known_count, unknown_count;

    // EVERY INPUT KNOWN: BEFORE THE FIRST EDGE, UNDER RESET, AFTER RELEASE
    // RST_N starts unknown, so that the flops see it fall.
    #1 RST_N = 1'b0;
    #1 unknown_known_inputs |= unknown_bits(all_outputs);
    clock(3);
    unknown_known_inputs |= unknown_bits(all_outputs);
    RST_N = 1'b1;
    clock(10);
    unknown_known_inputs |= unknown_bits(all_outputs);

    // INPUTS LEFT UNKNOWN UNDER RESET
    RST_N = 1'b0;
    {PHASE, BAL_IN, STBY, TRIM_START, BAL_WR, cmp_out} = 'x;
    #1 unknown_unknown_inputs |= unknown_bits({12'd0, trim_outputs});
    clock(3);
    unknown_unknown_inputs |= unknown_bits({12'd0, trim_outputs});

    known_count = $countones(unknown_known_inputs);
    unknown_count = $countones(unknown_unknown_inputs);
    $display("reset_unknown_known_inputs = %0d of 22 (mask %b)", known_count, unknown_known_inputs);
    $display("reset_unknown_unknown_inputs = %0d of 10 (mask %b)", unknown_count, unknown_unknown_inputs);
    $display("reset_unknown_outputs = %0d", known_count + unknown_count);
    $finish;
  end

endmodule
