# Crossed corners

The locked corners pair slow MOS with a hot junction, low supply and worst-case
passives (ss_1v14_125c), and fast MOS with a cold junction, high supply and
best-case passives (ff_1v26_m40c). The specification's ranges (supply 1.2 V within
5%, junction -40 to 125 C) allow other crossings. This document gives each block's
shortest bench at four of them. Every figure is from the schematic (kit devices,
estimated wire loads), apart from drv_skew's first table (4.5), which runs on sign-off's
netlist with the predriver and the MUX extracted from their layout. These runs are
outside CI: nothing here gates, and the locked corners and limits are unchanged.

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

The benches are the blocks' own (benches/*.sp). In these first runs drv_skew and
rep_line chose their driver and trim codes from the supply (1.14 V: the slow corner's
codes; 1.26 V: the fast corner's; otherwise typical), which is right only at the locked
corners, so they also ran in copies with the corner's codes (build/crossed/var/). Both
benches now find their codes at the corner themselves; they and slicer_sa (whose
measure failed at x_ss_rbcs_1v20_25c) were mended and rerun (section 2.1). The figures
of rep_line, drv_skew and slicer_sa in this document are from those reruns.

circuits/predrv.sp and circuits/predrv_rep.sp changed at 03:51 UTC, in their input
stage and elsewhere, while these runs went on. Two crossed runs that include the
predrivers started after that and used the new version: drv_skew and mux4_ea at
x_ff_rwcs_1v20_25c. Every other run that includes the predrivers (drv_sst at all four
corners, drv_skew and mux4_ea at the other three, and the locked mux4_ea runs) used the
version before it. drv_skew's figures in this document are now those of the reruns
(section 2.1).

Some locked-corner figures come from runs of the same benches made at the same time:
ckrx at all three locked corners, refgen at ss_1v14_125c, and mux4_ea (the new
hand-written bench) at all three. The others are the figures that the block's own
document gives, marked (d). Some of those were made with earlier revisions of the
circuits; they were not rerun here for lack of time. In the tables, "-" means the bench
ran but printed no such figure. "fails" means the bench stopped with an error and gives
no figure at that corner.

### 2.1 The reruns of rep_line, drv_skew and slicer_sa

The mended benches ran on 20 December between 13:59 and 15:14 UTC with
`python3 benches/run_block.py benches/BENCH.sp --corner CORNER` (schematic, run folders
build/bench/BENCH/CORNER): rep_line and slicer_sa at all seven corners, drv_skew at five
(4.5 gives the other two, and drv_skew's runs on sign-off's netlist). At most three runs
went at a time, on a shared machine. circuits/zq_rep.sp and, from 14:43 UTC,
circuits/predrv_rep.sp were being edited while they ran; no bench here includes zq_rep,
and only drv_skew includes predrv_rep. Every drv_skew run used predrv_rep as committed:
the schematic runs started before 14:43, and the runs on sign-off's netlist (4.5) use the
netlist of the sign-off run of 11:20 UTC. Every other file in circuits/ was as committed.

- rep_line and drv_skew first find the codes at the corner, as calibration sets them, in
  a second, DC-only circuit built in the deck's .control, so that the transient carries
  none of its devices. Pull-up and pull-down: the codes of drv_sst, through its
  predriver with the pad held at VDD/2, nearest 50 ohm (drv_sst's own bench and its
  nominal code). Trim (drv_skew): the code of rep_line at that pull-up, nearest
  278.6 ohm (rep_line's bench). At the locked corners this gives the codes the benches
  used before (pull-up / pull-down / trim tt 21 / 23 / 16, ss 42 / 44 / 7, ff 8 / 10 /
  22), and the figures are unchanged: rep_line's at all three, drv_skew's at tt on both
  netlists to the last digit; at ss and ff the search gives the same codes, so
  drv_skew's transient is the same. Once the main analysis has run, a check stops the
  deck if the code nets do not hold the codes found. The benches take the nearest code;
  the logic's ZQ search can land a code high where the trip lies near a half code (The
  logic, section 7), and the comparator's DC trip is the first code below 200 ohm on the
  copy, 22 at tt (zq_rep and zq_cmp, section 4).
- slicer_sa: q is held by the slicer's SR latch, so a cycle whose q already sits at the
  expected level before the clock shows no edge. The -2 mV cycle at x_ss_rbcs_1v20_25c was
  such a cycle and its edge measure failed (section 5, case 7). A cycle now counts as
  decided only when q starts at the other level, ends at the expected one within
  0.9 x 4 UI, and crosses mid-supply on the way; otherwise the log notes it and the pair
  is not resolved. Where every cycle toggles, the figures are those of the old measure.

## 3. Summary

Two blocks stopped working or missed their own limit at a crossed corner where they
met it at every locked one: ckrx (no clock at x_ss_1v14_m40c; mended since, see 4.10 and
case 1 of section 5) and refgen (settling 20.37 ns against 20 ns, at the same corner;
listed). The other misses in this table are rows that the locked corners already miss,
and slicer_sa's resolution, which has no limit. The benches' own faults (rep_line's and
drv_skew's codes by supply, slicer_sa's measure) are mended and the three benches rerun
(section 2.1). The table gives each block's result at each crossed corner; "met" means
that every row with a limit or target in section 4 is met, apart from plan targets that
the locked corners already miss (named where they apply).

| block | x_ss_1v14_m40c | x_ff_1v14_125c | x_ss_rbcs_1v20_25c | x_ff_rwcs_1v20_25c |
|---|---|---|---|---|
| tx_lat8to4 | met | met | met | met |
| mux4_ea | met (skew 1.96 ps against the 2 ps aim) | met | met | met (predrivers of 03:51) |
| drv_sst | met (codes 20 / 21) | met (25 / 30) | met (18 / 19) | met (24 / 27) |
| rep_line | met (pu 20, trim 15) | met (pu 25, trim 17) | met (pu 18, trim 19) | met (pu 24, trim 13) |
| drv_skew (extracted predriver, 4.5) | skew -13.6 / 1.6 ps, gate edge 62.8 ps: miss | skew -3.5 / -6.6 ps, gate edge 52.1 ps: miss | skew -10.4 / 4.3 ps, gate edge 59.5 ps: miss | skew -1.2 / -12.1 ps, gate edge 43.3 ps: miss |
| slicer_sa | runs; +-1 mV not resolved in 0.9 x 4 UI (no limit) | runs | runs (mended measure); +-2 and +-1 mV not resolved (no limit) | runs |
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

rep_line (benches/rep_line.sp) with the pull-up code it finds at the corner (section 2.1)
trims to its target mid-range at every corner. Runs of 15:06..15:07 UTC on 20 December
(the final deck; its first runs at 13:59..14:00 gave the same figures), schematic:

| figure | limit or target | tt_1v20_25c | ss_1v14_125c | ff_1v26_m40c | x_ss_1v14_m40c | x_ff_1v14_125c | x_ss_rbcs_1v20_25c | x_ff_rwcs_1v20_25c |
|---|---|---|---|---|---|---|---|---|
| pu code found |  | 21 | 42 | 8 | 20 | 25 | 18 | 24 |
| drv_sst pull-up at it (ohm) | 45..55 | 50.47 | 49.9 | 49.95 | 49.88 | 50.33 | 50.54 | 50.39 |
| nominal trim code | inside 1..30 | 16 | 7 | 22 | 15 | 17 | 19 | 13 |
| r_rep_line at it (ohm) | 278.6 | 278.6 | 278.4 | 279 | 278.8 | 277.5 | 278.6 | 279.5 |
| at T = 0 (ohm) |  | 240.4 | 265.7 | 212.8 | 243.5 | 237.8 | 229.5 | 250.4 |
| at T = 31 (ohm) |  | 337.8 | 340.6 | 331.3 | 340.8 | 329.8 | 331.2 | 343.8 |
| legs alone at it (ohm) |  | 189.3 | 184.6 | 194.3 | 182.3 | 195.8 | 195.2 | 184.2 |
| worst trim step (%) |  | 1.539 | 1.024 | 2.236 | 1.538 | 1.442 | 1.696 | 1.406 |
| non-monotonic steps | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

At the locked corners every figure equals the one the bench gave with its old rule (codes
by supply), run at 13:59 UTC the same day. At the crossed corners the old rule gave pull-up
42, 42, 21, 21 and trim codes 31 (the end, 257.4 ohm), 31 (265.0 ohm), 22 and 9; the codes
found now are those of the copies of section 2, and so are the figures. The search adds
about 3 CPU s to the bench's 1 s.

### 4.5 drv_skew

drv_skew (benches/drv_skew.sp) with the codes it finds at the corner (section 2.1). As
committed at 11:00 UTC on 20 December, predrv_rep carries the wire loads of predrv's
extraction and a ~630 ohm rppd that delays its input stage, matched to the extracted
predrv, which every sign-off bench uses (predrv_rep is being changed again; these runs
do not include that change). On the schematic predrv the replica path therefore lags the
pad path by 38..68 ps, and the schematic figures (second table) say nothing about R7 or
the echo.
The first table is the bench on sign-off's netlist: predrv and mux4_ea extracted from
their layout (the extraction of the sign-off run of 11:20 UTC, unchanged since), every
other block schematic. Its tt column and the crossed columns are runs made here between
14:25 and 15:20 UTC with the mended deck; the ss and ff columns, marked (s), are the
sign-off run of 11:21..11:31 UTC with the deck before the mend, at the same codes (at tt
the two decks give the same figures to the last digit on both netlists):

| figure | limit or target | tt_1v20_25c | ss_1v14_125c | ff_1v26_m40c | x_ss_1v14_m40c | x_ff_1v14_125c | x_ss_rbcs_1v20_25c | x_ff_rwcs_1v20_25c |
|---|---|---|---|---|---|---|---|---|
| pu / pd / trim code found |  | 21 / 23 / 16 | 42 / 44 / 7 (s) | 8 / 10 / 22 (s) | 20 / 21 / 15 | 25 / 30 / 17 | 18 / 19 / 19 | 24 / 27 / 13 |
| skew_rise_ps | <= 2 | -4.292 | 1.693 (s) | -7.76 (s) | -13.57 | -3.543 | -10.41 | -1.184 |
| skew_fall_ps | <= 2 | -2.372 | 2.887 (s) | -10.67 (s) | 1.623 | -6.572 | 4.343 | -12.08 |
| gate_edge_10_90_max_ps | <= 40 | 51.24 | 72.02 (s) | 37.45 (s) | 62.78 | 52.09 | 59.49 | 43.31 |
| pad rise 20-80% (ps) |  | 81.93 | 77.87 (s) | 64.38 (s) | 79.83 | 77.12 | 87.7 | 67.02 |
| pad fall 20-80% (ps) |  | 62.17 | 55.56 (s) | 57.87 (s) | 72.95 | 60.4 | 68.22 | 55.78 |
| own-echo DC at sum (mV) |  | 8.564 | 11.18 (s) | 12.27 (s) | 10.46 | 10.46 | 11.36 | 8.207 |
| own-echo glitch, rise (mV) |  | 13.97 | 15.26 (s) | 25.82 (s) | 31.43 | 13.85 | 37.6 | 13.42 |
| own-echo glitch, fall (mV) |  | 37.46 | 45.03 (s) | 52.31 (s) | 36.06 | 31.95 | 33.53 | 53.2 |
| power, predrivers (mW) |  | 2.498 | 2.86 (s) | 2.09 (s) | 2.072 | 2.621 | 2.222 | 2.693 |
| power, total (mW) |  | 11.72 | 11.25 (s) | 12.31 (s) | 10.22 | 11.06 | 11.32 | 11.99 |

The same bench on the schematic predrv (`python3 benches/run_block.py benches/drv_skew.sp
--corner C`, 14:18..14:50 UTC). The ss and ff columns, marked (o), are the deck before the
mend (13:50..13:58 UTC, predrv_rep as committed), at the codes that the mended deck's
search also finds there (a copy of the mended deck that stops after the search and its
check, 15:07..15:08 UTC); predrv_rep was being changed by the time the mended deck could
have run there:

| figure | limit or target | tt_1v20_25c | ss_1v14_125c | ff_1v26_m40c | x_ss_1v14_m40c | x_ff_1v14_125c | x_ss_rbcs_1v20_25c | x_ff_rwcs_1v20_25c |
|---|---|---|---|---|---|---|---|---|
| pu / pd / trim code found |  | 21 / 23 / 16 | 42 / 44 / 7 (o) | 8 / 10 / 22 (o) | 20 / 21 / 15 | 25 / 30 / 17 | 18 / 19 / 19 | 24 / 27 / 13 |
| skew_rise_ps | <= 2 | -56.94 | -39.27 (o) | -39.24 (o) | -60.66 | -45.87 | -68.29 | -37.89 |
| skew_fall_ps | <= 2 | -58.45 | -48.51 (o) | -48.25 (o) | -56.26 | -56.6 | -57.44 | -54.68 |
| gate_edge_10_90_max_ps | <= 40 | 52.93 | 72.98 (o) | 39.15 (o) | 63.74 | 54.22 | 60.64 | 45.25 |
| pad rise 20-80% (ps) |  | 61.14 | 77.72 (o) | 59.82 (o) | 62.19 | 60.62 | 64.62 | 58.94 |
| pad fall 20-80% (ps) |  | 49.38 | 47.87 (o) | 53.83 (o) | 48.18 | 53.02 | 47.12 | 52.84 |
| own-echo DC at sum (mV) |  | 8.274 | 10.75 (o) | 12.11 (o) | 9.979 | 10.24 | 10.97 | 8.007 |
| own-echo glitch, rise (mV) |  | 124 | 108.3 (o) | 90.92 (o) | 164 | 99.59 | 169 | 78.75 |
| own-echo glitch, fall (mV) |  | 154.5 | 157.1 (o) | 137.8 (o) | 176 | 132.9 | 168.5 | 137.7 |
| power, predrivers (mW) |  | 2.296 | 2.714 (o) | 1.966 (o) | 1.919 | 2.483 | 2.042 | 2.559 |
| power, total (mW) |  | 11.58 | 11.16 (o) | 12.24 (o) | 10.12 | 10.94 | 11.21 | 11.9 |

The codes found are drv_sst's nominal codes at every corner (4.3) and rep_line's trim
codes (4.4). The search runs on a DC-only circuit before the transient and carries none
of its devices into it. CPU at tt on sign-off's netlist: 682 s with the deck before the
mend and 655 s with the mended one, run one after the other on the same loaded machine
(about 565 s is the figure known for the sign-off run; not measured here). A copy of the
mended deck that stops after the search and its check took 19..24 CPU s at tt, ss and ff,
parsing of both circuits and a 2 ps transient included, so the search costs well under
5% of the bench. The crossed runs took 667..734 CPU s. On the schematic, 249 s before and
292 s after at tt; the difference is the machine's load, since the transient is the
same.

### 4.6 slicer_sa

slicer_sa (benches/slicer_sa.sp, mended measure, section 2.1) at all seven corners,
`python3 benches/run_block.py benches/slicer_sa.sp --corner C` between 14:09 and
15:14 UTC, schematic. A clock-to-q figure is missing ("-") where that input was not
resolved within 0.9 x 4 UI:

| figure | limit or target | tt_1v20_25c | ss_1v14_125c | ff_1v26_m40c | x_ss_1v14_m40c | x_ff_1v14_125c | x_ss_rbcs_1v20_25c | x_ff_rwcs_1v20_25c |
|---|---|---|---|---|---|---|---|---|
| offset, CM 0.75 V (mV) |  | -1 | 5 | -5 | -5 | 9 | -5 | 3 |
| offset, CM 0.55 V (mV) |  | -11 | -9 | -15 | 9 | -11 | -5 | -15 |
| offset, CM 0.95 V (mV) |  | 25 | 25 | 25 | 17 | 31 | 21 | 29 |
| clk-to-q +20 mV (ps) | ~150 (plan) | 231.5 | 321.4 | 169.8 | 338.3 | 210.2 | 294.8 | 185.7 |
| clk-to-q -20 mV (ps) | ~150 (plan) | 285.1 | 402.3 | 212.4 | 397.8 | 264.8 | 354.2 | 232.1 |
| clk-to-q +5 mV (ps) |  | 276.3 | 384.4 | 198 | 479.6 | 242 | 388.6 | 215.4 |
| clk-to-q -5 mV (ps) |  | 326 | 460 | 241.5 | 459.7 | 299.2 | 404.3 | 264 |
| clk-to-q +2 mV (ps) |  | 304.8 | 430.6 | 212.7 | 543.7 | 258.9 | - | 230.9 |
| clk-to-q -2 mV (ps) |  | 347.9 | 484.4 | 259.6 | 615.2 | 317.9 | - | 283.1 |
| clk-to-q +1 mV (ps) |  | 330.1 | 425.4 | 220.9 | - | 269 | - | 239.6 |
| clk-to-q -1 mV (ps) |  | 361.3 | 502 | 270.5 | - | 327.5 | - | 294.1 |
| smallest input resolved (mV) |  | 1 | 1 | 1 | 2 | 1 | 5 | 1 |
| power (uW) |  | 52.95 | 48.3 | 59.31 | 45.18 | 53.27 | 50.81 | 55.41 |
| input capacitance, mean (fF) |  | 11.14 | 10.64 | 11.65 | 10.88 | 11.4 | 10.76 | 11.53 |

The locked columns equal the block's own document (slicer_sa, Figures), made with the
measure before the mend, wherever it gives the figure. The logs note the cycles that
start with q already at their level: at x_ss_1v14_m40c the -1 mV cycle, at
x_ss_rbcs_1v20_25c the -2 and -1 mV cycles (the +2 and +1 mV cycles before them left q
low), and at x_ff_rwcs_1v20_25c the first +20 mV cycle, a warm-up that no figure uses
(the 0 mV cycle before it decided high). The old measure would have stopped on that
last one too.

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

3. **drv_skew: pad-vs-rep skew and driver gate edges miss at every crossed corner, as
   at the locked ones.** On sign-off's netlist (extracted predriver and MUX, 4.5), at the
   codes the bench finds, skew (limit 2 ps, design review R7) rise / fall: -13.6 / 1.6 ps
   at x_ss_1v14_m40c, -3.5 / -6.6 ps at x_ff_1v14_125c, -10.4 / 4.3 ps at
   x_ss_rbcs_1v20_25c and -1.2 / -12.1 ps at x_ff_rwcs_1v20_25c. Gate edges (plan 40 ps):
   62.8, 52.1, 59.5 and 43.3 ps in the same order (runs of 14:49..15:20 UTC). The
   locked corners on the same netlist miss too: skew -4.3 / -2.4 ps at tt, 1.7 / 2.9 ps at
   ss, -7.8 / -10.7 ps at ff, and edges of 51.2 ps at tt and 72.0 ps at ss (the pending
   list's r7-skew-corners and predrv-edges). New here: the pad rising edge leads the
   replica by 13.6 ps at slow MOS and cold junction, more than at any locked corner, and
   by 10.4 ps at slow MOS with best-case resistors, and the pad falling edge leads by
   12.1 ps at fast MOS with worst-case resistors. The likely cause, not confirmed by a
   run: the replica's lag is an rppd resistor set against MOS stages, and the two move
   apart when MOS and passives, or MOS and temperature, are crossed. The own-echo glitch
   at rise grows to 31..38 mV at the two slow-MOS crossings (14..26 mV at the locked
   corners). The mend is the one those rows need: a replica
   lag that follows the predriver over MOS, resistor and temperature corners, checked at
   all seven corners on the extracted predriver. On the schematic predriver the skew is
   -38..-68 ps at every corner (4.5), which shows only that the committed replica is set
   against the extracted predriver.

4. **rep_line's trim ran out at the crossed low-supply corners with the bench's old code
   rule (mended in the bench).** At x_ss_1v14_m40c and x_ff_1v14_125c the bench took the
   slow corner's pull-up code (42) because the supply is 1.14 V, and the trim ended at
   code 31 with 257.4 and 265.0 ohm against the 278.6 ohm target. The block was fine; the
   rule did not carry over to other corners. The bench now finds the pull-up code at the
   corner (section 2.1): 20 and 25 there, and the trim lands at codes 15 and 17 with 278.8
   and 277.5 ohm (4.4).

5. **slicer_sa resolves 2 mV, not 1 mV, at x_ss_1v14_m40c.** The +1 mV cycle left q low,
   so the -1 mV cycle shows no decision, and +-2 mV took 544 / 615 ps (benches/slicer_sa.sp
   at x_ss_1v14_m40c, schematic, 14:36 UTC). The block's document gives no limit for this
   figure. At every locked corner 1 mV resolves. A slower regeneration at slow, cold MOS
   widens the metastable window. That matters only for the error rate near zero input,
   which the model's statistical eye must carry. Clock-to-q at 20 mV (338 / 398 ps)
   misses the plan's ~150 ps, as it does at every locked corner (pending:
   slicer-clk-to-q).

6. **ckdly's duty error at code 15 is 2.82% at x_ss_1v14_m40c**, between the tt (2.29%)
   and locked-ss (4.65%) figures. This is already listed as unmet in the pending list
   (ckdly-duty), and nothing new is needed here.

7. **slicer_sa's bench failed at x_ss_rbcs_1v20_25c (mended in the bench); the block
   resolves 5 mV there, not 2 or 1.** With the old measure ngspice stopped with "measure
   tq12 when: out of interval" (rerun at 13:59 UTC, the log in
   build/bench/slicer_sa_orig/x_ss_rbcs_1v20_25c/). The +2 mV cycle did not resolve:
   q stayed low. The -2 mV cycle then passed the level check (q low at its end), but
   there was no falling edge to time. The same happened at -1 mV. The mended measure
   counts a cycle only when q starts at the other level (section 2.1). At this corner it
   now gives a resolution of 5 mV (+-5 and +-10 mV resolved, +-2 and +-1 mV not),
   clock-to-q 295 / 354 ps at 20 mV, 50.8 uW (14:09 UTC, schematic). The offset search
   with the input held finds -5 mV at CM 0.75 V to within 1 mV, yet +2 mV about it
   (-3 mV) still decides low in the running sequence: the trip point in the sequence
   differs from the held-input one by more than 1 mV here. The block's document gives no
   limit for the resolution. The lane model's slicer decides on its input plus a fixed
   offset measured with the input held (The lane model, section 2.1), so a dead band of
   this size is not in the model's statistical eye; it is not known whether it matters
   at the lane's error-rate target.

