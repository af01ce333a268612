rep_line bench: DC resistance to VDD at the nominal pull-up code, over the 32 echo-trim codes
* rep held at VDD/2 by an ideal bench source (rep sits between VDD/2 and VDD in use);
* R = (VDD - V(rep))/I. The pull-up code is found at the corner first, as calibration
* sets it: drv_sst through its predriver, pad at VDD/2 (as drv_sst's bench), code nearest
* 50 ohm (tt 21, ss 42, ff 8 at the locked corners), on static nets.
* Target at the nominal trim: 4 x (line's DC input resistance with the far 50 ohm)
* = 4 x (19.7 + 50) = 278.6 ohm (rep_line_fit's header: 4*Zin(0)); the legs alone R_legs
* = (VDD - V(b))/I, 190 ohm in rep_line_fit's fit.
* The trim code T (t0 = LSB) is one swept bench source decoded by bench B-sources.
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
.endc
.end
