//==============================================================================
// prbs_chk.sv  self-synchronising PRBS7 check of a bit stream
//==============================================================================
module prbs_chk (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:0] word,       // bit 0 first in time, continuous across words
  output logic [4:0]  errs        // errors in the last word
);

  //----------------------------------------------------------------------------
  // a bit that breaks s[n] = s[n-6] ^ s[n-7] is an error, and so is a run of
  // seven zeros (PRBS7 has none; an all-zero stream passes the recursion)
  //----------------------------------------------------------------------------
  logic [6:0]  hist_q;
  logic [22:0] v;
  logic [15:0] bad;
  logic [4:0]  n_bad;

  always_comb begin
    v     = {word, hist_q};
    n_bad = '0;
    for (int i = 0; i < 16; i++) begin
      bad[i] = (v[7+i] ^ v[i+1] ^ v[i]) | (v[i+7 -: 7] == 7'd0);
      n_bad  = n_bad + 5'(bad[i]);
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      hist_q <= 7'h7F;
      errs   <= '0;
    end else begin
      hist_q <= word[15:9];
      errs   <= n_bad;
    end

endmodule
