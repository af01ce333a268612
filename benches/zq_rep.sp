*==============================================================================
* zq_rep.sp bench  copy resistance against 4 x the driver's, every code
*==============================================================================
.include header.spice
.include cells.spice

* Each side held at VDD/2 by a bench source, R = V/I, as in the drv_sst bench.

vd    vdd  0  {vdd}
vs    vss  0  0
vzs   zsv  0  0                 $ zq_rep's own ground: the pull-down copy's current

*------------------------------------------------------------------------------
* code: one swept bench source, decoded to six static code nets
*------------------------------------------------------------------------------
vcode code 0 0
Bc0  c0 0 V = {vdd}*(floor(V(code)/1+1e-3)  - 2*floor(V(code)/2+1e-3))
Bc1  c1 0 V = {vdd}*(floor(V(code)/2+1e-3)  - 2*floor(V(code)/4+1e-3))
Bc2  c2 0 V = {vdd}*(floor(V(code)/4+1e-3)  - 2*floor(V(code)/8+1e-3))
Bc3  c3 0 V = {vdd}*(floor(V(code)/8+1e-3)  - 2*floor(V(code)/16+1e-3))
Bc4  c4 0 V = {vdd}*(floor(V(code)/16+1e-3) - 2*floor(V(code)/32+1e-3))
Bc5  c5 0 V = {vdd}*(floor(V(code)/32+1e-3) - 2*floor(V(code)/64+1e-3))
* the logic's register outputs: 1 kohm each to zq_rep's code pins
Rk0  c0 k0 1k
Rk1  c1 k1 1k
Rk2  c2 k2 1k
Rk3  c3 k3 1k
Rk4  c4 k4 1k
Rk5  c5 k5 1k

*------------------------------------------------------------------------------
* the driver at the same code (predrv with its input static)
*------------------------------------------------------------------------------
XSPU inu vss vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1   $ stand-in for the MUX output inverter
XSNU inu vss vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XSPD ind vdd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XSND ind vdd vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XPDU inu c0 c1 c2 c3 c4 c5 vss vss vss vss vss vss
+ gpu0 gpu1 gpu2 gpu3 gpu4 gpu5 gpu6 gnu0 gnu1 gnu2 gnu3 gnu4 gnu5 gnu6 vdd vss predrv
XDRU gpu0 gpu1 gpu2 gpu3 gpu4 gpu5 gpu6 gnu0 gnu1 gnu2 gnu3 gnu4 gnu5 gnu6 padu vdd vss drv_sst
XPDD ind vss vss vss vss vss vss c0 c1 c2 c3 c4 c5
+ gpd0 gpd1 gpd2 gpd3 gpd4 gpd5 gpd6 gnd0 gnd1 gnd2 gnd3 gnd4 gnd5 gnd6 vdd vss predrv
XDRD gpd0 gpd1 gpd2 gpd3 gpd4 gpd5 gpd6 gnd0 gnd1 gnd2 gnd3 gnd4 gnd5 gnd6 padd vdd vss drv_sst
vpadu padu 0 {vdd/2}
vpadd padd 0 {vdd/2}

*------------------------------------------------------------------------------
* zq_rep at pu = pd = code, loaded by zq_cmp
*------------------------------------------------------------------------------
XZQ  zq zqm k0 k1 k2 k3 k4 k5 k0 k1 k2 k3 k4 k5 vdd zsv zq_rep
XCMP zq zqm vss vss vss q vdd vss zq_cmp
vzq  zq  0 {vdd/2}
vzqm zqm 0 {vdd/2}

.control
dc vcode 0 63 1
let vdv = v(vdd)[0]
if (vdv < 1.0)
  echo "error: no supply"
  quit 1
end
if (v(c5)[63] < 0.9*vdv) | (v(c0)[63] < 0.9*vdv) | (v(c5)[0] > 0.1) | (v(c3)[8] < 0.9*vdv) | (v(c2)[8] > 0.1)
  echo "error: code decode"
  quit 1
