// Block-model assertions

`timescale 1ps / 1fs

module block_assertions_tb;

  localparam real HalfPs = 83.333;

  string case_name = "clean";

  // strobe path
  logic       dqs = 1'b0;
  logic       rx_en = 1'b0;
  logic       gate = 1'b0;
  logic       used = 1'b0;
  logic       strobe;
  logic       gated;
  logic [1:0] line_drive = 2'b00;
  logic [1:0] line_in;
  logic [1:0] line_out;
  logic       direct = 1'b0;

  // receive logic
  logic       div_en = 1'b0;
  logic       ck8;
  logic       ck8_sample;
  logic       demux_ck_drive = 1'b0;
  logic       ck8_drive = 1'b0;
  logic       demux_ck;
  logic       demux_ck8;
  logic [7:0] word;
  longint     word_tag;
  logic       slicer_ck_drive = 1'b0;
  logic       slicer_ck;
  logic       q;
  real        trip_v;

  int ck8_rises = 0;
  int decisions = 0;

  always @(posedge ck8) ck8_rises++;
  always @(posedge slicer_ck) decisions++;

  assign line_in   = direct ? line_drive : {gated, strobe};
  assign demux_ck  = direct ? demux_ck_drive : line_out[1];
  assign demux_ck8 = direct ? ck8_drive : ck8_sample;
  assign slicer_ck = direct ? slicer_ck_drive : line_out[0];

  dqs_rx_model u_dqs_rx (
    .dqs_i        (dqs),
    .en_i         (rx_en),
    .gate_i       (gate),
    .extra_edge_i (1'b0),
    .used_i       (used),
    .strobe_o     (strobe),
    .gated_o      (gated)
  );

  delay_line_model u_line (.in_i(line_in), .code_i(7'd10), .shift_ps_i(0.0), .out_o(line_out));

  div8_model u_div8 (.ck_i(line_out[1]), .en_i(div_en), .ck8_o(ck8), .ck8_sample_o(ck8_sample));

  demux8_model u_demux (.ck_i(demux_ck), .d_i(q), .tag_i(64'd0), .ck8_i(demux_ck8), .q_o(word), .tag_o(word_tag));

  slicer_model #(.Side(0)) u_slicer (
    .ck_i     (slicer_ck),
    .inp_i    (0.01),
    .inm_i    (0.0),
    .trim_i   (7'd0),
    .cal_i    (1'b0),
    .seed_i   (64'd1),
    .q_o      (q),
    .trip_v_o (trip_v)
  );

  // strobe at 6 GHz
  initial begin
    #(500.0);
    forever #(HalfPs) dqs = ~dqs;
  end

  initial begin
    string params;
    if (!$value$plusargs("params=%s", params)) $fatal(1, "block_assertions_tb: no +params=FILE");
    void'($value$plusargs("case=%s", case_name));
    fundq_params::load(params);
    $display("case %s start", case_name);

    case (case_name)
      // every block inside what it must hold
      "clean": begin
        #(1000.0) rx_en = 1'b1;
        #(3000.0) gate = 1'b1;
        used = 1'b1;
        #(2000.0) div_en = 1'b1;
        #(4000.0);
      end

      // a 10 ps pulse into the line
      "narrow_pulse": begin
        direct = 1'b1;
        #(1000.0) line_drive = 2'b11;
        #(10.0) line_drive = 2'b00;
        #(2000.0);
      end

      // gate and div8 take the strobe 100 ps after the enable
      "early_use": begin
        #(1000.0) rx_en = 1'b1;
        #(100.0) gate = 1'b1;
        used = 1'b1;
        #(4000.0);
      end

      // div8's enable low and high with the strobe stopped
      "restart_unseen": begin
        #(1000.0) div_en = 1'b1;
        #(500.0) div_en = 1'b0;
        #(500.0) div_en = 1'b1;
        #(1000.0);
      end

      // ck8 moves 2 ps after demux8's falling clock
      "ck8_at_edge": begin
        direct = 1'b1;
        #(1000.0) demux_ck_drive = 1'b1;
        #(HalfPs) demux_ck_drive = 1'b0;
        #(2.0) ck8_drive = 1'b1;
        #(1000.0);
      end

      // a 30 ps decision phase at the slicer
      "short_phase": begin
        direct = 1'b1;
        #(1000.0) slicer_ck_drive = 1'b1;
        #(HalfPs) slicer_ck_drive = 1'b0;
        #(HalfPs) slicer_ck_drive = 1'b1;
        #(30.0) slicer_ck_drive = 1'b0;
        #(1000.0);
      end

      default: $fatal(1, "block_assertions_tb: unknown case %s", case_name);
    endcase

    foreach (fundq_params::assertions_by_name[name])
      $display("fired %s = %0d", name, fundq_params::assertions_by_name[name]);
    $display("assertions = %0d", fundq_params::assertion_failures);
    $display("ck8_rises = %0d", ck8_rises);
    $display("decisions = %0d", decisions);
    $display("case %s done", case_name);
    $finish;
  end

endmodule
