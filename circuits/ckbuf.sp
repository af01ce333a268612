* ckbuf: non-inverting clock buffer, a taper of four inverters (fanout ~3),
* driving one load group: one slicer clock input (~15 fF), rx_lat4to8 clock
* inputs (~10 fF) and ~150 um of M2/M3 (~15 fF), plus its own drains.
* Four stages, not two: a div2q phase is a latch node with ~60 ps edges and
* must see a small load; two stages could not reach <= 40 ps edges (10-90 %)
* at ss/1.14 V/125 C without loading the divider (sweep in the datasheet).
.subckt ckbuf in out vdd vss
XP1 n1 in vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1  $ stage 1: ~2 fF on the divider's latch node; 2:1 for equal edges
XN1 n1 in vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1  $ stage 1 NMOS
XP2 n2 n1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2    $ stage 2: x3.3
XN2 n2 n1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1    $ stage 2 NMOS
XP3 n3 n2 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4   $ stage 3: x3, sharp edge into the last stage
XN3 n3 n2 vss vss sg13_lv_nmos w=6u l=0.13u ng=2    $ stage 3 NMOS
XP4 out n3 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=8  $ stage 4: ~60 fF (load + own drains) in <= 40 ps 10-90 % at ss
XN4 out n3 vss vss sg13_lv_nmos w=12u l=0.13u ng=4  $ stage 4 NMOS; even fingers share drains (less self-load)
Cw3 n3 vss 1f     $ estimated wire, 10 um of M1/M2 between stages 3 and 4
.ends ckbuf
