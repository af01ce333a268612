*==============================================================================
* step.sp  far step and four own steps at sum, one run
*==============================================================================
.include header.spice
.include cells.spice

*------------------------------------------------------------------------------
* timeline and codes
*------------------------------------------------------------------------------
* Frame zero at tf, the rising ck0 that launches the first own edge.  Events
* (model/extract.py, STEP_EVENTS), each on a rising ck0, far end first parked low:
*   tf         own rise, far low     recorded 12 UI: the own tail of every step
*   tf+12 UI   own fall, far low     4 UI
*   tf+16 UI   far source 0 -> vdd   12 UI, near parked low
*   tf+28 UI   own rise, far high    4 UI
*   tf+32 UI   own fall, far high    4 UI
.param ui     = 416.667p
.param tf     = {4.5*ui}
.param tend   = @TEND@
.param pucode = @PU@
.param pdcode = @PD@
.param tcode  = @TRIM@
.csparam tf   = {tf}
.csparam tend = {tend}

vd     vdd   0  {vdd}
vs     vss   0  0
vpu0  pu0  0  {vdd*(floor(pucode/1+1e-3)-2*floor(pucode/2+1e-3))}
vpu1  pu1  0  {vdd*(floor(pucode/2+1e-3)-2*floor(pucode/4+1e-3))}
vpu2  pu2  0  {vdd*(floor(pucode/4+1e-3)-2*floor(pucode/8+1e-3))}
vpu3  pu3  0  {vdd*(floor(pucode/8+1e-3)-2*floor(pucode/16+1e-3))}
vpu4  pu4  0  {vdd*(floor(pucode/16+1e-3)-2*floor(pucode/32+1e-3))}
vpu5  pu5  0  {vdd*(floor(pucode/32+1e-3)-2*floor(pucode/64+1e-3))}
vpd0  pd0  0  {vdd*(floor(pdcode/1+1e-3)-2*floor(pdcode/2+1e-3))}
vpd1  pd1  0  {vdd*(floor(pdcode/2+1e-3)-2*floor(pdcode/4+1e-3))}
vpd2  pd2  0  {vdd*(floor(pdcode/4+1e-3)-2*floor(pdcode/8+1e-3))}
vpd3  pd3  0  {vdd*(floor(pdcode/8+1e-3)-2*floor(pdcode/16+1e-3))}
vpd4  pd4  0  {vdd*(floor(pdcode/16+1e-3)-2*floor(pdcode/32+1e-3))}
vpd5  pd5  0  {vdd*(floor(pdcode/32+1e-3)-2*floor(pdcode/64+1e-3))}
vt0   t0   0  {vdd*(floor(tcode/1+1e-3)-2*floor(tcode/2+1e-3))}
vt1   t1   0  {vdd*(floor(tcode/2+1e-3)-2*floor(tcode/4+1e-3))}
vt2   t2   0  {vdd*(floor(tcode/4+1e-3)-2*floor(tcode/8+1e-3))}
vt3   t3   0  {vdd*(floor(tcode/8+1e-3)-2*floor(tcode/16+1e-3))}
vt4   t4   0  {vdd*(floor(tcode/16+1e-3)-2*floor(tcode/32+1e-3))}

*------------------------------------------------------------------------------
* near TX bench inputs: four phases through 50 ohm, data through 200 ohm
*------------------------------------------------------------------------------
* Each phase starts at its running level; ck_k rises at tf + k*UI (mod 4 UI).
* d_k changes mid-way between its windows, (k - 1.5) UI from an own event.
Vck0   ck0s  0  @CK0@
Vck1   ck1s  0  @CK1@
Vck2   ck2s  0  @CK2@
Vck3   ck3s  0  @CK3@
Rck0   ck0s  ck0    50
Rck1   ck1s  ck90   50
Rck2   ck2s  ck180  50
Rck3   ck3s  ck270  50
Vd0    d0s   0  @D0@
Vd1    d1s   0  @D1@
Vd2    d2s   0  @D2@
Vd3    d3s   0  @D3@
Rd0    d0s   d0  200                $ the latch array's output stage
Rd1    d1s   d1  200
Rd2    d2s   d2  200
Rd3    d3s   d3  200

*------------------------------------------------------------------------------
* near end: MUX, predrivers, driver and replica, rep_line, pad, hybrid
*------------------------------------------------------------------------------
Xmux   d0 d1 d2 d3  ck0 ck90 ck180 ck270  mo mob  vdd vss  mux4_ea
Xpd    mo   pu0 pu1 pu2 pu3 pu4 pu5  pd0 pd1 pd2 pd3 pd4 pd5
+      gp0 gp1 gp2 gp3 gp4 gp5 gp6  gn0 gn1 gn2 gn3 gn4 gn5 gn6  vdd vss  predrv
Xdrv   gp0 gp1 gp2 gp3 gp4 gp5 gp6  gn0 gn1 gn2 gn3 gn4 gn5 gn6  padc  vdd vss  drv_sst
Xpdr   mob  pu0 pu1 pu2 pu3 pu4 pu5  pd0 pd1 pd2 pd3 pd4 pd5
+      rgp0 rgp1 rgp2 rgp3 rgp4 rgp5 rgp6  rgn0 rgn1 rgn2 rgn3 rgn4 rgn5 rgn6  vdd vss  predrv_rep
Xdrr   rgp0 rgp1 rgp2 rgp3 rgp4 rgp5 rgp6  rgn0 rgn1 rgn2 rgn3 rgn4 rgn5 rgn6  rep  vdd vss  drv_rep
Xrl    rep  t0 t1 t2 t3 t4  pu0 pu1 pu2 pu3 pu4 pu5  vdd vss  rep_line
Xpad   pad  padc  vdd vss  pad_io
Xhyb   padc rep sum  vdd vss  hybrid
XSL    vss  sum  vss  vss  sg13_lv_nmos  w=16u l=0.2u ng=8   $ the four slicers' input gates (4 x 4u/0.2u), without their kick

*------------------------------------------------------------------------------
* channel and far die (bench)
*------------------------------------------------------------------------------
Xch    pad  farpad  vss  channel
Vfar   fsrc  0  @FAR@
Rfar   fsrc  farpad  50
Cfar   farpad  0  200f

* time step: 10 ps cap (doc/blocks/model.md, 2.4)
.option klu
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 10p $&tend 0 10p
wrdata step.dat v(sum) v(padc) v(rep)
echo "tf_s = $&tf"
.endc
.end
