*==============================================================================
* pad_io.sp bench  the pad's capacitance from its AC admittance
*==============================================================================
.include header.spice
.include cells.spice

* C = Im(Y)/(2 pi f), Y = I(pad)/V(pad), at 100 MHz, 1.2 GHz (Nyquist) and 2.4 GHz.
* The diodes' share: a second pad_io with its metal capacitor altered to zero.
* Two more at the rails, where the lane's pad sits when both ends send the same bit.

*------------------------------------------------------------------------------
* supplies, bias and AC source
*------------------------------------------------------------------------------
vd    vdd   0     {vdd}
vs    vss   0     0
vb    bias  0     dc {vdd/2} ac 1          $ mid-rail, where the lane's pad sits on average
Rs    bias  pad   50                       $ the channel's impedance
vbd   biasd 0     dc {vdd/2} ac 1
Rsd   biasd padd  50
vbl   biasl 0     dc 0 ac 1
Rsl   biasl padl  50
vbh   biash 0     dc {vdd} ac 1
Rsh   biash padh  50

*------------------------------------------------------------------------------
* pad_io alone: its core port carries only its own wire resistor
*------------------------------------------------------------------------------
XPAD  pad   core  vdd  vss  pad_io
XDIO  padd  cored vdd  vss  pad_io             $ its metal set to zero below
XLO   padl  corel vdd  vss  pad_io
XHI   padh  coreh vdd  vss  pad_io

.control
set num_threads=1
* the second pad's metal to zero; a pad_io without Cpad leaves both at -1
let cmetal = -1
let cgone = -1
let cmetal = @c.xpad.cpad[capacitance]
alter @c.xdio.cpad[capacitance] = 0
let cgone = @c.xdio.cpad[capacitance]
if (cmetal <= 0) | (cgone <> 0)
  echo "error: pad_io's metal capacitor Cpad not found or not set to zero"
  quit 1
end

* ------------------------------------------------------------------------------
* bias: each pad at its level through the source resistance
* ------------------------------------------------------------------------------
op
let vmid = v(vdd)/2
if (abs(v(pad) - vmid) > 1m) | (abs(v(padd) - vmid) > 1m)
  echo "error: a pad does not sit at VDD/2 through the source resistance"
  quit 1
end
if (abs(v(padl)) > 1m) | (abs(v(padh) - v(vdd)) > 1m)
  echo "error: a pad does not sit at its rail through the source resistance"
  quit 1
end
let pad_bias_mv = v(pad)*1e3
echo "pad_bias_mv = $&pad_bias_mv"

* ------------------------------------------------------------------------------
* AC in 100 MHz steps: every point a multiple of 100 MHz
* ------------------------------------------------------------------------------
ac lin 24 100meg 2.4g
let cpad = imag(-i(vb)/v(pad))/(2*pi*real(frequency))
let cdio = imag(-i(vbd)/v(padd))/(2*pi*real(frequency))
let clo = imag(-i(vbl)/v(padl))/(2*pi*real(frequency))
let chi = imag(-i(vbh)/v(padh))/(2*pi*real(frequency))
* a failed measure keeps its old value: each starts from a value no pad gives
let c_100m = -1e30
let c_1g2 = -1e30
let c_2g4 = -1e30
let cd_1g2 = -1e30
let cl_1g2 = -1e30
let ch_1g2 = -1e30
meas ac c_100m find cpad at=100meg > /dev/null
meas ac c_1g2 find cpad at=1.2g > /dev/null
meas ac c_2g4 find cpad at=2.4g > /dev/null
meas ac cd_1g2 find cdio at=1.2g > /dev/null
meas ac cl_1g2 find clo at=1.2g > /dev/null
meas ac ch_1g2 find chi at=1.2g > /dev/null
if (c_100m < -1e29) | (c_1g2 < -1e29) | (c_2g4 < -1e29) | (cd_1g2 < -1e29) | (cl_1g2 < -1e29) | (ch_1g2 < -1e29)
  echo "error: a pad capacitance measure failed"
  quit 1
end
let pad_c_100mhz_ff = c_100m*1e15
let pad_c_ff = c_1g2*1e15
let pad_c_2400mhz_ff = c_2g4*1e15
let diodes_c_ff = cd_1g2*1e15
let metal_c_ff = pad_c_ff - diodes_c_ff
let diodes_share_pct = 100*diodes_c_ff/pad_c_ff
let pad_c_at_vss_ff = cl_1g2*1e15
let pad_c_at_vdd_ff = ch_1g2*1e15
echo "pad_c_100mhz_ff = $&pad_c_100mhz_ff"
echo "pad_c_ff = $&pad_c_ff"
echo "pad_c_2400mhz_ff = $&pad_c_2400mhz_ff"
echo "diodes_c_ff = $&diodes_c_ff"
echo "metal_c_ff = $&metal_c_ff"
echo "diodes_share_pct = $&diodes_share_pct"
echo "pad_c_at_vss_ff = $&pad_c_at_vss_ff"
echo "pad_c_at_vdd_ff = $&pad_c_at_vdd_ff"
quit 0
.endc
.end
