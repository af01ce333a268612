//==============================================================================
// tx_ser.sv  16 bits at tx_ck150 to 8 bits at tx_ck300
//==============================================================================
module tx_ser (
  input  logic        ck150,
  input  logic        ck300,
  input  logic        rst150_n,
  input  logic        rst300_n,
  input  logic [15:0] word,       // bit 0 first in time
  output logic [7:0]  q           // to tx_lat8to4, bit 0 first
);

  //----------------------------------------------------------------------------
  // word clock side
  //----------------------------------------------------------------------------
  logic [15:0] word_q;
  logic        tgl_q;

  always_ff @(posedge ck150 or negedge rst150_n)
    if (!rst150_n) begin
      word_q <= '0;
      tgl_q  <= 1'b0;
    end else begin
      word_q <= word;
      tgl_q  <= ~tgl_q;
    end

  //----------------------------------------------------------------------------
  // 300 MHz side: a new word shows as a changed toggle, one ck300 edge later
  //----------------------------------------------------------------------------
  logic       tgl_seen_q;
  logic [7:0] hi_q;

  always_ff @(posedge ck300 or negedge rst300_n)
    if (!rst300_n) begin
      tgl_seen_q <= 1'b0;
      hi_q       <= '0;
      q          <= '0;
    end else begin
      tgl_seen_q <= tgl_q;
      if (tgl_q != tgl_seen_q) begin
        q    <= word_q[7:0];
        hi_q <= word_q[15:8];
      end else begin
        q    <= hi_q;
      end
    end

endmodule
