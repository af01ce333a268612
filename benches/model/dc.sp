*==============================================================================
* dc.sp  rep_line, hybrid and channel at DC
*==============================================================================
.include header.spice
.include cells.spice
.param pucode = @PU@

*------------------------------------------------------------------------------
* supplies and swept codes
*------------------------------------------------------------------------------
vd     vdd    0  {vdd}
vs     vss    0  0
vcode  code   0  0
vtc    tcode  0  0
* Code nets: swept bench sources decoded to bits.
* The decode moves every bit from code n to n+1 linearly over the second half of
* each step and the sweep takes eighth steps: each point starts Newton next to its
* answer. Only whole codes (bits at the rails) are read.
Bc0  c0  0  V = {vdd}*((1-min(max(2*(V(code)-floor(V(code)+1e-6))-1,0),1))*(floor((floor(V(code)+1e-6))/1+1e-3)-2*floor((floor(V(code)+1e-6))/2+1e-3)) + min(max(2*(V(code)-floor(V(code)+1e-6))-1,0),1)*(floor((floor(V(code)+1e-6)+1)/1+1e-3)-2*floor((floor(V(code)+1e-6)+1)/2+1e-3)))
Bc1  c1  0  V = {vdd}*((1-min(max(2*(V(code)-floor(V(code)+1e-6))-1,0),1))*(floor((floor(V(code)+1e-6))/2+1e-3)-2*floor((floor(V(code)+1e-6))/4+1e-3)) + min(max(2*(V(code)-floor(V(code)+1e-6))-1,0),1)*(floor((floor(V(code)+1e-6)+1)/2+1e-3)-2*floor((floor(V(code)+1e-6)+1)/4+1e-3)))
Bc2  c2  0  V = {vdd}*((1-min(max(2*(V(code)-floor(V(code)+1e-6))-1,0),1))*(floor((floor(V(code)+1e-6))/4+1e-3)-2*floor((floor(V(code)+1e-6))/8+1e-3)) + min(max(2*(V(code)-floor(V(code)+1e-6))-1,0),1)*(floor((floor(V(code)+1e-6)+1)/4+1e-3)-2*floor((floor(V(code)+1e-6)+1)/8+1e-3)))
Bc3  c3  0  V = {vdd}*((1-min(max(2*(V(code)-floor(V(code)+1e-6))-1,0),1))*(floor((floor(V(code)+1e-6))/8+1e-3)-2*floor((floor(V(code)+1e-6))/16+1e-3)) + min(max(2*(V(code)-floor(V(code)+1e-6))-1,0),1)*(floor((floor(V(code)+1e-6)+1)/8+1e-3)-2*floor((floor(V(code)+1e-6)+1)/16+1e-3)))
Bc4  c4  0  V = {vdd}*((1-min(max(2*(V(code)-floor(V(code)+1e-6))-1,0),1))*(floor((floor(V(code)+1e-6))/16+1e-3)-2*floor((floor(V(code)+1e-6))/32+1e-3)) + min(max(2*(V(code)-floor(V(code)+1e-6))-1,0),1)*(floor((floor(V(code)+1e-6)+1)/16+1e-3)-2*floor((floor(V(code)+1e-6)+1)/32+1e-3)))
Bc5  c5  0  V = {vdd}*((1-min(max(2*(V(code)-floor(V(code)+1e-6))-1,0),1))*(floor((floor(V(code)+1e-6))/32+1e-3)-2*floor((floor(V(code)+1e-6))/64+1e-3)) + min(max(2*(V(code)-floor(V(code)+1e-6))-1,0),1)*(floor((floor(V(code)+1e-6)+1)/32+1e-3)-2*floor((floor(V(code)+1e-6)+1)/64+1e-3)))
Bt0  t0  0  V = {vdd}*((1-min(max(2*(V(tcode)-floor(V(tcode)+1e-6))-1,0),1))*(floor((floor(V(tcode)+1e-6))/1+1e-3)-2*floor((floor(V(tcode)+1e-6))/2+1e-3)) + min(max(2*(V(tcode)-floor(V(tcode)+1e-6))-1,0),1)*(floor((floor(V(tcode)+1e-6)+1)/1+1e-3)-2*floor((floor(V(tcode)+1e-6)+1)/2+1e-3)))
Bt1  t1  0  V = {vdd}*((1-min(max(2*(V(tcode)-floor(V(tcode)+1e-6))-1,0),1))*(floor((floor(V(tcode)+1e-6))/2+1e-3)-2*floor((floor(V(tcode)+1e-6))/4+1e-3)) + min(max(2*(V(tcode)-floor(V(tcode)+1e-6))-1,0),1)*(floor((floor(V(tcode)+1e-6)+1)/2+1e-3)-2*floor((floor(V(tcode)+1e-6)+1)/4+1e-3)))
Bt2  t2  0  V = {vdd}*((1-min(max(2*(V(tcode)-floor(V(tcode)+1e-6))-1,0),1))*(floor((floor(V(tcode)+1e-6))/4+1e-3)-2*floor((floor(V(tcode)+1e-6))/8+1e-3)) + min(max(2*(V(tcode)-floor(V(tcode)+1e-6))-1,0),1)*(floor((floor(V(tcode)+1e-6)+1)/4+1e-3)-2*floor((floor(V(tcode)+1e-6)+1)/8+1e-3)))
Bt3  t3  0  V = {vdd}*((1-min(max(2*(V(tcode)-floor(V(tcode)+1e-6))-1,0),1))*(floor((floor(V(tcode)+1e-6))/8+1e-3)-2*floor((floor(V(tcode)+1e-6))/16+1e-3)) + min(max(2*(V(tcode)-floor(V(tcode)+1e-6))-1,0),1)*(floor((floor(V(tcode)+1e-6)+1)/8+1e-3)-2*floor((floor(V(tcode)+1e-6)+1)/16+1e-3)))
Bt4  t4  0  V = {vdd}*((1-min(max(2*(V(tcode)-floor(V(tcode)+1e-6))-1,0),1))*(floor((floor(V(tcode)+1e-6))/16+1e-3)-2*floor((floor(V(tcode)+1e-6))/32+1e-3)) + min(max(2*(V(tcode)-floor(V(tcode)+1e-6))-1,0),1)*(floor((floor(V(tcode)+1e-6)+1)/16+1e-3)-2*floor((floor(V(tcode)+1e-6)+1)/32+1e-3)))
vp0  p0  0  {vdd*(floor(pucode/1+1e-3)  - 2*floor(pucode/2+1e-3))}
vp1  p1  0  {vdd*(floor(pucode/2+1e-3)  - 2*floor(pucode/4+1e-3))}
vp2  p2  0  {vdd*(floor(pucode/4+1e-3)  - 2*floor(pucode/8+1e-3))}
vp3  p3  0  {vdd*(floor(pucode/8+1e-3)  - 2*floor(pucode/16+1e-3))}
vp4  p4  0  {vdd*(floor(pucode/16+1e-3) - 2*floor(pucode/32+1e-3))}
vp5  p5  0  {vdd*(floor(pucode/32+1e-3) - 2*floor(pucode/64+1e-3))}

