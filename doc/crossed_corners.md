# Crossed corners

The locked corners pair slow MOS with a hot junction, low supply and worst-case
passives (ss_1v14_125c), and fast MOS with a cold junction, high supply and
best-case passives (ff_1v26_m40c). The specification's ranges (supply 1.2 V within
5%, junction -40 to 125 C) allow other crossings. This document gives each block's
shortest bench at four of them. Every figure is from the schematic (kit devices,
estimated wire loads); none is from an extracted layout. These runs are outside CI:
nothing here gates, and the locked corners and limits are unchanged.

## 1. Corners

The four crossed corners are in benches/spice.py (CORNERS, names starting `x_`),
next to the three locked ones:

| corner | MOS | rppd, rsil | cap_cmim | diodes | supply (V) | junction (C) |
|---|---|---|---|---|---|---|
| tt_1v20_25c (locked) | tt | typ | typ | tt | 1.20 | 25 |
| ss_1v14_125c (locked) | ss | wcs | wcs | ss | 1.14 | 125 |
| ff_1v26_m40c (locked) | ff | bcs | bcs | ff | 1.26 | -40 |
| x_ss_1v14_m40c | ss | wcs | wcs | ss | 1.14 | -40 |
| x_ff_1v14_125c | ff | bcs | bcs | ff | 1.14 | 125 |
| x_ss_rbcs_1v20_25c | ss | bcs | bcs | ss | 1.20 | 25 |
| x_ff_rwcs_1v20_25c | ff | wcs | wcs | ff | 1.20 | 25 |

- x_ss_1v14_m40c: slow MOS, cold, low supply. Threshold voltages are highest here, so
  the headroom of stacks and of switches near mid-rail is smallest.
- x_ff_1v14_125c: fast MOS, hot, low supply.
- x_ss_rbcs_1v20_25c and x_ff_rwcs_1v20_25c: the passives against the transistors.
  Resistors and MIM capacitors go one way while the MOS go the other, at nominal supply
  and 25 C.

The junction diodes follow the MOS process and the kit's HBT section follows the
passives (no block uses an HBT).

## 2. How the runs were made

Each bench ran once at each crossed corner, in the same way as
`python3 benches/run_block.py benches/BENCH.sp --corner CORNER`: the corner's header,
every file in circuits/ as it stood when the run started, one thread, at most two runs at
a time. Run folders are under build/crossed/. The runs were made between 02:40 and
04:10 UTC on 20 December.

The benches are the blocks' own (benches/*.sp), unchanged, with one exception. drv_skew
and rep_line choose their driver and trim codes from the supply (1.14 V: the slow
corner's codes; 1.26 V: the fast corner's; otherwise typical). At a crossed corner those
are not the corner's codes: at x_ss_1v14_m40c the drv_sst bench finds pull-up code 20,
while the rule gives 42. So:
- rep_line ran twice at each crossed corner: as it stands (codes by supply), and in a
  copy whose pull-up code is the one drv_sst's bench found at that corner;
- drv_skew ran only in a copy that sets pull-up and pull-down codes from drv_sst's bench
  at that corner and the trim code from that rep_line copy.

Each copy differs from the bench only in its `.param pucode`, `pdcode` and `tcode`
lines (build/crossed/var/). In the lane, the logic's calibration sets these codes, so
the copies show the block as calibrated.

circuits/predrv.sp and circuits/predrv_rep.sp changed at 03:51 UTC, in their input
stage and elsewhere, while these runs went on. Two crossed runs that include the
predrivers started after that and used the new version: drv_skew and mux4_ea at
x_ff_rwcs_1v20_25c. Every other run that includes the predrivers (drv_sst at all four
corners, drv_skew and mux4_ea at the other three, and the locked mux4_ea runs) used the
version before it.

Some locked-corner figures come from runs of the same benches made at the same time:
ckrx at all three locked corners, refgen at ss_1v14_125c, and mux4_ea (the new
hand-written bench) at all three. The others are the figures that the block's own
document gives, marked (d). Some of those were made with earlier revisions of the
circuits; they were not rerun here for lack of time. In the tables, "-" means the bench
ran but printed no such figure. "fails" means the bench stopped with an error and gives
no figure at that corner.

## 3. Summary

Two blocks stopped working or missed their own limit at a crossed corner where they
met it at every locked one: ckrx (no clock at x_ss_1v14_m40c; mended since, see 4.10 and
case 1 of section 5) and refgen (settling 20.37 ns against 20 ns, at the same corner;
listed). The other misses in this table are rows that the
locked corners already miss, or the benches' own code rule. The table gives each
block's result at each crossed corner; "met" means that every row with a limit or
target in section 4 is met, apart from plan targets that the locked corners already
miss (named where they apply).