## 7. The blocks bench at the crossings (make crossed-blocks)

`make crossed-blocks` (commit 1b05ed5, 2026-12-21 23:02..23:10 UTC) runs the blocks
bench (benches/blocks.py: the model's block runs, the logic's training in Icarus on that
model, the calibrated impedance, the delay span, the MUX's UI spread) at each crossing,
on signoff's netlist of a tt blocks run (mux4_ea and predrv extracted, the rest
schematic; the cells do not change with the corner) under the crossing's header.  Before
X1 was mended the bench stopped at x_ss_1v14_m40c, first in drv_r.sp's DC sweep, then in
zq_cmp's extraction (doc/failures.md, The cold slow crossing).  Every crossing now gives
its codes, and every row the blocks bench carries is met there:

| figure | x_ss_1v14_m40c | x_ff_1v14_125c | x_ss_rbcs_1v20_25c | x_ff_rwcs_1v20_25c | row (limit) |
|---|---|---|---|---|---|
| pull-up / pull-down codes | 20 / 21 | 25 / 29 | 18 / 19 | 24 / 26 | - |
| echo trim; clock delay | 12; 6 | 19; 1 | 20; 11 | 14; 6 | - |
| references, slicers 0..3 | 30, 28, 29, 30 | 28, 28, 30, 28 | 29, 28, 28, 28 | 28, 28, 28, 28 | - |
| driver pull-up / pull-down at the codes, ohm | 49.88 / 50.30 | 50.33 / 50.71 | 50.54 / 50.50 | 50.39 / 50.88 | 45..55 |
| statistical eye width at 1e-12, UI (model estimate) | 0.749 | 0.758 | 0.758 | 0.761 | >= 0.25 |
| statistical eye height at 1e-12, mV (model estimate) | 136.8 | 115.8 | 146.4 | 135.7 | - |
| training margin at the codes (model), mV | 83.6 | 79.1 | 84.3 | 91.9 | - |
| delay span, UI | 2.00 | 1.42 | 1.73 | 1.42 | >= 1.0 |
| UI spread at the MUX output, ps | 6.85 | 3.36 | 5.49 | 3.13 | <= 20 (stretch) |
| near pad's capacitance at mid-rail, fF | 198.0 | 202.8 | 200.0 | 200.0 | - |
| lost or extra divider edges | 0 | 0 | 0 | 0 | - |
| DC sweeps run again on the sparse solver | 1 (drv_r) | 0 | 0 | 0 | - |
| CPU of the bench, s | 520 | 246 | 257 | 241 | - |

