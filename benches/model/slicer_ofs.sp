*==============================================================================
* slicer_ofs.sp  four slicers on sum, each against its own reference
*==============================================================================
.include header.spice
.include cells.spice

*------------------------------------------------------------------------------
* timing and levels
*------------------------------------------------------------------------------
* Reference k sits x_k above the common mode; the caller bisects x_k until slicer
* k's fourth decision turns (the 0.57 pF reference settles from its kicks in ~4
* periods; the second decision moved by several mV): there the offset is x_k.
.param ui   = 416.667p
.param tclk = 1n
.param cm   = {0.625*vdd}        $ the lane's common mode at sum
.csparam tclk = {tclk}

*------------------------------------------------------------------------------
* sum through the hybrid's 1 kohm; the four phases through ckbuf, 1 UI apart
*------------------------------------------------------------------------------
vd     vdd   0  {vdd}
vs     vss   0  0
vsum   sums  0  {cm}
Rsum   sums  sum  1k               $ hybrid arms in parallel
Cw_sum sum   vss  15f              $ hybrid's estimated wire
Vck0   cks0   0  PULSE(0 {vdd} {tclk+0*ui} 30p 30p {2*ui-30p} {4*ui})
Rck0   cks0   ckin0  50
Xb0    ckin0  sck0  vdd vss  ckbuf
vrf0   rfs0   0  {cm+@X0@}
Rrf0   rfs0   rf0  2.5k               $ refgen tap source
XCr0   rf0    vss  cap_cmim  w=19.5u l=19.5u   $ refgen's 0.57 pF
Xs0    sum  rf0  sck0  q0 qb0  vdd vss  slicer_sa
Cq0    q0     vss  5f                 $ rx_lat4to8's input and wire
Vck1   cks1   0  PULSE(0 {vdd} {tclk+1*ui} 30p 30p {2*ui-30p} {4*ui})
Rck1   cks1   ckin1  50
Xb1    ckin1  sck1  vdd vss  ckbuf
vrf1   rfs1   0  {cm+@X1@}
Rrf1   rfs1   rf1  2.5k               $ refgen tap source
XCr1   rf1    vss  cap_cmim  w=19.5u l=19.5u   $ refgen's 0.57 pF
Xs1    sum  rf1  sck1  q1 qb1  vdd vss  slicer_sa
Cq1    q1     vss  5f                 $ rx_lat4to8's input and wire
Vck2   cks2   0  PULSE(0 {vdd} {tclk+2*ui} 30p 30p {2*ui-30p} {4*ui})
Rck2   cks2   ckin2  50
Xb2    ckin2  sck2  vdd vss  ckbuf
vrf2   rfs2   0  {cm+@X2@}
Rrf2   rfs2   rf2  2.5k               $ refgen tap source
XCr2   rf2    vss  cap_cmim  w=19.5u l=19.5u   $ refgen's 0.57 pF
Xs2    sum  rf2  sck2  q2 qb2  vdd vss  slicer_sa
Cq2    q2     vss  5f                 $ rx_lat4to8's input and wire
Vck3   cks3   0  PULSE(0 {vdd} {tclk+3*ui} 30p 30p {2*ui-30p} {4*ui})
Rck3   cks3   ckin3  50
Xb3    ckin3  sck3  vdd vss  ckbuf
vrf3   rfs3   0  {cm+@X3@}
Rrf3   rfs3   rf3  2.5k               $ refgen tap source
XCr3   rf3    vss  cap_cmim  w=19.5u l=19.5u   $ refgen's 0.57 pF
Xs3    sum  rf3  sck3  q3 qb3  vdd vss  slicer_sa
Cq3    q3     vss  5f                 $ rx_lat4to8's input and wire

.ic v(q0)=0 v(qb0)={vdd} v(q1)=0 v(qb1)={vdd} v(q2)=0 v(qb2)={vdd} v(q3)=0 v(qb3)={vdd}
.option klu
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 5p 8n 0 5p
wrdata ofs.dat v(sck0) v(q0) v(sck1) v(q1) v(sck2) v(q2) v(sck3) v(q3)
echo "tclk_s = $&tclk"
.endc
.end
