// deskew sequencer

module deskew import fundq_pkg::*; (
  input  logic                 clk_i,
  input  logic                 rst_ni,
  input  logic                 start_i,
  input  logic                 abort_i,
  input  logic [TIME_BITS-1:0] settle_i,

  // The runs, codes and checkers sit in the bits, which follow this sequencer's state
  // CMD_LAG cycles behind and answer with registered flags.
  output ds_state_e            state_next_o,
  output logic                 done_next_o,
  input  logic                 counted_i,
  input  logic                 at_centre_i,
  input  logic                 at_zero_i,
  input  logic                 measure_busy_i,
  input  logic                 found_i,
  input  logic                 bad_i,
  input  logic                 measured_i,

  output logic                 done_o,
  output logic                 fail_o
);

  ds_state_e             state_q, state_d;
  logic                  final_q, final_d;
  logic [DELAY_BITS-1:0] code_q, code_d;
  logic [TIME_BITS-1:0]  wait_q, wait_d;
  logic                  fail_q, fail_d;

  // Every wait counts down and ends on a registered flag of a zero count. Synthesis
  // took a compare of the count with zero from the decrement's borrow, a ripple of 16
  // half adders in front of the next state and the bits' commands (-73 ps at the slow
  // corner in the routed layout).
  logic                  wait_zero_q;
  logic                  done_q, done_d;

  always_comb begin
    state_d = state_q;
    final_d = final_q;
    code_d  = code_q;
    wait_d  = wait_q;
    fail_d  = fail_q;
    done_d  = 1'b0;

    unique case (state_q)
      DS_IDLE: begin
        if (start_i) begin
          state_d = DS_START;
          final_d = 1'b0;
          code_d  = '0;
          fail_d  = 1'b0;
        end
      end

      // every bit clears its runs
      DS_START: state_d = DS_HOME;

      // Every bit steps down to code 0 one code a word. A new training finds the
      // strobe running at the last training's codes, and a jump of the code under the
      // running strobe would cut a strobe pulse in the line shorter than it carries.
      DS_HOME: begin
        if (at_zero_i) begin
          wait_d  = TIME_BITS'(DIV_RESTART_CYCLES - 1);
          state_d = DS_RESTART;
        end
      end

      // hold div8 in reset after the code write
      DS_RESTART: begin
        wait_d = wait_q - 1'b1;
        if (wait_zero_q) begin
          wait_d  = settle_i;
          state_d = DS_SETTLE;
        end
      end

      // SETTLE_WAIT + 1 cycles
      DS_SETTLE: begin
        wait_d = wait_q - 1'b1;
        if (wait_zero_q) begin
          state_d = DS_LOCK;
        end
      end

      // every checker seeds from its first fresh word
      DS_LOCK: state_d = DS_CHECK;

      DS_CHECK: begin
        if (counted_i && final_q) begin
          state_d = DS_MEASURE;
        end else if (counted_i) begin
          state_d = DS_NEXT;
        end
      end

      // every bit closes or extends its run and steps its code
      DS_NEXT: begin
        if (code_q == DELAY_CODE_LAST) begin
          wait_d  = TIME_BITS'(WALK_HOLD - 1);
          state_d = DS_WALK_HOLD;
        end else begin
          code_d  = code_q + 1'b1;
          wait_d  = TIME_BITS'(DIV_RESTART_CYCLES - 1);
          state_d = DS_RESTART;
        end
      end

      // every bit's pipelined centre settles at code 127
      DS_WALK_HOLD: begin
        wait_d = wait_q - 1'b1;
        if (wait_zero_q) begin
          state_d = DS_WALK;
        end
      end

      // every bit steps down to its centre one code a word
      DS_WALK: begin
        if (at_centre_i) begin
          final_d = 1'b1;
          wait_d  = TIME_BITS'(DIV_RESTART_CYCLES - 1);
          state_d = DS_RESTART;
        end
      end

      // the final code has had its own restart; measure the latency there
      DS_MEASURE: begin
        wait_d  = TIME_BITS'(CMD_LAG);
        state_d = DS_MEASURE_WAIT;
      end

      // The busy flag answers the bits' state CMD_LAG + 1 cycles back, so its first
      // CMD_LAG cycles here still read the bits before the search began.
      DS_MEASURE_WAIT: begin
        if (!wait_zero_q) begin
          wait_d = wait_q - 1'b1;
        end else if (!measure_busy_i) begin
          fail_d  = !found_i || bad_i || !measured_i;
          state_d = DS_IDLE;
          done_d  = 1'b1;
        end
      end

      default: state_d = DS_IDLE;
    endcase

    if (abort_i) begin
      state_d = DS_IDLE;
      done_d  = 1'b0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q <= DS_IDLE;
      final_q <= 1'b0;
      code_q  <= '0;
      wait_q  <= '0;
      wait_zero_q <= 1'b1;
      fail_q  <= 1'b0;
      done_q  <= 1'b0;
    end else begin
      state_q <= state_d;
      final_q <= final_d;
      code_q  <= code_d;
      wait_q  <= wait_d;
      wait_zero_q <= wait_d == '0;
      fail_q  <= fail_d;
      done_q  <= done_d;
    end
  end

  assign state_next_o = state_d;
  assign done_next_o  = done_d;
  assign done_o       = done_q;
  assign fail_o       = fail_q;

endmodule
