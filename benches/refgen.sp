refgen bench: transfer of every code, DNL, supply current, output resistance, settling
* Output 0 is swept over all 64 codes (one dc analysis); output 3
* stays at code 31 to show what the other outputs' codes do to it; output 1
* steps from code 0 to 32 at 10 ns for the settling figure, output 2 sits at 36.
* Before the step (5..10 ns) the slicers' kick is measured on output 3.
* Settling and disturbance are read where the slicer reads them: the ref just
* before each of its clock's rising edges (its kick ripple in between is not seen).
* Code inputs come from the logic's static CMOS registers: ideal levels through
* 500 ohm (a register's output), 50 ps edges.  Each output is loaded by its
* slicer_sa, clocked (its kick is part of every transient figure).
.include header.spice
.include cells.spice

Vdd vddn 0 {vdd}
Vdds vdds 0 {vdd}   $ the slicers' and clock inverters' own supply: Vdd carries refgen alone
Vss vssn 0 0

* output 0: code = the value of Vcode (swept 0..63 by a dc analysis); the bench's
* code generator turns it into six rail levels
Vcode code 0 dc 10
B0_0 d0_0 0 V = {vdd}*(floor((v(code)+0.25)/1) - 2*floor((v(code)+0.25)/2))
B0_1 d0_1 0 V = {vdd}*(floor((v(code)+0.25)/2) - 2*floor((v(code)+0.25)/4))
B0_2 d0_2 0 V = {vdd}*(floor((v(code)+0.25)/4) - 2*floor((v(code)+0.25)/8))
B0_3 d0_3 0 V = {vdd}*(floor((v(code)+0.25)/8) - 2*floor((v(code)+0.25)/16))
B0_4 d0_4 0 V = {vdd}*(floor((v(code)+0.25)/16) - 2*floor((v(code)+0.25)/32))
B0_5 d0_5 0 V = {vdd}*(floor((v(code)+0.25)/32) - 2*floor((v(code)+0.25)/64))
* output 1: code 0 -> 32 at 10 ns (bit 5: a step source on a DC source, the DC one
* is raised for the final value's operating point)
Vc1_0 d1_0 0 0
Vc1_1 d1_1 0 0
Vc1_2 d1_2 0 0
Vc1_3 d1_3 0 0
Vc1_4 d1_4 0 0
Vc1_5 d1_5 m1_5 pulse(0 {vdd} 10n 50p 50p 1u 2u)
Vc1_5s m1_5 0 0
* output 2: code 36, parked (mid-segment: the highest output resistance); shows
* the disturbance that output 1's step leaves on a neighbour
Vc2_0 d2_0 0 0
Vc2_1 d2_1 0 0
Vc2_2 d2_2 0 {vdd}
Vc2_3 d2_3 0 0
Vc2_4 d2_4 0 0
Vc2_5 d2_5 0 {vdd}
* output 3: code 31, parked
Vc3_0 d3_0 0 {vdd}
Vc3_1 d3_1 0 {vdd}
Vc3_2 d3_2 0 {vdd}
Vc3_3 d3_3 0 {vdd}
Vc3_4 d3_4 0 {vdd}
Vc3_5 d3_5 0 0
Rc0_0 d0_0 c0_0 500
Rc0_1 d0_1 c0_1 500
Rc0_2 d0_2 c0_2 500
Rc0_3 d0_3 c0_3 500
Rc0_4 d0_4 c0_4 500
Rc0_5 d0_5 c0_5 500
Rc1_0 d1_0 c1_0 500
Rc1_1 d1_1 c1_1 500
Rc1_2 d1_2 c1_2 500
Rc1_3 d1_3 c1_3 500
Rc1_4 d1_4 c1_4 500
Rc1_5 d1_5 c1_5 500
Rc2_0 d2_0 c2_0 500
Rc2_1 d2_1 c2_1 500
Rc2_2 d2_2 c2_2 500
Rc2_3 d2_3 c2_3 500
Rc2_4 d2_4 c2_4 500
Rc2_5 d2_5 c2_5 500
Rc3_0 d3_0 c3_0 500
Rc3_1 d3_1 c3_1 500
Rc3_2 d3_2 c3_2 500
Rc3_3 d3_3 c3_3 500
Rc3_4 d3_4 c3_4 500
Rc3_5 d3_5 c3_5 500

XDUT c0_0 c0_1 c0_2 c0_3 c0_4 c0_5 c1_0 c1_1 c1_2 c1_3 c1_4 c1_5
+ c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 c3_0 c3_1 c3_2 c3_3 c3_4 c3_5 ref0 ref1 ref2 ref3 vddn vssn refgen

* loads: the four slicer_sa blocks (inn = ref_k), clocked at 600 MHz, phase k
* k UI after phase 0, through a bench inverter (30 ps edges into 1u/2u); inp is
* the summing node stand-in: 5/8 VDD through 1 kohm with 60 fF (the hybrid's sum).
Vsum sumd 0 {0.625*vdd}
Rsum sumd sum 1k
Csum sum 0 60f
Vck0 ckd0 0 pulse({vdd} 0 0n 30p 30p 0.80333n 1.66667n)
XCI0N ck0 ckd0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XCI0P ck0 ckd0 vdds vdds sg13_lv_pmos w=2u l=0.13u ng=1
XSL0 sum ref0 ck0 q0 qb0 vdds 0 slicer_sa
Cq0 q0 0 3f
Cqb0 qb0 0 3f
Vck1 ckd1 0 pulse({vdd} 0 0.416667n 30p 30p 0.80333n 1.66667n)
XCI1N ck1 ckd1 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XCI1P ck1 ckd1 vdds vdds sg13_lv_pmos w=2u l=0.13u ng=1
XSL1 sum ref1 ck1 q1 qb1 vdds 0 slicer_sa
Cq1 q1 0 3f
Cqb1 qb1 0 3f
Vck2 ckd2 0 pulse({vdd} 0 0.833334n 30p 30p 0.80333n 1.66667n)
XCI2N ck2 ckd2 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XCI2P ck2 ckd2 vdds vdds sg13_lv_pmos w=2u l=0.13u ng=1
XSL2 sum ref2 ck2 q2 qb2 vdds 0 slicer_sa
Cq2 q2 0 3f
Cqb2 qb2 0 3f
Vck3 ckd3 0 pulse({vdd} 0 1.25n 30p 30p 0.80333n 1.66667n)
XCI3N ck3 ckd3 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XCI3P ck3 ckd3 vdds vdds sg13_lv_pmos w=2u l=0.13u ng=1
XSL3 sum ref3 ck3 q3 qb3 vdds 0 slicer_sa
Cq3 q3 0 3f
Cqb3 qb3 0 3f
* output resistance probe (0 A except in that measurement)
Iprobe 0 ref0 dc 0

.control
set num_threads=1
* every vector is made here, in the constant plot, before any analysis: a vector
* made later lives in one analysis' plot and is gone after the next analysis
let vr = vector(64)
let ir = vector(64)
let v3 = vector(64)
let k = 0
let nr = 0
let dk = 0
let vd = 0
let vddv = 0
let lsb = 0
let dnl = 0
let dnlw = 0
let dnlmin = 10
let inl = 0
let inlw = 0
let mono = 0
let vnom = 0
let knom = -1
let enom = 10
let enom_s = 0
let r0 = 0
let r31 = 0
let r32 = 0
let r63 = 0
let f0 = 0
let f63 = 0
let lsbm = 0
let lsbi = 0
let imax = 0
let imin = 0
let xt = 0
let va = 0
let ro32 = 0
let ro36 = 0
let ts1 = -1
let nlin = 0
let dtl = 0
let n = 0
let tsmp = 0
let idx = 0
let v2pre = 0
let vfin = 0
let vini = 0
let v2dc = 0
let e1end = 0
let xt2 = 0
let v3op = 0
let kmean = 0
let kpp = 0
let st1 = 0
* ---------- transfer of output 0, codes 0..63
op
let vd = v(vddn)
dc Vcode 0 63 1
let nr = length(v(ref0))
if nr < 64
  echo "error: the code sweep gave $&nr points"
  quit 1
end
* the code decode must be right: code 37 = 100101b
let dk = v(d0_0)[37] - v(d0_1)[37] + v(d0_2)[37] - v(d0_3)[37] - v(d0_4)[37] + v(d0_5)[37]
if abs(dk - 3*vd) > 0.01
  echo "error: bench code decode wrong at code 37"
  quit 1
end
let dk = v(d0_0)[8] + v(d0_1)[8] + v(d0_2)[8] - v(d0_3)[8] + v(d0_4)[8] + v(d0_5)[8]
if abs(dk + vd) > 0.01
  echo "error: bench code decode wrong at code 8"
  quit 1
end
let k = 0
while k < 64
  let vr[k] = v(ref0)[k]
  let ir[k] = -i(Vdd)[k]
  let v3[k] = v(ref3)[k]
  let k = k + 1
end
let vddv = vd
let lsb = (vr[63] - vr[0])/63
if lsb < 0.001
  echo "error: refgen transfer spans no range (lsb $&lsb V)"
  quit 1
end
let k = 1
while k < 64
  let dnl = (vr[k] - vr[k-1])/lsb - 1
  if abs(dnl) > dnlw
    let dnlw = abs(dnl)
  end
  if dnl < dnlmin
    let dnlmin = dnl
  end
  let inl = (vr[k] - vr[0])/lsb - k
  if abs(inl) > inlw
    let inlw = abs(inl)
  end
  let k = k + 1
end
let mono = 0
if dnlmin > -1
  let mono = 1
end
* nominal code: nearest to 5/8 VDD (midpoint of the far end's parked levels at the sum)
let vnom = 0.625*vddv
let k = 0
while k < 64
  if abs(vr[k] - vnom) < enom
    let enom = abs(vr[k] - vnom)
    let knom = k
  end
  let k = k + 1
end
let enom_s = (vr[knom] - vnom)*1000
let r0 = vr[0]*1000
let r31 = vr[31]*1000
let r32 = vr[32]*1000
let r63 = vr[63]*1000
let f0 = vr[0]/vddv
let f63 = vr[63]/vddv
let lsbm = lsb*1000
let lsbi = 0.35*vddv/63*1000
let imax = vecmax(ir)*1e6
let imin = vecmin(ir)*1e6
let xt = (vecmax(v3) - vecmin(v3))/lsb
* ---------- output resistance of output 0 at codes 32 and 36 (1 uA probe)
alter Vcode dc = 32
op
let va = v(ref0)
alter Iprobe dc = 1e-6
op
let ro32 = (v(ref0) - va)/1e-6
alter Iprobe dc = 0
alter Vcode dc = 36
op
let va = v(ref0)
alter Iprobe dc = 1e-6
op
let ro36 = (v(ref0) - va)/1e-6
alter Iprobe dc = 0
alter Vcode dc = 10
if ro32 < 10
  echo "error: output resistance probe read $&ro32 ohm"
  quit 1
end
* ---------- settling of output 1, code 0 -> 32, step at 10 ns (50% at 10.025 ns)
* final value: the operating point with the code at 32
alter Vc1_5s dc = $&vddv
op
let vfin = v(ref1)
let v2dc = v(ref2)
let v3op = v(ref3)
alter Vc1_5s dc = 0
op
let vini = v(ref1)
if (vfin - vini) < 16*lsb
  echo "error: output 1 does not step by 32 codes"
  quit 1
end
tran 20p 40n
* kick of the clocked slicers on output 3 (code 31): mean shift from its
* operating point over 5..10 ns, and peak-to-peak over 7..10 ns
meas tran kick_mean_v avg v(ref3) from=5n to=10n
meas tran kick_pp_v pp v(ref3) from=7n to=10n
let kmean = (kick_mean_v - v3op)*1000
let kpp = kick_pp_v*1000
if kpp <= 0
  echo "error: kick measure of output 3 did not run"
  quit 1
end
* sample each output 20 ps before its slicer's clock rises (phase k: k UI + n*4 UI)
linearize v(ref1) v(ref2)
let nlin = length(v(ref1))
let dtl = time[1] - time[0]
if abs(dtl - 20e-12) > 1e-15
  echo "error: the linearized grid is not 20 ps"
  quit 1
end
let n = 0
let tsmp = 0
let idx = 0
let ts1 = -1
let v2pre = 0
let xt2 = 0
while n < 24
  let tsmp = 0.416667e-9 + n*1.666667e-9 - 20e-12
  let idx = floor(tsmp/20e-12 + 0.5)
  if idx < nlin
    if tsmp > 10.025e-9
      if abs(v(ref1)[idx] - vfin) > lsb
        let ts1 = tsmp
      end
    end
  end
  let tsmp = 0.833333e-9 + n*1.666667e-9 - 20e-12
  let idx = floor(tsmp/20e-12 + 0.5)
  if idx < nlin
    if tsmp < 10e-9
      let v2pre = v(ref2)[idx]
    end
    if tsmp > 10.025e-9
      if abs(v(ref2)[idx] - v2pre)/lsb > xt2
        let xt2 = abs(v(ref2)[idx] - v2pre)/lsb
      end
    end
  end
  let n = n + 1
end
let e1end = abs(v(ref1)[nlin - 1] - vfin)
if e1end > lsb
  echo "error: output 1 not within 1 LSB of its final value at the end of the run"
  quit 1
end
if ts1 < 10.025e-9
  echo "error: output 1's samples never left the 1 LSB band: no step seen"
  quit 1
end
* settled at the first sample after the last one outside the band
let st1 = (ts1 + 1.666667e-9 - 10.025e-9)*1e9
* ---------- figures
echo "vdd_v = $&vddv"
echo "ref_code0_mv = $&r0"
echo "ref_code31_mv = $&r31"
echo "ref_code32_mv = $&r32"
echo "ref_code63_mv = $&r63"
echo "ref_code0_frac_vdd = $&f0"
echo "ref_code63_frac_vdd = $&f63"
echo "lsb_mv = $&lsbm"
echo "lsb_ideal_mv = $&lsbi"
echo "dnl_worst_lsb = $&dnlw"
echo "dnl_min_lsb = $&dnlmin"
echo "inl_worst_lsb = $&inlw"
echo "monotonic = $&mono"
echo "idd_max_ua = $&imax"
echo "idd_min_ua = $&imin"
echo "rout_code32_ohm = $&ro32"
echo "rout_code36_ohm = $&ro36"
echo "settle_0to32_ns = $&st1"
echo "xtalk_step_ref2_lsb = $&xt2"
echo "xtalk_ref3_lsb = $&xt"
echo "kick_shift_ref3_mv = $&kmean"
echo "kick_ripple_ref3_mv = $&kpp"
echo "nominal_code = $&knom"
echo "nominal_err_mv = $&enom_s"
.endc
.end
