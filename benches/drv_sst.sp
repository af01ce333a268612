drv_sst bench: pull-up and pull-down impedance over the 64 codes, pad held at VDD/2
* The driver's gates come from its real predriver (predrv) with `in` static, driven by
* a transistor stand-in of the MUX's output inverter (Wp=4u/Wn=2u). The pad is held at
* VDD/2 by an ideal bench source (vpad); R = V/I across the enabled side:
*   R_pu = (VDD - VDD/2)/I(pull-up), in high;  R_pd = (VDD/2)/I(pull-down), in low.
* Codes are bench sources at vdd or 0 (static nets). Nominal code = the code whose
* impedance is nearest 50 ohm. Step = worst |R(c) - R(c+1)| / R(c+1) over the code
* pairs with either impedance within 45..55 ohm.
.include header.spice
.include cells.spice

vd vdd 0 {vdd}
vs vss 0 0
* code: one swept bench source, decoded to the six code nets by bench B-sources (static rails)
vcode code 0 0
* copy U: pull-up side, in high (stand-in input low), pull-down code 0
XSPU inu vss vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1   $ stand-in for the MUX output inverter (plan: Wp=4u/Wn=2u)
XSNU inu vss vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* copy D: pull-down side, in low (stand-in input high), pull-up code 0
XSPD ind vdd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XSND ind vdd vss vss sg13_lv_nmos w=2u l=0.13u ng=1
Bc0 c0 0 V = {vdd}*(floor(V(code)/1+1e-3) - 2*floor(V(code)/2+1e-3))
Bc1 c1 0 V = {vdd}*(floor(V(code)/2+1e-3) - 2*floor(V(code)/4+1e-3))
Bc2 c2 0 V = {vdd}*(floor(V(code)/4+1e-3) - 2*floor(V(code)/8+1e-3))
Bc3 c3 0 V = {vdd}*(floor(V(code)/8+1e-3) - 2*floor(V(code)/16+1e-3))
Bc4 c4 0 V = {vdd}*(floor(V(code)/16+1e-3) - 2*floor(V(code)/32+1e-3))
Bc5 c5 0 V = {vdd}*(floor(V(code)/32+1e-3) - 2*floor(V(code)/64+1e-3))
XPDU inu c0 c1 c2 c3 c4 c5 vss vss vss vss vss vss
+ gpu0 gpu1 gpu2 gpu3 gpu4 gpu5 gpu6 gnu0 gnu1 gnu2 gnu3 gnu4 gnu5 gnu6 vdd vss predrv
XDRU gpu0 gpu1 gpu2 gpu3 gpu4 gpu5 gpu6 gnu0 gnu1 gnu2 gnu3 gnu4 gnu5 gnu6 padu vdd vss drv_sst
XPDD ind vss vss vss vss vss vss c0 c1 c2 c3 c4 c5
+ gpd0 gpd1 gpd2 gpd3 gpd4 gpd5 gpd6 gnd0 gnd1 gnd2 gnd3 gnd4 gnd5 gnd6 vdd vss predrv
XDRD gpd0 gpd1 gpd2 gpd3 gpd4 gpd5 gpd6 gnd0 gnd1 gnd2 gnd3 gnd4 gnd5 gnd6 padd vdd vss drv_sst
* pads held at VDD/2 through the bench's ammeters
vpadu padu 0 {vdd/2}
vpadd padd 0 {vdd/2}

.control
dc vcode 0 63 1
let vdv = v(vdd)[0]
if (vdv < 1.0)
  echo "error: no supply"
  quit 1
end
* the code decode must give code 63 all ones and code 0 all zeros
if (v(c5)[63] < 0.9*vdv) | (v(c0)[63] < 0.9*vdv) | (v(c5)[0] > 0.1) | (v(c3)[8] < 0.9*vdv) | (v(c2)[8] > 0.1)
  echo "error: code decode"
  quit 1
end
let rpu = (vdv - v(padu))/i(vpadu)
let rpd = v(padd)/(-i(vpadd))
* sanity: a missing or swapped side gives negative, infinite or inverted values
if (rpu[0] < 20) | (rpd[0] < 20) | (rpu[0] > 1000) | (rpd[0] > 1000)
  echo "error: code 0 impedance out of any sense"
  quit 1
end
if (rpu[63] >= rpu[0]) | (rpd[63] >= rpd[0])
  echo "error: impedance does not fall with code"
  quit 1
end
* nominal codes and steps
let bpu = 0
let bpd = 0
let spu = 0
let spd = 0
let npu = 0
let npd = 0
let c = 0
while c < 64
  if abs(rpu[c] - 50) < abs(rpu[bpu] - 50)
    let bpu = c
  end
  if abs(rpd[c] - 50) < abs(rpd[bpd] - 50)
    let bpd = c
  end
  if c < 63
    let d = rpu[c] - rpu[c+1]
    if d < 0
      let npu = npu + 1
    end
    if (abs(rpu[c]-50) <= 5) | (abs(rpu[c+1]-50) <= 5)
      if abs(d)/rpu[c+1] > spu
        let spu = abs(d)/rpu[c+1]
      end
    end
    let d = rpd[c] - rpd[c+1]
    if d < 0
      let npd = npd + 1
    end
    if (abs(rpd[c]-50) <= 5) | (abs(rpd[c+1]-50) <= 5)
      if abs(d)/rpd[c+1] > spd
        let spd = abs(d)/rpd[c+1]
      end
    end
  end
  let c = c + 1
end
let r1 = rpu[0]
echo "r_pu_code0_ohm = $&r1"
let r1 = rpu[63]
echo "r_pu_code63_ohm = $&r1"
let r1 = rpd[0]
echo "r_pd_code0_ohm = $&r1"
let r1 = rpd[63]
echo "r_pd_code63_ohm = $&r1"
let r1 = rpu[bpu]
echo "r_pu_ohm = $&r1"
let r1 = rpd[bpd]
echo "r_pd_ohm = $&r1"
echo "pu_code = $&bpu"
echo "pd_code = $&bpd"
let r1 = spu*100
echo "pu_step_max_pct = $&r1"
let r1 = spd*100
echo "pd_step_max_pct = $&r1"
echo "pu_nonmonotonic_steps = $&npu"
echo "pd_nonmonotonic_steps = $&npd"
print rpu
print rpd
.endc
.end
