// Balance register and successive-approximation trim of the Q path against the I path.
module trim_sar #(
  parameter int WAKE_CYCLES   = 10, // detector and comparator bias after det_en rises
  parameter int TRACK_CYCLES  = 6,  // state change, detector settling and sampling
  parameter int HOLD_CYCLES   = 1,
  parameter int SETTLE_CYCLES = 6,  // detector settling on the live state
  parameter int STROBE_CYCLES = 1,
  parameter int TONE_CHECKS   = 8,
  parameter int SPLIT_MAX     = 8   // largest accepted difference of the two codes
) (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic       TRIM_START,
  input  logic       STBY,
  input  logic [4:0] BAL_IN,
  input  logic       BAL_WR,
  output logic       TRIM_DONE,
  output logic       TRIM_OK,
  output logic [4:0] BAL,
  output logic       force_state, // trim owns the VGA controls
  output logic       force_i,     // I path on at +15
  output logic       force_q,     // Q path on at +15
  output logic       det_en,
  output logic       sample,
  output logic       strobe,
  input  logic       cmp_out      // live above held
);

  localparam int COUNT_BITS = $clog2(WAKE_CYCLES + TRACK_CYCLES + HOLD_CYCLES + SETTLE_CYCLES + STROBE_CYCLES + 1);
  localparam int CHECK_BITS = $clog2(TONE_CHECKS + 1);
  localparam logic [4:0] MID_WORD = 5'd16;
  localparam logic [4:0] TOP_BIT = 5'b10000;

  typedef enum logic [2:0] {IDLE, TRACK, HOLD, SETTLE, JUDGE} step_t;
  typedef enum logic [1:0] {CHECK, FIRST, SECOND} search_t;

  // RESET RELEASE AND INPUT SYNCHRONISERS
  // RST_N asserts at once and is released through two flops, so that every flop leaves reset on
  // the same edge.
  logic [1:0] reset_pipe;
  logic       reset_n;

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) reset_pipe <= '0;
    else        reset_pipe <= {reset_pipe[0], 1'b1};

  assign reset_n = reset_pipe[1];

  logic [2:0] start_pipe;
  logic [1:0] stby_pipe, write_pipe;
  logic [4:0] stored_first, stored; // BAL_IN, delayed as BAL_WR
  logic       start_edge, standby, write;

  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) begin
      start_pipe <= '0;
      stby_pipe  <= '0;
      write_pipe <= '0;
      stored_first <= '0;
      stored <= '0;
    end else begin
      start_pipe <= {start_pipe[1:0], TRIM_START};
      stby_pipe  <= {stby_pipe[0], STBY};
      write_pipe <= {write_pipe[0], BAL_WR};
      stored_first <= BAL_IN;
      stored <= stored_first;
    end

  assign start_edge = start_pipe[1] & ~start_pipe[2];
  assign standby    = stby_pipe[1];
  assign write      = write_pipe[1];

  // SEARCH STATE
  step_t                 step, step_next;
  search_t               search, search_next;
  logic [COUNT_BITS-1:0] count, count_next;
  logic [CHECK_BITS-1:0] checks, checks_next;
  logic [4:0]            code, code_next;
  logic [4:0]            mask, mask_next;
  logic [4:0]            first_code, first_code_next;
  logic [4:0]            word, word_next;
  logic                  done_next, ok_next;

  logic [4:0] last_code;
  logic [5:0] code_sum;
  logic [4:0] split;
  logic       keep;

  assign keep      = (search == FIRST) ? ~cmp_out : cmp_out;
  assign last_code = keep ? (code | mask) : code;
  assign code_sum  = {1'b0, first_code} + {1'b0, last_code} + 6'd1;
  assign split     = (first_code > last_code) ? first_code - last_code : last_code - first_code;

  function automatic logic on_rail(input logic [4:0] value);
    return value == 5'd0 || value == 5'd31;
  endfunction

  always_comb begin
    step_next       = step;
    search_next     = search;
    count_next      = count;
    checks_next     = checks;
    code_next       = code;
    mask_next       = mask;
    first_code_next = first_code;
    word_next       = word;
    done_next       = TRIM_DONE;
    ok_next         = TRIM_OK;

    // BAL_WR and TRIM_START are ignored while a search runs
    if (step == IDLE) begin
      if (write)
        word_next = stored;
      if (start_edge) begin
        done_next = standby;
        ok_next   = 1'b0;
        if (!standby) begin
          step_next   = TRACK;
          search_next = CHECK;
          count_next  = COUNT_BITS'(WAKE_CYCLES + TRACK_CYCLES - 1);
          checks_next = '0;
        end
      end
    end else if (standby) begin
      // STBY aborts the search and the balance word stays as it was
      step_next = IDLE;
      done_next = 1'b1;
      ok_next   = 1'b0;
    end else if (count != '0) begin
      count_next = count - 1'b1;
    end else begin
      unique case (step)
        TRACK: begin
          step_next  = HOLD;
          count_next = COUNT_BITS'(HOLD_CYCLES - 1);
        end
        HOLD: begin
          step_next  = SETTLE;
          count_next = COUNT_BITS'(SETTLE_CYCLES - 1);
        end
        SETTLE: begin
          step_next  = JUDGE;
          count_next = COUNT_BITS'(STROBE_CYCLES - 1);
        end
        JUDGE: begin
          step_next  = TRACK;
          count_next = COUNT_BITS'(TRACK_CYCLES - 1);
          if (search == CHECK) begin
            // the I-only state must read above both paths off at every check, else there is no tone
            checks_next = checks + 1'b1;
            if (!cmp_out) begin
              step_next = IDLE;
              done_next = 1'b1;
            end else if (checks == CHECK_BITS'(TONE_CHECKS - 1)) begin
              search_next = FIRST;
              code_next   = '0;
              mask_next   = TOP_BIT;
            end
          end else begin
            code_next = last_code;
            mask_next = mask >> 1;
            if (mask == 5'b00001 && search == FIRST) begin
              search_next     = SECOND;
              first_code_next = last_code;
              code_next       = '0;
              mask_next       = TOP_BIT;
            end else if (mask == 5'b00001) begin
              step_next = IDLE;
              word_next = code_sum[5:1];
              done_next = 1'b1;
              ok_next   = !on_rail(first_code) && !on_rail(last_code) && split <= 5'(SPLIT_MAX);
            end
          end
        end
        default: step_next = IDLE;
      endcase
    end
  end

  // REGISTERED CONTROLS
  // The controls are decoded from the next state and registered, so that sample and strobe never
  // glitch into the detector and the comparator.
  logic held_i, held_q, live_i, live_q, judged;

  always_comb begin
    unique case (search_next)
      FIRST:   {held_i, held_q, live_i, live_q} = 4'b1001;
      SECOND:  {held_i, held_q, live_i, live_q} = 4'b0110;
      default: {held_i, held_q, live_i, live_q} = 4'b0010;
    endcase
    judged = step_next == SETTLE || step_next == JUDGE;
  end

  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) begin
      step        <= IDLE;
      search      <= CHECK;
      count       <= '0;
      checks      <= '0;
      code        <= '0;
      mask        <= '0;
      first_code  <= '0;
      word        <= MID_WORD;
      TRIM_DONE   <= 1'b0;
      TRIM_OK     <= 1'b0;
      BAL         <= MID_WORD;
      force_state <= 1'b0;
      force_i     <= 1'b0;
      force_q     <= 1'b0;
      det_en      <= 1'b0;
      sample      <= 1'b0;
      strobe      <= 1'b0;
    end else begin
      step        <= step_next;
      search      <= search_next;
      count       <= count_next;
      checks      <= checks_next;
      code        <= code_next;
      mask        <= mask_next;
      first_code  <= first_code_next;
      word        <= word_next;
      TRIM_DONE   <= done_next;
      TRIM_OK     <= ok_next;
      BAL         <= (step_next != IDLE && search_next != CHECK) ? (code_next | mask_next) : word_next;
      force_state <= step_next != IDLE;
      force_i     <= step_next != IDLE && (judged ? live_i : held_i);
      force_q     <= step_next != IDLE && (judged ? live_q : held_q);
      det_en      <= step_next != IDLE;
      sample      <= step_next == TRACK;
      strobe      <= step_next == JUDGE;
    end

endmodule
