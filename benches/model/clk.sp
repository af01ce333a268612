*==============================================================================
* clk.sp  forwarded clock to the slicers at every delay code
*==============================================================================
.include header.spice
.include cells.spice

*------------------------------------------------------------------------------
* timeline
*------------------------------------------------------------------------------
.param ui   = 416.667p
.param tf   = 1n                 $ frame zero: the far clock's first rising edge starts
.param ts0  = 10n                $ code 0 until here: ckrx's bias still drifts ~3 ps a period at 7 ns at ss
.param tc   = {6.5*ui}            $ each code held 6.5 UI: 4 UI of settled edges after its step
.param tend = {ts0+16*tc+1n}     $ the last code's edges arrive up to ~1 ns after its step
.csparam tend = {tend}
.csparam ts0 = {ts0}
.csparam tc = {tc}
.csparam tf = {tf}

*------------------------------------------------------------------------------
* far clock (bench): 1.2 GHz, 30 ps edges, 50 ohm, 200 fF, the clock pair
*------------------------------------------------------------------------------
vd     vdd    0  {vdd}
vs     vss    0  0
Vckp   fckps  0  PULSE(0 {vdd} {tf} 30p 30p {ui-30p} {2*ui})
Vckn   fckns  0  PULSE({vdd} 0 {tf} 30p 30p {ui-30p} {2*ui})
Rckp   fckps  fckp  50
Rckn   fckns  fckn  50
Cckp   fckp   0     200f
Cckn   fckn   0     200f
Xchc   fckp fckn  ckpad_p ckpad_n  vss  channel_ck

*------------------------------------------------------------------------------
* delay code: the thermometer steps one unit at a time on the running clock
*------------------------------------------------------------------------------
* t_k is on (code >= k+1) from ts0 + k*tc; register outputs through 1 kohm.
Vk0   ks0   0  PWL(0 0 {ts0+0*tc} 0 {ts0+0*tc+50p} {vdd})
Vk1   ks1   0  PWL(0 0 {ts0+1*tc} 0 {ts0+1*tc+50p} {vdd})
Vk2   ks2   0  PWL(0 0 {ts0+2*tc} 0 {ts0+2*tc+50p} {vdd})
Vk3   ks3   0  PWL(0 0 {ts0+3*tc} 0 {ts0+3*tc+50p} {vdd})
Vk4   ks4   0  PWL(0 0 {ts0+4*tc} 0 {ts0+4*tc+50p} {vdd})
Vk5   ks5   0  PWL(0 0 {ts0+5*tc} 0 {ts0+5*tc+50p} {vdd})
Vk6   ks6   0  PWL(0 0 {ts0+6*tc} 0 {ts0+6*tc+50p} {vdd})
Vk7   ks7   0  PWL(0 0 {ts0+7*tc} 0 {ts0+7*tc+50p} {vdd})
Vk8   ks8   0  PWL(0 0 {ts0+8*tc} 0 {ts0+8*tc+50p} {vdd})
Vk9   ks9   0  PWL(0 0 {ts0+9*tc} 0 {ts0+9*tc+50p} {vdd})
Vk10  ks10  0  PWL(0 0 {ts0+10*tc} 0 {ts0+10*tc+50p} {vdd})
Vk11  ks11  0  PWL(0 0 {ts0+11*tc} 0 {ts0+11*tc+50p} {vdd})
Vk12  ks12  0  PWL(0 0 {ts0+12*tc} 0 {ts0+12*tc+50p} {vdd})
Vk13  ks13  0  PWL(0 0 {ts0+13*tc} 0 {ts0+13*tc+50p} {vdd})
Vk14  ks14  0  PWL(0 0 {ts0+14*tc} 0 {ts0+14*tc+50p} {vdd})
Rk0   ks0   k0   1k
Rk1   ks1   k1   1k
Rk2   ks2   k2   1k
Rk3   ks3   k3   1k
Rk4   ks4   k4   1k
Rk5   ks5   k5   1k
Rk6   ks6   k6   1k
Rk7   ks7   k7   1k
Rk8   ks8   k8   1k
Rk9   ks9   k9   1k
Rk10  ks10  k10  1k
Rk11  ks11  k11  1k
Rk12  ks12  k12  1k
Rk13  ks13  k13  1k
Rk14  ks14  k14  1k

