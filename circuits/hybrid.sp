* hybrid: sums the pad and the replica through matched rppd resistors.
* sum = (pad*R_r' + rep*R_p') / (R_p' + R_r'), with R_p' = R_p + 25 ohm (pad source:
* 50 ohm driver // line) and R_r' = R_r + 100 ohm (replica 200 ohm // rep_line):
* equal totals make the own bit cancel (architecture, the hybrid).
* One matched array: every arm is built of the same 1 kohm unit (w=1u, l=3.6u),
* so their ratio tracks over process; the 75 ohm trim piece is 3.5% of an arm.
.subckt hybrid pad rep sum vdd vss
XRP1 pad p1 vss rppd w=1u l=3.618u b=0   $ R_p unit 1 of 2: 1 kohm (2 kohm arm keeps the pad loss at 1.2%)
XRP2 p1 p2 vss rppd w=1u l=3.618u b=0    $ R_p unit 2 of 2
XRP3 p2 sum vss rppd w=2.3u l=0.4u b=0   $ R_p extra 75 ohm = replica source 100 less pad source 25
XRR1 rep r1 vss rppd w=1u l=3.618u b=0   $ R_r unit 1 of 2: 1 kohm
XRR2 r1 sum vss rppd w=1u l=3.618u b=0   $ R_r unit 2 of 2
Cw_sum sum vss 15f                       $ estimated wire, 150 um of M3 to the four slicers' inputs
.ends hybrid
