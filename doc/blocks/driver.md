# Transmit driver family: predrv, drv_sst, predrv_rep, drv_rep, rep_line

All figures are from the schematic (hand-written SPICE, kit devices, estimated wire
loads), run with `python3 benches/run_block.py BENCH --corner CORNER`. Nothing here
is extracted.

## Function

- **drv_sst** (`gp0..gp6 gn0..gn6 pad vdd vss`): segmented SST driver. Pull-up and pull-down
  each have a base leg (index 6, 10 mS) and six binary legs (index 0..5, 0.45 mS x 2^i).
  A leg is a switch at the supply (PMOS or NMOS, about 20% of the leg's resistance) and an
  rsil resistor at the pad (80%). rsil is at least 2 um wide (legs 0..3 at 2 um, 4/5/base at
  2.88/5.76/4 um, ~1.2 mA/um on the wide legs at VDD/2), so that drv_rep's copy of every leg is
  exactly 1/4 as wide at the same length (4x R, 1/4 C).
- **predrv** (`in pu0..pu5 pd0..pd5 gp0..gp6 gn0..gn6 vdd vss`): in -> I0 -> I1 -> b (= in), then
  per leg: x_i = NAND(b, pu_i) -> inverter -> gp_i (= NAND(in, pu_i)), and y_i = NOR(b, not pd_i)
  -> inverter -> gn_i (= NOR(in, not pd_i)). The code drives a static footer/header 3x the
  switching device, and a minimum keeper that holds a disabled leg off. The gating is at the
  smallest per-leg stage, so a disabled leg toggles only its gating gate's input. The base leg
  uses the same cells with its code tied on. Matched paths (R7): the pad's rise (MUX out rising,
  then I0 N, I1 P, x N, z P, gp N) and the replica's fall (outb falling, then I0 P, I1 N, y P,
  w N, gn P) each have three NMOS- and three PMOS-driven stages. The balance at tt is set by
  the gating gate's strength (weakened, factors 0.535 gp side / 0.65 gn side) and the gp side's
  gating PMOS:NMOS ratio (1.14). Devices use multiples of 4 fingers, with junctions given per
  width, so that the quarter copy is exact.
- **drv_rep / predrv_rep**: the same cells at 1/4 width (same finger width, 1/4 of the
  fingers), rsil 1/4 wide at the same length (1.5% longer, for exactly 4x R). predrv_rep's input
  inverter stays full size, and its dummy makes the MUX's out and outb loads equal. Fixed-sizing
  trim (no new ports): I1 2.5x, gp-side leg cells 2.2x, gn-side 2.0x the quarter, and the
  gating gate not weakened. At exact quarter scale the replica reached sum 20..40 ps late.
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
| predrv | 128 | 0 | 15 estimated wire C |
| predrv_rep | 130 | 0 | 15 estimated wire C |
| drv_sst | 14 | 14 | |
| drv_rep | 14 | 14 | |
| rep_line | 24 | 12 | 1 cap_cmim, 1 estimated wire C; plus rep_line_fit (generated: 2 rppd, 1 cap_cmim) |
| total | 310 | 40 | |

## Figures

All figures below come from the second pass: the schematic, run with benches/run_block.py.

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

rep_line: schematic, benches/rep_line.sp (circuit unchanged in this pass; rerun). rep is held
at VDD/2 and pu is at the corner's nominal code. The target is 4*Zin(0) = 278.6 ohm (from
rep_line_fit's header).

| figure | tt_1v20_25c | ss_1v14_125c | ff_1v26_m40c |
|---|---|---|---|
| nominal trim code T | 16 | 7 | 22 |
| r_rep_line at nominal T, ohm | 278.6 | 278.4 | 279.0 |
| R_legs (b to VDD) at nominal T, ohm | 189.3 | 184.6 | 194.3 |
| r_rep_line at T = 0 / 31, ohm | 240.4 / 337.8 | 265.7 / 340.6 | 212.8 / 331.3 |
| legs' conductance at T = 0 / 31 vs T = 15, % | +23.5 / -24.9 | +17.3 / -18.3 | +30.5 / -32.2 |
| worst trim step, % | 1.54 | 1.02 | 2.24 |
| non-monotonic steps | 0 | 0 | 0 |

Skew, edges, echo and power: schematic, benches/drv_skew.sp. The bench uses the real
predrv, drv_sst, pad_io, channel (far pad 200 fF, far end parked low through 50 ohm),
predrv_rep, drv_rep, rep_line with its rep_line_fit, hybrid, and a stand-in for the slicer
inputs. The inputs come from stand-in MUX inverters (4u/2u) with 35 ps bench edges. The skew
is the 50% crossing time of each contribution at sum, each normalised between its value
just before the edge and 600 ps after the bench input edge. The gate edges are 10-90% on
the base leg's gates (both predrivers, both edges). Codes: pu/pd/trim tt 21/23/16,
ss 42/44/7, ff 8/10/22.

