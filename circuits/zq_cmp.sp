*==============================================================================
* zq_cmp.sp  calibration comparator against VDD/2, swappable inputs
*==============================================================================
.subckt zq_cmp zq zqm sel swap clk q vdd vss

*------------------------------------------------------------------------------
* control complements
*------------------------------------------------------------------------------
XSP   selb  sel   vdd vdd  sg13_lv_pmos  w=0.60u l=0.13u ng=1 ad=0.1140p as=0.1140p pd=0.980u ps=0.980u  $ static, minimum but for two TG gates
XSN   selb  sel   vss vss  sg13_lv_nmos  w=0.30u l=0.13u ng=1 ad=0.0570p as=0.0570p pd=0.680u ps=0.680u
XWP   swapb swap  vdd vdd  sg13_lv_pmos  w=0.60u l=0.13u ng=1 ad=0.1140p as=0.1140p pd=0.980u ps=0.980u  $ static, four TG gates
XWN   swapb swap  vss vss  sg13_lv_nmos  w=0.30u l=0.13u ng=1 ad=0.0570p as=0.0570p pd=0.680u ps=0.680u

*------------------------------------------------------------------------------
* input mux: zq (sel = 0) or zqm (sel = 1) onto x
*------------------------------------------------------------------------------
* At mid-rail each device has only ~0.57 V of gate drive at ss: slow, but it charges
* 200 fF long before the next clock at 37.5 MHz.
XM0N  zq    selb  x   vss  sg13_lv_nmos  w=2.00u l=0.13u ng=2 ad=0.3800p as=0.3800p pd=2.760u ps=2.760u  $ TG sel = 0, NMOS
XM0P  zq    sel   x   vdd  sg13_lv_pmos  w=4.00u l=0.13u ng=2 ad=0.7600p as=0.7600p pd=4.760u ps=4.760u  $ TG sel = 0, PMOS at twice the width
XM1N  zqm   sel   x   vss  sg13_lv_nmos  w=2.00u l=0.13u ng=2 ad=0.3800p as=0.3800p pd=2.760u ps=2.760u  $ TG sel = 1, as XM0N
XM1P  zqm   selb  x   vdd  sg13_lv_pmos  w=4.00u l=0.13u ng=2 ad=0.7600p as=0.7600p pd=4.760u ps=4.760u

*------------------------------------------------------------------------------
* reference VDD/2: rppd divider, decoupled
*------------------------------------------------------------------------------
* Eight equal units, four a side (common centroid in layout): only the ratio matters.
XRU1  vdd   r1    vss  rppd  w=2.00u l=15.34u b=0  $ 2 kohm unit, 2 um wide for matching; 16 kohm in all, 75 uA
XRU2  r1    r2    vss  rppd  w=2.00u l=15.34u b=0
XRU3  r2    r3    vss  rppd  w=2.00u l=15.34u b=0
XRU4  r3    vh    vss  rppd  w=2.00u l=15.34u b=0
XRL1  vh    r4    vss  rppd  w=2.00u l=15.34u b=0
XRL2  r4    r5    vss  rppd  w=2.00u l=15.34u b=0
XRL3  r5    r6    vss  rppd  w=2.00u l=15.34u b=0
XRL4  r6    vss   vss  rppd  w=2.00u l=15.34u b=0
* vh must recover from the slicer's reset kick within the 13 ns before the next decision,
* or the trip moves the same way with either swap: 4 kohm with 1 pF (tau 4 ns) leaves
* +0.5 mV on vh at the decision; 40 kohm moved the trip by +2.5 mV.
XCH   vh    vss   cap_cmim  w=25.0u l=25.0u  $ ~1 pF: the kick's step on vh stays small; tau 4 ns with the divider

