# predrv and predrv_rep: constant-conductance switching

This page covers how predrv and predrv_rep time the switches of drv_sst and drv_rep through an
edge (design review of the drawn lane, E1), and the sizes and layout that do it. Ports, the
gating logic, drv_sst, drv_rep and rep_line are in "Transmit driver family: predrv, drv_sst,
predrv_rep, drv_rep, rep_line".

## 1. What an edge needs

Each drv_sst leg has a PMOS pull-up switch (gate gp, on when low) and an NMOS pull-down switch
(gate gn, on when high), each in series with its rsil. On the pad's rise gp falls (PMOS on) and
gn falls (NMOS off); on the fall gn rises (NMOS on) and gp rises (PMOS off). If the two switches
do not hand over at constant conductance, the pad meets, for part of the edge, the line's own
source, whose level is the far end's: the pad's edge then moves with the far end's level, and
the replica, which cannot see the far end, cannot follow it.

The handover is constant in conductance when, in every leg, the gate turning its switch on leads
the gate turning the other off by about 0.6 of a gate edge (the design review's sweeps with ideal
gate ramps; section 3 gives the lead this design settles at). Four path delays, from predrv's
input, set it:

| delay | edge of the pad | gate | devices on the path |
|---|---|---|---|
| D(gp on) | rise | gp falls | NAND pull-down GN (with footer GF), ZP, FN |
| D(gn off) | rise | gn falls | NOR pull-down HN, WP, EN |
| D(gn on) | fall | gn rises | NOR pull-up HP (with header HH), WN, EP |
| D(gp off) | fall | gp rises | NAND pull-up GP, ZN, FP |

Two conditions follow. The lead on the rise, D(gn off) - D(gp on), and on the fall, D(gp off) -
D(gn on), are each ~0.6 of a gate edge. And since the replica pairs the pad's rise with its own
fall (its input is outb), D(gp on) = D(gn on) and D(gn off) = D(gp off), so the pad's rise and the
replica's fall use equal delays.

## 2. The design

**Skewed chains, in MOS delay.** In each chain every stage's turn-on device is strong and its
turn-off device weaker (GN ZP FN and HP WN EP against GP ZN FP and HN WP EN). Each lead is the
difference of two paths with the same sequence of NMOS and PMOS transitions (NPN on the rise,
PNP on the fall), so it scales with MOS speed: lead over gate edge is 0.56..0.67 at all three
corners (section 3). The rppd lags of the earlier predriver (XRIN, XRIP in predrv, XRRN in
predrv_rep) are gone: I0 drives in0b directly in both.

**Gate edges.** The final inverters were grown, and the middle stages with them, until the
slowest gate edge at ss was under 40 ps 10-90 % (27 ps 20-80 %). Past that the edges are set by
the middle stage's edge and the final stage's own drain, not its width: final stages 20% smaller
and middle stages 10% smaller than the first sizes that met 40 ps gave the same edges (39.5
against 39.9 ps at ss) for 11% less predriver energy (section 7), and 35% / 20% smaller gave
40.4 ps.

The base leg's devices, total width in predrv (um), before and after:

| stage | turn-on device | before | after | turn-off device | before | after |
|---|---|---|---|---|---|---|
| input (b), rise / fall | I1P (b rises) | 16.0 | 28.7 | I1N (b falls) | 10.6 | 19.2 |
| NAND (x) | GN / footer GF | 4.4 / 13.1 | 17.4 / 52.3 | GP | 3.0 | 14.6 |
| z | ZP | 16.4 | 49.4 | ZN | 13.5 | 33.4 |
| gp | FN | 37.3 | 79.1 | FP | 78.6 | 125.7 |
| NOR (y) | HP / header HH | 1.5 / 6.1 | 12.3 / 48.7 | HN | 1.0 | 8.0 |
| w | WN | 6.0 | 26.8 | WP | 5.2 | 24.3 |
| gn | EP | 44.0 | 73.9 | EN | 16.7 | 42.8 |

