slicer_kick bench (design review R8): kick of a slicer's reset on sum after each decision
.include header.spice
.include cells.spice

* The slicer under test alone on `sum`: a source through 1 kohm (the hybrid's arms in
* parallel) and 45 fF (hybrid wire and the three other slicers' inputs), which with
* the slicer's own input makes ~60 fF in all. inn = ref_k: a refgen tap through
* 2.5 kohm with 0.5 pF cap_cmim. Its clock: 600 MHz, 30 ps edges, through a ckbuf
* stand-in inverter (Wp=4u/Wn=2u). A neighbour clocked by the opposite phase samples
* at the instant this clk falls through vdd/2 (ck_k falls as ck_(k+2) rises).
* Each cycle the source is set +-100 mV about the reference 370 ps before the rise (a
* decision of 1 or 0 whatever the slicer's offset alone), and back to the reference
* 250 ps after it; the reset edge comes 583 ps (~8 time constants) later, so sum
* minus its source at the reset edge is the kick alone. Cycles: 1,0,1,0,1,0; the
* last two are measured (the reference node has settled its own kicks by then).
Vdd vdd 0 {vdd}
Vckin ckin 0 PULSE({vdd} 0 1n 30p 30p 803.333p 1666.667p)
XCKP clk ckin vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2   $ ckbuf stand-in, PMOS
XCKN clk ckin 0 0 sg13_lv_nmos w=2u l=0.13u ng=1       $ ckbuf stand-in, NMOS
Cw_clk clk 0 5f                                        $ estimated wire, clock to one slicer
Vcmp srcp0 0 0.75
Vdin srcp srcp0 PWL(0.0p 0 600.0p 0 630.0p 0.1 1250.0p 0.1 1280.0p 0 2266.7p 0 2296.7p -0.1 2916.7p -0.1 2946.7p 0 3933.3p 0 3963.3p 0.1 4583.3p 0.1 4613.3p 0 5600.0p 0 5630.0p -0.1 6250.0p -0.1 6280.0p 0 7266.7p 0 7296.7p 0.1 7916.7p 0.1 7946.7p 0 8933.3p 0 8963.3p -0.1 9583.3p -0.1 9613.3p 0)
Rsum srcp sum 1k                   $ hybrid arms in parallel
Csum sum 0 45f                     $ hybrid wire and three other slicers
Vref refs 0 0.75
Rref refs inn 2.5k                 $ refgen tap source resistance
XCref inn 0 cap_cmim w=18.2u l=18.2u   $ refgen's 0.5 pF on ref_k
XDUT sum inn clk q qb vdd 0 slicer_sa
XLP qx q vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1    $ rx_lat4to8 input stand-in
XLN qx q 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
Cw_q q 0 5f                        $ estimated wire to rx_lat4to8
.control
set num_threads=1
let cmv = 0.75
tran 1p 11.0000n 0 2p
meas tran vddv find v(vdd) at=0.5n
let half = vddv/2
* decisions of cycles 4 (input +100 mV) and 5 (-100 mV), read before each next rise
meas tran qa find v(q) at=9.1667n
meas tran qb5 find v(q) at=10.8333n
if (qa lt 0.9*vddv) or (qb5 gt 0.1*vddv)
  echo "error: the slicer did not decide 1 then 0 in the measured cycles"
  quit 1
end
* the reset edges of cycles 4 and 5: clk falls through vdd/2 (5th and 6th fall)
meas tran tf1 when v(clk)=$&half fall=5
meas tran tf0 when v(clk)=$&half fall=6
if (tf1 lt 7.6667n) or (tf1 gt 9.3333n) or (tf0 lt 9.3333n)
  echo "error: reset edges not where the bench put them"
  quit 1
end
let dmax = 0
let rmax = 0
let ta = tf1 + -30p
let tb = tf0 + -30p
meas tran sa0 find v(sum) at=$&ta
meas tran pa0 find v(srcp) at=$&ta
meas tran sb0 find v(sum) at=$&tb
meas tran pb0 find v(srcp) at=$&tb
meas tran ra0 find v(inn) at=$&ta
meas tran rb0 find v(inn) at=$&tb
let dd = abs((sa0-pa0)-(sb0-pb0))*1000
if dd gt dmax
  let dmax = dd
end
let dr = abs(ra0-rb0)*1000
if dr gt rmax
  let rmax = dr
end
let ta = tf1 + -20p
let tb = tf0 + -20p
meas tran sa1 find v(sum) at=$&ta
meas tran pa1 find v(srcp) at=$&ta
meas tran sb1 find v(sum) at=$&tb
meas tran pb1 find v(srcp) at=$&tb
meas tran ra1 find v(inn) at=$&ta
meas tran rb1 find v(inn) at=$&tb
let dd = abs((sa1-pa1)-(sb1-pb1))*1000
if dd gt dmax
  let dmax = dd
end
let dr = abs(ra1-rb1)*1000
if dr gt rmax
  let rmax = dr
end
let ta = tf1 + -10p
let tb = tf0 + -10p
meas tran sa2 find v(sum) at=$&ta
meas tran pa2 find v(srcp) at=$&ta
meas tran sb2 find v(sum) at=$&tb
meas tran pb2 find v(srcp) at=$&tb
meas tran ra2 find v(inn) at=$&ta
meas tran rb2 find v(inn) at=$&tb
let dd = abs((sa2-pa2)-(sb2-pb2))*1000
if dd gt dmax
  let dmax = dd
end
let dr = abs(ra2-rb2)*1000
if dr gt rmax
  let rmax = dr
end
let ta = tf1 + 0p
let tb = tf0 + 0p
meas tran sa3 find v(sum) at=$&ta
meas tran pa3 find v(srcp) at=$&ta
meas tran sb3 find v(sum) at=$&tb
meas tran pb3 find v(srcp) at=$&tb
meas tran ra3 find v(inn) at=$&ta
meas tran rb3 find v(inn) at=$&tb
let dd = abs((sa3-pa3)-(sb3-pb3))*1000
if dd gt dmax
  let dmax = dd
end
let dr = abs(ra3-rb3)*1000
if dr gt rmax
  let rmax = dr
end
let ta = tf1 + 10p
let tb = tf0 + 10p
meas tran sa4 find v(sum) at=$&ta
meas tran pa4 find v(srcp) at=$&ta
meas tran sb4 find v(sum) at=$&tb
meas tran pb4 find v(srcp) at=$&tb
meas tran ra4 find v(inn) at=$&ta
meas tran rb4 find v(inn) at=$&tb
let dd = abs((sa4-pa4)-(sb4-pb4))*1000
if dd gt dmax
  let dmax = dd
end
let dr = abs(ra4-rb4)*1000
if dr gt rmax
  let rmax = dr
end
let ta = tf1 + 20p
let tb = tf0 + 20p
meas tran sa5 find v(sum) at=$&ta
meas tran pa5 find v(srcp) at=$&ta
meas tran sb5 find v(sum) at=$&tb
meas tran pb5 find v(srcp) at=$&tb
meas tran ra5 find v(inn) at=$&ta
meas tran rb5 find v(inn) at=$&tb
let dd = abs((sa5-pa5)-(sb5-pb5))*1000
if dd gt dmax
  let dmax = dd
end
let dr = abs(ra5-rb5)*1000
if dr gt rmax
  let rmax = dr
end
let ta = tf1 + 30p
let tb = tf0 + 30p
meas tran sa6 find v(sum) at=$&ta
meas tran pa6 find v(srcp) at=$&ta
meas tran sb6 find v(sum) at=$&tb
meas tran pb6 find v(srcp) at=$&tb
meas tran ra6 find v(inn) at=$&ta
meas tran rb6 find v(inn) at=$&tb
let dd = abs((sa6-pa6)-(sb6-pb6))*1000
if dd gt dmax
  let dmax = dd
end
let dr = abs(ra6-rb6)*1000
if dr gt rmax
  let rmax = dr
end
let ta = tf1 + 40p
let tb = tf0 + 40p
meas tran sa7 find v(sum) at=$&ta
meas tran pa7 find v(srcp) at=$&ta
meas tran sb7 find v(sum) at=$&tb
meas tran pb7 find v(srcp) at=$&tb
meas tran ra7 find v(inn) at=$&ta
meas tran rb7 find v(inn) at=$&tb
let dd = abs((sa7-pa7)-(sb7-pb7))*1000
if dd gt dmax
  let dmax = dd
end
let dr = abs(ra7-rb7)*1000
if dr gt rmax
  let rmax = dr
end
let ta = tf1 + 50p
let tb = tf0 + 50p
meas tran sa8 find v(sum) at=$&ta
meas tran pa8 find v(srcp) at=$&ta
meas tran sb8 find v(sum) at=$&tb
meas tran pb8 find v(srcp) at=$&tb
meas tran ra8 find v(inn) at=$&ta
meas tran rb8 find v(inn) at=$&tb
let dd = abs((sa8-pa8)-(sb8-pb8))*1000
if dd gt dmax
  let dmax = dd
end
let dr = abs(ra8-rb8)*1000
if dr gt rmax
  let rmax = dr
end
let ta = tf1 + 60p
let tb = tf0 + 60p
meas tran sa9 find v(sum) at=$&ta
meas tran pa9 find v(srcp) at=$&ta
meas tran sb9 find v(sum) at=$&tb
meas tran pb9 find v(srcp) at=$&tb
meas tran ra9 find v(inn) at=$&ta
meas tran rb9 find v(inn) at=$&tb
let dd = abs((sa9-pa9)-(sb9-pb9))*1000
if dd gt dmax
  let dmax = dd
end
let dr = abs(ra9-rb9)*1000
if dr gt rmax
  let rmax = dr
end
let ta = tf1 + 70p
let tb = tf0 + 70p
meas tran sa10 find v(sum) at=$&ta
meas tran pa10 find v(srcp) at=$&ta
meas tran sb10 find v(sum) at=$&tb
meas tran pb10 find v(srcp) at=$&tb
meas tran ra10 find v(inn) at=$&ta
meas tran rb10 find v(inn) at=$&tb
let dd = abs((sa10-pa10)-(sb10-pb10))*1000
if dd gt dmax
  let dmax = dd
end
let dr = abs(ra10-rb10)*1000
if dr gt rmax
  let rmax = dr
end
let ta = tf1 + 80p
let tb = tf0 + 80p
meas tran sa11 find v(sum) at=$&ta
meas tran pa11 find v(srcp) at=$&ta
meas tran sb11 find v(sum) at=$&tb
meas tran pb11 find v(srcp) at=$&tb
meas tran ra11 find v(inn) at=$&ta
meas tran rb11 find v(inn) at=$&tb
let dd = abs((sa11-pa11)-(sb11-pb11))*1000
if dd gt dmax
  let dmax = dd
end
let dr = abs(ra11-rb11)*1000
if dr gt rmax
  let rmax = dr
end
let ta = tf1 + 90p
let tb = tf0 + 90p
meas tran sa12 find v(sum) at=$&ta
meas tran pa12 find v(srcp) at=$&ta
meas tran sb12 find v(sum) at=$&tb
meas tran pb12 find v(srcp) at=$&tb
meas tran ra12 find v(inn) at=$&ta
meas tran rb12 find v(inn) at=$&tb
let dd = abs((sa12-pa12)-(sb12-pb12))*1000
if dd gt dmax
  let dmax = dd
end
let dr = abs(ra12-rb12)*1000
if dr gt rmax
  let rmax = dr
end
let ta = tf1 + 100p
let tb = tf0 + 100p
meas tran sa13 find v(sum) at=$&ta
meas tran pa13 find v(srcp) at=$&ta
meas tran sb13 find v(sum) at=$&tb
meas tran pb13 find v(srcp) at=$&tb
meas tran ra13 find v(inn) at=$&ta
meas tran rb13 find v(inn) at=$&tb
let dd = abs((sa13-pa13)-(sb13-pb13))*1000
if dd gt dmax
  let dmax = dd
end
let dr = abs(ra13-rb13)*1000
if dr gt rmax
  let rmax = dr
end
let k1 = (sa3-pa3)*1000
let k0 = (sb3-pb3)*1000
let kd = k1-k0
let rk1 = (ra3-cmv)*1000
let rk0 = (rb3-cmv)*1000
let rkd = rk1-rk0
echo "kick_after_1_mv = $&k1"
echo "kick_after_0_mv = $&k0"
echo "kick_diff_mv = $&kd"
echo "kick_diff_window_max_mv = $&dmax"
echo "ref_kick_after_1_mv = $&rk1"
echo "ref_kick_after_0_mv = $&rk0"
echo "ref_kick_diff_window_max_mv = $&rmax"
quit 0
.endc
.end
