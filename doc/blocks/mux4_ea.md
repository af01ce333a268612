# mux4_ea: edge-acceleration 4:1 MUX

## Function
Quarter-rate 4:1 MUX. Window k = ck_k high AND ck_(k+1) low, 1 UI = 416.7 ps. During window k,
out = d_k (out high = bit 1) and outb = its complement. Both come from one core node `x` (= NOT bit).

Window pulses: each is built once, by one gate of two phases. With the specified 50% duty phases,
ck_(k+1) low = ck_(k+3) high and ck_k high = ck_(k+2) low, so:
`wn_k = NOR2(ck_(k+1), ck_(k+2))` (high in window k) and `wp_k = NAND2(ck_k, ck_(k+3))` (low in window k).
Each window opens through the gate's series pair and closes through a parallel device, so every
handover is break-before-make. A duty-cycle error of the phases would move one edge of each pulse.

Core: four branches on `x`, each two high, with the window device next to `x`:
NMOS `x -[wn_k]- n_k -[d_k]- vss`, PMOS `x -[wp_k]- p_k -[d_k]- vdd`.

Edge acceleration (own realisation of the technique in the "Edge-Acceleration 4:1 MUX" section of
"A 2-40 Gb/s PAM4/NRZ Dual-mode Wireline Transmitter with 4:1 MUX in 65-nm CMOS", JSTS 2018):
- An acceleration PMOS (vdd to n_k, gate d_k) precharges n_k to vdd as soon as d_k goes low, at
  least 1 UI before the window.
- An acceleration NMOS (p_k to vss, gate d_k) predischarges p_k when d_k is high.

So when window k opens, both inner nodes already sit at the level that `x` must take. A rising `x`
is pulled through both window devices of the branch, and so is a falling `x`. No inner node holds
charge from an older bit, so `x` does not glitch and its timing does not depend on earlier bits.
The devices have no clock input: they add no clock load and draw no crowbar current.

Outputs: a buffer `z = NOT x` gives the splitter a sharp edge at every corner. The splitter is an
inverter (a = NOT z) and an always-on transmission gate (b = z), with a weak cross-coupled pair
between a and b. Two equal output inverters follow: out = NOT a, outb = NOT b. Past z, each output
edge passes one NMOS-driven and one PMOS-driven stage, so a P/N strength shift moves out and outb alike.

## Ports
`mux4_ea d0 d1 d2 d3 ck0 ck90 ck180 ck270 out outb vdd vss`

## Devices
70 MOS:
- 32 in the window gates (4 NOR2, 4 NAND2);
- 16 in the branches (NMOS 2u, PMOS 4.5u);
- 8 acceleration devices (PMOS 1u, NMOS 0.6u);
- 2 in the buffer (3.45u/1.5u);
- 8 in the splitter (inverter 2.4u/1.08u, gate 1.03u/2.07u, pair 0.3u/0.15u; the inverter's NMOS
  and the gate were 0.95u and 0.9u/1.8u before the layout, see Layout);
- 4 in the output inverters (2.6u/1.3u).

Wire: drawn and extracted (Layout below). The schematic's estimates (window pulses 1 fF each, x 2 fF,
z/a/b 1 fF each, out and outb 5 fF each) are gone from circuits/mux4_ea.sp; the 5 fF between the MUX
and each predriver is now an estimate at the level above (circuits/top/lane_end.sp, Cw_mo and Cw_mob,
and the same in benches/mux4_ea.sp and benches/tx_lat8to4.sp).

## Loads
In the bench, out drives the real predrv and outb the real predrv_rep, both from circuits/. Their
input stage is 4.8u/2.8u; predrv_rep keeps its input stage at full size, with a dummy load. Under
signoff (bench `mux4` of signoff/mux4.toml, and every bench of signoff/lane.toml) predrv is the
extracted layout; predrv_rep stays schematic and carries on its input 3.6 fF, the wire of predrv's
input as extracted (layout/rep_loads.py), so out and outb see the same load: one 4.8u/2.8u input
stage, 3.6 fF inside the predriver and 5 fF between the cells.
Every code leg is enabled. The switch gates carry only the predrivers' own wire estimates: drv_sst and
drv_rep are not attached, and three inverter stages lie between them and the MUX.

