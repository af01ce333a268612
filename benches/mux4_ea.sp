*==============================================================================
* mux4_ea.sp  bench: bits, edges, UI widths, skew, glitch, delay, power
*==============================================================================
.include header.spice
.include cells.spice
.param ui=416.6667p t0=1n

*------------------------------------------------------------------------------
* supplies
*------------------------------------------------------------------------------
Vbench  vb  0  {vdd}                               $ clock and data drivers, predriver loads
Vmain   vm  0  {vdd}                               $ the MUX alone (its power)

*------------------------------------------------------------------------------
* clocks: 600 MHz, phase k rises at t0 + k UI; data: d_k moves 60 ps after ck_(k+2)
*------------------------------------------------------------------------------
.subckt bench_inv in out vdd wp=8u wn=4u cw=10f
XP  out in vdd vdd  sg13_lv_pmos  w={wp}  l=0.13u  ng=1
XN  out in 0   0    sg13_lv_nmos  w={wn}  l=0.13u  ng=1
Cw  out 0  {cw}
.ends bench_inv
* Source edges are centred ~15 ps (the inverter's delay) before the nominal instant.
Vs0   s0  0  PULSE({vdd} 0 {t0-35p}      40p 40p {2*ui-40p} {4*ui})
Vs1   s1  0  PULSE({vdd} 0 {t0+ui-35p}   40p 40p {2*ui-40p} {4*ui})
Vs2   s2  0  PULSE({vdd} 0 {t0+2*ui-35p} 40p 40p {2*ui-40p} {4*ui})
Vs3   s3  0  PULSE({vdd} 0 {t0+3*ui-35p} 40p 40p {2*ui-40p} {4*ui})
XC0   s0  c0  vb  bench_inv                        $ 8u/4u: clock buffer stand-in into one MUX and 10 fF of wire
XC1   s1  c1  vb  bench_inv
XC2   s2  c2  vb  bench_inv
XC3   s3  c3  vb  bench_inv
* Sources carry the complement.  Stream k holds bits k, k+4, k+8, ... (14 each):
*   d0  0 1 1 1 1 0 0 0 1 0 1 1 0 1      d2  0 1 1 1 0 0 0 0 0 1 0 1 1 0
*   d1  0 1 0 0 1 1 1 0 1 0 0 1 0 0      d3  0 0 0 0 1 1 1 0 0 0 0 1 1 0
Vsd0  sd0 0  PWL(0 {vdd} 1858.333p {vdd} 1898.333p 0 8525.001p 0 8565.001p {vdd}
+ 13525.001p {vdd} 13565.001p 0 15191.668p 0 15231.668p {vdd} 16858.335p {vdd} 16898.335p 0
+ 20191.668p 0 20231.668p {vdd} 21858.335p {vdd} 21898.335p 0)
Vsd1  sd1 0  PWL(0 {vdd} 2275.000p {vdd} 2315.000p 0 3941.667p 0 3981.667p {vdd}
+ 7275.001p {vdd} 7315.001p 0 12275.001p 0 12315.001p {vdd} 13941.668p {vdd} 13981.668p 0
+ 15608.335p 0 15648.335p {vdd} 18941.668p {vdd} 18981.668p 0 20608.335p 0 20648.335p {vdd})
Vsd2  sd2 0  PWL(0 {vdd} 2691.667p {vdd} 2731.667p 0 7691.667p 0 7731.667p {vdd}
+ 16025.001p {vdd} 16065.001p 0 17691.668p 0 17731.668p {vdd} 19358.335p {vdd} 19398.335p 0
+ 22691.668p 0 22731.668p {vdd})
Vsd3  sd3 0  PWL(0 {vdd} 8108.334p {vdd} 8148.334p 0 13108.334p 0 13148.334p {vdd}
+ 19775.002p {vdd} 19815.002p 0 23108.335p 0 23148.335p {vdd})
XD0   sd0 d0  vb  bench_inv  wp=2u wn=1u cw=8f     $ 2u/1u: tx_lat8to4's output flop stage (wn=1u wp=2u), 8 fF of wire
XD1   sd1 d1  vb  bench_inv  wp=2u wn=1u cw=8f
XD2   sd2 d2  vb  bench_inv  wp=2u wn=1u cw=8f
XD3   sd3 d3  vb  bench_inv  wp=2u wn=1u cw=8f

*------------------------------------------------------------------------------
* device under test and its next stages, every leg enabled
*------------------------------------------------------------------------------
Xm   d0 d1 d2 d3 c0 c1 c2 c3 om obm vm 0 mux4_ea
Cw_om  om   0  5f                                 $ estimated wire MUX to predrv, as in the lane
Cw_obm obm  0  5f                                 $ estimated wire MUX to predrv_rep, equal
XPm  om  vb vb vb vb vb vb vb vb vb vb vb vb
+    pm_gp0 pm_gp1 pm_gp2 pm_gp3 pm_gp4 pm_gp5 pm_gp6 pm_gn0 pm_gn1 pm_gn2 pm_gn3 pm_gn4 pm_gn5 pm_gn6
+    vb 0 predrv
XPr  obm vb vb vb vb vb vb vb vb vb vb vb vb
+    pr_gp0 pr_gp1 pr_gp2 pr_gp3 pr_gp4 pr_gp5 pr_gp6 pr_gn0 pr_gn1 pr_gn2 pr_gn3 pr_gn4 pr_gn5 pr_gn6
+    vb 0 predrv_rep

* time step: 10 ps cap, KLU (doc/blocks/mux4_ea.md, time step)
.option klu
.tran 10p 24750p 0 10p

.control
set noaskquit
run

*------------------------------------------------------------------------------
* bits in time order; bit n sits in window n mod 4 from t0 + n UI
*------------------------------------------------------------------------------
compose bits values 0 0 0 0 1 1 1 0 1 0 1 0 1 0 1 0 1 1 0 1 0 1 0 1 0 1 0 1
+ 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 1 1 0 0 0
let nb   = length(bits)
let ui   = 416.6667e-12
let t0   = 1e-9
let vdd  = v(vb)[0]
let vh   = vdd/2
let v20  = 0.2*vdd
let v80  = 0.8*vdd
let t8   = t0 + 8*ui

* Search windows follow the corner's delay: out's and x's first edge after bit 8 (0 -> 1).
meas tran r8 when v(om)=$&vh rise=1 td=$&t8
meas tran x8 when v(xm.x)=$&vh fall=1 td=$&t8
let dm = r8 - t8
let dx = x8 - t8
if (dm le 0) + (dm ge 2*ui)
  echo "error: no out edge within 2 UI of bit 8"
  quit 1
end

*------------------------------------------------------------------------------
* bit check at mid-UI on out and outb, from bit 4
*------------------------------------------------------------------------------
let bit_errors = 0
let n = 4
while n < nb
  let ts = t0 + (n + 0.5)*ui + dm
  meas tran so find v(om) at=$&ts
  meas tran sb find v(obm) at=$&ts
  let b = bits[n]
  let bit_errors = bit_errors + b*((so lt v80) + (sb gt v20)) + (1-b)*((so gt v20) + (sb lt v80))
  let n = n + 1
end
echo "bit_errors = $&bit_errors"
if bit_errors gt 0
  echo "error: mux4_ea sent a wrong bit (out or outb on the wrong side of 20/80% of vdd at mid-UI)"
  quit 1
end

*------------------------------------------------------------------------------
* each boundary from bit 8: crossings, 20-80% edges, clock, glitch
*------------------------------------------------------------------------------
foreach v rise fall tout sko dly eo eb ex gl glx
  let $v = vector(nb)*0
end
let n = 8
while n < nb
  let b  = bits[n]
  let k  = n - 4*floor(n/4)
  let ta = t0 + (n - 0.5)*ui + dm
  let tx = t0 + (n - 0.5)*ui + dx
  if b ne bits[n-1]
    let rise[n] = b
    let fall[n] = 1 - b
    let lo = b*v20 + (1-b)*v80
    let hi = b*v80 + (1-b)*v20
    let tc = t0 + (n - 0.4)*ui
    meas tran tck when v(c$&k)=$&vh rise=1 td=$&tc
    meas tran tao when v(om)=$&vh cross=1 td=$&ta
    meas tran tab when v(obm)=$&vh cross=1 td=$&ta
    meas tran qo trig v(om) val=$&lo cross=1 td=$&ta targ v(om) val=$&hi cross=1 td=$&ta
    meas tran qb trig v(obm) val=$&hi cross=1 td=$&ta targ v(obm) val=$&lo cross=1 td=$&ta
    meas tran qx trig v(xm.x) val=$&hi cross=1 td=$&tx targ v(xm.x) val=$&lo cross=1 td=$&tx
    let tout[n] = tao
    let sko[n] = tao - tab
    let dly[n] = tao - tck
    let eo[n]  = qo
    let eb[n]  = qb
    let ex[n]  = qx
  else
    let ga = ta + 0.1*ui
    let gb = ta + ui
    let gxa = tx + 0.1*ui
    let gxb = tx + ui
    meas tran gmax max v(om) from=$&ga to=$&gb
    meas tran gmin min v(om) from=$&ga to=$&gb
    meas tran xmax max v(xm.x) from=$&gxa to=$&gxb
    meas tran xmin min v(xm.x) from=$&gxa to=$&gxb
    let gl[n]  = (1-b)*gmax + b*(vdd - gmin)
    let glx[n] = b*xmax + (1-b)*(vdd - xmin)
  end
  let n = n + 1
end
let edge = rise + fall
* supply over the PRBS7 section, bits 28..47
meas tran imain avg i(vmain) from=12.666668e-09 to=21e-09

*------------------------------------------------------------------------------
* UI widths: bits 8..15 and 20..27, both boundaries transitions, by window
*------------------------------------------------------------------------------
let uiw = vector(16)
let uim = vector(4)*0
let j = 0
while j < 16
  let n = 8 + j + 4*floor(j/8)
  let uiw[j] = tout[n+1] - tout[n]
  let k = n - 4*floor(n/4)
  let uim[k] = uim[k] + uiw[j]/4
  let j = j + 1
end

*------------------------------------------------------------------------------
* plausibility, then the figures
*------------------------------------------------------------------------------
let m_ps = 1e12
let big  = 1
let ok = (vecmin(eo + (1-edge)*big) gt 5p) * (vecmax(eo) lt 300p) * (vecmin(dly + (1-edge)*big) gt 0)
let ok = ok * (vecmax(dly) lt 800p) * (vecmin(uim) gt 300p) * (vecmax(uim) lt 530p) * (imain lt 0)
let ok = ok * (abs(mean(sko*rise)/mean(rise)) lt 100p) * (abs(mean(sko*fall)/mean(fall)) lt 100p)
if ok lt 1
  echo "error: a measure of the mux4_ea bench is out of its plausible range"
  quit 1
end
let bits_simulated    = nb
let bits_checked      = nb - 4
let tr_out_ps         = vecmax(eo*rise)*m_ps
let tf_out_ps         = vecmax(eo*fall)*m_ps
let tr_outb_ps        = vecmax(eb*fall)*m_ps
let tf_outb_ps        = vecmax(eb*rise)*m_ps
let tr_out_mean_ps    = mean(eo*rise)/mean(rise)*m_ps
let tf_out_mean_ps    = mean(eo*fall)/mean(fall)*m_ps
let tr_x_ps           = vecmax(ex*fall)*m_ps
let tf_x_ps           = vecmax(ex*rise)*m_ps
let ui0_ps            = uim[0]*m_ps
let ui1_ps            = uim[1]*m_ps
let ui2_ps            = uim[2]*m_ps
let ui3_ps            = uim[3]*m_ps
let ui_spread_ps      = (vecmax(uim) - vecmin(uim))*m_ps
let ui_width_pp_ps    = (vecmax(uiw) - vecmin(uiw))*m_ps
let skew_out_rise_ps  = mean(sko*rise)/mean(rise)*m_ps
let skew_out_fall_ps  = mean(sko*fall)/mean(fall)*m_ps
let skew_out_rise_absmax_ps = vecmax(abs(sko)*rise)*m_ps
let skew_out_fall_absmax_ps = vecmax(abs(sko)*fall)*m_ps
let glitch_out_mv     = vecmax(gl)*1e3
let glitch_x_mv       = vecmax(glx)*1e3
let ck_to_out_rise_ps = mean(dly*rise)/mean(rise)*m_ps
let ck_to_out_fall_ps = mean(dly*fall)/mean(fall)*m_ps
let ck_to_out_ps      = mean(dly*edge)/mean(edge)*m_ps
let ck_to_out_pp_ps   = (vecmax(dly) - vecmin(dly + (1-edge)*big))*m_ps
let supply_prbs_uw    = -imain*vdd*1e6
print bits_simulated bits_checked tr_out_ps tf_out_ps tr_outb_ps tf_outb_ps tr_out_mean_ps tf_out_mean_ps
+ tr_x_ps tf_x_ps ui0_ps ui1_ps ui2_ps ui3_ps ui_spread_ps ui_width_pp_ps skew_out_rise_ps
+ skew_out_fall_ps skew_out_rise_absmax_ps skew_out_fall_absmax_ps glitch_out_mv glitch_x_mv
+ ck_to_out_rise_ps ck_to_out_fall_ps ck_to_out_ps ck_to_out_pp_ps supply_prbs_uw
.endc
.end
