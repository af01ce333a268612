rx_lat4to8 bench: 4 slicer bits -> 8 bits at 300 MHz, checked at rising ck300 with setup/hold margins
* Two copies of the block share the four 600 MHz phases and the slicer bits; copy X gets ck300
* rising at a rising p0 (+75 ps, as from the div2), copy Y the other polarity (ck300 rising 4 UI
* later), since either may occur at start-up.
* Phases p0..p270 (port rises at tA + k UI, tA = 0.5 ns) and ck300 come from pulse sources
* (40 ps edges) through transistor inverters; slicer bits come from PWL sources through inverters
* (the slicer's SR-latch output stage), s_k changing ~125 ps after rising p_(90k), held 4 UI.
* Bits: PRBS7 (x^7+x^6+1, seed 1111111), bits 53.. of its output; bit n is decided at
* tA + n UI by slicer n mod 4 (n = -4..-1 are the values held before tA):
*   n = -4..-1: 1001;  n = 0..39: 1111010000111000100100110110101101111011
* The block's documented latency: at the rising ck300 at tA + r UI (+ the divider's delay),
* q_j = bit (r - 12 + j). Checked: copy X at r = 16, 24, 32; copy Y at r = 12, 20, 28, 36.
* Each q_j column takes both values in each copy (a stuck output or a swapped pair fails).
* Figures: bits_ok = 1 when every q_j is above 0.75 vdd (bit 1) or below 0.25 vdd (bit 0) at each
* rising ck300 crossing; setup_min_ps = worst time from a q change to the next rising ck300,
* hold_min_ps = worst time from a rising ck300 to the q change after it (both copies, every bit;
* a change that is absent gives -1000); power_uw = copy X's supply power.
* Next stage: RTL flop data inputs; stand-in an inverter n 0.5u / p 1u (~3 fF) per output (the
* 10 fF of wire is in the block).
.include header.spice
.include cells.spice

.param ui=416.6667p tA=0.5n tsrc=35p tedge=40p dck=75p

Vddx vddx 0 {vdd}
Vddy vddy 0 {vdd}
Vddb vddb 0 {vdd}

.subckt bench_inv a y vdd vss wn=1u wp=2u
XMn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
XMp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
.ends bench_inv

* 600 MHz phases (buffered, as from ckbuf)
Vs_p0 sp0 0 PULSE({vdd} 0 {tA-tsrc} {tedge} {tedge} {2*ui-tedge} {4*ui})
Vs_p90 sp90 0 PULSE({vdd} 0 {tA+ui-tsrc} {tedge} {tedge} {2*ui-tedge} {4*ui})
Vs_p180 sp180 0 PULSE({vdd} 0 {tA+2*ui-tsrc} {tedge} {tedge} {2*ui-tedge} {4*ui})
Vs_p270 sp270 0 PULSE({vdd} 0 {tA+3*ui-tsrc} {tedge} {tedge} {2*ui-tedge} {4*ui})
Xi_p0 sp0 p0 vddb 0 bench_inv wn=2u wp=4u
Xi_p90 sp90 p90 vddb 0 bench_inv wn=2u wp=4u
Xi_p180 sp180 p180 vddb 0 bench_inv wn=2u wp=4u
Xi_p270 sp270 p270 vddb 0 bench_inv wn=2u wp=4u
* ck300: X rises 75 ps after a rising p0 at tA + 8n UI; Y is its complement
Vs_ckx sckx 0 PULSE({vdd} 0 {tA+dck-tsrc} {tedge} {tedge} {4*ui-tedge} {8*ui})
Vs_cky scky 0 PULSE(0 {vdd} {tA+dck-tsrc} {tedge} {tedge} {4*ui-tedge} {8*ui})
Xi_ckx sckx ck300x vddb 0 bench_inv
Xi_cky scky ck300y vddb 0 bench_inv

* slicer outputs: complement of the bits, into inverters
Vs_s0 ss0 0 PWL(0.0000n 0 2.2767n 0 2.3167n {vdd} 5.6100n {vdd} 5.6500n 0 8.9433n 0 8.9833n {vdd} 12.2767n {vdd} 12.3167n 0 13.9433n 0 13.9833n {vdd} 15.6100n {vdd} 15.6500n 0)
Vs_s1 ss1 0 PWL(0.0000n {vdd} 1.0267n {vdd} 1.0667n 0 4.3600n 0 4.4000n {vdd} 11.0267n {vdd} 11.0667n 0 12.6933n 0 12.7333n {vdd} 14.3600n {vdd} 14.4000n 0 16.0267n 0 16.0667n {vdd})
Vs_s2 ss2 0 PWL(0.0000n {vdd} 1.4433n {vdd} 1.4833n 0 3.1100n 0 3.1500n {vdd} 4.7767n {vdd} 4.8167n 0 6.4433n 0 6.4833n {vdd} 9.7767n {vdd} 9.8167n 0)
Vs_s3 ss3 0 PWL(0.0000n 0 3.5267n 0 3.5667n {vdd} 5.1933n {vdd} 5.2333n 0 6.8600n 0 6.9000n {vdd} 8.5267n {vdd} 8.5667n 0 11.8600n 0 11.9000n {vdd} 13.5267n {vdd} 13.5667n 0)
Xi_s0 ss0 s0 vddb 0 bench_inv
Xi_s1 ss1 s1 vddb 0 bench_inv
Xi_s2 ss2 s2 vddb 0 bench_inv
Xi_s3 ss3 s3 vddb 0 bench_inv

