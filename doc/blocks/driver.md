# Transmit driver family: predrv, drv_sst, predrv_rep, drv_rep, rep_line

All figures are from the schematic (hand-written SPICE, kit devices, estimated wire
loads), run with `python3 benches/run_block.py BENCH --corner CORNER`. Nothing here
is extracted.

## Function

- **drv_sst** (`gp0..gp6 gn0..gn6 pad vdd vss`): segmented SST driver. Pull-up and pull-down
  each have a base leg (index 6, 10 mS) and six binary legs (index 0..5, 0.45 mS x 2^i).
  A leg is a switch at the supply (PMOS or NMOS, about 20% of the leg's resistance) and an
  rsil resistor at the pad (80%). rsil width is about 0.4 um per mS (~1.2 mA/um with the pad at
  VDD/2; 0.5 um minimum).
- **predrv** (`in pu0..pu5 pd0..pd5 gp0..gp6 gn0..gn6 vdd vss`): in -> three inverters -> inb;
  per leg x_i = NOR(inb, not pu_i), gp_i = NOT x_i (= NAND(in, pu_i)); y_i = NAND(inb, pd_i),
  gn_i = NOT y_i (= NOR(in, not pd_i)). The base leg uses the same gates with its code input
  tied, so its delay matches the others'. A disabled leg is held off. The leg that turns off
  goes through the parallel pair of its gating gate and the leg that turns on through the
  stacked pair, which gives a small non-overlap.
- **drv_rep / predrv_rep**: the same cells at 1/4 width with 4x rsil. Where the quarter width
  would be below rsil's 0.5 um minimum (legs 0..3), the rsil stays 0.5 um wide at 4x length.
  predrv_rep's input inverter stays at full size, so the MUX's out and outb see equal loads,
  and a dummy inverter (3/4 of the next stage) gives it predrv's load.
- **rep_line** (`rep t0..t4 pu0..pu5 vdd vss`): rep_line_fit (the generated fitted part;
  rep to b), then pull-up legs from b to VDD. These are the copy legs at 0.8 of drv_rep's
  conductance, on at code pu, plus a 5-bit echo trim of five binary rsil legs adding
  (31 - T)/31 x 0.5 of the legs' nominal conductance. T = 0 gives 1.3x, T = 31 gives 0.8x and
  mid code gives 1.05x (190 ohm, the R_legs that rep_line_fit assumes). Resistance rises
  monotonically with T. t_k drives its trim switch directly (t_k = 1 turns that leg off).
  rep_line also carries the 50 fF cap_cmim quarter copy of the near pad at rep.

## Device count

| block | MOS | rsil | other |
|---|---|---|---|
| predrv | 102 | 0 | 15 estimated wire C |
| predrv_rep | 104 | 0 | 15 estimated wire C |
| drv_sst | 14 | 14 | |
| drv_rep | 14 | 14 | |
| rep_line | 24 | 12 | 1 cap_cmim, 1 estimated wire C; plus rep_line_fit (generated: 2 rppd, 1 cap_cmim) |
| total | 258 | 40 | |

## Figures

Impedance: schematic, benches/drv_sst.sp. The pad is held at VDD/2 by an ideal bench
source and R = V/I. The gates come from predrv with `in` static. The nominal code is the
code nearest 50 ohm. The step is the worst |dR|/R between neighbouring codes that lie
within 45..55 ohm.

| figure | tt_1v20_25c | ss_1v14_125c | ff_1v26_m40c |
|---|---|---|---|
| r_pu code 0 / 63, ohm | 98.3 / 25.6 | 144.2 / 37.6 | 68.0 / 17.7 |
| r_pd code 0 / 63, ohm | 100.3 / 26.1 | 147.6 / 38.4 | 72.5 / 18.9 |
| nominal pu code, r_pu ohm | 21, 50.47 | 42, 49.89 | 8, 49.97 |
| nominal pd code, r_pd ohm | 22, 50.34 | 43, 50.25 | 10, 49.92 |
| worst step near 50 ohm, pu / pd % | 2.58 / 2.48 | 1.74 / 1.72 | 3.72 / 3.43 |
| non-monotonic steps | 0 | 0 | 0 |

The range brackets 50 ohm at every corner. The nominal codes have margin at both ends:
42 of 63 at ss and 8 at ff.

rep_line: schematic, benches/rep_line.sp. rep is held at VDD/2 and pu is at the corner's
nominal code. The target is 4*Zin(0) = 278.6 ohm (from rep_line_fit's header).

| figure | tt_1v20_25c | ss_1v14_125c | ff_1v26_m40c |
|---|---|---|---|
| nominal trim code T | 16 | 7 | 22 |
| r_rep_line at nominal T, ohm | 278.6 | 278.4 | 279.0 |
| R_legs (b to VDD) at nominal T, ohm | 189.3 | 184.6 | 194.3 |
| r_rep_line at T = 0 / 31, ohm | 240.4 / 337.8 | 265.7 / 340.6 | 212.8 / 331.3 |
| legs' conductance at T = 0 / 31 vs T = 15, % | +23.5 / -24.9 | +17.3 / -18.3 | +30.5 / -32.2 |
| worst trim step, % | 1.54 | 1.02 | 2.24 |
| non-monotonic steps | 0 | 0 | 0 |

The trim span follows rsil over the corners, because the trim legs are not scaled by the
code. It is +-17..18% at ss and +-31% at ff. The specification's DC target is reached at
every corner with codes 7..22 of 0..31.

Skew, edges, echo and power: schematic, benches/drv_skew.sp. The bench uses the real
predrv, drv_sst, pad_io, channel (far pad 200 fF, far end parked low through 50 ohm),
predrv_rep, drv_rep, rep_line with its rep_line_fit, hybrid, and a stand-in for the slicer
inputs. The inputs come from stand-in MUX inverters (4u/2u) with 35 ps bench edges. The skew
is the 50% crossing time of each contribution at sum, each normalised between its value
just before the edge and 600 ps after the bench input edge. The gate edges are 10-90% on
the base leg's gates.

| figure | tt_1v20_25c | ss_1v14_125c | ff_1v26_m40c | limit |
|---|---|---|---|---|
| skew_rise_ps (pad rise - rep fall) | 38.6 | 46.7 | 0.1 | <= 2 |
| skew_fall_ps (pad fall - rep rise) | -30.9 | -42.2 | -27.8 | <= 2 |
| gate_edge_10_90_max_ps | 59.4 | 84.4 | 45.1 | <= 40 |
| pad 20-80% rise / fall, ps | 111.5 / 65.9 | 46.3 / 83.3 | 40.6 / 53.6 | |
| rep 20-80% fall / rise, ps | 100.3 / 83.8 | 101.8 / 82.8 | 103.2 / 92.5 | |
| own-echo DC at sum (own high - low), mV | 10.6 | 12.9 | 11.2 | |
| own-echo glitch at sum, rise / fall, mV | 80.7 / 101.7 | 126.4 / 122.1 | 52.1 / 92.8 | |
| power, predrivers (both), mW | 2.19 | 2.35 | 2.04 | |
| power, drv_sst, mW | 6.58 | 5.15 | 7.67 | |
| power, drv_rep + rep_line, mW | 1.99 | 1.80 | 2.22 | |
| power, total, mW | 10.76 | 9.30 | 11.93 | |

Power is the mean over 24 PRBS7 bits at 2.4 Gb/s (14 ones), with the far end parked low.
With the far end parked low, the driver draws VDD/(~100 ohm) whenever the own bit is 1. A
far end sending independent PRBS would draw that current on about half as many bits, so
this driver figure is an upper bound for the budget's case. This has not been simulated.

## Not met, not run

- **Skew (R7) is not met**: 28..47 ps against 2 ps. The gate timings in the same runs locate
  most of it. The pull-up-on path (in rising: NOR's stacked PMOS, then the NMOS of gp's
  inverter) is 30..50 ps slower than the pull-down-on path (NAND's stacked NMOS, then the
  PMOS of gn's inverter). The pad's rising edge runs the first path and the replica's
  complementary falling edge runs the second. A second cause is that rep's edges are slower
  than the pad's (20-80% ~100 ps against 40..110 ps). The minimum-width, 4x-long rsil of the
  replica's small legs put ~4x their quarter share of capacitance on rep, and no rep_line cap
  has been trimmed for it. Next steps: (1) balance the two predriver paths, using a small
  predrv-only bench at each corner (wider NOR PMOS and gp-inverter NMOS); (2) make the rsil
  scale exactly (main legs >= 2 um wide, so every replica rsil is exactly 1/4 wide), or
  measure rep's excess capacitance and move it to pad; (3) then, if needed, the plan's
  switched-load trim on predrv_rep.
- **Gate edges are not met**: 45..84 ps (10-90%) against 40 ps. The predriver was doubled
  once (final inverters 1/6 and 1/2 of the switch width) and is still short. The path delay
  from the bench edge to the gates is ~300 ps.
- The own-echo glitch (52..126 mV) comes mostly from the skew above. The DC echo (10..13 mV)
  was measured with the nominal trim from benches/rep_line.sp, not with a trim searched on
  this bench.
- Power is above the plan's budgets: predrivers 2.2 mW against 1.5 mW, which also covers the
  MUX and latches; driver 6.6 mW with the far end parked low, against 5.0 mW.
- No mismatch run. No rsil electromigration rule was checked: the kit's tech file lists
  2 mA/um for rsil, and the design keeps ~1.2 mA/um at tt.
