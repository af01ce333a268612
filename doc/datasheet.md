# lean-duplex: datasheet

Every figure here is from the **schematic** (hand-written SPICE with the kit's
devices, junction areas and estimated wire loads) unless it says **model** or
**extracted**.  mux4_ea and predrv are drawn (layout/mux4_predrv.py); figures
marked **extracted** simulate them from their extracted netlists, with every
other block schematic.  Sections 1 and 2 keep the schematic lane of the morning
runs; the README's tables hold the lane, blocks and echo with the MUX and
predriver extracted (runs of 10:28..10:58 UTC).  Each figure names the run that
made it.  The
lane's codes are the ones the logic found on each corner's model (README,
Codes).  The block-by-block reconciliation of swing, echo, reflection, ISI,
offset, skew and jitter that the specification asks for is not written yet
(`signoff/pending`, datasheet).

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

## 3. Power by block at tt (block benches)

| block | power, mW | plan's budget, mW | run |
|---|---|---|---|
| drv_sst (far end parked low: an upper bound) | 7.36 | 5.0 | benches/drv_skew.sp, tt |
| drv_rep + rep_line | 2.05 | 2.0 | benches/drv_skew.sp, tt |
| predrv + predrv_rep | 2.25; **extracted** 2.50 | 1.5 with MUX and latches | benches/drv_skew.sp, tt (third pass; extracted: blocks run of 10:28 UTC) |
| mux4_ea | 0.21; **extracted** 0.43 | (in the 1.5) | benches/mux4_ea.sp, tt (extracted: blocks run of 10:28 UTC) |
| tx_lat8to4 | 0.06 | (in the 1.5) | benches/tx_lat8to4.sp, tt |
| refgen | 0.11 | 0.7 with slicers and RX latches | benches/refgen.sp, tt (94.4 uA) |
| slicer_sa x4 | 0.21 | (in the 0.7) | benches/slicer_sa.sp, tt (53 uW each) |
| rx_lat4to8 | 0.09 | (in the 0.7) | benches/rx_lat4to8.sp, tt |
| ckrx | 0.32 | 2.5 | benches/ckrx.sp, tt (first stage three units) |
| ckdly (code 0 / 15) | 0.51 / 0.97 | 3.0 | benches/ckdly.sp, tt |
| div2q + 4 ckbuf + 2 div2 | 0.82 | 2.5 | benches/div2q.sp, tt |

The block benches load each block differently from the lane (the driver's with
the far end parked low), so their sum is not the lane's figure; the lane's
energy above is the one the specification's row reads.

## 4. Blocks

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
