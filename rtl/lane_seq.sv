//==============================================================================
// lane_seq.sv  calibration and training sequencer, mission with periodic ZQ
//==============================================================================
module lane_seq (
  input  logic        clk,        // clk_cfg
  input  logic        rst_n,
  // configuration (lane_regs)
  input  logic        start,
  input  logic [5:0]  step_en,    // zq, ref, trim, delay, word, periodic zq
  input  logic [1:0]  far_mission,
  input  logic        tx_fifo,
  input  logic        tx_train,
  input  logic [15:0] to_steps,
  input  logic [15:0] to_cycles,
  input  logic [15:0] zq_period,
  input  logic [7:0]  zq_settle,  // clk_cfg cycles from zq_en's rise to the first comparator pair
  input  logic [5:0]  init_pu,
  input  logic [5:0]  init_pd,
  input  logic [4:0]  init_trim,
  input  logic [5:0]  init_ref,
  input  logic [3:0]  init_delay,
  input  logic [3:0]  init_rot,
  input  logic [5:0]  meas_words,
  input  logic [5:0]  hold_words,
  input  logic        trk_en,     // delay tracking in mission
  input  logic [5:0]  trk_words,  // words a tracking decision
  input  logic [15:0] trk_map,    // ph_q's majority at each delay code (lane_regs TRK_MAP)
  // status (lane_regs)
  output logic [3:0]  st_step,
  output logic        st_busy,
  output logic        st_done,
  output logic        st_fail,
  output logic        st_timeout,
  output logic        st_oor,
  output logic [7:0]  step_done,
  output logic [7:0]  step_fail,
  output logic [11:0] flag_set,   // pu, pd, trim, ref0..3, delay, word, time-out, no crossing, tracked end
  output logic [5:0]  dly_score,
  output logic [2:0]  trk_state,
  output logic [3:0]  trk_code,   // the delay code
  output logic        trk_pol,    // ph_q's value for an early instant: code up
  output logic        map_set,    // the delay step's scan -> TRK_MAP
  output logic [15:0] map_val,
  output logic        err_add_v,
  output logic [11:0] err_add,
  // calibration comparator (zq_rep, zq_cmp)
  output logic        zq_en,      // zq_rep's legs powered: each ZQ step and periodic update
  output logic        zq_clk,
  output logic        zq_sel,     // 0 pull-up copy vs bench resistor, 1 pull-down vs pull-up copy
  output logic        zq_swap,
  output logic [5:0]  zq_pu,
  output logic [5:0]  zq_pd,
  input  logic        zq_q,
  // codes
  output logic [5:0]  cal_pu,     // to the tx_ck150 side with cal_tgl
  output logic [5:0]  cal_pd,
  output logic        cal_tgl,
  output logic [4:0]  trim,
  output logic [5:0]  ref_o [4],  // to refgen
  output logic [5:0]  ref_c [4],  // trained centres
  output logic [3:0]  delay,
  output logic [14:0] dly_therm,
  output logic [3:0]  rot,
  output logic [1:0]  far_mode,   // 0 high, 1 low, 2 PRBS, 3 training word
  output logic [2:0]  tx_mode,    // 0 PRBS, 1 ones, 2 zeros, 3 FIFO, 4 training word
  // RX measurements (rx_meas, rx_ck150)
  output logic        meas_req,
  output logic [1:0]  meas_mode,
  output logic [5:0]  meas_n,
  output logic [1:0]  meas_settle,
  input  logic        meas_ack,
  input  logic [7:0]  m_ones [4],
  input  logic [11:0] m_errs,
  input  logic [3:0]  m_rot,
  input  logic        m_found,
  input  logic [5:0]  m_ph_ones
);

  //----------------------------------------------------------------------------
  // constants
  //----------------------------------------------------------------------------
  localparam logic [1:0] FAR_HIGH = 2'd0, FAR_LOW = 2'd1, FAR_PRBS = 2'd2, FAR_WORD = 2'd3;
  localparam logic [2:0] TX_PRBS  = 3'd0, TX_ONES = 3'd1, TX_ZEROS = 3'd2, TX_FIFO = 3'd3,
                         TX_TRAIN = 3'd4;
  localparam logic [1:0] M_WAIT   = 2'd0, M_ONES  = 2'd1, M_ERRS   = 2'd2, M_WORD  = 2'd3;
  localparam logic [1:0] D_NONE   = 2'd0, D_UP    = 2'd1, D_DOWN   = 2'd2;
  localparam logic [2:0] REVERSALS = 3'd6;     // sign-sign stop
  localparam logic [5:0] SS_WORDS  = 6'd2;     // 8 decisions of each slicer a step
  localparam logic [5:0] WORD_N    = 6'd8;     // words that must all show one rotation
  localparam logic [5:0] MIS_N     = 6'd16;    // words per mission error count
  localparam int         ZQ_PAIRS_LG = 4;    // ZQ edge scan: 16 comparator pairs a code
  localparam int         ZQ_PAIRS    = 1 << ZQ_PAIRS_LG;
  localparam logic [ZQ_PAIRS_LG:0] ZQ_HALF = 1 << ZQ_PAIRS_LG;    // half a code, in 2 * ZQ_PAIRS
  localparam logic [5:0] ZQ_MARGIN   = 6'd2;  // ZQ edge scan: codes beyond the walk's definite ones

  // step numbers (status)
  localparam logic [2:0] P_ZQPU = 3'd0, P_ZQPD = 3'd1, P_REF = 3'd2, P_TRIM = 3'd3,
                         P_REF2 = 3'd4, P_DLY  = 3'd5, P_WORD = 3'd6, P_MIS  = 3'd7;

  // flags
  localparam int F_PU = 0, F_PD = 1, F_TRIM = 2, F_REF = 3, F_DLY = 7, F_WORD = 8, F_TO = 9,
                 F_TNONE = 10, F_TEND = 11;

  // delay tracking (status; 1 and 2 are not used)
  localparam logic [2:0] TK_IDLE = 3'd0, TK_RUN = 3'd3, TK_NONE = 3'd4;

  typedef enum logic [5:0] {
    S_IDLE, S_START,
    S_ZQ_GO, S_ZQ_PU, S_ZQ_PU_D, S_ZQ_PD_GO, S_ZQ_PD, S_ZQ_PD_D, S_ZF, S_ZF_D,
    S_REF_GO, S_REF_LO, S_REF_C,
    S_TRIM_GO, S_TRIM_1, S_TRIM_0, S_TRIM_A, S_TRIM_D,
    S_DLY_GO, S_DLY_WALK, S_DLY_T0, S_DLY_T0_D, S_DLY_UP, S_DLY_UP_D, S_DLY_DN, S_DLY_DN_D,
    S_DLY_NEXT, S_DLY_END, S_DLY_CK, S_DLY_CK_U, S_DLY_CK_D, S_DLY_FIN,
    S_WORD_GO, S_WORD, S_WORD_D, S_WORD_END,
    S_MIS_GO, S_MIS, S_MIS_E, S_PZQ_PU, S_PZQ_PU_D, S_PZQ_PD, S_PZQ_PD_D,
    S_FAIL,
    S_ZEN, S_ZC, S_MEAS, S_SS, S_SS_D
  } st_t;

  //----------------------------------------------------------------------------
  // state
  //----------------------------------------------------------------------------
  st_t         state_q, ret_q, ss_ret_q, walk_ret_q;
  logic [2:0]  step_q;
  logic        pass2_q;                 // references, second pass
  logic [15:0] n_step_q;                // iterations in this step
  logic [15:0] n_cyc_q;                 // cycles in this wait
  logic [5:0]  zc_q;                    // comparator pair sequence
  logic        q0_q, q1_q;              // decisions, swap 0 and swap 1
  logic        zq_s1, zq_s2;            // zq_q synchroniser
  logic        ack_s1, ack_s2;          // meas_ack synchroniser
  logic [1:0]  zq_dir_q, pzq_prev_q;
  logic [5:0]  zq_def_q;                // code of the last definite decision
  logic [5:0]  zq_hi_q;                 // edge scan: its last code
  logic [ZQ_PAIRS_LG-1:0] zq_n_q;       // edge scan: pairs at this code
  logic signed [12:0] zq_acc_q;         // edge scan: 2 * ZQ_PAIRS * centre
  logic [5:0]  pu_q, pd_q;
  logic [5:0]  ss_code [4];
  logic [1:0]  ss_dir  [4];
  logic [2:0]  ss_rev  [4];
  logic [3:0]  ss_done, ss_oor;
  logic [5:0]  trip_hi [4];
  logic [5:0]  trip_lo [4];
  logic [5:0]  t_own1  [4];
  logic [1:0]  trim_sgn_q;              // sign of the last trim difference: 0 none, 1 +, 2 -
  logic [9:0]  trim_mag_q;              // its size
  logic        trim_conf_q;             // a change of sign is being measured again
  logic signed [9:0] trim_dsum_q;
  logic signed [9:0] trim_acc_q;        // both parked levels
  logic        trim_fhi_q;              // far parked high in this half
  logic [3:0]  c_q, tgt_q, best_code_q;     // best_code_q: start of the best run
  logic [3:0]  run_start_q;
  logic [4:0]  best_len_q, run_len_q;
  logic [5:0]  prev_score_q;
  logic [5:0]  d_q, score_q, best_q;
  logic [15:0] pzq_t_q;
  logic [2:0]  trk_q;
  localparam int        TRK_REACH = 4;      // a crossing between c0 - 4 and c0 + 4 is followed
  logic        trk_pol_q;
  logic [15:0] scan_ph_q;               // delay step: ph_q's majority at each code scanned
  logic [3:0]  ck_c0_q;                 // delay step's check: the trained code
  logic [3:0]  ck_b_q;                  //   the crossing's lower code
  logic        ck_hi_q;                 //   at b + 1 (else at b)
  logic        ck_ok_q;                 //   both codes clean at half the best margin

  //----------------------------------------------------------------------------
  // comparator pair and sums
  //----------------------------------------------------------------------------
  logic above, below;
  assign above = q0_q & ~q1_q;
  assign below = ~q0_q & q1_q;

  logic signed [9:0] trim_diff;
  always_comb begin
    trim_diff = '0;
    for (int k = 0; k < 4; k++) trim_diff = trim_diff + 10'(t_own1[k]) - 10'(ss_code[k]);
  end

  logic up_over, dn_under;              // a shifted reference would leave the range
  always_comb begin
    up_over  = 1'b0;
    dn_under = 1'b0;
    for (int k = 0; k < 4; k++) begin
      up_over  = up_over  | ({1'b0, ref_c[k]} + {1'b0, d_q} > 7'd63);
      dn_under = dn_under | (ref_c[k] < d_q);
    end
  end

  // entry state of the first enabled step at or after step n
  function automatic st_t step_entry(input logic [2:0] n, input logic [4:0] en);
    if      (n <= P_ZQPU && en[0])          return S_ZQ_GO;
    else if (n <= P_REF  && en[1])          return S_REF_GO;
    else if (n <= P_TRIM && en[2])          return S_TRIM_GO;
    else if (n <= P_REF2 && en[1] && en[2]) return S_REF_GO;
    else if (n <= P_DLY  && en[3])          return S_DLY_GO;
    else if (n <= P_WORD && en[4])          return S_WORD_GO;
    else                                    return S_MIS_GO;
  endfunction

  // zq_rep powered in the ZQ steps and the periodic updates only (a flop: no glitch to the legs)
  logic zq_on;
  always_comb
    case (state_q)
      S_ZQ_GO, S_ZQ_PU, S_ZQ_PU_D, S_ZQ_PD_GO, S_ZQ_PD, S_ZQ_PD_D, S_ZF, S_ZF_D,
      S_PZQ_PU_D, S_PZQ_PD, S_PZQ_PD_D, S_ZEN, S_ZC: zq_on = 1'b1;
      default:                                       zq_on = 1'b0;
    endcase

  // a periodic update is due
  logic pzq_go;
  assign pzq_go = (state_q == S_MIS) && step_en[5] && (pzq_t_q >= zq_period);

  assign st_step   = (state_q == S_IDLE) ? 4'hF : {1'b0, step_q};
  assign st_busy   = (state_q != S_IDLE) && (state_q != S_FAIL) && (step_q != P_MIS);
  assign zq_pu     = pu_q;
  assign zq_pd     = pd_q;
  assign dly_score = best_q;
  assign trk_state = trk_q;
  assign trk_code  = delay;
  assign trk_pol   = trk_pol_q;

  //----------------------------------------------------------------------------
  // decisions of this cycle
  //----------------------------------------------------------------------------
  // ZQ: pin above VDD/2, the pull-up copy is stronger than the resistor: code down;
  // node above VDD/2, the pull-down copy is weaker than the pull-up: code up.
  // Between the two decisions (the offset band) the search keeps its direction.
  logic [1:0] zpu_dir, zpd_dir, ppu_dir, ppd_dir;
  logic [5:0] ppd_next;
  logic       ppd_end;

  always_comb begin
    zpu_dir  = above ? D_DOWN : below ? D_UP   : (zq_dir_q == D_NONE) ? D_UP : zq_dir_q;
    zpd_dir  = above ? D_UP   : below ? D_DOWN : (zq_dir_q == D_NONE) ? D_UP : zq_dir_q;
    ppu_dir  = above ? D_DOWN : below ? D_UP   : D_NONE;
    ppd_dir  = above ? D_UP   : below ? D_DOWN : D_NONE;
    ppd_end  = (ppd_dir == D_UP && pd_q == 6'd63) || (ppd_dir == D_DOWN && pd_q == 6'd0);
    ppd_next = (ppd_dir != D_NONE && ppd_dir == zq_dir_q && !ppd_end)
             ? ((ppd_dir == D_UP) ? pd_q + 6'd1 : pd_q - 6'd1) : pd_q;
  end

  // ZQ edge scan: ZQ_PAIRS pairs at each code lo..hi, ZQ_MARGIN beyond the walk's last
  // definite codes either side. With both edges of the band inside, swap 0's ones average
  // ZQ_PAIRS * (hi - e0 + 1/2) and swap 1's ZQ_PAIRS * (e1 - lo + 1/2), e0 and e1 the codes
  // where each decision is 1 half the time, so
  //   2 * ZQ_PAIRS * centre = ZQ_PAIRS * (lo + hi) + ones(swap 1) - ones(swap 0),
  // the pull-down's with the other sign; to the nearest code, a half to the even one.
  logic [5:0]         zw_code, zw_lo, zw_hi, zw_min, zw_max;
  logic signed [12:0] zw_acc0, zf_acc, zf_q, zf_c;
  logic [ZQ_PAIRS_LG:0] zf_r;
  logic [5:0]         zf_ctr;
  logic               zf_up;

  always_comb begin
    zw_code = zq_sel ? pd_q : pu_q;
    zw_min  = (zq_def_q < zw_code) ? zq_def_q : zw_code;
    zw_max  = (zq_def_q < zw_code) ? zw_code  : zq_def_q;
    zw_lo   = (zw_min < ZQ_MARGIN)          ? 6'd0  : zw_min - ZQ_MARGIN;
    zw_hi   = (zw_max > 6'd63 - ZQ_MARGIN)  ? 6'd63 : zw_max + ZQ_MARGIN;
    zw_acc0 = 13'(ZQ_PAIRS) * (13'(zw_lo) + 13'(zw_hi));
    zf_acc  = zq_acc_q;
    if (q0_q != q1_q) zf_acc = (q1_q ^ zq_sel) ? zq_acc_q + 13'sd1 : zq_acc_q - 13'sd1;
    zf_q    = zf_acc >>> (ZQ_PAIRS_LG + 1);
    zf_r    = zf_acc[ZQ_PAIRS_LG:0];
    zf_up   = (zf_r > ZQ_HALF) || (zf_r == ZQ_HALF && zf_q[0]);
    zf_c    = zf_up ? zf_q + 13'sd1 : zf_q;
    zf_ctr  = (zf_c < 13'sd0) ? 6'd0 : (zf_c > 13'sd63) ? 6'd63 : zf_c[5:0];
  end

  // echo trim: the difference (one or two measurements), its sign and size
  logic signed [10:0] t_tot;
  logic [1:0]         t_sgn;
  logic [9:0]         t_mag;

  always_comb begin
    t_tot = trim_conf_q ? 11'(trim_dsum_q) + 11'(trim_acc_q) : 11'(trim_acc_q);
    t_sgn = (t_tot > 0) ? 2'd1 : (t_tot < 0) ? 2'd2 : 2'd0;
    t_mag = (t_tot < 0) ? 10'(-t_tot) : 10'(t_tot);
  end

  // delay: runs of codes at one score; the longest run at the best score
  logic [3:0] d_rs, d_bs;
  logic [4:0] d_rl, d_bl;

  always_comb begin
    d_rs = (c_q != 4'd0 && prev_score_q == score_q) ? run_start_q : c_q;
    d_rl = (c_q != 4'd0 && prev_score_q == score_q) ? run_len_q + 5'd1 : 5'd1;
    d_bs = best_code_q;
    d_bl = best_len_q;
    if (score_q > best_q || (score_q == best_q && score_q != 6'd0 && d_rl > d_bl)) begin
      d_bs = d_rs;
      d_bl = d_rl;
    end
  end

  // sign-sign: more ones than zeros of 8 decisions, code up; fewer, down; equal, hold.
  // A balanced count puts the reference at the threshold: the hold counts as a reversal, so a
  // slicer whose memory alternates its decisions there still stops.
  logic [1:0] ss_dirn [4];
  logic [3:0] ss_revn, ss_move, done_n, oor_n;

  always_comb
    for (int k = 0; k < 4; k++) begin
      ss_dirn[k] = (m_ones[k] > 8'd4) ? D_UP : (m_ones[k] < 8'd4) ? D_DOWN : D_NONE;
      ss_revn[k] = (ss_dirn[k] == D_NONE)
                || ((ss_dir[k] != D_NONE) && (ss_dirn[k] != ss_dir[k]));
      done_n[k]  = ss_done[k];
      oor_n[k]   = ss_oor[k];
      ss_move[k] = 1'b0;
      if (!ss_done[k]) begin
        if (ss_revn[k] && ss_rev[k] == REVERSALS - 3'd1)
          done_n[k] = 1'b1;
        else if ((ss_dirn[k] == D_UP && ss_code[k] == 6'd63) || (ss_dirn[k] == D_DOWN && ss_code[k] == 6'd0)) begin
          done_n[k] = 1'b1;
          oor_n[k]  = 1'b1;
        end else
          ss_move[k] = (ss_dirn[k] != D_NONE);
      end
    end

  // delay tracking: ph_q's words of the last measurement (meas_n words)
  logic       trk_meas, trk_maj, trk_early, trk_late;
  logic [5:0] trk_e;                   // words that read early

  always_comb begin
    trk_meas  = trk_en && trk_q == TK_RUN;
    trk_e     = trk_pol_q ? m_ph_ones : meas_n - m_ph_ones;
    trk_maj   = {m_ph_ones, 1'b0} > {1'b0, meas_n};
    trk_early = {trk_e, 2'b00} > 8'(meas_n) * 8'd3;
    trk_late  = {trk_e, 2'b00} < {2'b00, meas_n};
  end

  // The crossing to follow, from a map of ph_q's decisions and no mission visit: of the code pairs
  // (b, b + 1) whose decisions differ, the nearest to code c within TRK_REACH codes (a pair above c
  // at b - c, below at c - 1 - b; the lower one on a tie).  Returns {found, b}; trk_pol is m[b].
  function automatic logic [4:0] nearest_flip(input logic [15:0] m, input logic [3:0] c);
    logic [4:0] r;
    r = '0;
    for (int d = TRK_REACH - 1; d >= 0; d--) begin
      if (int'(c) + d <= 14 && m[int'(c) + d] != m[int'(c) + d + 1])
        r = {1'b1, 4'(int'(c) + d)};
      if (int'(c) - 1 - d >= 0 && m[int'(c) - 1 - d] != m[int'(c) - d])
        r = {1'b1, 4'(int'(c) - 1 - d)};
    end
    return r;
  endfunction

  logic       flip_found, scan_found;   // in TRK_MAP about the code held; in the scan about it
  logic [3:0] flip_b, scan_b;

  always_comb begin
    {flip_found, flip_b} = nearest_flip(trk_map, delay);
    {scan_found, scan_b} = nearest_flip(scan_ph_q, delay);
  end

  //----------------------------------------------------------------------------
  // synchronisers and the thermometer bank
  //----------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      {zq_s1, zq_s2}   <= '0;
      {ack_s1, ack_s2} <= '0;
      dly_therm        <= '0;
    end else begin
      {zq_s1, zq_s2}   <= {zq_q, zq_s1};
      {ack_s1, ack_s2} <= {meas_ack, ack_s1};
      for (int i = 0; i < 15; i++) dly_therm[i] <= (4'(i) < delay);
    end

  //----------------------------------------------------------------------------
  // sequencer
  //----------------------------------------------------------------------------
  `define SEQ_FAIL(FLAG, TO) begin            \
      state_q            <= S_FAIL;           \
      step_fail[step_q]  <= 1'b1;             \
      flag_set[FLAG]     <= 1'b1;             \
      st_timeout         <= (TO);             \
      st_oor             <= st_oor | !(TO);   \
    end
  `define SEQ_MEAS(MODE, N, SETTLE, RET) begin \
      meas_mode   <= (MODE);                    \
      meas_n      <= (N);                       \
      meas_settle <= (SETTLE);                  \
      meas_req    <= ~meas_req;                 \
      n_cyc_q     <= '0;                        \
      ret_q       <= (RET);                     \
      state_q     <= S_MEAS;                    \
    end
  `define SEQ_ITER begin                        \
      n_step_q <= n_step_q + 16'd1;             \
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state_q     <= S_IDLE;
      ret_q       <= S_IDLE;
      ss_ret_q    <= S_IDLE;
      walk_ret_q  <= S_IDLE;
      step_q      <= P_ZQPU;
      pass2_q     <= 1'b0;
      n_step_q    <= '0;
      n_cyc_q     <= '0;
      zc_q        <= '0;
      q0_q        <= 1'b0;
      q1_q        <= 1'b0;
      zq_dir_q    <= D_NONE;
      zq_def_q    <= 6'd32;
      zq_hi_q     <= 6'd32;
      zq_n_q      <= '0;
      zq_acc_q    <= '0;
      pzq_prev_q  <= D_NONE;
      pu_q        <= 6'd32;
      pd_q        <= 6'd32;
      cal_pu      <= 6'd32;
      cal_pd      <= 6'd32;
      cal_tgl     <= 1'b0;
      trim        <= 5'd16;
      delay       <= 4'd0;
      rot         <= 4'd0;
      far_mode    <= FAR_HIGH;
      tx_mode     <= TX_PRBS;
      zq_en       <= 1'b0;
      zq_clk      <= 1'b0;
      zq_sel      <= 1'b0;
      zq_swap     <= 1'b0;
      meas_req    <= 1'b0;
      meas_mode   <= M_WAIT;
      meas_n      <= 6'd1;
      meas_settle <= 2'd0;
      st_done     <= 1'b0;
      st_fail     <= 1'b0;
      st_timeout  <= 1'b0;
      st_oor      <= 1'b0;
      step_done   <= '0;
      step_fail   <= '0;
      flag_set    <= '0;
      err_add_v   <= 1'b0;
      err_add     <= '0;
      trim_sgn_q  <= '0;
      trim_mag_q  <= '0;
      trim_conf_q <= 1'b0;
      trim_dsum_q <= '0;
      trim_acc_q  <= '0;
      trim_fhi_q  <= 1'b0;
      c_q         <= '0;
      tgt_q       <= '0;
      best_code_q <= '0;
      best_len_q  <= '0;
      run_start_q <= '0;
      run_len_q   <= '0;
      prev_score_q <= '0;
      d_q         <= '0;
      score_q     <= '0;
      best_q      <= '0;
      pzq_t_q     <= '0;
      trk_q       <= TK_IDLE;
      trk_pol_q   <= 1'b0;
      scan_ph_q   <= '0;
      ck_c0_q     <= '0;
      ck_b_q      <= '0;
      ck_hi_q     <= 1'b0;
      ck_ok_q     <= 1'b0;
      map_set     <= 1'b0;
      map_val     <= '0;
      ss_done     <= '0;
      ss_oor      <= '0;
      for (int k = 0; k < 4; k++) begin
        ref_o[k]   <= 6'd32;
        ref_c[k]   <= 6'd32;
        ss_code[k] <= 6'd32;
        ss_dir[k]  <= D_NONE;
        ss_rev[k]  <= '0;
        trip_hi[k] <= 6'd32;
        trip_lo[k] <= 6'd32;
        t_own1[k]  <= 6'd32;
      end
    end else begin
      flag_set  <= '0;
      err_add_v <= 1'b0;
      map_set   <= 1'b0;
      zq_en     <= zq_on;

      // a time-out on every step
      if (n_step_q > to_steps && state_q != S_FAIL && state_q != S_IDLE && step_q != P_MIS) begin
        `SEQ_FAIL(F_TO, 1'b1)
        if (step_q == P_WORD) flag_set[F_WORD] <= 1'b1;
      end else
      case (state_q)
        //----------------------------------------------------------------------
        // start: initial codes from the registers
        //----------------------------------------------------------------------
        S_IDLE: ;
        S_START: begin
          pu_q       <= init_pu;
          pd_q       <= init_pd;
          cal_pu     <= init_pu;
          cal_pd     <= init_pd;
          cal_tgl    <= ~cal_tgl;
          trim       <= init_trim;
          rot        <= init_rot;
          for (int k = 0; k < 4; k++) begin
            ref_c[k] <= init_ref;
            ref_o[k] <= init_ref;
          end
          st_done    <= 1'b0;
          st_fail    <= 1'b0;
          st_timeout <= 1'b0;
          st_oor     <= 1'b0;
          step_done  <= '0;
          step_fail  <= '0;
          pass2_q    <= 1'b0;
          best_q     <= '0;
          trk_q      <= TK_IDLE;
          // the delay walks to its initial code one unit at a time
          tgt_q      <= init_delay;
          walk_ret_q <= step_entry(P_ZQPU, step_en[4:0]);
          far_mode   <= FAR_PRBS;
          tx_mode    <= TX_PRBS;
          state_q    <= S_DLY_WALK;
        end

        //----------------------------------------------------------------------
        // ZQ pull-up: copy at pu against the bench resistor
        //----------------------------------------------------------------------
        S_ZQ_GO: begin
          step_q   <= P_ZQPU;
          n_step_q <= '0;
          zq_dir_q <= D_NONE;
          zq_def_q <= pu_q;
          zq_sel   <= 1'b0;
          zc_q     <= '0;
          n_cyc_q  <= '0;
          ret_q    <= S_ZQ_PU_D;
          state_q  <= S_ZEN;
        end
        S_ZQ_PU: begin
          zc_q    <= '0;
          ret_q   <= S_ZQ_PU_D;
          state_q <= S_ZC;
        end
        S_ZQ_PU_D: begin
          if ((above || below) && zq_dir_q != D_NONE && zpu_dir != zq_dir_q) begin
            // the band lies between the last definite decisions either side: scan its edges
            pu_q     <= zw_lo;
            zq_hi_q  <= zw_hi;
            zq_acc_q <= zw_acc0;
            zq_n_q   <= '0;
            state_q  <= S_ZF;
          end else if ((zpu_dir == D_UP && pu_q == 6'd63) || (zpu_dir == D_DOWN && pu_q == 6'd0))
            `SEQ_FAIL(F_PU, 1'b0)
          else begin
            pu_q     <= (zpu_dir == D_UP) ? pu_q + 6'd1 : pu_q - 6'd1;
            zq_dir_q <= zpu_dir;
            if (above || below) zq_def_q <= pu_q;
            `SEQ_ITER
            state_q  <= S_ZQ_PU;
          end
        end

        //----------------------------------------------------------------------
        // ZQ pull-down: copy at pd under a pull-up copy at the calibrated pu
        //----------------------------------------------------------------------
        S_ZQ_PD_GO: begin
          step_q   <= P_ZQPD;
          n_step_q <= '0;
          zq_dir_q <= D_NONE;
          zq_def_q <= pd_q;
          zq_sel   <= 1'b1;
          zc_q     <= '0;
          ret_q    <= S_ZQ_PD_D;
          state_q  <= S_ZC;
        end
        S_ZQ_PD: begin
          zc_q    <= '0;
          ret_q   <= S_ZQ_PD_D;
          state_q <= S_ZC;
        end
        S_ZQ_PD_D: begin
          if ((above || below) && zq_dir_q != D_NONE && zpd_dir != zq_dir_q) begin
            pd_q     <= zw_lo;
            zq_hi_q  <= zw_hi;
            zq_acc_q <= zw_acc0;
            zq_n_q   <= '0;
            state_q  <= S_ZF;
          end else if ((zpd_dir == D_UP && pd_q == 6'd63) || (zpd_dir == D_DOWN && pd_q == 6'd0))
            `SEQ_FAIL(F_PD, 1'b0)
          else begin
            pd_q     <= (zpd_dir == D_UP) ? pd_q + 6'd1 : pd_q - 6'd1;
            zq_dir_q <= zpd_dir;
            if (above || below) zq_def_q <= pd_q;
            `SEQ_ITER
            state_q  <= S_ZQ_PD;
          end
        end

        //----------------------------------------------------------------------
        // ZQ edge scan, pu (zq_sel 0) or pd (zq_sel 1): lo..hi, ZQ_PAIRS pairs a code
        //----------------------------------------------------------------------
        S_ZF: begin
          zc_q    <= '0;
          ret_q   <= S_ZF_D;
          state_q <= S_ZC;
        end
        S_ZF_D: begin
          zq_acc_q <= zf_acc;
          zq_n_q   <= zq_n_q + 1'b1;
          state_q  <= S_ZF;
          if (zq_n_q == '1 && zw_code == zq_hi_q) begin
            if (!zq_sel) begin
              pu_q              <= zf_ctr;
              step_done[P_ZQPU] <= 1'b1;
              state_q           <= S_ZQ_PD_GO;
            end else begin
              // both codes to driver, replica and rep_line on one tx_ck150 edge
              pd_q              <= zf_ctr;
              step_done[P_ZQPD] <= 1'b1;
              cal_pu            <= pu_q;
              cal_pd            <= zf_ctr;
              cal_tgl           <= ~cal_tgl;
              state_q           <= step_entry(P_REF, step_en[4:0]);
            end
          end else if (zq_n_q == '1) begin
            if (!zq_sel) pu_q <= pu_q + 6'd1;
            else         pd_q <= pd_q + 6'd1;
            `SEQ_ITER
          end
        end

        //----------------------------------------------------------------------
        // references: far parked high, then low; centre = mean of the trips
        //----------------------------------------------------------------------
        S_REF_GO: begin
          step_q   <= pass2_q ? P_REF2 : P_REF;
          n_step_q <= '0;
          far_mode <= FAR_HIGH;
          tx_mode  <= TX_PRBS;
          for (int k = 0; k < 4; k++) ss_code[k] <= init_ref;
          ss_ret_q <= S_REF_LO;
          state_q  <= S_SS;
        end
        S_REF_LO: begin
          for (int k = 0; k < 4; k++) begin
            trip_hi[k] <= ss_code[k];
            ss_code[k] <= init_ref;
          end
          far_mode <= FAR_LOW;
          ss_ret_q <= S_REF_C;
          state_q  <= S_SS;
        end
        S_REF_C: begin
          for (int k = 0; k < 4; k++) begin
            trip_lo[k] <= ss_code[k];
            ref_c[k]   <= 6'(({1'b0, trip_hi[k]} + {1'b0, ss_code[k]} + 7'd1) >> 1);
            ref_o[k]   <= 6'(({1'b0, trip_hi[k]} + {1'b0, ss_code[k]} + 7'd1) >> 1);
          end
          step_done[step_q] <= 1'b1;
          state_q <= step_entry(pass2_q ? P_DLY : P_TRIM, step_en[4:0]);
        end

        //----------------------------------------------------------------------
        // echo trim, far parked: trips with own bit high and low agree
        //----------------------------------------------------------------------
        S_TRIM_GO: begin
          step_q      <= P_TRIM;
          n_step_q    <= '0;
          trim_sgn_q  <= '0;
          trim_conf_q <= 1'b0;
          trim_fhi_q  <= 1'b0;
          state_q    <= S_TRIM_1;
        end
        // far parked low, then high: own bit high, then low, at each
        S_TRIM_1: begin
          far_mode <= trim_fhi_q ? FAR_HIGH : FAR_LOW;
          tx_mode  <= TX_ONES;
          for (int k = 0; k < 4; k++) ss_code[k] <= trim_fhi_q ? trip_hi[k] : trip_lo[k];
          ss_ret_q <= S_TRIM_0;
          state_q  <= S_SS;
        end
        S_TRIM_0: begin
          for (int k = 0; k < 4; k++) t_own1[k] <= ss_code[k];
          tx_mode  <= TX_ZEROS;
          ss_ret_q <= S_TRIM_A;
          state_q  <= S_SS;
        end
        S_TRIM_A: begin
          trim_acc_q <= trim_fhi_q ? trim_acc_q + trim_diff : trim_diff;
          trim_fhi_q <= ~trim_fhi_q;
          if (trim_fhi_q) state_q <= S_TRIM_D;
          else            state_q <= S_TRIM_1;
        end
        S_TRIM_D: begin
          // Own bit high reads higher: the replica swings too little; trim up raises rep_line's R.
          // Steps while the difference keeps its sign; a change of sign (or zero) is measured
          // again, and the better of the last two codes is kept.
          if (trim_sgn_q == 2'd0 && t_sgn == 2'd0) begin
            step_done[P_TRIM] <= 1'b1;                    // balanced at the start
            pass2_q           <= 1'b1;
            state_q           <= step_entry(P_REF2, step_en[4:0]);
          end else if (trim_sgn_q != 2'd0 && t_sgn != trim_sgn_q && !trim_conf_q) begin
            trim_conf_q <= 1'b1;                          // measure again at this code
            trim_dsum_q <= trim_acc_q;
            `SEQ_ITER
            state_q     <= S_TRIM_1;
          end else if (trim_sgn_q != 2'd0 && t_sgn != trim_sgn_q) begin
            // tot is two measurements summed: half of it against the last code's
            if ({1'b0, t_mag} > {trim_mag_q, 1'b0})
              trim <= (trim_sgn_q == 2'd1) ? trim - 5'd1 : trim + 5'd1;
            step_done[P_TRIM] <= 1'b1;
            pass2_q           <= 1'b1;
            state_q           <= step_entry(P_REF2, step_en[4:0]);
          end else if ((t_sgn == 2'd1 && trim == 5'd31) || (t_sgn == 2'd2 && trim == 5'd0))
            `SEQ_FAIL(F_TRIM, 1'b0)
          else begin
            trim        <= (t_sgn == 2'd1) ? trim + 5'd1 : trim - 5'd1;
            trim_sgn_q  <= t_sgn;
            trim_mag_q  <= trim_conf_q ? 10'(t_mag >> 1) : t_mag;
            trim_conf_q <= 1'b0;
            `SEQ_ITER
            state_q     <= S_TRIM_1;
          end
        end

        //----------------------------------------------------------------------
        // delay: far PRBS; at each code the smallest margin of the references
        //----------------------------------------------------------------------
        S_DLY_GO: begin
          step_q      <= P_DLY;
          n_step_q    <= '0;
          far_mode    <= FAR_PRBS;
          tx_mode     <= TX_PRBS;
          c_q         <= '0;
          tgt_q       <= '0;
          best_q      <= '0;
          best_code_q <= '0;
          best_len_q  <= '0;
          walk_ret_q  <= S_DLY_T0;
          state_q     <= S_DLY_WALK;
        end
        S_DLY_WALK:
          // one thermometer unit a step; the RX side is held, then realigns
          if (delay != tgt_q) begin
            delay <= (delay < tgt_q) ? delay + 4'd1 : delay - 4'd1;
            `SEQ_MEAS(M_WAIT, hold_words, 2'd1, S_DLY_WALK)
          end else
            state_q <= walk_ret_q;
        S_DLY_T0: begin
          for (int k = 0; k < 4; k++) ref_o[k] <= ref_c[k];
          `SEQ_ITER
          `SEQ_MEAS(M_ERRS, meas_words, 2'd1, S_DLY_T0_D)
        end
        S_DLY_T0_D: begin
          // ph_q's majority at this code: the map mission's tracking starts from
          scan_ph_q[c_q] <= trk_maj;
          // A threshold between two clean ones is clean, so the scan may start just under the
          // best score so far: a code that fails there can't win and is not scanned further.
          if (m_errs != 12'd0) begin
            score_q <= 6'd0;
            state_q <= S_DLY_NEXT;
          end else begin
            d_q     <= (best_q > 6'd1) ? best_q - 6'd1 : 6'd1;
            state_q <= S_DLY_UP;
          end
        end
        S_DLY_UP:
          if (up_over) begin
            score_q <= d_q;
            state_q <= S_DLY_NEXT;
          end else begin
            for (int k = 0; k < 4; k++) ref_o[k] <= ref_c[k] + d_q;
            `SEQ_ITER
            `SEQ_MEAS(M_ERRS, meas_words, 2'd1, S_DLY_UP_D)
          end
        S_DLY_UP_D:
          if (m_errs != 12'd0) begin
            score_q <= d_q;
            state_q <= S_DLY_NEXT;
          end else
            state_q <= S_DLY_DN;
        S_DLY_DN:
          if (dn_under) begin
            score_q <= d_q;
            state_q <= S_DLY_NEXT;
          end else begin
            for (int k = 0; k < 4; k++) ref_o[k] <= ref_c[k] - d_q;
            `SEQ_ITER
            `SEQ_MEAS(M_ERRS, meas_words, 2'd1, S_DLY_DN_D)
          end
        S_DLY_DN_D:
          if (m_errs != 12'd0) begin
            score_q <= d_q;
            state_q <= S_DLY_NEXT;
          end else begin
            d_q     <= d_q + 6'd1;
            state_q <= S_DLY_UP;
          end
        S_DLY_NEXT: begin
          for (int k = 0; k < 4; k++) ref_o[k] <= ref_c[k];
          if (score_q > best_q) best_q <= score_q;
          run_start_q  <= d_rs;
          run_len_q    <= d_rl;
          prev_score_q <= score_q;
          best_code_q  <= d_bs;
          best_len_q   <= d_bl;
          if (c_q == 4'd15) begin
            tgt_q      <= d_bs + 4'((d_bl - 5'd1) >> 1);
            walk_ret_q <= S_DLY_END;
          end else begin
            c_q        <= c_q + 4'd1;
            tgt_q      <= c_q + 4'd1;
            walk_ret_q <= S_DLY_T0;
          end
          state_q <= S_DLY_WALK;
        end
        S_DLY_END:
          // The delay is at the trained code.  The crossing that mission will follow, the nearest
          // in the scan's ph_q map, is tested now, before mission: both its codes must stay clean
          // with every reference half the best margin up and down, else TRK_MAP is written 0 (no
          // tracking).  Mission then never walks to a code that this step did not find open.
          if (best_q == 6'd0)
            `SEQ_FAIL(F_DLY, 1'b0)
          else if (scan_found) begin
            ck_c0_q    <= delay;
            ck_b_q     <= scan_b;
            ck_hi_q    <= 1'b0;
            ck_ok_q    <= 1'b0;
            d_q        <= best_q >> 1;
            tgt_q      <= scan_b;
            walk_ret_q <= S_DLY_CK;
            state_q    <= S_DLY_WALK;
          end else begin
            ck_ok_q <= 1'b0;
            state_q <= S_DLY_FIN;
          end
        S_DLY_CK:
          if (up_over || dn_under) begin
            tgt_q      <= ck_c0_q;
            walk_ret_q <= S_DLY_FIN;
            state_q    <= S_DLY_WALK;
          end else begin
            for (int k = 0; k < 4; k++) ref_o[k] <= ref_c[k] + d_q;
            `SEQ_ITER
            `SEQ_MEAS(M_ERRS, meas_words, 2'd1, S_DLY_CK_U)
          end
        S_DLY_CK_U:
          if (m_errs != 12'd0) begin
            for (int k = 0; k < 4; k++) ref_o[k] <= ref_c[k];
            tgt_q      <= ck_c0_q;
            walk_ret_q <= S_DLY_FIN;
            state_q    <= S_DLY_WALK;
          end else begin
            for (int k = 0; k < 4; k++) ref_o[k] <= ref_c[k] - d_q;
            `SEQ_ITER
            `SEQ_MEAS(M_ERRS, meas_words, 2'd1, S_DLY_CK_D)
          end
        S_DLY_CK_D: begin
          for (int k = 0; k < 4; k++) ref_o[k] <= ref_c[k];
          if (m_errs != 12'd0) begin
            tgt_q      <= ck_c0_q;
            walk_ret_q <= S_DLY_FIN;
          end else if (!ck_hi_q) begin
            ck_hi_q    <= 1'b1;
            tgt_q      <= ck_b_q + 4'd1;
            walk_ret_q <= S_DLY_CK;
          end else begin
            ck_ok_q    <= 1'b1;
            tgt_q      <= ck_c0_q;
            walk_ret_q <= S_DLY_FIN;
          end
          state_q <= S_DLY_WALK;
        end
        S_DLY_FIN: begin
          step_done[P_DLY] <= 1'b1;
          map_set          <= 1'b1;
          map_val          <= ck_ok_q ? scan_ph_q : 16'd0;
          state_q          <= step_entry(P_WORD, step_en[4:0]);
        end

        //----------------------------------------------------------------------
        // word rotation: the far end repeats the training word
        //----------------------------------------------------------------------
        S_WORD_GO: begin
          step_q   <= P_WORD;
          n_step_q <= '0;
          far_mode <= FAR_WORD;
          tx_mode  <= TX_PRBS;
          state_q  <= S_WORD;
        end
        S_WORD: begin
          `SEQ_ITER
          `SEQ_MEAS(M_WORD, WORD_N, 2'd2, S_WORD_D)
        end
        S_WORD_D:
          if (m_found) begin
            rot <= m_rot;
            `SEQ_MEAS(M_WAIT, hold_words, 2'd2, S_WORD_END)
          end else
            state_q <= S_WORD;
        S_WORD_END: begin
          step_done[P_WORD] <= 1'b1;
          state_q           <= S_MIS_GO;
        end

        //----------------------------------------------------------------------
        // mission: error count, periodic ZQ one LSB at a time, delay tracking
        //----------------------------------------------------------------------
        S_MIS_GO: begin
          step_q     <= P_MIS;
          n_step_q   <= '0;
          far_mode   <= far_mission;
          tx_mode    <= tx_train ? TX_TRAIN : tx_fifo ? TX_FIFO : TX_PRBS;
          st_done    <= 1'b1;
          pzq_t_q    <= '0;
          pzq_prev_q <= D_NONE;
          // the far end's change of mode is not counted
          `SEQ_MEAS(M_WAIT, hold_words, 2'd2, S_MIS)
        end
        S_MIS:
          if (pzq_go) begin
            zq_sel  <= 1'b0;
            zc_q    <= '0;
            n_cyc_q <= '0;
            ret_q   <= S_PZQ_PU_D;
            state_q <= S_ZEN;
          end else if (trk_en && trk_q == TK_IDLE) begin
            // the crossing nearest the code held now, from TRK_MAP: track it from here; none in
            // reach: flag 10, the code held
            if (flip_found) begin
              trk_q     <= TK_RUN;
              trk_pol_q <= trk_map[flip_b];
            end else begin
              trk_q             <= TK_NONE;
              flag_set[F_TNONE] <= 1'b1;
            end
          end else
            `SEQ_MEAS(M_ERRS, trk_meas ? trk_words : MIS_N, 2'd0, S_MIS_E)
        S_MIS_E: begin
          err_add_v <= 1'b1;
          err_add   <= m_errs;
          state_q   <= S_MIS;
          if (trk_meas) begin
            // more than 3/4 of the words one way: one code that way
            walk_ret_q <= S_MIS;
            if ((trk_early && delay == 4'd15) || (trk_late && delay == 4'd0))
              flag_set[F_TEND] <= 1'b1;
            else if (trk_early || trk_late) begin
              tgt_q   <= trk_early ? delay + 4'd1 : delay - 4'd1;
              state_q <= S_DLY_WALK;
            end
          end
        end
        S_PZQ_PU_D: begin
          if (ppu_dir != D_NONE && ppu_dir == pzq_prev_q) begin
            pzq_prev_q <= D_NONE;
            if ((ppu_dir == D_UP && pu_q == 6'd63) || (ppu_dir == D_DOWN && pu_q == 6'd0))
              flag_set[F_PU] <= 1'b1;
            else
              pu_q <= (ppu_dir == D_UP) ? pu_q + 6'd1 : pu_q - 6'd1;
          end else
            pzq_prev_q <= ppu_dir;
          state_q <= S_PZQ_PD;
        end
        S_PZQ_PD: begin
          zq_sel  <= 1'b1;
          zc_q    <= '0;
          ret_q   <= S_PZQ_PD_D;
          state_q <= S_ZC;
        end
        S_PZQ_PD_D: begin
          if (ppd_dir != D_NONE && ppd_dir == zq_dir_q) begin
            zq_dir_q <= D_NONE;
            if (ppd_end) flag_set[F_PD] <= 1'b1;
          end else
            zq_dir_q <= ppd_dir;
          // both codes to driver, replica and rep_line on one tx_ck150 edge
          pd_q    <= ppd_next;
          cal_pu  <= pu_q;
          cal_pd  <= ppd_next;
          cal_tgl <= ~cal_tgl;
          state_q <= S_MIS;
        end

        S_FAIL: begin
          st_done <= 1'b1;
          st_fail <= 1'b1;
          if (st_timeout) flag_set[F_TO] <= 1'b1;
        end

        //----------------------------------------------------------------------
        // subroutine: zq_rep settles after zq_en rises, then the first pair
        //----------------------------------------------------------------------
        S_ZEN: begin
          n_cyc_q <= n_cyc_q + 16'd1;
          if (n_cyc_q >= {8'd0, zq_settle}) state_q <= S_ZC;
        end

        //----------------------------------------------------------------------
        // subroutine: comparator pair, swap 0 then swap 1
        //----------------------------------------------------------------------
        S_ZC: begin
          zc_q    <= zc_q + 6'd1;
          zq_swap <= zc_q[4];
          zq_clk  <= (zc_q[3:2] == 2'b10);        // settle 8, high 4, low 4
          if (zc_q == 6'd15) q0_q <= zq_s2;
          if (zc_q == 6'd31) begin
            q1_q    <= zq_s2;
            zq_swap <= 1'b0;
            state_q <= ret_q;
          end
        end

        //----------------------------------------------------------------------
        // subroutine: RX measurement, request and acknowledge
        //----------------------------------------------------------------------
        S_MEAS: begin
          n_cyc_q <= n_cyc_q + 16'd1;
          if (ack_s2 == meas_req)
            state_q <= ret_q;
          else if (n_cyc_q > to_cycles)
            `SEQ_FAIL(F_TO, 1'b1)
        end

        //----------------------------------------------------------------------
        // subroutine: sign-sign search of the four references (ss_code)
        //----------------------------------------------------------------------
        S_SS: begin
          for (int k = 0; k < 4; k++) begin
            ref_o[k]  <= ss_code[k];
            ss_dir[k] <= D_NONE;
            ss_rev[k] <= '0;
          end
          ss_done <= '0;
          ss_oor  <= '0;
          `SEQ_MEAS(M_ONES, SS_WORDS, 2'd1, S_SS_D)
        end
        S_SS_D: begin
          for (int k = 0; k < 4; k++) begin
            if (ss_move[k]) begin
              ss_code[k] <= (ss_dirn[k] == D_UP) ? ss_code[k] + 6'd1 : ss_code[k] - 6'd1;
              ref_o[k]   <= (ss_dirn[k] == D_UP) ? ss_code[k] + 6'd1 : ss_code[k] - 6'd1;
              ss_dir[k]  <= ss_dirn[k];
            end
            if (!ss_done[k] && !done_n[k] && ss_revn[k]) ss_rev[k] <= ss_rev[k] + 3'd1;
          end
          ss_done <= done_n;
          ss_oor  <= oor_n;
          `SEQ_ITER
          if (oor_n != 4'd0) begin
            state_q <= S_FAIL;
            step_fail[step_q] <= 1'b1;
            flag_set[F_REF +: 4] <= oor_n;
            st_oor  <= 1'b1;
          end else if (done_n == 4'hF)
            state_q <= ss_ret_q;
          else
            `SEQ_MEAS(M_ONES, SS_WORDS, 2'd1, S_SS_D)
        end

        default: state_q <= S_IDLE;
      endcase

      // start from idle, failure or mission
      if (start && (state_q == S_IDLE || state_q == S_FAIL || step_q == P_MIS)) begin
        state_q  <= S_START;
        step_q   <= P_ZQPU;
        n_step_q <= '0;
      end

      // periodic ZQ timer, from one update's start to the next
      if (pzq_go)                                      pzq_t_q <= '0;
      else if (step_q == P_MIS && pzq_t_q != 16'hFFFF) pzq_t_q <= pzq_t_q + 16'd1;
    end

  `undef SEQ_FAIL
  `undef SEQ_MEAS
  `undef SEQ_ITER

endmodule