The lane at x_ss_1v14_m40c: `SIGNOFF_HEADER=build/lane/x_ss_1v14_m40c/header.spice
SIGNOFF_NETLIST=<the CI run's lane cells.spice> python3 benches/lane.py --corner
x_ss_1v14_m40c` (23:02..23:18 UTC) trained pu 20, pd 21, trim 12, references 30 28 29 30
and delay 6 on that corner's model (margin 83.6 mV), then stopped before its transient:
"the operating point fell back to true gmin stepping (start not defined)".  Newton from
the bench's start state and dynamic gmin stepping both failed there (also with itl1 = 2000
and gminfactor = 1.5, by hand, 23:19 UTC); the operating point that true gmin stepping
reached differs from the start state's nodesets by at most 0.28 V (the RX latch xs0's
node x), 0.12 V on the delay line.  Not run further: the lane at the cold slow crossing
has no figure yet (signoff/pending: cold-slow-lane).

## 6. Not run

- zq_rep and zq_cmp: being written while these runs were made, so not run.
- The echo and offset benches: not run at crossed corners; the lane at x_ss_1v14_m40c only (section 7).
- No mismatch run at a crossed corner. The only extracted layout run here is drv_skew's
  first table (4.5), with the extracted predriver and MUX.
- drv_skew with the mended deck on the schematic at ss_1v14_125c and ff_1v26_m40c: not
  run, since predrv_rep was being changed by then. Those columns are the deck before the
  mend at the same codes (4.5). drv_skew on sign-off's netlist at ss_1v14_125c and
  ff_1v26_m40c: not rerun; those columns are the sign-off run of 11:21 UTC.
