// ZQ calibration

module zq_cal import fundq_pkg::*; (
  input  logic                 clk_i,
  input  logic                 rst_ni,
  input  logic                 start_i,
  input  logic                 abort_i,
  input  logic [TIME_BITS-1:0] step_wait_i,
  input  logic [TIME_BITS-1:0] timeout_i,
  input  logic                 cmp_i,

  output logic                 phase_o,
  output logic [CODE_BITS-1:0] code_o,
  output logic                 swap_o,

  output logic                 done_o,
  output logic                 fail_o,
  output logic                 timeout_o,
  output logic                 sat_o,
  output logic                 pu_valid_o,
  output logic                 pd_valid_o,
  output logic [CODE_BITS-1:0] result_o
);

  typedef enum logic [1:0] {ZQ_IDLE, ZQ_WAIT, ZQ_DECIDE} zq_state_e;

  zq_state_e            state_q, state_d;
  logic                 phase_q, phase_d;
  logic                 swap_q, swap_d;
  logic [2:0]           bit_q, bit_d;
  logic [CODE_BITS-1:0] code_q, code_d;
  logic [CODE_BITS-1:0] first_q, first_d;
  logic [TIME_BITS-1:0] wait_q, wait_d;
  logic [TIME_BITS-1:0] elapsed_q, elapsed_d;
  logic                 sat_q, sat_d;
  logic                 fail_q, fail_d;
  logic                 timeout_q, timeout_d;
  logic                 done_q, done_d;

  logic [CODE_BITS-1:0] trial;
  logic                 keep;
  logic [CODE_BITS-1:0] last;
  logic [CODE_BITS:0]   sum;
  logic [CODE_BITS-1:0] result;

  assign trial = code_q | (CODE_BITS'(1) << bit_q);

  // Phase 0: a high node means the pull-up is too strong, so drop the bit.
  // Phase 1: a high node means the pull-down is too weak, so keep it.
  assign keep = (cmp_i ^ swap_q) == phase_q;

  // round the chopped pair to the nearer code
  assign last    = keep ? trial : code_q;
  assign sum     = {1'b0, first_q} + {1'b0, last} + 7'd1;
  assign result  = CODE_BITS'(sum >> 1);

  always_comb begin
    state_d    = state_q;
    phase_d    = phase_q;
    swap_d     = swap_q;
    bit_d      = bit_q;
    code_d     = code_q;
    first_d    = first_q;
    wait_d     = wait_q;
    elapsed_d  = elapsed_q;
    sat_d      = sat_q;
    fail_d     = fail_q;
    timeout_d  = timeout_q;
    done_d     = 1'b0;
    pu_valid_o = 1'b0;
    pd_valid_o = 1'b0;

    if (state_q != ZQ_IDLE) begin
      elapsed_d = elapsed_q + 1'b1;
    end

    unique case (state_q)
      ZQ_IDLE: begin
        if (start_i) begin
          state_d   = ZQ_WAIT;
          phase_d   = 1'b0;
          swap_d    = 1'b0;
          bit_d     = 3'(CODE_BITS - 1);
          code_d    = '0;
          wait_d    = '0;
          elapsed_d = '0;
          sat_d     = 1'b0;
          fail_d    = 1'b0;
          timeout_d = 1'b0;
        end
      end

      // let the replica settle at the trial code
      ZQ_WAIT: begin
        wait_d = wait_q + 1'b1;
        if (wait_q >= step_wait_i) begin
          state_d = ZQ_DECIDE;
        end
      end

      ZQ_DECIDE: begin
        wait_d = '0;
        state_d = ZQ_WAIT;
        if (keep) begin
          code_d = trial;
        end
        if (bit_q != '0) begin
          bit_d = bit_q - 1'b1;
        end else begin
          bit_d = 3'(CODE_BITS - 1);
          if (!swap_q) begin
            // repeat with the comparator inputs swapped
            first_d = last;
            swap_d  = 1'b1;
            code_d  = '0;
          end else begin
            swap_d = 1'b0;
            code_d = '0;
            // a saturated pair repeats this phase until the time-out
            if (result == '0 || result == CODE_MAX) begin
              sat_d = 1'b1;
            end else if (!phase_q) begin
              pu_valid_o = 1'b1;
              phase_d    = 1'b1;
            end else begin
              pd_valid_o = 1'b1;
              phase_d    = 1'b0;
              state_d    = ZQ_IDLE;
              done_d     = 1'b1;
            end
          end
        end
      end

      default: state_d = ZQ_IDLE;
    endcase

    if (state_q != ZQ_IDLE && elapsed_q >= timeout_i) begin
      state_d   = ZQ_IDLE;
      fail_d    = 1'b1;
      timeout_d = 1'b1;
      done_d    = 1'b1;
    end

    if (abort_i) begin
      state_d = ZQ_IDLE;
      done_d  = 1'b0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q   <= ZQ_IDLE;
      phase_q   <= 1'b0;
      swap_q    <= 1'b0;
      bit_q     <= '0;
      code_q    <= '0;
      first_q   <= '0;
      wait_q    <= '0;
      elapsed_q <= '0;
      sat_q     <= 1'b0;
      fail_q    <= 1'b0;
      timeout_q <= 1'b0;
      done_q    <= 1'b0;
    end else begin
      state_q   <= state_d;
      phase_q   <= phase_d;
      swap_q    <= swap_d;
      bit_q     <= bit_d;
      code_q    <= code_d;
      first_q   <= first_d;
      wait_q    <= wait_d;
      elapsed_q <= elapsed_d;
      sat_q     <= sat_d;
      fail_q    <= fail_d;
      timeout_q <= timeout_d;
      done_q    <= done_d;
    end
  end

  // The replica's code comes from a flop loaded with the next trial, so it changes
  // glitch-free and in the cycle it did when it was decoded.
  logic [CODE_BITS-1:0] code_out_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      code_out_q <= '0;
    end else begin
      code_out_q <= (state_d == ZQ_IDLE) ? code_d : code_d | (CODE_BITS'(1) << bit_d);
    end
  end

  assign phase_o   = phase_q;
  assign code_o    = code_out_q;
  assign swap_o    = swap_q;
  // Done registers on the same edge as the fail and time-out flags, so a sequencer
  // that sees done also sees why it ended.
  assign done_o    = done_q;
  assign fail_o    = fail_q;
  assign timeout_o = timeout_q;
  assign sat_o     = sat_q;
  assign result_o  = result;

endmodule
