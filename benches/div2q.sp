div2q bench: divide-by-two to four 600 MHz phases, loaded by four ckbufs, div2 300 MHz and div2 150 MHz
.include header.spice
.include cells.spice

* Four copies of the same loaded clock tree (bench_tree, below):
*   A: 1.2 GHz, started from the DC operating point
*   B: 1.2 GHz, started from a forced state (.ic): p0 = p270 = vdd (s = m = 1)
*   D: 1.2 GHz, started from the opposite forced state: p0 = p270 = 0
*      (B and D must end up dividing, one ck period = 2 UI apart)
*   C: 1.6 GHz (max toggle check), from the DC operating point
* Separate supplies per block group give the power of each.

* bench clock driver stand-in for ckdly's output stage: an inverter per phase
.subckt bench_drv in out vdd vss
XP out in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2   $ bench: stand-in for ckdly's output inverter
XN out in vss vss sg13_lv_nmos w=2u l=0.13u ng=2   $ bench
.ends bench_drv

* one load group behind a ckbuf: transistor stand-ins of the next stages' clock inputs
.subckt bench_grp in vdd vss
XT x in vss vss sg13_lv_nmos w=4u l=0.13u          $ stand-in: StrongARM slicer tail NMOS (4u)
Rx x vss 1k                                         $ stand-in: the slicer's common source node to ground
XPa vdd in vdd vdd sg13_lv_pmos w=1.5u l=0.13u      $ stand-in: slicer precharge PMOS
XPb vdd in vdd vdd sg13_lv_pmos w=1.5u l=0.13u      $ stand-in: slicer precharge PMOS
XL1 vss in vss vss sg13_lv_nmos w=2.5u l=0.13u      $ stand-in: rx_lat4to8 latch clock inputs, NMOS side (~10 fF with XL2)
XL2 vdd in vdd vdd sg13_lv_pmos w=5u l=0.13u        $ stand-in: rx_lat4to8 latch clock inputs, PMOS side
Cw in vss 15f                                       $ estimated wire, 150 um of M2/M3 to the slicer and latches
.ends bench_grp

.subckt bench_tree ckin ckinb p0 p90 p180 p270 b0 b90 b180 b270 q300 q150 vdd vdq vbuf vd2 vdrv vss
Xdp ckin ck vdrv vss bench_drv
Xdn ckinb ckb vdrv vss bench_drv
Cwck ck vss 5f     $ estimated wire, 50 um of M2 from ckdly
Cwckb ckb vss 5f   $ estimated wire, 50 um of M2 from ckdly
Xdut ck ckb p0 p90 p180 p270 vdq vss div2q
Xb0 p0 b0 vbuf vss ckbuf
Xb90 p90 b90 vbuf vss ckbuf
Xb180 p180 b180 vbuf vss ckbuf
Xb270 p270 b270 vbuf vss ckbuf
Xg0 b0 vdd vss bench_grp
Xg90 b90 vdd vss bench_grp
Xg180 b180 vdd vss bench_grp
Xg270 b270 vdd vss bench_grp
Xd300 p0 p180 q300 q300b vd2 vss div2
Cw300 q300 vss 30f     $ estimated wire and inputs: ck300 to rx_lat4to8 and the logic
Cw300b q300b vss 2f    $ estimated wire, 20 um of M2 to the next div2
Xd150 q300 q300b q150 q150b vd2 vss div2
Cw150 q150 vss 30f     $ estimated wire and inputs: ck150 to the logic
Cw150b q150b vss 2f    $ estimated wire
.ends bench_tree

Vdd vdd 0 {vdd}
Vdq vdq 0 {vdd}
Vbuf vbuf 0 {vdd}
Vd2 vd2 0 {vdd}
Vdqc vdqc 0 {vdd}
Vdrv vdrv 0 {vdd}

* 1.2 GHz complementary clock, 30 ps edges, 50% duty at mid-rail
Vck ckin 0 pulse(0 {vdd} 100p 30p 30p 386.667p 833.333p)
Vckb ckinb 0 pulse({vdd} 0 100p 30p 30p 386.667p 833.333p)
* 1.6 GHz for the max toggle check
Vck16 ckin16 0 pulse(0 {vdd} 100p 30p 30p 282.5p 625p)
Vck16b ckin16b 0 pulse({vdd} 0 100p 30p 30p 282.5p 625p)