Xdx s0 s1 s2 s3 p0 p90 p180 p270 ck300x qx0 qx1 qx2 qx3 qx4 qx5 qx6 qx7 vddx 0 rx_lat4to8
Xdy s0 s1 s2 s3 p0 p90 p180 p270 ck300y qy0 qy1 qy2 qy3 qy4 qy5 qy6 qy7 vddy 0 rx_lat4to8

* next stage stand-in: an RTL flop's data input, ~3 fF (inverter n 0.5u / p 1u)
Xlx0 qx0 nlx0 vddb 0 bench_inv wn=0.5u wp=1u
Xlx1 qx1 nlx1 vddb 0 bench_inv wn=0.5u wp=1u
Xlx2 qx2 nlx2 vddb 0 bench_inv wn=0.5u wp=1u
Xlx3 qx3 nlx3 vddb 0 bench_inv wn=0.5u wp=1u
Xlx4 qx4 nlx4 vddb 0 bench_inv wn=0.5u wp=1u
Xlx5 qx5 nlx5 vddb 0 bench_inv wn=0.5u wp=1u
Xlx6 qx6 nlx6 vddb 0 bench_inv wn=0.5u wp=1u
Xlx7 qx7 nlx7 vddb 0 bench_inv wn=0.5u wp=1u
Xly0 qy0 nly0 vddb 0 bench_inv wn=0.5u wp=1u
Xly1 qy1 nly1 vddb 0 bench_inv wn=0.5u wp=1u
Xly2 qy2 nly2 vddb 0 bench_inv wn=0.5u wp=1u
Xly3 qy3 nly3 vddb 0 bench_inv wn=0.5u wp=1u
Xly4 qy4 nly4 vddb 0 bench_inv wn=0.5u wp=1u
Xly5 qy5 nly5 vddb 0 bench_inv wn=0.5u wp=1u
Xly6 qy6 nly6 vddb 0 bench_inv wn=0.5u wp=1u
Xly7 qy7 nly7 vddb 0 bench_inv wn=0.5u wp=1u

.tran 2p 16n

.control
run
let ui = 416.6667e-12
let tA = 0.5e-9
let vs = v(vddx)[0]
let vh = 0.5*vs
if vs < 1.0
  echo "error: supply not found"
  quit 1
end
* expected q0..q7 at each capture (8 values a capture), from the bits above
* captures 0..2 are copy X's (r = 16, 24, 32), captures 3..6 copy Y's (r = 12, 20, 28, 36)
compose ee values 0 1 0 0 0 0 1 1  1 0 0 0 1 0 0 1  0 0 1 1 0 1 1 0  1 1 1 1 0 1 0 0  0 0 1 1 1 0 0 0  1 0 0 1 0 0 1 1  0 1 1 0 1 0 1 1
compose rr values 16 24 32 12 20 28 36
let offx = 0
let ncx = 3
let offy = 3
let ncy = 4
let tc = vector(7)
let bits_ok = 1
let nbits = 0
let nchg = 0
let setup_min = 1
let hold_min = 1
foreach cp x y
  let o = off$cp
  let nc = nc$cp
  * rising ck300 crossings at the block's port
  let c = 0
  while c < nc
    let tdv = tA + (rr[o+c] - 0.5)*ui
    meas tran tx when v(ck300$cp)=$&vh rise=1 td=$&tdv > /dev/null
    let dtx = tx - tA - rr[o+c]*ui
    if (dtx < 30e-12) | (dtx > 150e-12)
      echo "error: ck300 edge not where the bench put it"
      quit 1
    end
    let tc[o+c] = tx
    let c = c + 1
  end
  foreach j 0 1 2 3 4 5 6 7
    let jj = $j
    let c = 0
    while c < nc
      let tt = tc[o+c]
      meas tran vq find v(q$cp$j) at=$&tt > /dev/null
      let e = ee[(o+c)*8+jj]
      let nbits = nbits + 1
      if e > 0.5
        if vq < 0.75*vs
          let bits_ok = 0
        end
      else
        if vq > 0.25*vs
          let bits_ok = 0
        end
      end
      if c < nc - 1
        let en = ee[(o+c+1)*8+jj]
        if en <> e
          let tw1 = tt - 2*ui
          let tw2 = tc[o+c+1] + 2*ui
          meas tran mn min v(q$cp$j) from=$&tw1 to=$&tw2 > /dev/null
          meas tran mx max v(q$cp$j) from=$&tw1 to=$&tw2 > /dev/null
          if (mn < vh) & (mx > vh)
            meas tran tq when v(q$cp$j)=$&vh cross=1 td=$&tw1 > /dev/null
            let h = tq - tt
            let s = tc[o+c+1] - tq
            let nchg = nchg + 1
          else
            let h = -1e-9
            let s = -1e-9
          end
          if h < hold_min
            let hold_min = h
          end
          if s < setup_min
            let setup_min = s
          end
        end
      end
      let c = c + 1
    end
  end
end
if setup_min > 0.5
  echo "error: no q change was measured"
  quit 1
end
let setup_min_ps = setup_min*1e12
let hold_min_ps = hold_min*1e12
* power of copy X over three whole words (tA + 8 UI .. tA + 32 UI)
let pa = tA + 8*ui
let pb = tA + 32*ui
meas tran iddx avg i(vddx) from=$&pa to=$&pb > /dev/null
let power_uw = -iddx*vs*1e6
if power_uw <= 0
  echo "error: power measure gave no current"
  quit 1
end
echo "bits_checked = $&nbits"
echo "changes_measured = $&nchg"
echo "bits_ok = $&bits_ok"
echo "setup_min_ps = $&setup_min_ps"
echo "hold_min_ps = $&hold_min_ps"
echo "power_uw = $&power_uw"
.endc
.end