I0 is unchanged (4.8 / 2.8 um): the MUX still sees ~11 fF. predrv's MOS total is 2534 um (999
before).

**Binary legs.** Legs 0..5 take the base leg's sizes times the leg's share of the switch width,
and each stage is then grown by its own net's load: the extracted wire of the small legs' x, y, z
and w nets is 8..12 fF, several times their gates, so scaled sizes left leg 0 90 ps later than the
base leg and its fall lead at -21 ps (tt, every leg enabled). Grown for the wire, every leg's
turn-on gate comes within 19 ps of the base leg's and every lead is positive (section 3).

**Single fingers.** Every MOS in both cells is written as m single fingers of the drawn finger
width, predrv's leg devices with four times the fingers of predrv_rep's. The extraction returns
each finger as a device of its own; a schematic device with ng fingers is not the same device in
the model (the kit passes ng to PSP): with ng-finger devices the replica ran 21..31 ps ahead of
the extracted predrv on the four paths (tt, trial 1), with single fingers 2..21 ps (the rest is
section 6, item 2). The layout draws the same fingers either way.

## 3. Figures

From a scratch copy of drv_skew's pad and replica paths (not in the tree): stand-in MUX
inverters with 35 ps bench edges, predrv (extracted, or schematic where stated), drv_sst, pad_io,
the channel and a far pad of 200 fF with 50 ohm to vss (far end parked low) or to vdd (parked
high); predrv_rep, drv_rep, rep_line and the hybrid as in drv_skew. Codes pu/pd/trim tt 21/23/16,
ss 42/44/7, ff 8/10/22. The far-level shift is the pad's 50% time with the far end high minus
with it low, each between its own level 20 ps before the input edge and 600 ps after. The lead is
the turn-off gate's 50% time minus the turn-on gate's, on the base leg (6) and the largest leg
that both codes enable (leg K). KLU, 2 ps step cap, one thread. Runs of 2026-12-21, 11:18..13:10
UTC; "before" is the committed predriver before this change (rppd lags in place).

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| pad far-level shift, rise / fall, ps, extracted | 21.5 / 22.8 | 1.3 / 0.9 | 37.9 / 19.3 | 1.6 / -1.6 | 9.6 / 15.2 | 0.9 / 1.7 |
| pad far-level shift, rise / fall, ps, schematic | 11.2 / 7.5 | -0.3 / -1.9 | 26.7 / 9.5 | -0.5 / -6.5 | 6.0 / 4.5 | -0.5 / -0.4 |
| lead, base leg, rise / fall, ps | 79.4 / -26.0 | 17.2 / 15.8 | 118.8 / -40.4 | 25.5 / 22.8 | 52.0 / -15.9 | 11.1 / 11.6 |
| lead, leg K, rise / fall, ps | K=4: 74.1 / -38.3 | 21.2 / 14.1 | K=5: 108.3 / -13.0 | 24.6 / 22.0 | K=3: 25.5 / -15.4 | 15.3 / 8.2 |
| lead / mean gate edge (10-90 %), base leg, rise / fall | 1.61 / -0.64 | 0.64 / 0.61 | 1.72 / -0.71 | 0.67 / 0.63 | 1.43 / -0.53 | 0.56 / 0.60 |
| slowest gate edge, base leg and leg K, 10-90 % / 20-80 %, ps | 52.7 / 37.1 | 28.4 / 19.2 | 72.0 / 50.5 | 39.5 / 27.0 | 40.8 / 28.6 | 21.3 / 14.5 |
| pad-vs-rep skew at sum, rise / fall, far low, ps | -4.3 / -2.4 | -9.9 / 3.8 | 1.7 / 2.9 | 1.8 / 5.1 | -7.8 / -10.7 | -16.0 / -3.1 |
| pad-vs-rep skew at sum, rise / fall, far high, ps | 9.4 / 23.6 | -7.0 / 5.8 | 15.7 / 17.0 | 4.1 / 4.5 | 1.3 / 6.3 | -13.8 / -0.5 |

