*==============================================================================
* zq_cmp.sp bench  calibration trip codes, offset and clock-to-q
*==============================================================================
.include header.spice
.include cells.spice

* One comparator cycle a code at 37.5 MHz: codes change at k*T, the clock rises at
* k*T + T/2, q is read at k*T + 0.95*T. Run 1 sweeps pu (sel = 0), run 2 pd (sel = 1)
* with pu held at run 1's swap-0 trip code.

.param tcy = 26.6667n  tr = 100p  tck = 50p
vd    vdd   0  {vdd}
vs    vss   0  0

*------------------------------------------------------------------------------
* code counters (the logic's registers) and the clock
*------------------------------------------------------------------------------
Vu0  uc0 0 PULSE(0 {vdd} {tcy}    {tr} {tr} {tcy-tr}    {2*tcy})
Vu1  uc1 0 PULSE(0 {vdd} {2*tcy}  {tr} {tr} {2*tcy-tr}  {4*tcy})
Vu2  uc2 0 PULSE(0 {vdd} {4*tcy}  {tr} {tr} {4*tcy-tr}  {8*tcy})
Vu3  uc3 0 PULSE(0 {vdd} {8*tcy}  {tr} {tr} {8*tcy-tr}  {16*tcy})
Vu4  uc4 0 PULSE(0 {vdd} {16*tcy} {tr} {tr} {16*tcy-tr} {32*tcy})
Vu5  uc5 0 PULSE(0 {vdd} {32*tcy} {tr} {tr} {32*tcy-tr} {64*tcy})
Vd0  dc0 0 PULSE(0 {vdd} {tcy}    {tr} {tr} {tcy-tr}    {2*tcy})
Vd1  dc1 0 PULSE(0 {vdd} {2*tcy}  {tr} {tr} {2*tcy-tr}  {4*tcy})
Vd2  dc2 0 PULSE(0 {vdd} {4*tcy}  {tr} {tr} {4*tcy-tr}  {8*tcy})
Vd3  dc3 0 PULSE(0 {vdd} {8*tcy}  {tr} {tr} {8*tcy-tr}  {16*tcy})
Vd4  dc4 0 PULSE(0 {vdd} {16*tcy} {tr} {tr} {16*tcy-tr} {32*tcy})
Vd5  dc5 0 PULSE(0 {vdd} {32*tcy} {tr} {tr} {32*tcy-tr} {64*tcy})
Ru0  uc0 u0 1k
Ru1  uc1 u1 1k
Ru2  uc2 u2 1k
Ru3  uc3 u3 1k
Ru4  uc4 u4 1k
Ru5  uc5 u5 1k
Rd0  dc0 d0 1k
Rd1  dc1 d1 1k
Rd2  dc2 d2 1k
Rd3  dc3 d3 1k
Rd4  dc4 d4 1k
Rd5  dc5 d5 1k
Vck  cks 0 PULSE(0 {vdd} {tcy/2} {tck} {tck} {tcy/2-tck} {tcy})
Rck  cks clk 200
Cw_clk clk 0 10f                $ estimated wire, the logic's clock line
Vsel sel 0 0
* the logic's zq_en: up at T/8, 10 ns before the first strobe, then held
Ven  ens 0 PULSE(0 {vdd} {tcy/8} {tr} {tr} {80*tcy} {160*tcy})
Ren0 ens en0 1k
Ren1 ens en1 1k

*------------------------------------------------------------------------------
* calibration pins: zq_rep, the pad, the bench resistor, the comparator
*------------------------------------------------------------------------------
XZ0  zq0 zqm0 u0 u1 u2 u3 u4 u5 d0 d1 d2 d3 d4 d5 en0 vdd vss zq_rep
XP0  zq0 zqc0 vdd vss pad_io
Rb0  zq0 0 200                  $ off-die bench resistor, 4 x 50 ohm
XC0  zqc0 zqm0 sel vss clk q0 vdd vss zq_cmp
Cw_q0 q0 0 5f                   $ the logic's input and wire
XZ1  zq1 zqm1 u0 u1 u2 u3 u4 u5 d0 d1 d2 d3 d4 d5 en1 vdd vss zq_rep
XP1  zq1 zqc1 vdd vss pad_io
Rb1  zq1 0 200
XC1  zqc1 zqm1 sel vdd clk q1 vdd vss zq_cmp
Cw_q1 q1 0 5f

*------------------------------------------------------------------------------
* offset: pins ramped through VDD/2, 0.5 mV a cycle, from the pin's 100 ohm at the trip
*------------------------------------------------------------------------------
Vr2  rs2 0 PWL(0 {vdd/2-0.01625} {64*tcy} {vdd/2-0.016+0.0005*63.5})
Rr2  rs2 zr2 100
XP2  zr2 zrc2 vdd vss pad_io
XC2  zrc2 zrc2 vss vss clk q2 vdd vss zq_cmp
Cw_q2 q2 0 5f
Vr3  rs3 0 PWL(0 {vdd/2-0.01625} {64*tcy} {vdd/2-0.016+0.0005*63.5})
Rr3  rs3 zr3 100
XP3  zr3 zrc3 vdd vss pad_io
XC3  zrc3 zrc3 vss vdd clk q3 vdd vss zq_cmp
Cw_q3 q3 0 5f

*------------------------------------------------------------------------------
* the driver at the same codes, gates at the rails as predrv holds them in DC
*------------------------------------------------------------------------------
XGP0 gp0 u0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1   $ bench code inverters: gp_i = not pu_i
XGN0 gp0 u0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XGP1 gp1 u1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XGN1 gp1 u1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XGP2 gp2 u2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XGN2 gp2 u2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XGP3 gp3 u3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XGN3 gp3 u3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XGP4 gp4 u4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XGN4 gp4 u4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XGP5 gp5 u5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XGN5 gp5 u5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XHP0 hb0 d0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1   $ gn_i = pd_i, two inverters
XHN0 hb0 d0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XJP0 gn0 hb0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XJN0 gn0 hb0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XHP1 hb1 d1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XHN1 hb1 d1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XJP1 gn1 hb1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XJN1 gn1 hb1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XHP2 hb2 d2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XHN2 hb2 d2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XJP2 gn2 hb2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XJN2 gn2 hb2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XHP3 hb3 d3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XHN3 hb3 d3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XJP3 gn3 hb3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XJN3 gn3 hb3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XHP4 hb4 d4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XHN4 hb4 d4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XJP4 gn4 hb4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XJN4 gn4 hb4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XHP5 hb5 d5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XHN5 hb5 d5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XJP5 gn5 hb5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XJN5 gn5 hb5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* copy U: pull-up at pu, pull-down off; copy D: pull-down at pd, pull-up off
XDRU gp0 gp1 gp2 gp3 gp4 gp5 vss vss vss vss vss vss vss vss padu vdd vss drv_sst
XDRD vdd vdd vdd vdd vdd vdd vdd gn0 gn1 gn2 gn3 gn4 gn5 vdd padd vdd vss drv_sst
vpadu padu 0 {vdd/2}
vpadd padd 0 {vdd/2}

* Decisions of 1 mV on 0.6 V are at ngspice's default reltol (1e-3): with it the ramp's
* trip wandered over 3 mV at ss; 1e-4 and 1e-5 give the same trip within 0.1 mV.
.option reltol=1e-4 vntol=1e-7

.control
set num_threads=1
let tcy = 26.6667e-9
let tstop = 64*tcy
*------------------------------------------------------------------------------
* run 1: pull-up sweep
*------------------------------------------------------------------------------
tran 5p $&tstop 0 1n
meas tran vddv find v(vdd) at=1n
if vddv < 1.0
  echo "error: no supply"
  quit 1
end
let half = vddv/2
let q0v = vector(64)*0
let q1v = vector(64)*0
let q2v = vector(64)*0
let q3v = vector(64)*0
let k = 0
while k < 64
  let tk = (k + 0.95)*tcy
  let qa = -10
  let qb = -10
  let qc = -10
  let qd = -10
  meas tran qa find v(q0) at=$&tk
  meas tran qb find v(q1) at=$&tk
  meas tran qc find v(q2) at=$&tk
  meas tran qd find v(q3) at=$&tk
  if (qa < -1) | (qb < -1) | (qc < -1) | (qd < -1)
    echo "error: q not measured"
    quit 1
  end
  let q0v[k] = qa gt half
  let q1v[k] = qb gt half
  let q2v[k] = qc gt half
  let q3v[k] = qd gt half
  if (abs(qa - half) < 0.4*vddv) | (abs(qb - half) < 0.4*vddv) | (abs(qc - half) < 0.4*vddv) | (abs(qd - half) < 0.4*vddv)
    echo "error: q not at a logic level at cycle $&k"
    quit 1
  end
  let k = k + 1
end
* Near its trip the comparator's decision may toggle for an input within ~1 mV of it
* (the SR latch's and the kick's memory of the last decision): each sweep's trip is
* taken at its last flip (codes) or at the middle of its first and last flips (ramp),
* and the toggling zone is printed. Wrong end states are errors.
let tc0 = -1
let tc1 = -1
let tc2 = -1
let tc3 = -1
let fc2 = -1
let fc3 = -1
let nf0 = 0
let nf1 = 0
let k = 1
while k < 64
  if q0v[k] ne q0v[k-1]
    let nf0 = nf0 + 1
    let tc0 = k
  end
  if q1v[k] ne q1v[k-1]
    let nf1 = nf1 + 1
    let tc1 = k
  end
  if q2v[k] ne q2v[k-1]
    let tc2 = k
    if fc2 lt 0
      let fc2 = k
    end
  end
  if q3v[k] ne q3v[k-1]
    let tc3 = k
    if fc3 lt 0
      let fc3 = k
    end
  end
  let k = k + 1
end
if (q0v[0] ne 0) | (q0v[63] ne 1) | (q1v[0] ne 1) | (q1v[63] ne 0)
  echo "error: pull-up sweep: the comparator does not go from below to above VDD/2 (swap 0: 0 to 1, swap 1: 1 to 0)"
  quit 1
end
if (q2v[0] ne 0) | (q2v[63] ne 1) | (q3v[0] ne 1) | (q3v[63] ne 0)
  echo "error: ramp: the comparator does not go from below to above its trip (swap 0: 0 to 1, swap 1: 1 to 0)"
  quit 1
end
* the driver's pull-up at the trip code, and the pin's overdrive there
let tk = (tc0 + 0.95)*tcy
let ipu = -1
let vz0 = -1
meas tran ipu find i(vpadu) at=$&tk
meas tran vz0 find v(zq0) at=$&tk
if (ipu le 0) | (vz0 le 0)
  echo "error: the driver's current or the pin at the trip code not measured"
  quit 1
end
let rpu = half/ipu
let odz = (vz0 - half)*1000
* clock-to-q at the trip decision (pin above VDD/2 by odz mV) and at the ramp's trip
let tk = (tc0 + 0.5)*tcy - 1n
let tq0 = -1
meas tran tq0 when v(q0)=$&half rise=1 td=$&tk
let tcq0 = (tq0 - (tc0 + 0.5)*tcy - 25p)*1e12
let tk = (tc2 + 0.5)*tcy - 1n
let tq2 = -1
meas tran tq2 when v(q2)=$&half rise=1 td=$&tk
let tcq2 = (tq2 - (tc2 + 0.5)*tcy - 25p)*1e12
if (tcq0 le 0) | (tcq2 le 0) | (tcq0 ge 0.5*tcy*1e12) | (tcq2 ge 0.5*tcy*1e12)
  echo "error: clock-to-q not measured within the clock's high phase"
  quit 1
end
* offset: trip voltage of each ramp comparator, mid-way between its last two decisions
let vt2 = -16 + 0.5*((fc2 + tc2)/2 - 0.5)
let vt3 = -16 + 0.5*((fc3 + tc3)/2 - 0.5)
let zw2 = 0.5*(tc2 - fc2)
let zw3 = 0.5*(tc3 - fc3)
let vos = (vt2 - vt3)/2
let vres = (vt2 + vt3)/2
if (fc2 < 2) | (tc2 > 61) | (fc3 < 2) | (tc3 > 61)
  echo "error: offset outside the +-16 mV ramp"
  quit 1
end
echo "zq_trip_code = $&tc0"
echo "zq_trip_swap1_code = $&tc1"
echo "zq_drv_r_pu_at_trip_ohm = $&rpu"
let e = 100*(rpu/50 - 1)
echo "zq_drv_r_pu_err_pct = $&e"
echo "zq_pin_overdrive_at_trip_mv = $&odz"
echo "zq_cmp_tclkq_trip_ps = $&tcq0"
echo "zq_cmp_tclkq_ramp_ps = $&tcq2"
echo "zq_cmp_trip_swap0_mv = $&vt2"
echo "zq_cmp_trip_swap1_mv = $&vt3"
echo "zq_cmp_offset_mv = $&vos"
echo "zq_cmp_offset_after_swap_mv = $&vres"
echo "zq_cmp_toggle_zone_swap0_mv = $&zw2"
echo "zq_cmp_toggle_zone_swap1_mv = $&zw3"
echo "zq_trip_flips = $&nf0"
echo "zq_trip_flips_swap1 = $&nf1"
* decisions at VDD/2 -+ 2 mV (cycles 28 and 36)
let d = q2v[28]
echo "zq_cmp_q_swap0_m2mv = $&d"
let d = q2v[36]
echo "zq_cmp_q_swap0_p2mv = $&d"
let d = q3v[28]
echo "zq_cmp_q_swap1_m2mv = $&d"
let d = q3v[36]
echo "zq_cmp_q_swap1_p2mv = $&d"
*------------------------------------------------------------------------------
* run 2: pull-down sweep, pull-up held at the swap-0 trip code
*------------------------------------------------------------------------------
let b = tc0 - 2*floor(tc0/2)
let lv = b*vddv
alter @vu0[pulse] = [ $&lv $&lv 0 100p 100p 1u 2u ]
let b = floor(tc0/2) - 2*floor(tc0/4)
let lv = b*vddv
alter @vu1[pulse] = [ $&lv $&lv 0 100p 100p 1u 2u ]
let b = floor(tc0/4) - 2*floor(tc0/8)
let lv = b*vddv
alter @vu2[pulse] = [ $&lv $&lv 0 100p 100p 1u 2u ]
let b = floor(tc0/8) - 2*floor(tc0/16)
let lv = b*vddv
alter @vu3[pulse] = [ $&lv $&lv 0 100p 100p 1u 2u ]
let b = floor(tc0/16) - 2*floor(tc0/32)
let lv = b*vddv
alter @vu4[pulse] = [ $&lv $&lv 0 100p 100p 1u 2u ]
let b = floor(tc0/32) - 2*floor(tc0/64)
let lv = b*vddv
alter @vu5[pulse] = [ $&lv $&lv 0 100p 100p 1u 2u ]
alter vsel dc = $&vddv
tran 5p $&tstop 0 1n
meas tran vddv find v(vdd) at=1n
let half = vddv/2
let p0v = vector(64)*0
let p1v = vector(64)*0
let k = 0
while k < 64
  let tk = (k + 0.95)*tcy
  let qa = -10
  let qb = -10
  meas tran qa find v(q0) at=$&tk
  meas tran qb find v(q1) at=$&tk
  if (qa < -1) | (qb < -1)
    echo "error: q not measured"
    quit 1
  end
  if (abs(qa - half) < 0.4*vddv) | (abs(qb - half) < 0.4*vddv)
    echo "error: q not at a logic level at cycle $&k"
    quit 1
  end
  let p0v[k] = qa gt half
  let p1v[k] = qb gt half
  let k = k + 1
end
let dc0 = -1
let dc1 = -1
let nf0 = 0
let nf1 = 0
let k = 1
while k < 64
  if p0v[k] ne p0v[k-1]
    let nf0 = nf0 + 1
    let dc0 = k
  end
  if p1v[k] ne p1v[k-1]
    let nf1 = nf1 + 1
    let dc1 = k
  end
  let k = k + 1
end
if (p0v[0] ne 1) | (p0v[63] ne 0) | (p1v[0] ne 0) | (p1v[63] ne 1)
  echo "error: pull-down sweep: the comparator does not go from above to below VDD/2 (swap 0: 1 to 0, swap 1: 0 to 1)"
  quit 1
end
let tk = (dc0 + 0.95)*tcy
let ipd = 1
let vm0 = -1
meas tran ipd find i(vpadd) at=$&tk
meas tran vm0 find v(zqm0) at=$&tk
if (ipd ge 0) | (vm0 le 0)
  echo "error: the driver's current or zqm at the trip code not measured"
  quit 1
end
let rpd = -half/ipd
let odm = (vm0 - half)*1000
echo "zq_trip_pd_code = $&dc0"
echo "zq_trip_pd_swap1_code = $&dc1"
echo "zq_trip_pd_flips = $&nf0"
echo "zq_trip_pd_flips_swap1 = $&nf1"
echo "zq_drv_r_pd_at_trip_ohm = $&rpd"
let e = 100*(rpd/50 - 1)
echo "zq_drv_r_pd_err_pct = $&e"
echo "zq_pin_overdrive_at_trip_pd_mv = $&odm"
quit 0
.endc
.end
