ckdly bench: delay per thermometer code, span, monotonicity, duty, power
.include header.spice
.include cells.spice

* Code under test: t0..t(code-1) high (changed by alterparam in .control).
.param code=0
.param tper=833.333p

* Supplies: the block's own (power is measured on it), the bench's drivers, the stand-in loads.
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Vld vld 0 {vdd}

* Clock in: complementary 1.2 GHz pulses, 40 ps edges, into inverters sized like
* ckrx's output stage (Wn=2u, Wp=3.4u), so ckdly sees real edges and real drive.
* ck rises first at ~0.25 ns; before that the chains sit static (ck low). At
* high codes the first pulses are swallowed at start-up (up to ~5 ns at ss), so
* edges are taken from input rise 9 on (see the delay's unwrapping below).
Vpa pa 0 PULSE({vdd} 0 0.2n 40p 40p 376.667p {tper})
Vpb pb 0 PULSE(0 {vdd} 0.2n 40p 40p 376.667p {tper})
XDNA ck pa 0 0 sg13_lv_nmos w=2u l=0.13u
XDPA ck pa vdrv vdrv sg13_lv_pmos w=3.4u l=0.13u
XDNB ckb pb 0 0 sg13_lv_nmos w=2u l=0.13u
XDPB ckb pb vdrv vdrv sg13_lv_pmos w=3.4u l=0.13u
Cwa ck 0 5f    $ estimated wire from ckrx, as in ckrx
Cwb ckb 0 5f

* Thermometer code lines: static levels through 1 kohm (register output stand-in).
Vt0  s0  0 {code>0  ? vdd : 0}
Vt1  s1  0 {code>1  ? vdd : 0}
Vt2  s2  0 {code>2  ? vdd : 0}
Vt3  s3  0 {code>3  ? vdd : 0}
Vt4  s4  0 {code>4  ? vdd : 0}
Vt5  s5  0 {code>5  ? vdd : 0}
Vt6  s6  0 {code>6  ? vdd : 0}
Vt7  s7  0 {code>7  ? vdd : 0}
Vt8  s8  0 {code>8  ? vdd : 0}
Vt9  s9  0 {code>9  ? vdd : 0}
Vt10 s10 0 {code>10 ? vdd : 0}
Vt11 s11 0 {code>11 ? vdd : 0}
Vt12 s12 0 {code>12 ? vdd : 0}
Vt13 s13 0 {code>13 ? vdd : 0}
Vt14 s14 0 {code>14 ? vdd : 0}
Rt0  s0  t0  1k
Rt1  s1  t1  1k
Rt2  s2  t2  1k
Rt3  s3  t3  1k
Rt4  s4  t4  1k
Rt5  s5  t5  1k
Rt6  s6  t6  1k
Rt7  s7  t7  1k
Rt8  s8  t8  1k
Rt9  s9  t9  1k
Rt10 s10 t10 1k
Rt11 s11 t11 1k
Rt12 s12 t12 1k
Rt13 s13 t13 1k
Rt14 s14 t14 1k

XDUT ck ckb t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 ck_d ckb_d vdd 0 ckdly

* Next stage: div2q is not in circuits/ yet; its stand-in input per output is
* 10 fF plus an inverter Wp=2u/Wn=1u (the plan's figure).
Cla ck_d 0 10f
XLNA la ck_d 0 0 sg13_lv_nmos w=1u l=0.13u
XLPA la ck_d vld vld sg13_lv_pmos w=2u l=0.13u
Clb ckb_d 0 10f
XLNB lb ckb_d 0 0 sg13_lv_nmos w=1u l=0.13u
XLPB lb ckb_d vld vld sg13_lv_pmos w=2u l=0.13u
Cla2 la 0 2f
Clb2 lb 0 2f

* time step: 10 ps cap, KLU (doc/blocks/clock_rx.md, time step)
.option klu
.control
set num_threads=1
let ncode = 16
let dly = vector(16)
let dty = vector(16)
let pwr = vector(16)
let c = 0
while c < ncode
  alterparam code = $&c
  reset
  tran 10p 9.6n 0 10p
  let vmid = v(vdd)[0] / 2
  * known answer on the bench's own input: period 833.3 ps and 50% duty
  meas tran ti5 when v(ck)=$&vmid rise=8 > /dev/null
  meas tran ti6 when v(ck)=$&vmid rise=9 > /dev/null
  meas tran tif6 when v(ck)=$&vmid fall=1 td=$&ti6 > /dev/null
  * output: the first ck_d rise after input rise 9 (ti6), its fall and the next rise, its fall and the next rise
  meas tran to when v(ck_d)=$&vmid rise=1 td=$&ti6 > /dev/null
  meas tran tof when v(ck_d)=$&vmid fall=1 td=$&to > /dev/null
  meas tran to2 when v(ck_d)=$&vmid rise=1 td=$&tof > /dev/null
  meas tran ivdd avg i(vdd) from=6n to=9.3333n > /dev/null
  if (ti6 - ti5 < 831p) | (ti6 - ti5 > 835p)
    echo "error: input period check failed (code $&c)"
    quit 1
  end
  if abs((tif6 - ti6) / (ti6 - ti5) - 0.5) > 0.01
    echo "error: input duty check failed (code $&c)"
    quit 1
  end
  if (to < ti6) | (tof < to) | (to2 < tof) | (to2 - to < 800p) | (to2 - to > 866p)
    echo "error: output edges missing or out of order (code $&c)"
    quit 1
  end
  * raw delay is modulo one period; code 0 takes the counted edge (no load, so
  * the first pulse is not swallowed); code n takes the multiple of the period
  * nearest to code n-1 (steps are far below half a period)
  let raw = (to - ti6) * 1e12
  let tper_ps = (ti6 - ti5) * 1e12
  if c = 0
    * output rise 9 counted from the start (the chains sit static before it)
    meas tran tc6 when v(ck_d)=$&vmid rise=9 > /dev/null
    let dly[c] = (tc6 - ti6) * 1e12
    let m = (dly[c] - raw) / tper_ps
    if (abs(m - floor(m + 0.5)) > 0.01) | (m < -0.01)
      echo "error: code 0 counted edge is not a whole period from the raw one"
      quit 1
    end
  else
    let m = floor((dly[c - 1] - raw) / tper_ps + 0.5)
    let dly[c] = raw + m * tper_ps
  end
  let dty[c] = ((tof - to) / (to2 - to) - 0.5) * 100
  let pwr[c] = -ivdd * v(vdd)[0] * 1e3
  let c = c + 1
end
let k = 0
while k < ncode
  let dk = dly[k]
  let uk = dty[k]
  if k < 10
    echo "delay_code0{$&k}_ps = $&dk"
  else
    echo "delay_code{$&k}_ps = $&dk"
  end
  let k = k + 1
end
let d0 = dly[0]
let d15 = dly[15]
let span = d15 - d0
let spanui = span / 416.667
let stepmax = 0
let stepmin = 1e6
let dutymax = 0
let k = 1
while k < ncode
  let st = dly[k] - dly[k - 1]
  if st > stepmax
    let stepmax = st
  end
  if st < stepmin
    let stepmin = st
  end
  let k = k + 1
end
let k = 0
while k < ncode
  if abs(dty[k]) > dutymax
    let dutymax = abs(dty[k])
  end
  let k = k + 1
end
let mono = 0
if stepmin > 0
  let mono = 1
end
let du0 = dty[0]
let du15 = dty[15]
let p0 = pwr[0]
let p15 = pwr[15]
echo "delay_code0_ps = $&d0"
echo "delay_code15_ps = $&d15"
echo "delay_span_ps = $&span"
echo "delay_span_ui = $&spanui"
echo "delay_step_max_ps = $&stepmax"
echo "delay_step_min_ps = $&stepmin"
echo "monotonic = $&mono"
echo "duty_err_code0_pct = $&du0"
echo "duty_err_code15_pct = $&du15"
echo "duty_err_worst_pct = $&dutymax"
echo "power_code0_mw = $&p0"
echo "power_code15_mw = $&p15"
.endc
.end
