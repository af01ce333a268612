*==============================================================================
* ckpd.sp  pad-clock phase detector of the delay-tracking loop
*==============================================================================
* One more slicer_sa, clocked with slicer 0, samples the forwarded clock at the
* pads (ckp - ckn): q = 1 when the pad clock is high at slicer 0's instant.  The
* loop holds that instant on a pad-clock crossing, where the eye's centre sits.
* sck1..sck3 carry gate dummies equal to the comparator's clock input.
.subckt ckpd ckp ckn sck0 sck1 sck2 sck3 q qb vdd vss

*------------------------------------------------------------------------------
* comparator on the pad clock (the clock pair's 50 ohm terminations take its kick)
*------------------------------------------------------------------------------
XPD    ckp  ckn  sck0 q  qb  vdd vss  slicer_sa                 $ slicer 0's cell and clock: the same aperture
Cw_ckp ckp  vss  3f                                             $ estimated wire, 30 um of M3 from the pad
Cw_ckn ckn  vss  3f
Cw_ck  sck0 vss  2f                                             $ estimated wire, 20 um from slicer 0's clock

*------------------------------------------------------------------------------
* clock-load dummies on sck1..sck3: slicer_sa's tail switch and four reset PMOS
*------------------------------------------------------------------------------
XDN1   vss  sck1 vss  vss  sg13_lv_nmos  w=4u    l=0.13u  ng=2  $ as XM0
XDP1   vdd  sck1 vdd  vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=4  $ as XM7..XM10
XDN2   vss  sck2 vss  vss  sg13_lv_nmos  w=4u    l=0.13u  ng=2
XDP2   vdd  sck2 vdd  vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=4
XDN3   vss  sck3 vss  vss  sg13_lv_nmos  w=4u    l=0.13u  ng=2
XDP3   vdd  sck3 vdd  vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=4
Cw_1   sck1 vss  2f                                             $ as Cw_ck
Cw_2   sck2 vss  2f
Cw_3   sck3 vss  2f

.ends ckpd