The extracted "before" column reproduces drv_skew's extracted skews (-4.29 / -2.37 ps at tt). The
shift nulls where the lead is about 0.5 of a gate edge on the rise and 0.65 on the fall (the
trials of section 7 straddle both); the design sits between, and no edge at any corner moves by
more than 1.7 ps with the far end's level, against 9.6..37.9 ps before.

Every leg, every code bit on (pu = pd = 63, far end low; the same bench), extracted, after:

| leg | lead rise / fall, ps, tt | ss | ff | turn-on gate after the base leg's, rise / fall, ps, tt | slowest edge 10-90 %, ss, ps |
|---|---|---|---|---|---|
| 0 | 22.1 / 15.1 | 32.8 / 21.9 | 14.5 / 10.9 | 19.1 / 15.8 | 40.7 |
| 1 | 23.9 / 14.6 | 35.2 / 20.6 | 15.7 / 10.9 | 14.6 / 12.7 | 40.5 |
| 2 | 23.1 / 14.5 | 33.7 / 20.1 | 15.3 / 11.0 | 9.4 / 7.4 | 40.3 |
| 3 | 27.4 / 11.1 | 39.5 / 15.5 | 18.5 / 8.6 | 1.7 / 3.8 | 40.4 |
| 4 | 24.3 / 14.6 | 34.9 / 20.7 | 16.5 / 11.1 | -1.9 / 1.3 | 39.8 |
| 5 | 18.8 / 16.1 | 26.8 / 22.5 | 12.9 / 12.0 | -1.9 / -0.4 | 39.7 |
| 6 | 19.5 / 16.4 | 27.8 / 23.3 | 13.4 / 12.2 | 0.0 / 0.0 | 39.9 |

Every leg leads on both edges at every corner. The binary legs' rise leads run up to 1.4x the base
leg's (leg 3), their gates up to 19 ps after the base leg's (leg 0, tt), and legs 0..3 reach
40.3..40.7 ps at ss with every leg on, just over 40; run 2026-12-21, 13:07..13:14 UTC.

## 4. Power and the overlap current

The overlap (shoot-through) current is, at each instant, the part of the pull-up switches'
current that the pull-down switches take straight to vss, min(I_pull-up, I_pull-down), both
measured at the switches' sources in a bench copy of drv_sst (the scratch bench of section 3).

The predrivers' and drivers' power comes from drv_skew (24 PRBS7 bits at 2.4 Gb/s, far end
parked low, 10 ps step cap) as the echo bench runs it on the extracted cells; "before" is the
extracted column of "Transmit driver family", predrv layout. The overlap energy is the scratch
bench's, per edge (2 ps step cap; the 10 ps cap of the long form misreads it by up to 4x on one
edge, so it is not used for this figure); PRBS7 at 2.4 Gb/s has 0.6 G rises and 0.6 G falls a
second, and the energy per bit is that power over 4.8 Gb/s, both directions of the link.

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| predrivers (predrv + predrv_rep), mW | 2.50 | 4.64 | 2.86 | 5.34 | 2.09 | 3.91 |
| drv_sst, mW | 7.19 | 7.29 | 6.54 | 6.49 | 7.98 | 8.09 |
| drv_rep + rep_line, mW | 2.03 | 2.00 | 1.85 | 1.78 | 2.25 | 2.21 |
| overlap energy, a rise and a fall, far low / high, pJ | 0.28 / 0.93 | 0.05 / 0.22 | 0.51 / 1.29 | 0.06 / 0.26 | 0.15 / 0.64 | 0.07 / 0.16 |
| overlap power, far low / high, mW | 0.17 / 0.56 | 0.03 / 0.13 | 0.31 / 0.77 | 0.04 / 0.16 | 0.09 / 0.38 | 0.04 / 0.10 |
| overlap per bit at 4.8 Gb/s, far low / high, pJ/bit | 0.035 / 0.117 | 0.006 / 0.027 | 0.064 / 0.161 | 0.008 / 0.033 | 0.019 / 0.080 | 0.008 / 0.020 |

