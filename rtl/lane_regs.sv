//==============================================================================
// lane_regs.sv  register block: codes, mode, status, limits, counts
//==============================================================================
module lane_regs (
  input  logic        clk,        // clk_cfg
  input  logic        rst_n,
  // bus
  input  logic [5:0]  addr,
  input  logic        wr,
  input  logic [15:0] wdata,
  output logic [15:0] rdata,
  // to lane_seq
  output logic        start,      // one cycle
  output logic [5:0]  step_en,    // zq, ref, trim, delay, word, periodic zq
  output logic [1:0]  far_mission,
  output logic        tx_fifo,
  output logic        tx_train,
  output logic [15:0] to_steps,
  output logic [15:0] to_cycles,
  output logic [15:0] zq_period,
  output logic [7:0]  zq_settle,
  output logic [5:0]  init_pu,
  output logic [5:0]  init_pd,
  output logic [4:0]  init_trim,
  output logic [5:0]  init_ref,
  output logic [3:0]  init_delay,
  output logic [3:0]  init_rot,
  output logic [5:0]  meas_words,
  output logic [5:0]  hold_words,
  output logic        trk_en,
  output logic [5:0]  trk_words,
  output logic [15:0] trk_map,
  // from lane_seq
  input  logic [3:0]  st_step,
  input  logic        st_busy,
  input  logic        st_done,
  input  logic        st_fail,
  input  logic        st_timeout,
  input  logic        st_oor,
  input  logic [7:0]  step_done,
  input  logic [7:0]  step_fail,
  input  logic [11:0] flag_set,   // pu, pd, trim, ref0..3, delay, word, time-out, no crossing, tracked end
  input  logic [5:0]  pu,
  input  logic [5:0]  pd,
  input  logic [4:0]  trim,
  input  logic [5:0]  ref_c [4],
  input  logic [3:0]  delay,
  input  logic [3:0]  rot,
  input  logic [5:0]  dly_score,
  input  logic [2:0]  trk_state,
  input  logic [3:0]  trk_code,
  input  logic        trk_pol,
  input  logic        map_set,    // lane_seq's delay step writes TRK_MAP
  input  logic [15:0] map_val,
  input  logic        err_add_v,
  input  logic [11:0] err_add,
  // TX words
  output logic        fifo_we,
  output logic [15:0] fifo_wdata,
  input  logic        fifo_full
);

  //----------------------------------------------------------------------------
  // addresses
  //----------------------------------------------------------------------------
  localparam logic [5:0] A_CTRL      = 6'h00, A_STATUS    = 6'h01, A_FLAGS     = 6'h02,
                         A_STEP_DONE = 6'h03, A_STEP_FAIL = 6'h04, A_TO_STEPS  = 6'h05,
                         A_TO_CYCLES = 6'h06, A_ZQ_PERIOD = 6'h07, A_INIT_PU   = 6'h08,
                         A_INIT_PD   = 6'h09, A_INIT_TRIM = 6'h0A, A_INIT_REF  = 6'h0B,
                         A_INIT_DLY  = 6'h0C, A_INIT_ROT  = 6'h0D, A_MEAS_WRDS = 6'h0E,
                         A_HOLD_WRDS = 6'h0F, A_PU        = 6'h10, A_PD        = 6'h11,
                         A_TRIM      = 6'h12, A_REF0      = 6'h13, A_REF1      = 6'h14,
                         A_REF2      = 6'h15, A_REF3      = 6'h16, A_DELAY     = 6'h17,
                         A_ROT       = 6'h18, A_DLY_SCORE = 6'h19, A_ERR_COUNT = 6'h1A,
                         A_TX_DATA   = 6'h1B, A_FIFO      = 6'h1C, A_ZQ_SETTLE = 6'h1D,
                         A_TRK_WORDS = 6'h1E, A_TRK_STAT  = 6'h1F, A_TRK_MAP   = 6'h20;

  //----------------------------------------------------------------------------
  // writable registers
  //----------------------------------------------------------------------------
  logic [15:0] ctrl_q;
  logic [11:0] flags_q;
  logic [15:0] err_count_q;
  logic [16:0] err_next;

  assign step_en     = ctrl_q[6:1];
  assign far_mission = ctrl_q[9:8];
  assign tx_fifo     = ctrl_q[10];
  assign tx_train    = ctrl_q[11];
  assign trk_en      = ctrl_q[7];
  assign err_next    = {1'b0, err_count_q} + 17'(err_add);
  assign fifo_we     = wr && (addr == A_TX_DATA);
  assign fifo_wdata  = wdata;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ctrl_q      <= 16'h02FE;    // every step, periodic ZQ, delay tracking, far PRBS in mission
      start       <= 1'b0;
      flags_q     <= '0;
      to_steps    <= 16'd4000;
      to_cycles   <= 16'd4000;
      zq_period   <= 16'd2000;
      zq_settle   <= 8'd16;       // zq_rep's legs after zq_en rises
      init_pu     <= 6'd32;
      init_pd     <= 6'd32;
      init_trim   <= 5'd16;
      init_ref    <= 6'd32;
      init_delay  <= 4'd0;
      init_rot    <= 4'd0;
      meas_words  <= 6'd4;
      hold_words  <= 6'd2;
      trk_words   <= 6'd32;
      trk_map     <= '0;
      err_count_q <= '0;
    end else begin
      start   <= wr && (addr == A_CTRL) && wdata[0];
      flags_q <= (flags_q & ~((wr && addr == A_FLAGS) ? wdata[11:0] : 12'd0)) | flag_set;
      if (err_add_v)
        err_count_q <= err_next[16] ? 16'hFFFF : err_next[15:0];
      if (map_set)
        trk_map <= map_val;
      else if (wr && addr == A_TRK_MAP)
        trk_map <= wdata;
      if (wr)
        case (addr)
          A_CTRL:      ctrl_q      <= {wdata[15:1], 1'b0};
          A_TO_STEPS:  to_steps    <= wdata;
          A_TO_CYCLES: to_cycles   <= wdata;
          A_ZQ_PERIOD: zq_period   <= wdata;
          A_ZQ_SETTLE: zq_settle   <= wdata[7:0];
          A_INIT_PU:   init_pu     <= wdata[5:0];
          A_INIT_PD:   init_pd     <= wdata[5:0];
          A_INIT_TRIM: init_trim   <= wdata[4:0];
          A_INIT_REF:  init_ref    <= wdata[5:0];
          A_INIT_DLY:  init_delay  <= wdata[3:0];
          A_INIT_ROT:  init_rot    <= wdata[3:0];
          A_MEAS_WRDS: meas_words  <= (wdata[5:0] == 6'd0) ? 6'd1 : wdata[5:0];
          A_HOLD_WRDS: hold_words  <= (wdata[5:0] == 6'd0) ? 6'd1 : wdata[5:0];
          A_TRK_WORDS: trk_words   <= (wdata[5:0] == 6'd0) ? 6'd1 : wdata[5:0];
          A_ERR_COUNT: err_count_q <= '0;
          default: ;
        endcase
    end

  //----------------------------------------------------------------------------
  // read
  //----------------------------------------------------------------------------
  always_comb
    case (addr)
      A_CTRL:      rdata = ctrl_q;
      A_STATUS:    rdata = {7'd0, st_oor, st_timeout, st_fail, st_done, st_busy, st_step};
      A_FLAGS:     rdata = {4'd0, flags_q};
      A_STEP_DONE: rdata = {8'd0, step_done};
      A_STEP_FAIL: rdata = {8'd0, step_fail};
      A_TO_STEPS:  rdata = to_steps;
      A_TO_CYCLES: rdata = to_cycles;
      A_ZQ_PERIOD: rdata = zq_period;
      A_INIT_PU:   rdata = {10'd0, init_pu};
      A_INIT_PD:   rdata = {10'd0, init_pd};
      A_INIT_TRIM: rdata = {11'd0, init_trim};
      A_INIT_REF:  rdata = {10'd0, init_ref};
      A_INIT_DLY:  rdata = {12'd0, init_delay};
      A_INIT_ROT:  rdata = {12'd0, init_rot};
      A_MEAS_WRDS: rdata = {10'd0, meas_words};
      A_HOLD_WRDS: rdata = {10'd0, hold_words};
      A_PU:        rdata = {10'd0, pu};
      A_PD:        rdata = {10'd0, pd};
      A_TRIM:      rdata = {11'd0, trim};
      A_REF0:      rdata = {10'd0, ref_c[0]};
      A_REF1:      rdata = {10'd0, ref_c[1]};
      A_REF2:      rdata = {10'd0, ref_c[2]};
      A_REF3:      rdata = {10'd0, ref_c[3]};
      A_DELAY:     rdata = {12'd0, delay};
      A_ROT:       rdata = {12'd0, rot};
      A_DLY_SCORE: rdata = {10'd0, dly_score};
      A_ERR_COUNT: rdata = err_count_q;
      A_FIFO:      rdata = {15'd0, fifo_full};
      A_ZQ_SETTLE: rdata = {8'd0, zq_settle};
      A_TRK_WORDS: rdata = {10'd0, trk_words};
      A_TRK_STAT:  rdata = {8'd0, trk_state, trk_pol, trk_code};
      A_TRK_MAP:   rdata = trk_map;
      default:     rdata = 16'd0;
    endcase

endmodule
