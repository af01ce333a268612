slicer_sa bench: offset, clk-to-q, resolution, power, input capacitance
.include header.spice
.include cells.spice

* The slicer under test (XS0) sits on `sum` with the three other slicers of the lane
* (XS1..XS3, clocked 1, 2 and 3 UI later), as in the receiver: at XS0's sampling
* instant XS2 resets, and the two kicks on `sum` largely cancel. A passive 45 fF in
* their place leaves XS0's own evaluation kick alone and shows a ~50 mV offset that
* the lane never has (see the block's failure notes).
* sum: a source through 1 kohm (the hybrid's two arms in parallel) and the hybrid's
* 15 fF of estimated wire; with the four slicer inputs that is ~60 fF in all.
* inn of each slicer = ref_k: a refgen tap through 2.5 kohm, 0.5 pF cap_cmim on it.
* Each slicer's clock: a 600 MHz pulse with 30 ps edges into a ckbuf stand-in
* (CMOS inverter Wp=4u/Wn=2u; the pulse is inverted, so clk0 rises at ~1 ns + n*T).
* q of each slicer drives a rx_lat4to8 input stand-in (inverter Wp=2u/Wn=1u) and 5 fF.
* The offset is found first (binary search, 6 runs of 3 cycles, input held still),
* then the inputs below are applied ABOUT the trip point, so the delay and resolution
* figures are those of the decision, not of the offset.

Vdd vdd 0 {vdd}
Vsl vsl 0 {vdd}                   $ XS0's own supply, for its power
Vck vck 0 {vdd}                   $ XS0's clock stand-in supply

* sum source: common mode + offset found (Vcmp), plus the test steps (Vdin, 30 ps edges,
* mid-way through XS0's reset); XS0's cycles see 0, 0, 0, 20, -20, 20, -20, 5, -5, 10, -10, 2, -2, 1, -1 mV
Vcmp srcp0 0 0.75
Vdin srcp srcp0 PWL(0.0p 0 5266.7p 0 5296.7p 0.02 6933.3p 0.02 6963.3p -0.02 8600.0p -0.02 8630.0p 0.02 10266.7p 0.02 10296.7p -0.02 11933.3p -0.02 11963.3p 0.005 13600.0p 0.005 13630.0p -0.005 15266.7p -0.005 15296.7p 0.01 16933.3p 0.01 16963.3p -0.01 18600.0p -0.01 18630.0p 0.002 20266.7p 0.002 20296.7p -0.002 21933.3p -0.002 21963.3p 0.001 23600.0p 0.001 23630.0p -0.001)
Rsum srcp sum 1k                  $ hybrid arms in parallel
Cw_sum sum 0 15f                  $ hybrid's estimated wire to the four slicers
Vref refs 0 0.75                  $ reference tap (altered with the common mode)
* slicer 0: clock 0 UI after XS0's
Vckin0 ckin0 0 PULSE({vdd} 0 1000.000p 30p 30p 803.333p 1666.667p)
XCKP0 clk0 ckin0 vck vck sg13_lv_pmos w=4u l=0.13u ng=2   $ ckbuf stand-in, PMOS
XCKN0 clk0 ckin0 0 0 sg13_lv_nmos w=2u l=0.13u ng=1   $ ckbuf stand-in, NMOS
Cw_clk0 clk0 0 5f                $ estimated wire, clock to one slicer
Rref0 refs inn0 2.5k            $ refgen tap source resistance
XCref0 inn0 0 cap_cmim w=18.2u l=18.2u   $ refgen's 0.5 pF on ref_0
XS0 sum inn0 clk0 q0 qb0 vsl 0 slicer_sa
XLP0 qx0 q0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1   $ rx_lat4to8 input stand-in
XLN0 qx0 q0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
Cw_q0 q0 0 5f                   $ estimated wire to rx_lat4to8, 50 um of M2
* slicer 1: clock 1 UI after XS0's
Vckin1 ckin1 0 PULSE({vdd} 0 1416.667p 30p 30p 803.333p 1666.667p)
XCKP1 clk1 ckin1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2   $ ckbuf stand-in, PMOS
XCKN1 clk1 ckin1 0 0 sg13_lv_nmos w=2u l=0.13u ng=1   $ ckbuf stand-in, NMOS
Cw_clk1 clk1 0 5f                $ estimated wire, clock to one slicer
Rref1 refs inn1 2.5k            $ refgen tap source resistance
XCref1 inn1 0 cap_cmim w=18.2u l=18.2u   $ refgen's 0.5 pF on ref_1
XS1 sum inn1 clk1 q1 qb1 vdd 0 slicer_sa
XLP1 qx1 q1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1   $ rx_lat4to8 input stand-in
XLN1 qx1 q1 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
Cw_q1 q1 0 5f                   $ estimated wire to rx_lat4to8, 50 um of M2
* slicer 2: clock 2 UI after XS0's
Vckin2 ckin2 0 PULSE({vdd} 0 1833.334p 30p 30p 803.333p 1666.667p)
XCKP2 clk2 ckin2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2   $ ckbuf stand-in, PMOS
XCKN2 clk2 ckin2 0 0 sg13_lv_nmos w=2u l=0.13u ng=1   $ ckbuf stand-in, NMOS
Cw_clk2 clk2 0 5f                $ estimated wire, clock to one slicer
Rref2 refs inn2 2.5k            $ refgen tap source resistance
XCref2 inn2 0 cap_cmim w=18.2u l=18.2u   $ refgen's 0.5 pF on ref_2
XS2 sum inn2 clk2 q2 qb2 vdd 0 slicer_sa
XLP2 qx2 q2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1   $ rx_lat4to8 input stand-in
XLN2 qx2 q2 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
Cw_q2 q2 0 5f                   $ estimated wire to rx_lat4to8, 50 um of M2
* slicer 3: clock 3 UI after XS0's
Vckin3 ckin3 0 PULSE({vdd} 0 2250.000p 30p 30p 803.333p 1666.667p)
XCKP3 clk3 ckin3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2   $ ckbuf stand-in, PMOS
XCKN3 clk3 ckin3 0 0 sg13_lv_nmos w=2u l=0.13u ng=1   $ ckbuf stand-in, NMOS
Cw_clk3 clk3 0 5f                $ estimated wire, clock to one slicer
Rref3 refs inn3 2.5k            $ refgen tap source resistance
XCref3 inn3 0 cap_cmim w=18.2u l=18.2u   $ refgen's 0.5 pF on ref_3
XS3 sum inn3 clk3 q3 qb3 vdd 0 slicer_sa
XLP3 qx3 q3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1   $ rx_lat4to8 input stand-in
XLN3 qx3 q3 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
Cw_q3 q3 0 5f                   $ estimated wire to rx_lat4to8, 50 um of M2

* Input capacitance: one more slicer whose inp is held by an ideal bench source at
* cm+20 mV; its input charge for a 10 mV step in the reset phase (before its 6th
* rise) and back in the evaluation phase (after its 7th decision), less the charge
* in the same window one period before (no step), gives C = dQ/dV in each phase.
Vcin cin0 refs PWL(0 0.02 8916.7p 0.02 8966.7p 0.03 11416.7p 0.03 11466.7p 0.02)
XCKPC clkc ckin0 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XCKNC clkc ckin0 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
Cw_clkc clkc 0 5f
Rrefc refs innc 2.5k
XCrefc innc 0 cap_cmim w=18.2u l=18.2u
XCIN cin0 innc clkc qc qbc vdd 0 slicer_sa
Cw_qc qc 0 5f

.control
set num_threads=1
let cms = vector(3)
let cms[0] = 0.75
let cms[1] = 0.55
let cms[2] = 0.95
let k = 0
while k lt 3
  let cmv = cms[k]
  alter vref dc = $&cmv
  * binary search of the trip point over +-64 mV, 6 steps (to 2 mV), input held
  let lo = -0.064
  let hi = 0.064
  let it = 0
  while it lt 6
    let mid = (lo+hi)/2
    let vs = cmv+mid
    alter vcmp dc = $&vs
    tran 2p 5.9167n
    meas tran vddv find v(vdd) at=0.5n
    let half = vddv/2
    meas tran tcs when v(clk0)=$&half rise=3
    let tcs2 = tcs + 0.8*1.66667e-09
    meas tran qs find v(q0) at=$&tcs2
    if qs gt half
      let hi = mid
    else
      let lo = mid
    end
    let it = it + 1
  end
  let vos = (lo+hi)/2
  if (vos lt -0.06) or (vos gt 0.06)
    echo "error: the trip point is outside the +-64 mV search"
    quit 1
  end
  let vosm = vos*1000
  if k eq 0
    echo "offset_sys_mv = $&vosm"
  end
  if k eq 1
    echo "offset_sys_cm055_mv = $&vosm"
  end
  if k eq 2
    echo "offset_sys_cm095_mv = $&vosm"
  end
  let vs = cmv+vos
  alter vcmp dc = $&vs
  if k eq 0
    tran 1p 26.0000n 0 2p
    meas tran vddv find v(vdd) at=0.5n
    let half = vddv/2
    let hi = vddv*0.9
    let lo = vddv*0.1
    let res = 1000
    * q is held by the SR latch: a cycle counts as decided only if q starts at the other
    * level, so that its edge exists; when the cycle before was not resolved, q may already
    * sit at this cycle's level and shows no decision.
    meas tran tc3 when v(clk0)=$&half rise=4
    let tw3 = tc3 - 30p
    let te3 = tc3 + 0.9*1.66667e-09
    meas tran qw3 find v(q0) at=$&tw3
    meas tran qe3 find v(q0) at=$&te3
    let ok3 = (qw3 lt lo) and (qe3 gt hi)
    if (qw3 gt hi)
      echo "note: +20 mV cycle: q already high before the clock, no edge: not resolved"
    end
    let d3 = 1
    if ok3
      meas tran tq3 when v(q0)=$&half rise=1 td=$&tw3
      let d3 = tq3 - tc3
    end
    let ok3 = ok3 and (d3 lt 0.9*1.66667e-09)
    meas tran tc4 when v(clk0)=$&half rise=5
    let tw4 = tc4 - 30p
    let te4 = tc4 + 0.9*1.66667e-09
    meas tran qw4 find v(q0) at=$&tw4
    meas tran qe4 find v(q0) at=$&te4
    let ok4 = (qw4 gt hi) and (qe4 lt lo)
    if (qw4 lt lo)
      echo "note: -20 mV cycle: q already low before the clock, no edge: not resolved"
    end
    let d4 = 1
    if ok4
      meas tran tq4 when v(q0)=$&half fall=1 td=$&tw4
      let d4 = tq4 - tc4
    end
    let ok4 = ok4 and (d4 lt 0.9*1.66667e-09)
    meas tran tc5 when v(clk0)=$&half rise=6
    let tw5 = tc5 - 30p
    let te5 = tc5 + 0.9*1.66667e-09
    meas tran qw5 find v(q0) at=$&tw5
    meas tran qe5 find v(q0) at=$&te5
    let ok5 = (qw5 lt lo) and (qe5 gt hi)
    if (qw5 gt hi)
      echo "note: +20 mV cycle: q already high before the clock, no edge: not resolved"
    end
    let d5 = 1
    if ok5
      meas tran tq5 when v(q0)=$&half rise=1 td=$&tw5
      let d5 = tq5 - tc5
    end
    let ok5 = ok5 and (d5 lt 0.9*1.66667e-09)
    meas tran tc6 when v(clk0)=$&half rise=7
    let tw6 = tc6 - 30p
    let te6 = tc6 + 0.9*1.66667e-09
    meas tran qw6 find v(q0) at=$&tw6
    meas tran qe6 find v(q0) at=$&te6
    let ok6 = (qw6 gt hi) and (qe6 lt lo)
    if (qw6 lt lo)
      echo "note: -20 mV cycle: q already low before the clock, no edge: not resolved"
    end
    let d6 = 1
    if ok6
      meas tran tq6 when v(q0)=$&half fall=1 td=$&tw6
      let d6 = tq6 - tc6
    end
    let ok6 = ok6 and (d6 lt 0.9*1.66667e-09)
    meas tran tc7 when v(clk0)=$&half rise=8
    let tw7 = tc7 - 30p
    let te7 = tc7 + 0.9*1.66667e-09
    meas tran qw7 find v(q0) at=$&tw7
    meas tran qe7 find v(q0) at=$&te7
    let ok7 = (qw7 lt lo) and (qe7 gt hi)
    if (qw7 gt hi)
      echo "note: +5 mV cycle: q already high before the clock, no edge: not resolved"
    end
    let d7 = 1
    if ok7
      meas tran tq7 when v(q0)=$&half rise=1 td=$&tw7
      let d7 = tq7 - tc7
    end
    let ok7 = ok7 and (d7 lt 0.9*1.66667e-09)
    meas tran tc8 when v(clk0)=$&half rise=9
    let tw8 = tc8 - 30p
    let te8 = tc8 + 0.9*1.66667e-09
    meas tran qw8 find v(q0) at=$&tw8
    meas tran qe8 find v(q0) at=$&te8
    let ok8 = (qw8 gt hi) and (qe8 lt lo)
    if (qw8 lt lo)
      echo "note: -5 mV cycle: q already low before the clock, no edge: not resolved"
    end
    let d8 = 1
    if ok8
      meas tran tq8 when v(q0)=$&half fall=1 td=$&tw8
      let d8 = tq8 - tc8
    end
    let ok8 = ok8 and (d8 lt 0.9*1.66667e-09)
    meas tran tc9 when v(clk0)=$&half rise=10
    let tw9 = tc9 - 30p
    let te9 = tc9 + 0.9*1.66667e-09
    meas tran qw9 find v(q0) at=$&tw9
    meas tran qe9 find v(q0) at=$&te9
    let ok9 = (qw9 lt lo) and (qe9 gt hi)
    if (qw9 gt hi)
      echo "note: +10 mV cycle: q already high before the clock, no edge: not resolved"
    end
    let d9 = 1
    if ok9
      meas tran tq9 when v(q0)=$&half rise=1 td=$&tw9
      let d9 = tq9 - tc9
    end
    let ok9 = ok9 and (d9 lt 0.9*1.66667e-09)
    meas tran tc10 when v(clk0)=$&half rise=11
    let tw10 = tc10 - 30p
    let te10 = tc10 + 0.9*1.66667e-09
    meas tran qw10 find v(q0) at=$&tw10
    meas tran qe10 find v(q0) at=$&te10
    let ok10 = (qw10 gt hi) and (qe10 lt lo)
    if (qw10 lt lo)
      echo "note: -10 mV cycle: q already low before the clock, no edge: not resolved"
    end
    let d10 = 1
    if ok10
      meas tran tq10 when v(q0)=$&half fall=1 td=$&tw10
      let d10 = tq10 - tc10
    end
    let ok10 = ok10 and (d10 lt 0.9*1.66667e-09)
    meas tran tc11 when v(clk0)=$&half rise=12
    let tw11 = tc11 - 30p
    let te11 = tc11 + 0.9*1.66667e-09
    meas tran qw11 find v(q0) at=$&tw11
    meas tran qe11 find v(q0) at=$&te11
    let ok11 = (qw11 lt lo) and (qe11 gt hi)
    if (qw11 gt hi)
      echo "note: +2 mV cycle: q already high before the clock, no edge: not resolved"
    end
    let d11 = 1
    if ok11
      meas tran tq11 when v(q0)=$&half rise=1 td=$&tw11
      let d11 = tq11 - tc11
    end
    let ok11 = ok11 and (d11 lt 0.9*1.66667e-09)
    meas tran tc12 when v(clk0)=$&half rise=13
    let tw12 = tc12 - 30p
    let te12 = tc12 + 0.9*1.66667e-09
    meas tran qw12 find v(q0) at=$&tw12
    meas tran qe12 find v(q0) at=$&te12
    let ok12 = (qw12 gt hi) and (qe12 lt lo)
    if (qw12 lt lo)
      echo "note: -2 mV cycle: q already low before the clock, no edge: not resolved"
    end
    let d12 = 1
    if ok12
      meas tran tq12 when v(q0)=$&half fall=1 td=$&tw12
      let d12 = tq12 - tc12
    end
    let ok12 = ok12 and (d12 lt 0.9*1.66667e-09)
    meas tran tc13 when v(clk0)=$&half rise=14
    let tw13 = tc13 - 30p
    let te13 = tc13 + 0.9*1.66667e-09
    meas tran qw13 find v(q0) at=$&tw13
    meas tran qe13 find v(q0) at=$&te13
    let ok13 = (qw13 lt lo) and (qe13 gt hi)
    if (qw13 gt hi)
      echo "note: +1 mV cycle: q already high before the clock, no edge: not resolved"
    end
    let d13 = 1
    if ok13
      meas tran tq13 when v(q0)=$&half rise=1 td=$&tw13
      let d13 = tq13 - tc13
    end
    let ok13 = ok13 and (d13 lt 0.9*1.66667e-09)
    meas tran tc14 when v(clk0)=$&half rise=15
    let tw14 = tc14 - 30p
    let te14 = tc14 + 0.9*1.66667e-09
    meas tran qw14 find v(q0) at=$&tw14
    meas tran qe14 find v(q0) at=$&te14
    let ok14 = (qw14 gt hi) and (qe14 lt lo)
    if (qw14 lt lo)
      echo "note: -1 mV cycle: q already low before the clock, no edge: not resolved"
    end
    let d14 = 1
    if ok14
      meas tran tq14 when v(q0)=$&half fall=1 td=$&tw14
      let d14 = tq14 - tc14
    end
    let ok14 = ok14 and (d14 lt 0.9*1.66667e-09)
    if ok5 and ok6
      if 20 lt res
        let res = 20
      end
    else
      echo "error: a +-20 mV input (about the trip point) was decided wrong or late"
      quit 1
    end
    if ok7 and ok8
      if 5 lt res
        let res = 5
      end
    else
      echo "error: a +-5 mV input (about the trip point) was decided wrong or late"
      quit 1
    end
    * the smallest amplitude with every larger one resolved (10 mV lies above 5 mV)
    if ok9 and ok10
      let res = 5
    else
      echo "error: a +-10 mV input (about the trip point) was decided wrong or late"
      quit 1
    end
    if ok11 and ok12
      let res = 2
      if ok13 and ok14
        let res = 1
      end
    end
    if res gt 999
      echo "error: no input amplitude was resolved"
      quit 1
    end
    if ok5
      let dp = d5*1e12
      echo "tclkq_p20_ps = $&dp"
    end
    if ok6
      let dp = d6*1e12
      echo "tclkq_m20_ps = $&dp"
    end
    if ok7
      let dp = d7*1e12
      echo "tclkq_p5_ps = $&dp"
    end
    if ok8
      let dp = d8*1e12
      echo "tclkq_m5_ps = $&dp"
    end
    if ok9
      let dp = d9*1e12
      echo "tclkq_p10_ps = $&dp"
    end
    if ok10
      let dp = d10*1e12
      echo "tclkq_m10_ps = $&dp"
    end
    if ok11
      let dp = d11*1e12
      echo "tclkq_p2_ps = $&dp"
    end
    if ok12
      let dp = d12*1e12
      echo "tclkq_m2_ps = $&dp"
    end
    if ok13
      let dp = d13*1e12
      echo "tclkq_p1_ps = $&dp"
    end
    if ok14
      let dp = d14*1e12
      echo "tclkq_m1_ps = $&dp"
    end
    echo "resolution_mv = $&res"
    meas tran isl avg i(vsl) from=9.3333n to=12.6667n
    meas tran ick avg i(vck) from=9.3333n to=12.6667n
    let psl = -isl*vddv*1e6
    let pck = -ick*vddv*1e6
    if psl lt 1
      echo "error: slicer power not measured"
      quit 1
    end
    echo "power_uw = $&psl"
    echo "clk_driver_power_uw = $&pck"
    meas tran qr1 integ i(vcin) from=8816.7p to=9216.7p
    meas tran qr0 integ i(vcin) from=7150.0p to=7550.0p
    meas tran qv1 integ i(vcin) from=11316.7p to=11716.7p
    meas tran qv0 integ i(vcin) from=9650.0p to=10050.0p
    let cinr = -(qr1-qr0)/0.01*1e15
    let cine = (qv1-qv0)/0.01*1e15
    let cina = (cinr+cine)/2
    if (cinr lt 0.5) or (cine lt 0.5) or (cinr gt 100) or (cine gt 100)
      echo "error: input capacitance measure out of any sane range"
      quit 1
    end
    echo "cin_reset_ff = $&cinr"
    echo "cin_eval_ff = $&cine"
    echo "cin_avg_ff = $&cina"
  end
  let k = k + 1
end
quit 0
.endc
.end
