* lane_end_behav: the behavioural near end used to close the lane's benches,
* checkers and measurements before the transistor blocks existed.  Ideal
* controlled sources stand for the TX (50 ohm), the replica (complement through
* 200 ohm) and a flat 200 ohm replica load; the pad and hybrid are the real
* blocks.  The RX is the ideal sampling of `sum` by the bench script.
* Bench use only: never part of the IP, never in the signoff lane.
.subckt lane_end_behav pad txs vdd vss
Etx padsrc vss txs vss 1          $ ideal TX source, rail to rail
Rtx padsrc padc 50                $ its 50 ohm
Erp repsrc vss vdd txs 1          $ ideal replica source: the complement
Rrp repsrc rep 200                $ its 200 ohm (quarter scale)
Rrl rep vdd 200                   $ flat 200 ohm replica load (before R1's fitted line)
Crep rep vss 50f                  $ quarter copy of the pad's 200 fF
Xpad pad padc vdd vss pad_io
Xhyb padc rep sum vdd vss hybrid
.ends lane_end_behav
