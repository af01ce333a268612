# lean-duplex: datasheet (first lane)

Every figure here is from the **schematic** (hand-written SPICE with the kit's
devices, junction areas and estimated wire loads; no layout is drawn, so none
is extracted) unless it says **model**.  Each names the run that made it.  The
lane's codes are the nominal typical-corner values in `codes/nominal.toml`, not
codes found by the logic (not built yet).  The block-by-block reconciliation of
swing, echo, reflection, ISI, offset, skew and jitter that the specification
asks for needs the model and is not done yet (`signoff/pending`, datasheet).

## Lane

From `signoff run signoff/lane.toml`, bench `lane` (benches/lane.py), schematic,
typical-corner nominal codes at every corner.

| figure | tt_1v20_25c | ss_1v14_125c | ff_1v26_m40c |
|---|---|---|---|
| bit errors, near / far checker | 0 / 0 | 16 / 0 | 0 / 0 |
| bits compared, near / far | 140 / 184 | 140 / 184 | 140 / 184 |
| eye height at sum at the sampling instants, mV | 137 | -29 | 90 |
| eye width at sum, UI | 0.93 | 0 | 0.81 |
| largest eye height at sum, any phase, mV | 192 | 205 | 131 |
| own-echo residue, far parked high / low, mV | 25.8 / 14.8 | 32.0 / 25.6 | 28.9 / 24.4 |
| energy, pJ/bit (power, mW) | 1.97 (9.47) | 1.53 (7.36) | 2.48 (11.90) |
| spread of the four sampling phases' spacing, ps | 9.8 | 12.2 | 9.3 |

`bits` is the fewer of the two checkers' compared bits: a short run proves no
low error rate, and ngspice's devices are silent in transient (no noise).  The
eye is taken at the RX sampling instants (each slicer clock's 50% crossing plus
the slicer's own sampling delay, found at the corner by a step scan), with the
near TX at the worst phase (its own edges on those instants, found by a short
lane before the run).  Energy: the IP's own supply over 4.8 Gb/s; the TX
phases and the 300 MHz TX clock come from the bench and are not counted.

## Power by block at tt (block benches)

| block | power, mW | plan's budget, mW | run |
|---|---|---|---|
| drv_sst (far end parked low: an upper bound) | 7.36 | 5.0 | benches/drv_skew.sp, tt |
| drv_rep + rep_line | 2.05 | 2.0 | benches/drv_skew.sp, tt |
| predrv + predrv_rep | 2.12 | 1.5 with MUX and latches | benches/drv_skew.sp, tt |
| mux4_ea | 0.21 | (in the 1.5) | benches/mux4_ea.sp, tt |
| tx_lat8to4 | 0.06 | (in the 1.5) | benches/tx_lat8to4.sp, tt |
| refgen | 0.11 | 0.7 with slicers and RX latches | benches/refgen.sp, tt (94.4 uA) |
| slicer_sa x4 | 0.21 | (in the 0.7) | benches/slicer_sa.sp, tt (53 uW each) |
| rx_lat4to8 | 0.09 | (in the 0.7) | benches/rx_lat4to8.sp, tt |
| ckrx | 0.26 | 2.5 | benches/ckrx.sp, tt |
| ckdly (code 0 / 15) | 0.51 / 0.97 | 3.0 | benches/ckdly.sp, tt |
| div2q + 4 ckbuf + 2 div2 | 0.82 | 2.5 | benches/div2q.sp, tt |

The block benches load each block differently from the lane (the driver's with
the far end parked low), so their sum is not the lane's figure; the lane's
energy above is the one the specification's row reads.

## Blocks

| block | figure | tt | ss | ff | run |
|---|---|---|---|---|---|
| channel | loss at 1.2 GHz, dB | 3.00 | - | - | model/channel.py (model; no kit devices) |
| channel | 1-UI pulse against FFT of S21, worst difference | 1.16% of peak | - | - | model/channel.py --check |
| rep_line_fit | worst error against 4 x Zin, 10 MHz..2.4 GHz | 9.3% | 8.9% | 10.5% | model/channel.py --check (plan: 3%, unmet) |
| drv_sst | pull-up at codes 0 / 63, ohm | 98.3 / 25.6 | 144.2 / 37.6 | 68.0 / 17.7 | benches/drv_sst.sp |
| drv_sst | pull-down at codes 0 / 63, ohm | 100.9 / 26.3 | 148.4 / 38.7 | 72.9 / 19.0 | benches/drv_sst.sp |
| drv_sst | code for 50 ohm, pull-up / pull-down | 21 / 23 | 42 / 44 | 8 / 10 | benches/drv_sst.sp |
| driver pair | pad-vs-rep skew at sum, rise / fall, ps | 0.3 / -1.5 | 13.3 / 0.9 | -4.2 / -5.7 | benches/drv_skew.sp (plan: 2 ps) |
| mux4_ea | out vs outb skew, equal loads, worst, ps | 1.2 | 0.7 | 1.0 | benches/mux4_ea.sp |
| mux4_ea | UI spread at out (stretch row: 20 ps), ps | 0.09 | 0.12 | 0.06 | benches/mux4_ea.sp |
| slicer_sa | kick difference at the neighbour's instant, mV | 0.003 | 0.006 | 0.003 | benches/slicer_kick.sp |
| slicer_sa | clock-to-q, +20 mV, ps | 232 | 321 | 170 | benches/slicer_sa.sp |
| slicer_sa | offset sigma, 8 fixed-seed samples, mV | 12.4 | - | - | one-off runs at tt (doc/blocks/slicer_sa.md) |
| refgen | LSB, mV; worst DNL, LSB | 6.68; 0.18 | 6.33; 0.28 | 7.02; 0.33 | benches/refgen.sp |
| ckrx | duty error, % | 0.13 | 0.33 | 0.02 | benches/ckrx.sp |
| ckdly | span, UI (row: >= 1.0) | 1.59 | 2.25 | 1.07 | benches/ckdly.sp |
| div2q | worst phase spacing error, ps | 1.30 | 1.87 | 0.95 | benches/div2q.sp |

Each block's own page under `doc/blocks/` has its full table and what was not
run.