*------------------------------------------------------------------------------
* the lane's clock path and its loads (lane_end)
*------------------------------------------------------------------------------
Xckp   ckpad_p  ckp  vdd vss  pad_io
Xckn   ckpad_n  ckn  vdd vss  pad_io
Xckrx  ckp ckn  ck ckb  vdd vss  ckrx
Xdly   ck ckb  k0 k1 k2 k3 k4 k5 k6 k7 k8 k9 k10 k11 k12 k13 k14  ckd ckdb  vdd vss  ckdly
Xdq    ckd ckdb  p0 p90 p180 p270  vdd vss  div2q
Xb0    p0    sck0  vdd vss  ckbuf
Xb1    p90   sck1  vdd vss  ckbuf
Xb2    p180  sck2  vdd vss  ckbuf
Xb3    p270  sck3  vdd vss  ckbuf
Xph    ckp ckn  sck0 sck1 sck2 sck3  pdq pdqb  vdd vss  ckpd   $ the tracking loop's phase detector
Cpdq   pdq    vss  8f            $ wire and the logic's synchroniser
Xd300  p0 p180  rck300 rck300b  vdd vss  div2
Cw_rck300  rck300  vss  20f      $ estimated wire and the 150 MHz div2's clock input
* rx_lat4to8 takes p90/p270 (sck1/sck3) on one latch only; its other clock is rck300.
Xrs0   s0 sck1 sck3  s0n s0d  vdd vss  rx_lat4to8_lat
Cw_s0d s0d    vss  2f            $ estimated wire, 20 um to two latches
Xs0    sum ref0  sck0  s0 s0b  vdd vss  slicer_sa
Xs1    sum ref1  sck1  s1 s1b  vdd vss  slicer_sa
Xs2    sum ref2  sck2  s2 s2b  vdd vss  slicer_sa
Xs3    sum ref3  sck3  s3 s3b  vdd vss  slicer_sa
Cs1    s1  vss  2f               $ rx_lat4to8's latch inputs
Cs2    s2  vss  2f
Cs3    s3  vss  2f

*------------------------------------------------------------------------------
* slicer inputs: sum through the hybrid's 1 kohm, refs as refgen's taps
*------------------------------------------------------------------------------
vsum   sums   0  {0.625*vdd}
Rsum   sums   sum  1k            $ hybrid arms in parallel
Cw_sum sum    vss  15f           $ hybrid's estimated wire
vref   refs   0  {0.625*vdd+0.02}
Rref0  refs   ref0  2.5k         $ refgen tap source
Rref1  refs   ref1  2.5k
Rref2  refs   ref2  2.5k
Rref3  refs   ref3  2.5k
XCr0   ref0   vss  cap_cmim  w=19.5u l=19.5u   $ refgen's 0.57 pF
XCr1   ref1   vss  cap_cmim  w=19.5u l=19.5u
XCr2   ref2   vss  cap_cmim  w=19.5u l=19.5u
XCr3   ref3   vss  cap_cmim  w=19.5u l=19.5u

*------------------------------------------------------------------------------
* start state (held through the operating point): far clock low, so ck low; div2q with
* p0 low and p270 high, so p0
* rises on ck_d's first rising edge; the 300 MHz divider low; slicer latches at 0
*------------------------------------------------------------------------------
.ic v(xckrx.ap2)=0 v(xckrx.an2)={vdd} v(ck)=0 v(ckb)={vdd} v(ckd)=0 v(ckdb)={vdd}
.ic v(p0)=0 v(p90)=0 v(p180)={vdd} v(p270)={vdd}
.ic v(rck300)=0 v(rck300b)={vdd}
.ic v(s0)=0 v(s0b)={vdd} v(s1)=0 v(s1b)={vdd} v(s2)=0 v(s2b)={vdd} v(s3)=0 v(s3b)={vdd}

.option klu
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 10p $&tend 0 10p
wrdata clk.dat v(ck) v(ckd) v(p0) v(p90) v(p180) v(p270) v(sck0) v(sck1) v(sck2) v(sck3) v(pdq)
echo "tf_s = $&tf"
echo "ts0_s = $&ts0"
echo "tc_s = $&tc"
.endc
.end
