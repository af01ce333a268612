*==============================================================================
* offset.sp  replica, hybrid, refgen and four slicers, far end parked
*==============================================================================
.include header.spice
.include cells.spice

* benches/offset.py drives this deck in one ngspice session (one mismatch
* sample) and sets the sources below with alter.  The near TX is parked low:
* the MUX is still, so predrv and predrv_rep hold static rails on the switch
* gates, and the bench holds the gates there.  The network that sets the pad
* levels (drv_sst, pad_io, channel, far source) is solved at DC only, in its
* own session (padnet = 1); the bench's pad arm is its Thevenin source, a
* step per decision.

.param padnet=0                                   $ 1: the pad network alone (altered in the copy)

Vip     vdd_ip  0       {vdd}

.if (padnet == 1)

*------------------------------------------------------------------------------
* pad levels: the lane's DC network at the parked codes, pad unloaded
*------------------------------------------------------------------------------
Vfar    fsrc    0       0                         $ far source, parked level (altered)
Rfar    fsrc    farpad  50                        $ far driver, 50 ohm
Xch     farpad  padx    0       channel           $ the lane's 40 mm channel
Xpad    padx    padxc   vdd_ip  0       pad_io
Itest   0       padxc   0                         $ test current for the source impedance (altered)
Xdrv gp0 gp1 gp2 gp3 gp4 gp5 gp6 gn0 gn1 gn2 gn3 gn4 gn5 gn6 padxc vdd_ip 0 drv_sst

* switch gates as predrv's final inverters hold them (~100 ohm on)
Vgp0  gp0s   0  0
Rgp0  gp0s   gp0    100
Vgp1  gp1s   0  0
Rgp1  gp1s   gp1    100
Vgp2  gp2s   0  0
Rgp2  gp2s   gp2    100
Vgp3  gp3s   0  0
Rgp3  gp3s   gp3    100
Vgp4  gp4s   0  0
Rgp4  gp4s   gp4    100
Vgp5  gp5s   0  0
Rgp5  gp5s   gp5    100
Vgp6  gp6s   0  0
Rgp6  gp6s   gp6    100
Vgn0  gn0s   0  0
Rgn0  gn0s   gn0    100
Vgn1  gn1s   0  0
Rgn1  gn1s   gn1    100
Vgn2  gn2s   0  0
Rgn2  gn2s   gn2    100
Vgn3  gn3s   0  0
Rgn3  gn3s   gn3    100
Vgn4  gn4s   0  0
Rgn4  gn4s   gn4    100
Vgn5  gn5s   0  0
Rgn5  gn5s   gn5    100
Vgn6  gn6s   0  0
Rgn6  gn6s   gn6    100

.else

*------------------------------------------------------------------------------
* pad arm: the network above as its Thevenin source
*------------------------------------------------------------------------------
* padsrc.spice, written by benches/offset.py into the run folder: the pad's
* open-circuit level, one smooth step a decision, each step's size a DC
* source and the clock path's delay a DC source (altered).  A smooth source
* sets no breakpoints, so the solver's step is set by the circuit alone.
.include padsrc.spice
Rth     psrc    padc    25                        $ drv_sst || line, far parked (altered to the measured value)
Cpad    padc    0       200f                      $ pad_io's pad, diodes and metal

*------------------------------------------------------------------------------
* replica and hybrid
*------------------------------------------------------------------------------
Xdrr rgp0 rgp1 rgp2 rgp3 rgp4 rgp5 rgp6 rgn0 rgn1 rgn2 rgn3 rgn4 rgn5 rgn6 rep vdd_ip 0 drv_rep
Xrl  rep tr0 tr1 tr2 tr3 tr4 pu0 pu1 pu2 pu3 pu4 pu5 vdd_ip 0 rep_line
Xhyb padc rep sum vdd_ip 0 hybrid

* switch gates as predrv's final inverters hold them (~100 ohm on)
Vrgp0  rgp0s  0  0
Rrgp0  rgp0s  rgp0   100
Vrgp1  rgp1s  0  0
Rrgp1  rgp1s  rgp1   100
Vrgp2  rgp2s  0  0
Rrgp2  rgp2s  rgp2   100
Vrgp3  rgp3s  0  0
Rrgp3  rgp3s  rgp3   100
Vrgp4  rgp4s  0  0
Rrgp4  rgp4s  rgp4   100
Vrgp5  rgp5s  0  0
Rrgp5  rgp5s  rgp5   100
Vrgp6  rgp6s  0  0
Rrgp6  rgp6s  rgp6   100
Vrgn0  rgn0s  0  0
Rrgn0  rgn0s  rgn0   100
Vrgn1  rgn1s  0  0
Rrgn1  rgn1s  rgn1   100
Vrgn2  rgn2s  0  0
Rrgn2  rgn2s  rgn2   100
Vrgn3  rgn3s  0  0
Rrgn3  rgn3s  rgn3   100
Vrgn4  rgn4s  0  0
Rrgn4  rgn4s  rgn4   100
Vrgn5  rgn5s  0  0
Rrgn5  rgn5s  rgn5   100
Vrgn6  rgn6s  0  0
Rrgn6  rgn6s  rgn6   100

