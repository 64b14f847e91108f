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
  logic       ck8e;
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

  // transmit, legs, reference and ZQ
  logic             fast_ck = 1'b0;
  logic [0:0][7:0]  ser_byte;
  longint           launch_index;
  real              launch_ps;
  real              jitter_ps [1][8];
  int               leg_code = 20;
  logic             leg_up = 1'b0;
  logic             leg_down = 1'b0;
  real              leg_g_s;
  logic [5:0]       vref_code = '0;
  real              vref_v;
  int               zq_code = 0;
  logic [6:0]       zq_trim = '0;
  real              zq_node_v;
  logic             zq_cmp;

  // a slice of two bits, every input held but the tap
  logic [1:0]       slice_tap = 2'd1;
  logic             slice_zq_cmp;
  logic [1:0]       slice_ck8;
  logic [1:0][15:0] slice_word;
  longint           slice_delivered [2];

  int ck8_rises = 0;
  int decisions = 0;
  int launches = 0;

  always @(posedge ck8) ck8_rises++;
  always @(posedge slicer_ck) decisions++;
  always @(launch_index) if (launch_index >= 0) launches++;

  assign line_in   = direct ? line_drive : {gated, strobe};
  assign demux_ck  = direct ? demux_ck_drive : line_out[1];
  assign demux_ck8 = direct ? ck8_drive : ck8e;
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

  delay_line_model u_line (.in_i(line_in), .code_i(7'd10), .shift_ps_i(0.0), .even_adjust_ps_i(0.0), .odd_adjust_ps_i(0.0),
                          .out_o(line_out));

  div8_model u_div8 (.ck_i(line_out[1]), .en_i(div_en), .ck8_o(ck8), .ck8e_o(ck8e));

  demux8_model u_demux (.ck_i(demux_ck), .cks_i(~demux_ck), .d_i(q), .tag_i(64'd0), .ck8_i(demux_ck8), .q_o(word),
                        .tag_o(word_tag));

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

  ser_model #(.Lanes(1)) u_ser (
    .clk_fast_i  (fast_ck),
    .byte_i      (8'hA5),
    .seed_i      (64'd1),
    .byte_o      (ser_byte),
    .index_o     (launch_index),
    .launch_ps_o (launch_ps),
    .jitter_ps_o (jitter_ps)
  );

  driver_leg_model #(.PullUp(1'b1)) u_leg (
    .code_i      (leg_code),
    .scale_i     (1.0),
    .pull_up_i   (leg_up),
    .pull_down_i (leg_down),
    .g_s_o       (leg_g_s)
  );

  vref_dac_model u_vref (.code_i(vref_code), .ck_i(slicer_ck), .cal_i(1'b0), .vref_o(vref_v));

  zq_model u_zq (
    .phase_i           (1'b0),
    .code_i            (zq_code),
    .swap_i            (1'b0),
    .trim_i            (zq_trim),
    .cal_i             (1'b0),
    .g_replica_s_i     (leg_g_s),
    .g_pull_up_cal_s_i (1.0 / 240.0),
    .open_reference_i  (1'b0),
    .node_v_o          (zq_node_v),
    .cmp_o             (zq_cmp)
  );

  fundq_slice_model #(.Bits(2)) u_slice (
    .clk_fast_i        (1'b0),
    .tx_byte_i         ('0),
    .dqs_byte_i        (8'd0),
    .tap_i             (slice_tap),
    .code_pu_i         (6'd32),
    .code_pd_i         (6'd32),
    .dq_drive_en_i     (1'b0),
    .dq_odt_en_i       (1'b0),
    .zq_phase_i        (1'b0),
    .zq_code_i         (6'd0),
    .zq_swap_i         (1'b0),
    .zq_cmp_o          (slice_zq_cmp),
    .vref_code_i       (6'd32),
    .cal_i             (1'b0),
    .trim_i            ('0),
    .zq_trim_i         (7'd0),
    .delay_code_i      ('0),
    .dca_code_i        ({2{4'd8}}),
    .div_en_i          (2'b00),
    .dqs_rx_en_i       (1'b0),
    .dqs_gate_i        (1'b0),
    .ck8_o             (slice_ck8),
    .rx_word_o         (slice_word),
    .seed_i            (64'd1),
    .open_reference_i  (1'b0),
    .pull_up_scale_i   (1.0),
    .strobe_shift_ps_i (0.0),
    .ser_odd_extra_ps_i (0.0),
    .extra_edge_i      (1'b0),
    .delivered_ui_o    (slice_delivered)
  );

  // Run the 1.5 GHz clock for a number of bytes, the rising edge of byte late_byte late by late_ps.
  task automatic run_fast_clock(int bytes, int late_byte, real late_ps);
    for (int n = 0; n < bytes; n++) begin
      #(n == late_byte ? 4.0 * fundq_params::ui_ps + late_ps : 4.0 * fundq_params::ui_ps) fast_ck = 1'b1;
      #(4.0 * fundq_params::ui_ps) fast_ck = 1'b0;
    end
  endtask

  // Move the replica through the codes given, one every step_ps.
  task automatic zq_search(int codes [], real step_ps);
    foreach (codes[k]) begin
      zq_code = codes[k];
      #(step_ps);
    end
  endtask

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
        leg_up = 1'b1;
        fork
          begin
            #(1000.0) rx_en = 1'b1;
            #(3000.0) gate = 1'b1;
            used = 1'b1;
            #(2000.0) div_en = 1'b1;
            #(4000.0);
          end
          run_fast_clock(12, -1, 0.0);
          zq_search('{32, 48, 40, 0}, 4000.0);
        join
      end

      // one 1.5 GHz edge a UI late
      "late_byte": begin
        run_fast_clock(6, 3, fundq_params::ui_ps);
        #(100.0);
      end

      // a leg with both switches on
      "leg_overlap": begin
        #(1000.0) leg_up = 1'b1;
        #(100.0) leg_down = 1'b1;
        #(100.0);
      end

      // a leg code past the trim
      "leg_code": begin
        #(1000.0) leg_code = 64;
        #(100.0);
      end

      // a slicer decision 1 ns after the reference code moved
      "vref_unsettled": begin
        direct = 1'b1;
        #(1000.0) vref_code = 6'd40;
        #(1000.0) slicer_ck_drive = 1'b1;
        #(HalfPs) slicer_ck_drive = 1'b0;
        #(1000.0);
      end

      // a replica move 3 ns after the one before, read 0.3 ns after it
      "zq_early_read": begin
        #(1000.0);
        zq_search('{32, 48}, 4000.0);
        zq_search('{40, 0}, 3000.0);
      end

      // a comparator trim written inside a search, the replica moved 3 ns later
      "zq_trim_in_search": begin
        #(1000.0);
        zq_search('{32, 48}, 4000.0);
        zq_trim = 7'd5;
        #(3000.0) zq_code = 40;
        #(100.0);
      end

      // a replica code past the trim
      "zq_code": begin
        #(1000.0) zq_code = 64;
        #(100.0);
      end

      // the tap field at 3, which is no setting of the driver
      "bad_tap": begin
        #(1000.0) slice_tap = 2'd3;
        #(100.0);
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

      // ck8 moves 2 ps after demux8 samples it
      "ck8_at_edge": begin
        direct = 1'b1;
        #(1000.0) demux_ck_drive = 1'b1;
        #(2.0) ck8_drive = 1'b1;
        #(1000.0);
      end

      // a clock high for 24 ps, half a ps past p0's retiming at a 60 ps margin
      "short_high": begin
        direct = 1'b1;
        #(1000.0) demux_ck_drive = 1'b1;
        #(HalfPs - 59.5) demux_ck_drive = 1'b0;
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
    $display("launches = %0d", launches);
    $display("case %s done", case_name);
    $finish;
  end

endmodule