XA ckin ckinb p0 p90 p180 p270 b0 b90 b180 b270 q300 q150 vdd vdq vbuf vd2 vdrv 0 bench_tree
XB ckin ckinb bp0 bp90 bp180 bp270 bb0 bb90 bb180 bb270 bq300 bq150 vdd vdd vdd vdd vdd 0 bench_tree
XC ckin16 ckin16b cp0 cp90 cp180 cp270 cb0 cb90 cb180 cb270 cq300 cq150 vdd vdqc vdd vdd vdd 0 bench_tree
XD ckin ckinb dp0 dp90 dp180 dp270 db0 db90 db180 db270 dq300 dq150 vdd vdd vdd vdd vdd 0 bench_tree
.ic v(bp0)={vdd} v(bp180)=0 v(bp270)={vdd} v(bp90)=0
.ic v(dp0)=0 v(dp180)={vdd} v(dp270)=0 v(dp90)={vdd}

.tran 1p 20n 0 4p

.control
set num_threads=1
run
let vmid = v(vdd)[0]/2
let ui = 416.667e-12
* ---- self-check of the edge measures on the ideal bench sources (known answer:
* period 833.333 ps; ckinb rises 416.667 ps after ckin rises)
meas tran k1 when v(ckin)=$&vmid rise=1 td=12n
meas tran k2 when v(ckin)=$&vmid rise=2 td=12n
meas tran k3 when v(ckinb)=$&vmid rise=1 td=$&k1
let kper = (k2 - k1)*1e12
let khalf = (k3 - k1)*1e12
if (abs(kper - 833.333) < 0.5) & (abs(khalf - 416.667) < 0.5)
else
  echo "error: self-check of the edge measures failed"
  quit 1
end
echo "selfcheck_ck_period_ps = $&kper"
echo "selfcheck_half_period_ps = $&khalf"
* ---- operating point seen by copy A at t = 0 (informative)
let op_p0 = v(p0)[0]
let op_p270 = v(p270)[0]
echo "op_p0_mv = $&op_p0"
echo "op_p270_mv = $&op_p270"
* ---- phase spacings at the div2q outputs, copy A, one 600 MHz period after 12 ns
meas tran t0 when v(p0)=$&vmid rise=1 td=12n
if (t0 > 12e-9)
else
  echo "error: meas t0 failed"
  quit 1
end
meas tran t90 when v(p90)=$&vmid rise=1 td=$&t0
meas tran t180 when v(p180)=$&vmid rise=1 td=$&t0
meas tran t270 when v(p270)=$&vmid rise=1 td=$&t0
let tn = t0 + 1e-12
meas tran t0n when v(p0)=$&vmid rise=1 td=$&tn
meas tran f0 when v(p0)=$&vmid fall=1 td=$&t0
meas tran f90 when v(p90)=$&vmid fall=1 td=$&t90
meas tran f180 when v(p180)=$&vmid fall=1 td=$&t180
meas tran f270 when v(p270)=$&vmid fall=1 td=$&t270
let tp = t0n - t0
if (t90 > t0) & (t180 > t90) & (t270 > t180) & (t0n > t270) & (f0 > t0) & (f270 > t270)
else
  echo "error: phase order wrong or a measure failed"
  quit 1
end
let sp1 = (t90 - t0)*1e12
let sp2 = (t180 - t90)*1e12
let sp3 = (t270 - t180)*1e12
let sp4 = (t0n - t270)*1e12
echo "spacing_0_90_ps = $&sp1"
echo "spacing_90_180_ps = $&sp2"
echo "spacing_180_270_ps = $&sp3"
echo "spacing_270_360_ps = $&sp4"
let spmax = max(max(sp1,sp2),max(sp3,sp4))
let spmin = min(min(sp1,sp2),min(sp3,sp4))
let spread = spmax - spmin
let sperr = max(spmax - ui*1e12, ui*1e12 - spmin)
echo "spacing_spread_ps = $&spread"
echo "spacing_err_max_ps = $&sperr"
let period = tp*1e12
echo "period_p0_ps = $&period"
let d0 = 100*(f0 - t0)/tp
let d90 = 100*(f90 - t90)/tp
let d180 = 100*(f180 - t180)/tp
let d270 = 100*(f270 - t270)/tp
echo "duty_p0_pct = $&d0"
echo "duty_p90_pct = $&d90"
echo "duty_p180_pct = $&d180"
echo "duty_p270_pct = $&d270"
* ---- the same spacings at the ckbuf outputs (what the slicers see)
meas tran u0 when v(b0)=$&vmid rise=1 td=$&t0
meas tran u90 when v(b90)=$&vmid rise=1 td=$&u0
meas tran u180 when v(b180)=$&vmid rise=1 td=$&u0
meas tran u270 when v(b270)=$&vmid rise=1 td=$&u0
let un = u0 + 1e-12
meas tran u0n when v(b0)=$&vmid rise=1 td=$&un
if (u90 > u0) & (u180 > u90) & (u270 > u180) & (u0n > u270)
else
  echo "error: buffered phase order wrong or a measure failed"
  quit 1