The overlap costs less than before: the old turn-on led by 1.4..1.7 gate edges on the rise, the
new one by 0.6. The scratch bench's long form (2 ps cap) agrees: 0.20 / 0.65 mW before, 0.03 /
0.16 mW for trial 6 (far low / high, tt). The predrivers' power is 2.14 mW over before at tt
(+0.45 pJ/bit at 4.8 Gb/s) and 3.1 mW over the plan's 1.5 mW for the MUX, latches and
predrivers together (section 8).

## 5. Layout

layout/mux4_predrv.py draws the new sizes with the same slice and column plan; the input slice
lost its two rppd columns and the i0p / i0n tracks. `make layout`: predrv 84.89 x 92.40 um
(7844 um2, signoff figure predrv.area_um2; 7289 before), extracted wiring 892 fF
(predrv.wiring_fF; 593 before); b carries 125 fF of it. `signoff run signoff/mux4.toml`
(2026-12-21, 12:36 UTC): DRC 0, LVS match, the planted layout fault caught, the MUX's row
ui_spread 6.52 ps (limit 20): SIGNOFF PASS. The replica's wire loads were regenerated from this
layout by `python3 layout/rep_loads.py`, and `--check` passes.

## 6. What is left at the summing node

The pad-vs-rep skew (R7, 2 ps) is not met: -9.9 / 1.8 / -16.0 ps on the rise and 3.8 / 5.1 /
-3.1 ps on the fall (far end low, tt / ss / ff). The rppd lags had hidden two causes that the
predriver does not own:

1. **rep's output stage lags the pad's** by a time that does not scale with MOS speed
   ("Transmit driver family", Skew: causes found, item 3; design review E2, which changes
   rep_line).