## Figures (schematic, benches/mux4_ea.sp)
The bench is hand-written (benches/mux4_ea.sp, 216 lines). It runs 56 bits, of which 52 are checked, at
mid-UI, on out and outb. Timing is measured from bit 8 on, and bits 28..47 are a PRBS7 section used for
the supply figure. Clocks come from 40 ps pulse sources through 8u/4u transistor inverters with 10 fF of
wire; data come through 2u/1u inverters (tx_lat8to4's output stage) with 8 fF, and change 60 ps after
rising ck_(k+2). Crossings are taken at vdd/2, and edges are 20-80%. Skew is out's vdd/2 crossing minus
outb's, at the same boundary. The bench stops with quit 1 on a wrong bit or on a measure outside its
plausible range.

Each column is one run of `python3 benches/run_block.py benches/mux4_ea.sp --corner X` (schematic). The
three corner columns used the predrivers as committed before their 03:51 change; the last column is one
tt rerun on the predrivers as changed from 03:51 on (the version in circuits/ when the run started,
04:07):

| figure (bench name) | tt_1v20_25c | ss_1v14_125c | ff_1v26_m40c | tt, predrivers after 03:51 |
|---|---|---|---|---|
| bit_errors (52 bits, out and outb) | 0 | 0 | 0 | 0 |
| out rise / fall, worst (tr_out_ps / tf_out_ps) | 37.23 / 33.71 | 51.04 / 48.00 | 27.20 / 25.99 | 40.80 / 36.08 |
| outb rise / fall, worst (tr_outb_ps / tf_outb_ps) | 40.68 / 39.92 | 55.80 / 56.64 | 30.25 / 30.46 | 43.27 / 42.20 |
| x rise / fall, worst (tr_x_ps / tf_x_ps) | 66.60 / 60.56 | 93.56 / 86.26 | 46.67 / 46.70 | 66.60 / 60.56 |
| UI widths 0..3, ps (ui0_ps..ui3_ps) | 416.666 / 416.666 / 416.724 / 416.639 | 416.667 / 416.668 / 416.723 / 416.635 | 416.666 / 416.666 / 416.707 / 416.649 | 416.666 / 416.668 / 416.724 / 416.637 |
| per-window spread, ps (ui_spread_ps) | 0.086 | 0.088 | 0.058 | 0.087 |
| every single width, p-p, ps (ui_width_pp_ps) | 4.11 | 4.81 | 0.58 | 4.08 |
| skew out-outb, out rising, mean / worst abs, ps (skew_out_rise_ps / skew_out_rise_absmax_ps) | -1.18 / 1.19 | +0.71 / 0.72 | -1.01 / 1.01 | -1.42 / 1.43 |
| skew out-outb, out falling, mean / worst abs, ps (skew_out_fall_ps / skew_out_fall_absmax_ps) | -0.04 / 0.05 | -0.13 / 0.14 | -0.31 / 0.315 | -0.13 / 0.14 |
| glitch at out between equal bits, mV (glitch_out_mv) | 0.142 | 0.483 | 0.018 | 2.22 |
| glitch at core node x, mV (glitch_x_mv) | 14.3 | 11.8 | 12.7 | 14.3 |
| clock-to-out, rise / fall, ps (ck_to_out_rise_ps / ck_to_out_fall_ps) | 220.2 / 222.1 | 313.5 / 315.8 | 159.4 / 159.6 | 222.1 / 224.1 |
| clock-to-out, mean, ps (ck_to_out_ps) | 221.2 | 314.7 | 159.5 | 223.1 |
| clock-to-out, pattern spread p-p, ps (ck_to_out_pp_ps) | 2.19 | 2.46 | 0.37 | 2.18 |
| supply, PRBS section, 2.4 Gb/s, uW (supply_prbs_uw) | 213.4 | 191.2 | 239.9 | 216.7 |
| bench CPU, s, one thread | 177 | 170 | 180 | 203 |

With every bit right, the stretch row "four UIs at the driver output, within 20 ps of each other" is
met here at the MUX output: ui_spread_ps is 0.058..0.088 ps. That figure is per-window, and would not
show a rise/fall imbalance; ui_width_pp_ps shows that, at 0.58..4.81 ps. The driver output itself is not
measured here.

The earlier generated bench (commit c4baf54, schematic) gave ui_width_pp_ps 6.6 / 7.8 / 1.5 ps and
clock-to-out rise / fall 224.8 / 227.9, 320.1 / 323.7 and 163.3 / 163.9 ps at tt / ss / ff. Its copy
of the MUX without acceleration devices shared the bench's clock and data drivers, so those drivers
were more loaded; that is why ui_width_pp and ck_to_out moved with the new bench, which has no such
copy.

In the tt rerun on the changed predrivers, out's edges are 2..4 ps slower and the glitch at out between
equal bits is 2.22 mV against 0.14 mV; the cause of the larger glitch was not looked into. Every bit
is right, and the worst skew (1.43 ps) stays within the 2 ps aim.

Without the acceleration devices (earlier generated bench, commit c4baf54, schematic: a bench-local copy
in the same run as that bench's MUX, its loads copies of predrv's first two inverters). Each gain is the
difference from the MUX with acceleration in that same earlier run, not from the table above:

| figure | tt no-accel | tt gain | ss no-accel | ss gain | ff no-accel | ff gain |
|---|---|---|---|---|---|---|
| bit errors | 0 | - | 0 | - | 0 | - |
| glitch at x (mV) | 34.5 | 20.9 less | 35.8 | 24.5 less | 37.7 | 25.0 less |
| clock-to-out (ps) | 244.5 | 18.2 faster | 348.1 | 26.2 faster | 177.2 | 13.6 faster |
| clock-to-out pattern spread p-p (ps) | 8.8 | 5.4 less | 13.7 | 9.7 less | 8.3 | 7.5 less |
| ui_spread_ps | 1.08 | 0.99 less | 1.65 | 1.53 less | 0.75 | 0.69 less |
| out rise, worst (ps) | 40.4 | 3.2 faster | 55.5 | 4.4 faster | 29.3 | 2.1 faster |
| glitch at out (mV) | 0.12 | 0.01 more | 3.16 | 2.65 less | 0.02 | 0.00 |
| supply (uW) | 203 | devices cost 9 | 182 | cost 8 | 228 | cost 11 |

The acceleration devices make x's edge faster, and clock-to-out 14..26 ps shorter. Without them, x
glitches about 3x more and the timing depends more on the pattern. Out's own edge gains only 2..4 ps,
because the buffer and output inverters set it. The copy without acceleration has slightly different
loads (input-stage copies instead of the whole predrivers), so its out-edge figures are the least
comparable of this table. The hand-written bench has no such copy; this comparison was not rerun.

## Layout (layout/mux4_predrv.py, drawn and extracted)
Drawn by one klayout.db script with the kit's PCells (nmos, pmos, ntap1, ptap1) and hand-drawn
wires; `make layout` writes build/gds/mux4_ea.gds (never committed), `make layout-plots` the plot
doc/plots/layout_mux4_ea.png. signoff/mux4.toml (kind analog) holds its DRC (kit deck, 0 errors),
LVS (Magic and netgen, unique match) and its row: ui_spread_ps <= 20 from this bench with a second
drawn predrv on outb in place of predrv_rep (`benches/blocks.py --drawn-loads`; the same input stage
and input wire), so that the bench holds drawn cells only. signoff/lane.toml simulates it extracted
in every bench, with predrv_rep on outb.

- **Size:** 54.35 x 23.82 um, 1295 um2 (signoff figure mux4_ea.area_um2).
- **Extracted wiring:** 286 fF in all (mux4_ea.wiring_fF; capacitance only).
- **Floorplan:** one slice. The vdd rail with n-taps sits on top, the PMOS row below it, then a
  routing channel of horizontal Metal3 tracks, the NMOS row, and the vss rail with p-taps. Each
  column holds a PMOS over an NMOS: the four windows' NOR2 and NAND2 gates on the left, the four
  branches in mirrored pairs (window devices on x side by side), then the buffer, splitter and
  the two output inverters. A device's gate and drain bars face the channel and its source the
  rail. A PMOS terminal drops to its net's track on Metal2, an NMOS terminal rises on Metal4.
- **Window pulses:** the eight pulses are length-matched: each track spans the group's whole
  range, and each stub runs to the group's far edge. They sit in two groups between supply
  shields, with neighbours two windows apart, so no two neighbours switch at the same instant.
  The four clocks lie side by side between shields (neighbours a quarter period apart) and are
  matched the same way.
- **Ports:** the clocks at the left edge, out and outb at the right edge on equal tracks from
  equal inverters; d0..d3 are labelled on their tracks inside the cell.
- **Largest nets, extracted fF (coupling counted on both nets):** x 26.0, clocks 23.3..23.6,
  window pulses 22.35..22.43, b 16.3, a 14.3, z 12.1, d0..d3 7.8..8.1, out 4.3, outb 2.9.
  The schematic's estimates were 1..5 fF.

Changes that the layout forced:
1. The Cw_ estimates are gone, because LVS refuses ideal elements.
2. The transmission gate is 1.15x (1.03u/2.07u) and ia's NMOS 1.08u (was 0.9u/1.8u and 0.95u).
   This re-balances out against outb with a and b at 14..16 fF, and sets the pad-vs-rep rise
   together with predrv's lag. The sweeps are listed in doc/failures.md.

Extracted against schematic. The extracted columns come from `signoff sim signoff/lane.toml blocks
--corner C` (2026-12-20, 10:28..10:58 UTC): benches/mux4_ea.sp with the MUX and predrv extracted,
predrv_rep schematic with its generated loads, and the committed sizes. The schematic columns are
the three corner runs under Figures (before the layout, with the estimates):

| figure | tt extracted | tt schematic | ss extracted | ss schematic | ff extracted | ff schematic |
|---|---|---|---|---|---|---|
| bit errors (52 bits) | 0 | 0 | 0 | 0 | 0 | 0 |
| UI widths 0..3, ps | 416 / 417 / 419 / 415 | 416.7 x 4 | 416 / 417 / 420 / 414 | 416.7 x 4 | 416 / 417 / 419 / 416 | 416.7 x 4 |
| per-window spread, ps (ui_spread_ps; mux4's row <= 20) | **4.12** | 0.086 | **6.53** | 0.088 | **2.99** | 0.058 |
| every single width, p-p, ps | 9.43 | 4.11 | 30.5 | 4.81 | 7.19 | 0.58 |
| out rise / fall, worst, ps | 58.4 / 54.0 | 37.2 / 33.7 | 81.4 / 78.7 | 51.0 / 48.0 | 42.2 / 40.5 | 27.2 / 26.0 |
| outb rise / fall, worst, ps | 61.9 / 62.0 | 40.7 / 39.9 | 87.7 / 91.9 | 55.8 / 56.6 | 45.6 / 46.2 | 30.3 / 30.5 |
| x rise / fall, worst, ps | 111 / 111 | 66.6 / 60.6 | 155 / 157 | 93.6 / 86.3 | 78.7 / 84.3 | 46.7 / 46.7 |
| skew out-outb, out rising / falling, mean, ps | -7.53 / +3.52 | -1.18 / -0.04 | -4.30 / +3.11 | +0.71 / -0.13 | -3.96 / +1.10 | -1.01 / -0.31 |
| glitch at out / at x, mV | 3.45 / 23.3 | 0.14 / 14.3 | 6.19 / 34.1 | 0.48 / 11.8 | 0.83 / 28.0 | 0.02 / 12.7 |
| clock-to-out, mean, ps | 409 | 221 | 581 | 315 | 289 | 160 |
| clock-to-out, pattern spread p-p, ps | 11.4 | 2.2 | 18.2 | 2.5 | 8.3 | 0.4 |
| supply, PRBS section, uW | 434 | 213 | 394 | 191 | 476 | 240 |

The wiring nearly doubles the MUX's delay and supply, and brings its edges to 40..90 ps.
The UI spread stays well within the row. The out-outb skew on the rising edge is set so that
the pad's and the replica's whole paths cancel at sum (doc/blocks/driver.md). It is therefore
not zero at the MUX; its mismatch is the one accepted in the own-echo row, which is unmet.

## Time step (benches/mux4_ea.sp)

The deck runs under KLU with a 10 ps cap on the step. It was 2 ps under Sparse. Before and
after ran on the signoff netlists, build/nets/CORNER (mux4_ea and predrv extracted, the
rest schematic). Each deck ran as its own ngspice process through benches/spice.py
(prepare, run), one thread, beside other runs on the machine. The UTC start times are
below the table.

A tolerance is what the figure may move against its row and margin. ui_spread is a stretch
row (max 20 ps) and 3.0 to 6.5 ps is found: 0.5 ps, 2.5 % of the limit. The 20-80 % edges
(40 to 160 ps), clock-to-out and skew get 0.5 to 3 ps, and the bit check must be
unchanged. Every figure stays within its tolerance. The edges move most, +0.5 to +1.3 ps.
A 20 ps cap at tt moved tr_out by +2.7 ps and tf_outb by +3.0 ps against the 2 ps run (CPU
79 s): not taken.

| figure (bench name) | tolerance | tt_1v20_25c before / after | ss_1v14_125c before / after | ff_1v26_m40c before / after |
|---|---|---|---|---|
| bit_errors | equal | 0 / 0 | 0 / 0 | 0 / 0 |
| bits_checked | equal | 52 / 52 | 52 / 52 | 52 / 52 |
| tr_out_ps | 2 | 58.367 / 59.182 | 81.437 / 82.072 | 42.206 / 43.32 |
| tf_out_ps | 2 | 54 / 54.668 | 78.733 / 79.259 | 40.471 / 41.59 |
| tr_outb_ps | 2 | 61.922 / 62.665 | 87.748 / 88.362 | 45.643 / 46.966 |
| tf_outb_ps | 2 | 62.01 / 62.846 | 91.878 / 92.459 | 46.167 / 47.424 |
| tr_x_ps | 3 | 111.49 / 111.7 | 155.44 / 155.53 | 78.678 / 78.917 |
| tf_x_ps | 3 | 111.14 / 111.22 | 157.37 / 157.47 | 84.293 / 84.388 |
| ui_spread_ps | 0.5 | 4.1165 / 4.104 | 6.5267 / 6.5375 | 2.9865 / 2.8523 |
| ui_width_pp_ps | 1 | 9.432 / 9.386 | 30.5 / 30.64 | 7.188 / 6.778 |
| skew_out_rise_ps | 0.5 | -7.5324 / -7.4 | -4.3013 / -4.1702 | -3.9644 / -3.6797 |
| skew_out_fall_ps | 0.5 | 3.5165 / 3.5765 | 3.1083 / 3.1431 | 1.0987 / 1.2316 |
| glitch_out_mv | 1 | 3.453 / 3.242 | 6.192 / 6.178 | 0.834 / 0.825 |
| glitch_x_mv | 2 | 23.32 / 23.348 | 34.104 / 32.443 | 27.998 / 27.781 |
| ck_to_out_ps | 2 | 408.66 / 408.75 | 581.47 / 581.55 | 289.03 / 289.41 |
| ck_to_out_pp_ps | 1 | 11.418 / 11.407 | 18.25 / 18.26 | 8.292 / 8.282 |
| supply_prbs_uw | 1 % | 434.18 / 434.54 | 394.12 / 394.5 | 475.62 / 476.22 |
| CPU s | | 377 / 123 | 375 / 101 | 367 / 102 |

Runs (UTC): before tt 2026-12-21 00:06, ss 00:13, ff 00:15; after tt 00:32, ss 00:30, ff 00:30.

### B sources in place of PULSE and PWL (21 December): not taken

A PULSE or PWL source sets a breakpoint at each of its corners, and the solver restarts with a
small step after each: the bench's four clock and four data sources set about 280 in 24.75 ns. A
copy of the deck had them as B sources of the same waveforms (clamped 40 ps ramps; each clock's
time into its period by floor() on time). Those sources alone, at a 1 ps step, gave the PULSE and
PWL waveforms to 1e-13 V. The reference is the deck as committed with its cap at 2.5 ps (tstep
10 ps unchanged). A version was to be kept only if every printed figure (28) stood at least as close
to the reference as the committed deck's, at all three corners.

Runs: schematic, mux4_ea and predrv extracted: the deck folders (header.spice, cells.spice,
.spiceinit) that `signoff sim signoff/lane.toml blocks --corner C` writes, from its run of
2026-12-21 20:06 UTC at tt and its runs started 21:17 (ss) and 21:18 UTC (ff), stopped once the
folders were written. Each version ran as `ngspice -b` in a copy of its folder, one thread, three
at a time, 2026-12-21 21:19..21:35 UTC: at each corner the reference, the committed deck and the
B sources at 10 and 5 ps within 4 minutes, the B-source references at 21:30 and the 8 ps runs at
21:34 (load average 1..5 on 8 cores, 1.3 at 21:34), beside other runs on the machine. CPU is
ngspice's own, user + system.

Each cell: reference / committed (10 ps) / B sources at 10 ps / at 8 ps / at 5 ps.

| figure (bench name) | tolerance | tt_1v20_25c | ss_1v14_125c | ff_1v26_m40c |
|---|---|---|---|---|
| bit_errors | equal | 0 / 0 / 0 / 0 / 0 | 0 / 0 / 0 / 0 / 0 | 0 / 0 / 0 / 0 / 0 |
| tr_out_ps | 2 | 56.04 / 56.79 / 56.90 / 56.60 / 56.22 | 78.97 / 79.59 / 79.56 / 79.33 / 79.05 | 40.28 / 41.52 / 41.51 / 41.05 / 40.52 |
| tf_out_ps | 2 | 53.41 / 54.03 / 54.09 / 53.89 / 53.56 | 78.23 / 78.69 / 78.72 / 78.50 / 78.32 | 39.92 / 40.96 / 40.97 / 40.57 / 40.13 |
| tr_outb_ps | 2 | 61.35 / 62.18 / 62.37 / 62.01 / 61.56 | 88.71 / 89.10 / 89.39 / 89.11 / 88.85 | 44.95 / 46.28 / 46.27 / 45.83 / 45.24 |
| tf_outb_ps | 2 | 62.27 / 63.09 / 63.12 / 62.84 / 62.42 | 93.21 / 93.80 / 93.78 / 93.60 / 93.33 | 46.45 / 47.73 / 47.71 / 47.26 / 46.70 |
| tr_x_ps | 3 | 111.5 / 111.7 / 111.7 / 111.6 / 111.5 | 155.4 / 155.5 / 155.6 / 155.5 / 155.5 | 78.68 / 78.80 / 79.02 / 78.91 / 78.72 |
| tf_x_ps | 3 | 111.1 / 111.2 / 111.4 / 111.3 / 111.2 | 157.3 / 157.4 / 157.5 / 157.4 / 157.4 | 84.31 / 84.51 / 84.53 / 84.50 / 84.32 |
| ui0_ps..ui3_ps, largest move from the reference | | 0 / 0.006 / 0.160 / 0.086 / 0.068 | 0 / 0.010 / 0.271 / 0.105 / 0.092 | 0 / 0.097 / 0.206 / 0.207 / 0.064 |
| ui_spread_ps | 0.5 | 4.115 / 4.110 / 4.122 / 4.141 / 4.236 | 6.494 / 6.513 / 6.852 / 6.513 / 6.647 | 2.985 / 2.838 / 2.877 / 2.640 / 3.091 |
| ui_width_pp_ps | 1 | 9.430 / 9.409 / 9.488 / 9.466 / 9.509 | 28.73 / 28.88 / 28.59 / 28.74 / 28.81 | 7.188 / 6.799 / 7.160 / 7.262 / 7.271 |
| skew_out_rise_ps | 0.5 | -7.229 / -7.114 / -7.050 / -7.109 / -7.191 | -3.415 / -3.297 / -3.292 / -3.341 / -3.389 | -3.754 / -3.534 / -3.513 / -3.621 / -3.712 |
| skew_out_fall_ps | 0.5 | 4.103 / 4.158 / 4.163 / 4.138 / 4.113 | 5.486 / 5.525 / 5.527 / 5.511 / 5.494 | 1.417 / 1.547 / 1.549 / 1.498 / 1.443 |
| glitch_out_mv | 1 | 3.651 / 3.249 / 3.560 / 3.526 / 3.559 | 6.242 / 6.229 / 6.204 / 6.235 / 6.241 | 0.853 / 0.931 / 0.856 / 0.809 / 0.873 |
| glitch_x_mv | 2 | 23.31 / 23.35 / 23.39 / 23.36 / 23.29 | 33.73 / 32.45 / 32.46 / 33.93 / 33.82 | 27.98 / 27.78 / 27.73 / 28.01 / 27.83 |
| ck_to_out_ps | 2 | 408.5 / 408.6 / 408.6 / 408.6 / 408.6 | 581.4 / 581.5 / 581.5 / 581.5 / 581.4 | 289.0 / 289.3 / 289.1 / 289.1 / 289.0 |
| ck_to_out_pp_ps | 1 | 11.42 / 11.40 / 11.21 / 11.32 / 11.40 | 17.69 / 17.71 / 17.63 / 17.76 / 17.68 | 8.293 / 8.206 / 8.499 / 8.291 / 8.254 |
| supply_prbs_uw | 1 % | 435.4 / 435.8 / 435.9 / 435.7 / 435.5 | 395.0 / 395.4 / 395.4 / 395.3 / 395.2 | 477.1 / 477.8 / 478.1 / 478.0 / 477.5 |
| figures farther from the reference than the committed deck's (of 28) | | - / - / 24 / 10 / 7 | - / - / 16 / 6 / 5 | - / - / 14 / 7 / 2 |
| CPU s | | 185 / 65 / 53 / 66 / 99 | 179 / 61 / 48 / 67 / 87 | 180 / 66 / 55 / 62 / 90 |

The deck stays as committed. At 10 ps the B sources save 17..22 % of the CPU, but stand farther
from the reference on 14..24 figures: the UI widths move 0.16..0.27 ps (committed 0.006..0.097)
and ui_spread 0.36 ps at ss (committed 0.019). At 8 ps they cost the same as the committed deck
(-7..+9 %), and at 5 ps 37..53 % more. At 5 ps every edge is nearer (at 8 ps every edge of out
and outb but tr_outb at ss), but the UI widths stay farther at both (0.06..0.21 ps). A B-source
copy at 2.5 ps (tt, ss; CPU 150 and 151 s) agreed with the reference within 0.012 ps on the edges
and 0.024 ps on the UI widths: the B versions' UI-width moves come from their step, not from the
sources. The committed deck itself stands within every tolerance of the reference: its edges
0.39..1.33 ps off (tr_outb, ff), ui_spread 0.005 / 0.019 / 0.147 ps off at tt / ss / ff.

## Not met, not run
- Predrivers: the three corner runs above used one predriver version, the one committed before the
  03:51 change (input stage 4.8u/2.8u as ng=4). predrv and predrv_rep changed from 03:51 on (the input
  stage is now four single-finger devices of the same total width, and more elsewhere); only tt was
  rerun on the changed version (last column). ss and ff have not been rerun on it.
- Out-vs-outb skew: met against the 2 ps aim of R7 at all three corners, with equal real loads. The
  worst figure is 1.19 ps (tt, out rising; 1.43 ps in the tt rerun on the changed predrivers). This is
  skew at the MUX outputs only. The pad-vs-rep skew at the summing node belongs to the predrivers,
  drivers and the echo bench; it was not run here. The replica predriver's switched-load trim is not
  needed for the MUX part as simulated. Mismatch was not run, so the random part of the skew is unknown.
- The bench's out and outb edges differ by 3..9 ps (outb slower): predrv_rep's input stage drives a
  dummy load, while predrv's drives its next stage. Both sit inside the skew figures above.
- The window pulses assume 50% duty phases, as specified. No duty-error run was made.
- The bench prints every raw measure too (ngspice echoes each `meas`). The runner reads them as extra
  `name = value` figures. Only the names listed above are the block's figures.
- Wrong-bit check: the bench stops with quit 1 when a bit is wrong. It was tested once, on the earlier
  generated bench, with a planted bug in a scratch copy of the deck outside the tree: d0 and d1
  swapped, at tt. The run printed bit_errors = 42 and exited with 1. Not repeated on the hand-written
  bench.
- No separate test with a known answer for the bench's measurements. No mismatch run. The figures
  under Figures are from the schematic with estimated wire loads; those under Layout are extracted.
- Bench: 70 MUX devices, two real predrivers and bench stand-ins, about 170..180 CPU s a corner on one
  thread.
