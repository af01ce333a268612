//==============================================================================
// prbs_gen.sv  PRBS7 words and the fixed training word
//==============================================================================
module prbs_gen #(
  parameter logic [15:0] TRAIN_WORD = 16'h0F35
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        train,      // 1: the fixed training word
  output logic [15:0] word        // bit 0 first in time
);

  //----------------------------------------------------------------------------
  // x^7 + x^6 + 1: s[n] = s[n-6] ^ s[n-7], from the last 7 bits
  //----------------------------------------------------------------------------
  logic [6:0]  hist_q;
  logic [15:0] nxt;

  function automatic logic [15:0] run16(input logic [6:0] h);
    logic [22:0] r;
    r[6:0] = h;
    for (int i = 0; i < 16; i++) r[7+i] = r[i+1] ^ r[i];
    return r[22:7];
  endfunction

  assign nxt = run16(hist_q);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      hist_q <= 7'h7F;
      word   <= 16'h0000;
    end else begin
      hist_q <= nxt[15:9];
      word   <= train ? TRAIN_WORD : nxt;
    end

endmodule
