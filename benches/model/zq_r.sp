*==============================================================================
* zq_r.sp  zq_rep's pull-up and pull-down copies at every code
*==============================================================================
.include header.spice
.include cells.spice

*------------------------------------------------------------------------------
* supplies and the code (pull-up and pull-down codes swept together)
*------------------------------------------------------------------------------
vd     vdd   0  {vdd}
vs     vss   0  0
vcode  code  0  0
Bc0  c0  0  V = {vdd}*(floor(V(code)/1+1e-3) - 2*floor(V(code)/2+1e-3))
Bc1  c1  0  V = {vdd}*(floor(V(code)/2+1e-3) - 2*floor(V(code)/4+1e-3))
Bc2  c2  0  V = {vdd}*(floor(V(code)/4+1e-3) - 2*floor(V(code)/8+1e-3))
Bc3  c3  0  V = {vdd}*(floor(V(code)/8+1e-3) - 2*floor(V(code)/16+1e-3))
Bc4  c4  0  V = {vdd}*(floor(V(code)/16+1e-3) - 2*floor(V(code)/32+1e-3))
Bc5  c5  0  V = {vdd}*(floor(V(code)/32+1e-3) - 2*floor(V(code)/64+1e-3))

*------------------------------------------------------------------------------
* zq_rep, both pins held at VDD/2
*------------------------------------------------------------------------------
* zq carries the pull-up copy alone; zqm the pull-down copy and a second pull-up
* copy at the same code, whose current equals zq's.
XZQ    zq zqm  c0 c1 c2 c3 c4 c5  c0 c1 c2 c3 c4 c5  zq_en vdd vss  zq_rep
vzq    zq   0  {vdd/2}
vzqm   zqm  0  {vdd/2}
Ven    ens  0  {vdd}
Ren    ens  zq_en  1k                     $ the logic's zq_en, high for calibration

.option klu
.control
dc vcode 0 63 1
let vdv  = v(vdd)[0]
let i_pu = i(vzq)
let i_pd = i(vzq) - i(vzqm)
let r_pu = (vdv - v(zq)) / i_pu
let r_pd = v(zqm) / i_pd
let bits = v(c0)/vdv + 2*v(c1)/vdv + 4*v(c2)/vdv + 8*v(c3)/vdv + 16*v(c4)/vdv + 32*v(c5)/vdv
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata zq_r.dat bits r_pu r_pd
echo "vdd_v = $&vdv"
.endc
.end
