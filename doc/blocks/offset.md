# offset bench: reference trim and residual decision offset

Figures are from `signoff sim signoff/lane.toml offset --corner CORNER --samples N`
(schematic of every block in the bench, the kit's mismatch models, samples drawn with
signoff's seeds 1..N), runs of 2026-12-21 UTC named in each table.  Nothing here is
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
   clocks, each slicer loaded by a rx_lat4to8 input.  The pad source is a sum of smooth
   steps (tanh, 32 ps 10-90 %), one a decision, each step's size a DC source that the
   bench alters (`padsrc.spice`, written into the run folder); the slicer clocks are
   smooth too (48 ps 10-90 %).  Neither sets a breakpoint, so the solver's step follows
   the circuit alone.
3. At each parked level (the pad source held at that level's open-circuit voltage),
   the logic's view of a slicer: its decisions at a code, the sum held.  A run holds
   each slicer at its own code for one warm-up decision and two read decisions; their
   count of ones (2, 1 or 0) falls as the code rises.  `trip_bands` finds, for every
   slicer at once, the band (t0, t1): all ones below t0, none from t1, alternating in
   between (t1 = t0 where no code alternates).  The first codes are the reference's
   code at the level less the mean offsets of earlier samples (+7 mV high) and, at the
   low level, less that slicer's high-level offset and -22 mV; a slicer then moves out
   1, 2, 4 .. codes until it sees both sides (1 from a code where it alternates) and
   bisects.
4. The logic's sign-sign search (`sign_sign`, as `rtl/lane_seq.sv`) from code 32 with
   six reversals, on each band (`decide_bands`: 8 ones below t0, 4 within the band, a
   hold; 0 from t1), at both levels, and the centre codes.
5. At the centre codes, the thresholds in sum level: staircases of the sum, each edge
   approached from a run of decisions, slicers 0, 1 and then 2, 3 (the other pair held
   in the run), 7 levels 2 mV apart about the prediction (the centre code's reference
   plus the mean of the two offsets the bands bracket), then 6 levels 2 mV apart about
   the first edge's turn.  The scans of a round run one after another in one transient
   (`scan_thresholds(batch=True)`): the first round holds all four (both directions,
   both pairs).  `residual_mv` is the largest |threshold - mid|.

The driver and trim codes are the corner's own section of `codes/nominal.toml` (a
corner without one fails).  The clock path's delay (1 kohm and ckbuf) is measured on
each run's clocks; the first run of a sample assumes 165 ps and every later run centres
its levels on the delay measured.  A clock more than UI/4 from its level's centre fails.
Each decision is read 3.5 UI after its clock, half a UI before that slicer's next
evaluation; an undecided q there fails the run.  A transient whose time step collapses
("Timestep too small") runs once more with Gear integration, counted as gear_retries;
any other failure, or a second one, fails the sample.  Every operating point of the
deck fails its first 100 Newton iterations from zero and converges by gmin stepping, so
the session skips the attempt (`option noopiter`).

Printed besides residual_mv: each slicer's band at both levels (band_hi_s0_code, its
width), the trip and centre codes, the offset each band brackets (offset_hi_s0_mv,
good to half a code, 3.3 mV), the predicted and measured residual, the memory (the
edge after 1s less the edge after 0s), parked_runs, threshold_scans, transients,
gear_retries, simulated_ns and cpu_s.

## 2. Cost

Where the time goes, on a 28 ns transient of the deck with the earlier sources (PULSE
clocks, a PWL pad source; 2026-12-21 05:25 UTC, tt, mismatch sample 1, outside signoff,
ngspice `rusage all`): 3,040 time points, 9,900 Newton iterations, 48.7 of 56.4 s in
device evaluation (382 PSP MOS devices and 118 r3_cmc resistors, 1,981 equations), one
iteration ~5 ms.  The PULSE and PWL corners are breakpoints, 24 a slicer period, and
after each the step restarts small.  With smooth sources the same run took 1,011 time
points and 5,241 iterations, 33 against 47 CPU s (the same 64 decisions, all 1: that
staircase lay above the thresholds, so it shows the cost, not the thresholds).

