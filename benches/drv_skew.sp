drv_skew bench: pad-vs-rep skew at sum with the far end high and low, edges, power
* Three copies of the near end's transmit and hybrid path, each with the real blocks:
* stand-in MUX output inverters (Wp=4u/Wn=2u, the plan's stand-in; driven by bench PWL
* sources with 35 ps edges) -> predrv/predrv_rep -> drv_sst/drv_rep -> pad_io, channel
* (circuits/channel.sp) to the far pad (bench: 200 fF, the far die's 50 ohm source to its
* rail), rep_line (with its generated rep_line_fit) at rep, hybrid to sum, sum loaded
* by a stand-in of the four slicers' input gates.
*   copy M: only the main path switches (outb held): sum's pad contribution;
*   copy R: only the replica switches (out held): sum's rep contribution;
*   copy B: both switch (the lane's case): own-echo residue at sum, then 24 PRBS7 bits
*           at 2.4 Gb/s for the supply power of predrivers, driver and replica+rep_line.
* Far end of M and R parked low for their edges at 0.3 and 1.9 ns, then its rail steps
* high at 2.5 ns and the same edges come again at 10.85 and 12.45 ns, 20 UI after; B's far
* end stays low. One transient.
* Skew: each contribution at sum normalised between its value just before the edge and
* 600 ps after the bench's input edge (before the far-end reflection returns, ~570 ps
* after the pad's edge), 50% crossing times, in each far state;
* skew_rise = pad rising minus rep falling (in rising), skew_fall = pad falling minus rep
* rising; skew_rise_ps and skew_fall_ps are the far-low ones. pad_shift: the pad's own
* 50% crossing (normalised alike) far high minus far low, per edge.
* Codes: found at the corner before the transient, as calibration sets them, in a second,
* DC-only circuit, so that the transient carries none of its devices: pu and pd the codes
* nearest 50 ohm of drv_sst through its predriver, pad at VDD/2 (as benches/drv_sst.sp),
* then trim the code nearest 278.6 ohm of rep_line at that pu, rep at VDD/2 (as
* benches/rep_line.sp). At the locked corners: pu/pd/trim tt 21/23/16, ss 42/44/7, ff 8/10/22.
.include header.spice
.include cells.spice
vd vdd 0 {vdd}
vs vss 0 0
* code bits: set by the code search in .control
vpu0 pu0 0 0
vpd0 pd0 0 0
vpu1 pu1 0 0
vpd1 pd1 0 0
vpu2 pu2 0 0
vpd2 pd2 0 0
vpu3 pu3 0 0
vpd3 pd3 0 0
vpu4 pu4 0 0
vpd4 pd4 0 0
vpu5 pu5 0 0
vpd5 pd5 0 0
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
* ---- copy M
vam sam 0 PWL(0.0p {vdd*1} 300.0p {vdd*1} 335.0p {vdd*0} 1900.0p {vdd*0} 1935.0p {vdd*1} 10850.0p {vdd*1} 10885.0p {vdd*0} 12450.0p {vdd*0} 12485.0p {vdd*1})   $ stand-in input = NOT in
vbm sbm 0 PWL(0.0p {vdd*0})   $ stand-in input for outb = in
XSAPm inm sam vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1   $ stand-in MUX out inverter
XSANm inm sam vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XSBPm inrm sbm vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1   $ stand-in MUX outb inverter
XSBNm inrm sbm vss vss sg13_lv_nmos w=2u l=0.13u ng=1
Cw_inm inm vss 5f   $ estimated wire MUX to predrv (as mux4_ea's Cw_out)
Cw_inrm inrm vss 5f   $ estimated wire MUX to predrv_rep
XPDm inm pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 gp0m gp1m gp2m gp3m gp4m gp5m gp6m gn0m gn1m gn2m gn3m gn4m gn5m gn6m vdd vss predrv
XDRm gp0m gp1m gp2m gp3m gp4m gp5m gp6m gn0m gn1m gn2m gn3m gn4m gn5m gn6m corem vdd vss drv_sst
XPRm inrm pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 rgp0m rgp1m rgp2m rgp3m rgp4m rgp5m rgp6m rgn0m rgn1m rgn2m rgn3m rgn4m rgn5m rgn6m vdd vss predrv_rep
XDRRm rgp0m rgp1m rgp2m rgp3m rgp4m rgp5m rgp6m rgn0m rgn1m rgn2m rgn3m rgn4m rgn5m rgn6m repm vdd vss drv_rep
XRLm repm t0 t1 t2 t3 t4 pu0 pu1 pu2 pu3 pu4 pu5 vdd vss rep_line
XPADm padm corem vdd vss pad_io
XCHm padm farm vss channel
Cfarm farm 0 200f   $ far die's pad (bench)
Rfarm farm farsrc 50   $ far die's source (bench)
XHYm corem repm summ vdd vss hybrid
XSLm vss summ vss vss sg13_lv_nmos w=16u l=0.2u ng=8   $ stand-in: the four slicers' input gates (4 x 4u/0.2u)
* ---- copy R
var sar 0 PWL(0.0p {vdd*1})   $ stand-in input = NOT in
vbr sbr 0 PWL(0.0p {vdd*0} 300.0p {vdd*0} 335.0p {vdd*1} 1900.0p {vdd*1} 1935.0p {vdd*0} 10850.0p {vdd*0} 10885.0p {vdd*1} 12450.0p {vdd*1} 12485.0p {vdd*0})   $ stand-in input for outb = in
XSAPr inr sar vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1   $ stand-in MUX out inverter
XSANr inr sar vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XSBPr inrr sbr vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1   $ stand-in MUX outb inverter
XSBNr inrr sbr vss vss sg13_lv_nmos w=2u l=0.13u ng=1
Cw_inr inr vss 5f   $ estimated wire MUX to predrv (as mux4_ea's Cw_out)
Cw_inrr inrr vss 5f   $ estimated wire MUX to predrv_rep
XPDr inr pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 gp0r gp1r gp2r gp3r gp4r gp5r gp6r gn0r gn1r gn2r gn3r gn4r gn5r gn6r vdd vss predrv
XDRr gp0r gp1r gp2r gp3r gp4r gp5r gp6r gn0r gn1r gn2r gn3r gn4r gn5r gn6r corer vdd vss drv_sst
XPRr inrr pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 rgp0r rgp1r rgp2r rgp3r rgp4r rgp5r rgp6r rgn0r rgn1r rgn2r rgn3r rgn4r rgn5r rgn6r vdd vss predrv_rep
XDRRr rgp0r rgp1r rgp2r rgp3r rgp4r rgp5r rgp6r rgn0r rgn1r rgn2r rgn3r rgn4r rgn5r rgn6r repr vdd vss drv_rep
XRLr repr t0 t1 t2 t3 t4 pu0 pu1 pu2 pu3 pu4 pu5 vdd vss rep_line
XPADr padr corer vdd vss pad_io
XCHr padr farr vss channel
Cfarr farr 0 200f   $ far die's pad (bench)
Rfarr farr farsrc 50   $ far die's source (bench)
XHYr corer repr sumr vdd vss hybrid
XSLr vss sumr vss vss sg13_lv_nmos w=16u l=0.2u ng=8   $ stand-in: the four slicers' input gates (4 x 4u/0.2u)
vfar farsrc 0 PWL(0.0p 0 2500.0p 0 2535.0p {vdd})   $ far die's rail behind copies M and R: its driver turns high after the far-low edges
* ---- copy B
vddpreb vddpreb 0 {vdd}   $ predrv + predrv_rep supply (ammeter)
vdddrvb vdddrvb 0 {vdd}   $ drv_sst supply
vddrepb vddrepb 0 {vdd}   $ drv_rep + rep_line supply
vab sab 0 PWL(0.0p {vdd*1} 300.0p {vdd*1} 335.0p {vdd*0} 1900.0p {vdd*0} 1935.0p {vdd*1} 3000.0p {vdd*1} 3035.0p {vdd*0} 3416.7p {vdd*0} 3451.7p {vdd*1} 4666.7p {vdd*1} 4701.7p {vdd*0} 5083.3p {vdd*0} 5118.3p {vdd*1} 5500.0p {vdd*1} 5535.0p {vdd*0} 6333.3p {vdd*0} 6368.3p {vdd*1} 7166.7p {vdd*1} 7201.7p {vdd*0} 8416.7p {vdd*0} 8451.7p {vdd*1} 8833.3p {vdd*1} 8868.3p {vdd*0} 9250.0p {vdd*0} 9285.0p {vdd*1} 9666.7p {vdd*1} 9701.7p {vdd*0} 10083.3p {vdd*0} 10118.3p {vdd*1} 10916.7p {vdd*1} 10951.7p {vdd*0})   $ stand-in input = NOT in
vbb sbb 0 PWL(0.0p {vdd*0} 300.0p {vdd*0} 335.0p {vdd*1} 1900.0p {vdd*1} 1935.0p {vdd*0} 3000.0p {vdd*0} 3035.0p {vdd*1} 3416.7p {vdd*1} 3451.7p {vdd*0} 4666.7p {vdd*0} 4701.7p {vdd*1} 5083.3p {vdd*1} 5118.3p {vdd*0} 5500.0p {vdd*0} 5535.0p {vdd*1} 6333.3p {vdd*1} 6368.3p {vdd*0} 7166.7p {vdd*0} 7201.7p {vdd*1} 8416.7p {vdd*1} 8451.7p {vdd*0} 8833.3p {vdd*0} 8868.3p {vdd*1} 9250.0p {vdd*1} 9285.0p {vdd*0} 9666.7p {vdd*0} 9701.7p {vdd*1} 10083.3p {vdd*1} 10118.3p {vdd*0} 10916.7p {vdd*0} 10951.7p {vdd*1})   $ stand-in input for outb = in
XSAPb inb sab vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1   $ stand-in MUX out inverter
XSANb inb sab vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XSBPb inrb sbb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1   $ stand-in MUX outb inverter
XSBNb inrb sbb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
Cw_inb inb vss 5f   $ estimated wire MUX to predrv (as mux4_ea's Cw_out)
Cw_inrb inrb vss 5f   $ estimated wire MUX to predrv_rep
XPDb inb pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 gp0b gp1b gp2b gp3b gp4b gp5b gp6b gn0b gn1b gn2b gn3b gn4b gn5b gn6b vddpreb vss predrv
XDRb gp0b gp1b gp2b gp3b gp4b gp5b gp6b gn0b gn1b gn2b gn3b gn4b gn5b gn6b coreb vdddrvb vss drv_sst
XPRb inrb pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 rgp0b rgp1b rgp2b rgp3b rgp4b rgp5b rgp6b rgn0b rgn1b rgn2b rgn3b rgn4b rgn5b rgn6b vddpreb vss predrv_rep
XDRRb rgp0b rgp1b rgp2b rgp3b rgp4b rgp5b rgp6b rgn0b rgn1b rgn2b rgn3b rgn4b rgn5b rgn6b repb vddrepb vss drv_rep
XRLb repb t0 t1 t2 t3 t4 pu0 pu1 pu2 pu3 pu4 pu5 vddrepb vss rep_line
XPADb padb coreb vdd vss pad_io
XCHb padb farb vss channel
Cfarb farb 0 200f   $ far die's pad (bench)
Rfarb farb 0 50   $ far die's source, parked low (bench)
XHYb coreb repb sumb vdd vss hybrid
XSLb vss sumb vss vss sg13_lv_nmos w=16u l=0.2u ng=8   $ stand-in: the four slicers' input gates (4 x 4u/0.2u)
* time step: 10 ps cap, KLU (doc/blocks/driver.md, time step)
.option klu
.tran 10p 13.1n 0 10p
.control
*------------------------------------------------------------------------------
* code search: drv_sst pull-up and pull-down sides (drv_sst's bench), rep_line (its bench)
*------------------------------------------------------------------------------
circbyline drv_skew bench: code search
circbyline .include header.spice
circbyline .include cells.spice
circbyline vd vdd 0 {vdd}
circbyline vs vss 0 0
circbyline vcode code 0 0
circbyline Bc0 c0 0 V = {vdd}*(floor(V(code)/1+1e-3) - 2*floor(V(code)/2+1e-3))
circbyline Bc1 c1 0 V = {vdd}*(floor(V(code)/2+1e-3) - 2*floor(V(code)/4+1e-3))
circbyline Bc2 c2 0 V = {vdd}*(floor(V(code)/4+1e-3) - 2*floor(V(code)/8+1e-3))
circbyline Bc3 c3 0 V = {vdd}*(floor(V(code)/8+1e-3) - 2*floor(V(code)/16+1e-3))
circbyline Bc4 c4 0 V = {vdd}*(floor(V(code)/16+1e-3) - 2*floor(V(code)/32+1e-3))
circbyline Bc5 c5 0 V = {vdd}*(floor(V(code)/32+1e-3) - 2*floor(V(code)/64+1e-3))
circbyline XSPU inu vss vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
circbyline XSNU inu vss vss vss sg13_lv_nmos w=2u l=0.13u ng=1
circbyline XSPD ind vdd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
circbyline XSND ind vdd vss vss sg13_lv_nmos w=2u l=0.13u ng=1
circbyline XPDU inu c0 c1 c2 c3 c4 c5 vss vss vss vss vss vss gpu0 gpu1 gpu2 gpu3 gpu4 gpu5 gpu6 gnu0 gnu1 gnu2 gnu3 gnu4 gnu5 gnu6 vdd vss predrv
circbyline XDRU gpu0 gpu1 gpu2 gpu3 gpu4 gpu5 gpu6 gnu0 gnu1 gnu2 gnu3 gnu4 gnu5 gnu6 padu vdd vss drv_sst
circbyline XPDD ind vss vss vss vss vss vss c0 c1 c2 c3 c4 c5 gpd0 gpd1 gpd2 gpd3 gpd4 gpd5 gpd6 gnd0 gnd1 gnd2 gnd3 gnd4 gnd5 gnd6 vdd vss predrv
circbyline XDRD gpd0 gpd1 gpd2 gpd3 gpd4 gpd5 gpd6 gnd0 gnd1 gnd2 gnd3 gnd4 gnd5 gnd6 padd vdd vss drv_sst
circbyline vpadu padu 0 {vdd/2}
circbyline vpadd padd 0 {vdd/2}
circbyline vq0 q0 0 0
circbyline vq1 q1 0 0
circbyline vq2 q2 0 0
circbyline vq3 q3 0 0
circbyline vq4 q4 0 0
circbyline vq5 q5 0 0
circbyline vtc tcode 0 0
circbyline Bt0 t0 0 V = {vdd}*(floor(V(tcode)/1+1e-3) - 2*floor(V(tcode)/2+1e-3))
circbyline Bt1 t1 0 V = {vdd}*(floor(V(tcode)/2+1e-3) - 2*floor(V(tcode)/4+1e-3))
circbyline Bt2 t2 0 V = {vdd}*(floor(V(tcode)/4+1e-3) - 2*floor(V(tcode)/8+1e-3))
circbyline Bt3 t3 0 V = {vdd}*(floor(V(tcode)/8+1e-3) - 2*floor(V(tcode)/16+1e-3))
circbyline Bt4 t4 0 V = {vdd}*(floor(V(tcode)/16+1e-3) - 2*floor(V(tcode)/32+1e-3))
circbyline XRL rep t0 t1 t2 t3 t4 q0 q1 q2 q3 q4 q5 vdd vss rep_line
circbyline vrep rep 0 {vdd/2}
circbyline .end
dc vcode 0 63 1
let vdv = v(vdd)[0]
* an `if` on a missing vector takes its else branch: the guard is written that way round
if (vdv >= 1.0)
  echo "code search: supply $&vdv V"
else
  echo "error: no supply in the code search"
  quit 1
end
if (v(c5)[63] < 0.9*vdv) | (v(c0)[63] < 0.9*vdv) | (v(c5)[0] > 0.1) | (v(c3)[8] < 0.9*vdv) | (v(c2)[8] > 0.1)
  echo "error: code search decode"
  quit 1
end
let rpu = (vdv - v(padu))/i(vpadu)
let rpd = v(padd)/(-i(vpadd))
if (rpu[0] < 20) | (rpd[0] < 20) | (rpu[0] > 1000) | (rpd[0] > 1000) | (rpu[63] >= rpu[0]) | (rpd[63] >= rpd[0])
  echo "error: code search: driver impedance out of sense (or not falling with the code)"
  quit 1
end
let bpu = 0
let bpd = 0
let c = 0
while c < 64
  if abs(rpu[c] - 50) < abs(rpu[bpu] - 50)
    let bpu = c
  end
  if abs(rpd[c] - 50) < abs(rpd[bpd] - 50)
    let bpd = c
  end
  let c = c + 1
end
* a vector lives in its analysis' plot: the codes go on as variables
set pu_used = "$&bpu"
set pd_used = "$&bpd"
let k = 0
while k < 6
  let b = vdv*(floor(bpu/(2^k)+1e-3) - 2*floor(bpu/(2^(k+1))+1e-3))
  alter vq$&k dc = $&b
  let k = k + 1
end
dc vtc 0 31 1
let vdv = v(vdd)[0]
if (v(t4)[31] < 0.9*vdv) | (v(t0)[30] > 0.1) | (v(t1)[2] < 0.9*vdv)
  echo "error: code search trim decode"
  quit 1
end
let rt = (vdv - v(rep))/i(vrep)
if (rt[0] < 100) | (rt[0] > 1000) | (rt[31] <= rt[0])
  echo "error: code search: rep_line resistance out of sense (or not rising with the trim code)"
  quit 1
end
let bt = 0
let c = 0
while c < 32
  if abs(rt[c] - 278.6) < abs(rt[bt] - 278.6)
    let bt = c
  end
  let c = c + 1
end
set trim_used = "$&bt"
let bpu = $pu_used
let bpd = $pd_used
setcirc 2
let k = 0
while k < 6
  let b = vdv*(floor(bpu/(2^k)+1e-3) - 2*floor(bpu/(2^(k+1))+1e-3))
  alter vpu$&k dc = $&b
  let b = vdv*(floor(bpd/(2^k)+1e-3) - 2*floor(bpd/(2^(k+1))+1e-3))
  alter vpd$&k dc = $&b
  if k < 5
    let b = vdv*(floor(bt/(2^k)+1e-3) - 2*floor(bt/(2^(k+1))+1e-3))
    alter vt$&k dc = $&b
  end
  let k = k + 1
end
*------------------------------------------------------------------------------
* far end parked low: the first transient, at those codes
*------------------------------------------------------------------------------
run
let vdv = v(vdd)[0]
let cpu = (v(pu0)[0] + 2*v(pu1)[0] + 4*v(pu2)[0] + 8*v(pu3)[0] + 16*v(pu4)[0] + 32*v(pu5)[0])/vdv
let cpd = (v(pd0)[0] + 2*v(pd1)[0] + 4*v(pd2)[0] + 8*v(pd3)[0] + 16*v(pd4)[0] + 32*v(pd5)[0])/vdv
let ctr = (v(t0)[0] + 2*v(t1)[0] + 4*v(t2)[0] + 8*v(t3)[0] + 16*v(t4)[0])/vdv
* every guard below is written so that a missing vector (a failed measure) takes the error branch
if (abs(cpu - $pu_used) < 0.01) & (abs(cpd - $pd_used) < 0.01) & (abs(ctr - $trim_used) < 0.01)
else
  echo "error: the code nets do not hold the codes found"
  quit 1
end
*------------------------------------------------------------------------------
* driver edges, 20-80: pad (copy M), rep (copy R)
*------------------------------------------------------------------------------
meas tran pad_rise_a find v(corem) at=2.8e-10
meas tran pad_rise_b find v(corem) at=9e-10
let pad_rise_lo = pad_rise_a + 0.2*(pad_rise_b - pad_rise_a)
let pad_rise_hi = pad_rise_a + 0.8*(pad_rise_b - pad_rise_a)
meas tran pad_rise_t1 when v(corem) = $&pad_rise_lo rise=1 from=3e-10
meas tran pad_rise_t2 when v(corem) = $&pad_rise_hi rise=1 from=3e-10
let pad_rise_e = (pad_rise_t2 - pad_rise_t1)*1e12
if (pad_rise_e > 0) & (pad_rise_e <= 300)
else
  echo "error: meas pad_rise failed"
  quit 1
end
echo "pad_rise_20_80_ps = $&pad_rise_e"
meas tran pad_fall_a find v(corem) at=1.88e-09
meas tran pad_fall_b find v(corem) at=2.5e-09
let pad_fall_lo = pad_fall_a + 0.2*(pad_fall_b - pad_fall_a)
let pad_fall_hi = pad_fall_a + 0.8*(pad_fall_b - pad_fall_a)
meas tran pad_fall_t1 when v(corem) = $&pad_fall_lo fall=1 from=1.9e-09
meas tran pad_fall_t2 when v(corem) = $&pad_fall_hi fall=1 from=1.9e-09
let pad_fall_e = (pad_fall_t2 - pad_fall_t1)*1e12
if (pad_fall_e > 0) & (pad_fall_e <= 300)
else
  echo "error: meas pad_fall failed"
  quit 1
end
echo "pad_fall_20_80_ps = $&pad_fall_e"
meas tran rep_fall_a find v(repr) at=2.8e-10
meas tran rep_fall_b find v(repr) at=9e-10
let rep_fall_lo = rep_fall_a + 0.2*(rep_fall_b - rep_fall_a)
let rep_fall_hi = rep_fall_a + 0.8*(rep_fall_b - rep_fall_a)
meas tran rep_fall_t1 when v(repr) = $&rep_fall_lo fall=1 from=3e-10
meas tran rep_fall_t2 when v(repr) = $&rep_fall_hi fall=1 from=3e-10
let rep_fall_e = (rep_fall_t2 - rep_fall_t1)*1e12
if (rep_fall_e > 0) & (rep_fall_e <= 300)
else
  echo "error: meas rep_fall failed"
  quit 1
end
echo "rep_fall_20_80_ps = $&rep_fall_e"
meas tran rep_rise_a find v(repr) at=1.88e-09
meas tran rep_rise_b find v(repr) at=2.5e-09
let rep_rise_lo = rep_rise_a + 0.2*(rep_rise_b - rep_rise_a)
let rep_rise_hi = rep_rise_a + 0.8*(rep_rise_b - rep_rise_a)
meas tran rep_rise_t1 when v(repr) = $&rep_rise_lo rise=1 from=1.9e-09
meas tran rep_rise_t2 when v(repr) = $&rep_rise_hi rise=1 from=1.9e-09
let rep_rise_e = (rep_rise_t2 - rep_rise_t1)*1e12
if (rep_rise_e > 0) & (rep_rise_e <= 300)
else
  echo "error: meas rep_rise failed"
  quit 1
end
echo "rep_rise_20_80_ps = $&rep_rise_e"
*------------------------------------------------------------------------------
* gate edges, 10-90: the base leg of both predrivers, both edges
*------------------------------------------------------------------------------
let gmax = 0
meas tran ggp6m0_1 when v(gp6m) = 0.9*vdv fall=1 from=3e-10
meas tran ggp6m0_2 when v(gp6m) = 0.1*vdv fall=1 from=3e-10
let ggp6m0 = (ggp6m0_2 - ggp6m0_1)*1e12
if (ggp6m0 > 0) & (ggp6m0 <= 500)
else
  echo "error: meas ggp6m0 failed"
  quit 1
end
if ggp6m0 > gmax
  let gmax = ggp6m0
end
meas tran ggp6m1_1 when v(gp6m) = 0.1*vdv rise=1 from=1.9e-09
meas tran ggp6m1_2 when v(gp6m) = 0.9*vdv rise=1 from=1.9e-09
let ggp6m1 = (ggp6m1_2 - ggp6m1_1)*1e12
if (ggp6m1 > 0) & (ggp6m1 <= 500)
else
  echo "error: meas ggp6m1 failed"
  quit 1
end
if ggp6m1 > gmax
  let gmax = ggp6m1
end
meas tran ggn6m0_1 when v(gn6m) = 0.9*vdv fall=1 from=3e-10
meas tran ggn6m0_2 when v(gn6m) = 0.1*vdv fall=1 from=3e-10
let ggn6m0 = (ggn6m0_2 - ggn6m0_1)*1e12
if (ggn6m0 > 0) & (ggn6m0 <= 500)
else
  echo "error: meas ggn6m0 failed"
  quit 1
end
if ggn6m0 > gmax
  let gmax = ggn6m0
end
meas tran ggn6m1_1 when v(gn6m) = 0.1*vdv rise=1 from=1.9e-09
meas tran ggn6m1_2 when v(gn6m) = 0.9*vdv rise=1 from=1.9e-09
let ggn6m1 = (ggn6m1_2 - ggn6m1_1)*1e12
if (ggn6m1 > 0) & (ggn6m1 <= 500)
else
  echo "error: meas ggn6m1 failed"
  quit 1
end
if ggn6m1 > gmax
  let gmax = ggn6m1
end
meas tran grgp6r0_1 when v(rgp6r) = 0.1*vdv rise=1 from=3e-10
meas tran grgp6r0_2 when v(rgp6r) = 0.9*vdv rise=1 from=3e-10
let grgp6r0 = (grgp6r0_2 - grgp6r0_1)*1e12
if (grgp6r0 > 0) & (grgp6r0 <= 500)
else
  echo "error: meas grgp6r0 failed"
  quit 1
end
if grgp6r0 > gmax
  let gmax = grgp6r0
end
meas tran grgp6r1_1 when v(rgp6r) = 0.9*vdv fall=1 from=1.9e-09
meas tran grgp6r1_2 when v(rgp6r) = 0.1*vdv fall=1 from=1.9e-09
let grgp6r1 = (grgp6r1_2 - grgp6r1_1)*1e12
if (grgp6r1 > 0) & (grgp6r1 <= 500)
else
  echo "error: meas grgp6r1 failed"
  quit 1
end
if grgp6r1 > gmax
  let gmax = grgp6r1
end
meas tran grgn6r0_1 when v(rgn6r) = 0.1*vdv rise=1 from=3e-10
meas tran grgn6r0_2 when v(rgn6r) = 0.9*vdv rise=1 from=3e-10
let grgn6r0 = (grgn6r0_2 - grgn6r0_1)*1e12
if (grgn6r0 > 0) & (grgn6r0 <= 500)
else
  echo "error: meas grgn6r0 failed"
  quit 1
end
if grgn6r0 > gmax
  let gmax = grgn6r0
end
meas tran grgn6r1_1 when v(rgn6r) = 0.9*vdv fall=1 from=1.9e-09
meas tran grgn6r1_2 when v(rgn6r) = 0.1*vdv fall=1 from=1.9e-09
let grgn6r1 = (grgn6r1_2 - grgn6r1_1)*1e12
if (grgn6r1 > 0) & (grgn6r1 <= 500)
else
  echo "error: meas grgn6r1 failed"
  quit 1
end
if grgn6r1 > gmax
  let gmax = grgn6r1
end
echo "gate_edge_10_90_max_ps = $&gmax"
*------------------------------------------------------------------------------
* own echo at sum (copy B)
*------------------------------------------------------------------------------
meas tran b_lo find v(sumb) at=0.28n
meas tran b_hi find v(sumb) at=1.88n
meas tran b_max1 max v(sumb) from=0.3n to=1.88n
meas tran b_min1 min v(sumb) from=0.3n to=1.88n
meas tran b_max2 max v(sumb) from=1.9n to=2.95n
meas tran b_min2 min v(sumb) from=1.9n to=2.95n
let edc = (b_hi - b_lo)*1000
let g1 = max(abs(b_max1 - b_lo), abs(b_min1 - b_lo))*1000
let g2 = max(abs(b_max2 - b_hi), abs(b_min2 - b_hi))*1000
let sb = b_lo*1000
if (sb > 0) & (sb < 1000*vdv) & (abs(edc) < 1000*vdv) & (g1 >= 0) & (g1 < 1000*vdv) & (g2 >= 0) & (g2 < 1000*vdv)
else
  echo "error: meas of the own echo at sum failed"
  quit 1
end
echo "echo_dc_mv = $&edc"
echo "echo_glitch_rise_mv = $&g1"
echo "echo_glitch_fall_mv = $&g2"
echo "sum_parked_low_mv = $&sb"
*------------------------------------------------------------------------------
* supply power (copy B), 24 PRBS7 bits
*------------------------------------------------------------------------------
meas tran ipre avg i(vddpreb) from=3e-09 to=1.3e-08
meas tran idrv avg i(vdddrvb) from=3e-09 to=1.3e-08
meas tran irep avg i(vddrepb) from=3e-09 to=1.3e-08
let ppre = -ipre*vdv*1000
let pdrv = -idrv*vdv*1000
let prep = -irep*vdv*1000
if (ppre > 0) & (pdrv > 0) & (prep > 0)
else
  echo "error: supply power not positive"
  quit 1
end
echo "p_predrivers_mw = $&ppre"
echo "p_driver_mw = $&pdrv"
echo "p_replica_mw = $&prep"
let ptot = ppre + pdrv + prep
echo "p_total_mw = $&ptot"
echo "prbs_bits = 24"
echo "pu_code_used = $pu_used"
echo "pd_code_used = $pd_used"
echo "trim_code_used = $trim_used"
*------------------------------------------------------------------------------
* each far state: sum's contributions (M, R) and the pad (M), 50% crossings
*------------------------------------------------------------------------------
* Far high: the far-low windows 10.55 ns later. Measure names carry the state, as a
* failed measure keeps an older value of its name.
set off = 0
set settle_from = 0
set far_min = -0.1
set far_max = 0.15
set again = 0
foreach far lo hi
  if $again > 0
    set off = 10.55e-9
    set settle_from = 9.83e-9
    set far_min = 0.35
    set far_max = 0.85
  end
  set again = 1
  let t_a = 2.8e-10 + $off
  meas tran far_v_$far find v(farm) at=$&t_a
  meas tran pad_p_$far find v(padm) at=$settle_from
  meas tran pad_q_$far find v(padm) at=$&t_a
  if (far_v_$far > $far_min*vdv) & (far_v_$far < $far_max*vdv) & (abs(pad_q_$far - pad_p_$far) < 2e-3)
  else
    echo "error: far end not parked $far, or the pad not settled 1 ns before the edge"
    quit 1
  end
  let t_a = 2.8e-10 + $off
  let t_b = 9e-10 + $off
  let t_c = 3e-10 + $off
  let t_d = 9e-10 + $off
  meas tran mr_a_$far find v(summ) at=$&t_a
  meas tran mr_b_$far find v(summ) at=$&t_b
  let lvl = (mr_a_$far + mr_b_$far)/2
  meas tran mr_t_$far when v(summ) = $&lvl cross=1 from=$&t_c to=$&t_d
  if (mr_t_$far > t_c) & (mr_t_$far < t_d) & (abs(mr_b_$far - mr_a_$far) > 1e-3)
  else
    echo "error: meas mr failed, far end $far"
    quit 1
  end
  let t_a = 1.88e-09 + $off
  let t_b = 2.5e-09 + $off
  let t_c = 1.9e-09 + $off
  let t_d = 2.5e-09 + $off
  meas tran mf_a_$far find v(summ) at=$&t_a
  meas tran mf_b_$far find v(summ) at=$&t_b
  let lvl = (mf_a_$far + mf_b_$far)/2
  meas tran mf_t_$far when v(summ) = $&lvl cross=1 from=$&t_c to=$&t_d
  if (mf_t_$far > t_c) & (mf_t_$far < t_d) & (abs(mf_b_$far - mf_a_$far) > 1e-3)
  else
    echo "error: meas mf failed, far end $far"
    quit 1
  end
  let t_a = 2.8e-10 + $off
  let t_b = 9e-10 + $off
  let t_c = 3e-10 + $off
  let t_d = 9e-10 + $off
  meas tran rr_a_$far find v(sumr) at=$&t_a
  meas tran rr_b_$far find v(sumr) at=$&t_b
  let lvl = (rr_a_$far + rr_b_$far)/2
  meas tran rr_t_$far when v(sumr) = $&lvl cross=1 from=$&t_c to=$&t_d
  if (rr_t_$far > t_c) & (rr_t_$far < t_d) & (abs(rr_b_$far - rr_a_$far) > 1e-3)
  else
    echo "error: meas rr failed, far end $far"
    quit 1
  end
  let t_a = 1.88e-09 + $off
  let t_b = 2.5e-09 + $off
  let t_c = 1.9e-09 + $off
  let t_d = 2.5e-09 + $off
  meas tran rf_a_$far find v(sumr) at=$&t_a
  meas tran rf_b_$far find v(sumr) at=$&t_b
  let lvl = (rf_a_$far + rf_b_$far)/2
  meas tran rf_t_$far when v(sumr) = $&lvl cross=1 from=$&t_c to=$&t_d
  if (rf_t_$far > t_c) & (rf_t_$far < t_d) & (abs(rf_b_$far - rf_a_$far) > 1e-3)
  else
    echo "error: meas rf failed, far end $far"
    quit 1
  end
  let t_a = 2.8e-10 + $off
  let t_b = 9e-10 + $off
  let t_c = 3e-10 + $off
  let t_d = 9e-10 + $off
  meas tran pr_a_$far find v(padm) at=$&t_a
  meas tran pr_b_$far find v(padm) at=$&t_b
  let lvl = (pr_a_$far + pr_b_$far)/2
  meas tran pr_t_$far when v(padm) = $&lvl cross=1 from=$&t_c to=$&t_d
  if (pr_t_$far > t_c) & (pr_t_$far < t_d) & (abs(pr_b_$far - pr_a_$far) > 1e-3)
  else
    echo "error: meas pr failed, far end $far"
    quit 1
  end
  let t_a = 1.88e-09 + $off
  let t_b = 2.5e-09 + $off
  let t_c = 1.9e-09 + $off
  let t_d = 2.5e-09 + $off
  meas tran pf_a_$far find v(padm) at=$&t_a
  meas tran pf_b_$far find v(padm) at=$&t_b
  let lvl = (pf_a_$far + pf_b_$far)/2
  meas tran pf_t_$far when v(padm) = $&lvl cross=1 from=$&t_c to=$&t_d
  if (pf_t_$far > t_c) & (pf_t_$far < t_d) & (abs(pf_b_$far - pf_a_$far) > 1e-3)
  else
    echo "error: meas pf failed, far end $far"
    quit 1
  end
  let skr = (mr_t_$far - rr_t_$far)*1e12
  let skf = (mf_t_$far - rf_t_$far)*1e12
  let prt = (pr_t_$far - $off)*1e12
  let pft = (pf_t_$far - $off)*1e12
  let swm = abs(mr_b_$far - mr_a_$far)*1000
  let swr = abs(rr_b_$far - rr_a_$far)*1000
  set skr_$far = "$&skr"
  set skf_$far = "$&skf"
  set prt_$far = "$&prt"
  set pft_$far = "$&pft"
  set swm_$far = "$&swm"
  set swr_$far = "$&swr"
end
echo "skew_rise_lo_ps = $skr_lo"
echo "skew_rise_hi_ps = $skr_hi"
echo "skew_fall_lo_ps = $skf_lo"
echo "skew_fall_hi_ps = $skf_hi"
let shr = $prt_hi - $prt_lo
let shf = $pft_hi - $pft_lo
echo "pad_shift_rise_ps = $&shr"
echo "pad_shift_fall_ps = $&shf"
echo "skew_rise_ps = $skr_lo"
echo "skew_fall_ps = $skf_lo"
echo "pad_swing_at_sum_mv = $swm_lo"
echo "rep_swing_at_sum_mv = $swr_lo"
.endc
.end