2. **The replica's lumped wire loads miss predrv's coupling.** predrv_rep runs 9.6..10.8 ps ahead of
   the extracted predrv on all four paths at tt (gp on 295.8 against 305.4 ps from the input).
   With every coupling capacitor of predrv's extraction put to ground instead (a diagnostic deck,
   same bench, tt, trial 2's sizes), the extracted predrv matched the replica within 1 ps on all
   four paths, from 9..11 ps apart. The
   coupling between nets that switch oppositely (x and z, z and gp, y and w, w and gn, b and its
   gates' outputs) acts doubled in predrv and once in the replica's grounded quarter. The fix is in
   layout/rep_loads.py (quarter-value coupling capacitors between the replica's own nets), which
   this change did not touch.

`signoff sim signoff/lane.toml echo --corner C` (MUX and predriver extracted from
build/gds, the rest schematic; 2026-12-21, 12:41..13:04 UTC, the three corners side by side):

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| residue_mv | 23.66 | 17.34 | **34.68** | 30 (aim 20) |
| residue_high_mv / residue_low_mv | 23.35 / 23.66 | 17.34 / 17.00 | 33.59 / 34.68 | |
| drv_skew skew_rise_ps / skew_fall_ps | -10.17 / 3.76 | 1.51 / 5.10 | -16.33 / -3.06 | 2 (R7) |
| drv_skew gate_edge_10_90_max_ps | 31.1 | **40.9** | 23.4 | 40 |
| drv_skew echo_glitch_rise_mv / _fall_mv | 29.0 / 26.2 | 22.7 / 24.2 | 42.7 / 37.4 | |
| trained pu / pd / trim | 21 / 22 / 16 | 42 / 44 / 6 | 8 / 10 / 24 | |

The two parked windows now agree within 1.1 mV at every corner; before they differed by up to
21.6 mV (29.7 / 18.4, 28.2 / 23.8, 11.3 / 32.9 mV far high / low at tt / ss / ff, lean-duplex,
Results, on the echo bench before its windows were lengthened; the residue row's last recorded
figures were 30.27 / 28.16 / 32.72 mV). The before case was not rerun on the present echo bench.
ff misses the row: its rise skew, -16.3 ps, is the largest (the two causes above; they were not
separated by corner). drv_skew's
slowest gate edge at ss, 40.9 ps, is a replica gate (its base leg); the scratch bench, at a 2 ps
step cap against drv_skew's 10 ps, gives 37.6 ps there and 39.5 ps on predrv.

## 7. What was tried

Each row is the scratch bench on the extracted predrv at tt / ss / ff (sizes as factors on the
sizes before, base leg); shift and lead are rise then fall, ps.

| trial | change | far-level shift | lead, base leg | slowest edge at ss, 10-90 % | outcome |
|---|---|---|---|---|---|
| before | committed, rppd lags | 21.5/37.9/9.6, 22.8/19.3/15.2 | 79/119/52, -26/-40/-16 | 72.0 | E1 |
| 1 | lags removed; finals x1.6..2.3, middle x1.8..2.5, NOR pull-down x3 | -2.7/-3.9/-2.7, 20.8/20.5/21.5 | 16/25/10, -28/-40/-19 | 55.5 | rise nulled; the fall's turn-on (the NOR's PMOS stack, w's NMOS) far too slow |
| 2 | NOR pull-up x8, w NMOS x4.5, gating x3.5..6 | 6.9/11.6/6.3, -2.7/-12.0/-1.0 | 35/50/24, 29/42/21 | 43.4 | both leads too long |
| 3 | NOR pull-down x9, w PMOS x5, finals up 8..15% | 0.2/-0.3/0.7, 1.1/-2.1/1.9 | 14/21/9, 17/24/13 | 40.0 | nulled on the base leg; leg 0 late by 90 ps, its fall lead -21 ps |
| 4 | binary legs grown for their wire | (legs only) | every leg 15..26 / 14..16.5 at tt | 41.3 (leg 0) | legs within 19 ps of the base leg |
| 5 | finals +6..8% | -0.5/-1.4/-0.6, -0.1/-4.2/0.6 | 12/18/8, 18/25/13 | 39.9 | edges unchanged: finals self-loaded |
| 6 | NOR pull-down x8, NAND pull-up x4.8 | 1.5/1.8/0.9, 1.0/-1.5/1.5 | 18/26/12, 14/21/11 | 39.9 | met; predrivers 5.6 mW at tt (scratch bench, long form) |
| 7 | as 6, finals x0.8, middle x0.9 | 1.3/1.6/0.9, 0.9/-1.6/1.7 | 17/26/11, 16/23/12 | 39.5 | in the tree; 11% less predriver energy (5.0 mW on the same bench) |
| 8 | as 6, finals x0.65, middle x0.8 | 1.2/1.5/1.0, 1.1/-1.1/1.9 | 17/25/11, 16/23/12 | 40.4 | over 40 ps at ss |

Trial 1 first ran with ng-finger devices in the schematic (section 2, single fingers); its
replica was then 21..31 ps early, and the single-finger form was adopted before trial 2.

## 8. Not met, not run

- Pad-vs-rep skew at sum (R7): not met, section 6.
- Predriver power: 4.64 mW at tt (drv_skew, extracted; 2.50 before) against the plan's 1.5 mW
  for the MUX, latches and predrivers together. Most of it is the middle and final stages sized
  for 40 ps (10-90 %) edges at ss; read as 20-80 % (27.0 ps now) the limit would allow smaller
  stages, not tried.
- Own-echo residue at ff: 34.68 mV against 30 (section 6).
- The 10-90 % edge at ss is 39.5 ps, 0.5 ps inside 40 on the base leg with the calibrated
  codes; with every leg on, 40.7 ps on leg 0 and 39.9 ps on the base leg (section 3).
- The lead that nulls the shift is 0.5 of an edge on the rise and 0.65 on the fall, not the one
  figure of 0.6 that the design review's ideal ramps gave; not analysed further.
- Crossed corners, mismatch and the lane bench were not run with these cells.
