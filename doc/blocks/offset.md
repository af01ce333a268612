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
   both pairs).  The run ends once the round's last scan is settled (each of its open
   edges has turned, or its anchor has left the run): ngspice pauses every 25 time
   points (`stop after`, which sets no breakpoint and moves no time step) and each
   completed slot's decisions are read.  A held slicer must keep its run up to the
   slot that settles its scan (a held decision reaches the scanned slicers up to 2 UI
   later; what follows cannot move them).  `residual_mv` is the largest
   |threshold - mid|.

Two operating points give the sum at each parked level and the references at codes 63
(the sum parked high) and 0 (parked low): refgen drives only slicer gates, so neither
moves the other.  The driver and trim codes are the corner's own section of
`codes/nominal.toml` (a corner without one fails).  The clock path's delay (1 kohm and
ckbuf) is measured on each run's clocks; the first run of a sample assumes 165 ps and
every later run centres its levels on the delay measured.  A clock more than UI/4 from
its level's centre fails.  Each decision is read 3.5 UI after its clock, half a UI before
that slicer's next evaluation; an undecided q there fails the run.  A transient whose
time step collapses ("Timestep too small") runs once more with Gear integration, counted
as gear_retries; any other failure, or a second one, fails the sample.  Every operating
point of the deck fails its first 100 Newton iterations from zero and converges by gmin
stepping, so the session skips the attempt (`option noopiter`).

Printed besides residual_mv: each slicer's band at both levels (band_hi_s0_code, its
width), the trip and centre codes, the offset each band brackets (offset_hi_s0_mv,
good to half a code, 3.3 mV), the predicted and measured residual, the memory (the
edge after 1s less the edge after 0s), parked_runs, threshold_scans, transients,
gear_retries, simulated_ns, newton_iterations and time_points (ngspice's counts for
the bench's session, free of the machine's load) and cpu_s.

## 2. Cost

Where a sample's CPU went in the committed bench of c3f0c83 (tt samples 1 and 2,
2026-12-21 20:09..20:12 UTC, by hand on signoff's header and netlist of
build/offset_h/base, each ngspice's own CPU read per command; schematic):

| item | count a sample | CPU s |
|---|---|---|
| pad network session: load and 4 operating points | 1 | 1.3..1.6 |
| bench session: load | 1 | 1.3..1.6 |
| operating points alone (sum levels, codes 0 and 63, centre codes) | 5 | 2.9..4.3 |
| parked runs (an operating point, 6.6 ns, 3 decisions a slicer) | 7..8 | 3.7..6.9 each, 39..40 |
| the check's run (an operating point, 64 ns, 37 decisions a slicer) | 1 | 42..45 |

Sample 1 with `rusage all` after each transient (20:12 UTC): the check's run took
2,188 time points (1,711 accepted), 11,409 Newton iterations; the sample 24,703
iterations and 4,063 time points, 80.6 of 90.0 s of analysis in device evaluation
(2,271 equations).
CPU follows the iterations, ~3.6 ms each at that load; the figures newton_iterations
and time_points now print them, free of the load.

Cut this round, each leaving every time step of every decision read as it was: at tt
samples 1..4 and ss and ff samples 1 and 2 every printed figure is the committed
bench's to six digits, besides the counts and the cost (ss and ff against the committed
bench run by hand on the same header and netlist):

