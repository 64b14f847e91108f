// strobe to word clock FIFO

module strobe_fifo import fundq_pkg::*; (
  // ck8 side, one word every rising edge
  input  logic                 wclk_i,
  input  logic                 wrst_ni,
  input  logic [WORD_BITS-1:0] wdata_i,

  // word clock side
  input  logic                 rclk_i,
  input  logic                 rrst_ni,
  input  logic                 restart_i,
  input  logic                 skip_i,
  output logic                 rvalid_o,
  output logic [WORD_BITS-1:0] rdata_o
);

  localparam int PtrBits = $clog2(FIFO_DEPTH);

  logic [WORD_BITS-1:0] mem_q [FIFO_DEPTH];
  logic [PtrBits:0]     wptr_q;
  logic [PtrBits:0]     wgray_q;

  // write every ck8 edge
  always_ff @(posedge wclk_i or negedge wrst_ni) begin
    if (!wrst_ni) begin
      wptr_q  <= '0;
      wgray_q <= '0;
    end else begin
      wptr_q  <= wptr_q + 1'b1;
      wgray_q <= gray_encode(wptr_q + 1'b1);
    end
  end

  // The memory has no reset. A word is read only after its pointer has
  // crossed both synchroniser flops, so a slot is never read unwritten.
  always_ff @(posedge wclk_i) begin
    mem_q[wptr_q[PtrBits-1:0]] <= wdata_i;
  end

  // bring the Gray write pointer across
  logic [PtrBits:0] wgray_sync;
  for (genvar k = 0; k <= PtrBits; k++) begin : g_sync
    sync_2ff u_sync (
      .clk_i  (rclk_i),
      .rst_ni (rrst_ni),
      .d_i    (wgray_q[k]),
      .q_o    (wgray_sync[k])
    );
  end

  logic [PtrBits:0] wptr_sync;
  assign wptr_sync = gray_decode(wgray_sync);

  // read side
  typedef enum logic [1:0] {READ_HOLD, READ_FILL, READ_STREAM} read_state_e;

  read_state_e          state_q, state_d;
  logic [PtrBits:0]     rptr_q, rptr_d;
  logic [WORD_BITS-1:0] rdata_q, rdata_d;
  logic                 rvalid_q, rvalid_d;
  logic [PtrBits:0]     fill;

  assign fill = wptr_sync - rptr_q;

  // Once streaming, read every cycle whose word was strobed, so the latency stays as
  // it was at the start, through a parked strobe too. A level of zero at a read means
  // the write clock has stopped.
  always_comb begin
    state_d     = state_q;
    rptr_d      = rptr_q;
    rdata_d     = rdata_q;
    rvalid_d    = 1'b0;

    unique case (state_q)
      READ_HOLD: begin
        rptr_d = wptr_sync;
        if (!restart_i) begin
          state_d = READ_FILL;
        end
      end
      READ_FILL: begin
        if (fill >= (PtrBits+1)'(FIFO_START_WORDS)) begin
          state_d = READ_STREAM;
        end
      end
      READ_STREAM: begin
        if (skip_i) begin
          rptr_d = rptr_q;
        end else if (fill == '0 || fill > (PtrBits+1)'(FIFO_DEPTH)) begin
          rptr_d  = wptr_sync;
          state_d = READ_FILL;
        end else begin
          rdata_d  = mem_q[rptr_q[PtrBits-1:0]];
          rvalid_d = 1'b1;
          rptr_d   = rptr_q + 1'b1;
        end
      end
      default: state_d = READ_HOLD;
    endcase

    if (restart_i) begin
      state_d     = READ_HOLD;
      rvalid_d    = 1'b0;
    end
  end

  always_ff @(posedge rclk_i or negedge rrst_ni) begin
    if (!rrst_ni) begin
      state_q     <= READ_HOLD;
      rptr_q      <= '0;
      rdata_q     <= '0;
      rvalid_q    <= 1'b0;
    end else begin
      state_q     <= state_d;
      rptr_q      <= rptr_d;
      rdata_q     <= rdata_d;
      rvalid_q    <= rvalid_d;
    end
  end

  assign rvalid_o    = rvalid_q;
  assign rdata_o     = rdata_q;

endmodule
