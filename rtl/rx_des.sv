//==============================================================================
// rx_des.sv  8 bits at rx_ck300 to 16 at rx_ck150, word rotation
//==============================================================================
module rx_des (
  input  logic        ck300,
  input  logic        ck150,
  input  logic        rst300_n,
  input  logic        rst150_n,
  input  logic [7:0]  q,          // rx_lat4to8, launched on falling ck300
  input  logic [3:0]  rot,        // held by lane_seq after the word step
  output logic [15:0] raw,        // this word as paired, bit 0 first
  output logic [15:0] raw_prev,   // the word before
  output logic [15:0] word        // {raw, raw_prev}[rot +: 16]
);

  //----------------------------------------------------------------------------
  // capture on rising ck300, half a period after the latches launch
  //----------------------------------------------------------------------------
  logic [15:0] pair_q;

  always_ff @(posedge ck300 or negedge rst300_n)
    if (!rst300_n) pair_q <= '0;
    else           pair_q <= {q, pair_q[15:8]};

  //----------------------------------------------------------------------------
  // word clock side
  //----------------------------------------------------------------------------
  logic [31:0] both;

  assign both = {raw, raw_prev};

  always_ff @(posedge ck150 or negedge rst150_n)
    if (!rst150_n) begin
      raw      <= '0;
      raw_prev <= '0;
      word     <= '0;
    end else begin
      raw      <= pair_q;
      raw_prev <= raw;
      word     <= both[{1'b0, rot} +: 16];
    end

endmodule