end
let bs1 = (u90 - u0)*1e12
let bs2 = (u180 - u90)*1e12
let bs3 = (u270 - u180)*1e12
let bs4 = (u0n - u270)*1e12
let bmax = max(max(bs1,bs2),max(bs3,bs4))
let bmin = min(min(bs1,bs2),min(bs3,bs4))
let bspread = bmax - bmin
echo "buf_spacing_0_90_ps = $&bs1"
echo "buf_spacing_90_180_ps = $&bs2"
echo "buf_spacing_180_270_ps = $&bs3"
echo "buf_spacing_270_360_ps = $&bs4"
echo "buf_spacing_spread_ps = $&bspread"
* ---- clock-to-out: rising ck (driver output, inside copy A) to rising p0, and falling ck to rising p90
let tw = t0 - 300e-12
meas tran tck when v(xa.ck)=$&vmid rise=1 td=$&tw
let tw2 = t90 - 300e-12
meas tran tckf when v(xa.ck)=$&vmid fall=1 td=$&tw2
if (tck > tw) & (tck < t0) & (tckf > tw2) & (tckf < t90)
else
  echo "error: clock edge before p0 or p90 not found"
  quit 1
end
let dck = (t0 - tck)*1e12
let dckf = (t90 - tckf)*1e12
echo "clk_to_p0_ps = $&dck"
echo "clkb_to_p90_ps = $&dckf"
* ---- ckbuf: delay and 10-90 % edges of one buffer (b0) on its load group
let ckbd = (u0 - t0)*1e12
echo "ckbuf_delay_ps = $&ckbd"
let v10 = 0.2*vmid
let v90 = 1.8*vmid
meas tran br1 when v(b0)=$&v10 rise=1 td=$&t0
meas tran br2 when v(b0)=$&v90 rise=1 td=$&t0
meas tran bf1 when v(b0)=$&v90 fall=1 td=$&t0
meas tran bf2 when v(b0)=$&v10 fall=1 td=$&t0
let ckbr = (br2 - br1)*1e12
let ckbf = (bf2 - bf1)*1e12
if (ckbr > 0) & (ckbf > 0)
else
  echo "error: ckbuf edge measures failed"
  quit 1
end
echo "ckbuf_rise_10_90_ps = $&ckbr"
meas tran uf0 when v(b0)=$&vmid fall=1 td=$&u0
let bd0 = 100*(uf0 - u0)/tp
echo "buf_duty_b0_pct = $&bd0"
echo "ckbuf_fall_10_90_ps = $&ckbf"
* ---- division checks: period of p0 = 2 ck periods (+-1 %), full swing, from t = 10 ns on
* copy A (1.2 GHz, from .op), copy B (1.2 GHz, from .ic), copy C (1.6 GHz, from .op)
* each: number of p0 rises in 10..20 ns (expect 6 at 600 MHz, 8 at 800 MHz) and its swing
let a_ok = 0
meas tran a1 when v(p0)=$&vmid rise=1 td=10n
meas tran a6 when v(p0)=$&vmid rise=6 td=10n
meas tran amin min v(p0) from=10n to=20n
meas tran amax max v(p0) from=10n to=20n
let aper = (a6 - a1)/5
if (abs(aper/1.66667e-9 - 1) < 0.01) & (amin < 0.1*vmid) & (amax > 1.9*vmid)
  let a_ok = 1
end
echo "start_op_divides = $&a_ok"
let b_ok = 0
meas tran bb1 when v(bp0)=$&vmid rise=1 td=10n
meas tran bb6 when v(bp0)=$&vmid rise=6 td=10n
meas tran bmn min v(bp0) from=10n to=20n
meas tran bmx max v(bp0) from=10n to=20n
let bper = (bb6 - bb1)/5
if (abs(bper/1.66667e-9 - 1) < 0.01) & (bmn < 0.1*vmid) & (bmx > 1.9*vmid)
  let b_ok = 1
end
let d_ok = 0
meas tran dd1 when v(dp0)=$&vmid rise=1 td=10n
meas tran dd6 when v(dp0)=$&vmid rise=6 td=10n
meas tran dmn min v(dp0) from=10n to=20n
meas tran dmx max v(dp0) from=10n to=20n
let dper = (dd6 - dd1)/5
if (abs(dper/1.66667e-9 - 1) < 0.01) & (dmn < 0.1*vmid) & (dmx > 1.9*vmid)
  let d_ok = 1
