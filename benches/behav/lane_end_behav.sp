* lane_end_behav: the behavioural near end used to close the lane's benches,
* checkers and measurements before the transistor blocks existed.  Ideal
* controlled sources stand for the TX (50 ohm) and the replica (complement through
* 200 ohm); the replica load is the generated fitted part (rep_line_fit) behind
* ideal 190 ohm legs (the value the fit was made for) and the quarter copy of the
* near pad; the pad and hybrid are the real blocks.  The RX is the ideal sampling of `sum` by the bench script.
* Bench use only: never part of the IP, never in the signoff lane.
.subckt lane_end_behav pad txs vdd vss
Etx padsrc vss txs vss 1          $ ideal TX source, rail to rail
Rtx padsrc padc 50                $ its 50 ohm
Erp repsrc vss vdd txs 1          $ ideal replica source: the complement
Rrp repsrc rep 200                $ its 200 ohm (quarter scale)
Xfit rep rlb vss rep_line_fit     $ generated fitted part of 4 x Zin (model/channel.py)
Rrl rlb vdd 190                   $ ideal calibrated legs, R_legs of the fit
Crep rep vss 50f                  $ quarter copy of the near pad's 200 fF
Xpad pad padc vdd vss pad_io
Xhyb padc rep sum vdd vss hybrid
.ends lane_end_behav
