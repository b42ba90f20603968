// Walks the decoder through every phase word and prints its outputs.
`timescale 1ns/1ps
module decoder_tb;
  logic [4:0] phase;
  logic sign_i, sign_q, en_i, en_q;
  logic [3:0] code_i, code_q;

  phase_decoder dut (.phase(phase), .sign_i(sign_i), .en_i(en_i), .code_i(code_i), .sign_q(sign_q), .en_q(en_q), .code_q(code_q));

  initial begin
    for (int state = 0; state < 32; state++) begin
      phase = state[4:0];
      #5;
      $display("STATE %0d %b %0d %b %0d %b %b", state, sign_i, code_i, sign_q, code_q, en_i, en_q);
    end
    $finish;
  end
endmodule