end
echo "start_ic_divides = $&b_ok"
echo "start_ic_opposite_divides = $&d_ok"
* the phase of p0 (in UI, relative to copy A) each start settles into: 0 or 2 (one ck period)
let boff = (bb1 - a1)/ui
let doff = (dd1 - a1)/ui
echo "start_ic_offset_ui = $&boff"
echo "start_ic_opposite_offset_ui = $&doff"
* first full-swing rise of p0 in copy A (the .op start sits at the keepers' balanced point)
let v95 = 1.9*vmid
meas tran afirst when v(p0)=$&v95 rise=1
let afns = afirst*1e9
echo "start_op_first_full_ns = $&afns"
let c_ok = 0
meas tran cc1 when v(cp0)=$&vmid rise=1 td=10n
meas tran cc8 when v(cp0)=$&vmid rise=8 td=10n
meas tran cmn min v(cp0) from=10n to=20n
meas tran cmx max v(cp0) from=10n to=20n
meas tran cmn9 min v(cp90) from=10n to=20n
meas tran cmx9 max v(cp90) from=10n to=20n
let cper = (cc8 - cc1)/7
if (abs(cper/1.25e-9 - 1) < 0.01) & (cmn < 0.1*vmid) & (cmx > 1.9*vmid) & (cmn9 < 0.1*vmid) & (cmx9 > 1.9*vmid)
  let c_ok = 1
end
echo "toggle_1g2_ok = $&a_ok"
echo "toggle_1g6_ok = $&c_ok"
* ---- 300 and 150 MHz outputs of the div2 chain in copy A
let q_ok = 0
meas tran q1 when v(q300)=$&vmid rise=1 td=6n
meas tran q3 when v(q300)=$&vmid rise=3 td=6n
meas tran h1 when v(q150)=$&vmid rise=1 td=6n
meas tran h2 when v(q150)=$&vmid rise=2 td=6n
let qper = (q3 - q1)/2
let hper = h2 - h1
if (abs(qper/3.33333e-9 - 1) < 0.01) & (abs(hper/6.66667e-9 - 1) < 0.01)
  let q_ok = 1
end
echo "div2_300_150_ok = $&q_ok"
* rising p0 to rising q300 (the 300 MHz div2 in place)
let tq = q1 - 1.2e-9
meas tran tpq when v(p0)=$&vmid rise=1 td=$&tq
if (tpq > tq) & (tpq < q1)
else
  echo "error: the p0 edge before q300 was not found"
  quit 1
end
let dpq = (q1 - tpq)*1e12
echo "p0_to_q300_ps = $&dpq"
* rising q300 to the rising q150 after it (the 300 to 150 MHz offset)
let tw3 = h1 - 3.33333e-9
meas tran t3r when v(q300)=$&vmid rise=1 td=$&tw3
if (t3r > tw3) & (t3r < h1)
else
  echo "error: the q300 edge before q150 was not found"
  quit 1
end
let off150 = (h1 - t3r)*1e12
echo "ck300_to_ck150_ps = $&off150"
* ---- power, averaged over one 150 MHz period (13.3333..20 ns), copy A
meas tran idq avg i(vdq) from=13.3333n to=20n
meas tran ibuf avg i(vbuf) from=13.3333n to=20n
meas tran id2 avg i(vd2) from=13.3333n to=20n
meas tran idqc avg i(vdqc) from=13.3333n to=20n
meas tran idrv avg i(vdrv) from=13.3333n to=20n
let pdrv = -idrv*2*vmid*1e3
echo "power_bench_ck_drivers_mw = $&pdrv"
let pdq = -idq*2*vmid*1e3
let pbuf = -ibuf*2*vmid*1e3
let pd2 = -id2*2*vmid*1e3
let pdqc = -idqc*2*vmid*1e3
let ptot = pdq + pbuf + pd2
if (pdq > 0) & (pbuf > 0) & (pd2 > 0) & (pdqc > 0)
else
  echo "error: a supply current measure failed"
  quit 1
end
echo "power_div2q_mw = $&pdq"
echo "power_div2q_1g6_mw = $&pdqc"
echo "power_4ckbuf_mw = $&pbuf"
echo "power_2div2_mw = $&pd2"
echo "power_total_mw = $&ptot"
if (a_ok = 0) | (b_ok = 0) | (c_ok = 0) | (d_ok = 0) | (q_ok = 0)
  echo "error: a division check failed"
end
.endc
.end
