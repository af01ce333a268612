div2 bench: 600 MHz -> 300 MHz -> 150 MHz chain, as in the RX clock tree
.include header.spice
.include cells.spice

* The 600 MHz input is p0/p180 of div2q, a latch node; stood in for by a
* transistor inverter of the div2q latch's drive with that node's other load
* (a ckbuf input and the loop, ~10 fF). Copies:
*   A: 600 MHz in, started from the DC operating point
*   B: 600 MHz in, started from forced states (.ic) of both dividers
*   D: 600 MHz in, the opposite forced states
*   C: 1.2 GHz in (twice the rate used: toggle margin), from the DC operating point

.subckt bench_src in out vdd vss
XP out in vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1  $ stand-in: div2q latch's stacked pull-up (1.6u+1.6u in series)
XN out in vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1  $ stand-in: div2q latch's stacked pull-down (0.8u+0.8u in series)
Cl out vss 10f                                      $ stand-in: the rest of the div2q output node (ckbuf input, loop, wire)
.ends bench_src

.subckt bench_chain ckin ckinb q300 q300b q150 q150b vdd vd300 vd150 vss
Xs1 ckin ck vdd vss bench_src
Xs2 ckinb ckb vdd vss bench_src
Cwck ck vss 1f     $ estimated wire, 10 um of M2 from div2q
Cwckb ckb vss 1f   $ estimated wire, 10 um of M2 from div2q
Xd300 ck ckb q300 q300b vd300 vss div2
Cw300 q300 vss 30f     $ estimated wire and inputs: ck300 to rx_lat4to8 and the logic
Cw300b q300b vss 2f    $ estimated wire, 20 um of M2 to the next div2
Xd150 q300 q300b q150 q150b vd150 vss div2
Cw150 q150 vss 30f     $ estimated wire and inputs: ck150 to the logic
Cw150b q150b vss 2f    $ estimated wire
.ends bench_chain

Vdd vdd 0 {vdd}
Vd300 vd300 0 {vdd}
Vd150 vd150 0 {vdd}
* 600 MHz complementary drive (inverted by bench_src), 30 ps edges
Vck ckin 0 pulse({vdd} 0 100p 30p 30p 803.333p 1666.667p)
Vckb ckinb 0 pulse(0 {vdd} 100p 30p 30p 803.333p 1666.667p)
Vck12 ckin12 0 pulse({vdd} 0 100p 30p 30p 386.667p 833.333p)
Vck12b ckin12b 0 pulse(0 {vdd} 100p 30p 30p 386.667p 833.333p)

XA ckin ckinb q300 q300b q150 q150b vdd vd300 vd150 0 bench_chain
XB ckin ckinb bq300 bq300b bq150 bq150b vdd vdd vdd 0 bench_chain
XD ckin ckinb dq300 dq300b dq150 dq150b vdd vdd vdd 0 bench_chain
XC ckin12 ckin12b cq300 cq300b cq150 cq150b vdd vdd vdd 0 bench_chain
.ic v(xb.xd300.s)={vdd} v(xb.xd300.sb)=0 v(xb.xd300.m)={vdd} v(xb.xd300.mb)=0
.ic v(xb.xd150.s)={vdd} v(xb.xd150.sb)=0 v(xb.xd150.m)={vdd} v(xb.xd150.mb)=0
.ic v(xd.xd300.s)=0 v(xd.xd300.sb)={vdd} v(xd.xd300.m)=0 v(xd.xd300.mb)={vdd}
.ic v(xd.xd150.s)=0 v(xd.xd150.sb)={vdd} v(xd.xd150.m)=0 v(xd.xd150.mb)={vdd}

.tran 1p 30n 0 5p

.control
set num_threads=1
run
let vmid = v(vdd)[0]/2
let op_s = v(xa.xd300.s)[0]
let ic_s = v(xb.xd300.s)[0]
let icd_s = v(xd.xd300.s)[0]
echo "op_s300_v = $&op_s"
echo "ic_s300_v = $&ic_s"
echo "ic_opposite_s300_v = $&icd_s"
if (ic_s > 1.8*vmid) & (icd_s < 0.2*vmid)
else
  echo "error: the forced start states were not applied"
  quit 1
