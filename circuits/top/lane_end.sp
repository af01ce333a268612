*==============================================================================
* lane_end.sp  one end of the lane, assembled from the leaf blocks
*==============================================================================
* Not a leaf: signoff lists the leaf blocks in [library] cells and the lane's
* deck includes this file (a listed parent hides its children's layout).
.subckt lane_end pad ckpad_p ckpad_n
+ d0 d1 d2 d3 d4 d5 d6 d7 ck300 ck300b ck0 ck90 ck180 ck270
+ pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 t0 t1 t2 t3 t4
+ c0_0 c0_1 c0_2 c0_3 c0_4 c0_5 c1_0 c1_1 c1_2 c1_3 c1_4 c1_5
+ c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 c3_0 c3_1 c3_2 c3_3 c3_4 c3_5
+ k0 k1 k2 k3 k4 k5 k6 k7 k8 k9 k10 k11 k12 k13 k14
+ q0 q1 q2 q3 q4 q5 q6 q7 rck300 rck150 phq vdd vss

*------------------------------------------------------------------------------
* transmit
*------------------------------------------------------------------------------
Xlat   d0 d1 d2 d3 d4 d5 d6 d7 ck300 ck300b ck0 ck90 ck180 ck270 m0 m1 m2 m3 vdd vss  tx_lat8to4
Xmux   m0 m1 m2 m3 ck0 ck90 ck180 ck270 mo mob vdd vss                              mux4_ea
Xpd    mo pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5
+      gp0 gp1 gp2 gp3 gp4 gp5 gp6 gn0 gn1 gn2 gn3 gn4 gn5 gn6 vdd vss               predrv
Cw_mo  mo     vss  5f    $ estimated wire, MUX out to predrv's input (~50 um of M2, as mux4_ea drew it before)
Cw_mob mob    vss  5f    $ estimated wire, MUX outb to predrv_rep's input, equal to out's
Xdrv   gp0 gp1 gp2 gp3 gp4 gp5 gp6 gn0 gn1 gn2 gn3 gn4 gn5 gn6 padc vdd vss          drv_sst
Xpad   pad padc vdd vss                                                             pad_io

*------------------------------------------------------------------------------
* replica
*------------------------------------------------------------------------------
Xpdr   mob pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5
+      rgp0 rgp1 rgp2 rgp3 rgp4 rgp5 rgp6 rgn0 rgn1 rgn2 rgn3 rgn4 rgn5 rgn6 vdd vss predrv_rep
Xdrr   rgp0 rgp1 rgp2 rgp3 rgp4 rgp5 rgp6 rgn0 rgn1 rgn2 rgn3 rgn4 rgn5 rgn6 rep vdd vss drv_rep
Xrl    rep t0 t1 t2 t3 t4 pu0 pu1 pu2 pu3 pu4 pu5 vdd vss                           rep_line

*------------------------------------------------------------------------------
* hybrid and receive
*------------------------------------------------------------------------------
Xhyb   padc rep sum vdd vss                                                         hybrid
Xref   c0_0 c0_1 c0_2 c0_3 c0_4 c0_5 c1_0 c1_1 c1_2 c1_3 c1_4 c1_5
+      c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 c3_0 c3_1 c3_2 c3_3 c3_4 c3_5
+      ref0 ref1 ref2 ref3 vdd vss                                                  refgen
Xs0    sum ref0 sck0 s0 s0b vdd vss                                                 slicer_sa
Xs1    sum ref1 sck1 s1 s1b vdd vss                                                 slicer_sa
Xs2    sum ref2 sck2 s2 s2b vdd vss                                                 slicer_sa
Xs3    sum ref3 sck3 s3 s3b vdd vss                                                 slicer_sa
Xrl48  s0 s1 s2 s3 sck0 sck1 sck2 sck3 rck300 q0 q1 q2 q3 q4 q5 q6 q7 vdd vss       rx_lat4to8

*------------------------------------------------------------------------------
* forwarded clock
*------------------------------------------------------------------------------
Xckp   ckpad_p ckp vdd vss                                                          pad_io
Xckn   ckpad_n ckn vdd vss                                                          pad_io
Xckrx  ckp ckn ck ckb vdd vss                                                       ckrx
Xdly   ck ckb k0 k1 k2 k3 k4 k5 k6 k7 k8 k9 k10 k11 k12 k13 k14 ckd ckdb vdd vss     ckdly
Xdq    ckd ckdb p0 p90 p180 p270 vdd vss                                            div2q
Xb0    p0 sck0 vdd vss                                                              ckbuf
Xb1    p90 sck1 vdd vss                                                             ckbuf
Xb2    p180 sck2 vdd vss                                                            ckbuf
Xb3    p270 sck3 vdd vss                                                            ckbuf
Xd300  p0 p180 rck300 rck300b vdd vss                                               div2
Xd150  rck300 rck300b rck150 rck150b vdd vss                                        div2
Xph    ckp ckn sck0 sck1 sck2 sck3 phq phqb vdd vss                                ckpd
Cw_phq     phq     vss  5f    $ estimated wire to the logic's synchroniser
Cw_rck300  rck300  vss  20f   $ estimated wire and the RTL's 300 MHz clock tree input
Cw_rck150  rck150  vss  30f   $ estimated wire and the RTL's 150 MHz clock tree input

.ends lane_end
