//==============================================================================
// tb_lane.sv  lane_logic with bench clocks, RX latch and TX word taps
//==============================================================================
`timescale 1ps/1ps
module tb_lane;

  //----------------------------------------------------------------------------
  // clocks: ck150 from ck300 through a divider delay; clk_cfg asynchronous
  //----------------------------------------------------------------------------
  localparam int T_CFG2   = 3500;   // clk_cfg 142.9 MHz
  localparam int T_300_2  = 1667;   // ck300 (3.334 ns), ck150 = 16 UI
  localparam int T_DIV    = 50;     // ck300 -> ck150
  localparam int T_RX_OFS = 1000;   // RX clocks against TX clocks

  logic clk_cfg  = 1'b0;
  logic tx_ck300 = 1'b0, tx_ck150 = 1'b0;
  logic rx_ck300 = 1'b0, rx_ck150 = 1'b0;
  logic rx_run   = 1'b1;            // 0: the far end's clock stops
  logic rst_n    = 1'b0;

  always #T_CFG2  clk_cfg  = ~clk_cfg;
  always #T_300_2 tx_ck300 = ~tx_ck300;
  always @(posedge tx_ck300) tx_ck150 <= #T_DIV ~tx_ck150;
  initial begin
    #T_RX_OFS;
    forever begin
      #T_300_2;
      if (rx_run) rx_ck300 = ~rx_ck300;
    end
  end
  always @(posedge rx_ck300) rx_ck150 <= #T_DIV ~rx_ck150;

  //----------------------------------------------------------------------------
  // bench side of the register bus, the comparators and the RX word
  //----------------------------------------------------------------------------
  logic [5:0]  reg_addr  = '0;
  logic        reg_wr    = 1'b0;
  logic [15:0] reg_wdata = '0;
  logic        zq_q      = 1'b0;
  logic        ph_q      = 1'b0;    // phase detector, written by the bench at rising rx_ck150
  logic [15:0] rx_word   = '0;      // written by the bench at rising rx_ck150

  // rx_lat4to8: q0..q7 launched on falling ck300, low byte first
  logic [7:0]  rx_q    = '0;
  logic [15:0] rx_hold = '0;
  logic        rx_ph   = 1'b0;
  always @(negedge rx_ck300) begin
    if (!rx_ph) begin
      rx_q    <= rx_word[7:0];
      rx_hold <= rx_word;
    end else
      rx_q    <= rx_hold[15:8];
    rx_ph <= ~rx_ph;
  end

  //----------------------------------------------------------------------------
  // the logic
  //----------------------------------------------------------------------------
  logic [15:0] reg_rdata, rx_data;
  logic        cal_done, cal_fail, zq_sel, zq_swap, zq_en, zq_clk;
  logic [7:0]  tx_q;
  logic [5:0]  pu, pd, ref0, ref1, ref2, ref3, zq_pu, zq_pd;
  logic [4:0]  trim;
  logic [14:0] dly_therm;
  logic [1:0]  far_mode;

  lane_logic dut (
    .clk_cfg  (clk_cfg),   .rst_n    (rst_n),
    .reg_addr (reg_addr),  .reg_wr   (reg_wr),   .reg_wdata (reg_wdata), .reg_rdata (reg_rdata),
    .cal_done (cal_done),  .cal_fail (cal_fail),
    .tx_ck150 (tx_ck150),  .tx_ck300 (tx_ck300), .rx_ck300  (rx_ck300),  .rx_ck150  (rx_ck150),
    .tx_q     (tx_q),      .rx_q     (rx_q),     .rx_data   (rx_data),
    .pu       (pu),        .pd       (pd),       .trim      (trim),
    .ref0     (ref0),      .ref1     (ref1),     .ref2      (ref2),      .ref3      (ref3),
    .dly_therm(dly_therm),
    .zq_pu    (zq_pu),     .zq_pd    (zq_pd),    .zq_sel    (zq_sel),    .zq_swap   (zq_swap),
    .zq_en    (zq_en),     .zq_clk   (zq_clk),   .zq_q      (zq_q),      .ph_q      (ph_q),
    .far_mode (far_mode)
  );

  // codes as one vector for the bench: one read a word
  logic [57:0] codes_bus;
  logic [13:0] zq_bus;
  assign codes_bus = {far_mode, pu, pd, trim, ref0, ref1, ref2, ref3, dly_therm};
  assign zq_bus    = {zq_sel, zq_swap, zq_pu, zq_pd};

  // TX word: tx_q sampled on falling tx_ck300, paired
  logic [7:0]  tx_lo  = '0;
  logic [15:0] tx_word = '0;
  logic        tx_ph  = 1'b0;
  always @(negedge tx_ck300) begin
    if (!tx_ph) tx_lo   <= tx_q;
    else        tx_word <= {tx_q, tx_lo};
    tx_ph <= ~tx_ph;
  end

  //----------------------------------------------------------------------------
  // monitors: thermometer steps (R5), driver code steps (R4), strobes against zq_en
  //----------------------------------------------------------------------------
  int          therm_bad = 0, therm_steps = 0, code_jumps = 0, code_steps = 0;
  logic [14:0] therm_last = '0;
  logic [5:0]  pu_last = 6'd32, pd_last = 6'd32;

  function automatic int ones15(input logic [14:0] v);
    int n = 0;
    for (int i = 0; i < 15; i++) n += v[i];
    return n;
  endfunction

  always @(dly_therm) begin
    if (rst_n) begin
      therm_steps++;
      if ((dly_therm & (dly_therm + 15'd1)) != 15'd0 || ones15(dly_therm ^ therm_last) > 1)
        therm_bad++;
    end
    therm_last = dly_therm;
  end

  always @(posedge tx_ck150) begin
    if (rst_n) begin
      if (pu != pu_last || pd != pd_last) code_steps++;
      if (pu > pu_last + 6'd1 || pu_last > pu + 6'd1 || pd > pd_last + 6'd1 || pd_last > pd + 6'd1)
        code_jumps++;
    end
    pu_last = pu;
    pd_last = pd;
  end

  // clk_cfg edges since zq_en rose, counted at each strobe
  int zq_on_cyc = 0, zq_strobes = 0, zq_strobes_off = 0, zq_settle_min = 32'h7FFF_FFFF;

  always @(posedge clk_cfg) zq_on_cyc = (zq_en === 1'b1) ? zq_on_cyc + 1 : 0;

  always @(posedge zq_clk)
    if (rst_n) begin
      zq_strobes++;
      if (zq_en !== 1'b1)                  zq_strobes_off++;
      else if (zq_on_cyc < zq_settle_min)  zq_settle_min = zq_on_cyc;
    end

endmodule