* rep_line's pull-up code and echo trim (register outputs, 500 ohm)
Vpu0  pu0s  0  0
Rpu0  pu0s  pu0  500
Vpu1  pu1s  0  0
Rpu1  pu1s  pu1  500
Vpu2  pu2s  0  0
Rpu2  pu2s  pu2  500
Vpu3  pu3s  0  0
Rpu3  pu3s  pu3  500
Vpu4  pu4s  0  0
Rpu4  pu4s  pu4  500
Vpu5  pu5s  0  0
Rpu5  pu5s  pu5  500
Vtr0  tr0s  0  0
Rtr0  tr0s  tr0  500
Vtr1  tr1s  0  0
Rtr1  tr1s  tr1  500
Vtr2  tr2s  0  0
Rtr2  tr2s  tr2  500
Vtr3  tr3s  0  0
Rtr3  tr3s  tr3  500
Vtr4  tr4s  0  0
Rtr4  tr4s  tr4  500

*------------------------------------------------------------------------------
* reference codes: the logic's registers, 500 ohm; V(rk) is slicer k's code
*------------------------------------------------------------------------------
.func cbit(n,w) = floor(n/w + 1e-3) - 2*floor(n/(2*w) + 1e-3)
Vr0   r0   0  0                                   $ slicer 0's code (altered)
Vr1   r1   0  0                                   $ slicer 1's code (altered)
Vr2   r2   0  0                                   $ slicer 2's code (altered)
Vr3   r3   0  0                                   $ slicer 3's code (altered)
Bc0_0 c0_0s 0  V = {vdd}*cbit(floor(V(r0) + 0.5), 1)
Rc0_0 c0_0s c0_0  500
Bc0_1 c0_1s 0  V = {vdd}*cbit(floor(V(r0) + 0.5), 2)
Rc0_1 c0_1s c0_1  500
Bc0_2 c0_2s 0  V = {vdd}*cbit(floor(V(r0) + 0.5), 4)
Rc0_2 c0_2s c0_2  500
Bc0_3 c0_3s 0  V = {vdd}*cbit(floor(V(r0) + 0.5), 8)
Rc0_3 c0_3s c0_3  500
Bc0_4 c0_4s 0  V = {vdd}*cbit(floor(V(r0) + 0.5), 16)
Rc0_4 c0_4s c0_4  500
Bc0_5 c0_5s 0  V = {vdd}*cbit(floor(V(r0) + 0.5), 32)
Rc0_5 c0_5s c0_5  500
Bc1_0 c1_0s 0  V = {vdd}*cbit(floor(V(r1) + 0.5), 1)
Rc1_0 c1_0s c1_0  500
Bc1_1 c1_1s 0  V = {vdd}*cbit(floor(V(r1) + 0.5), 2)
Rc1_1 c1_1s c1_1  500
Bc1_2 c1_2s 0  V = {vdd}*cbit(floor(V(r1) + 0.5), 4)
Rc1_2 c1_2s c1_2  500
Bc1_3 c1_3s 0  V = {vdd}*cbit(floor(V(r1) + 0.5), 8)
Rc1_3 c1_3s c1_3  500
Bc1_4 c1_4s 0  V = {vdd}*cbit(floor(V(r1) + 0.5), 16)
Rc1_4 c1_4s c1_4  500
Bc1_5 c1_5s 0  V = {vdd}*cbit(floor(V(r1) + 0.5), 32)
Rc1_5 c1_5s c1_5  500
Bc2_0 c2_0s 0  V = {vdd}*cbit(floor(V(r2) + 0.5), 1)
Rc2_0 c2_0s c2_0  500
Bc2_1 c2_1s 0  V = {vdd}*cbit(floor(V(r2) + 0.5), 2)
Rc2_1 c2_1s c2_1  500
Bc2_2 c2_2s 0  V = {vdd}*cbit(floor(V(r2) + 0.5), 4)
Rc2_2 c2_2s c2_2  500
Bc2_3 c2_3s 0  V = {vdd}*cbit(floor(V(r2) + 0.5), 8)
Rc2_3 c2_3s c2_3  500
Bc2_4 c2_4s 0  V = {vdd}*cbit(floor(V(r2) + 0.5), 16)
Rc2_4 c2_4s c2_4  500
Bc2_5 c2_5s 0  V = {vdd}*cbit(floor(V(r2) + 0.5), 32)
Rc2_5 c2_5s c2_5  500
Bc3_0 c3_0s 0  V = {vdd}*cbit(floor(V(r3) + 0.5), 1)
Rc3_0 c3_0s c3_0  500
Bc3_1 c3_1s 0  V = {vdd}*cbit(floor(V(r3) + 0.5), 2)
Rc3_1 c3_1s c3_1  500
Bc3_2 c3_2s 0  V = {vdd}*cbit(floor(V(r3) + 0.5), 4)
Rc3_2 c3_2s c3_2  500
Bc3_3 c3_3s 0  V = {vdd}*cbit(floor(V(r3) + 0.5), 8)
Rc3_3 c3_3s c3_3  500
Bc3_4 c3_4s 0  V = {vdd}*cbit(floor(V(r3) + 0.5), 16)
Rc3_4 c3_4s c3_4  500
Bc3_5 c3_5s 0  V = {vdd}*cbit(floor(V(r3) + 0.5), 32)
Rc3_5 c3_5s c3_5  500
Xref c0_0 c0_1 c0_2 c0_3 c0_4 c0_5 c1_0 c1_1 c1_2 c1_3 c1_4 c1_5
+    c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 c3_0 c3_1 c3_2 c3_3 c3_4 c3_5
+    ref0 ref1 ref2 ref3 vdd_ip 0 refgen

