rep_line bench: DC resistance over the echo trim; rep's capacitance against a quarter of the pad side's
*==============================================================================
* rep_line.sp  replica line's resistance, trim and rep's capacitance
*==============================================================================
* rep held at VDD/2 by an ideal bench source (rep sits between VDD/2 and VDD in use);
* R = (VDD - V(rep))/I. The pull-up code is found at the corner first, as calibration
* sets it: drv_sst through its predriver, pad at VDD/2 (as drv_sst's bench), code nearest
* 50 ohm (tt 21, ss 42, ff 8 at the locked corners), on static nets.
* Target at the nominal trim: 4 x (line's DC input resistance with the far 50 ohm)
* = 4 x (19.7 + 50) = 278.6 ohm (rep_line_fit's header: 4*Zin(0)); the legs alone R_legs
* = (VDD - V(b))/I, 190 ohm in rep_line_fit's fit.
* The trim code T (t0 = LSB) is one swept bench source decoded by bench B-sources.
* Then, by .ac at the codes found (design review E2): rep's capacitance, Im(Y_rep -
* Y_line/4)/w, what rep carries beyond a quarter of the line's admittance, against a
* quarter of the pad side's, Im(Y_pad)/(4 w), at 1.2 and 2.4 GHz.
.include header.spice
.include cells.spice
.param rtarget = 278.6
vd vdd 0 {vdd}
vs vss 0 0
* pull-up code bits: set by the code search in .control
vpu0 pu0 0 0
vpu1 pu1 0 0
vpu2 pu2 0 0
vpu3 pu3 0 0
vpu4 pu4 0 0
vpu5 pu5 0 0
vtc tcode 0 0
Bt0 t0 0 V = {vdd}*(floor(V(tcode)/1+1e-3) - 2*floor(V(tcode)/2+1e-3))
Bt1 t1 0 V = {vdd}*(floor(V(tcode)/2+1e-3) - 2*floor(V(tcode)/4+1e-3))
Bt2 t2 0 V = {vdd}*(floor(V(tcode)/4+1e-3) - 2*floor(V(tcode)/8+1e-3))
Bt3 t3 0 V = {vdd}*(floor(V(tcode)/8+1e-3) - 2*floor(V(tcode)/16+1e-3))
Bt4 t4 0 V = {vdd}*(floor(V(tcode)/16+1e-3) - 2*floor(V(tcode)/32+1e-3))
XRL rep t0 t1 t2 t3 t4 pu0 pu1 pu2 pu3 pu4 pu5 vdd vss rep_line
vrep rep 0 {vdd/2}

*------------------------------------------------------------------------------
* capacitance: the pad side and rep, each held at VDD/2 by an ac bench source
*------------------------------------------------------------------------------
* Both drivers' pull-ups on at the code found (pull-up leg k on when pu_k = 1, base on,
* pull-downs off), rep_line at the trim found. Each hybrid arm's other end held at VDD/2.
Bgp0 gp0 0 V = {vdd} - V(pu0)
Bgp1 gp1 0 V = {vdd} - V(pu1)
Bgp2 gp2 0 V = {vdd} - V(pu2)
Bgp3 gp3 0 V = {vdd} - V(pu3)
Bgp4 gp4 0 V = {vdd} - V(pu4)
Bgp5 gp5 0 V = {vdd} - V(pu5)
vgp6 gp6 0 0
vgn  gn  0 0
* pad side: pad_io, drv_sst, its hybrid arm
vpad  pad  0 dc {vdd/2} ac 1
XPIO  pad  core vdd vss pad_io
XDS   gp0 gp1 gp2 gp3 gp4 gp5 gp6 gn gn gn gn gn gn gn core vdd vss drv_sst
XHP   core hr sump vdd vss hybrid
vhr   hr   0 {vdd/2}
* rep: drv_rep, rep_line, its hybrid arm
vrac  repac 0 dc {vdd/2} ac 1
XDR   gp0 gp1 gp2 gp3 gp4 gp5 gp6 gn gn gn gn gn gn gn repac vdd vss drv_rep
XRLA  repac t0 t1 t2 t3 t4 pu0 pu1 pu2 pu3 pu4 pu5 vdd vss rep_line
XHR   hp repac sumr vdd vss hybrid
vhp   hp   0 {vdd/2}
* the line as rep_line copies it: the channel, far die 50 ohm // 200 fF
vch   chin 0 dc 0 ac 1
XCH   chin chout 0 channel
RF    chout 0 50
CF    chout 0 200f
.control
*------------------------------------------------------------------------------
* pull-up code search: a second, DC-only circuit (drv_sst's bench, pull-up side)
*------------------------------------------------------------------------------
circbyline rep_line bench: pull-up code search
circbyline .include header.spice
circbyline .include cells.spice
circbyline vd vdd 0 {vdd}
circbyline vs vss 0 0
circbyline vcode code 0 0
circbyline Bc0 c0 0 V = {vdd}*(floor(V(code)/1+1e-3) - 2*floor(V(code)/2+1e-3))
circbyline Bc1 c1 0 V = {vdd}*(floor(V(code)/2+1e-3) - 2*floor(V(code)/4+1e-3))
circbyline Bc2 c2 0 V = {vdd}*(floor(V(code)/4+1e-3) - 2*floor(V(code)/8+1e-3))
circbyline Bc3 c3 0 V = {vdd}*(floor(V(code)/8+1e-3) - 2*floor(V(code)/16+1e-3))
circbyline Bc4 c4 0 V = {vdd}*(floor(V(code)/16+1e-3) - 2*floor(V(code)/32+1e-3))
circbyline Bc5 c5 0 V = {vdd}*(floor(V(code)/32+1e-3) - 2*floor(V(code)/64+1e-3))
circbyline XSPU inu vss vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
circbyline XSNU inu vss vss vss sg13_lv_nmos w=2u l=0.13u ng=1
circbyline XPDU inu c0 c1 c2 c3 c4 c5 vss vss vss vss vss vss gpu0 gpu1 gpu2 gpu3 gpu4 gpu5 gpu6 gnu0 gnu1 gnu2 gnu3 gnu4 gnu5 gnu6 vdd vss predrv
circbyline XDRU gpu0 gpu1 gpu2 gpu3 gpu4 gpu5 gpu6 gnu0 gnu1 gnu2 gnu3 gnu4 gnu5 gnu6 padu vdd vss drv_sst
circbyline vpadu padu 0 {vdd/2}
circbyline .end
dc vcode 0 63 1
let vdv = v(vdd)[0]
* an `if` on a missing vector takes its else branch: the guard is written that way round
if (vdv >= 1.0)
  echo "code search: supply $&vdv V"
else
  echo "error: no supply in the code search"
  quit 1
end
if (v(c5)[63] < 0.9*vdv) | (v(c0)[63] < 0.9*vdv) | (v(c5)[0] > 0.1) | (v(c3)[8] < 0.9*vdv) | (v(c2)[8] > 0.1)
  echo "error: code search decode"
  quit 1
end
let rpu = (vdv - v(padu))/i(vpadu)
if (rpu[0] < 20) | (rpu[0] > 1000) | (rpu[63] >= rpu[0])
  echo "error: code search: pull-up impedance out of sense (or not falling with the code)"
  quit 1
end
let bpu = 0
let c = 0
while c < 64
  if abs(rpu[c] - 50) < abs(rpu[bpu] - 50)
    let bpu = c
  end
  let c = c + 1
end
let x = rpu[bpu]
echo "code search: pull-up code $&bpu, $&x ohm"
set pu_found = "$&bpu"
setcirc 2
let k = 0
while k < 6
  let b = vdv*(floor(bpu/(2^k)+1e-3) - 2*floor(bpu/(2^(k+1))+1e-3))
  alter vpu$&k dc = $&b
  let k = k + 1
end
*------------------------------------------------------------------------------
* trim sweep at that code
*------------------------------------------------------------------------------
dc vtc 0 31 1
let vdv = v(vdd)[0]
if (vdv < 1.0)
  echo "error: no supply"
  quit 1
end
if (v(t4)[31] < 0.9*vdv) | (v(t0)[30] > 0.1) | (v(t1)[2] < 0.9*vdv)
  echo "error: trim code decode"
  quit 1
end
let cur = i(vrep)
let r = (vdv - v(rep))/cur
let rl = (vdv - v(xrl.b))/cur
if (r[0] < 100) | (r[0] > 1000) | (r[31] <= r[0])
  echo "error: rep_line resistance out of sense (or not rising with the trim code)"
  quit 1
end
let best = 0
let smax = 0
let nmono = 0
let c = 0
while c < 32
  if abs(r[c] - 278.6) < abs(r[best] - 278.6)
    let best = c
  end
  if c < 31
    let d = r[c+1] - r[c]
    if d <= 0
      let nmono = nmono + 1
    end
    if d/r[c] > smax
      let smax = d/r[c]
    end
  end
  let c = c + 1
end
let pc = 0
let pc = v(pu0)[0]/vdv + 2*v(pu1)[0]/vdv + 4*v(pu2)[0]/vdv + 8*v(pu3)[0]/vdv + 16*v(pu4)[0]/vdv + 32*v(pu5)[0]/vdv
if abs(pc - $pu_found) > 0.01
  echo "error: the pull-up code nets do not hold the code found"
  quit 1
end
echo "pu_code = $&pc"
let x = r[best]
echo "r_rep_line_ohm = $&x"
echo "trim_code = $&best"
let x = rl[best]
echo "r_legs_ohm = $&x"
let x = r[0]
echo "r_rep_line_t0_ohm = $&x"
let x = r[31]
echo "r_rep_line_t31_ohm = $&x"
let x = 100*(rl[15]/rl[0] - 1)
echo "legs_g_t0_pct = $&x"
let x = 100*(rl[15]/rl[31] - 1)
echo "legs_g_t31_pct = $&x"
let x = 100*smax
echo "trim_step_max_pct = $&x"
echo "trim_nonmonotonic_steps = $&nmono"
print r rl
*------------------------------------------------------------------------------
* capacitances at the codes found
*------------------------------------------------------------------------------
set trim_found = "$&best"
alter vtc dc = $&best
op
let vo = v(vdd)
let tc = v(t0)/vo + 2*v(t1)/vo + 4*v(t2)/vo + 8*v(t3)/vo + 16*v(t4)/vo
let pc = v(pu0)/vo + 2*v(pu1)/vo + 4*v(pu2)/vo + 8*v(pu3)/vo + 16*v(pu4)/vo + 32*v(pu5)/vo
if (abs(tc - $trim_found) > 0.01) | (abs(pc - $pu_found) > 0.01)
  echo "error: the code nets do not hold the codes found at the ac run"
  quit 1
end
ac lin 3 1.2e9 2.4e9
let fr = real(frequency)
if (abs(fr[0] - 1.2e9) > 1) | (abs(fr[2] - 2.4e9) > 1)
  echo "error: ac frequencies"
  quit 1
end
let w = 2*pi*fr
let zl = abs(1/(-i(vch)))
let cpq = 1e15*imag(-i(vpad))/w/4
let crep = 1e15*imag(-i(vrac) + i(vch)/4)/w
if (zl[0] < 40) | (zl[0] > 100) | (zl[2] < 40) | (zl[2] > 100)
  echo "error: the line's input impedance out of range"
  quit 1
end
if (cpq[0] < 20) | (cpq[0] > 2000) | (cpq[2] < 20) | (cpq[2] > 2000)
  echo "error: the pad side's capacitance out of range"
  quit 1
end
if (crep[0] < 20) | (crep[0] > 2000) | (crep[2] < 20) | (crep[2] > 2000)
  echo "error: rep's capacitance out of range"
  quit 1
end
let x = crep[0]
echo "rep_c_ff = $&x"
let x = cpq[0]
echo "pad_side_quarter_c_ff = $&x"
let x = crep[0]/cpq[0]
echo "rep_c_ratio = $&x"
let x = crep[2]
echo "rep_c_2g4_ff = $&x"
let x = cpq[2]
echo "pad_side_quarter_c_2g4_ff = $&x"
let x = crep[2]/cpq[2]
echo "rep_c_2g4_ratio = $&x"
.endc
.end