- No test in tests/ covers the mended code search or measure yet. They were checked in
  scratch copies only: the search against two planted faults (drv_skew's trim nets and
  rep_line's pull-up nets left unset: each deck stops with its error) and by its codes,
  which equal drv_sst's and rep_line's at all seven corners; slicer_sa's measure on
  synthetic q and clock waveforms (all cycles decided; +2 and +1 mV left undecided; q
  stuck; a late and a wrong decision; no q), in decks built from the bench's own measure
  lines. The old measure stops with ngspice's error on the second case and the mended
  one resolves 5 mV there; both give the known clock-to-q figures (200 / 300 ps, and
  400 / 500 ps at 1 mV) on the first and fail the last four.
- Other crossings were not run: sf/fs MOS, high supply with slow MOS, and the other
  supply and temperature pairs. Four corners do not cover the whole space, so a block
  met here may still miss elsewhere.
- The locked corners were rerun only for ckrx, refgen (ss_1v14_125c), mux4_ea, rep_line,
  drv_skew and slicer_sa. The other locked columns are the block documents' figures,
  marked (d). slicer_sa's old measure was not rerun at the locked corners; its figures
  there are compared with the block's document (4.6).
- A bench that failed gives no figure at that corner. Its table says "fails" and
  section 5 says how it failed.
