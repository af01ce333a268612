*==============================================================================
* zq_ofs.sp  zq_cmp's offset: eight copies at eight pin levels
*==============================================================================
.include header.spice
.include cells.spice

*------------------------------------------------------------------------------
* clock and the copies (sel 0, swap 0); copy i's pin sits v_i from VDD/2
*------------------------------------------------------------------------------
.param tclk = 0.5n
.csparam tclk = {tclk}
vd     vdd   0  {vdd}
vs     vss   0  0
Vck    cks   0  PULSE(0 {vdd} {tclk} 50p 50p 10n 20n)
Rck    cks   clk  200                  $ the logic's clock driver
Cw_clk clk   vss  10f                  $ estimated wire, the logic's clock line
Vp0    ps0   0  {vdd/2+@V0@}
Rp0    ps0   zq0  100                $ the pin at its trip: zq_rep's legs in parallel with the bench's 200 ohm
Xpad0  zq0   zc0  vdd vss  pad_io
XC0    zc0   vss  vss vss  clk  q0  vdd vss  zq_cmp
Cq0    q0    vss  5f                 $ the logic's input and wire
Vp1    ps1   0  {vdd/2+@V1@}
Rp1    ps1   zq1  100                $ the pin at its trip: zq_rep's legs in parallel with the bench's 200 ohm
Xpad1  zq1   zc1  vdd vss  pad_io
XC1    zc1   vss  vss vss  clk  q1  vdd vss  zq_cmp
Cq1    q1    vss  5f                 $ the logic's input and wire
Vp2    ps2   0  {vdd/2+@V2@}
Rp2    ps2   zq2  100                $ the pin at its trip: zq_rep's legs in parallel with the bench's 200 ohm
Xpad2  zq2   zc2  vdd vss  pad_io
XC2    zc2   vss  vss vss  clk  q2  vdd vss  zq_cmp
Cq2    q2    vss  5f                 $ the logic's input and wire
Vp3    ps3   0  {vdd/2+@V3@}
Rp3    ps3   zq3  100                $ the pin at its trip: zq_rep's legs in parallel with the bench's 200 ohm
Xpad3  zq3   zc3  vdd vss  pad_io
XC3    zc3   vss  vss vss  clk  q3  vdd vss  zq_cmp
Cq3    q3    vss  5f                 $ the logic's input and wire
Vp4    ps4   0  {vdd/2+@V4@}
Rp4    ps4   zq4  100                $ the pin at its trip: zq_rep's legs in parallel with the bench's 200 ohm
Xpad4  zq4   zc4  vdd vss  pad_io
XC4    zc4   vss  vss vss  clk  q4  vdd vss  zq_cmp
Cq4    q4    vss  5f                 $ the logic's input and wire
Vp5    ps5   0  {vdd/2+@V5@}
Rp5    ps5   zq5  100                $ the pin at its trip: zq_rep's legs in parallel with the bench's 200 ohm
Xpad5  zq5   zc5  vdd vss  pad_io
XC5    zc5   vss  vss vss  clk  q5  vdd vss  zq_cmp
Cq5    q5    vss  5f                 $ the logic's input and wire
Vp6    ps6   0  {vdd/2+@V6@}
Rp6    ps6   zq6  100                $ the pin at its trip: zq_rep's legs in parallel with the bench's 200 ohm
Xpad6  zq6   zc6  vdd vss  pad_io
XC6    zc6   vss  vss vss  clk  q6  vdd vss  zq_cmp
Cq6    q6    vss  5f                 $ the logic's input and wire
Vp7    ps7   0  {vdd/2+@V7@}
Rp7    ps7   zq7  100                $ the pin at its trip: zq_rep's legs in parallel with the bench's 200 ohm
Xpad7  zq7   zc7  vdd vss  pad_io
XC7    zc7   vss  vss vss  clk  q7  vdd vss  zq_cmp
Cq7    q7    vss  5f                 $ the logic's input and wire

.ic v(q0)=0 v(q1)=0 v(q2)=0 v(q3)=0 v(q4)=0 v(q5)=0 v(q6)=0 v(q7)=0
* time step: 10 ps cap (doc/blocks/model.md, 2.4); q read 4 ns after the clock: at x_ss_1v14_m40c
* the SR latch flips up to ~1 ns after it, and a read at 1.1 ns took its power-up state
.option klu
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 10p 4.6n 0 10p
wrdata zq_ofs.dat v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
echo "tclk_s = $&tclk"
.endc
.end
