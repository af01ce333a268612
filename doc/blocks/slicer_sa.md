# slicer_sa: NMOS-input StrongARM slicer with SR latch

All figures are from the schematic (hand-written SPICE, kit devices, estimated wire
loads), run with `python3 benches/run_block.py benches/BENCH.sp --corner CORNER`.
Nothing here is extracted.

## Function

`slicer_sa inp inn clk q qb vdd vss`. Evaluates on clk rising (a 600 MHz phase from
ckbuf); q = 1 when inp > inn; q/qb are held by a NAND SR latch through the reset phase
until the next evaluation, 4 UI later. In the lane inp = `sum`, inn = ref_k.

- StrongARM: clocked tail (4u), input pair 4u x 0.2u, NMOS cross pair 2u, PMOS cross
  pair 2u, four 1u reset PMOS (both outputs and both pair drains to vdd while clk is low).
- Kick neutralisation (design review, R8): XMD1/XMD2, half-width copies of the input
  devices with gate on one input and drain = source on the OPPOSITE pair drain. Each
  input then sees both drains through equal capacitance (overlap, plus channel once the
  drain falls into triode), so the kick of the reset on `sum` does not depend on the
  last decision.
- SR latch: two NAND2; the NMOS gated by op/on sits at the bottom of each stack so its
  load on the StrongARM output does not depend on the held state (no hysteresis).
- Device count: **21 MOS** (19 + 2 neutralising dummies) and 4 estimated wire
  capacitors; no designed capacitor.

## Offset (before trim)

Pelgrom estimate from the kit's mismatch model (sg13_lv_nmos: sigma(dVT) = 3.9 mV*um /
sqrt(W*L) per device, current factor 0.5 %*um / sqrt(W*L)): input pair 4u x 0.2u,
6.2 mV for the pair; NMOS cross pair (2u x 0.13u, 10.8 mV) and PMOS cross pair (6.1 mV)
referred to the input through the pair's gain of ~3, ~4 mV together: **~7.5 mV
estimated**.

Fixed-seed mismatch samples (ad hoc run, not a bench in the tree: benches/slicer_sa.sp's
offset search with the corner header's `mos_tt` replaced by `mos_tt_mismatch`,
`.option seed=1..8`, tt_1v20_25c, CM 0.75 V, search step 2 mV; every slicer of the
bench has its own mismatch draw): offsets 5, -5, -5, 17, 19, -17, -7, 5 mV; mean
1.5 mV, **sample sigma 12.4 mV** over 8 samples (limit sigma <= 15 mV; met on this
small count, with less margin than the estimate above; 8 samples give sigma only to
about +-27 %). Not run at ss/ff (the mismatch rows run at typical only).

## Figures (schematic)

benches/slicer_sa.sp: the slicer under test on `sum` (1 kohm source, the hybrid's
15 fF wire) together with the lane's three other slicers as transistors, clocked 1, 2
and 3 UI later (so that its own sampling kick and the resetting neighbour's kick meet on
`sum` as in the lane); inn of each on a refgen stand-in (2.5 kohm, 0.5 pF cap_cmim);
clocks through a ckbuf stand-in inverter (Wp=4u/Wn=2u, 30 ps pulse edges); q loaded by
a rx_lat4to8 input stand-in and 5 fF. The trip point is found first (binary search,
2 mV step), then the test inputs are applied about it. Inputs change once a cycle, so
each decision follows the opposite one. Delay: clk 50 % to q 50 % (q rising for +, q
falling for -, which comes after qb rises).

| figure | tt_1v20_25c | ss_1v14_125c | ff_1v26_m40c |
|---|---|---|---|
| systematic offset, CM 0.75 V (mV) | -1 | 5 | -5 |
| systematic offset, CM 0.55 V (mV) | -11 | -9 | -15 |
| systematic offset, CM 0.95 V (mV) | 25 | 25 | 25 |
| clk-to-q, +20 / -20 mV (ps) | 232 / 285 | 321 / 402 | 170 / 212 |
| clk-to-q, +10 / -10 mV (ps) | 254 / 306 | 353 / 433 | 185 / 227 |
| clk-to-q, +5 / -5 mV (ps) | 276 / 326 | 384 / 460 | 198 / 242 |
| clk-to-q, +1 / -1 mV (ps) | 330 / 361 | 425 / 502 | 221 / 270 |
| smallest input resolved within 0.9 x 4 UI, both signs (mV; 1 is the smallest tried) | 1 | 1 | 1 |
| power, slicer's own supply, 600 MHz (uW) | 53.0 | 48.3 | 59.3 |
| clock stand-in's supply (drives clk; uW) | 22.0 | 19.6 | 24.8 |
| input capacitance, reset / evaluation / mean (fF) | 6.5 / 15.8 / 11.1 | 6.4 / 14.9 / 10.6 | 6.6 / 16.6 / 11.6 |
| bench CPU (s, one thread) | 196 | 207 | 194 |

benches/slicer_kick.sp (design review R8): the slicer alone on `sum` (1 kohm, 45 fF +
its own input, ~60 fF), inn on the refgen stand-in; decisions 1, 0, 1, 0, 1, 0 forced
with +-100 mV, input back to the reference 250 ps after each rise; kick = sum minus its
source at the instant clk falls through vdd/2 (the neighbour's sampling instant), and
the largest difference within -30..+100 ps of it.

| figure | tt_1v20_25c | ss_1v14_125c | ff_1v26_m40c |
|---|---|---|---|
| kick_after_1_mv | -7.59 | -6.16 | -8.46 |
| kick_after_0_mv | -7.59 | -6.16 | -8.46 |
| kick_diff_mv (at the instant) | 0.003 | 0.006 | 0.003 |
| kick_diff_window_max_mv (-30..+100 ps), limit 2 | 1.15 | 0.74 | 1.57 |
| ref (inn) difference, window max (mV) | 0.20 | 0.14 | 0.26 |
| bench CPU (s) | ~3.5 | ~4 | ~4 |

The common part of the kick grows after the instant (to ~+73 mV at +70 ps on this
passive 60 fF at tt); in the lane the sampling neighbour's own kick is opposite and
largely cancels it, and what is left is absorbed by the reference trim.

## Against the targets

- sigma(offset) <= 15 mV before trim: estimate 7.5 mV; 8 fixed-seed samples 12.4 mV (tt). Met, small count.
- Resolve 10 mV within 4 UI at ss: met (10 mV in 433 ps; 1 mV in 502 ps).
- clk-to-q <= ~150 ps at tt for 20 mV: **not met** (232 / 285 ps). See the failure notes.
- Kick difference on `sum` <= 2 mV: met at every corner (window max 0.74..1.57 mV).
- Input CM 0.55..0.95 V: decides at every corner, but the systematic offset moves from
  about -15 mV (0.55 V) to +25 mV (0.95 V); the trim must be taken at the level used.
- Aperture: not measured (no bench for it yet).

## Not run

- Aperture time; offset versus CM with mismatch; mismatch at ss/ff; the slicer with the
  real ckbuf and refgen blocks (stand-ins used); extracted layout (none drawn).
