*==============================================================================
* ckrx.sp  forwarded-clock receiver, differential in, CMOS ck/ckb out
*==============================================================================
.subckt ckrx ckp ckn ck ckb vdd vss

*------------------------------------------------------------------------------
* termination, 2 x 50 ohm to a bypassed common node
*------------------------------------------------------------------------------
XRTP   ckp  cm   vss      rppd       w=10u   l=1.66u  b=0  $ 50 ohm, half of 100 ohm differential; w=10u keeps the contact share small
XRTN   ckn  cm   vss      rppd       w=10u   l=1.66u  b=0  $ 50 ohm, other half
XCCM   cm   vss           cap_cmim   w=20u   l=20u         $ 600 fF, ~220 ohm at 1.2 GHz: AC ground for common-mode current only

*------------------------------------------------------------------------------
* AC coupling
*------------------------------------------------------------------------------
XCCP   ckp  ip            cap_cmim   w=10u   l=10u         $ 152 fF, well above stage 1's input: ip swings 0.43 V pp at every corner
XCCN   ckn  in            cap_cmim   w=10u   l=10u         $ matched

*------------------------------------------------------------------------------
* stage 1: self-biased inverters, input held at their own trip point
*------------------------------------------------------------------------------
* Stage 1 is 3x stage 2: at slow MOS, -40 C, 1.14 V a unit draws ~3 uA, its gm
* only just exceeds 1/Rf, and a 1x stage had a gain of 0.3 at 1.2 GHz.
XRFP   ap1  ip   vss      rppd       w=1u    l=36.8u  b=0  $ 10 kohm: input pole Cc*Rf/(1+A) 0.2..0.4 ns, bias settles in < 5 ns
XRFN   an1  in   vss      rppd       w=1u    l=36.8u  b=0  $ matched
XMN1P  ap1  ip   vss vss  sg13_lv_nmos  w=3u    l=0.13u    $ 3x: gain 2.1 at 1.2 GHz at x_ss_1v14_m40c (2x still works, 1x fails)
XMP1P  ap1  ip   vdd vdd  sg13_lv_pmos  w=5.1u  l=0.13u    $ Wp/Wn 1.7, as every stage: trips track stage 1's bias point
XMN1N  an1  in   vss vss  sg13_lv_nmos  w=3u    l=0.13u    $ matched
XMP1N  an1  in   vdd vdd  sg13_lv_pmos  w=5.1u  l=0.13u

*------------------------------------------------------------------------------
* stage 2, to the rails
*------------------------------------------------------------------------------
XMN2P  ap2  ap1  vss vss  sg13_lv_nmos  w=1u    l=0.13u    $ unit: light load on stage 1, twice the cross-coupled device
XMP2P  ap2  ap1  vdd vdd  sg13_lv_pmos  w=1.7u  l=0.13u
XMN2N  an2  an1  vss vss  sg13_lv_nmos  w=1u    l=0.13u
XMP2N  an2  an1  vdd vdd  sg13_lv_pmos  w=1.7u  l=0.13u

*------------------------------------------------------------------------------
* weak cross-coupled pair: ap2 and an2 complementary, duty pulled to 50%
*------------------------------------------------------------------------------
* It latches when stage 2's input swing is small (it did, with a 1x stage 1).
XMNXP  an2  ap2  vss vss  sg13_lv_nmos  w=0.5u  l=0.13u    $ half of stage 2: loses to stage 2 driven near rail by stage 1
XMPXP  an2  ap2  vdd vdd  sg13_lv_pmos  w=0.85u l=0.13u
XMNXN  ap2  an2  vss vss  sg13_lv_nmos  w=0.5u  l=0.13u
XMPXN  ap2  an2  vdd vdd  sg13_lv_pmos  w=0.85u l=0.13u

*------------------------------------------------------------------------------
* output taper, x2 per stage
*------------------------------------------------------------------------------
XMN3P  ap3  ap2  vss vss  sg13_lv_nmos  w=1u    l=0.13u    $ unit
XMP3P  ap3  ap2  vdd vdd  sg13_lv_pmos  w=1.7u  l=0.13u
XMN3N  an3  an2  vss vss  sg13_lv_nmos  w=1u    l=0.13u
XMP3N  an3  an2  vdd vdd  sg13_lv_pmos  w=1.7u  l=0.13u
XMN4P  ck   ap3  vss vss  sg13_lv_nmos  w=2u    l=0.13u    $ ckdly's input buffer plus wire, ~15 fF
XMP4P  ck   ap3  vdd vdd  sg13_lv_pmos  w=3.4u  l=0.13u
XMN4N  ckb  an3  vss vss  sg13_lv_nmos  w=2u    l=0.13u
XMP4N  ckb  an3  vdd vdd  sg13_lv_pmos  w=3.4u  l=0.13u

*------------------------------------------------------------------------------
* estimated wire
*------------------------------------------------------------------------------
Cw_ip   ip   vss  2f                                       $ 20 um of M2, coupling cap to stage 1
Cw_in   in   vss  2f
Cw_ap2  ap2  vss  2f                                       $ cross-couple routing
Cw_an2  an2  vss  2f
Cw_ck   ck   vss  5f                                       $ 50 um of M3 to ckdly
Cw_ckb  ckb  vss  5f

.ends ckrx