end
let rdu = (vdv - v(padu))/i(vpadu)
let rdd = v(padd)/(-i(vpadd))
let rzu = (vdv - v(zq))/i(vzq)
let rzd = v(zqm)/i(vzs)
let rzb = (vdv - v(zqm))/(i(vzqm) + i(vzs))
* a missing, open or swapped side gives negative, infinite or inverted values
if (rzu[0] < 80) | (rzd[0] < 80) | (rzu[0] > 4000) | (rzd[0] > 4000) | (rdu[0] < 20) | (rdd[0] < 20)
  echo "error: code 0 resistance out of any sense"
  quit 1
end
if (rzu[63] >= rzu[0]) | (rzd[63] >= rzd[0]) | (rzb[63] >= rzb[0])
  echo "error: copy resistance does not fall with code"
  quit 1
end
let eu = 100*(rzu/(4*rdu) - 1)
let ed = 100*(rzd/(4*rdd) - 1)
let eb = 100*(rzb/rzu - 1)
let emax = 0
let ebmax = 0
let nmu = 0
let nmd = 0
let tc = -1
let c = 0
while c < 64
  if abs(eu[c]) > abs(emax)
    let emax = eu[c]
  end
  if abs(ed[c]) > abs(emax)
    let emax = ed[c]
  end
  if abs(eb[c]) > abs(ebmax)
    let ebmax = eb[c]
  end
  if c < 63
    if rzu[c+1] >= rzu[c]
      let nmu = nmu + 1
    end
    if rzd[c+1] >= rzd[c]
      let nmd = nmd + 1
    end
  end
  if (tc < 0) & (rzu[c] < 200)
    let tc = c
  end
  let c = c + 1
end
if tc < 0
  echo "error: the pull-up copy never reaches 200 ohm"
  quit 1
end
* pull-down trip against copy B at the pull-up trip code
let tdc = -1
let c = 0
while c < 64
  if (tdc < 0) & (rzd[c] < rzb[tc])
    let tdc = c
  end
  let c = c + 1
end
if tdc < 0
  echo "error: the pull-down copy never reaches the pull-up copy"
  quit 1
end
let r1 = rzu[0]
echo "zq_r_pu_code0_ohm = $&r1"
let r1 = rzu[32]
echo "zq_r_pu_code32_ohm = $&r1"
let r1 = rzu[63]
echo "zq_r_pu_code63_ohm = $&r1"
let r1 = rzd[0]
echo "zq_r_pd_code0_ohm = $&r1"
let r1 = rzd[32]
echo "zq_r_pd_code32_ohm = $&r1"
let r1 = rzd[63]
echo "zq_r_pd_code63_ohm = $&r1"
let r1 = eu[0]
echo "zq_ratio_err_pu_code0_pct = $&r1"
let r1 = eu[32]
echo "zq_ratio_err_pu_code32_pct = $&r1"
let r1 = eu[63]
echo "zq_ratio_err_pu_code63_pct = $&r1"
let r1 = ed[0]
echo "zq_ratio_err_pd_code0_pct = $&r1"
let r1 = ed[32]
echo "zq_ratio_err_pd_code32_pct = $&r1"
let r1 = ed[63]
echo "zq_ratio_err_pd_code63_pct = $&r1"
echo "zq_ratio_err_max_pct = $&emax"
echo "zq_copy_b_err_max_pct = $&ebmax"
echo "zq_pu_nonmonotonic_steps = $&nmu"
echo "zq_pd_nonmonotonic_steps = $&nmd"
echo "zq_dc_trip_pu_code = $&tc"
echo "zq_dc_trip_pd_code = $&tdc"
let r1 = rdu[tc]
echo "zq_dc_drv_r_pu_ohm = $&r1"
let r1 = rdd[tdc]
echo "zq_dc_drv_r_pd_ohm = $&r1"
print rzu rzd
.endc
.end
