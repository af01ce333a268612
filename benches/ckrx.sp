ckrx bench: duty, edges, delay, settling and power of the forwarded-clock receiver
.include header.spice
.include cells.spice

* Far clock (the specification's far die): each leg driven rail to rail through
* 50 ohm with 30 ps edges and 200 fF of far pad, complementary, 1.2 GHz; then the
* clock pair's model (channel_ck, 40 mm, 3 dB at 1.2 GHz) and the near pads
* (pad_io: ESD pair + pad metal, 200 fF each). The run starts from the DC
* operating point with ckp low and ckn high, so the coupling caps start 0.5 V
* apart from their running charge: the settling time below is from that state.
.param tper=833.333p

Vdd vdd 0 {vdd}
Vio vio 0 {vdd}
Vld vld 0 {vdd}

Vfp fp 0 PULSE(0 {vdd} 0.1n 30p 30p 386.667p {tper})
Vfn fn 0 PULSE({vdd} 0 0.1n 30p 30p 386.667p {tper})
Rfp fp farp 50
Rfn fn farn 50
Cfp farp 0 200f   $ far pad and ESD (bench, far die)
Cfn farn 0 200f
XCH farp farn padp padn 0 channel_ck
XPADP padp ckp vio 0 pad_io
XPADN padn ckn vio 0 pad_io

XDUT ckp ckn ck ckb vdd 0 ckrx

* Next stage: ckdly (the real block), at code 0; its outputs carry the div2q
* stand-in of the plan (10 fF plus an inverter Wp=2u/Wn=1u each).
XDLY ck ckb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 ck_d ckb_d vld 0 ckdly
Cla ck_d 0 10f
XLNA la ck_d 0 0 sg13_lv_nmos w=1u l=0.13u
XLPA la ck_d vld vld sg13_lv_pmos w=2u l=0.13u
Clb ckb_d 0 10f
XLNB lb ckb_d 0 0 sg13_lv_nmos w=1u l=0.13u
XLPB lb ckb_d vld vld sg13_lv_pmos w=2u l=0.13u

.control
set num_threads=1
tran 2p 14n
let vmid = v(vdd)[0] / 2
let vlo = v(vdd)[0] * 0.2
let vhi = v(vdd)[0] * 0.8
let vd = v(ckp) - v(ckn)
let ncyc = 14
* ck must toggle at all: a rise and a fall through mid-rail anywhere in the run
* (a failed meas leaves the preset -1)
let tr = -1
let tf = -1
meas tran tr when v(ck)=$&vmid rise=1 > /dev/null
meas tran tf when v(ck)=$&vmid fall=1 > /dev/null
if (tr < 0) | (tf < 0)
  echo "error: ck has no edges (no rise or no fall through mid-rail in the run)"
  quit 1
end
let dl = vector(14)
let du = vector(14)
let tc = vector(14)
* per cycle k: input differential rising crossing, then the first ck rise after
* it, its fall and the next rise
let k = 0
while k < ncyc
  let kk = k + 1
  let tin = -1
  let tr = -1
  let tf = -1
  let tr2 = -1
  meas tran tin when vd=0 rise=$&kk > /dev/null
  meas tran tr when v(ck)=$&vmid rise=1 td=$&tin > /dev/null
  meas tran tf when v(ck)=$&vmid fall=1 td=$&tr > /dev/null
  meas tran tr2 when v(ck)=$&vmid rise=1 td=$&tf > /dev/null
  if (tin < 0) | (tr < tin) | (tf < tr) | (tr2 < tf)
    echo "error: ck edges missing or out of order in cycle $&kk"
    quit 1
  end
  let tc[k] = tin
  let dl[k] = (tr - tin) * 1e12
  let du[k] = ((tf - tr) / (tr2 - tr) - 0.5) * 100
  let k = k + 1
end
* known answer on the input: period 833.3 ps and 50% duty (last full cycle)
meas tran ta when vd=0 rise=13 > /dev/null
meas tran tb when vd=0 rise=14 > /dev/null
meas tran tfa when vd=0 fall=1 td=$&ta > /dev/null
if (tb - ta < 831p) | (tb - ta > 835.6p)
  echo "error: input period check failed"
  quit 1
end
if abs((tfa - ta) / (tb - ta) - 0.5) > 0.005
  echo "error: input duty check failed"
  quit 1
end
* settled values: the last cycle; settling time: the start of the first cycle
* from which every later cycle is within 2 ps of delay and 0.5% of duty
let dfin = dl[ncyc - 1]
let ufin = du[ncyc - 1]
let tset = tc[0]
let k = 0
while k < ncyc
  if (abs(dl[k] - dfin) > 2) | (abs(du[k] - ufin) > 0.5)
    let tset = tc[k] + (tb - ta)
  end
  let k = k + 1
end
let tsetns = tset * 1e9
if tset > tc[ncyc - 3]
  echo "error: not settled within the run"
  quit 1
end
* ckb duty and the two outputs' crossing skew in the last cycle
meas tran tbr when v(ckb)=$&vmid rise=1 td=$&ta > /dev/null
meas tran tbf when v(ckb)=$&vmid fall=1 td=$&tbr > /dev/null
meas tran tbr2 when v(ckb)=$&vmid rise=1 td=$&tbf > /dev/null
let dub = ((tbf - tbr) / (tbr2 - tbr) - 0.5) * 100
* edges, 20-80%, last cycle
meas tran trise trig v(ck) val=$&vlo rise=1 td=$&ta targ v(ck) val=$&vhi rise=1 td=$&ta > /dev/null
meas tran tfall trig v(ck) val=$&vhi fall=1 td=$&ta targ v(ck) val=$&vlo fall=1 td=$&ta > /dev/null
meas tran ivdd avg i(vdd) from=10n to=13.3333n > /dev/null
let trps = trise * 1e12
let tfps = tfall * 1e12
let pmw = -ivdd * v(vdd)[0] * 1e3
let dmax = abs(ufin)
if abs(dub) > dmax
  let dmax = abs(dub)
end
echo "duty_err_ck_pct = $&ufin"
echo "duty_err_ckb_pct = $&dub"
echo "duty_err_worst_pct = $&dmax"
echo "ck_rise_20_80_ps = $&trps"
echo "ck_fall_80_20_ps = $&tfps"
echo "delay_in_to_ck_ps = $&dfin"
echo "settling_ns = $&tsetns"
echo "power_mw = $&pmw"
.endc
.end
