// idle and wake sequencer

module wake_seq import fundq_pkg::*; (
  input  logic                 clk_i,
  input  logic                 rst_ni,
  input  logic                 enable_i,
  input  logic                 idle_req_i,
  input  logic                 wake_req_i,
  input  logic [7:0]           flush_words_i,
  input  logic [TIME_BITS-1:0] settle_i,
  input  logic [TIME_BITS-1:0] timeout_i,

  // per-bit word checks at the stored latency and two bits off it
  input  logic [NBITS-1:0]     clean_i,
  input  logic [NBITS-1:0]     shifted_i,

  // the link in this cycle, and as it will stand in the next
  output link_t                link_o,
  output link_t                link_next_o,

  output logic                 wake_done_o,
  output logic                 extra_edge_o,
  output logic                 timeout_o,
  output logic [31:0]          wake_cycles_o
);

  typedef enum logic [2:0] {W_OFF, W_ACTIVE, W_FLUSH, W_PARK, W_IDLE, W_RX_ON, W_WAKE} wake_state_e;

  wake_state_e          state_q, state_d;
  logic [TIME_BITS-1:0] wait_q, wait_d;
  logic [TIME_BITS-1:0] cycles_q, cycles_d;
  logic [TIME_BITS-1:0] left_q, left_d;
  logic [NBITS-1:0]     seen_q, seen_d;
  logic                 done_q, done_d;
  logic                 extra_q, extra_d;
  logic                 timeout_q, timeout_d;

  // WAKE_TIMEOUT less the cycles counted, so the time-out is a compare with 1 and not
  // the count's adder and a 17-bit compare (-0.2 ns at the slow corner)
  logic time_up;
  assign time_up = left_q <= TIME_BITS'(1);

  // Each wait counts down from its register, and its last cycle is the one where the
  // old count up plus one reached the register: the count's adder and a 16-bit compare
  // left -28 ps at the slow corner in the routed layout.
  logic wait_last;
  assign wait_last = wait_q <= TIME_BITS'(1);

  always_comb begin
    state_d   = state_q;
    wait_d    = wait_q;
    cycles_d  = cycles_q;
    left_d    = left_q;
    seen_d    = seen_q;
    done_d    = done_q;
    extra_d   = extra_q;
    timeout_d = timeout_q;

    unique case (state_q)
      W_OFF: begin
        if (enable_i) begin
          state_d = W_ACTIVE;
        end
      end

      W_ACTIVE: begin
        if (idle_req_i) begin
          state_d = W_FLUSH;
          wait_d  = TIME_BITS'(flush_words_i);
          done_d  = 1'b0;
        end
      end

      // filler words with the strobe running push the last data out
      W_FLUSH: begin
        wait_d = wait_q - 1'b1;
        if (wait_last) begin
          state_d = W_PARK;
          wait_d  = TIME_BITS'(flush_words_i);
        end
      end

      // keep the gate open until the last strobe edges have passed it
      W_PARK: begin
        wait_d = wait_q - 1'b1;
        if (wait_last) begin
          state_d = W_IDLE;
        end
      end

      W_IDLE: begin
        if (wake_req_i) begin
          state_d   = W_RX_ON;
          wait_d    = settle_i;
          cycles_d  = '0;
          left_d    = timeout_i;
          seen_d    = '0;
          done_d    = 1'b0;
          extra_d   = 1'b0;
          timeout_d = 1'b0;
        end
      end

      // dqs_rx settles on the parked strobe before the gate opens
      W_RX_ON: begin
        wait_d = wait_q - 1'b1;
        if (wait_last) begin
          state_d = W_WAKE;
        end
      end

      W_WAKE: begin
        seen_d = seen_q | clean_i;
        if (|(shifted_i & ~clean_i)) begin
          extra_d = 1'b1;
        end
        if (&(seen_q | clean_i)) begin
          state_d = W_ACTIVE;
          done_d  = 1'b1;
        end
      end

      default: state_d = W_OFF;
    endcase

    // every wait of the wake counts against its time-out
    if (state_q == W_RX_ON || state_q == W_WAKE) begin
      // The wake ends by WAKE_TIMEOUT at the latest, so 16 bits hold its count.
      cycles_d = cycles_q + 1'b1;
      left_d   = time_up ? '0 : left_q - 1'b1;
      if (state_d != W_ACTIVE && time_up) begin
        state_d   = W_ACTIVE;
        timeout_d = 1'b1;
      end
    end

    // A new training clears the last wake's flags, so a clean one reads clean.
    if (!enable_i) begin
      state_d   = W_OFF;
      done_d    = 1'b0;
      extra_d   = 1'b0;
      timeout_d = 1'b0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q   <= W_OFF;
      wait_q    <= '0;
      cycles_q  <= '0;
      left_q    <= '0;
      seen_q    <= '0;
      done_q    <= 1'b0;
      extra_q   <= 1'b0;
      timeout_q <= 1'b0;
    end else begin
      state_q   <= state_d;
      wait_q    <= wait_d;
      cycles_q  <= cycles_d;
      left_q    <= left_d;
      seen_q    <= seen_d;
      done_q    <= done_d;
      extra_q   <= extra_d;
      timeout_q <= timeout_d;
    end
  end

  // Strobe, drivers and receiver in each state. W_OFF drives the link as
  // W_ACTIVE does, so the strobe runs on through the cycle after training.
  function automatic link_t link_of(wake_state_e state);
    link_t link;
    link        = '0;
    link.active = state == W_ACTIVE;
    link.waking = state == W_RX_ON || state == W_WAKE;
    link.idle   = state == W_IDLE;
    unique case (state)
      W_OFF, W_ACTIVE, W_FLUSH, W_WAKE: begin
        link.dqs_toggle  = 1'b1;
        link.dq_drive_en = 1'b1;
        link.dqs_rx_en   = 1'b1;
        link.dqs_gate    = 1'b1;
      end
      W_PARK: begin
        link.dq_drive_en = 1'b1;
        link.dqs_rx_en   = 1'b1;
        link.dqs_gate    = 1'b1;
      end
      W_RX_ON: begin
        link.dq_drive_en = 1'b1;
        link.dqs_rx_en   = 1'b1;
      end
      default: ;
    endcase
    return link;
  endfunction

  assign link_o      = link_of(state_q);
  assign link_next_o = link_of(state_d);

  assign wake_done_o    = done_q;
  assign extra_edge_o   = extra_q;
  assign timeout_o      = timeout_q;
  assign wake_cycles_o  = 32'(cycles_q);

endmodule
