* div2: static divide-by-two (300 MHz from p0/p180; 150 MHz from the 300 MHz one).
* Same loop as div2q at about 2/3 of its sizes (the input rate is 600 MHz or less):
* master transparent while ck low, slave while ck high; q rises on a rising ck
* once every two. q and qb are buffered by one inverter each so the output
* wire (~30 fF) does not load the loop. No reset: start state arbitrary.
.subckt div2 ck ckb q qb vdd vss
Xmas sb s ckb ck m mb vdd vss div2_lat   $ master: m = not s while ck low
Xsla m mb ck ckb s sb vdd vss div2_lat   $ slave: s = m while ck high (s toggles on rising ck)
XPo1 q sb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2     $ output inverter q = not sb = s: 30 fF in ~40 ps at ss
XNo1 q sb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1   $ 2:1 for equal rise/fall
XPo2 qb s vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2     $ as XPo1, for qb
XNo2 qb s vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1   $ as XNo1
Cws s vss 0.5f    $ estimated wire, 5 um of M2 inside the cell
Cwsb sb vss 0.5f  $ estimated wire, 5 um of M2 inside the cell
.ends div2

* One differential static latch: transparent while en high: q = d, qb = not d.
.subckt div2_lat d db en enb q qb vdd vss
XP1 a1 d vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1    $ data PMOS, 2x NMOS in a stack of two; sized for a short clock-to-q (rx_lat4to8 times ck300 from p0)
XP2 qb enb a1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1   $ clock PMOS next to the output
XN2 qb en b1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1    $ clock NMOS next to the output
XN1 b1 d vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1    $ data NMOS
XP3 a2 db vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1   $ as XP1
XP4 q enb a2 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1    $ as XP2
XN4 q en b2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1     $ as XN2
XN3 b2 db vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1   $ as XN1
XP5 q qb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1    $ keeper, about 1/3 of the stacked drive (flipped by it)
XN5 q qb vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1   $ keeper
XP6 qb q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1    $ as XP5
XN6 qb q vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1   $ as XN5
.ends div2_lat
