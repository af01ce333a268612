//==============================================================================
// tx_fifo.sv  four words, clk_cfg to tx_ck150, Gray pointers
//==============================================================================
module tx_fifo (
  input  logic        wclk,
  input  logic        wrst_n,
  input  logic        we,
  input  logic [15:0] wdata,
  output logic        full,
  input  logic        rclk,
  input  logic        rrst_n,
  input  logic        re,
  output logic [15:0] rdata,
  output logic        empty
);

  //----------------------------------------------------------------------------
  // storage
  //----------------------------------------------------------------------------
  logic [15:0] mem [4];
  logic [2:0]  wbin_q, rbin_q;          // one bit more than the address
  logic [2:0]  wgray_q, rgray_q;
  logic [2:0]  wgray_r1, wgray_r2;      // write pointer in the read domain
  logic [2:0]  rgray_w1, rgray_w2;      // read pointer in the write domain

  function automatic logic [2:0] gray(input logic [2:0] b);
    return b ^ (b >> 1);
  endfunction

  //----------------------------------------------------------------------------
  // write side
  //----------------------------------------------------------------------------
  assign full = (wgray_q == {~rgray_w2[2:1], rgray_w2[0]});

  always_ff @(posedge wclk or negedge wrst_n)
    if (!wrst_n) begin
      wbin_q   <= '0;
      wgray_q  <= '0;
      rgray_w1 <= '0;
      rgray_w2 <= '0;
      for (int i = 0; i < 4; i++) mem[i] <= '0;
    end else begin
      rgray_w1 <= rgray_q;
      rgray_w2 <= rgray_w1;
      if (we && !full) begin
        mem[wbin_q[1:0]] <= wdata;
        wbin_q           <= wbin_q + 3'd1;
        wgray_q          <= gray(wbin_q + 3'd1);
      end
    end

  //----------------------------------------------------------------------------
  // read side
  //----------------------------------------------------------------------------
  assign empty = (rgray_q == wgray_r2);
  assign rdata = mem[rbin_q[1:0]];

  always_ff @(posedge rclk or negedge rrst_n)
    if (!rrst_n) begin
      rbin_q   <= '0;
      rgray_q  <= '0;
      wgray_r1 <= '0;
      wgray_r2 <= '0;
    end else begin
      wgray_r1 <= wgray_q;
      wgray_r2 <= wgray_r1;
      if (re && !empty) begin
        rbin_q  <= rbin_q + 3'd1;
        rgray_q <= gray(rbin_q + 3'd1);
      end
    end

endmodule
