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
  logic [7:0] q_r;
  logic [7:0] q_next;
  logic       q0_f;

  always_comb q_next = (tgl_q != tgl_seen_q) ? word_q[7:0] : hi_q;

  always_ff @(posedge ck300 or negedge rst300_n)
    if (!rst300_n) begin
      tgl_seen_q <= 1'b0;
      hi_q       <= '0;
      q_r        <= '0;
    end else begin
      tgl_seen_q <= tgl_q;
      if (tgl_q != tgl_seen_q)
        hi_q <= word_q[15:8];
      q_r <= q_next;
    end

  // Bit 0 is sampled first, 2 UI after the rising ck300 that launches the word
  // (tx_lat8to4): it leaves on the falling ck300 before, with the value q_r takes
  // at that rising edge, half a ck300 period early.
  always_ff @(negedge ck300 or negedge rst300_n)
    if (!rst300_n) q0_f <= 1'b0;
    else           q0_f <= q_next[0];

  assign q = {q_r[7:1], q0_f};

endmodule
