*==============================================================================
* drv_r.sp  driver and replica output resistance at every code
*==============================================================================
.include header.spice
.include cells.spice

*------------------------------------------------------------------------------
* supplies and the code
*------------------------------------------------------------------------------
vd     vdd   0  {vdd}
vs     vss   0  0
vcode  code  0  0
* Code nets: one swept bench source decoded to the six bits. Between whole codes the
* bits move linearly from code n's to code n+1's and the sweep takes half steps, so
* each point starts Newton near its answer (whole steps took gmin stepping at every
* code at ss). Only whole codes (bits at the rails) are read.
Bc0  c0  0  V = {vdd}*((1-(V(code)-floor(V(code)+1e-6)))*(floor((floor(V(code)+1e-6))/1+1e-3)-2*floor((floor(V(code)+1e-6))/2+1e-3)) + (V(code)-floor(V(code)+1e-6))*(floor((floor(V(code)+1e-6)+1)/1+1e-3)-2*floor((floor(V(code)+1e-6)+1)/2+1e-3)))
Bc1  c1  0  V = {vdd}*((1-(V(code)-floor(V(code)+1e-6)))*(floor((floor(V(code)+1e-6))/2+1e-3)-2*floor((floor(V(code)+1e-6))/4+1e-3)) + (V(code)-floor(V(code)+1e-6))*(floor((floor(V(code)+1e-6)+1)/2+1e-3)-2*floor((floor(V(code)+1e-6)+1)/4+1e-3)))
Bc2  c2  0  V = {vdd}*((1-(V(code)-floor(V(code)+1e-6)))*(floor((floor(V(code)+1e-6))/4+1e-3)-2*floor((floor(V(code)+1e-6))/8+1e-3)) + (V(code)-floor(V(code)+1e-6))*(floor((floor(V(code)+1e-6)+1)/4+1e-3)-2*floor((floor(V(code)+1e-6)+1)/8+1e-3)))
Bc3  c3  0  V = {vdd}*((1-(V(code)-floor(V(code)+1e-6)))*(floor((floor(V(code)+1e-6))/8+1e-3)-2*floor((floor(V(code)+1e-6))/16+1e-3)) + (V(code)-floor(V(code)+1e-6))*(floor((floor(V(code)+1e-6)+1)/8+1e-3)-2*floor((floor(V(code)+1e-6)+1)/16+1e-3)))
Bc4  c4  0  V = {vdd}*((1-(V(code)-floor(V(code)+1e-6)))*(floor((floor(V(code)+1e-6))/16+1e-3)-2*floor((floor(V(code)+1e-6))/32+1e-3)) + (V(code)-floor(V(code)+1e-6))*(floor((floor(V(code)+1e-6)+1)/16+1e-3)-2*floor((floor(V(code)+1e-6)+1)/32+1e-3)))
Bc5  c5  0  V = {vdd}*((1-(V(code)-floor(V(code)+1e-6)))*(floor((floor(V(code)+1e-6))/32+1e-3)-2*floor((floor(V(code)+1e-6))/64+1e-3)) + (V(code)-floor(V(code)+1e-6))*(floor((floor(V(code)+1e-6)+1)/32+1e-3)-2*floor((floor(V(code)+1e-6)+1)/64+1e-3)))

*------------------------------------------------------------------------------
* MUX output stand-ins: hi drives predrv in high, lo drives it low
*------------------------------------------------------------------------------
XSPH  hi  vss  vdd  vdd  sg13_lv_pmos  w=4u  l=0.13u  ng=1   $ MUX output inverter (Wp 4u / Wn 2u)
XSNH  hi  vss  vss  vss  sg13_lv_nmos  w=2u  l=0.13u  ng=1
XSPL  lo  vdd  vdd  vdd  sg13_lv_pmos  w=4u  l=0.13u  ng=1
XSNL  lo  vdd  vss  vss  sg13_lv_nmos  w=2u  l=0.13u  ng=1

*------------------------------------------------------------------------------
* drv_sst: pull-up copy (in high, pd code 0), pull-down copy (in low, pu code 0)
*------------------------------------------------------------------------------
XPU  hi  c0 c1 c2 c3 c4 c5  vss vss vss vss vss vss
+    gu0 gu1 gu2 gu3 gu4 gu5 gu6  hu0 hu1 hu2 hu3 hu4 hu5 hu6  vdd vss  predrv
XDU  gu0 gu1 gu2 gu3 gu4 gu5 gu6  hu0 hu1 hu2 hu3 hu4 hu5 hu6  padu  vdd vss  drv_sst
XPD  lo  vss vss vss vss vss vss  c0 c1 c2 c3 c4 c5
+    gd0 gd1 gd2 gd3 gd4 gd5 gd6  hd0 hd1 hd2 hd3 hd4 hd5 hd6  vdd vss  predrv
XDD  gd0 gd1 gd2 gd3 gd4 gd5 gd6  hd0 hd1 hd2 hd3 hd4 hd5 hd6  padd  vdd vss  drv_sst
vpadu  padu  0  {vdd/2}
vpadd  padd  0  {vdd/2}

*------------------------------------------------------------------------------
* drv_rep: the same two copies through predrv_rep
*------------------------------------------------------------------------------
XRPU  hi  c0 c1 c2 c3 c4 c5  vss vss vss vss vss vss
+     ru0 ru1 ru2 ru3 ru4 ru5 ru6  su0 su1 su2 su3 su4 su5 su6  vdd vss  predrv_rep
XRDU  ru0 ru1 ru2 ru3 ru4 ru5 ru6  su0 su1 su2 su3 su4 su5 su6  repu  vdd vss  drv_rep
XRPD  lo  vss vss vss vss vss vss  c0 c1 c2 c3 c4 c5
+     rd0 rd1 rd2 rd3 rd4 rd5 rd6  sd0 sd1 sd2 sd3 sd4 sd5 sd6  vdd vss  predrv_rep
XRDD  rd0 rd1 rd2 rd3 rd4 rd5 rd6  sd0 sd1 sd2 sd3 sd4 sd5 sd6  repd  vdd vss  drv_rep
vrepu  repu  0  {vdd/2}
vrepd  repd  0  {vdd/2}

.option klu
.control
dc vcode 0 63 0.5
let vdv   = v(vdd)[0]
let r_pu  = (vdv - v(padu)) / i(vpadu)
let r_pd  = v(padd) / (-i(vpadd))
let r_rpu = (vdv - v(repu)) / i(vrepu)
let r_rpd = v(repd) / (-i(vrepd))
let bits  = v(c0)/vdv + 2*v(c1)/vdv + 4*v(c2)/vdv + 8*v(c3)/vdv + 16*v(c4)/vdv + 32*v(c5)/vdv
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata drv_r.dat bits r_pu r_pd r_rpu r_rpd
echo "vdd_v = $&vdv"
.endc
.end
