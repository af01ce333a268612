*==============================================================================
* ref.sp  refgen's outputs at every code, slicers on them
*==============================================================================
.include header.spice
.include cells.spice

*------------------------------------------------------------------------------
* supplies and the code
*------------------------------------------------------------------------------
vd   vdd    0  {vdd}
vs   vss    0  0
* Output k takes code 16k + c for the swept c: the four outputs are one design on
* one string, so one operating point gives four codes.
* The decode moves every bit from code n to n+1 linearly over the second half of
* each step and the sweep takes eighth steps: each point starts Newton next to its
* answer. Only whole codes (bits at the rails) are read.
vrc  rcode  0  0
Bf0  f0  0  V = {vdd}*((1-min(max(2*(V(rcode)-floor(V(rcode)+1e-6))-1,0),1))*(floor((floor(V(rcode)+1e-6))/1+1e-3)-2*floor((floor(V(rcode)+1e-6))/2+1e-3)) + min(max(2*(V(rcode)-floor(V(rcode)+1e-6))-1,0),1)*(floor((floor(V(rcode)+1e-6)+1)/1+1e-3)-2*floor((floor(V(rcode)+1e-6)+1)/2+1e-3)))
Bf1  f1  0  V = {vdd}*((1-min(max(2*(V(rcode)-floor(V(rcode)+1e-6))-1,0),1))*(floor((floor(V(rcode)+1e-6))/2+1e-3)-2*floor((floor(V(rcode)+1e-6))/4+1e-3)) + min(max(2*(V(rcode)-floor(V(rcode)+1e-6))-1,0),1)*(floor((floor(V(rcode)+1e-6)+1)/2+1e-3)-2*floor((floor(V(rcode)+1e-6)+1)/4+1e-3)))
Bf2  f2  0  V = {vdd}*((1-min(max(2*(V(rcode)-floor(V(rcode)+1e-6))-1,0),1))*(floor((floor(V(rcode)+1e-6))/4+1e-3)-2*floor((floor(V(rcode)+1e-6))/8+1e-3)) + min(max(2*(V(rcode)-floor(V(rcode)+1e-6))-1,0),1)*(floor((floor(V(rcode)+1e-6)+1)/4+1e-3)-2*floor((floor(V(rcode)+1e-6)+1)/8+1e-3)))
Bf3  f3  0  V = {vdd}*((1-min(max(2*(V(rcode)-floor(V(rcode)+1e-6))-1,0),1))*(floor((floor(V(rcode)+1e-6))/8+1e-3)-2*floor((floor(V(rcode)+1e-6))/16+1e-3)) + min(max(2*(V(rcode)-floor(V(rcode)+1e-6))-1,0),1)*(floor((floor(V(rcode)+1e-6)+1)/8+1e-3)-2*floor((floor(V(rcode)+1e-6)+1)/16+1e-3)))

*------------------------------------------------------------------------------
* refgen (a slicer's input draws no current at DC; its kick is in slicer.sp)
*------------------------------------------------------------------------------
XREF  f0 f1 f2 f3 vss vss  f0 f1 f2 f3 vdd vss  f0 f1 f2 f3 vss vdd  f0 f1 f2 f3 vdd vdd
+     ref0 ref1 ref2 ref3  vdd vss  refgen

.option klu
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
dc vrc 0 15 0.125
let vdv   = v(vdd)[0]
let rbits = v(f0)/vdv + 2*v(f1)/vdv + 4*v(f2)/vdv + 8*v(f3)/vdv
wrdata dc_ref.dat rbits v(ref0) v(ref1) v(ref2) v(ref3)
echo "vdd_v = $&vdv"
.endc
.end