end
* ---- period checks from 10 ns on: 300 MHz (3.333 ns) and 150 MHz (6.667 ns), full swing
* copy A
meas tran a1 when v(q300)=$&vmid rise=1 td=10n
meas tran a4 when v(q300)=$&vmid rise=4 td=10n
meas tran h1 when v(q150)=$&vmid rise=1 td=10n
meas tran h2 when v(q150)=$&vmid rise=3 td=10n
meas tran amin min v(q150) from=10n to=30n
meas tran amax max v(q150) from=10n to=30n
let p300 = (a4 - a1)/3
let p150 = (h2 - h1)/2
let a_ok = 0
if (abs(p300/3.33333e-9 - 1) < 0.01) & (abs(p150/6.66667e-9 - 1) < 0.01) & (amin < 0.1*vmid) & (amax > 1.9*vmid)
  let a_ok = 1
end
let p300ps = p300*1e12
let p150ps = p150*1e12
echo "period_300_ps = $&p300ps"
echo "period_150_ps = $&p150ps"
echo "divides_600_to_300_to_150 = $&a_ok"
* copy B and D (forced starts)
meas tran b1 when v(bq300)=$&vmid rise=1 td=10n
meas tran b4 when v(bq300)=$&vmid rise=4 td=10n
meas tran bh1 when v(bq150)=$&vmid rise=1 td=10n
meas tran bh2 when v(bq150)=$&vmid rise=3 td=10n
let b_ok = 0
if (abs((b4-b1)/3/3.33333e-9 - 1) < 0.01) & (abs((bh2-bh1)/2/6.66667e-9 - 1) < 0.01)
  let b_ok = 1
end
meas tran d1 when v(dq300)=$&vmid rise=1 td=10n
meas tran d4 when v(dq300)=$&vmid rise=4 td=10n
meas tran dh1 when v(dq150)=$&vmid rise=1 td=10n
meas tran dh2 when v(dq150)=$&vmid rise=3 td=10n
let d_ok = 0
if (abs((d4-d1)/3/3.33333e-9 - 1) < 0.01) & (abs((dh2-dh1)/2/6.66667e-9 - 1) < 0.01)
  let d_ok = 1
end
echo "start_ic_divides = $&b_ok"
echo "start_ic_opposite_divides = $&d_ok"
* copy C: 1.2 GHz in
meas tran c1 when v(cq300)=$&vmid rise=1 td=10n
meas tran c4 when v(cq300)=$&vmid rise=4 td=10n
meas tran ch1 when v(cq150)=$&vmid rise=1 td=10n
meas tran ch2 when v(cq150)=$&vmid rise=3 td=10n
let c_ok = 0
if (abs((c4-c1)/3/1.66667e-9 - 1) < 0.01) & (abs((ch2-ch1)/2/3.33333e-9 - 1) < 0.01)
  let c_ok = 1
end
echo "toggle_1g2_in_ok = $&c_ok"
* ---- clock to q (rising ck to rising q300, 50 %), duty of q300 and q150, copy A
let tw = a1 - 1.2e-9
meas tran tck when v(xa.ck)=$&vmid rise=1 td=$&tw
if (tck > tw) & (tck < a1)
else
  echo "error: the ck edge before q300 was not found"
  quit 1
end
let dq = (a1 - tck)*1e12
echo "clk_to_q300_ps = $&dq"
meas tran af1 when v(q300)=$&vmid fall=1 td=$&a1
meas tran hf1 when v(q150)=$&vmid fall=1 td=$&h1
let du300 = 100*(af1 - a1)/p300
let du150 = 100*(hf1 - h1)/p150
echo "duty_300_pct = $&du300"
echo "duty_150_pct = $&du150"
* ---- 300 to 150 MHz offset: the rising q300 before the first rising q150 (copy A)
let tw3 = h1 - 3.33333e-9
meas tran t3r when v(q300)=$&vmid rise=1 td=$&tw3
if (t3r > tw3) & (t3r < h1)
else
  echo "error: the q300 edge before q150 was not found"
  quit 1
end
let off150 = (h1 - t3r)*1e12
echo "ck300_to_ck150_ps = $&off150"
* ---- power over one 150 MHz period (16.7667..23.4333 ns), copy A
meas tran i300 avg i(vd300) from=16.7667n to=23.4333n
meas tran i150 avg i(vd150) from=16.7667n to=23.4333n
let pw300 = -i300*2*vmid*1e6
let pw150 = -i150*2*vmid*1e6
if (pw300 > 0) & (pw150 > 0)
else
  echo "error: a supply current measure failed"
  quit 1
end
echo "power_div2_300_uw = $&pw300"
echo "power_div2_150_uw = $&pw150"
if (a_ok = 0) | (b_ok = 0) | (c_ok = 0) | (d_ok = 0)
  echo "error: a division check failed"
end
.endc
.end
