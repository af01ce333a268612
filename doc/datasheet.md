# lean-duplex: datasheet

Every figure here says whether it comes from the **model** (model/*.py, no
transistor), the **schematic** (hand-written SPICE with the kit's devices,
junction areas and estimated wire loads) or the **extracted** layout.  mux4_ea
and predrv are drawn (layout/mux4_predrv.py); a run marked extracted simulates
those two from their extracted netlists with every other block schematic.  An
unmarked figure in sections 1, 2 and 5 is schematic.  Each figure names the
run that made it.

- Sections 1 and 2 keep the schematic lane of the morning runs (05:00..05:15
  UTC); the README's Results hold the lane, blocks and echo with the MUX and
  predriver extracted.
- Sections 3 and 4, the reconciliation of the eye and of the energy block by
  block, are from the clean-clone CI run of 2026-12-20 at commit ca979ca, whose
  lane, blocks and echo benches simulate mux4_ea and predrv extracted and the
  rest schematic, and whose offset bench is schematic.  The benches' logs
  are stamped 11:31..11:47 UTC.  Circuits and benches changed after that
  commit are not in these figures.
- The eye at sum `doc/plots/eye_sum_{tt,ss,ff}.png`, the model's bathtub
  `doc/plots/bathtub_CORNER.png` and the training trace
  `doc/plots/training_trace_CORNER.png` are from the spec run of the work
  tree of 2026-12-20 15:45 UTC (README, Results), with the MUX and predriver
  extracted; each run of the benches writes its own into its run folder.

The lane's codes are the ones the logic found on each corner's model (README,
Codes).

## 1. Lane

From `signoff sim signoff/lane.toml lane --corner C` (2026-12-20, 05:00..05:15
UTC), bench `lane` (benches/lane.py), schematic, on the codes the logic found on
each corner's model, at the model's worst TX phase; the README's Results give
the codes and the model's figures beside these.

| figure | tt_1v20_25c | ss_1v14_125c | ff_1v26_m40c |
|---|---|---|---|
| bit errors, near / far checker | 0 / 0 | 0 / 0 | 0 / 0 |
| bits compared, near / far | 140 / 183 | 140 / 183 | 140 / 183 |
| eye height at sum at the sampling instants, mV | 177 | 166 | 173 |
| eye width at sum, UI | 0.86 | 0.91 | 0.88 |
| largest eye height at sum, any phase, mV | 187 | 169 | 192 |
| own echo in the lane's parked windows, mV | 20.5 | 14.8 | 18.6 |
| energy, pJ/bit (power, mW) | 2.02 (9.67) | 1.98 (9.49) | 2.17 (10.40) |
| bench TX clocks / data sources, apart, pJ/bit | 0.032 / 0.002 | 0.027 / 0.002 | 0.036 / 0.002 |
| spread of the four sampling phases' spacing, ps | 9.5 | 12.4 | 10.8 |
| near TX clock to pad, ps | 557 | 752 | 415 |

`bits` is the fewer of the two checkers' compared bits: a short run proves no
low error rate, and ngspice's devices are silent in transient (no noise).  The
eye is taken at the RX sampling instants (each slicer clock's 50% crossing plus
the slicer's own sampling delay, found at the corner by a step scan).  Energy:
the IP's own supply over 4.8 Gb/s; the TX phases, the 300 MHz TX clock and the
TX data come from the bench and are printed apart.

These figures are on codes trained at the same corner.  In mission the delay follows the
forwarded clock (CTRL[7], the default) and pu/pd follow ZQ; trim and references stay.
The loop starts from the delay step's scan and visits no code in mission.  Tracking is
off, with the delay held and FLAGS[10] set, where the delay step's check fails or no
crossing lies within four codes of the trained code.  A supply or junction move then
slips or errs, as with CTRL[7] clear.  With tracking on, the lane kept 0 errors at
mission entry at ss, while the supply moved 1.20 -> 1.14 V (tt) and 1.14 -> 1.26 V (ss),
and while the junction moved -40 -> 125 C (ff), after training (`make drift`, README,
Results).  Tracking holds only while the crossing it follows stays within codes 0..15:
at ss, 6 of the 12 moves between the ends of the supply and junction ranges take it past
an end, and after training at 1.26 V, 125 C a supply fall to 1.14 V errs (16 of 148
bits; signoff/pending, tracking-reach).

## 2. Model and training

From the same hour's `blocks` runs (benches/blocks.py): model/extract.py's block
runs at the corner (schematic), the logic's training in Icarus on that model,
and the statistical eye (model estimate: 4 ps rms random jitter, 3 mV rms noise,
bits taken as random, 1e-12).

| figure | tt_1v20_25c | ss_1v14_125c | ff_1v26_m40c |
|---|---|---|---|
| statistical eye width / height at 1e-12 (model) | 0.79 UI / 145 mV | 0.79 UI / 146 mV | 0.79 UI / 124 mV |
| smallest margin at the trained codes (model), mV | 93.8 | 92.7 | 100.0 |
| trained margin short of the model's optimum, reference counts | 0.94 | 0.20 | 0.85 |
| model's worst TX phase after far bit 0, ps | 121 | 246 | 238 |
| driver pull-up / pull-down at the trained codes, ohm | 50.5 / 50.8 | 49.1 / 49.1 | 49.9 / 48.8 |
| model against the lane on eye height, % | 7.6 | 15.8 | 0.5 |

The model, its parameters and its limits: `doc/blocks/model.md`.  The logic and
its cases: `doc/logic.md`.

## 3. The eye at the summing node, block by block

The eye at sum is split into the terms that make it at each locked corner,
for the clean-clone CI run of 2026-12-20 at commit ca979ca.  The runs, each
named by a letter in the tables:

- **L**, lane: `signoff sim signoff/lane.toml lane --corner C` in that run
  (benches/lane.py): block runs and the model at the corner, the logic's
  training on that model, then the lane on transistors (**extracted** MUX and
  predriver, the rest schematic), PRBS7 both ways, 202 UI, 140 bits compared,
  at the model's worst TX phase.
- **E**, echo: the same run's `echo` bench (benches/lane.py --echo: 70 UI, far
  end parked high then low), the same netlist.
- **K**, blocks: the same run's `blocks` bench (benches/blocks.py), the same
  netlist.
- **O**, offset: the same run's `offset` bench (benches/offset.py, tt, 20
  fixed-seed mismatch samples), **schematic**.
- **B**, budget: `python3 model/budget.py LANE --echo ECHO` on run L's and run
  E's folders at each corner, 2026-12-20 13:58 UTC, 9..11 CPU s a corner:
  **model**.  It reads the parameter set that run L's own block runs made
  (model/extract.py on the lane's netlist, so the MUX and predriver are
  extracted there too), the codes the logic found, and the lane's bits, TX
  phase and sampling instants (lane_model_inputs.json), and evaluates
  lane_model.py's equations there.  The parameter set's own `run` text says
  "schematic (transistors, not extracted)"; for this run it is the lane's
  netlist, with the two drawn cells extracted.

### 3.1 Swing, loss, ISI, reflection and echo

The model's sum is `v00 + b·F + a·O + c·O·F + G` (The lane model, 3.2).
budget.py takes it at the lane's own 138 sampling instants of the PRBS segment
with the lane's labels, and takes the eye height as the lane does: the lowest 1
less the highest 0 at the instants.  The terms go in one at a time in the order
of the table, so each line is what that term costs with the ones above it in.
With all of them in, the figure is run L's model_eye_height_mv, which budget.py
repeats to its last digit.

The eye height at sum, term by term, at the lane's bits and instants, is this
(mV unless stated).

| term | tt_1v20_25c | ss_1v14_125c | ff_1v26_m40c | from |
|---|---|---|---|---|
| far swing at the pad, far bit 0 -> 1, own bit low / high (DC) | 502 / 501 | 468 / 469 | 515 / 522 | B: the DC network of run L's block runs |
| far swing at sum (DC, b) | 253.6 | 236.1 | 260.6 | B |
| channel loss: the far pulse's main cursor at the instants short of b | 19.8 | 18.9 | 31.7 | B: the far step of run L's block runs (step.sp) |
| ISI: the main cursor less the far bits' own eye, on the run's bits | 18.2 | 17.2 | 28.7 | B |
| eye of the far bits alone | 215.7 | 200.0 | 200.2 | B |
| the same for the worst pattern (main cursor less all others) | 214.1 | 198.2 | 197.3 | B |
| reflection | not separated | not separated | not separated | (below) |
| own echo, DC part at the trained codes, far end low / high (a, a + c) | 1.81 / 0.99 | -0.40 / -0.31 | -1.89 / 1.45 | B |
| eye it costs | 1.2 | -0.4 | -1.7 | B |
| own echo, edge part (G): half its spread at the instants | 27.2 | 21.6 | 25.5 | B: the own step of run L's block runs |
| eye it costs | 48.5 | 38.8 | 44.7 | B |
| **model's eye** at the lane's instants | **166.0** | **161.5** | **157.3** | B (run L prints the same) |
| **lane's eye** at the sampling instants | **170.6** | **136.3** | **155.5** | L: transistors, **extracted** MUX and predriver |
| left: lane less model | +4.6 | -25.2 | -1.7 | |
| eye width at the lane's level, model / lane, UI | 0.92 / 0.82 | 0.95 / 0.87 | 0.95 / 0.85 | B / L |
| left: lane less model, UI | -0.10 | -0.08 | -0.10 | |

A negative cost opens the eye on these bits: at ss and ff the run's highest
zero falls with the own bit high, where the DC part (a < 0) lowers it.  The
edge part G is the own step less its 60 ps settling: the pad-vs-rep skew
glitch, the two edges' mismatch and rep_line's fit residue in one step
response.  No run separates those three.

**Reflection.**  The far step is one transistor run of the channel between the
far bench (50 ohm // 200 fF) and the near pad.  It holds the near pad's
reflection and its return from the far pad, 2 x 260 ps = 520 ps (1.25 UI)
after the edge, inside the first post-cursor.  No run gives the step with a
matched end, so the reflection is **not separated**: it is inside the channel
loss and ISI rows.  The far step's slope shows a small ripple at that delay;
its size was not measured.

**What is left.**  At tt and ff the model is within 4.6 mV of the lane (the
model_agreement row: 2.7 % and 1.1 %).  At ss the lane's eye is 25.2 mV below
the model's (18.5 %, inside the row's 20 %).  No run splits that 25 mV.  What
the model leaves out is listed in The lane model, section 5: its own step is
the rising one mirrored, while the driver bench's glitch at sum is larger on
the falling edge (section 3.4); its glitch does not depend on the far level,
while the transistors' does; and it has no slicer kick and no aperture.  The
lane's eye is 0.08..0.10 UI narrower than the model's at every corner, for
reasons no run separates.

### 3.2 Sampling phase, skew and jitter

The lane's sampling instants are set against the model's, and the table gives
what they cost in the model's eye at the lane's bits.

| term | tt_1v20_25c | ss_1v14_125c | ff_1v26_m40c | from |
|---|---|---|---|---|
| instants, lane less model at the trained delay code (modulo 1 UI), ps | 7.9 | 11.3 | 6.4 | B, from run L's instants |
| of which the slicer's delay, lane's step scan less the model's, ps | 5.3 | 9.3 | 3.3 | L (43.3 / 66.4 / 30.5) and B's parameters (38.0 / 57.1 / 27.2) |
| jitter: each instant against its slicer's mean, worst slicer rms / pk-pk, ps | 1.1 / 4.5 | 0.8 / 3.2 | 1.4 / 6.3 | L: transistors, deterministic (no noise in transient) |
| eye the jitter costs, mV | -0.1 | 0.3 | 0.4 | B |
| skew: the four slicers' mean phases against 1 UI spacing, pk-pk / worst, ps | 3.2 / -1.7 | 3.8 / -2.1 | 1.8 / -1.0 | L |
| eye the skew costs, mV | < 0.1 | < 0.1 | < 0.1 | B |
| phase: the instants, without jitter and skew, after the model's best common phase, ps | 58 | -20 | -119 | B |
| eye the phase costs (model), mV | 29.5 | 7.2 | 57.3 | B |
| the same on transistors: largest eye at any phase less the eye at the instants, mV | 10.6 | 8.2 | 53.0 | L |
| random jitter 4 ps rms and noise 3 mV rms at 1e-12: eye height with / without them, mV | 123.7 / 140.5 | 117.7 / 135.1 | 111.5 / 129.7 | B: **model estimate**, the model's own instants and worst TX phase |
| the same for the eye width, UI | 0.77 / 0.86 | 0.78 / 0.88 | 0.80 / 0.90 | B: model estimate |

The lane's own phase_spacing_spread_ps (11.4 / 11.6 / 8.9 ps, run L) is the
spread of the gaps between consecutive instants, jitter and skew together.  The
logic picks the delay code by a margin scan on the model (The logic, section
4), not by eye height: at ff the instants sit 119 ps before the model's
highest eye, which costs 57 mV in the model and 53 mV on transistors, and the
eye rows are met all the same.  The statistical eye's "without" column keeps a
1.5 mV density smoothing (three voltage bins).  Transient runs are noise-free,
so random jitter and noise appear only in the model estimate.

### 3.3 Offset, reference step and the threshold

The slicers' threshold (reference less offset) is set against the middle of
the eye at sum.

| term | tt_1v20_25c | ss_1v14_125c | ff_1v26_m40c | from |
|---|---|---|---|---|
| one refgen step (LSB) at the trained reference codes, mV | 6.58 | 6.55 | 7.33 | B's parameters: ref.sp, run L's block runs |
| slicers' systematic offset, worst of four (no mismatch), mV | -1.5 | +2.5 | +5.5 | B's parameters: slicer_ofs.sp, run L's block runs |
| slicer offset after the reference trim, with mismatch: worst of 20 samples, mV | 8.29 | 8.64 | 10.76 | the clean-clone CI run of 735e1f1 (2026-12-21 22:12..22:35 UTC; samples 15 / 5 / 15): schematic, the bench of doc/blocks/offset.md; 8.90 / 7.18 / 11.04 in build/offset5 of 06:03 UTC on the circuits before the hybrid's repair |
| slicer kick difference at the neighbour's instant, window worst, mV | 1.15 | 0.74 | 1.57 | K: benches/slicer_kick.sp |
| eye middle less the threshold, model's eye, worst slicer, mV | -5.5 | -5.2 | +4.5 | B |
| eye middle less the threshold, lane's eye, worst slicer, mV | +18.8 | -18.9 | +26.2 | L's level (748.5 / 673.2 / 778.8 mV), B's threshold |
| half the lane's eye less that distance, mV | 66.5 | 49.2 | 51.6 | L and B |

The training leaves the threshold within one refgen step of the model's eye
middle, which is how the reference step enters the budget.  The model's DC
level at sum is 23 mV below the lane's at tt, 14 mV above at ss and 22 mV below
at ff (725 / 687 / 757 mV against 749 / 673 / 779 mV), so on the lane the
trained threshold sits 19..26 mV from the eye's middle, three to four refgen
steps.  On silicon the logic's reference search runs on the slicers themselves;
what it leaves with mismatch is run O's residual: 9.95 mV worst (sample 5,
slicer 1) of the 14 samples measured, 1.6..7.2 mV in the others.  Six samples
gave no value in run O through the bench's threshold scan; with the bench's
second measurement, the spec run of 2026-12-20 15:45 UTC measured all 20:
2.07..9.90 mV (README, Results).

What is left at the slicer at tt, an estimate that adds a transistor, a
schematic and a model figure: 66.5 mV less the 9.95 mV mismatch residual less
8.4 mV (half the model's 16.8 mV height lost to 1e-12 jitter and noise) =
48 mV.  At ss and ff, without mismatch (not run): 49.2 - 8.7 = 40.5 mV and
51.6 - 9.1 = 42.5 mV.

### 3.4 The own echo: model against the echo bench

This section is from later runs than the rest of sections 3 and 4: the echo
bench at each corner in the clean-clone CI run of 735e1f1 (2026-12-21
22:12..22:35 UTC; constant-conductance predrivers, the matched replica node, the
pad at 200 fF, the model's four own steps, the lane's sources as ramps at a 10 ps
step cap; **extracted** MUX and predriver, the rest schematic; the CI run of
8fbcb2e repeated every figure).  The
bench parks the far end high for 86 bits, then low for 86, and reads 64 sampling
instants in each window (16 a slicer) from 20 UI after the far step; the residue
is half the spread of sum in each window (mV).  The model's figure is its own
residue at its worst TX phase and its own instants (lane_model.echo_at_phase,
four own steps), printed by the same run.

| term | tt_1v20_25c | ss_1v14_125c | ff_1v26_m40c | from |
|---|---|---|---|---|
| far end parked high, model / transistors | 22.0 / **18.8** | 24.3 / **19.7** | 20.7 / **17.6** | model / echo bench |
| far end parked low, model / transistors | 20.2 / 18.6 | 24.0 / 19.7 | 19.4 / 16.2 | model / echo bench |
| driver pair, glitch at sum, rising / falling own edge (far low) | 13.2 / 13.3 | 22.0 / 15.6 | 16.7 / 19.6 | benches/drv_skew.sp in the same run, **extracted** predrv |
| pad's 50 % shift between far high and low, rise / fall, ps | 1.10 / 0.74 | 1.65 / -1.70 | 0.24 / 2.09 | the same |
| pad-vs-rep skew at sum, rise, far low / high, ps | 0.56 / 0.05 | 3.80 / 5.27 | -0.46 / -1.53 | the same |
| pad-vs-rep skew at sum, fall, far low / high, ps | 11.9 / 3.7 | 5.1 / -2.6 | 10.9 / 4.5 | the same |

The echo_residue row (30 mV) is met at every corner, inside the design's 20 mV
aim; the model reads 1.6..4.6 mV above the transistors.  With the lane's sources
as PWL at a 20 ps cap (the runs of 900320e, 13:31..14:08 UTC) the transistors read
19.0 / 19.9 / 17.7 mV parked high and 18.7 / 19.8 / 16.7 parked low (doc/failures.md,
CI within 30 minutes: round three).  On the design before the hybrid's changes the
same bench read 33.2 / 37.4 / 33.1 mV (doc/failures.md, The hybrid at every corner).

### 3.5 Not separated, not run

- The reflection, and the three parts of the own echo's edge term (skew
  glitch, edge mismatch, rep_line fit residue): one step response each in the
  model, no run that separates them.
- What is left of the eye at each corner (3.1): no run splits it.
- Slicer offset with mismatch: run O (tt only) left 6 of 20 samples without a
  value; the figures in 3.3 are from a later run of the bench at all three
  corners (doc/blocks/offset.md), not from run O.
- Bit error rate: 140 bits each way were compared on transistors at each
  corner; the 1e-12 figures are model estimates with the stated jitter and
  noise.

## 4. Power by block against the lane's energy per bit

### 4.1 Power by block at tt

Each block's power at tt comes from its own bench: the driver, replica,
predrivers, MUX and delay line from run K (commit ca979ca), the rest from
their block pages' schematic runs, which were not rerun at that commit.

| block | power, mW | plan's budget, mW | run |
|---|---|---|---|
| drv_sst (far end parked low: an upper bound) | 7.19 | 5.0 | K: benches/drv_skew.sp |
| drv_rep + rep_line | 2.03 | 2.0 | K: benches/drv_skew.sp |
| predrv + predrv_rep | **extracted** predrv 2.50 (schematic, third pass: 2.25) | 1.5 with MUX and latches | K: benches/drv_skew.sp |
| mux4_ea | **extracted** 0.43 (schematic: 0.21) | (in the 1.5) | K: benches/mux4_ea.sp |
| tx_lat8to4 | 0.06 | (in the 1.5) | benches/tx_lat8to4.sp (Latch arrays) |
| refgen | 0.11 | 0.7 with slicers and RX latches | benches/refgen.sp (94.4 uA) |
| slicer_sa x4 | 0.21 | (in the 0.7) | benches/slicer_sa.sp (53 uW each) |
| rx_lat4to8 | 0.09 | (in the 0.7) | benches/rx_lat4to8.sp (Latch arrays) |
| ckrx | 0.32 | 2.5 | benches/ckrx.sp (first stage three units) |
| ckdly, code 0 / 15 | 0.51 / 0.97 | 3.0 | K: benches/ckdly.sp |
| div2q + 4 ckbuf + 2 div2 | 0.82 | 2.5 | benches/div2q.sp |
| **sum** | **14.27..14.73** | 17.2 | ckdly from code 0 to 15 |

zq_rep and zq_cmp are not in the lane (circuits/top/lane_end.sp) nor in the
sum.  At commit ca979ca zq_rep had no enable (its copies' ~7 mW was computed,
not measured).  It has one now, driven by the logic's zq_en: 7.35 / 6.54 /
8.03 mW with en high and 0.006 / 0.061 / 0.003 uW with en low at tt / ss / ff
(`python3 benches/run_block.py benches/zq_rep.sp --corner C`, 2026-12-20
14:01..14:02 UTC, schematic); in mission zq_en is high only during the
periodic updates (doc/logic.md), so the lane's energy, which does not hold
zq_rep, leaves out that duty-cycled share.

### 4.2 The blocks' sum against the lane

The sum of the block benches is set against the lane's measured energy at tt,
at 4.8 Gb/s through one end.

| figure | mW | pJ/bit | from |
|---|---|---|---|
| blocks' sum | 14.27..14.73 | 2.97..3.07 | 4.1; the lane's delay code is 9, between codes 0 and 15 |
| driver with the far end sending PRBS less parked low (DC) | -2.98 | -0.62 | B: **model**, 6.01 -> 3.03 mW at the trained codes |
| blocks' sum with the far end as in the lane | 11.30..11.76 | 2.35..2.45 | |
| **lane**, the IP's own supply | **10.18** | **2.12** | L: transistors, **extracted** MUX and predriver |
| left: blocks less lane | 1.11..1.57 | 0.23..0.33 | not explained |

The driver bench parks the far end low, so the driver sources current to it
whenever its own bit is high; in the lane it does so only while the far bit is
low.  The model's DC network gives that part (budget.py's
drv_dc_power_far_low_mw and drv_dc_power_far_prbs_mw, own bits taken high half
the time): the bench's 7.19 mW holds 6.01 mW of DC, the replica's 2.03 mW
holds 1.61 mW.  The 1.1..1.6 mW left is **not explained**: the lane has one
supply, so no run splits the lane's power by block, and the block benches load
each block with their own stand-ins (the driver's with 24 PRBS bits and the
bench's codes).  The lane's energy leaves out the bench's TX clocks and data
(0.047 and 0.002 pJ/bit, run L, printed apart).

## 5. Blocks

Each block's figures at the three corners come from its own bench, schematic
unless marked.

| block | figure | tt | ss | ff | run |
|---|---|---|---|---|---|
| channel | loss at 1.2 GHz, dB | 3.00 | - | - | model/channel.py (model; no kit devices) |
| channel | 1-UI pulse against FFT of S21, worst difference | 1.16% of peak | - | - | model/channel.py --check |
| rep_line_fit | worst error against 4 x Zin, 10 MHz..2.4 GHz | 9.3% | 8.9% | 10.5% | model/channel.py --check (plan: 3%, unmet) |
| drv_sst | pull-up at codes 0 / 63, ohm | 98.3 / 25.6 | 144.2 / 37.6 | 68.0 / 17.7 | benches/drv_sst.sp |
| drv_sst | pull-down at codes 0 / 63, ohm | 100.9 / 26.3 | 148.4 / 38.7 | 72.9 / 19.0 | benches/drv_sst.sp |
| drv_sst | code for 50 ohm, pull-up / pull-down | 21 / 23 | 42 / 44 | 8 / 10 | benches/drv_sst.sp |
| driver pair | pad-vs-rep skew at sum, rise / fall, ps | 0.72 / 1.98 | 1.65 / 0.94 | 0.98 / -3.03 | benches/drv_skew.sp, third pass (plan: 2 ps) |
| driver pair | the same, **extracted** predrv, ps | -4.29 / -2.37 | 1.69 / 2.89 | -7.76 / -10.7 | benches/drv_skew.sp, blocks runs of 10:28 UTC |
| mux4_ea | out vs outb skew, equal loads, worst, ps | 1.2 | 0.7 | 1.0 | benches/mux4_ea.sp |
| mux4_ea | UI spread at out (stretch row: 20 ps), ps | 0.09 | 0.09 | 0.06 | benches/mux4_ea.sp (hand-written) |
| mux4_ea | UI spread at out, **extracted** MUX and predrv (mux4's row: 20 ps), ps | 4.12 | 6.53 | 2.99 | benches/mux4_ea.sp, blocks runs of 10:28 UTC |
| mux4_ea | out vs outb skew, rise / fall, **extracted**, ps | -7.53 / 3.52 | -4.30 / 3.11 | -3.96 / 1.10 | the same runs |
| mux4_ea, predrv | drawn area, um2; extracted wiring, fF | 1295, 7289; 286, 593 | - | - | signoff run signoff/mux4.toml (figures area_um2, wiring_fF) |
| slicer_sa | kick difference at the neighbour's instant, mV | 0.003 | 0.006 | 0.003 | benches/slicer_kick.sp |
| slicer_sa | clock-to-q, +20 mV, ps | 232 | 321 | 170 | benches/slicer_sa.sp |
| slicer_sa | offset sigma, 8 fixed-seed samples, mV | 12.4 | - | - | one-off runs at tt (doc/blocks/slicer_sa.md) |
| refgen | LSB, mV; worst DNL, LSB | 6.68; 0.18 | 6.33; 0.28 | 7.02; 0.33 | benches/refgen.sp |
| ckrx | duty error, % | 0.12 | 0.26 | 0.07 | benches/ckrx.sp (first stage three units) |
| ckdly | span, UI (row: >= 1.0) | 1.59 | 2.25 | 1.07 | benches/ckdly.sp |
| div2q | worst phase spacing error, ps | 1.30 | 1.87 | 0.95 | benches/div2q.sp |
| zq_rep | pull-up copy against 4 x drv_sst, worst over 64 codes, % | -0.79 | -0.81 | -0.79 | benches/zq_rep.sp |
| zq_cmp | trip code, pull-up / pull-down (swap 0 and 1 agree) | 22 / 24 | 42 / 44 | 8 / 11 | benches/zq_cmp.sp |

Each block's own page under `doc/blocks/` has its full table and what was not
run.

## 6. The logic, placed and routed

The logic (rtl/, top lane_logic) through the kit's stock OpenROAD flow, from
`python3 flow/run.py` on a copy of the work tree with the committed RTL, SDC and flow
settings (2026-12-21, 07:42..08:03 UTC; doc/flow.md has the settings, the SDC's
derivation and every figure), timed on the flow's extraction of the routed layout at
the kit's slow and fast Liberty corners with a 5% derate.

| figure | value | row (limit) |
|---|---|---|
| setup slack, worst of slow / fast, ns | **0.053** (slow, into tx_ser from tx_ck150 and into bit 0's falling-edge flip-flop; fast 0.590) | flow_setup (>= 0) |
| hold slack, worst of slow / fast, ns | **0.057** (fast; slow 0.210) | flow_hold (>= 0) |
| detailed-route violations | **0** | flow_routed (0) |
| standard cells (no fill) | 7,899 | - |
| cell area / core / die | 125,195 um2 / 246,481 um2 / 533.3 x 533.3 um | - |
| flow CPU | 1,782 s (two threads) | - |

The plot is of that run.

![routed lane_logic](plots/flow_lane_logic.png)

The TX hand-over sets the margin: tx_lat8to4 takes bit 0 first, 2 UI after the
rising tx_ck300 that launches the word, so each tx_q bit is timed against its own
taking instant, and tx_ser launches bit 0 on the falling tx_ck300 before (doc/flow.md,
section 2.3).  With every bit launched on the rising edge against the common window
the run before missed by 0.240 ns; the margin left, 0.053 ns, is on a half-period
path (doc/flow.md, section 4).