| version (tt, mismatch samples 1..4, schematic) | CPU s a sample | runs | simulated ns |
|---|---|---|---|
| parked staircases, PULSE and PWL sources (2026-12-21 01:35 UTC, `-j 4`) | 281..410 | 8..11 | 155..228 |
| the same, smooth sources (05:38 UTC, by hand, 7 runs at once) | 189..262 | 8..10 | 155 (sample 1; the others' not kept) |
| parked code runs, one run for the check's first round (06:03 UTC, build/offset5, 8 at once) | 118..168 | 6..11 | 96..138 |

A sample now takes 5..10 parked runs (each an operating point and three decisions a
slicer, 6.6 ns) and one or two check runs (the first round's four scans, 37 decisions
a slicer, 64 ns), plus five operating points (the sum levels, codes 0 and 63, the
centre codes).  At ~1.0..1.3 CPU s a simulated ns the check's first round is about
half of a sample.  Tried and not kept (doc/failures.md, CI within 30 minutes):
`option trtol=14` (-20 % CPU, but tt samples 1..4 moved by up to 3.6 mV), reltol 2e-3
(-26 %, a DC error of 1.2 mV at the sum), abstol and vntol (no change), Gear
integration (+50 %), a max step of 20 or 100 ps (no gain).

## 3. Repeatability

The figure moves with the numerics of a run, through single decisions near a threshold.
A trip code within about a mV of a code boundary may land either side, which moves the
centre code by one and the residual by up to about half a code (3.3 mV).  Between the
versions above, at tt samples 1..4: 7.21, 6.14, 10.09, 1.39 mV (parked staircases,
PULSE and PWL), 8.21, 6.14, 3.10, 3.14 (the same, smooth sources), 4.44, 8.60, 7.22,
8.90 mV (now).  Sample 3 moved 10.09 -> 3.10 with the smooth sources alone (slicer 0's
trip code, as it did between two earlier versions: 9.90 -> 3.62).  The parked code runs
also read a different thing from the staircases: the slicer's count at a held level and
code, as the logic's search sees it, where the staircases took the mean of a rising and
a falling edge.  At tt sample 1 the bands put slicer 2's high trip code at 43 where the
staircase's threshold gave 41, and its centre code moved 25 -> 26.

Near its threshold a slicer with memory may keep the run its first decision set:
ff sample 15, slicer 2, decided none of two at code 44 (after a first 1) and one of two
at 45 (2026-12-21 06:25 UTC).  Such codes are part of the band (the logic holds there,
as within an alternating band); `trip_bands` is unchanged where the counts fall with
the code (20,000 random bands and guesses, the same runs as before, build/me/eq.py of
06:27 UTC), so of that run only ff sample 15 was run again.

The prediction (the centre code's reference plus the mean of the two band offsets) missed
the measured threshold by 0.35 +- 1.94 mV at tt, 0.55 +- 2.16 at ss, 1.68 +- 2.06 at ff
(mean +- sd over 80 slicers; -5.0 .. +6.1 mV), inside the first scan's 12 mV window.

## 4. Figures

`signoff sim signoff/lane.toml offset --corner tt_1v20_25c,ss_1v14_125c,ff_1v26_m40c
--samples 20 -j 8 --out build/offset5` (2026-12-21 06:03..06:25 UTC, 59 samples; ff
sample 15 stopped in `trip_bands` and ran again by hand after the band rule above,
`python3 benches/offset.py --corner ff_1v26_m40c --seed 15`, 06:28 UTC, the same seed's
mismatch: tt samples 1..4 gave the same figures both ways).  Schematic.

| figure | tt_1v20_25c | ss_1v14_125c | ff_1v26_m40c |
|---|---|---|---|
| residual_mv, 20 samples | 2.63..8.90 | 0.85..7.18 | 3.37..11.04 |
| worst sample (slicer) | 4 (2) | 2 (3) | 16 (0) |
| mean of the 20 | 5.83 | 4.92 | 6.64 |
| row's limit | 15 | 15 | 15 |
| clock path delay, ps | 167..178 | 221..231 | 123..139 |
| sum levels parked low / high, mV (sample 1) | 594 / 845 | 564 / 803 | 623 / 888 |
| a code's step (lsb_mv) | 6.66..6.70 | 6.31..6.34 | 7.00..7.04 |
| memory_mv (worst slicer a sample) | 2..6 | -4..8 | 2..14 |
| band widths at the parked levels, codes | 0..1 | 0..2 | 0..3 |
| parked runs a sample | 5..10 | 6..10 | 7..10 |
| check scans a sample | 4..5 | 4..5 | 4..7 |
| gear_retries (samples with one) | 1 (13) | 3 (2, 4, 12) | 1 (17) |
| CPU s a sample (8 at once) | 118..228 | 96..212 | 141..230 |
| CPU s, 20 samples | 2,873 | 2,542 | 3,452 (sample 15 alone) |

The bench before, in the clean-clone CI run of a146d54 (2026-12-21 02:24..03:47 UTC):
tt 1.39..10.09, ss 1.64..7.96, ff 1.81..7.75 mV (19 samples), 309..657 CPU s a sample,
~23,900 in all.
