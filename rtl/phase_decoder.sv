// Phase word to sign, enable and magnitude for the I and Q weighting VGAs.
module phase_decoder (
  input  logic [4:0] phase,
  output logic       sign_i,
  output logic       en_i,    // I path on
  output logic [3:0] code_i,
  output logic       sign_q,
  output logic       en_q,    // Q path on
  output logic [3:0] code_q
);

  // state k lags state 0 by k x 11.25 deg: w_i = cos, w_q = sin
  always_comb begin
    `include "phase_table.svh"
  end

endmodule