*------------------------------------------------------------------------------
* swap crossbar: swap = 0 gives ip = x, in = vh; swap = 1 gives ip = vh, in = x
*------------------------------------------------------------------------------
XS0N  x     swapb ip  vss  sg13_lv_nmos  w=2.00u l=0.13u ng=2 ad=0.3800p as=0.3800p pd=2.760u ps=2.760u  $ the four TGs equal, so either input sees the same path
XS0P  x     swap  ip  vdd  sg13_lv_pmos  w=4.00u l=0.13u ng=2 ad=0.7600p as=0.7600p pd=4.760u ps=4.760u
XS1N  vh    swapb in  vss  sg13_lv_nmos  w=2.00u l=0.13u ng=2 ad=0.3800p as=0.3800p pd=2.760u ps=2.760u
XS1P  vh    swap  in  vdd  sg13_lv_pmos  w=4.00u l=0.13u ng=2 ad=0.7600p as=0.7600p pd=4.760u ps=4.760u
XS2N  vh    swap  ip  vss  sg13_lv_nmos  w=2.00u l=0.13u ng=2 ad=0.3800p as=0.3800p pd=2.760u ps=2.760u
XS2P  vh    swapb ip  vdd  sg13_lv_pmos  w=4.00u l=0.13u ng=2 ad=0.7600p as=0.7600p pd=4.760u ps=4.760u
XS3N  x     swap  in  vss  sg13_lv_nmos  w=2.00u l=0.13u ng=2 ad=0.3800p as=0.3800p pd=2.760u ps=2.760u
XS3P  x     swapb in  vdd  sg13_lv_pmos  w=4.00u l=0.13u ng=2 ad=0.7600p as=0.7600p pd=4.760u ps=4.760u

*------------------------------------------------------------------------------
* clock buffer and comparator
*------------------------------------------------------------------------------
XK1P  ckb   clk   vdd vdd  sg13_lv_pmos  w=1.00u l=0.13u ng=1 ad=0.1900p as=0.1900p pd=1.380u ps=1.380u  $ ~2 fF on the logic's clock line
XK1N  ckb   clk   vss vss  sg13_lv_nmos  w=0.50u l=0.13u ng=1 ad=0.0950p as=0.0950p pd=0.880u ps=0.880u
XK2P  ck    ckb   vdd vdd  sg13_lv_pmos  w=4.00u l=0.13u ng=2 ad=0.7600p as=0.7600p pd=4.760u ps=4.760u  $ drives the slicer's tail and resets, ~12 fF: the lane's ckbuf edge
XK2N  ck    ckb   vss vss  sg13_lv_nmos  w=2.00u l=0.13u ng=2 ad=0.3800p as=0.3800p pd=2.760u ps=2.760u
* Bare gates behind the TGs took the slicer's kick unequally (in one TG from vh's 1 pF,
* ip two TGs and the pad away): the trip moved ~30 mV with either swap, since it follows x.
XCIP  ip    vss   cap_cmim  w=11.5u l=11.5u  $ 200 fF: the kick lands on equal caps on both inputs, common mode
XCIN  in    vss   cap_cmim  w=11.5u l=11.5u  $ as XCIP
XSA   ip in ck qi qbi vdd vss  slicer_sa                                                                  $ the receiver's StrongARM and SR latch: q held between clocks

*------------------------------------------------------------------------------
* output
*------------------------------------------------------------------------------
XOP   q     qbi   vdd vdd  sg13_lv_pmos  w=2.00u l=0.13u ng=2 ad=0.3800p as=0.3800p pd=2.760u ps=2.760u  $ q = not qb: drives the wire to the logic
XON   q     qbi   vss vss  sg13_lv_nmos  w=1.00u l=0.13u ng=1 ad=0.1900p as=0.1900p pd=1.380u ps=1.380u

*------------------------------------------------------------------------------
* estimated wire loads
*------------------------------------------------------------------------------
Cw_x    x    vss  2f  $ mux to crossbar
Cw_ip   ip   vss  1f  $ crossbar to the slicer's inputs, kept equal
Cw_in   in   vss  1f
Cw_vh   vh   vss  2f  $ divider tap to the crossbar
Cw_ck   ck   vss  3f  $ 30 um of M2 to the slicer
Cw_q    q    vss  5f  $ 50 um of M2 to the logic

.ends zq_cmp
