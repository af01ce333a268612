tx_lat8to4 bench: word-to-stream order, q_k change margins to the MUX windows, power
* Clocks and data come from pulse/PWL sources (40 ps edges) through transistor inverters
* (supply vddb, not counted in the block's power). Phase relation as the block's header states:
* ck300 rises together with ck0 every other ck0 cycle, at t0 + 8n UI; ck_k rises at t0 + (4m+k) UI.
* Data: four words W0..W3 (two 16-bit RTL words, the first 32 bits of PRBS7 x^7+x^6+1 from seed
* 1111111 after its first 4 bits), repeated; the word before W0 is W3. Bit j of a word is d_j
* (d0 first in time):  W0 11100000  W1 01000001  W2 10000101  W3 00011110.
* The RTL's launch: each d_j port changes ~150 ps after rising ck300.
* Load of each q_k: the real mux4_ea (circuits/mux4_ea.sp); the block carries q_k's 5 fF of wire.
* serial_ok = 1 when the MUX output carries the expected bit at the end of every window of periods
* 1..8 (the MUX's own delay is ~0.6 UI at tt, so this is near the middle of its output bit):
* end-to-end order, d0 first ... d7 last. It depends on mux4_ea too, so it is printed beside,
* not inside, order_ok.
* Checks, periods m = 1..8 after t0 (period m = 4 UI from t0 + 4m UI; it carries word (m-1)/2,
* low half when m is odd, high half when even):
*   order_ok = 1 when q_k stays above 0.75 vdd (bit 1) or below 0.25 vdd (bit 0) all through every
*   MUX window k (ck_k rise to ck_(k+1) rise) with the expected bit;
*   qK_early_ps = worst time from the end of window k to the q_k change that follows it,
*   qK_late_ps = worst time from a q_k change to the start of the next window k,
*   both over every change in the run (a change that is absent or inside a window gives < 0).
*   The plan asks for >= 1 UI (417 ps) either side.
.include header.spice
.include cells.spice

.param ui=416.6667p t0=0.5n tsrc=35p tedge=40p

Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}

* clock drivers: ideal pulse (complement) into a sized inverter; port rises ~t0 + k UI
.subckt bench_inv a y vdd vss wn=1u wp=2u
XMn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
XMp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
.ends bench_inv
Vs_ck0 sck0 0 PULSE({vdd} 0 {t0-tsrc} {tedge} {tedge} {2*ui-tedge} {4*ui})
Vs_ck90 sck90 0 PULSE({vdd} 0 {t0+ui-tsrc} {tedge} {tedge} {2*ui-tedge} {4*ui})
Vs_ck180 sck180 0 PULSE({vdd} 0 {t0+2*ui-tsrc} {tedge} {tedge} {2*ui-tedge} {4*ui})
Vs_ck270 sck270 0 PULSE({vdd} 0 {t0+3*ui-tsrc} {tedge} {tedge} {2*ui-tedge} {4*ui})
Vs_ck300 sck300 0 PULSE({vdd} 0 {t0-tsrc} {tedge} {tedge} {4*ui-tedge} {8*ui})
Vs_ck300b sck300b 0 PULSE(0 {vdd} {t0-tsrc} {tedge} {tedge} {4*ui-tedge} {8*ui})
Xi_ck0 sck0 ck0 vddb 0 bench_inv wn=2u wp=4u
Xi_ck90 sck90 ck90 vddb 0 bench_inv wn=2u wp=4u
Xi_ck180 sck180 ck180 vddb 0 bench_inv wn=2u wp=4u
Xi_ck270 sck270 ck270 vddb 0 bench_inv wn=2u wp=4u
Xi_ck300 sck300 ck300 vddb 0 bench_inv wn=2u wp=4u
Xi_ck300b sck300b ck300b vddb 0 bench_inv wn=2u wp=4u

* data: complement of the word bits, changing 135 ps after t0 + 8n UI, into inverters (RTL flop outputs)
Vs_d0 sd0 0 PWL(0.0000n {vdd} 0.6350n {vdd} 0.6750n 0 3.9683n 0 4.0083n {vdd} 7.3017n {vdd} 7.3417n 0 10.6350n 0 10.6750n {vdd} 13.9683n {vdd} 14.0083n 0)
Vs_d1 sd1 0 PWL(0.0000n {vdd} 0.6350n {vdd} 0.6750n 0 7.3017n 0 7.3417n {vdd} 13.9683n {vdd} 14.0083n 0)
Vs_d2 sd2 0 PWL(0.0000n {vdd} 0.6350n {vdd} 0.6750n 0 3.9683n 0 4.0083n {vdd} 13.9683n {vdd} 14.0083n 0)
Vs_d3 sd3 0 PWL(0.0000n 0 0.6350n 0 0.6750n {vdd} 10.6350n {vdd} 10.6750n 0 13.9683n 0 14.0083n {vdd})
Vs_d4 sd4 0 PWL(0.0000n 0 0.6350n 0 0.6750n {vdd} 10.6350n {vdd} 10.6750n 0 13.9683n 0 14.0083n {vdd})
Vs_d5 sd5 0 PWL(0.0000n 0 0.6350n 0 0.6750n {vdd} 7.3017n {vdd} 7.3417n 0 13.9683n 0 14.0083n {vdd})
Vs_d6 sd6 0 PWL(0.0000n 0 0.6350n 0 0.6750n {vdd} 10.6350n {vdd} 10.6750n 0 13.9683n 0 14.0083n {vdd})
Vs_d7 sd7 0 PWL(0.0000n {vdd} 3.9683n {vdd} 4.0083n 0 10.6350n 0 10.6750n {vdd})
Xi_d0 sd0 d0 vddb 0 bench_inv
Xi_d1 sd1 d1 vddb 0 bench_inv
Xi_d2 sd2 d2 vddb 0 bench_inv
Xi_d3 sd3 d3 vddb 0 bench_inv
Xi_d4 sd4 d4 vddb 0 bench_inv
Xi_d5 sd5 d5 vddb 0 bench_inv
Xi_d6 sd6 d6 vddb 0 bench_inv
Xi_d7 sd7 d7 vddb 0 bench_inv

Xdut d0 d1 d2 d3 d4 d5 d6 d7 ck300 ck300b ck0 ck90 ck180 ck270 q0 q1 q2 q3 vdd 0 tx_lat8to4

* next stage: the real mux4_ea (circuits/mux4_ea.sp) on the same four phases, own supply (not counted);
* its out/outb drive predriver input-stage stand-ins (inverters n 2u / p 4u)
Vddm vddm 0 {vdd}
Xmux q0 q1 q2 q3 ck0 ck90 ck180 ck270 mout moutb vddm 0 mux4_ea
Cw_mout mout 0 5f     $ estimated wire MUX to predriver, as in the lane
Cw_moutb moutb 0 5f   $ the same to the replica predriver
Xlo mout nlo vddb 0 bench_inv wn=2u wp=4u
Xlob moutb nlob vddb 0 bench_inv wn=2u wp=4u

.tran 2p 16n

.control
run
let ui = 416.6667e-12
let t4 = 4*ui
let t0 = 0.5e-9
let vs = v(vdd)[0]
let vh = 0.5*vs
if vs < 1.0
  echo "error: supply not found"
  quit 1
end
* expected bit of q_k in period m (index k*9+m, m = 1..8; index m = 0 unused)
compose ex values 0 1 0 0 0 1 0 0 1  0 1 0 1 0 0 1 0 1  0 1 0 0 0 0 0 0 1  0 0 0 0 1 0 1 1 0
* window k of period 1: start = ck_k rise, end = ck_(k+1) rise, measured at the block's ports
let tsv = vector(5)
let tdv = t0 + 3.5*ui
meas tran tx when v(ck0)=$&vh rise=1 td=$&tdv > /dev/null
let tsv[0] = tx
let tdv = t0 + 4.5*ui
meas tran tx when v(ck90)=$&vh rise=1 td=$&tdv > /dev/null
let tsv[1] = tx
let tdv = t0 + 5.5*ui
meas tran tx when v(ck180)=$&vh rise=1 td=$&tdv > /dev/null
let tsv[2] = tx
let tdv = t0 + 6.5*ui
meas tran tx when v(ck270)=$&vh rise=1 td=$&tdv > /dev/null
let tsv[3] = tx
let tdv = t0 + 7.5*ui
meas tran tx when v(ck0)=$&vh rise=1 td=$&tdv > /dev/null
let tsv[4] = tx
let kk = 0
while kk < 4
  let dt = tsv[kk+1] - tsv[kk] - ui
  if abs(dt) > 30e-12
    echo "error: clock phases not 1 UI apart"
    quit 1
  end
  let kk = kk + 1
end
let order_ok = 1
let serial_ok = 1
let nwin = 0
let nchg = 0
let early = vector(4)
let late = vector(4)
foreach k 0 1 2 3
  let kk = $k
  let early[kk] = 1
  let late[kk] = 1
  let m = 1
  while m <= 8
    let ws = tsv[kk] + (m-1)*t4
    let we = tsv[kk+1] + (m-1)*t4
    let e = ex[kk*9+m]
    meas tran mn min v(q$k) from=$&ws to=$&we > /dev/null
    meas tran mx max v(q$k) from=$&ws to=$&we > /dev/null
    let nwin = nwin + 1
    let tsm = ws + ui
    meas tran vo find v(mout) at=$&tsm > /dev/null
    if e > 0.5
      if vo < 0.75*vs
        let serial_ok = 0
      end
    else
      if vo > 0.25*vs
        let serial_ok = 0
      end
    end
    if e > 0.5
      if mn < 0.75*vs
        let order_ok = 0
      end
    else
      if mx > 0.25*vs
        let order_ok = 0
      end
    end
    if m < 8
      let en = ex[kk*9+m+1]
      if en <> e
        let ta = ws + 0.5*ui
        let tb = ws + t4 + 0.5*ui
        meas tran mn2 min v(q$k) from=$&ta to=$&tb > /dev/null
        meas tran mx2 max v(q$k) from=$&ta to=$&tb > /dev/null
        if (mn2 < vh) & (mx2 > vh)
          meas tran tc when v(q$k)=$&vh cross=1 td=$&ta > /dev/null
          let a1 = tc - we
          let a2 = ws + t4 - tc
          let nchg = nchg + 1
        else
          let a1 = -1e-9
          let a2 = -1e-9
        end
        if a1 < early[kk]
          let early[kk] = a1
        end
        if a2 < late[kk]
          let late[kk] = a2
        end
      end
    end
    let m = m + 1
  end
end
* every q_k must have shown changes, else its margins are not measured
let kk = 0
while kk < 4
  if early[kk] > 0.5
    let early[kk] = -1e-9
    let late[kk] = -1e-9
  end
  let kk = kk + 1
end
let q0_early_ps = early[0]*1e12
let q0_late_ps = late[0]*1e12
let q1_early_ps = early[1]*1e12
let q1_late_ps = late[1]*1e12
let q2_early_ps = early[2]*1e12
let q2_late_ps = late[2]*1e12
let q3_early_ps = early[3]*1e12
let q3_late_ps = late[3]*1e12
let margin_min_ps = vecmin(early)*1e12
if vecmin(late) < vecmin(early)
  let margin_min_ps = vecmin(late)*1e12
end
* power over 4 whole words (t0 + 4 UI .. t0 + 36 UI)
let pa = t0 + 4*ui
let pb = t0 + 36*ui
meas tran idd avg i(vdd) from=$&pa to=$&pb > /dev/null
let power_uw = -idd*vs*1e6
if power_uw <= 0
  echo "error: power measure gave no current"
  quit 1
end
echo "windows_checked = $&nwin"
echo "changes_measured = $&nchg"
echo "order_ok = $&order_ok"
echo "serial_ok = $&serial_ok"
echo "q0_early_ps = $&q0_early_ps"
echo "q0_late_ps = $&q0_late_ps"
echo "q1_early_ps = $&q1_early_ps"
echo "q1_late_ps = $&q1_late_ps"
echo "q2_early_ps = $&q2_early_ps"
echo "q2_late_ps = $&q2_late_ps"
echo "q3_early_ps = $&q3_early_ps"
echo "q3_late_ps = $&q3_late_ps"
echo "margin_min_ps = $&margin_min_ps"
echo "power_uw = $&power_uw"
.endc
.end
