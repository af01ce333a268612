*==============================================================================
* zq_rep.sp bench  copy resistance against 4 x the driver's, every code
*==============================================================================
.include header.spice
.include cells.spice

* Each side held at VDD/2 by a bench source, R = V/I, as in the drv_sst bench.

vd    vdd  0  {vdd}
vs    vss  0  0
vzs   zsv  0  0                 $ zq_rep's own ground: the pull-down copy's current
* the logic's zq_en, high for calibration (DC here: the edges are zq_cmp's bench's)
ven   ens  0  {vdd}
Ren   ens  en  1k                $ a register's output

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
XZQ  zq zqm k0 k1 k2 k3 k4 k5 k0 k1 k2 k3 k4 k5 en vdd zsv zq_rep
XCMP zq zqm vss vss vss q vdd vss zq_cmp
vzq  zq  0 {vdd/2}
vzqm zqm 0 {vdd/2}

*------------------------------------------------------------------------------
* a second zq_rep as in calibration, at the trip codes: its own supply, en high then low
*------------------------------------------------------------------------------
vmu   mcu  0  0                  $ pull-up code, set to the trip code after the sweep
vmd   mcd  0  0                  $ pull-down code, likewise
Bu0  mu0s 0 V = {vdd}*(floor(V(mcu)/1+1e-3)  - 2*floor(V(mcu)/2+1e-3))
Bu1  mu1s 0 V = {vdd}*(floor(V(mcu)/2+1e-3)  - 2*floor(V(mcu)/4+1e-3))
Bu2  mu2s 0 V = {vdd}*(floor(V(mcu)/4+1e-3)  - 2*floor(V(mcu)/8+1e-3))
Bu3  mu3s 0 V = {vdd}*(floor(V(mcu)/8+1e-3)  - 2*floor(V(mcu)/16+1e-3))
Bu4  mu4s 0 V = {vdd}*(floor(V(mcu)/16+1e-3) - 2*floor(V(mcu)/32+1e-3))
Bu5  mu5s 0 V = {vdd}*(floor(V(mcu)/32+1e-3) - 2*floor(V(mcu)/64+1e-3))
Bd0  md0s 0 V = {vdd}*(floor(V(mcd)/1+1e-3)  - 2*floor(V(mcd)/2+1e-3))
Bd1  md1s 0 V = {vdd}*(floor(V(mcd)/2+1e-3)  - 2*floor(V(mcd)/4+1e-3))
Bd2  md2s 0 V = {vdd}*(floor(V(mcd)/4+1e-3)  - 2*floor(V(mcd)/8+1e-3))
Bd3  md3s 0 V = {vdd}*(floor(V(mcd)/8+1e-3)  - 2*floor(V(mcd)/16+1e-3))
Bd4  md4s 0 V = {vdd}*(floor(V(mcd)/16+1e-3) - 2*floor(V(mcd)/32+1e-3))
Bd5  md5s 0 V = {vdd}*(floor(V(mcd)/32+1e-3) - 2*floor(V(mcd)/64+1e-3))
Rmu0 mu0s mu0 1k
Rmu1 mu1s mu1 1k
Rmu2 mu2s mu2 1k
Rmu3 mu3s mu3 1k
Rmu4 mu4s mu4 1k
Rmu5 mu5s mu5 1k
Rmd0 md0s md0 1k
Rmd1 md1s md1 1k
Rmd2 md2s md2 1k
Rmd3 md3s md3 1k
Rmd4 md4s md4 1k
Rmd5 md5s md5 1k
venm  enms 0  {vdd}
Renm  enms enm 1k
vdm   mvd  0  {vdd}              $ this zq_rep's own supply: its power
XZM  mzq mzqm mu0 mu1 mu2 mu3 mu4 mu5 md0 md1 md2 md3 md4 md5 enm mvd vss zq_rep
XPM  mzq mzqc vdd vss pad_io
Rbm  mzq 0 200                   $ off-die bench resistor, 4 x 50 ohm
XCM  mzqc mzqm vss vss vss qm vdd vss zq_cmp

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
let r1 = rzu[tc]
echo "zq_r_pu_trip_ohm = $&r1"
let r1 = rzd[tdc]
echo "zq_r_pd_trip_ohm = $&r1"
print rzu rzd

* the second zq_rep at the trip codes: power from its own supply, en high, then en low
alter vmu dc = $&tc
alter vmd dc = $&tdc
op
let mv = v(mvd)
let ph = -1e3*mv*i(vdm)
let vpin = 1e3*v(mzq)
if (ph < 1) | (vpin < 400*mv) | (vpin > 600*mv)
  echo "error: en high: the copy at the trip code is not on the calibration pin"
  quit 1
end
echo "zq_power_en_high_mw = $&ph"
echo "zq_pin_en_high_mv = $&vpin"
let ph_hold = ph
alter venm dc = 0
op
let pl = -1e6*v(mvd)*i(vdm)
if pl > 10*op1.ph_hold
  echo "error: en low: the copies still draw current"
  quit 1
end
echo "zq_power_en_low_uw = $&pl"
.endc
.end
