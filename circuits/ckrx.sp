* ckrx: forwarded-clock receiver, 1.2 GHz differential in (ckp/ckn from the
* clock pair), CMOS out (ck in phase with ckp, ckb its complement).
* Path per leg: 50 ohm rppd to a bypassed common node (100 ohm differential
* termination), cap_cmim AC coupling, a self-biased inverter (rppd feedback
* holds its input at its own trip point), a second inverter, a weak
* cross-coupled pair between the two legs (makes ck/ckb complementary and
* pulls the duty to 50%), then a two-inverter output taper.
* All inverters keep Wp/Wn = 1.7 so that every stage trips near the first
* stage's self-bias point at every corner (trip ~0.61 V at tt).
* AC-coupling time constant: Cc (152 fF) against Rf/(1+A) ~ 1.5 kohm, ~0.25 ns:
* 1.2 GHz passes with ~1 dB loss (pole ~0.6 GHz) and the bias settles in a few ns.
.subckt ckrx ckp ckn ck ckb vdd vss
* termination: 2 x 50 ohm to a common node, bypassed to vss
XRTP ckp cm vss rppd w=10u l=1.66u b=0   $ 50 ohm: half of the 100 ohm differential termination (w=10u keeps contact share small)
XRTN ckn cm vss rppd w=10u l=1.66u b=0   $ 50 ohm: other half
XCCM cm vss cap_cmim w=20u l=20u         $ 600 fF: common node AC ground (~220 ohm at 1.2 GHz, only common-mode current flows)
* AC coupling
XCCP ckp ip cap_cmim w=10u l=10u          $ 152 fF: ~9x the inverter's input capacitance (Miller included), < 1 dB divider loss
XCCN ckn in cap_cmim w=10u l=10u          $ 152 fF: matched to the other leg
* self-biased input inverters (feedback resistor sets input = trip point)
XRFP ap1 ip vss rppd w=1u l=36.8u b=0     $ 10 kohm: input pole Rf/(1+A)*Cc ~ 0.25 ns: settles in ~5 ns from the DC state, 1.2 GHz passes
XRFN an1 in vss rppd w=1u l=36.8u b=0     $ 10 kohm: matched
XMN1P ap1 ip vss vss sg13_lv_nmos w=1u l=0.13u    $ gain stage; biased in its linear region: ~100 uA static at tt
XMP1P ap1 ip vdd vdd sg13_lv_pmos w=1.7u l=0.13u  $ 1.7x for a mid-rail trip point
XMN1N an1 in vss vss sg13_lv_nmos w=1u l=0.13u    $ matched leg
XMP1N an1 in vdd vdd sg13_lv_pmos w=1.7u l=0.13u
* second inverters (restore to rail)
XMN2P ap2 ap1 vss vss sg13_lv_nmos w=1u l=0.13u   $ same size as stage 1: same trip point, light load on stage 1
XMP2P ap2 ap1 vdd vdd sg13_lv_pmos w=1.7u l=0.13u
XMN2N an2 an1 vss vss sg13_lv_nmos w=1u l=0.13u
XMP2N an2 an1 vdd vdd sg13_lv_pmos w=1.7u l=0.13u
* weak cross-coupled pair between the legs: ap2 and an2 held complementary
XMNXP an2 ap2 vss vss sg13_lv_nmos w=0.5u l=0.13u   $ half the stage-2 drive: corrects duty, can't latch against stage 2
XMPXP an2 ap2 vdd vdd sg13_lv_pmos w=0.85u l=0.13u
XMNXN ap2 an2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMPXN ap2 an2 vdd vdd sg13_lv_pmos w=0.85u l=0.13u
* output taper (x2 per stage)
XMN3P ap3 ap2 vss vss sg13_lv_nmos w=1u l=0.13u
XMP3P ap3 ap2 vdd vdd sg13_lv_pmos w=1.7u l=0.13u
XMN3N an3 an2 vss vss sg13_lv_nmos w=1u l=0.13u
XMP3N an3 an2 vdd vdd sg13_lv_pmos w=1.7u l=0.13u
XMN4P ck ap3 vss vss sg13_lv_nmos w=2u l=0.13u    $ drives ckdly's input buffer plus wire (~15 fF)
XMP4P ck ap3 vdd vdd sg13_lv_pmos w=3.4u l=0.13u
XMN4N ckb an3 vss vss sg13_lv_nmos w=2u l=0.13u
XMP4N ckb an3 vdd vdd sg13_lv_pmos w=3.4u l=0.13u
Cw_ip ip vss 2f     $ estimated wire, 20 um of M2 from coupling cap to inverter
Cw_in in vss 2f     $ estimated wire, 20 um of M2
Cw_ap2 ap2 vss 2f   $ estimated wire, cross-couple routing
Cw_an2 an2 vss 2f   $ estimated wire, cross-couple routing
Cw_ck ck vss 5f     $ estimated wire, 50 um of M3 to ckdly
Cw_ckb ckb vss 5f   $ estimated wire, 50 um of M3 to ckdly
.ends ckrx