*------------------------------------------------------------------------------
* rep_line: legs over pu with every trim leg off; trim over T at the pu code
*------------------------------------------------------------------------------
XRL1  rl1  vdd vdd vdd vdd vdd  c0 c1 c2 c3 c4 c5  vdd vss  rep_line
XRL2  rl2  t0 t1 t2 t3 t4  p0 p1 p2 p3 p4 p5     vdd vss  rep_line
vrl1  rl1  0  {vdd/2}
vrl2  rl2  0  {vdd/2}

*------------------------------------------------------------------------------
* hybrid arms: pad at vdd, rep at 0, sum held at vdd/2
*------------------------------------------------------------------------------
vhp   hp   0  {vdd}
vhr   hr   0  0
vhs   hs   0  {vdd/2}
XHY   hp  hr  hs  vdd vss  hybrid

*------------------------------------------------------------------------------
* channel: 100 mV across, far end shorted through the ammeter
*------------------------------------------------------------------------------
vci   ci   0  0.1
vco   co   0  0
XCH   ci  co  vss  channel

.option klu
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
op
let vdv   = v(vdd)
let r_p   = (v(hp) - v(hs)) / (-i(vhp))
let r_r   = (v(hs) - v(hr)) / i(vhr)
let r_ch  = v(ci) / (-i(vci))
echo "vdd_v = $&vdv"
echo "r_p_ohm = $&r_p"
echo "r_r_ohm = $&r_r"
echo "r_line_dc_ohm = $&r_ch"
dc vcode 0 63 0.125
let vdv   = v(vdd)[0]
let g_leg = i(vrl1) / (vdv - v(xrl1.b))
let r_fit = (v(xrl1.b) - v(rl1)) / i(vrl1)
let bits  = v(c0)/vdv + 2*v(c1)/vdv + 4*v(c2)/vdv + 8*v(c3)/vdv + 16*v(c4)/vdv + 32*v(c5)/vdv
wrdata dc_code.dat bits g_leg r_fit
dc vtc 0 31 0.125
let vdv   = v(vdd)[0]
let g_all = i(vrl2) / (vdv - v(xrl2.b))
let tbits = v(t0)/vdv + 2*v(t1)/vdv + 4*v(t2)/vdv + 8*v(t3)/vdv + 16*v(t4)/vdv
let pbits = v(p0)/vdv + 2*v(p1)/vdv + 4*v(p2)/vdv + 8*v(p3)/vdv + 16*v(p4)/vdv + 32*v(p5)/vdv
wrdata dc_trim.dat tbits pbits g_all
.endc
.end