| block | x_ss_1v14_m40c | x_ff_1v14_125c | x_ss_rbcs_1v20_25c | x_ff_rwcs_1v20_25c |
|---|---|---|---|---|
| tx_lat8to4 | met | met | met | met |
| mux4_ea | met (skew 1.96 ps against the 2 ps aim) | met | met | met (predrivers of 03:51) |
| drv_sst | met (codes 20 / 21) | met (25 / 30) | met (18 / 19) | met (24 / 27) |
| rep_line | trim at its end with the bench's code rule; met with the corner's code | trim at its end with the bench's code rule; met with the corner's code | met | met |
| drv_skew (corner's codes) | skew 7.9 / 5.4 ps, gate edge 47.3 ps: miss, as at the locked slow corner | skew 7.1 / -8.5 ps, gate edge 42.4 ps: miss | skew 4.9 ps, gate edge 44.8 ps: miss | skew 8.2 ps, gate edge 42.6 ps: miss (run with the predrivers of 03:51, section 2) |
| slicer_sa | runs; +-1 mV not resolved in 0.9 x 4 UI (no limit) | runs | bench fails (ngspice measure error at the -2 mV cycle) | runs |
| slicer_kick | met | met | met | met |
| refgen | **settling 20.37 ns, limit 20: miss**; DNL 2.27 LSB | met | met (DNL 0.82 LSB) | met |
| rx_lat4to8 | met | met | met | met |
| ckrx | first stage as drawn first: **no clock: fails**; mended (first stage three units): met | met | first: settling 7.9 ns, miss; mended: 2.9 ns, met | met |
| ckdly | span met; duty error 2.8% (pending list) | met | span met; duty error 2.3% | met |
| div2q | met | met | met | met |
| div2 | met | met | met | met |

## 4. Block by block

Every table gives the bench's figures at the three locked corners, then at the four
crossed ones. The limit or target column quotes the block's document or the
specification's row.

### 4.1 tx_lat8to4

tx_lat8to4 (benches/tx_lat8to4.sp, with mux4_ea behind it) keeps its word order and its margins at every crossed corner:

| figure | limit or target | tt_1v20_25c | ss_1v14_125c | ff_1v26_m40c | x_ss_1v14_m40c | x_ff_1v14_125c | x_ss_rbcs_1v20_25c | x_ff_rwcs_1v20_25c |
|---|---|---|---|---|---|---|---|---|
| order_ok | 1 | 1 (d) | 1 (d) | 1 (d) | 1 | 1 | 1 | 1 |
| serial_ok (with mux4_ea) | 1 | 1 (d) | 1 (d) | 1 (d) | 1 | 1 | 1 | 1 |
| margin_min_ps | >= 417 | 534.3 (d) | 582.7 (d) | 502.9 (d) | 582.7 | 530.7 | 564.8 | 517.1 |
| power_uw |  | 55.9 (d) | 50.6 (d) | 63.2 (d) | 52.35 | 57.04 | 58.17 | 61.63 |

### 4.2 mux4_ea

mux4_ea (benches/mux4_ea.sp, the hand-written bench) sends every bit right at every crossed corner:

| figure | limit or target | tt_1v20_25c | ss_1v14_125c | ff_1v26_m40c | x_ss_1v14_m40c | x_ff_1v14_125c | x_ss_rbcs_1v20_25c | x_ff_rwcs_1v20_25c |
|---|---|---|---|---|---|---|---|---|
| bit_errors (52 bits) | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| out rise, worst (ps) |  | 37.23 | 51.04 | 27.2 | 43.9 | 36.11 | 43.22 | 34.36 |
| out fall, worst (ps) |  | 33.71 | 48 | 25.99 | 41.58 | 36.52 | 39.24 | 31.74 |
| ui_spread_ps | <= 20 (stretch) | 0.0855 | 0.08825 | 0.0575 | 0.09575 | 0.07875 | 0.09575 | 0.0635 |
| ui_width_pp_ps |  | 4.105 | 4.811 | 0.577 | 8.92 | 1.09 | 8.868 | 0.94 |
| out-outb skew, out rising, worst (ps) | <= 2 (R7 aim) | 1.19 | 0.72 | 1.01 | 1.96 | 0.08 | 1.04 | 0.8 |
| out-outb skew, out falling, worst (ps) | <= 2 (R7 aim) | 0.05 | 0.14 | 0.315 | 1.39 | 0.51 | 0.213 | 0.37 |
| glitch at x (mV) |  | 14.29 | 11.84 | 12.65 | 14.02 | 8.47 | 14.68 | 11.77 |
| clock-to-out (ps) |  | 221.2 | 314.6 | 159.5 | 303.5 | 203.6 | 272.6 | 180.7 |
| supply, PRBS (uW) |  | 213.4 | 191.2 | 239.9 | 186.9 | 202.2 | 208.7 | 222 |

### 4.3 drv_sst

drv_sst (benches/drv_sst.sp) reaches 50 ohm within the code range at every crossed corner, so calibration has room on both sides:

| figure | limit or target | tt_1v20_25c | ss_1v14_125c | ff_1v26_m40c | x_ss_1v14_m40c | x_ff_1v14_125c | x_ss_rbcs_1v20_25c | x_ff_rwcs_1v20_25c |
|---|---|---|---|---|---|---|---|---|
| r_pu code 0 (ohm) |  | 98.3 (d) | 144.2 (d) | 68 (d) | 94.83 | 107 | 91.55 | 104.9 |
| r_pu code 63 (ohm) |  | 25.6 (d) | 37.6 (d) | 17.7 (d) | 24.72 | 27.9 | 23.85 | 27.34 |
| r_pd code 0 (ohm) |  | 100.9 (d) | 148.4 (d) | 72.9 (d) | 97.57 | 116.9 | 93.41 | 110.4 |
| r_pd code 63 (ohm) |  | 26.3 (d) | 38.7 (d) | 19 (d) | 25.48 | 30.49 | 24.38 | 28.81 |
| nominal pu code |  | 21 (d) | 42 (d) | 8 (d) | 20 | 25 | 18 | 24 |
| r_pu at it (ohm) | 45..55 | 50.47 (d) | 49.9 (d) | 49.95 (d) | 49.88 | 50.33 | 50.54 | 50.39 |
| nominal pd code |  | 23 (d) | 44 (d) | 10 (d) | 21 | 30 | 19 | 27 |
| r_pd at it (ohm) | 45..55 | 49.68 (d) | 49.8 (d) | 50.3 (d) | 50.3 | 49.75 | 50.5 | 49.87 |
| worst step near 50 ohm, pu (%) |  | 2.54 (d) | 1.73 (d) | 3.67 (d) | 2.634 | 2.393 | 2.794 | 2.379 |
| worst step near 50 ohm, pd (%) |  | 2.58 (d) | 1.94 (d) | 3.94 (d) | 2.956 | 2.13 | 3.343 | 2.463 |
| non-monotonic steps, pu | 0 | 0 (d) | 0 (d) | 0 (d) | 0 | 0 | 0 | 0 |
| non-monotonic steps, pd | 0 | 0 (d) | 0 (d) | 0 (d) | 0 | 0 | 0 | 0 |

### 4.4 rep_line

rep_line (benches/rep_line.sp) as it stands, then in the copy with the corner's own pull-up code (section 2):

| figure | limit or target | tt_1v20_25c | ss_1v14_125c | ff_1v26_m40c | x_ss_1v14_m40c | x_ff_1v14_125c | x_ss_rbcs_1v20_25c | x_ff_rwcs_1v20_25c |
|---|---|---|---|---|---|---|---|---|
| pu code used (by supply) |  | 21 (d) | 42 (d) | 8 (d) | 42 | 42 | 21 | 21 |
| nominal trim code | inside 1..30 | 16 (d) | 7 (d) | 22 (d) | 31 | 31 | 22 | 9 |
| r_rep_line at it (ohm) | 278.6 | 278.6 (d) | 278.4 (d) | 279 (d) | 257.4 | 265 | 277.3 | 277.8 |
| at T = 0 (ohm) |  | 240.4 (d) | 265.7 (d) | 212.8 (d) | 208.4 | 209.4 | 223.3 | 257 |
| at T = 31 (ohm) |  | 337.8 (d) | 340.6 (d) | 331.3 (d) | 257.4 | 265 | 313.9 | 361 |
| worst trim step (%) |  | 1.54 (d) | 1.02 (d) | 2.24 (d) | 0.8867 | 0.9813 | 1.549 | 1.531 |
| non-monotonic steps | 0 | 0 (d) | 0 (d) | 0 (d) | 0 | 0 | 0 | 0 |
| pu code used (the corner's drv_sst code) |  | (as above) | (as above) | (as above) | 20 | 25 | 18 | 24 |
| nominal trim code with it | inside 1..30 | (as above) | (as above) | (as above) | 15 | 17 | 19 | 13 |
| r_rep_line at it (ohm) | 278.6 | (as above) | (as above) | (as above) | 278.8 | 277.5 | 278.6 | 279.5 |
| at T = 0 (ohm) |  | (as above) | (as above) | (as above) | 243.5 | 237.8 | 229.5 | 250.4 |
| at T = 31 (ohm) |  | (as above) | (as above) | (as above) | 340.8 | 329.8 | 331.2 | 343.8 |

### 4.5 drv_skew

drv_skew ran in the copy with the corner's own codes at the crossed corners (section 2); the locked columns use the bench's own codes:

| figure | limit or target | tt_1v20_25c | ss_1v14_125c | ff_1v26_m40c | x_ss_1v14_m40c | x_ff_1v14_125c | x_ss_rbcs_1v20_25c | x_ff_rwcs_1v20_25c |
|---|---|---|---|---|---|---|---|---|
| skew_rise_ps | <= 2 | 0.3 (d) | 13.3 (d) | -4.2 (d) | 7.937 | 7.073 | 4.91 | 8.202 |
| skew_fall_ps | <= 2 | -1.5 (d) | 0.9 (d) | -5.7 (d) | 5.382 | -8.548 | 1.784 | -1.847 |
| gate_edge_10_90_max_ps | <= 40 | 39.5 (d) | 54.6 (d) | 29.9 (d) | 47.34 | 42.37 | 44.84 | 42.59 |
| pad rise 20-80% (ps) |  | 49.4 (d) | 44 (d) | 53.8 (d) | 46.91 | 49.97 | 49.01 | 55.77 |
| pad fall 20-80% (ps) |  | 68.5 (d) | 78.4 (d) | 64.9 (d) | 63.58 | 74.03 | 64.83 | 53.71 |
| own-echo DC at sum (mV) |  | 8 (d) | 10.1 (d) | 11.9 (d) | 9.373 | 9.993 | 10.57 | 8.004 |
| own-echo glitch, rise (mV) |  | 27.9 (d) | 51.5 (d) | 23.9 (d) | 35.61 | 41.24 | 39.28 | 36.55 |
| own-echo glitch, fall (mV) |  | 34.7 (d) | 29.9 (d) | 41.8 (d) | 35.59 | 35.3 | 35.28 | 34.01 |
| power, total (mW) |  | 11.53 (d) | 11.06 (d) | 12.18 (d) | 10.1 | 10.82 | 11.13 | 11.41 |

### 4.6 slicer_sa

slicer_sa (benches/slicer_sa.sp); a clock-to-q figure is missing where that input was not resolved within 0.9 x 4 UI:

| figure | limit or target | tt_1v20_25c | ss_1v14_125c | ff_1v26_m40c | x_ss_1v14_m40c | x_ff_1v14_125c | x_ss_rbcs_1v20_25c | x_ff_rwcs_1v20_25c |
|---|---|---|---|---|---|---|---|---|
| offset, CM 0.75 V (mV) |  | -1 (d) | 5 (d) | -5 (d) | -5 | 9 | fails | 3 |
| offset, CM 0.55 V (mV) |  | -11 (d) | -9 (d) | -15 (d) | 9 | -11 | fails | -15 |
| offset, CM 0.95 V (mV) |  | 25 (d) | 25 (d) | 25 (d) | 17 | 31 | fails | 29 |
| clk-to-q +20 mV (ps) | ~150 (plan) | 232 (d) | 321 (d) | 170 (d) | 338.3 | 210.2 | fails | 185.7 |
| clk-to-q -20 mV (ps) | ~150 (plan) | 285 (d) | 402 (d) | 212 (d) | 397.8 | 264.8 | fails | 232.1 |
| clk-to-q +1 mV (ps) |  | 330 (d) | 425 (d) | 221 (d) | - | 269 | fails | 239.6 |
| clk-to-q -1 mV (ps) |  | 361 (d) | 502 (d) | 270 (d) | - | 327.5 | fails | 294.1 |
| smallest input resolved (mV) |  | 1 (d) | 1 (d) | 1 (d) | 2 | 1 | fails | 1 |
| power (uW) |  | 53 (d) | 48.3 (d) | 59.3 (d) | 45.18 | 53.27 | fails | 55.41 |

### 4.7 slicer_kick

slicer_kick (benches/slicer_kick.sp, design review R8) stays inside its 2 mV limit at every crossed corner:

| figure | limit or target | tt_1v20_25c | ss_1v14_125c | ff_1v26_m40c | x_ss_1v14_m40c | x_ff_1v14_125c | x_ss_rbcs_1v20_25c | x_ff_rwcs_1v20_25c |
|---|---|---|---|---|---|---|---|---|
| kick after a 1 (mV) |  | -7.59 (d) | -6.16 (d) | -8.46 (d) | -7.428 | -6.398 | -7.192 | -7.71 |
| kick after a 0 (mV) |  | -7.59 (d) | -6.16 (d) | -8.46 (d) | -7.41 | -6.401 | -7.2 | -7.713 |
| kick_diff_window_max_mv | <= 2 | 1.15 (d) | 0.74 (d) | 1.57 (d) | 0.9186 | 1.059 | 0.9723 | 1.36 |

### 4.8 refgen

refgen (benches/refgen.sp):

| figure | limit or target | tt_1v20_25c | ss_1v14_125c | ff_1v26_m40c | x_ss_1v14_m40c | x_ff_1v14_125c | x_ss_rbcs_1v20_25c | x_ff_rwcs_1v20_25c |
|---|---|---|---|---|---|---|---|---|
| ref at code 0 / VDD | 0.45 | 0.4512 (d) | 0.4522 | 0.4508 (d) | 0.4526 | 0.4515 | 0.4518 | 0.4508 |
| ref at code 63 / VDD | 0.80 | 0.8016 (d) | 0.8018 | 0.8017 (d) | 0.8014 | 0.802 | 0.8009 | 0.8022 |
| LSB (mV) |  | 6.675 (d) | 6.327 | 7.018 (d) | 6.31 | 6.341 | 6.65 | 6.693 |
| worst DNL (LSB) |  | 0.18 (d) | 0.2827 | 0.33 (d) | 2.27 | 0.3464 | 0.82 | 0.3932 |
| monotonic | 1 | 1 (d) | 1 | 1 (d) | 1 | 1 | 1 | 1 |
| supply current, max (uA) | <= 120 | 94.4 (d) | 80.94 | 109.8 (d) | 82.37 | 98.17 | 104.1 | 86.31 |
| settling 0 -> 32 (ns) | <= 20 | 12 (d) | 15.37 | 8.7 (d) | 20.37 | 8.705 | 13.71 | 10.37 |
| slicers' kick ripple on ref 3 (mV) |  | 12.2 (d) | 9.661 | 15.7 (d) | 9.602 | 13.29 | 12.19 | 12.39 |

### 4.9 rx_lat4to8

rx_lat4to8 (benches/rx_lat4to8.sp) takes every bit at every crossed corner, with over 1.3 ns of setup and hold:

| figure | limit or target | tt_1v20_25c | ss_1v14_125c | ff_1v26_m40c | x_ss_1v14_m40c | x_ff_1v14_125c | x_ss_rbcs_1v20_25c | x_ff_rwcs_1v20_25c |
|---|---|---|---|---|---|---|---|---|
| bits_ok | 1 | 1 (d) | 1 (d) | 1 (d) | 1 | 1 | 1 | 1 |
| setup_min_ps | > 0 | 1420 (d) | 1316 (d) | 1489 (d) | 1327 | 1440 | 1362 | 1468 |
| hold_min_ps | > 0 | 1844 (d) | 1917 (d) | 1795 (d) | 1905 | 1831 | 1883 | 1811 |
| power_uw |  | 85 (d) | 75.6 (d) | 95.8 (d) | 75.45 | 80.12 | 83.52 | 86.99 |

### 4.10 ckrx

ckrx (benches/ckrx.sp) as it was when these runs were made (first stage one unit wide);
"fails" means the bench stopped with an error and printed no figure:

| figure | limit or target | tt_1v20_25c | ss_1v14_125c | ff_1v26_m40c | x_ss_1v14_m40c | x_ff_1v14_125c | x_ss_rbcs_1v20_25c | x_ff_rwcs_1v20_25c |
|---|---|---|---|---|---|---|---|---|
| duty error, worst (%) | <= 2 | 0.1332 | 0.3318 | 0.0246 | fails | 0.0678 | 0.9118 | 0.0528 |
| ck rise 20-80% (ps) |  | 25.26 | 35.74 | 18.42 | fails | 25.11 | 31.56 | 21.2 |
| ck fall (ps) |  | 22.67 | 32.55 | 16.79 | fails | 23.37 | 28.58 | 19.22 |
| delay in -> ck (ps) |  | 231.3 | 371.9 | 146.3 | fails | 181.2 | 462.6 | 166.1 |
| settling (ns) | ~5 | 3.727 | 4.561 | 2.894 | fails | 2.894 | 7.893 | 4.561 |
| power (mW) |  | 0.2627 | 0.2219 | 0.3215 | fails | 0.2751 | 0.2551 | 0.2835 |

The mended ckrx (first stage three units wide, Wn 3u / Wp 5.1u; everything else as
before) at all seven corners, from `python3 benches/run_block.py benches/ckrx.sp
--corner X` at 04:22..04:26 UTC (schematic); each cell is worst duty error / delay /
settling / power:

| corner | first stage one unit (above) | mended |
|---|---|---|
| tt_1v20_25c | 0.13% / 231 ps / 3.73 ns / 0.263 mW | 0.12% / 155 ps / 3.73 ns / 0.315 mW |
| ss_1v14_125c | 0.33% / 372 ps / 4.56 ns / 0.222 mW | 0.26% / 227 ps / 4.56 ns / 0.261 mW |
| ff_1v26_m40c | 0.02% / 146 ps / 2.89 ns / 0.322 mW | 0.07% / 105 ps / 2.89 ns / 0.412 mW |
| x_ss_1v14_m40c | no clock | 0.46% / 256 ps / 3.73 ns / 0.242 mW |
| x_ff_1v14_125c | 0.07% / 181 ps / 2.89 ns / 0.275 mW | 0.13% / 132 ps / 2.89 ns / 0.382 mW |
| x_ss_rbcs_1v20_25c | 0.91% / 463 ps / 7.89 ns / 0.255 mW | 0.31% / 201 ps / 2.89 ns / 0.288 mW |
| x_ff_rwcs_1v20_25c | 0.05% / 166 ps / 4.56 ns / 0.284 mW | 0.08% / 123 ps / 4.56 ns / 0.354 mW |

### 4.11 ckdly

ckdly (benches/ckdly.sp), all 16 codes:

| figure | limit or target | tt_1v20_25c | ss_1v14_125c | ff_1v26_m40c | x_ss_1v14_m40c | x_ff_1v14_125c | x_ss_rbcs_1v20_25c | x_ff_rwcs_1v20_25c |
|---|---|---|---|---|---|---|---|---|
| delay, code 0 (ps) |  | 731.7 (d) | 1046 (d) | 520.2 (d) | 1007 | 664.8 | 907.9 | 585.5 |
| delay, code 15 (ps) |  | 1392 (d) | 1983 (d) | 967 (d) | 1839 | 1259 | 1629 | 1178 |
| delay_span_ui | >= 1.0 | 1.585 (d) | 2.248 (d) | 1.072 (d) | 1.996 | 1.427 | 1.73 | 1.422 |
| largest step (ps) |  | 56.2 (d) | 83.04 (d) | 37.46 (d) | 70.47 | 49.67 | 59.94 | 50.4 |
| monotonic | 1 | 1 (d) | 1 (d) | 1 (d) | 1 | 1 | 1 | 1 |
| duty error at ck_d, worst (%) |  | 2.293 (d) | 4.653 (d) | 1.346 (d) | 2.823 | 1.84 | 2.334 | 2.012 |
| power, code 15 (mW) | <= 3 | 0.9706 (d) | 0.8454 (d) | 1.078 (d) | 0.8145 | 0.913 | 0.8889 | 1.06 |

### 4.12 div2q

div2q (benches/div2q.sp, with its four ckbufs and the two div2s) divides and starts at every crossed corner:

| figure | limit or target | tt_1v20_25c | ss_1v14_125c | ff_1v26_m40c | x_ss_1v14_m40c | x_ff_1v14_125c | x_ss_rbcs_1v20_25c | x_ff_rwcs_1v20_25c |
|---|---|---|---|---|---|---|---|---|
| spacing error, max (ps) | <= ~5 | 1.3 (d) | 1.87 (d) | 0.95 (d) | 1.677 | 1.083 | 1.543 | 1.037 |
| spacing spread after ckbufs (ps) |  | 5.31 (d) | 7.17 (d) | 3.69 (d) | 7.01 | 4.64 | 6.44 | 4.19 |
| ckbuf rise 10-90% (ps) | <= 40 | 27.7 (d) | 37.3 (d) | 21 (d) | 31.92 | 28.24 | 31.12 | 23.99 |
| ckbuf fall 10-90% (ps) | <= 40 | 25 (d) | 34.4 (d) | 19 (d) | 29.58 | 26.61 | 28.4 | 21.9 |
| starts from DC op | 1 | 1 (d) | 1 (d) | 1 (d) | 1 | 1 | 1 | 1 |
| starts from forced state | 1 | 1 (d) | 1 (d) | 1 (d) | 1 | 1 | 1 | 1 |
| starts from the opposite state | 1 | 1 (d) | 1 (d) | 1 (d) | 1 | 1 | 1 | 1 |
| divides at 1.2 GHz | 1 | 1 (d) | 1 (d) | 1 (d) | 1 | 1 | 1 | 1 |
| divides at 1.6 GHz | 1 | 1 (d) | 1 (d) | 1 (d) | 1 | 1 | 1 | 1 |
| 300/150 MHz chain divides | 1 | 1 (d) | 1 (d) | 1 (d) | 1 | 1 | 1 | 1 |
| power, total (mW) | <= 2.5 | 0.821 (d) | 0.719 (d) | 0.948 (d) | 0.7171 | 0.7921 | 0.7949 | 0.8587 |

### 4.13 div2

div2 (benches/div2.sp) divides at every crossed corner:

| figure | limit or target | tt_1v20_25c | ss_1v14_125c | ff_1v26_m40c | x_ss_1v14_m40c | x_ff_1v14_125c | x_ss_rbcs_1v20_25c | x_ff_rwcs_1v20_25c |
|---|---|---|---|---|---|---|---|---|
| period, 300 MHz out (ps) | 3333.3 | 3333 (d) | 3333 (d) | 3333 (d) | 3333 | 3333 | 3333 | 3333 |
| period, 150 MHz out (ps) | 6666.7 | 6667 (d) | 6667 (d) | 6667 (d) | 6667 | 6667 | 6667 | 6667 |
| divides with 1.2 GHz in | 1 | 1 (d) | 1 (d) | 1 (d) | 1 | 1 | 1 | 1 |
| clk-to-q300 (ps) |  | 226.3 (d) | 322.5 (d) | 165.2 (d) | 309.2 | 213 | 276.2 | 185.8 |
| duty q300 (%) |  | 50.39 (d) | 50.55 (d) | 50.26 (d) | 50.57 | 50.32 | 50.54 | 50.28 |
| power, 300 MHz div2 (uW) |  | 47.9 (d) | 42.3 (d) | 54.9 (d) | 40.71 | 47.13 | 46.01 | 50.17 |

## 5. Where a block stops working or misses a row

Each case gives the figure, the run, what the block does there, and what a mend would
need. No circuit was changed for this document.

1. **ckrx gave no clock at x_ss_1v14_m40c (mended: its first stage is now three units
   wide; figures in 4.10).** The ckrx bench stopped with its error
   "not settled within the run": ck stays high and ckb low for the whole 14 ns run
   (benches/ckrx.sp at x_ss_1v14_m40c, schematic). A copy of the bench that writes the
   waveforms (build/crossed/diag/) shows why. The AC-coupled inputs swing 0.36..0.79 V at
   the inverters' inputs, but the self-biased first stage gives only 0.39..0.75 V at its
   output (gain below 1 with MOS slow and cold at 1.14 V). That swing does not overturn
   the weak cross-coupled pair between the second stages, which holds ap2 at 1.00..1.15 V
   and an2 at 0..0.12 V. At the three locked corners the same bench, run at the same time,
   gives 0.13 / 0.33 / 0.02% duty error and settles in 2.9..4.6 ns.
   At x_ss_rbcs_1v20_25c the receiver works, but with the same weakness showing: it
   settles in 7.9 ns against the block's ~5 ns aim, with 463 ps of delay and 0.91% duty
   error. A mend needs one of these: a weaker cross-coupled pair, so that a small
   second-stage input can flip it; or more first-stage gain at slow, cold MOS (wider or
   longer devices at the same trip point); or duty correction that does not latch. Then
   ckrx must be rerun at the locked corners and at both of these crossings, with the duty
   limit (<= 2%) checked again.

2. **refgen misses its settling limit at x_ss_1v14_m40c, and its DNL grows
   sevenfold.** A 0 -> 32 step settles to 1 LSB in 20.37 ns against the block's limit of
   20 ns. The worst DNL is 2.27 LSB and the worst INL 1.25 LSB, against 0.18..0.33 LSB at
   the locked corners; the transfer stays monotonic (benches/refgen.sp at x_ss_1v14_m40c,
   schematic). The likely cause, not yet confirmed by a run: the switches are sized for
   ~400 ohm at tt, each at its own voltage. Taps near 0.5 VDD pass through NMOS alone,
   which at ss, -40 C and 1.14 V has little gate drive at 0.57 V. Their on-resistance
   then adds to the fine chain (a DNL step) and to the step's RC (settling). The bench
   prints only the worst DNL, not its code. A mend needs the DNL's code located first,
   then gate pairs, or wider switches, on the taps near mid-rail. ss MOS with best-case
   resistors (x_ss_rbcs_1v20_25c) points the same way: DNL 0.82 LSB, where the lower
   string and chain resistance makes the switches' share larger. It must then be
   checked at this corner and at the locked ones, with the supply current (<= 120 uA)
   and the output capacitance unchanged.

3. **drv_skew: pad-vs-rep skew and driver gate edges miss at every crossed corner.**
   Skew (limit 2 ps, design review R7) at the corner's own codes, rise / fall:
   7.9 / 5.4 ps at x_ss_1v14_m40c, 7.1 / -8.5 ps at x_ff_1v14_125c, 4.9 / 1.8 ps at
   x_ss_rbcs_1v20_25c and 8.2 / -1.8 ps at x_ff_rwcs_1v20_25c. Gate edges (plan 40 ps):
   47.3, 42.4, 44.8 and 42.6 ps in the same order (drv_skew copies at the corners' codes,
   schematic). The locked corners already miss the skew at ss and ff and the edges at ss
   (the pending list's r7-skew-corners and predrv-edges-ss). New here: the edges miss at
   fast-MOS corners too (x_ff_1v14_125c, 42.4 ps), so low supply, or a hot junction,
   slows the predriver even with fast MOS. The x_ff_rwcs_1v20_25c run used the
   predrivers as changed at 03:51 (section 2). The mend is the one those rows need: a
   predriver edge that holds at low supply and high temperature, and the replica
   predriver's matching checked at all seven corners.

4. **rep_line's trim runs out at the crossed low-supply corners with the bench's own
   code rule.** At x_ss_1v14_m40c and x_ff_1v14_125c the bench takes the slow corner's
   pull-up code (42) because the supply is 1.14 V. The trim then ends at code 31 with
   257.4 and 265.0 ohm against the 278.6 ohm target. With the pull-up code that drv_sst
   finds at the corner (20 and 25), the trim lands mid-range (codes 15 and 17, 278.8 and
   277.5 ohm). The block is fine. The bench's rule (codes by supply) does not carry over
   to other corners. A mend of the bench would read the pull-up code from drv_sst's
   figures at the same corner, or, in the lane, from the logic's calibration.

5. **slicer_sa resolves 2 mV, not 1 mV, at x_ss_1v14_m40c.** +-1 mV was not resolved
   within 0.9 x 4 UI, and +-2 mV took 544 / 615 ps (benches/slicer_sa.sp at
   x_ss_1v14_m40c, schematic). The block's document gives no limit for this figure. At
   every locked corner 1 mV resolves. A slower regeneration at slow, cold MOS widens the
   metastable window. That matters only for the error rate near zero input, which the
   model's statistical eye must carry. Clock-to-q at 20 mV (338 / 398 ps) misses the
   plan's ~150 ps, as it does at every locked corner (pending: slicer-clk-to-q).

6. **ckdly's duty error at code 15 is 2.82% at x_ss_1v14_m40c**, between the tt (2.29%)
   and locked-ss (4.65%) figures. This is already listed as unmet in the pending list
   (ckdly-duty), and nothing new is needed here.

7. **slicer_sa's bench fails at x_ss_rbcs_1v20_25c.** ngspice stopped the run's
   figures with "measure tq12 when: out of interval": the -2 mV cycle found no falling q
   because the +2 mV cycle before it had not resolved high (q stayed low). Under the
   runner's rules an error line fails the run, so this corner gives no slicer_sa
   figure. Before that line the deck printed a resolution of 5 mV and a clock-to-q of
   295 / 354 ps at 20 mV, which are not taken as figures. Whether the block resolves less
   well here, or the offset search's trip point is off by 2 mV or more, is not known. A
   mend of the bench (not of the block) needs the -x mV cycle to check for its own edge,
   not just the level, and to report an unresolved pair as unresolved. The block must
   then be rerun at this corner.

## 6. Not run

- zq_rep and zq_cmp: being written while these runs were made, so not run.
- The lane, echo and offset benches: not run at crossed corners.
- No mismatch run at a crossed corner, and no extracted layout.
- Other crossings were not run: sf/fs MOS, high supply with slow MOS, and the other
  supply and temperature pairs. Four corners do not cover the whole space, so a block
  met here may still miss elsewhere.
- The locked corners were rerun only for ckrx, refgen (ss_1v14_125c) and mux4_ea. The
  other locked columns are the block documents' figures, marked (d).
- A bench that failed gives no figure at that corner. Its table says "fails" and
  section 5 says how it failed.
