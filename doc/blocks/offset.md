# offset bench: reference trim and residual decision offset

Figures are from `signoff sim signoff/lane.toml offset --corner CORNER --samples N`
(schematic of every block in the bench, the kit's mismatch models, samples drawn with
signoff's seeds 1..N), runs of 2026-12-20/21 UTC named in each table.  Nothing here is
extracted: the deck instantiates neither mux4_ea nor predrv.

## 1. What the bench measures

Row `offset_residual`: the worst slicer's residual decision offset after the logic's
reference search, at most 15 mV, 20 mismatch samples at each of the three corners.
One sample (`benches/offset.py`, `benches/offset.sp`) runs, in two ngspice sessions:

1. The pad network (drv_sst at the corner's pull-down code, pad_io, the channel, the
   far end parked high then low) at DC alone: the open-circuit pad levels and the
   Thevenin resistance about each (four operating points).
2. The bench deck: that Thevenin source into pad_io's 200 fF, drv_rep and rep_line at
   the corner's pull-up and trim codes, the hybrid, refgen, four slicer_sa on ckbuf
   clocks, each slicer loaded by a rx_lat4to8 input.  The pad source steps once a
   decision, so that each slicer decides its own level.
3. At each parked level, the thresholds: staircases of the sum level, each edge
   approached from a run of decisions, all slicers at once.  The first staircase has
   13 levels 3 mV apart over 36 mV (centred 7 mV above the reference at the high level,
   15 mV below it at the low level, where the parked offsets of 2026-12-20/21 lay); the
   other edge's staircase has 5 levels 3 mV apart about the first edge's turn.  Each
   edge is bracketed to 3 mV, most in one staircase a direction.
4. The trip codes from operating points of refgen, the logic's sign-sign search
   (`sign_sign`, as `rtl/lane_seq.sv`) on them from code 32 with six reversals, and the
   centre codes.
5. At the centre codes, the thresholds again (2 mV brackets, slicers 0, 1 and then
   2, 3, the others held in the run): 7 levels 2 mV apart about the prediction less
   3 mV, then 6 levels 2 mV apart about the first edge's turn.  `residual_mv` is the
   largest |threshold - mid|.

The driver and trim codes are the corner's own section of `codes/nominal.toml` (a
corner without one fails).  The clock path's delay (1 kohm and ckbuf) is measured on
each run's clocks; the first run of a sample assumes 165 ps and every later run centres
its levels on the delay measured.  A clock more than UI/4 from its level's centre fails.
Each decision is read 3.5 UI after its clock, half a UI before that slicer's next
evaluation; an undecided q there fails the run.  A transient whose time step collapses ("Timestep
too small") runs once more with Gear integration, counted as gear_retries; any other
failure, or a second one, fails the sample (ff sample 4 of the CI run of 2026-12-21
02:24 UTC needed it once).

## 2. Cost

A sample is 8 transients when every edge turns in its first window: at each parked level
one staircase of 16 decisions a slicer and one of 8, at the centre codes two of 10 and
two of 9 (155 ns simulated), and 16 operating points besides each transient's own.  An
edge beyond its first window adds a transient or two (tt sample 3: 11, 228 ns).  At tt
a simulated ns costs about 1.6..2.1 CPU s (one thread, KLU, with load), an operating
point about 1.8 s.  2026-12-21 01:35..02:07 UTC, machine load 4..10:

| corner | CPU s a sample | transients | simulated ns |
|---|---|---|---|
| tt_1v20_25c, samples 1..4 | 281..410 | 8..11 | 155..228 |
| tt_1v20_25c, seed 2, samples 20001..20004 | 324..429 | 8..10 | 155..212 |
| ss_1v14_125c, samples 1, 2 | 305, 335 | 8, 9 | 156, 171 |
| ff_1v26_m40c, samples 1, 2 | 356, 317 | 9, 8 | 170, 155 |

The bench before (1 mV brackets at the check, 6-level staircases at the parked levels,
every first window centred on the reference or the prediction) cost 486..776 CPU s a
sample in 15..20 transients.  20 samples at three corners now cost about 20,000 CPU s
(the 12 runs' mean, 333 s, 60 times), about 42 minutes of 8 cores.

Where the time goes, on a 30.9 ns transient of the deck (2026-12-21 00:05, tt, mismatch
sample 1, outside signoff):

- time points cluster where the pad source steps: 30 % of all points lie in the 21 ps
  after each 40 ps step; 120 ps steps gave as many points (3110 against 3080), so the
  step's speed is not the cause;
- refgen is 220 of the bench's ~380 MOS devices and is evaluated at every point, though
  its outputs stay at DC but for the slicers' kicks.
- a decision near its threshold resolves slowly and takes many points: the check with
  all four slicers scanned at once (tt samples 1..4, 2026-12-21 01:49..01:57, outside
  signoff) simulated 22 % fewer ns in 6 transients against 8 and cost the same CPU
  (2.3 against 1.8 CPU s a ns).

## 3. Repeatability

The figure moves with the numerics of a run.  On tt samples 3 and 4, a deck that set the
codes through one more B-source (same codes, same levels) flipped single decisions
near a threshold in the first scans, which then took other windows.
Sample 3: slicer 0's parked-high offset moved from 35.64 to 35.01 mV, its trip code from
39 to 40, its centre code from 24 to 25, and residual_mv from 9.90 to 3.62 mV.  At an
unchanged centre code, slicer 3's residual moved from -2.88 to -1.06 mV.  A figure of
this bench is therefore good to about +-2 mV at a given centre code, and a trip code
within about 1.5 mV of a code boundary may land either side.

The staircase's step moves an edge as well.  tt sample 2, slicer 1, at the same centre
code 28: with 2 mV steps at the check the falling staircase decided 1 at a pad level
(0.23683 V) where the 1 mV staircase had decided 0, its falling edge came out 1.5 mV
lower at sum, and residual_s1_mv moved from -3.63 to -6.14 mV (2026-12-21 01:43 against
2026-12-20 23:52).  The parked offsets moved by up to 3.5 mV between the 6-level and the
13-level staircases (ss sample 2, slicer 2: -2.52 -> -6.00 mV at the low level), enough
to move a trip code by one where it lay near a boundary (ss sample 2, slicer 3: trip_lo
12 -> 11, centre 30 -> 29, residual 7.07 -> 0.76 mV).

## 4. Figures

The bench as described, 2026-12-21, from `signoff sim signoff/lane.toml offset --corner
C --samples N -j 4 --out build/offset3/sim_tt` (tt, 01:35..01:43 UTC) and
`--corner ss_1v14_125c,ff_1v26_m40c --samples 2 --out build/offset3/sim_ssff` (01:43..01:49):

| figure | tt_1v20_25c | ss_1v14_125c | ff_1v26_m40c |
|---|---|---|---|
| residual_mv, samples 1, 2, 3, 4 | 7.21, 6.14, 10.09, 1.39 | 5.07, 3.73 | 5.87, 4.06 |
| worst slicer | 2, 1, 0, 3 | 2, 0 | 2, 0 |
| clock path delay, ps | 164..166 | 222..225 | 125..126 |
| sum levels parked low / high, mV (sample 1) | 594 / 845 | 564 / 803 | 623 / 888 |
| transients a sample | 8, 8, 11, 8 | 8, 9 | 9, 8 |
| CPU s a sample | 285, 285, 410, 281 | 305, 335 | 356, 317 |

The bench before (2026-12-20/21, build/notes/offset.md): tt 6.87, 4.51, 9.90, 1.63;
ss 5.76, 7.07, 7.54; ff 4.32, 3.40.  Every tt sample kept its four centre codes.
20 samples a corner were not run.  The row's limit is 15 mV.
