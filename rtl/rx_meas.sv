//==============================================================================
// rx_meas.sv  RX word measurements for lane_seq, by request/acknowledge
//==============================================================================
module rx_meas #(
  parameter logic [15:0] TRAIN_WORD = 16'h0F35
) (
  input  logic        clk,        // rx_ck150
  input  logic        rst_n,
  input  logic [15:0] raw,        // rx_des, unrotated
  input  logic [15:0] raw_prev,
  input  logic [4:0]  errs,       // prbs_chk, errors in the last word
  input  logic        ph_q,       // phase detector, asynchronous
  input  logic        req,        // toggle from clk_cfg; fields below held meanwhile
  input  logic [1:0]  mode,       // 0 wait, 1 ones, 2 errors, 3 training word
  input  logic [5:0]  n_words,
  input  logic [1:0]  n_settle,
  output logic        ack,        // toggle back; results held until the next req
  output logic [7:0]  ones [4],   // ones decided by slicer k (bits k, k+4, k+8, k+12)
  output logic [11:0] err_sum,    // saturating
  output logic [3:0]  rot,        // rotation that reproduces the training word
  output logic        found,      // the same rotation in every word
  output logic [5:0]  ph_ones     // words with ph_q high, every mode
);

  localparam logic [1:0] M_ONES = 2'd1, M_ERRS = 2'd2, M_WORD = 2'd3;

  //----------------------------------------------------------------------------
  // request and phase detector synchronisers
  //----------------------------------------------------------------------------
  logic req_s1, req_s2, req_seen_q;
  logic ph_s1, ph_s2;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {req_s1, req_s2, ph_s1, ph_s2} <= '0;
    else        {req_s1, req_s2, ph_s1, ph_s2} <= {req, req_s1, ph_q, ph_s1};

  //----------------------------------------------------------------------------
  // this word
  //----------------------------------------------------------------------------
  logic [31:0] both;
  logic [3:0]  w_ones [4];
  logic [3:0]  w_rot;
  logic        w_hit;

  assign both = {raw, raw_prev};

  always_comb begin
    for (int k = 0; k < 4; k++)
      w_ones[k] = 4'(raw[k]) + 4'(raw[k+4]) + 4'(raw[k+8]) + 4'(raw[k+12]);
    w_rot = '0;
    w_hit = 1'b0;
    for (int r = 15; r >= 0; r--)
      if (both[r +: 16] == TRAIN_WORD) begin
        w_rot = 4'(r);
        w_hit = 1'b1;
      end
  end

  //----------------------------------------------------------------------------
  // settle, then accumulate over n_words
  //----------------------------------------------------------------------------
  typedef enum logic [1:0] {IDLE, SETTLE, RUN} st_t;
  st_t        st_q;
  logic [5:0] cnt_q;
  logic       first_q;
  logic [12:0] err_next;

  assign err_next = {1'b0, err_sum} + 13'(errs);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      st_q       <= IDLE;
      req_seen_q <= 1'b0;
      ack        <= 1'b0;
      cnt_q      <= '0;
      first_q    <= 1'b0;
      for (int k = 0; k < 4; k++) ones[k] <= '0;
      err_sum    <= '0;
      rot        <= '0;
      found      <= 1'b0;
      ph_ones    <= '0;
    end else begin
      case (st_q)
        IDLE:
          if (req_s2 != req_seen_q) begin
            req_seen_q <= req_s2;
            for (int k = 0; k < 4; k++) ones[k] <= '0;
            err_sum    <= '0;
            rot        <= '0;
            found      <= 1'b0;
            ph_ones    <= '0;
            first_q    <= 1'b1;
            if (n_settle != 2'd0) begin
              st_q  <= SETTLE;
              cnt_q <= 6'(n_settle);
            end else begin
              st_q  <= RUN;
              cnt_q <= n_words;
            end
          end
        SETTLE: begin
          cnt_q <= cnt_q - 6'd1;
          if (cnt_q == 6'd1) begin
            st_q  <= RUN;
            cnt_q <= n_words;
          end
        end
        RUN: begin
          if (mode == M_ONES)
            for (int k = 0; k < 4; k++) ones[k] <= ones[k] + 8'(w_ones[k]);
          if (mode == M_ERRS)
            err_sum <= err_next[12] ? 12'hFFF : err_next[11:0];
          if (mode == M_WORD) begin
            first_q <= 1'b0;
            rot     <= w_rot;
            found   <= w_hit & (first_q | (found & (w_rot == rot)));
          end
          ph_ones <= ph_ones + 6'(ph_s2);
          cnt_q   <= cnt_q - 6'd1;
          if (cnt_q <= 6'd1) begin
            st_q <= IDLE;
            ack  <= ~ack;
          end
        end
        default: st_q <= IDLE;
      endcase
    end

endmodule