| figure | tt_1v20_25c | ss_1v14_125c | ff_1v26_m40c | limit |
|---|---|---|---|---|
| skew_rise_ps (pad rise - rep fall) | 0.3 | 13.3 | -4.2 | <= 2 |
| skew_fall_ps (pad fall - rep rise) | -1.5 | 0.9 | -5.7 | <= 2 |
| gate_edge_10_90_max_ps | 39.5 | 54.6 | 29.9 | <= 40 |
| pad 20-80% rise / fall, ps | 49.4 / 68.5 | 44.0 / 78.4 | 53.8 / 64.9 | |
| rep 20-80% fall / rise, ps | 91.6 / 86.0 | 85.4 / 81.8 | 97.7 / 92.7 | |
| own-echo DC at sum (own high - low), mV | 8.0 | 10.1 | 11.9 | |
| own-echo glitch at sum, rise / fall, mV | 27.9 / 34.7 | 51.5 / 29.9 | 23.9 / 41.8 | |
| power, predrivers (both), mW | 2.12 | 2.59 | 1.80 | |
| power, drv_sst, mW | 7.36 | 6.62 | 8.14 | |
| power, drv_rep + rep_line, mW | 2.05 | 1.84 | 2.25 | |
| power, total, mW | 11.53 | 11.06 | 12.18 | |
| bench CPU time, s | 244 | 259 | 242 | |

Power is the mean over 24 PRBS7 bits at 2.4 Gb/s (14 ones), with the far end parked low.
With the far end parked low, the driver draws VDD/(~100 ohm) whenever the own bit is 1. A
far end sending independent PRBS would draw that current on about half as many bits, so
this driver figure is an upper bound for the budget's case. This has not been simulated.
The driver's power rose from 6.6 to 7.4 mW at tt. Part of this is the wider rsil's
capacitance, now ~2.5x the first pass's at the pad. Part is the pd code moving from 22 to 23.
The two parts were not separated.

## Not met, not run

- **Skew (R7) is met at tt only.** At tt it is 0.3 / -1.5 ps. At ss it is 13.3 / 0.9 ps, and
  ff -4.2 / -5.7 ps. The balance is
  set at tt by sizing: predrv's gating gate is weakened, and predrv_rep's stages are
  2..2.5x the quarter. So the two paths no longer have equal delay stage for stage, and the
  NMOS/PMOS shift with temperature and supply no longer cancels. At exact quarter scale the
  replica reached sum 20..40 ps late. The cause of this lag was not found, so the fixed sizing
  stands in for it (failures). Next step: find the lag, comparing predrv_rep against a
  quarter-scaled predrv in isolation and rep_line_fit against the line's step response. Then
  return predrv_rep to exact scale, and balance with equal-delay stages rather than a weakened
  gating gate. A switched-load trim on predrv_rep would need code ports (none added; the
  plan's ports would have to grow first).
- **Gate edges are met at tt and ff, not at ss.** tt gives 39.5 ps, ss 54.6 ps and ff 29.9 ps (10-90%, limit 40).
  The final inverters would need ~1.4x for ss, which costs power.
- **Power is not met.** Predrivers: 2.1 mW at tt (first pass 2.2 mW), against 1.5 mW shared with the
  MUX and latches. The switch gates themselves (~440 um PMOS and ~130 um NMOS in drv_sst, half
  enabled at the nominal codes), edges <= 40 ps and the replica trim leave no room for this. The
  budget row needs revisiting, or the switch at 25% of the leg (the allowed maximum) would cut the gate
  load ~20%. Driver 7.4 mW at tt with the far end parked low (upper bound, see above), against 5.0 mW.
- The own-echo glitch at tt dropped from 81 / 102 mV to 28 / 35 mV with the skew. What remains
  is the edge-shape mismatch between pad and rep: rep's 20-80% edges are ~90 ps against the
  pad's 50..70 ps, and rep_line_fit's fit error is 9.4%. The DC echo (8..10 mV) was measured
  with the nominal trim from benches/rep_line.sp, not with a trim searched on this bench.
- The sizing was tuned with a scratch copy of this bench (copies M and R only, 2.6 ns), which
  is not in the tree. No mismatch run. No rsil electromigration rule was checked: the kit's
  tech file lists 2 mA/um for rsil, and the wide legs keep ~1.2 mA/um at tt; the 2 um legs 0..3
  carry less.