- Two operating points fewer: the sum levels and the references at codes 0 and 63
  from two (the sum parked high at codes 63, parked low at codes 0, where the low
  level's was already taken).
- The check's run ends once its last scan is settled (section 1, step 5), read at
  pauses of `stop after`: a pause every 25 time points left sample 1's check run at
  the same 11,406 iterations and 2,226 time points as without (a run alone, 20:32 UTC),
  where `stop when time = T` (or `> T`) sets a breakpoint: 1,858 accepted time points
  against 1,713 and 7 of 148 decisions moved.  2.6..7.8 ns of the check's 64 (or, with
  a second round, its last run's) saved a sample.

| version (schematic) | corner, samples | CPU s a sample | Newton iterations | time points | transients | simulated ns |
|---|---|---|---|---|---|---|
| committed, c3f0c83 (20:06 UTC, build/offset_h/base, `-j 4`, load ~8) | tt 1..4 | 77.1..93.7 | 20,790..24,703 | 3,621..4,201 | 7..9 | 102.3..115.3 |
| this round (20:43 UTC, build/offset_h/v4, `-j 4`, load 1..5) | tt 1..4 | 43.4..49.1 | 20,118..22,914 | 3,524..4,046 | 7..9 | 99.5..110.8 |
| committed, by hand (20:39 UTC, 4 at once) | ss 1, 2 | 69.0, 56.1 | 20,421, 18,869 | 3,757, 3,481 | 9, 8 | 115.7, 109.2 |
| this round (20:44 UTC, build/offset_h/v4x, `-j 4`) | ss 1, 2 | 45.9, 41.0 | 19,523, 18,252 | 3,606, 3,404 | 9, 8 | 111.0, 106.6 |
| committed, by hand (20:39 UTC, 4 at once) | ff 1, 2 | 79.8, 92.7 | 26,251, 30,720 | 4,636, 5,318 | 9, 10 | 115.0, 131.5 |
| this round (20:44 UTC, build/offset_h/v4x) | ff 1, 2 | 52.6, 66.9 | 24,491, 28,897 | 4,332, 5,082 | 9, 10 | 107.2, 125.5 |

Newton iterations -9.0, -4.6, -3.2, -5.5 % at tt samples 1..4, -4.4, -3.3 % at ss,
-6.7, -5.9 % at ff (the committed bench's at tt from `rusage all` in by-hand reruns of
the same samples, 20:13..20:36 UTC, with the same figures).  Commands: `signoff sim
signoff/lane.toml offset --corner tt_1v20_25c --samples 4 -j 4 --out
build/offset_h/NAME`, for ss and ff `--corner ss_1v14_125c,ff_1v26_m40c --samples 2`;
the committed bench at ss and ff ran by hand
(benches/offset.py of c3f0c83 with SIGNOFF_HEADER and SIGNOFF_NETLIST of
build/offset_h/v3x's sample folders, the same files).  CPU seconds move by up to ~2x
with the machine's load here (1 to 9); the iterations do not.  Side by side (tt
samples 1 and 2, the committed bench and this round's at once, 20:45 UTC): 56.3 against
57.7 and 51.7 against 48.5 CPU s, where sample 1's eight parked runs, the same in both,
took 24.9 s in one and 28.1 s in the other: a few CPU s a sample lie below this
machine's noise, and the iterations are the measure.

Tried and not kept:
- The parked search's second move one code, not two (1, 1, 2, 4 ..): 6 parked runs at tt
  samples 1..4 against 8, 7, 6, 8 (with the two cuts above -21, -11, -3, -17 %
  iterations) and the same figures there (build/offset_h/v3, 20:36 UTC), but ss sample 1
  moved 5.114 -> 5.558 mV (its check's run timed on the clock delay of another last
  parked run), ff sample 1 6.545 -> 8.842 and ff sample 2 8.204 -> 10.972 mV (bands on
  other codes: the band holds the codes seen, and at ff a slicer's memory of 2..14 mV
  makes a held code's count hang on the codes before it), with no fewer runs at ss and
  ff (8, 7, 8, 7 against 8, 7, 8, 8) and a second check round at ff sample 1 (+14 %
  iterations) (build/offset_h/v3x, 20:37 UTC).
- `save` of the nine probed vectors (ngspice otherwise keeps every node): 87.0 against
  88.6 CPU s at sample 1, within the load's noise.
- One continuous run a level, the codes altered in a pause (each parked run without its
  operating point): a code step 45 -> 46 in a paused run held high (tt sample 1, 20:34
  UTC) brought slicer 0's mean reference within 1 mV of its operating point only after
  ~15 ns, against ~0.4 s (~0.6 ns of transient) for an operating point.
- Not tried, as each moves the time steps and with them the figure (section 3): one
  anchor decision (4 of the check's 37 slots), a scan that ends at its turn within the
  round (about 5..9 slots), fewer check levels (a missed edge costs a second run).

Earlier versions (tt samples 1..4, the circuits of their day):

| version | CPU s a sample | runs | simulated ns |
|---|---|---|---|
| parked staircases, PULSE and PWL sources (2026-12-21 01:35 UTC, `-j 4`) | 281..410 | 8..11 | 155..228 |
| the same, smooth sources (05:38 UTC, by hand, 7 runs at once) | 189..262 | 8..10 | 155 (sample 1; the others' not kept) |
| parked code runs, one run for the check's first round (06:03 UTC, build/offset5, 8 at once) | 118..168 | 6..11 | 96..138 |

On the smooth sources (05:25 UTC, a 28 ns transient of the deck with PULSE clocks and a
PWL pad source against smooth ones): 3,040 time points and 9,900 Newton iterations
against 1,011 and 5,241, 47 against 33 CPU s; the PULSE and PWL corners are
breakpoints, 24 a slicer period, after each of which the step restarts small.  Tried
then and not kept (Design failures, CI within 30 minutes: the CPU cut where it is
spent): `option trtol=14` (-20 % CPU, tt samples 1..4 moved by up to 3.6 mV), reltol
2e-3 (-26 %, a DC error of 1.2 mV at the sum), abstol and vntol (no change), Gear
integration (+50 %), a max step of 20 or 100 ps (no gain).

## 3. Repeatability

The figure moves with the numerics of a run, through single decisions near a threshold.
A trip code within about a mV of a code boundary may land either side, which moves the
centre code by one and the residual by up to about half a code (3.3 mV).  Between the
versions above, at tt samples 1..4: 7.21, 6.14, 10.09, 1.39 mV (parked staircases, PULSE
and PWL), 8.21, 6.14, 3.10, 3.14 (the same, smooth sources), 4.44, 8.60, 7.22, 8.90 mV
(build/offset5).  Sample 3 moved 10.09 -> 3.10 with the smooth sources alone (slicer 0's
trip code, as it did between two earlier versions: 9.90 -> 3.62).  The parked code runs
also read a different thing from the staircases: the slicer's count at a held level and
code, as the logic's search sees it, where the staircases took the mean of a rising and
a falling edge.  At tt sample 1 the bands put slicer 2's high trip code at 43 where the
staircase's threshold gave 41, and its centre code moved 25 -> 26.

The figure moves with any change of the time steps, and only with one: sample 1's check
run, run alone on the levels read back from its trace (to 1 uV at the pad), decided 7
of its 148 decisions otherwise than in the sample; timed on a clock delay 0.06 ps off
(171.711 against 171.650 ps), 9 otherwise than that; with `stop when time` pauses (a
breakpoint each) against the same run without, 7 (2026-12-21 20:16..20:25 UTC, by
hand).  Cuts that keep every step (an operating point fewer, a run's end, a pause by
`stop after`) left all figures of tt samples 1..4 and ss and ff samples 1 and 2 to six
digits; a cut that moves a step is a new draw of the numerics, up to a bracket (1 mV an
edge) or, through a trip code, half a code, and so is a parked search that holds other
codes (section 2, tried and not kept).  At c3f0c83 the committed bench
gives 6.84, 5.04, 5.03, 2.95 mV at tt samples 1..4 (build/offset_h/base, 20:06 UTC):
the circuits in the deck have changed since the runs above (pad_io, drv_rep and
rep_line, the hybrid).

The references after an operating point (tt sample 1, one 60 ns run each, the sum held,
by hand, 20:35 and 20:47 UTC): with every slicer at code 45 and the sum parked high,
each reference's mean lay 1.8..5.8 mV below its operating point over 0.4..6.6 ns,
1.1..1.2 mV below at 10..15 ns and 0.23..0.25 mV at 50..60 ns; at the centre codes
(29, 29, 28, 29) and the sum held at mid, 1.6..5.2, 0.9..1.2 and 0.20..0.22 mV (the
slicers' kicks charging refgen's outputs and taps).  So a parked run (its read
decisions at 2..6.6 ns) reads each slicer against a reference some 2..5 mV below its
settled level, which can move a trip code by up to about half a code, and in the
check's run the first scans (rising, slicers 0 and 1, ~2..16 ns) see a reference
~1..3 mV lower than the last ones (~45..60 ns), which enters the memory and half of it
the threshold.  Not mended: a lead-in of ~15 ns a run would more than double a sample's
simulated time (7..9 runs of ~105 ns in all).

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

The 60 samples in the clean-clone CI run of 735e1f1 (`signoff run signoff/lane.toml`,
2026-12-21 22:12..22:35 UTC, the circuits of now, the bench of this page), schematic:

| figure | tt_1v20_25c | ss_1v14_125c | ff_1v26_m40c |
|---|---|---|---|
| residual_mv, 20 samples | 1.32..8.29 | 2.79..8.64 | 2.93..10.76 |
| worst sample (slicer) | 15 (3) | 5 (2) | 15 (0) |
| mean of the 20 | 5.46 | 5.70 | 7.32 |
| row's limit | 15 | 15 | 15 |
| clock path delay, ps | 170..178 | 223..232 | 123..137 |
| memory_mv (worst slicer a sample) | 2..8 | -2..8 | -6..12 |
| parked runs a sample | 6..9 | 7..10 | 6..9 |
| check scans a sample | 4 | 4..5 | 4..9 |
| gear_retries (samples with one) | 0 | 0 | 1 (3) |
| CPU s a sample (CI, 8 slots) | 40..51 | 37..49 | 52..81 |
| CPU s, 20 samples | 892 | 846 | 1,264 |

The first CI run of this round (of 1b4ca7d, 21:37..21:59 UTC) gave the same figures for
the 56 samples it finished; ff samples 4, 9, 13 and 19 stopped in a run's end read as
a pause (doc/failures.md, CI within 30 minutes: round three), mended in 735e1f1.

The figures before, of build/offset5:

`signoff sim signoff/lane.toml offset --corner tt_1v20_25c,ss_1v14_125c,ff_1v26_m40c
--samples 20 -j 8 --out build/offset5` (2026-12-21 06:03..06:25 UTC, 59 samples; ff
sample 15 stopped in `trip_bands` and ran again by hand after the band rule above,
`python3 benches/offset.py --corner ff_1v26_m40c --seed 15`, 06:28 UTC, the same seed's
mismatch: tt samples 1..4 gave the same figures both ways).  Schematic, on the circuits
of that time (section 3); not run again this round.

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
