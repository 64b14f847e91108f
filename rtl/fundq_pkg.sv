// fundq logic package

package fundq_pkg;

  // slice widths
  localparam int NBITS      = 16;
  localparam int WORD_BITS  = 16;
  localparam int CODE_BITS  = 6;
  localparam int DELAY_BITS = 7;
  localparam int TRIM_BITS  = 7;
  localparam int TIME_BITS  = 16;
  localparam int WORDS_BITS = 8;
  localparam int DCA_BITS   = 4;
  localparam int BIT_WDATA_BITS = 20;

  localparam logic [DELAY_BITS-1:0] DELAY_CODE_LAST = 7'd127;
  localparam logic [DCA_BITS-1:0]   DCA_MID         = 4'd8;
  localparam logic [CODE_BITS-1:0]  CODE_MAX        = 6'd63;

  // register addresses
  localparam logic [7:0] ADDR_CTRL          = 8'h00;
  localparam logic [7:0] ADDR_STATUS        = 8'h01;
  localparam logic [7:0] ADDR_ZQ_CODES      = 8'h02;
  localparam logic [7:0] ADDR_VREF_CODE     = 8'h03;
  localparam logic [7:0] ADDR_ZQ_STEP_WAIT  = 8'h04;
  localparam logic [7:0] ADDR_ZQ_TIMEOUT    = 8'h05;
  localparam logic [7:0] ADDR_OFFSET_WORDS  = 8'h06;
  localparam logic [7:0] ADDR_DESKEW_WORDS  = 8'h07;
  localparam logic [7:0] ADDR_SETTLE_WAIT   = 8'h08;
  localparam logic [7:0] ADDR_WAKE_TIMEOUT  = 8'h09;
  localparam logic [7:0] ADDR_TRAIN_TIMEOUT = 8'h0A;
  localparam logic [7:0] ADDR_ERR_COUNT     = 8'h0B;
  localparam logic [7:0] ADDR_TRAIN_CYCLES  = 8'h0C;
  localparam logic [7:0] ADDR_WAKE_CYCLES   = 8'h0D;
  localparam logic [7:0] ADDR_MIN_RUN       = 8'h0E;
  localparam logic [7:0] ADDR_FLUSH_WORDS   = 8'h0F;
  localparam logic [7:0] ADDR_BIT_BASE      = 8'h10;
  localparam logic [7:0] ADDR_TRIM_BASE     = 8'h20;
  localparam logic [7:0] ADDR_ZQ_TRIM       = 8'h30;
  localparam logic [7:0] ADDR_VREF_TABLE    = 8'h31;
  localparam logic [7:0] ADDR_WORDS_BASE    = 8'h50;
  localparam int         VREF_TABLE_SIZE    = 16;

  // CTRL and STATUS bits
  localparam int CTRL_TRAIN_START = 0;
  localparam int CTRL_IDLE_REQ    = 1;
  localparam int CTRL_WAKE_REQ    = 2;
  localparam int CTRL_TRAFFIC_EN  = 3;
  localparam int CTRL_ODD_HOLD    = 6;

  localparam int STATUS_BUSY           = 0;
  localparam int STATUS_TRAIN_DONE     = 1;
  localparam int STATUS_CAL_FAIL       = 2;
  localparam int STATUS_TIMEOUT        = 3;
  localparam int STATUS_ZQ_SAT         = 4;
  localparam int STATUS_EXTRA_EDGE     = 5;
  localparam int STATUS_IDLE           = 6;
  localparam int STATUS_WAKE_DONE      = 7;
  localparam int STATUS_DESKEW_FAIL    = 8;
  localparam int STATUS_CHECKER_LOCKED = 9;
  localparam int STATUS_BITS           = 10;

  // reset values
  localparam logic [TIME_BITS-1:0] ZQ_STEP_WAIT_RESET  = 16'd38;
  localparam logic [TIME_BITS-1:0] ZQ_TIMEOUT_RESET    = 16'd15000;
  localparam logic [WORDS_BITS-1:0] OFFSET_WORDS_RESET = 8'd64;
  localparam logic [WORDS_BITS-1:0] DESKEW_WORDS_RESET = 8'd32;
  localparam logic [TIME_BITS-1:0] SETTLE_WAIT_RESET   = 16'd4;
  localparam logic [TIME_BITS-1:0] WAKE_TIMEOUT_RESET  = 16'd60;
  localparam logic [TIME_BITS-1:0] TRAIN_TIMEOUT_RESET = 16'd45000;
  localparam logic [DELAY_BITS-1:0] MIN_RUN_RESET      = 7'd20;
  localparam logic [7:0]           FLUSH_WORDS_RESET   = 8'd8;
  localparam logic [CODE_BITS-1:0] ZQ_CODE_RESET       = 6'd32;
  localparam logic [CODE_BITS-1:0] VREF_CODE_RESET     = 6'd32;

  // fixed sequencing constants
  localparam int DIV_RESTART_CYCLES = 2;
  // The first strobe edge reaches div8 3.7 ns (2.8 words) after the strobe starts at
  // tt, through the serializer's pipeline, the channel and the line at code 0.
  localparam int STROBE_START_WORDS = 4;
  localparam int FIFO_DEPTH         = 8;
  localparam int FIFO_START_WORDS   = 2;
  localparam int LATENCY_MIN_BITS   = 64;
  localparam int LATENCY_BITS       = 8;
  // words at code 127 while each bit's pipelined centre settles
  localparam int WALK_HOLD          = 3;

  // Offset calibration and deskew states, shared by the control's sequencers and the bits.
  typedef enum logic [1:0] {OFS_IDLE, OFS_SETTLE, OFS_COUNT, OFS_DECIDE} ofs_state_e;

  typedef enum logic [3:0] {
    DS_IDLE, DS_START, DS_HOME, DS_RESTART, DS_SETTLE, DS_LOCK, DS_CHECK, DS_NEXT, DS_WALK, DS_MEASURE,
    DS_MEASURE_WAIT, DS_WALK_HOLD
  } ds_state_e;

  // Commands from the control to every bit. The control registers each as it will
  // stand in the next cycle and broadcasts it from that flop across the row, so a bit
  // acts CMD_LAG cycles after the control's state and the control reads a bit's flag
  // about a command CMD_LAG + 1 cycles after it.
  localparam int CMD_LAG = 1;

  typedef struct packed {
    logic       div_en;
    logic       fifo_restart;
    logic       trim_load;
    ofs_state_e ofs_state;
    logic [2:0] ofs_step;
    ds_state_e  ds_state;
    logic       store;
    logic       trained;
    logic       traffic;
    logic       counting;
  } bit_cmd_t;

  // div_en, fifo_restart, trim_load, ofs_state, ofs_step, ds_state, store, trained, traffic, counting
  localparam bit_cmd_t BIT_CMD_RESET = {1'b0, 1'b1, 1'b0, OFS_IDLE, 3'd0, DS_IDLE, 1'b0, 1'b0, 1'b0, 1'b0};

  // the link as the wake sequencer drives it
  typedef struct packed {
    logic active;
    logic waking;
    logic idle;
    logic dqs_toggle;
    logic dq_drive_en;
    logic dqs_rx_en;
    logic dqs_gate;
  } link_t;

  // a bit's local read port: BIT_b fields, TRIM_b or WORDS_b in the low bits
  localparam int BIT_RDATA_BITS = LATENCY_BITS + 1 + 6 + DELAY_BITS;
  localparam int CHECKED_BITS   = 16;

  typedef enum logic [1:0] {READ_BIT, READ_TRIM, READ_WORDS} bit_read_e;

  // PRBS7, x^7 + x^6 + 1
  localparam int                    PRBS_PERIOD = 127;
  localparam logic [6:0]            PRBS_SEED   = 7'h7F;
  localparam logic [WORD_BITS-1:0]  FILLER_WORD = 16'hFFFF;
  localparam logic [WORD_BITS-1:0]  DQS_WORD    = 16'h5555;
  localparam logic [WORD_BITS-1:0]  EVEN_MASK   = 16'h5555;
  localparam logic [WORD_BITS-1:0]  ODD_MASK    = 16'hAAAA;

  // A state holds the next seven bits in time order, bit 0 first.
  function automatic logic [6:0] prbs7_step(logic [6:0] state);
    return {state[1] ^ state[0], state[6:1]};
  endfunction

  // Step a state by one word: bits 16 to 22 as sums of bits 0 to 6.
  function automatic logic [6:0] prbs7_next_word(logic [6:0] state);
    return {state[1] ^ state[2] ^ state[3] ^ state[4],
            state[0] ^ state[1] ^ state[2] ^ state[3],
            state[1] ^ state[2] ^ state[6],
            state[0] ^ state[1] ^ state[5],
            state[4] ^ state[6],
            state[3] ^ state[5],
            state[2] ^ state[4]};
  endfunction

  // Extend a state to a word, six bits at a time so that each slice reads
  // only bits already set.
  function automatic logic [WORD_BITS-1:0] prbs7_word(logic [6:0] state);
    logic [WORD_BITS-1:0] word;
    word[6:0]   = state;
    word[12:7]  = word[6:1] ^ word[5:0];
    word[15:13] = word[9:7] ^ word[8:6];
    return word;
  endfunction

  // Bit b of the slice starts 8 b bits into the common sequence, so one
  // window of the sequence holds the word of every bit.
  localparam int PRBS_WINDOW = 8 * (NBITS - 1) + WORD_BITS;

  function automatic logic [PRBS_WINDOW-1:0] prbs7_window(logic [6:0] state);
    logic [PRBS_WINDOW-1:0] bits;
    bits[6:0] = state;
    for (int k = 7; k < PRBS_WINDOW; k++) begin
      bits[k] = bits[k-6] ^ bits[k-7];
    end
    return bits;
  endfunction

  // binary to Gray and back
  function automatic logic [3:0] gray_encode(logic [3:0] value);
    return value ^ (value >> 1);
  endfunction

  function automatic logic [3:0] gray_decode(logic [3:0] gray);
    return {gray[3], ^gray[3:2], ^gray[3:1], ^gray};
  endfunction

endpackage