*------------------------------------------------------------------------------
* slicer clocks: div2q phases 1 UI apart, into the lane's ckbuf
*------------------------------------------------------------------------------
* Smooth edges (tanh), so that the sources set no breakpoints; each phase is
* held low until half a low time before its first rise.
.param per  = 1666.67e-12                         $ a slicer's period, 4 UI
.param thi  = 833.33e-12                          $ high, 50 % to 50 %
.param tck  = 21.85e-12                           $ 48 ps 10-90 % edges, as div2q's latch node
.func ckx(t, ton) = t - ton - per*floor((t - ton + (per - thi)/2)/per)
.func ckw(t, ton) = 0.25*(tanh(ckx(t, ton)/tck) - tanh((ckx(t, ton) - thi)/tck))*(1 + tanh((t - ton + (per - thi)/2)/tck))
Bp0   p0s  0  V = {vdd}*ckw(time, 200e-12)        $ slicer 0 rises at 200 ps (T_CK)
Bp1   p1s  0  V = {vdd}*ckw(time, 616.67e-12)
Bp2   p2s  0  V = {vdd}*ckw(time, 1033.33e-12)
Bp3   p3s  0  V = {vdd}*ckw(time, 1450e-12)
Rp0   p0s  p0  1k                                 $ div2q latch node
Rp1   p1s  p1  1k
Rp2   p2s  p2  1k
Rp3   p3s  p3  1k
Xb0   p0   sck0  vdd_ip 0  ckbuf
Xb1   p1   sck1  vdd_ip 0  ckbuf
Xb2   p2   sck2  vdd_ip 0  ckbuf
Xb3   p3   sck3  vdd_ip 0  ckbuf
Cw_sck0 sck0 0 10f                                $ rx_lat4to8's clock inputs
Cw_sck1 sck1 0 10f
Cw_sck2 sck2 0 10f
Cw_sck3 sck3 0 10f

*------------------------------------------------------------------------------
* slicers, each loaded by a rx_lat4to8 input
*------------------------------------------------------------------------------
Xs0   sum ref0 sck0 q0 qb0 vdd_ip 0 slicer_sa
Xs1   sum ref1 sck1 q1 qb1 vdd_ip 0 slicer_sa
Xs2   sum ref2 sck2 q2 qb2 vdd_ip 0 slicer_sa
Xs3   sum ref3 sck3 q3 qb3 vdd_ip 0 slicer_sa
XLP0  qx0 q0 vdd_ip vdd_ip sg13_lv_pmos w=2u l=0.13u ng=1   $ rx_lat4to8 input stand-in
XLN0  qx0 q0 0      0      sg13_lv_nmos w=1u l=0.13u ng=1
XLP1  qx1 q1 vdd_ip vdd_ip sg13_lv_pmos w=2u l=0.13u ng=1
XLN1  qx1 q1 0      0      sg13_lv_nmos w=1u l=0.13u ng=1
XLP2  qx2 q2 vdd_ip vdd_ip sg13_lv_pmos w=2u l=0.13u ng=1
XLN2  qx2 q2 0      0      sg13_lv_nmos w=1u l=0.13u ng=1
XLP3  qx3 q3 vdd_ip vdd_ip sg13_lv_pmos w=2u l=0.13u ng=1
XLN3  qx3 q3 0      0      sg13_lv_nmos w=1u l=0.13u ng=1
Cw_q0 q0 0 5f                                     $ estimated wire to rx_lat4to8, 50 um of M2
Cw_q1 q1 0 5f
Cw_q2 q2 0 5f
Cw_q3 q3 0 5f

.endif

.option klu
.end
