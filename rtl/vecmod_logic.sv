// Logic of vecmod: phase decoder, balance register and trim search.
module vecmod_logic (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic [4:0] PHASE,
  input  logic       STBY,
  input  logic       TRIM_START,
  input  logic [4:0] BAL_IN,
  input  logic       BAL_WR,
  output logic       TRIM_DONE,
  output logic       TRIM_OK,
  output logic [4:0] BAL,
  output logic       sign_i,
  output logic       en_i,
  output logic [3:0] code_i,
  output logic       sign_q,
  output logic       en_q,
  output logic [3:0] code_q,
  output logic       det_en,
  output logic       sample,
  output logic       strobe,
  input  logic       cmp_out
);

  logic       decoded_sign_i, decoded_en_i, decoded_sign_q, decoded_en_q;
  logic [3:0] decoded_code_i, decoded_code_q;
  logic       force_state, force_i, force_q;

  phase_decoder decoder (
    .phase(PHASE),
    .sign_i(decoded_sign_i), .en_i(decoded_en_i), .code_i(decoded_code_i),
    .sign_q(decoded_sign_q), .en_q(decoded_en_q), .code_q(decoded_code_q)
  );

  trim_sar sar (
    .CLK, .RST_N, .TRIM_START, .STBY, .BAL_IN, .BAL_WR, .TRIM_DONE, .TRIM_OK, .BAL,
    .force_state, .force_i, .force_q, .det_en, .sample, .strobe, .cmp_out
  );

  // FORCED STATE WHILE TRIMMING
  assign sign_i = force_state ? 1'b0 : decoded_sign_i;
  assign en_i   = force_state ? force_i : decoded_en_i;
  assign code_i = force_state ? {4{force_i}} : decoded_code_i;
  assign sign_q = force_state ? 1'b0 : decoded_sign_q;
  assign en_q   = force_state ? force_q : decoded_en_q;
  assign code_q = force_state ? {4{force_q}} : decoded_code_q;

endmodule
