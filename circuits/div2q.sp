* div2q: static master-slave divide-by-two on the 1.2 GHz complementary clock
* ck/ckb, giving four 600 MHz phases 1 UI apart (p0, p90, p180, p270).
*
* Two differential static latches in a loop. Each latch is a pair of clocked
* (C2MOS) inverters, one for each rail of the data, with a weak cross-coupled
* inverter pair (keeper) on its outputs: the keeper holds the state while the
* clock is off (static, any clock rate down to DC) and makes the true and
* complement outputs cross together (equal delay for p0/p180 and p90/p270).
*   master: transparent while ck low  (en = ckb): m = not s
*   slave:  transparent while ck high (en = ck):  s = m, so s toggles on each rising ck
*   p0 = s (rises on rising ck), p90 = mb (rises on the next rising ckb),
*   p180 = sb, p270 = m.
* No reset: the start state is arbitrary (word alignment absorbs it). The only
* illegal state, the keeper's balanced point, is unstable and is left within
* a few clock cycles (bench: start from the DC operating point and from
* forced states).
.subckt div2q ck ckb p0 p90 p180 p270 vdd vss
Xmas p180 p0 ckb ck p270 p90 vdd vss div2q_lat $ master: d = sb = p180, db = s = p0; q = m = p270, qb = mb = p90
Xsla p270 p90 ck ckb p0 p180 vdd vss div2q_lat $ slave: d = m, db = mb; q = s = p0, qb = sb = p180
Cw0 p0 vss 2f     $ estimated wire, 20 um of M2 from the latch to its ckbuf and the loop
Cw90 p90 vss 2f   $ estimated wire, 20 um of M2
Cw180 p180 vss 2f $ estimated wire, 20 um of M2
Cw270 p270 vss 2f $ estimated wire, 20 um of M2
* p0/p180 also clock the 300 MHz div2 (its ck/ckb inputs); the same gate load
* on p90/p270 keeps all four latch outputs equally loaded (phase spacing)
XDn90 vss p90 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1   $ dummy for div2's clock NMOS on ck (2 x 0.6u in stacks; less, as a plain gate loads more; tuned by the bench)
XDp90 vdd p90 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1   $ dummy for div2's clock PMOS on ck (2 x 1.2u in stacks; tuned by the bench)
XDn270 vss p270 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ as XDn90
XDp270 vdd p270 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 $ as XDp90
Cw90d p90 vss 1f  $ estimated wire: matches the 10 um of M2 from p0/p180 to the div2
Cw270d p270 vss 1f $ estimated wire: as Cw90d
.ends div2q

* One differential static latch: transparent while en high (enb low): q = d, qb = not d.
.subckt div2q_lat d db en enb q qb vdd vss
* clocked inverter d -> qb; clock devices next to the output, so the stack's
* inner node is already at the rail when the clock opens (fast clock-to-out)
XP1 a1 d vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1    $ data PMOS, 2x NMOS for equal rise/fall in a stack of two
XP2 qb enb a1 vdd sg13_lv_pmos w=1.6u l=0.13u ng=1   $ clock PMOS, as its data device
XN2 qb en b1 vss sg13_lv_nmos w=0.8u l=0.13u ng=1    $ clock NMOS: stack of two sized to pull ~10 fF in ~30 ps at ss
XN1 b1 d vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1    $ data NMOS, as its clock device
* clocked inverter db -> q (mirror of the above)
XP3 a2 db vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1   $ as XP1
XP4 q enb a2 vdd sg13_lv_pmos w=1.6u l=0.13u ng=1    $ as XP2
XN4 q en b2 vss sg13_lv_nmos w=0.8u l=0.13u ng=1     $ as XN2
XN3 b2 db vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1   $ as XN1
* keeper: weak cross-coupled inverters, about 1/3 of the stacked drive so the
* clocked inverters flip it; strong enough to hold and to align q with qb
XP5 q qb vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1    $ keeper pull-up, weaker than the stacked NMOS pull-down
XN5 q qb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1    $ keeper pull-down, weaker than the stacked PMOS pull-up
XP6 qb q vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1    $ as XP5
XN6 qb q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1    $ as XN5
.ends div2q_lat
