# Transmit driver family: predrv, drv_sst, predrv_rep, drv_rep, rep_line

Figures are from the schematic (hand-written SPICE, kit devices, estimated wire loads), run
with `python3 benches/run_block.py BENCH --corner CORNER`, unless their section says they are
extracted (predrv's layout, and the far end parked high and low).

## Function

- **drv_sst** (`gp0..gp6 gn0..gn6 pad vdd vss`): segmented SST driver. Pull-up and pull-down
  each have a base leg (index 6, 10 mS) and six binary legs (index 0..5, 0.45 mS x 2^i).
  A leg is a switch at the supply (PMOS or NMOS, about 20% of the leg's resistance) and an
  rsil resistor at the pad (80%). rsil is at least 2 um wide (legs 0..3 at 2 um, 4/5/base at
  2.88/5.76/4 um, ~1.2 mA/um on the wide legs at VDD/2), so that drv_rep's copy of every leg is
  exactly 1/4 as wide at the same length (4x R, 1/4 C).
- **predrv** (`in pu0..pu5 pd0..pd5 gp0..gp6 gn0..gn6 vdd vss`): in -> I0 -> I1 -> b (= in), then
  per leg: x_i = NAND(b, pu_i) -> z_i -> gp_i (= NAND(in, pu_i), low turns the pull-up on), and
  y_i = NOR(b, not pd_i) -> w_i -> gn_i (= NOR(in, not pd_i), high turns the pull-down on). In
  high gives pad high. The code drives a static footer/header and a minimum keeper that holds a
  disabled leg off (gp high, gn low). The base leg (6) uses the same cells with its code tied
  on. Since constant-conductance switching (design review E1), each chain is strong on its
  turn-on path and weaker on its turn-off path, so each leg's turn-on gate leads its turn-off
  gate by about 0.6 of a gate edge at every corner; there are no rppd lags, and every device is
  written as single fingers (m = finger count), as the extraction returns it. Its sizes,
  figures and trials are in doc/blocks/predrv.md, which supersedes the predriver's passes
  described below (the second and third passes, their lags XRIN, XRIP, XRRN and their skew
  tables are the history of that design).
- **Matched paths (R7).** The pad's rise pairs with the replica's fall. The pad's rise runs
  MUX out rising, I0 N, I1 P, then gp falling (x N, z P, gp N: switch on) and gn falling
  (y N, w P, gn N: switch off). The replica's fall runs the dual transitions of the same cells.
  So the balance needs, at every corner, t(in rising to gp falling) = t(in falling to gn
  rising) and t(in rising to gn falling) = t(in falling to gp rising). In the third pass (now
  superseded, doc/blocks/predrv.md) the sizes that set it, relative to the second pass, were: the NAND's NMOS and footer 1.64x, z's PMOS 0.76x, the NOR's PMOS
  0.76x, w's NMOS 0.92x; final inverters gp NMOS 0.99x (~0.33 of the switch width), gp PMOS
  1.3x, gn NMOS 1.3x, gn PMOS 1.71x (~1.3 of the switch width). Devices below 0.15 um a finger
  are held at 0.15 um. predrv's second pass weakened its gating gate to balance the copies at tt;
  that is gone.
- **predrv_rep / drv_rep**: predrv_rep is predrv's legs at a quarter of the fingers
  (doc/blocks/predrv.md); its wire loads, couplings included, come from predrv's extraction
  (layout/rep_loads.py). Its input
  inverter is full size (m = 4) so that the MUX's outb sees the same load as out; a dummy of
  3 units of I1 and, on the dummy's output, the gates of 3 units of b's gating-gate load
  (XDLP/XDLN) and three quarters of b's extracted wire give that inverter predrv's load. drv_rep's
  switches are at 1/4 of the fingers of the same finger width. Its rsil has 4x drv_sst's
  resistance and, where the kit allows, 1/4 of its capacitance, so each leg's own RC is
  drv_sst's: the base leg and legs 4, 5 are 0.205 / 0.192 / 0.218 of drv_sst's width at
  0.82 / 0.77 / 0.87 of its length. Legs 0..3 would need 0.35 um, below rsil's 0.5 um
  minimum; they stay 1/4 wide (0.5 um) at the same length (1.5% longer, for exactly 4x R)
  and carry ~1.7x a quarter of drv_sst's capacitance (rsil's 25 aF/um of length at each
  end does not scale with width).
- **rep_line** (`rep t0..t4 pu0..pu5 vdd vss`): rep_line_fit (the generated fitted part;
  rep to b), then pull-up legs from b to VDD. These are the copy legs at 0.2 of drv_sst's
  conductance (rsil 5x drv_sst's resistance; base and leg 5 also at 1/5 of its capacitance,
  legs 0..4 at rsil's 0.5 um minimum width), on at code pu, plus a 5-bit echo trim of five
  binary rppd legs adding (31 - T)/31 x 0.5 of the legs' nominal conductance. T = 0 gives
  1.3x, T = 31 gives 0.8x and mid code gives 1.05x (190 ohm, the R_legs that rep_line_fit
  assumes). Resistance rises monotonically with T. t_k drives its trim switch directly
  (t_k = 1 turns that leg off). The trim is set once and need not track, so it is rppd
  (1/37 of rsil's length for the same resistance). rep_line_fit holds the legs' own ~122 fF
  on b (design review E2). rep_line has no pad copy: drv_rep's legs 0..3 already carry the
  near pad's quarter at rep (see rep's capacitance below). An estimated 2 fF wire sits at rep.

## Device count

| block | MOS | rsil | other |
|---|---|---|---|
| predrv | 128 | 0 | 2 rppd; drawn, wiring extracted |
| predrv_rep | 132 | 0 | 1 rppd, 60 wire C generated from predrv's extraction, 14 estimated wire C |
| drv_sst | 14 | 14 | 14 estimated wire C (predrv's edge to the switches) |
| drv_rep | 14 | 14 | |
| rep_line | 24 | 7 | 5 rppd, 2 estimated wire C; plus rep_line_fit (generated: 1 rppd) |
| total | 312 | 35 | |

rep_line's resistors: 7 rsil, 681 um^2 and 1,320 um of body, and 5 rppd, 19.9 um^2 and
38 um (before the E2 change: 12 rsil, 1,415 um^2 and 2,738 um, and a 12.7 um^2 cap_cmim).
drv_rep's rsil: 1,162 um^2 and 2,152 um (before: 1,250 um^2 and 2,202 um). No layout of
either block is drawn.

## Figures

All figures below come from the schematic, run with benches/run_block.py. The impedance and rep_line
tables are from the second pass; the skew table is from the skew pass (design review R7).

Impedance: schematic, benches/drv_sst.sp. The pad is held at VDD/2 by an ideal bench
source and R = V/I. The gates come from predrv with `in` static. The nominal code is the
code nearest 50 ohm. The step is the worst |dR|/R between neighbouring codes that lie
within 45..55 ohm. CPU time per run is 8 s at tt, 32 s at ss and 8 s at ff.

| figure | tt_1v20_25c | ss_1v14_125c | ff_1v26_m40c |
|---|---|---|---|
| r_pu code 0 / 63, ohm | 98.3 / 25.6 | 144.2 / 37.6 | 68.0 / 17.7 |
| r_pd code 0 / 63, ohm | 100.9 / 26.3 | 148.4 / 38.7 | 72.9 / 19.0 |
| nominal pu code, r_pu ohm | 21, 50.47 | 42, 49.90 | 8, 49.95 |
| nominal pd code, r_pd ohm | 23, 49.68 | 44, 49.80 | 10, 50.30 |
| worst step near 50 ohm, pu / pd % | 2.54 / 2.58 | 1.73 / 1.94 | 3.67 / 3.94 |
| non-monotonic steps | 0 | 0 | 0 |

The range brackets 50 ohm at every corner, with steps <= 4% (R3). The nominal pd code moved by
one from the first pass (tt 22 -> 23, ss 43 -> 44) with the new predriver. The drv_skew bench
uses the new codes.

rep_line: schematic, benches/rep_line.sp, rerun on the work tree of the E2 change (trim in
rppd, legs resized, no pad copy; the second pass's figures in brackets). rep is held at
VDD/2 and pu is the code the deck finds nearest 50 ohm. The target is 4*Zin(0) = 278.6 ohm
(from rep_line_fit's header).

| figure | tt_1v20_25c | ss_1v14_125c | ff_1v26_m40c |
|---|---|---|---|
| pull-up code found | 21 | 42 | 8 |
| nominal trim code T | 16 (16) | 12 (7) | 19 (22) |
| r_rep_line at nominal T, ohm | 279.5 (278.6) | 279.2 (278.4) | 276.9 (279.0) |
| R_legs (b to VDD) at nominal T, ohm | 190.2 (189.3) | 185.0 (184.6) | 192.5 (194.3) |
| r_rep_line at T = 0 / 31, ohm | 241.8 / 337.8 (240.4 / 337.8) | 253.9 / 340.3 (265.7 / 340.6) | 227.7 / 330.7 (212.8 / 331.3) |
| legs' conductance at T = 0 / 31 vs T = 15, % | +23.2 / -24.4 (+23.5 / -24.9) | +20.6 / -21.7 (+17.3 / -18.3) | +25.6 / -26.9 (+30.5 / -32.2) |
| worst trim step, % | 1.51 (1.54) | 1.26 (1.02) | 1.76 (2.24) |
| non-monotonic steps | 0 | 0 | 0 |

The trim's range now spreads less over corners (+-21..27 % against +-17..32 %): its rppd
moves ~10 % where rsil moved -31..+49 %, so after calibration the trim is nearly the same
fraction of the ~5 mS legs at every corner. The code legs against 5x drv_sst's pull-up at
every code 0..63, trim off (scratch deck, b at its DC in use): 0.983..0.988 over the three
corners (before: 0.984..0.989); drv_rep's pull-up against 4x drv_sst's: 0.990..0.995, as before.

rep's capacitance (design review E2): the same bench, by .ac at the codes found, both
drivers' pull-ups on, pad and rep held at VDD/2. rep's is Im(Y_rep - Y_line/4)/w, what rep
carries beyond a quarter of the line's admittance (drv_rep, rep_line, its hybrid arm); the
pad side's is Im(Y_pad)/(4 w) (pad_io, drv_sst, its hybrid arm). Schematic, pad_io at 200 fF.
Before: the committed tree with rep_line_fit refitted for the legs' 194 fF and a 19.7 fF pad copy.

| figure | tt_1v20_25c | ss_1v14_125c | ff_1v26_m40c |
|---|---|---|---|
| rep / a quarter of the pad side at 1.2 GHz, fF (before) | 151.2 / 208.3 = 0.726 (1.007) | 117.3 / 192.2 = 0.611 (0.927) | 195.1 / 230.8 = 0.845 (1.144) |
| rep / a quarter of the pad side at 2.4 GHz, fF (before) | 241.2 / 201.1 = 1.199 (1.480) | 208.8 / 182.2 = 1.146 (1.448) | 273.9 / 220.1 = 1.245 (1.526) |
| the legs on b, Im(Y)/w at 1.2 GHz, fF (before) | 121.9 (193.4) | 107.0 (185.2) | 128.1 (201.2) |
| drv_rep alone, 1.2 / 2.4 GHz, fF (before) | 212.3 / 199.8 (221.1 / 208.6) | 188.9 / 176.3 (197.7 / 185.1) | 242.3 / 222.5 (252.0 / 232.1) |
| a quarter of drv_sst, 1.2 / 2.4 GHz, fF | 159.0 / 151.9 | 142.1 / 132.0 | 182.5 / 171.8 |

The last three rows are a scratch deck (each piece alone at VDD/2, same codes; legs at
trim 16). The legs at 1.2 GHz are rep_line_fit's --check at code 21 / 44 / 6.

**Not met: within 5 % at 1.2 and 2.4 GHz.** Where the capacitance went:
- The trim in rppd took ~70 fF off b (tt). The code legs 0..3 are at rsil's 0.5 um minimum
  width, where an rsil carries ~3.5 fF per kohm at each end whatever its shape: ~58 fF on b
  from their near ends, as much again from an off leg's far end behind its resistance. That
  is the ~110 fF left, and it moves with the code (which legs are off).
- drv_rep with its hybrid arm is now 57 / 51 fF over a quarter of drv_sst with its arm (tt,
  1.2 / 2.4 GHz), about the pad's quarter (50 fF): with an exact copy of Y_line/4 in
  rep_line, rep (drv_rep, hybrid arm, rep's 2 fF wire) would be 218.9 / 206.2 fF, +5.1 % /
  +2.5 % at tt with no pad copy.
- What is left is rep_line_fit against Y_line/4, and no RC network closes it. Y_line/4 has
  Im(Y)/w = 122 fF at 1.2 GHz and 14 fF at 2.4 GHz; an RC one-port's Im(Y)/w falls at most 4x
  over an octave (each Foster term k s/(s + a) gives k a/(a^2 + w^2)). So rep_line, needing
  111.5 and 9.1 fF at tt, misses one of the two by at least 15.0 fF (7.2 / 7.5 % of the pad
  side's quarter) even with no capacitance on b. With the legs' 122 fF on b the fit is one
  88.6 ohm rppd (channel datasheet) and misses by -57 / +40 fF at tt.

The echo bench with this rep_line (`signoff sim signoff/lane.toml echo --corner tt_1v20_25c`,
schematic, MUX and predriver extracted, the predriver's lags as committed, pad_io at 200 fF):
residue 52.7 mV (far end parked high 52.7, low 24.7) against 30, at the model's worst TX
phase 205.8 ps, trim 16, 64 instants in each window. The run before this change gave 36.5 /
36.5 / 15.6 mV at 326.7 ps, trim 17: the model's worst phase moved with its fit (C_legs).
That run's deck (its phase, codes and nodesets) with this tree's cells, scored by lane.py's
measure_echo (scratch, ngspice): 39.7 mV (high 39.7, low 17.4), so +3.2 mV at the same phase.
drv_skew beside it: rep's rise / fall 82.0 / 67.3 ps against the pad's fall / rise 63.4 / 82.1
ps (20-80 %; before 87.4 / 75.3), skew +12.2 / +9.5 ps (before +6.8 / +5.7), echo glitches
33.6 / 13.7 mV (rise / fall; before 19.5 / 13.6). rep is faster, and the predriver's lags,
tuned for the slower rep, now hold the pad ~10 ps too late; the merge with the predriver
without those lags is not run here.
Skew, edges, echo and power: schematic, benches/drv_skew.sp. The bench uses the real
predrv, drv_sst, pad_io, channel (far pad 200 fF, far end parked low through 50 ohm),
predrv_rep, drv_rep, rep_line with its rep_line_fit, hybrid, and a stand-in for the slicer
inputs. The inputs come from stand-in MUX inverters (4u/2u) with 35 ps bench edges. The skew
is the 50% crossing time of each contribution at sum, each normalised between its value
just before the edge and 600 ps after the bench input edge. The table below is the far-low
state, the only one the bench had then; the far-high state came later (section "Far end
parked high and low"). The gate edges are 10-90% on
the base leg's gates (both predrivers, both edges). Codes: pu/pd/trim tt 21/23/16,
ss 42/44/7, ff 8/10/22.

| figure | tt_1v20_25c | ss_1v14_125c | ff_1v26_m40c | limit |
|---|---|---|---|---|
| skew_rise_ps (pad rise - rep fall) | 0.72 | 1.65 | 0.98 | <= 2 |
| skew_fall_ps (pad fall - rep rise) | 1.98 | 0.94 | -3.03 | <= 2 |
| gate_edge_10_90_max_ps | 54.3 | 75.1 | 40.0 | <= 40 |
| pad 20-80% rise / fall, ps | 60.9 / 49.3 | 77.3 / 47.5 | 59.5 / 53.7 | |
| rep 20-80% fall / rise, ps | 84.9 / 89.0 | 69.7 / 92.0 | 95.5 / 94.2 | |
| own-echo DC at sum (own high - low), mV | 8.3 | 10.7 | 12.1 | |
| own-echo glitch at sum, rise / fall, mV | 14.1 / 29.7 | 14.8 / 37.5 | 24.8 / 37.2 | |
| power, predrivers (both), mW | 2.25 | 2.69 | 1.92 | |
| power, drv_sst, mW | 7.19 | 6.53 | 7.96 | |
| power, drv_rep + rep_line, mW | 2.01 | 1.82 | 2.22 | |
| power, total, mW | 11.45 | 11.04 | 12.11 | |

The second pass gave, in the same order: skew 0.3 / 13.3 / -4.2 (rise) and -1.5 / 0.9 / -5.7 ps
(fall); gate edges 39.5 / 54.6 / 29.9 ps; echo glitch 27.9 / 34.7, 51.5 / 29.9, 23.9 / 41.8 mV;
predriver power 2.12 / 2.59 / 1.80 mW. Bench CPU time was ~250 s a corner with other runs on the machine.

Power is the mean over 24 PRBS7 bits at 2.4 Gb/s (14 ones), with the far end parked low.
With the far end parked low, the driver draws VDD/(~100 ohm) whenever the own bit is 1. A
far end sending independent PRBS would draw that current on about half as many bits, so
this driver figure is an upper bound for the budget's case. This has not been simulated.
The driver's power rose from 6.6 to 7.4 mW at tt. Part of this is the wider rsil's
capacitance, now ~2.5x the first pass's at the pad. Part is the pd code moving from 22 to 23.
The two parts were not separated.

## predrv: layout (layout/mux4_predrv.py, drawn and extracted)
predrv is drawn by the same script as mux4_ea (doc/blocks/mux4_ea.md, Layout), with the kit's
PCells and hand-drawn wires. `make layout` writes build/gds/predrv.gds, and the plot is
doc/plots/layout_predrv.png. signoff/mux4.toml holds its DRC (0 errors) and LVS (unique
match). signoff/lane.toml simulates it extracted in every bench.

- **Size:** 75.83 x 96.12 um, 7289 um2. Extracted wiring: 593 fF in all (signoff figures
  predrv.area_um2 and predrv.wiring_fF).
- **Floorplan:** four slices stacked. Each slice has a vdd rail, a PMOS row, a channel of Metal3
  tracks, an NMOS row and a vss rail:
  1. the input chain (I0, XRIP, XRIN, I1) and the base leg;
  2. leg 5;
  3. legs 4 and 3;
  4. legs 2, 1 and 0.

  A leg's columns run from its code inverter, through the NOR2 and NAND2 and the middle stages,
  to the two final inverters. b, vdd and vss run down Metal4 trunks at the left edge. The codes
  pu0..pu5 and pd0..pd5 and the input enter at the left edge; gp0..gp6 and gn0..gn6 are labelled
  on their tracks beside each leg's final stage.
- **Devices:** each is drawn as the schematic's own fingers (ng x m fingers of w/ng). The
  replica's one unit is then an exact quarter of the drawn predriver.
- **Largest nets, extracted fF (coupling counted on both nets):** b 113.4 (the schematic
  estimated 5), gp5 26.6, z5 26.1, z6 20.0, gp6 19.2, in0b 11.9, the small legs' x and y
  10.8..11.9.

Changes that the layout forced (causes and trials in doc/failures.md):
1. **Widths on the grid.** 53 widths were off the kit's grid (0.1825u, 1.0925u, ...). They are
   rounded in predrv and predrv_rep alike: fingers under 0.3 um to 10 nm, the others to 5 nm.
2. **Wire estimates moved.** The Cw_ estimates are gone from predrv.sp. The wire from predrv's
   edge to each leg's switch gates (the same values, 1.0..4.3 fF) now sits in drv_sst.sp.
3. **The replica.** Each of its devices takes the models' post-layout form (pre_layout=0), as the
   extracted predrv's do. It carries a quarter of predrv's extracted capacitance on every leg
   net and b, and all of it on in and in0b. These loads are generated by layout/rep_loads.py from
   `signoff extract signoff/mux4.toml predrv`; .ci/run checks that the committed block is current.
4. **The lags.** XRIN is 7.10 um (~470 ohm; 9.205 um before). The replica has a lag of its own,
   XRRN (rppd 4 x 9.45 um, ~630 ohm), on in0b's fall, its rise. Together with the MUX's splitter
   they set the pad-vs-rep skew at sum, and six attempts at them are recorded in
   doc/failures.md (the own-echo residue).

Extracted predrv (and MUX upstream in the lane), from benches/drv_skew.sp in `signoff sim
signoff/lane.toml blocks --corner C` (2026-12-20, 10:28..10:58 UTC, committed sizes). The bench's
inputs are its stand-in inverters, not the MUX. The schematic column is the third pass under Figures:

| figure | tt extracted | tt schematic | ss extracted | ss schematic | ff extracted | ff schematic |
|---|---|---|---|---|---|---|
| skew_rise_ps (pad rise - rep fall) | -4.29 | 0.72 | 1.69 | 1.65 | -7.76 | 0.98 |
| skew_fall_ps (pad fall - rep rise) | -2.37 | 1.98 | 2.89 | 0.94 | -10.7 | -3.03 |
| gate_edge_10_90_max_ps | 51.2 | 54.3 | 72.0 | 75.1 | 37.4 | 40.0 |
| pad 20-80% rise / fall, ps | 81.9 / 62.2 | 60.9 / 49.3 | 77.9 / 55.6 | 77.3 / 47.5 | 64.4 / 57.9 | 59.5 / 53.7 |
| rep 20-80% fall / rise, ps | 90.1 / 97.6 | 84.9 / 89.0 | 73.5 / 97.8 | 69.7 / 92.0 | 96.2 / 93.4 | 95.5 / 94.2 |
| own-echo DC at sum, mV | 8.56 | 8.3 | 11.2 | 10.7 | 12.3 | 12.1 |
| own-echo glitch at sum, rise / fall, mV | 14.0 / 37.5 | 14.1 / 29.7 | 15.3 / 45.0 | 14.8 / 37.5 | 25.8 / 52.3 | 24.8 / 37.2 |
| power, predrivers (both), mW | 2.50 | 2.25 | 2.86 | 2.69 | 2.09 | 1.92 |
| power, drv_sst / drv_rep + rep_line, mW | 7.19 / 2.03 | 7.19 / 2.01 | 6.54 / 1.85 | 6.53 / 1.82 | 7.98 / 2.25 | 7.96 / 2.22 |

At the lane's own phases, the pad-vs-rep skew adds to the MUX's out-outb skew. The six
attempts to bring the own-echo residue under 30 mV at the model's worst TX phase moved these
two skews; the committed sizes give the table above. The ff corner's skew is the largest,
because the RC lags do not scale with MOS speed (doc/failures.md, layout items 8 and 9).

## Skew: causes found

The skew pass (design review R7) split the pad-vs-rep skew at sum into the predriver and the
output stage, with a scratch copy of benches/drv_skew.sp (copies M and R only, 2.6 ns, the same
blocks and codes; build/skew/, not in the tree) and two isolated decks. All schematic.

1. **The quarter copy was not a quarter in the device model.** The kit's MOS passes ng to the
   PSP model as its finger count, and a device of 1/4 the fingers at the same finger width is
   not exactly 1/4 of the device: an inverter pair at 1/4 (w = 1.2 um, 1 finger, into 10 fF) was
   4.7 / 5.2 ps slower than the 4-finger pair into 40 fF (tt), with the junctions given per
   width. Writing the larger device as m = 4 of the small one is exact (0.0 ps in the same test).
   predrv is now m = 4 of predrv_rep's units. drv_sst and drv_rep still scale by fingers (not
   changed in this pass; the switch loads leave up to 2.4 ps between the copies' gate edges).
2. **predrv_rep's dummy changed in0b's waveform.** The dummy (3/4 of I1, so the MUX's outb sees
   out's load) had no load on its output; its Miller charge differed from the main I1's, and
   predrv_rep's b was 6.5 ps late at tt, 9.3 at ss, 5.0 at ff (isolated deck: both predrivers on
   one input, codes 21/23). The dummy now drives 3 units of b's gating-gate gates and wire:
   b matches to 0.3 ps, the base leg's gates to 2.4 ps, at every corner.
3. **The replica's output stage lags by a time that does not scale with MOS speed.** With both
   drivers' gates driven by the same 30 ps ramps (bench sources, a diagnostic only), the rep's
   contribution reaches sum 28.6 / 29.1 / 29.4 ps after the pad's on the pad-rise edge and
   17.0 / 13.6 / 18.6 ps on the pad-fall edge (tt / ss / ff). About half is rep_line: with the
   channel replaced by 51.2 ohm and rep_line by 204.6 ohm with 50 fF, the lag is 14.6 / 14.9 /
   14.0 and 4.7 / 1.0 / 5.3 ps. rep_line_fit's slow branch (83 ohm // 2 pF) makes rep creep on
   after its edge, while the pad holds until the far reflection returns, so rep's normalised
   50% point comes later. About 6 ps is drv_rep's rsil capacitance: rsil's perimeter
   capacitance (25 aF/um at each end) does not scale with width, so rep sees 112 fF of rsil
   against a quarter of drv_sst's 279 fF (70 fF); the same deck with drv_rep's rsil at exactly
   a quarter (a diagnostic only) cut the lag by 5.7 / 5.5 ps at tt / ss.
   The second pass balanced this lag with MOS delay (a weakened gating gate in predrv, stronger
   stages in predrv_rep). MOS delay grows ~1.4x at ss and shrinks ~0.73x at ff, so the 25 ps
   balance left +13.3 ps at ss and -4.2 / -5.7 ps at ff. Now the copies are matched stage for
   stage and the lag is taken by the two rppd in predrv (XRIN, XRIP): rppd moves by -13% / +4%
   at ss / ff, against +40% / -27% for MOS delay.
4. **The two copies pair dual transitions.** The pad's rise (gp falling, gn falling) pairs with
   the replica's fall (gn rising, gp rising) through the same cells, so t(in rising -> gp
   falling) must equal t(in falling -> gn rising) at every corner, and likewise for the
   turn-off gates. With the second pass's sizes (after causes 1 and 2) these were 247.7 against 230.8 ps at tt, and
   their difference grew with MOS delay. The gp side's NAND pull-down (1.64x) brings them
   together; the remaining sizes were set from measured sensitivities (below).

## Skew: what was tried

Each row is the scratch bench at the three corners (schematic; skew_rise / skew_fall, ps,
tt / ss / ff). Sizes are factors on the second pass's predrv; R is the rppd value at tt.

| step | change | skew_rise | skew_fall | outcome |
|---|---|---|---|---|
| 0 | second pass (the scratch bench reproduces the tree's bench) | 0.3 / 13.3 / -4.2 | -1.5 / 0.9 / -5.7 | drifts: MOS delay balances a fixed lag |
| 1 | predrv_rep exact quarter by fingers, predrv unchanged | -36.1 / -35.0 / -29.8 | -35.6 / -45.6 / -31.1 | copy 26..35 ps late at the gates (cause 1) |
| 2 | predrv as m = 4 units of predrv_rep | -14.2 / -6.6 / -14.5 | -12.3 / -17.4 / -15.0 | b still 7 ps late (cause 2) |
| 3 | dummy loaded with b's load | -7.4 / 0.9 / -9.4 | -6.7 / -10.5 / -10.6 | copies matched; lag and dual paths remain |
| 4 | as 1, with rppd 500 ohm between predrv's I1 and b (both edges) | 3.5 / 5.3 / 5.0 | 3.7 / -6.2 / 4.0 | slow b edge into the gating gates: sizing then moved skew non-linearly |
| 5 | NAND pull-down 1.25x (dual paths equal at tt), no rppd | -20.2 / -13.9 / -19.7 | 1.8 / -0.7 / -3.7 | spread 6.3 / 5.4 ps |
| 6 | rppd moved to I0's output (I1 restores the edge), 360 ohm | -3.2 / 3.3 / -4.5 | 4.1 / 2.5 / -2.1 | base for sensitivities |
| 7 | from sensitivities: NAND 1.64x, z P 0.76x, NOR P 0.76x, w N 0.92x, gp final N 0.76x, gn final P 1.31x, rppd 668 / 0 ohm | 0.1 / 2.0 / 1.6 | 3.3 / 2.2 / -3.0 | gate edges 49 ps at tt, 68 at ss (slower) |
| 8 | as 7, final inverters 1.3x (gp N 0.99x, gp P 1.3x, gn N 1.3x, gn P 1.71x), rppd 608 / 80 ohm | 0.7 / 1.7 / 1.0 | 2.0 / 0.9 / -3.0 | in the tree |

Sensitivities at step 6, ps per 20% of width (per 60 ohm for the rppd), rise then fall at
tt / ss / ff: XRIN +3.1 / +3.0 / +2.8 and +0.3 / +0.4 / +0.2; XRIP +0.8 / +1.0 / +0.6 and
+3.1 / +3.1 / +2.8; NOR PMOS +5.9 / +8.0 / +3.8 and -3.1 / -4.4 / -2.1; z PMOS -3.8 / -3.3 /
-2.6 and +8.3 / +9.5 / +5.9; w NMOS +0.6 / +1.9 / +0.4 and -3.1 / -5.1 / -2.2; gp final NMOS
-1.1 / -1.1 / -0.9 and +2.2 / +2.6 / +1.7; gn final PMOS +1.3 / +1.8 / +0.6 and -3.3 / -4.4 /
-2.3; NAND pull-down -5.9 / -7.1 / -5.0 and +4.5 / +5.1 / +3.7. A linear solve over these
(steps of 2 to 3 x 20%) missed by 10 to 20 ps; the rows above were found by smaller steps.

## The replica's edge against the pad's (own-echo residue)

The own-echo residue at the model's worst TX phase (row echo_residue, 30 mV) is missed on the
extracted MUX and predriver: 30.5 / 28.9 / 33.2 mV at tt / ss / ff with the committed sizes
(`signoff sim signoff/lane.toml echo`, clean-clone CI run of ca979ca, 2026-12-20). Read from
those runs' waveforms (the sum at each sampling instant, sorted by the own edge before it):

1. **The instants sit on the own edges.** At tt they fall at the start of the pad's edge
   (0..20 ps after its 50% crossing); at ss and ff 40..115 ps after it, on the tail. So tt
   sees the edges' starts and ss and ff their ends.
2. **The pad's edge depends on the far end; the replica's cannot.** At tt, rep's 50% point on
   the pad-fall edge is 10.7 ps before the pad's with the far end parked high and 11.5 ps after
   it with the far end parked low (pad levels 0.50..1.24 V against 0.00..0.72 V). A delay in
   the replica moves one parked window's residue against the other's, as the six recorded
   attempts did.
3. **rep's edges are slower than the pad's.** 20-80%: rep's rise 97..101 ps against the pad's
   fall 65..74 ps, rep's fall 93..96 ps against the pad's rise 86..89 ps (tt). At ff rep reaches
   80% of its edge 19..42 ps after the pad.
4. **rep carries 1.4x (1 GHz) to 2.2x (2.4 GHz) a quarter of the pad's capacitance, and most of
   the excess is in rep_line.** The table gives the effective capacitance Im(Y)/omega seen at
   the pad's core node and at rep, the drivers parked (pad high, rep low, codes 21 / 22 / 16),
   from an ngspice .ac run of a scratch deck at tt_1v20_25c (2026-12-20, 14:25 UTC; drv_sst,
   drv_rep, rep_line, pad_io, the channel and predrv_rep from the schematic, predrv extracted
   and static; the deck is not in the tree). The pad side is given at a quarter, as the replica
   copies it.

| part, fF | 1 GHz | 2.4 GHz |
|---|---|---|
| pad's core node, all (a quarter) | 364 | 213 |
| rep, all | 526 | 459 |
| drv_sst alone (a quarter) | 163 | 154 |
| drv_rep alone | 233 | 212 |
| pad_io and channel (a quarter) | 204 | 62 |
| rep_line alone | 292 | 244 |

   At 2.4 GHz, drv_rep is 58 fF over its quarter (mainly rsil's perimeter capacitance, which does
   not scale with width; see "Skew: causes found", item 3), and rep_line is 182 fF over.
   In the same deck (diagnostics only), rep_line with its legs replaced by a bench 200 ohm gives
   97 fF, and without its 50 fF copy of the pad 195 fF: its legs' rsil and switches on b add
   ~147 fF, reaching rep through the fit's 2 pF branch at these frequencies. rep_line_fit was
   fitted with ideal R and C, and the pad copy subtracts nothing for the legs. predrv_rep's gate
   edges do not set rep's edge: its final inverters at 1.2..1.6x made rep later by ~6 ps, not
   sharper (scratch deck with stand-in MUX inverters, tt).

A faster rep alone does not meet the row. With rep_line's 50 fF pad copy cut to ~0 (a
diagnostic: the CI run's lane decks and codes, committed replica; scratch ngspice runs,
2026-12-20 15:30..15:42 UTC, MUX and predrv extracted), the residue went to 32.5 / 32.9 / 26.0 mV
at tt / ss / ff (far parked high 32.5 / 32.9 / 7.8, low 15.1 / 19.6 / 26.0): the far-low windows
improve and the far-high windows get worse, as item 2 predicts.

What this leaves: rep's edge shape is set at rep, three quarters of its excess capacitance in
rep_line, which is not a part of the replica driver; and the pad's own edge moves with the far
end by about as much as the replica's lags and edges can trade. The attempts on predrv_rep's
lags and on a charge boost in drv_rep are recorded in Design failures, "Layout of mux4_ea and
predrv", item 9.

## Far end parked high and low (benches/drv_skew.sp, design review E1)

Copies M and R switch twice in the deck's one transient. The first pair of edges (0.3 and 1.9 ns)
has the far end parked low. At 2.5 ns the far rail behind their far die's 50 ohm source steps
to vdd with a 35 ps edge. The same pair of edges then comes again at 10.85 and 12.45 ns, 20 UI
after that step, as the echo bench's parked windows start (design review E3). Both states use
the far die's 50 ohm source and its 200 fF pad; only the rail behind the 50 ohm changes. Copy B's far end
stays low, and its echo and power figures are unchanged. Each state's windows run from 20 ps
before to 600 ps after each bench edge, as before, and end before the far reflection returns.
Before the far-high edges the deck checks the far node's level and the pad's drift over the
preceding ns (< 2 mV). The drift is 0.6 mV at tt.

| figure | meaning |
|---|---|
| skew_rise_lo_ps, skew_rise_hi_ps | pad rising minus rep falling at sum, far end low / high |
| skew_fall_lo_ps, skew_fall_hi_ps | pad falling minus rep rising at sum, far end low / high |
| pad_shift_rise_ps, pad_shift_fall_ps | the pad's own 50% crossing (at padm, normalised the same way), far high minus far low |
| skew_rise_ps, skew_fall_ps | the far-low skews (same meaning as before, so the older tables compare) |

Each state's skew pairs M and R from the same window. R's crossing at sum also moves with the
far level, although R's pad side does not switch. On the extracted netlist it moves 1.8 / 0.4 /
2.7 ps on the rep-fall edge and 9.6 / 4.5 / 9.3 ps on the rep-rise edge (tt / ss / ff). The
cause was not isolated. One candidate is the slicer stand-in's gate capacitance: sum's DC
level is ~250 mV higher with the far end high.

At 20 UI the far step has not fully settled. The pad is still ~7 mV under its DC level, the
line's slow tail. The far-high figures are therefore the state the echo bench's windows see,
not a DC start. A first version of the deck ran a second transient from its own operating
point (far rail set by `alter`). Against it, the far-high figures here are lower by up to
0.3 ps on the skews and 0.55 ps on pad_shift_rise_ps at ss.

Each figure's guard takes its error branch when the measure behind it failed (ngspice takes
the else branch of an `if` on a missing vector). The deck then prints `error:` and exits 1,
and prints no value for that figure. The far states' measures carry the state in their names,
because a failed measure keeps an older value of its name (known traps). tests/test_bench_decks.py
runs the far-state measures on synthetic edges with known answers. It also runs them with a far
rail that never steps, a pad still drifting, pad edges in the far-low state only, a flat sum,
and a missing pad net.

CPU at tt_1v20_25c: ngspice, one thread, old and new deck started together so both saw the
same load from the machine's other runs. Extracted: the signoff echo bench's netlist described
below, 11:58 to 12:02 UTC. Schematic: benches/run_block.py, 12:09 to 12:11 UTC.

| deck | schematic (run_block) | extracted (echo bench's netlist) |
|---|---|---|
| before (far low only) | 66.8 s | 203.8 s |
| after (far low and high, one transient) | 67.0 s (+0.3%) | 217.5 s (+6.7%) |
| first version (second transient after `alter`) | | 294.4 s against 210.7 s (+40%) |

The first version lost to its far-high operating point: ~1,300 Newton iterations and ~28 s on
the extracted netlist (the first operating point takes ~1,600 and 35 s). Its 2.6 ns transient
cost about as much again. The deck's code search, two DC sweeps before the transient, takes
~50 s of the extracted run's time, the kit's libraries read twice included.

Schematic: `python3 benches/run_block.py benches/drv_skew.sp --corner C`, 2026-12-21, tt 11:52,
ss and ff 12:06 UTC. The run folders hold predrv as schematic and predrv_rep with the loads of
predrv's extraction (the pending list's row schematic-replica-runs), which gives ~60 ps of
replica lag. The skews below therefore do not describe the lane. The pad shift involves only the
pad side, so it is still meaningful.

| figure, schematic | tt_1v20_25c | ss_1v14_125c | ff_1v26_m40c |
|---|---|---|---|
| pad_shift_rise_ps | 10.94 | 25.59 | 6.10 |
| pad_shift_fall_ps | 7.62 | 9.21 | 4.32 |
| skew_rise_lo_ps / skew_rise_hi_ps | -57.03 / -51.13 | -39.45 / -25.88 | -39.33 / -36.88 |
| skew_fall_lo_ps / skew_fall_hi_ps | -58.24 / -59.76 | -48.00 / -43.70 | -48.22 / -52.40 |

Extracted, the starting point (attempt 0) of the hybrid's redesign: mux4_ea and predrv as
drawn, predrv_rep with its loads from that extraction. The header.spice and cells.spice are
the ones signoff wrote for the echo bench of the committed design at each corner,
2026-12-21 11:13 UTC (f177be0; circuits, layout and signoff unchanged at 82dbe7d). This deck
ran on them with `ngspice -b`: tt 11:53, ss and ff 12:02 UTC. The far-low figures agree with the
"after" column of the time-step table within 0.06 ps (rep_rise_20_80_ps at ss; the skews within
0.005 ps) and 0.04 % of power. The far rail's breakpoint at 2.5 ns moves the time steps near
the fall windows' end.

| figure, extracted | tt_1v20_25c | ss_1v14_125c | ff_1v26_m40c |
|---|---|---|---|
| pad_shift_rise_ps | 21.94 | 36.32 | 9.75 |
| pad_shift_fall_ps | 22.86 | 18.92 | 15.26 |
| skew_rise_lo_ps | -4.43 | 1.67 | -7.70 |
| skew_rise_hi_ps | 7.42 | 14.82 | -1.59 |
| skew_fall_lo_ps | -2.39 | 3.25 | -10.86 |
| skew_fall_hi_ps | 13.57 | 12.71 | -3.42 |
| gate_edge_10_90_max_ps | 52.16 | 72.83 | 38.50 |
| echo_glitch_rise_mv / echo_glitch_fall_mv (B, far low) | 14.04 / 37.44 | 14.95 / 44.92 | 25.89 / 52.72 |
| p_total_mw (B, far low) | 11.72 | 11.26 | 12.32 |
| pu / pd / trim codes | 21 / 23 / 16 | 42 / 44 / 7 | 8 / 10 / 22 |

The two states' skews at sum are 11.9 / 13.2 / 6.1 ps apart on the rise and 16.0 / 9.5 / 7.4 ps
on the fall (skew_hi - skew_lo; tt / ss / ff). A fixed replica delay can hold both within R7's
+-2 ps only if they are at most 4 ps apart. That does not happen at any corner: this is design
review E1's far-level dependence.

## Time step (benches/drv_skew.sp)

The deck's transient runs under KLU with a 10 ps cap on the step. It was 1 ps steps with a
2 ps cap, under Sparse. The code search, a DC sweep, is unchanged. Before and after ran on
the signoff netlists, build/nets/CORNER (mux4_ea and predrv extracted, the rest
schematic). Each deck ran as its own ngspice process through benches/spice.py (prepare,
run), one thread, beside other runs on the machine. The UTC start times are below the
table.

No locked row reads this deck. It measures design review R7's skew target of 2 ps, and the
extracted skews already miss it (section above). The skews get 0.5 ps, a quarter of the
target. The 20-80 % and 10-90 % edges (37 to 98 ps) get 2 ps. The echo levels, 8 to 52 mV,
get 0.2 mV at DC and 1 mV for the glitches. Power gets 1 %, and the codes must be equal.
Every figure stays within its tolerance. The largest move is skew_fall at ss, +0.37 ps.

| figure (bench name) | tolerance | tt_1v20_25c before / after | ss_1v14_125c before / after | ff_1v26_m40c before / after |
|---|---|---|---|---|
| skew_rise_ps | 0.5 | -4.2921 / -4.4296 | 1.6934 / 1.6698 | -7.7601 / -7.6988 |
| skew_fall_ps | 0.5 | -2.372 / -2.384 | 2.887 / 3.254 | -10.671 / -10.861 |
| pad_swing_at_sum_mv | 1 | 307.55 / 307.6 | 162.61 / 163.01 | 354.26 / 354.23 |
| rep_swing_at_sum_mv | 1 | 314.46 / 314.51 | 185.99 / 186.08 | 352.85 / 352.84 |
| pad_rise_20_80_ps | 2 | 81.932 / 81.678 | 77.869 / 77.552 | 64.384 / 64.406 |
| pad_fall_20_80_ps | 2 | 62.175 / 62.608 | 55.56 / 56.119 | 57.871 / 58.136 |
| rep_fall_20_80_ps | 2 | 90.071 / 90.167 | 73.46 / 73.478 | 96.213 / 96.196 |
| rep_rise_20_80_ps | 2 | 97.554 / 97.392 | 97.833 / 97.284 | 93.351 / 93.496 |
| gate_edge_10_90_max_ps | 2 | 51.24 / 52.158 | 72.019 / 72.834 | 37.445 / 38.498 |
| echo_dc_mv | 0.2 | 8.5638 / 8.5696 | 11.183 / 11.17 | 12.266 / 12.271 |
| echo_glitch_rise_mv | 1 | 13.966 / 14.038 | 15.257 / 14.951 | 25.817 / 25.89 |
| echo_glitch_fall_mv | 1 | 37.464 / 37.439 | 45.027 / 44.917 | 52.307 / 52.724 |
| p_total_mw | 1 % | 11.719 / 11.724 | 11.253 / 11.254 | 12.312 / 12.319 |
| pu_code_used | equal | 21 / 21 | 42 / 42 | 8 / 8 |
| pd_code_used | equal | 23 / 23 | 44 / 44 | 10 / 10 |
| trim_code_used | equal | 16 / 16 | 7 / 7 | 22 / 22 |
| CPU s | | 682 / 213 | 682 / 209 | 608 / 212 |

Runs (UTC): before tt 2026-12-20 23:48, ss 23:52, ff 2026-12-21 00:05; after tt 00:30, ss 00:23, ff 00:27.

## Not met, not run

- **Skew (R7): met at tt and ss, not at ff on the pad-fall edge.** tt 0.72 / 1.98 ps, ss 1.65 / 0.94 ps,
  ff 0.98 / -3.03 ps (rise / fall). The structure is now matched (m-units, loaded
  dummy) and the fixed lag of the replica's output stage is taken by rppd, not MOS delay (see
  "Skew: causes found"). What is left is the spread of the pad-fall edge over corners, ~5 ps
  from tt to ff: no size measured moved the ff fall skew against tt without moving the rise
  skew's ss value the other way by about as much. Not tried: drv_sst / drv_rep as m-units
  (the switches still scale by fingers; 0..2.4 ps at the gates), a wider rep_line_fit or
  rsil exactly scaled on legs 0..3 (drv_rep's base leg and legs 4, 5 now are: 4x R and 1/4 C;
  legs 0..3 would need 0.35 um, below rsil's 0.5 um minimum, or drv_sst's legs 0..3 2.67 um
  wide, +~150 fF at the pad), and the design review's switched-load trim on predrv_rep
  (a load trim is MOS delay and would drift as the second pass did).
- **Gate edges are not met at tt and ss, and are worse than the second pass.** 54.3 ps at tt,
  75.1 at ss, 39.99 at ff (10-90% on the base leg's gates, limit 40; second pass 39.5 / 54.6 /
  29.9). The worst edge is gn falling (w rising into the 1.3x / 1.71x final inverter, with w's
  PMOS unchanged). Two causes: predrv is now m = 4 single-finger units, which is the slower
  form (cause 1), and the balance put weaker middle stages (z PMOS 0.76x) before larger final
  inverters. Restoring the edges means upsizing z and w in both copies, which moves the balance
  (sensitivities above); not done in this pass.
- **Power is not met.** Predrivers: 2.25 mW at tt (second pass 2.12 mW, +6% in the skew pass), against 1.5 mW shared with the
  MUX and latches. The switch gates themselves (~440 um PMOS and ~130 um NMOS in drv_sst, half
  enabled at the nominal codes), edges <= 40 ps and the replica trim leave no room for this. The
  budget row needs revisiting, or the switch at 25% of the leg (the allowed maximum) would cut the gate
  load ~20%. Driver 7.2 mW at tt with the far end parked low (upper bound, see above), against 5.0 mW.
- The own-echo glitch at tt dropped from 81 / 102 mV (first pass) to 28 / 35 mV (second pass) and
  14 / 30 mV (skew pass). What remains
  is the edge-shape mismatch between pad and rep: rep's 20-80% edges are ~90 ps against the
  pad's 50..70 ps, and rep_line_fit's fit error is 9.4%. The residue at the model's worst TX
  phase is missed on the extracted MUX and predriver; its causes are under "The replica's edge
  against the pad's". The DC echo (8..10 mV) was measured
  with the nominal trim from benches/rep_line.sp, not with a trim searched on this bench.
- The sizing was tuned with a scratch copy of this bench (copies M and R only, 2.6 ns), which
  is not in the tree; the tree's bench gives the table above. The own-echo residue at the
  model's worst TX phase (design review T4) was not run here. No mismatch run. No rsil electromigration rule was checked: the kit's
  tech file lists 2 mA/um for rsil, and the wide legs keep ~1.2 mA/um at tt; the 2 um legs 0..3
  carry less.
