// register block

module fundq_regs import fundq_pkg::*; (
  input  logic                                  clk_i,
  input  logic                                  rst_ni,

  // bus
  input  logic                                  reg_we_i,
  input  logic [7:0]                            reg_addr_i,
  input  logic [31:0]                           reg_wdata_i,
  output logic [31:0]                           reg_rdata_o,

  // control
  output logic                                  train_start_o,
  output logic                                  idle_req_o,
  output logic                                  wake_req_o,
  output logic                                  traffic_en_o,
  output logic                                  traffic_next_o,
  output logic [1:0]                            tap_o,
  output logic                                  odd_hold_o,
  output logic [TIME_BITS-1:0]                  zq_step_wait_o,
  output logic [TIME_BITS-1:0]                  zq_timeout_o,
  output logic [WORDS_BITS-1:0]                 offset_words_o,
  output logic [WORDS_BITS-1:0]                 deskew_words_o,
  output logic [TIME_BITS-1:0]                  settle_wait_o,
  output logic [TIME_BITS-1:0]                  wake_timeout_o,
  output logic [TIME_BITS-1:0]                  train_timeout_o,
  output logic [DELAY_BITS-1:0]                 min_run_o,
  output logic [7:0]                            flush_words_o,

  // codes
  output logic [CODE_BITS-1:0]                  code_pu_o,
  output logic [CODE_BITS-1:0]                  code_pd_o,
  output logic [CODE_BITS-1:0]                  vref_code_o,
  output logic [TRIM_BITS-1:0]                  zq_trim_o,

  // the bits' own registers, written a cycle later and read through their ports
  output logic [NBITS-1:0]                      delay_we_o,
  output logic [NBITS-1:0]                      trim_we_o,
  output logic [BIT_WDATA_BITS-1:0]             bit_wdata_o,
  output bit_read_e                             read_sel_o,
  input  logic [NBITS-1:0][BIT_RDATA_BITS-1:0]  bit_rdata_i,

  // results written by the sequencers
  input  logic                                  pu_we_i,
  input  logic                                  pd_we_i,
  input  logic [CODE_BITS-1:0]                  zq_result_i,
  input  logic                                  trim_we_i,
  input  logic [TRIM_BITS-1:0]                  zq_trim_i,

  // read only
  input  logic [STATUS_BITS-1:0]                status_i,
  input  logic [31:0]                           err_count_i,
  input  logic [31:0]                           train_cycles_i,
  input  logic [31:0]                           wake_cycles_i
);

  logic [2:0]                              pulse_q, pulse_d;
  logic                                    traffic_q, traffic_d;
  logic [1:0]                              tap_q, tap_d;
  logic                                    odd_hold_q, odd_hold_d;
  logic [CODE_BITS-1:0]                    pu_q, pu_d;
  logic [CODE_BITS-1:0]                    pd_q, pd_d;
  logic [TIME_BITS-1:0]                    zq_step_wait_q, zq_step_wait_d;
  logic [TIME_BITS-1:0]                    zq_timeout_q, zq_timeout_d;
  logic [WORDS_BITS-1:0]                   offset_words_q, offset_words_d;
  logic [WORDS_BITS-1:0]                   deskew_words_q, deskew_words_d;
  logic [TIME_BITS-1:0]                    settle_wait_q, settle_wait_d;
  logic [TIME_BITS-1:0]                    wake_timeout_q, wake_timeout_d;
  logic [TIME_BITS-1:0]                    train_timeout_q, train_timeout_d;
  logic [DELAY_BITS-1:0]                   min_run_q, min_run_d;
  logic [7:0]                              flush_words_q, flush_words_d;
  logic [TRIM_BITS-1:0]                    zq_trim_q, zq_trim_d;

  // A read registers its address twice, then its data: reg_rdata_o follows reg_addr_i
  // by three cycles. The address's input delay, its decode and the read mux in one cycle
  // left -64 ps at the slow corner in the routed layout, and a bit's register comes
  // through the bit's own input and output registers.
  logic [7:0] read_addr_q;
  logic [7:0] read_addr2_q;

  // Decode the slot of an indexed register a cycle ahead, into registered one-hot
  // selects: the decode of the second address register fanned out over the bits'
  // 352 read wires left -37 ps at the slow corner.
  logic             bit_hit_q;
  logic             trim_hit_q;
  logic             words_hit_q;
  logic             vref_hit;
  logic [NBITS-1:0] slot_q;
  logic [3:0]       vref_offset;

  assign vref_offset = 4'(read_addr2_q - ADDR_VREF_TABLE);
  assign vref_hit    = read_addr2_q >= ADDR_VREF_TABLE
                    && read_addr2_q < ADDR_VREF_TABLE + 8'(VREF_TABLE_SIZE);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      bit_hit_q   <= 1'b0;
      trim_hit_q  <= 1'b0;
      words_hit_q <= 1'b0;
      slot_q      <= '0;
    end else begin
      bit_hit_q   <= read_addr_q[7:4] == ADDR_BIT_BASE[7:4];
      trim_hit_q  <= read_addr_q[7:4] == ADDR_TRIM_BASE[7:4];
      words_hit_q <= read_addr_q[7:4] == ADDR_WORDS_BASE[7:4];
      slot_q      <= NBITS'(1) << read_addr_q[3:0];
    end
  end

  // writes from the bus, then results from the sequencers
  always_comb begin
    pulse_d         = '0;
    traffic_d       = traffic_q;
    tap_d           = tap_q;
    odd_hold_d      = odd_hold_q;
    pu_d            = pu_q;
    pd_d            = pd_q;
    zq_step_wait_d  = zq_step_wait_q;
    zq_timeout_d    = zq_timeout_q;
    offset_words_d  = offset_words_q;
    deskew_words_d  = deskew_words_q;
    settle_wait_d   = settle_wait_q;
    wake_timeout_d  = wake_timeout_q;
    train_timeout_d = train_timeout_q;
    min_run_d       = min_run_q;
    flush_words_d   = flush_words_q;
    zq_trim_d       = zq_trim_q;

    if (reg_we_i) begin
      unique case (reg_addr_i)
        ADDR_CTRL: begin
          pulse_d   = reg_wdata_i[CTRL_WAKE_REQ:CTRL_TRAIN_START];
          traffic_d = reg_wdata_i[CTRL_TRAFFIC_EN];
          tap_d     = reg_wdata_i[5:4];
          odd_hold_d = reg_wdata_i[CTRL_ODD_HOLD];
        end
        ADDR_ZQ_CODES: begin
          pu_d = reg_wdata_i[5:0];
          pd_d = reg_wdata_i[13:8];
        end
        ADDR_ZQ_STEP_WAIT:  zq_step_wait_d  = reg_wdata_i[TIME_BITS-1:0];
        ADDR_ZQ_TIMEOUT:    zq_timeout_d    = reg_wdata_i[TIME_BITS-1:0];
        ADDR_OFFSET_WORDS:  offset_words_d  = reg_wdata_i[WORDS_BITS-1:0];
        ADDR_DESKEW_WORDS:  deskew_words_d  = reg_wdata_i[WORDS_BITS-1:0];
        ADDR_SETTLE_WAIT:   settle_wait_d   = reg_wdata_i[TIME_BITS-1:0];
        ADDR_WAKE_TIMEOUT:  wake_timeout_d  = reg_wdata_i[TIME_BITS-1:0];
        ADDR_TRAIN_TIMEOUT: train_timeout_d = reg_wdata_i[TIME_BITS-1:0];
        ADDR_MIN_RUN:       min_run_d       = reg_wdata_i[DELAY_BITS-1:0];
        ADDR_FLUSH_WORDS:   flush_words_d   = reg_wdata_i[7:0];
        ADDR_ZQ_TRIM:       zq_trim_d       = reg_wdata_i[TRIM_BITS-1:0];
        default: ;
      endcase
    end

    if (pu_we_i) begin
      pu_d = zq_result_i;
    end
    if (pd_we_i) begin
      pd_d = zq_result_i;
    end
    if (trim_we_i) begin
      zq_trim_d = zq_trim_i;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      pulse_q         <= '0;
      traffic_q       <= 1'b0;
      tap_q           <= '0;
      odd_hold_q      <= 1'b0;
      pu_q            <= ZQ_CODE_RESET;
      pd_q            <= ZQ_CODE_RESET;
      zq_step_wait_q  <= ZQ_STEP_WAIT_RESET;
      zq_timeout_q    <= ZQ_TIMEOUT_RESET;
      offset_words_q  <= OFFSET_WORDS_RESET;
      deskew_words_q  <= DESKEW_WORDS_RESET;
      settle_wait_q   <= SETTLE_WAIT_RESET;
      wake_timeout_q  <= WAKE_TIMEOUT_RESET;
      train_timeout_q <= TRAIN_TIMEOUT_RESET;
      min_run_q       <= MIN_RUN_RESET;
      flush_words_q   <= FLUSH_WORDS_RESET;
      zq_trim_q       <= '0;
    end else begin
      pulse_q         <= pulse_d;
      traffic_q       <= traffic_d;
      tap_q           <= tap_d;
      odd_hold_q      <= odd_hold_d;
      pu_q            <= pu_d;
      pd_q            <= pd_d;
      zq_step_wait_q  <= zq_step_wait_d;
      zq_timeout_q    <= zq_timeout_d;
      offset_words_q  <= offset_words_d;
      deskew_words_q  <= deskew_words_d;
      settle_wait_q   <= settle_wait_d;
      wake_timeout_q  <= wake_timeout_d;
      train_timeout_q <= train_timeout_d;
      min_run_q       <= min_run_d;
      flush_words_q   <= flush_words_d;
      zq_trim_q       <= zq_trim_d;
    end
  end

  // writes and reads of the bits' registers
  for (genvar b = 0; b < NBITS; b++) begin : g_bit
    assign delay_we_o[b] = reg_we_i && reg_addr_i == ADDR_BIT_BASE + 8'(b);
    assign trim_we_o[b]  = reg_we_i && reg_addr_i == ADDR_TRIM_BASE + 8'(b);
  end

  assign bit_wdata_o = reg_wdata_i[BIT_WDATA_BITS-1:0];
  always_comb begin
    unique case (reg_addr_i[7:4])
      ADDR_TRIM_BASE[7:4]:  read_sel_o = READ_TRIM;
      ADDR_WORDS_BASE[7:4]: read_sel_o = READ_WORDS;
      default:              read_sel_o = READ_BIT;
    endcase
  end

  // BIT_b from a bit's fields; the slip is the latency modulo one word
  logic [BIT_RDATA_BITS-1:0] bit_fields;
  logic [LATENCY_BITS-1:0]   bit_latency;
  logic                      bit_found;
  logic [5:0]                bit_width;
  logic [DELAY_BITS-1:0]     bit_delay;
  logic [31:0]               bit_rdata;
  logic [31:0]               trim_rdata;

  always_comb begin
    bit_fields = '0;
    for (int b = 0; b < NBITS; b++) begin
      bit_fields |= slot_q[b] ? bit_rdata_i[b] : '0;
    end
  end

  assign {bit_latency, bit_found, bit_width, bit_delay} = bit_fields;
  assign bit_rdata  = {bit_latency, 1'b0, bit_found, bit_width, 3'd0, 1'b0, bit_latency[3:0], 1'b0, bit_delay};
  assign trim_rdata = 32'(bit_fields[19:0]);

  // Vref table
  logic [VREF_TABLE_SIZE-1:0][CODE_BITS-1:0] vref_table;

  for (genvar k = 0; k < VREF_TABLE_SIZE; k++) begin : g_vref
    logic                 entry_we;
    logic [CODE_BITS-1:0] entry_q, entry_d;

    assign entry_we = reg_we_i && reg_addr_i == ADDR_VREF_TABLE + 8'(k);
    assign entry_d  = entry_we ? reg_wdata_i[CODE_BITS-1:0] : entry_q;

    always_ff @(posedge clk_i or negedge rst_ni) begin
      if (!rst_ni) begin
        entry_q <= VREF_CODE_RESET;
      end else begin
        entry_q <= entry_d;
      end
    end

    assign vref_table[k] = entry_q;
  end

  // The Vref code follows the two upper bits of each ZQ code, a cycle after them,
  // from a flop, so it reaches the DAC glitch-free. Taken from the next codes, it
  // left -52 ps at the slow corner behind ZQ's result adder.
  logic [CODE_BITS-1:0] vref_code_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      vref_code_q <= VREF_CODE_RESET;
    end else begin
      vref_code_q <= vref_table[{pu_q[5:4], pd_q[5:4]}];
    end
  end

  // read data, registered
  logic [31:0] rdata_d;

  always_comb begin
    rdata_d = '0;
    unique case (read_addr2_q)
      ADDR_CTRL:          rdata_d = {25'd0, odd_hold_q, tap_q, traffic_q, 3'b000};
      ADDR_STATUS:        rdata_d = 32'(status_i);
      ADDR_ZQ_CODES:      rdata_d = {18'd0, pd_q, 2'b00, pu_q};
      ADDR_VREF_CODE:     rdata_d = 32'(vref_code_q);
      ADDR_ZQ_STEP_WAIT:  rdata_d = 32'(zq_step_wait_q);
      ADDR_ZQ_TIMEOUT:    rdata_d = 32'(zq_timeout_q);
      ADDR_OFFSET_WORDS:  rdata_d = 32'(offset_words_q);
      ADDR_DESKEW_WORDS:  rdata_d = 32'(deskew_words_q);
      ADDR_SETTLE_WAIT:   rdata_d = 32'(settle_wait_q);
      ADDR_WAKE_TIMEOUT:  rdata_d = 32'(wake_timeout_q);
      ADDR_TRAIN_TIMEOUT: rdata_d = 32'(train_timeout_q);
      ADDR_ERR_COUNT:     rdata_d = err_count_i;
      ADDR_TRAIN_CYCLES:  rdata_d = train_cycles_i;
      ADDR_WAKE_CYCLES:   rdata_d = wake_cycles_i;
      ADDR_MIN_RUN:       rdata_d = 32'(min_run_q);
      ADDR_FLUSH_WORDS:   rdata_d = 32'(flush_words_q);
      ADDR_ZQ_TRIM:       rdata_d = 32'(zq_trim_q);
      default: begin
        if (bit_hit_q) begin
          rdata_d = bit_rdata;
        end
        if (trim_hit_q) begin
          rdata_d = trim_rdata;
        end
        if (words_hit_q) begin
          rdata_d = 32'(bit_fields[CHECKED_BITS-1:0]);
        end
        if (vref_hit) begin
          rdata_d = 32'(vref_table[vref_offset]);
        end
      end
    endcase
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      read_addr_q  <= '0;
      read_addr2_q <= '0;
      reg_rdata_o  <= '0;
    end else begin
      read_addr_q  <= reg_addr_i;
      read_addr2_q <= read_addr_q;
      reg_rdata_o  <= rdata_d;
    end
  end

  assign train_start_o   = pulse_q[CTRL_TRAIN_START];
  assign idle_req_o      = pulse_q[CTRL_IDLE_REQ];
  assign wake_req_o      = pulse_q[CTRL_WAKE_REQ];
  assign traffic_en_o    = traffic_q;
  assign traffic_next_o  = traffic_d;
  assign tap_o           = tap_q;
  assign odd_hold_o      = odd_hold_q;
  assign zq_step_wait_o  = zq_step_wait_q;
  assign zq_timeout_o    = zq_timeout_q;
  assign offset_words_o  = offset_words_q;
  assign deskew_words_o  = deskew_words_q;
  assign settle_wait_o   = settle_wait_q;
  assign wake_timeout_o  = wake_timeout_q;
  assign train_timeout_o = train_timeout_q;
  assign min_run_o       = min_run_q;
  assign flush_words_o   = flush_words_q;
  assign code_pu_o       = pu_q;
  assign code_pd_o       = pd_q;
  assign vref_code_o     = vref_code_q;
  assign zq_trim_o       = zq_trim_q;

endmodule
