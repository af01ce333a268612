//==============================================================================
// lane_logic.sv  the lane's logic: registers, sequencer, TX and RX words
//==============================================================================
module lane_logic #(
  parameter logic [15:0] TRAIN_WORD = 16'h0F35
) (
  input  logic        clk_cfg,
  input  logic        rst_n,
  // register bus (clk_cfg)
  input  logic [5:0]  reg_addr,
  input  logic        reg_wr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  output logic        cal_done,
  output logic        cal_fail,
  // clocks of the analog side
  input  logic        tx_ck150,
  input  logic        tx_ck300,
  input  logic        rx_ck300,
  input  logic        rx_ck150,
  // TX word to tx_lat8to4 (tx_ck300), RX word from rx_lat4to8 (rising rx_ck300)
  output logic [7:0]  tx_q,
  input  logic [7:0]  rx_q,
  // mission RX words (rx_ck150)
  output logic [15:0] rx_data,
  // codes
  output logic [5:0]  pu,         // tx_ck150: drv_sst, drv_rep, rep_line
  output logic [5:0]  pd,
  output logic [4:0]  trim,
  output logic [5:0]  ref0,
  output logic [5:0]  ref1,
  output logic [5:0]  ref2,
  output logic [5:0]  ref3,
  output logic [14:0] dly_therm,
  // calibration (zq_rep, zq_cmp)
  output logic [5:0]  zq_pu,
  output logic [5:0]  zq_pd,
  output logic        zq_sel,
  output logic        zq_swap,
  output logic        zq_en,      // zq_rep's legs powered
  output logic        zq_clk,
  input  logic        zq_q,
  // phase detector: slicer 0's instant against the forwarded clock (asynchronous)
  input  logic        ph_q,
  // the far end's mode, obeyed by the bench
  output logic [1:0]  far_mode
);

  //----------------------------------------------------------------------------
  // reset release per clock
  //----------------------------------------------------------------------------
  logic [1:0] rs_cfg, rs_t150, rs_t300, rs_r300, rs_r150;
  logic       rst_cfg_n, rst_t150_n, rst_t300_n, rst_r300_n, rst_r150_n;

  always_ff @(posedge clk_cfg  or negedge rst_n) if (!rst_n) rs_cfg  <= 2'b00; else rs_cfg  <= {rs_cfg[0], 1'b1};
  always_ff @(posedge tx_ck150 or negedge rst_n) if (!rst_n) rs_t150 <= 2'b00; else rs_t150 <= {rs_t150[0], 1'b1};
  always_ff @(posedge tx_ck300 or negedge rst_n) if (!rst_n) rs_t300 <= 2'b00; else rs_t300 <= {rs_t300[0], 1'b1};
  always_ff @(posedge rx_ck300 or negedge rst_n) if (!rst_n) rs_r300 <= 2'b00; else rs_r300 <= {rs_r300[0], 1'b1};
  always_ff @(posedge rx_ck150 or negedge rst_n) if (!rst_n) rs_r150 <= 2'b00; else rs_r150 <= {rs_r150[0], 1'b1};

  assign rst_cfg_n  = rs_cfg[1];
  assign rst_t150_n = rs_t150[1];
  assign rst_t300_n = rs_t300[1];
  assign rst_r300_n = rs_r300[1];
  assign rst_r150_n = rs_r150[1];

  //----------------------------------------------------------------------------
  // registers and sequencer (clk_cfg)
  //----------------------------------------------------------------------------
  logic        start, tx_fifo_en, st_busy, st_done, st_fail, st_timeout, st_oor;
  logic [5:0]  step_en, init_pu, init_pd, init_ref, meas_words, hold_words, dly_score, trk_words;
  logic [1:0]  far_mission;
  logic [15:0] to_steps, to_cycles, zq_period;
  logic [7:0]  zq_settle;
  logic [4:0]  init_trim;
  logic [3:0]  init_delay, init_rot, st_step, delay, rot;
  logic [7:0]  step_done, step_fail;
  logic [11:0] flag_set;
  logic        err_add_v, fifo_we, fifo_full;
  logic [11:0] err_add;
  logic [15:0] fifo_wdata;
  logic [5:0]  cal_pu, cal_pd;
  logic        cal_tgl;
  logic [5:0]  ref_o [4];
  logic [5:0]  ref_c [4];
  logic [2:0]  tx_mode;
  logic        meas_req, meas_ack, m_found;
  logic [1:0]  meas_mode, meas_settle;
  logic [5:0]  meas_n;
  logic [7:0]  m_ones [4];
  logic [11:0] m_errs;
  logic [3:0]  m_rot;
  logic        tx_train;
  logic        trk_en, trk_pol, map_set;
  logic [15:0] trk_map, map_val;
  logic [2:0]  trk_state;
  logic [3:0]  trk_code;
  logic [5:0]  m_ph_ones;

  lane_regs u_regs (
    .clk        (clk_cfg),     .rst_n      (rst_cfg_n),
    .addr       (reg_addr),    .wr         (reg_wr),      .wdata      (reg_wdata),
    .rdata      (reg_rdata),
    .start      (start),       .step_en    (step_en),     .far_mission(far_mission),
    .tx_fifo    (tx_fifo_en),  .tx_train   (tx_train),
    .to_steps   (to_steps),    .to_cycles  (to_cycles),   .zq_period  (zq_period),
    .zq_settle  (zq_settle),
    .init_pu    (init_pu),     .init_pd    (init_pd),     .init_trim  (init_trim),
    .init_ref   (init_ref),    .init_delay (init_delay),  .init_rot   (init_rot),
    .meas_words (meas_words),  .hold_words (hold_words),
    .trk_en     (trk_en),      .trk_words  (trk_words),
    .st_step    (st_step),     .st_busy    (st_busy),     .st_done    (st_done),
    .st_fail    (st_fail),     .st_timeout (st_timeout),  .st_oor     (st_oor),
    .step_done  (step_done),   .step_fail  (step_fail),   .flag_set   (flag_set),
    .pu         (cal_pu),      .pd         (cal_pd),      .trim       (trim),
    .ref_c      (ref_c),       .delay      (delay),       .rot        (rot),
    .dly_score  (dly_score),   .trk_state  (trk_state),   .trk_code   (trk_code),
    .trk_pol    (trk_pol),     .err_add_v  (err_add_v),   .err_add    (err_add),
    .trk_map    (trk_map),     .map_set    (map_set),     .map_val    (map_val),
    .fifo_we    (fifo_we),     .fifo_wdata (fifo_wdata),  .fifo_full  (fifo_full)
  );

  lane_seq u_seq (
    .clk        (clk_cfg),     .rst_n      (rst_cfg_n),
    .start      (start),       .step_en    (step_en),     .far_mission(far_mission),
    .tx_fifo    (tx_fifo_en),  .tx_train   (tx_train),
    .to_steps   (to_steps),    .to_cycles  (to_cycles),   .zq_period  (zq_period),
    .zq_settle  (zq_settle),
    .init_pu    (init_pu),     .init_pd    (init_pd),     .init_trim  (init_trim),
    .init_ref   (init_ref),    .init_delay (init_delay),  .init_rot   (init_rot),
    .meas_words (meas_words),  .hold_words (hold_words),
    .trk_en     (trk_en),      .trk_words  (trk_words),
    .st_step    (st_step),     .st_busy    (st_busy),     .st_done    (st_done),
    .st_fail    (st_fail),     .st_timeout (st_timeout),  .st_oor     (st_oor),
    .step_done  (step_done),   .step_fail  (step_fail),   .flag_set   (flag_set),
    .trk_state  (trk_state),   .trk_code   (trk_code),    .trk_pol    (trk_pol),
    .trk_map    (trk_map),     .map_set    (map_set),     .map_val    (map_val),
    .dly_score  (dly_score),   .err_add_v  (err_add_v),   .err_add    (err_add),
    .zq_en      (zq_en),
    .zq_clk     (zq_clk),      .zq_sel     (zq_sel),      .zq_swap    (zq_swap),
    .zq_pu      (zq_pu),       .zq_pd      (zq_pd),       .zq_q       (zq_q),
    .cal_pu     (cal_pu),      .cal_pd     (cal_pd),      .cal_tgl    (cal_tgl),
    .trim       (trim),        .ref_o      (ref_o),       .ref_c      (ref_c),
    .delay      (delay),       .dly_therm  (dly_therm),   .rot        (rot),
    .far_mode   (far_mode),    .tx_mode    (tx_mode),
    .meas_req   (meas_req),    .meas_mode  (meas_mode),   .meas_n     (meas_n),
    .meas_settle(meas_settle), .meas_ack   (meas_ack),
    .m_ones     (m_ones),      .m_errs     (m_errs),      .m_rot      (m_rot),
    .m_found    (m_found),     .m_ph_ones  (m_ph_ones)
  );

  assign cal_done = st_done;
  assign cal_fail = st_fail;
  assign ref0     = ref_o[0];
  assign ref1     = ref_o[1];
  assign ref2     = ref_o[2];
  assign ref3     = ref_o[3];

  //----------------------------------------------------------------------------
  // TX (tx_ck150): word source, driver codes on one edge
  //----------------------------------------------------------------------------
  logic [2:0]  txm_s1, txm_s2;
  logic [2:0]  cal_s;
  logic [15:0] prbs_word, fifo_rdata, tx_word;
  logic        fifo_empty, fifo_re;

  always_ff @(posedge tx_ck150 or negedge rst_t150_n)
    if (!rst_t150_n) begin
      txm_s1 <= '0;
      txm_s2 <= '0;
      cal_s  <= '0;
      pu     <= 6'd32;
      pd     <= 6'd32;
    end else begin
      txm_s1 <= tx_mode;
      txm_s2 <= txm_s1;
      cal_s  <= {cal_s[1:0], cal_tgl};
      // cal_pu and cal_pd are held for many cycles around each toggle
      if (cal_s[2] != cal_s[1]) begin
        pu <= cal_pu;
        pd <= cal_pd;
      end
    end

  prbs_gen #(.TRAIN_WORD(TRAIN_WORD)) u_prbs_gen (
    .clk (tx_ck150), .rst_n (rst_t150_n), .train (txm_s2 == 3'd4), .word (prbs_word)
  );

  assign fifo_re = (txm_s2 == 3'd3);

  tx_fifo u_fifo (
    .wclk  (clk_cfg),  .wrst_n (rst_cfg_n),  .we    (fifo_we), .wdata (fifo_wdata),
    .full  (fifo_full),
    .rclk  (tx_ck150), .rrst_n (rst_t150_n), .re    (fifo_re), .rdata (fifo_rdata),
    .empty (fifo_empty)
  );

  always_comb
    case (txm_s2)
      3'd1:    tx_word = 16'hFFFF;
      3'd2:    tx_word = 16'h0000;
      3'd3:    tx_word = fifo_empty ? 16'h0000 : fifo_rdata;
      default: tx_word = prbs_word;
    endcase

  tx_ser u_tx_ser (
    .ck150 (tx_ck150), .ck300 (tx_ck300), .rst150_n (rst_t150_n), .rst300_n (rst_t300_n),
    .word  (tx_word),  .q     (tx_q)
  );

  //----------------------------------------------------------------------------
  // RX (rx_ck300, rx_ck150)
  //----------------------------------------------------------------------------
  logic [3:0]  rot_s1, rot_s2;
  logic [15:0] raw, raw_prev;
  logic [4:0]  errs;

  always_ff @(posedge rx_ck150 or negedge rst_r150_n)
    if (!rst_r150_n) {rot_s1, rot_s2} <= '0;
    else             {rot_s1, rot_s2} <= {rot, rot_s1};

  rx_des u_rx_des (
    .ck300 (rx_ck300), .ck150 (rx_ck150), .rst300_n (rst_r300_n), .rst150_n (rst_r150_n),
    .q     (rx_q),     .rot   (rot_s2),   .raw      (raw),        .raw_prev (raw_prev),
    .word  (rx_data)
  );

  prbs_chk u_prbs_chk (
    .clk (rx_ck150), .rst_n (rst_r150_n), .word (rx_data), .errs (errs)
  );

  rx_meas #(.TRAIN_WORD(TRAIN_WORD)) u_rx_meas (
    .clk      (rx_ck150), .rst_n   (rst_r150_n),
    .raw      (raw),      .raw_prev(raw_prev),   .errs    (errs),   .ph_q     (ph_q),
    .req      (meas_req), .mode    (meas_mode),  .n_words (meas_n), .n_settle (meas_settle),
    .ack      (meas_ack), .ones    (m_ones),     .err_sum (m_errs),
    .rot      (m_rot),    .found   (m_found),    .ph_ones (m_ph_ones)
  );

endmodule
