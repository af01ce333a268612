* slicer_sa: NMOS-input StrongARM comparator with a NAND SR latch.
* Evaluates on clk rising; q = 1 when inp > inn; q/qb held by the SR latch
* through the reset phase until the next evaluation (4 UI later).
* Nodes: xp/xn = input-pair drains (xp under inp), op/on = regenerative
* outputs (op falls when inp wins), tail = common source of the pair.
* Kick neutralisation (design review, R8): each input also sees a matched
* dummy on the OPPOSITE pair drain (half width, drain and source both on that
* drain node: its overlap equals the input device's gate-drain overlap, and its
* channel forms exactly when the input device's drain falls into triode), so
* the charge each input sees from the two drains is symmetric in xp, xn and
* does not depend on which side decided.
* Offset (Pelgrom, the kit's mismatch model: sigma(dVT) = 3.9 mV*um/sqrt(WL) per
* device): input pair 4u x 0.2u gives 5.5/sqrt(0.8) = 6.2 mV for the pair.
.subckt slicer_sa inp inn clk q qb vdd vss
* --- clocked tail
XM0 tail clk vss vss sg13_lv_nmos w=4u l=0.13u ng=2        $ tail switch: 4u so the tail sits near vss at CM 0.55 V, ss
* --- input pair
XM1 xp inp tail vss sg13_lv_nmos w=4u l=0.2u ng=2          $ input +: WL = 0.8 um^2 for sigma(offset) ~6 mV (pair), L 0.2 for matching
XM2 xn inn tail vss sg13_lv_nmos w=4u l=0.2u ng=2          $ input -: same as XM1
* --- cross-coupled neutralising dummies (R8): gate on one input, drain=source on the other side's drain
XMD1 xn inp xn vss sg13_lv_nmos w=2u l=0.2u ng=1           $ inp sees xn as it sees xp through XM1's Cgd: half width, both ends on xn
XMD2 xp inn xp vss sg13_lv_nmos w=2u l=0.2u ng=1           $ inn sees xp as it sees xn through XM2's Cgd
* --- regenerative latch
XM3 op on xp vss sg13_lv_nmos w=2u l=0.13u ng=1            $ NMOS cross pair: 2u, fast regeneration, small load on xp/xn
XM4 on op xn vss sg13_lv_nmos w=2u l=0.13u ng=1            $ NMOS cross pair
XM5 op on vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1           $ PMOS cross pair: restores the losing output to vdd
XM6 on op vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1           $ PMOS cross pair
* --- reset (clk low): all four internal nodes to vdd
XM7 op clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1          $ reset op: 1u charges ~8 fF well inside half a period
XM8 on clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1          $ reset on
XM9 xp clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1          $ reset xp: no memory of the last decision on the pair drains
XM10 xn clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1         $ reset xn
* --- SR latch of two NAND2: op low sets q, on low resets q
XM11 q op vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1           $ NAND A pull-up from op: 1u, drives rx_lat4to8's input
XM12 q qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1           $ NAND A pull-up from qb
XM13 q qb na vss sg13_lv_nmos w=1u l=0.13u ng=1            $ NAND A pull-down, feedback input on top
XM14 na op vss vss sg13_lv_nmos w=1u l=0.13u ng=1          $ NAND A pull-down from op at the BOTTOM: its load on op does not depend on the held state (no hysteresis)
XM15 qb on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1          $ NAND B pull-up from on
XM16 qb q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1           $ NAND B pull-up from q
XM17 qb q nb vss sg13_lv_nmos w=1u l=0.13u ng=1           $ NAND B pull-down, feedback input on top
XM18 nb on vss vss sg13_lv_nmos w=1u l=0.13u ng=1          $ NAND B pull-down from on at the bottom (as XM14)
* --- estimated wire loads
Cw_op op vss 1f                                            $ estimated wire, 10 um of M1/M2 to the latch
Cw_on on vss 1f                                            $ estimated wire, 10 um of M1/M2 to the latch
Cw_q q vss 1f                                              $ estimated wire inside the cell (output wire is the next stage's)
Cw_qb qb vss 1f                                            $ estimated wire inside the cell
.ends slicer_sa
