# The lane model: summing node, slicers and ZQ comparator

The model is Python (model/params.py, model/lane_model.py, model/stateye.py,
model/stated.py, model/extract.py, with the channel of model/channel.py). It simulates
no transistor: its parameters come from block simulations, and every figure it gives is
a **model** figure. Each figure on this page names the run that made it and says
whether it comes from the model or the schematic. Nothing here is extracted from layout.

## 1. What the model is for

The model stands in for the analog lane wherever a transistor run would be too slow.
It has three users:

- **The logic.** The logic bench and the training runner (benches/logic.py,
  benches/train.py; tb/test_lane_logic.py in Icarus and cocotb) call
  `LaneModel.rx_word` once per RX word and `LaneModel.zq_compare` on each zq_clk edge.
  The logic therefore calibrates and trains against the model: the ZQ codes, the echo
  trim, the four references, the delay code and the word rotation (The logic:
  registers, sequencer, TX and RX words, sections 4 to 6). `LaneModel.optimum()`
  gives the codes that an ideal calibration and training would reach, and the logic
  bench checks the trained codes against them.
- **The statistical eye.** model/stateye.py builds the eye at each slicer's sampling
  instant for 1e-12, with 4 ps rms random jitter and 3 mV rms noise, as the
  specification states (Binding rows: estimated eye width at 1e-12 >= 0.25 UI, model).
  The blocks bench (benches/blocks.py) prints `model_eye_width_ui` and
  `model_eye_height_mv` at each corner. It does so for the codes that the logic found
  on that corner's model and at the model's worst TX phase.
- **Model against transistors (model_agreement).** The specification holds the model's
  eye height at the summing node within 20 % of the transistors' at every corner. The
  architecture's Model section says how: the model is evaluated at exactly the lane
  run's TX phase, bits and sampling instants. `LaneModel.sum_at` does that evaluation,
  and benches/lane.py writes what it needs (lane_model_inputs.json: TX phase, far and
  near bits, launch and sampling instants, labels, the transistor eye height and level)
  and prints `model_eye_height_mv` and `model_agreement_pct` from them.

The model also names the **worst TX phase**, the near TX clock phase that puts the
largest own-echo residue on the sampling instants (section 3.5). In the architecture
(Model), the lane and echo benches run at that phase (benches/lane.py's lane_codes, from
benches/training.py), and print the model's own-echo residue there, far end low and high
(`model_echo_low_mv`, `model_echo_high_mv`). The phase and the residue come from the four
own steps (2.1): rise and fall, far end parked low and high.

## 2. The parameter set

One parameter set describes one corner. It is a JSON-able dict that model/params.py
checks (`validate`): every field must be present, no unknown field is allowed, every
number must be finite, resistances must be positive, the code tables must be monotonic,
`ui_s` must be the lane's UI, the steps must start at 0 V and reach 4 UI, the far step
must settle away from 0 V, a rise and a fall at one far level must settle to opposite
values (within 2 mV and a fifth of the larger), and every sampling instant must lie in
[0, 4 UI). `load`
fails on a missing file or one that is not JSON.

### 2.1 Time and sign conventions

- **t = 0** is a bit boundary of the far bench's source. Far bit n starts at n·UI at
  the far source (benches/lane.py's T0), and t = 0 is the start of the source's 30 ps
  edge, not its 50 % point. The forwarded clock's edges line up with the far data at the
  far source.
- **Sampling instants** `t_sample_s[c][k]` give slicer k's instant at delay code c:
  the slicer clock's 50 % rise plus `slicer_delay_s`, in that frame, modulo 4 UI. The
  model unwraps them so that they grow with the code and slicer k sits k·UI after
  slicer 0. `far_phase_s` (the clock path against the far data) adds to every instant,
  so a positive value samples later.
- **Near TX phase**: near bit m is launched by the rising MUX phase clock at
  `tx_phase_s + m·UI` (benches/lane.py's tx bench). As for the far source, a phase
  clock's time is the start of its bench source's 30 ps edge.
- **far_step_v** is sum's response to the far source stepping 0 -> VDD at t = 0, with
  the near driver parked low. The four **own steps** are sum's response to the near bit
  stepping 0 -> 1 (`own_rise_*`) or 1 -> 0 (`own_fall_*`), launched by the rising MUX
  phase clock at t = 0, with the far end parked low (`*_lo_v`) or high (`*_hi_v`). Each
  is the own-echo residue after the replica, including the pad-vs-rep glitch of that
  edge at that far level (the pad's own edge moves with the far end's level: Design
  review, Review of the drawn lane, E1), at the codes named in `run`. A fall is stored as simulated: it settles
  to minus the rise's DC.
- **Slicer offset**: slicer k decides 1 when `v_sum + slicer_offset_v[k] > vref_v[ref_k]`.
  Its threshold on sum is therefore `vref - offset`. The slicer_ofs deck's own comment
  calls the same quantity with the opposite sign ("offset is -x_k"). The value stored is
  +x_k, the reference excess at the turn, which is the model's sign.
- **ZQ offset**: `zq_offset_v` adds to the pin (or pd node) voltage with swap = 0. The
  comparator decides 1 when `v - VDD/2 + zq_offset_v > 0`. With swap = 1 the offset
  keeps its sign on the swapped comparison: it decides 1 when
  `-(v - VDD/2) + zq_offset_v > 0`.
- **Codes**: `pu`, `pd` and `ref` run 0..63 and `trim` 0..31; bit 0 is the LSB. Driver,
  replica and ZQ resistances fall as the code rises. `g_trim_s` falls as the trim rises
  (trim up: rep_line's DC resistance up). `vref_v` rises with the code.
- **r_scale** (a model attribute, not a field) multiplies every rsil leg: driver,
  replica, the rep_line legs and the ZQ copies. It does not touch the hybrid, the fitted
  part of rep_line or the line. The logic bench ramps it for the temperature-drift case
  (R4). It is 1 at the parameter set's own corner.

### 2.2 Fields

The fields, their meaning and unit, and the deck under benches/model/ that makes each
one at the corner (model/extract.py runs the decks and reads their tables) are these.

| field | meaning | unit | from |
|---|---|---|---|
| corner, vdd, temp | the corner's name, supply and temperature | -, V, deg C | the corner (benches/spice.py) |
| ui_s | the lane's UI, 416.667e-12 | s | constant |
| run | text: what made the numbers (decks, codes, corner, schematic or not) | - | extract.py |
| r_pu_ohm[64], r_pd_ohm[64] | drv_sst's output resistance by code, with its predrv, pad held at VDD/2 | ohm | drv_r.sp |
| r_rep_pu_ohm[64], r_rep_pd_ohm[64] | drv_rep's (quarter scale) by code, with predrv_rep, rep held at VDD/2 | ohm | drv_r.sp |
| r_zq_pu_ohm[64], r_zq_pd_ohm[64] | zq_rep's pull-up copy and pull-down copy by code, pins held at VDD/2 | ohm | zq_r.sp |
| r_bench_ohm | ZQ bench resistor, 200 ohm (50 ohm at quarter scale) | ohm | constant in extract.py |
| zq_offset_v | zq_cmp's offset, sense of swap = 0, at VDD/2 | V | zq_ofs.sp |
| g_leg_s[64] | rep_line: conductance from node b to vdd of the legs at pu code, every trim leg off | S | dc.sp |
| g_trim_s[32] | rep_line: the trim legs' added conductance at trim T, pu at the nominal code; 0 at T = 31 | S | dc.sp |
| r_fit_dc_ohm | rep_line_fit's DC resistance (rep to b) | ohm | dc.sp |
| r_p_ohm, r_r_ohm | hybrid arms pad -> sum and rep -> sum | ohm | dc.sp |
| r_line_dc_ohm | the channel's DC series resistance; the far source is 50 ohm (constant R_FAR) | ohm | dc.sp |
| vref_v[64] | refgen's output by code | V | ref.sp |
| slicer_offset_v[4] | each slicer's systematic offset at sum's common mode 0.625 VDD (sign in 2.1) | V | slicer_ofs.sp |
| slicer_delay_s | sampling instant after the slicer clock's 50 % rise | s | slicer_ap.sp |
| t_sample_s[16][4] | sampling instant of slicer k at delay code c, frame of 2.1, modulo 4 UI | s | clk.sp (+ slicer_delay_s) |
| step_dt_s, far_step_v[N] | the far step at sum on a uniform grid from t = 0 (2.1) | s, V | step.sp |
| own_rise_lo_v[N], own_fall_lo_v[N], own_rise_hi_v[N], own_fall_hi_v[N] | the four own steps on the same grid (2.1) | V | step.sp, one run with the far step |

### 2.3 The decks

The decks are plain ngspice decks with the corner's header and the cells' netlist, and
`@NAME@` tokens that extract.py fills (a token left unfilled is an error). Each runs
its blocks as transistors. The table says what stands around them and what is read.

| deck | circuit and stimulus | read |
|---|---|---|
| drv_r.sp | predrv + drv_sst and predrv_rep + drv_rep, pull-up copy (in high, pd code 0) and pull-down copy (in low, pu code 0); inputs from stand-in MUX inverters; the code swept 0..63 in half steps, decoded to six bits | R = V/I at whole codes, the decode checked |
| dc.sp | rep_line with its legs over pu (trim legs off), and over trim at the nominal pu; hybrid with pad at VDD, rep at 0, sum held at VDD/2; channel with 100 mV across, far end shorted | g_leg, r_fit, g_all by code; R_p, R_r, R_line at the operating point |
| ref.sp | refgen with output k at code 16k + c, c swept 0..15 | one table of 16 codes, four outputs |
| slicer_ap.sp | 12 ckbuf + slicer_sa copies with a reference of 0.625 VDD; copy i sees an 80 mV step (from 50 ohm, 10 ps) at ts0 + i·dts; a coarse round (40 ps) and then a fine one (4 ps) | the step time where the decision turns from 1 to 0, less the clock's mean 50 % crossing |
| slicer_ofs.sp | the four slicers on one sum (1 kohm from 0.625 VDD, 15 fF of wire), each clocked through ckbuf 1 UI apart, reference k at cm + x_k through refgen's 2.5 kohm and 0.57 pF; six bisection rounds over +-32 mV | x_k at the turn, a 1 mV bracket; a bracket still at an end of the span is an error |
| clk.sp | the far clock (50 ohm, 200 fF, 30 ps edges) through channel_ck, pads, ckrx, ckdly, div2q, four ckbuf, the slicers, div2 and a latch of rx_lat4to8 as loads; the thermometer steps one unit every 6.5 UI on the running clock | each slicer's last settled edge per code; lost or extra divider edges are counted and must be 0 |
| step.sp | the near end as transistors (mux4_ea, predrv, drv_sst, predrv_rep, drv_rep, rep_line, pad_io, hybrid), a 16u/0.2u NMOS for the four slicers' input gates, the channel and the far bench (50 ohm, 200 fF); phase clocks from 50 ohm, data from 200 ohm; codes of the driver chain. One run of 40.5 UI, far end low at the start, each event on a rising ck0 (extract.py, STEP_EVENTS): own rise (12 UI), own fall (4 UI), far source 0 -> VDD with the near end low (12 UI), own rise (4 UI), own fall (4 UI) | v(sum) on a 1 ps grid after each event, less its value there and less what the earlier events still add (split_steps, below) |
| zq_r.sp | zq_rep with zq and zqm held at VDD/2, pu = pd swept 0..63 | R_pu from zq's current, R_pd from the difference of zq's and zqm's |
| zq_ofs.sp | eight zq_cmp copies (sel 0, swap 0), each pin at VDD/2 + v_i from 100 ohm through pad_io, clock from 200 ohm with 10 fF; rounds of 8 mV and then 1 mV | the pin level where q turns from 0 to 1; offset = -turn |

extract.py runs the decks in six independent chains, four ngspice runs at a time
(model/extract.py, JOBS): the driver chain (drv_r, then dc at the code nearest 50 ohm,
then the step run at that code and the trim that nulls the DC echo), the clock path (clk), the slicer offsets (six slicer_ofs rounds), the slicer
aperture (two slicer_ap rounds), ZQ (zq_r, two zq_ofs rounds) and the references (ref).
A chain that fails fails the set, after every chain has ended. The CPU figure of the
set (cpu_extract_s in the benches) is the sum of its ngspice runs' own CPU seconds,
each read from the run's process alone, so runs side by side don't mix. Nothing is
shared between benches or cached: each bench runs the whole set again.

The step run gives five steps in the CPU of about two and a half of the former 16.5 UI
runs. `split_steps` takes each event's record less its value at the event, less the
moves that the earlier events' steps still make over it. A step is held after its 12 UI
in the model, but in the run it goes on settling: past its end it is continued by a
power of time fitted to its last two UI (`continued`). The first own rise is recorded
12 UI; the other own steps are recorded 4 UI, and past that each takes the rise's tail
(mirrored for a fall). That tail is the line's linear settling after the edge; in four
separate 12 UI runs at tt (schematic, mux4_ea and predrv extracted, pu 21 pd 23 trim 16,
scratch runs of 2026-12-21 11:18 UTC) the four tails from 4 UI on agree within 0.4 mV
(7.3 to 7.8 mV from 4 to 12 UI), while in the first 3 UI the steps differ by up to
40 mV. Against those four runs the split gives each own step within 1.07 mV (rms 0.10 to
0.21 mV), the largest at the edge's peak, and the far step within 0.77 mV (rms 0.54)
of the clean-clone run's far step at the same codes. Its CPU is in 2.4.

### 2.4 Time steps

Each transient deck caps ngspice's step at what its reads need; the DC decks run
under KLU. Two caps stay where they were: a coarser step moved the figures that
training reads (the table's last column).

| deck | cap, ps (was) | solver | why this cap |
|---|---|---|---|
| step.sp | 10 (4) | KLU | the steps' largest change is 1.3 mV, on the far step's edge (284 ps); 0.1 mV rms |
| slicer_ap.sp | 4 (2) | KLU | the fine scan is 4 ps; the delay moved 0.04 ps at most |
| zq_ofs.sp | 10 (5) | KLU | q is read at the end, 1.1 ns after the clock; the offset did not move |
| clk.sp | 10 (10) | KLU | at 20 ps the sampling instants moved 4.9 to 9.6 ps at tt, and the trained codes with them |
| slicer_ofs.sp | 5 (5) | KLU | at 10 ps three offsets moved one 1 mV bracket at tt, and the trained trim and refs with them |
| drv_r.sp, dc.sp, zq_r.sp | DC | KLU (was Sparse) | every resistance and conductance as before, within 0.00001 ohm |
| ref.sp | DC | KLU | unchanged |

Before and after ran on the signoff netlists of build/nets/CORNER (mux4_ea and predrv
extracted, the rest schematic). The extraction ran one deck at a time, with the
committed model/extract.py, and training ran the logic of the same commit in Icarus.
Before: tt and ss 2026-12-20 23:40 UTC (training again at 23:52), ff 2026-12-21 00:02
UTC. After: tt 00:09, ss 00:13, ff 00:18 UTC. A tolerance is what a parameter may move
while the trained codes stay the same and the model eye stays within 0.01 UI and 2 mV.
model_eye_width needs 0.25 UI, and 0.76 to 0.79 UI is found.

| parameter (model, extracted + schematic blocks) | tolerance | tt before / after | ss before / after | ff before / after |
|---|---|---|---|---|
| r_pu, r_pd, r_rep_pu, r_rep_pd, r_zq_pu, r_zq_pd, all codes, largest change, ohm | 0.01 | 0.000006 | 0 | 0 |
| g_leg, g_trim, r_fit, R_p, R_r, R_line, vref, largest change | equal | 0 | 0 | 0 |
| slicer delay, ps | 1 | 38.00 / 38.01 | 57.07 / 57.10 | 27.17 / 27.13 |
| slicer offsets 0..3, mV | equal | -0.5 -1.5 -0.5 -0.5, equal | 1.5 1.5 2.5 1.5, equal | 3.5 5.5 5.5 5.5, equal |
| zq_cmp offset, mV | equal | -1.0 / -1.0 | 0.0 / 0.0 | 0.0 / 0.0 |
| sampling instants, 16 codes x 4, largest change, ps | 1 | 0.007 | 0.034 | 0.040 |
| far step, largest change / rms, mV | 2 / 0.5 | 1.21 / 0.09 | 1.12 / 0.08 | 1.28 / 0.10 |
| own step, largest change / rms, mV | 2 / 0.5 | 0.87 / 0.06 | 0.58 / 0.05 | 0.57 / 0.04 |
| far step final, mV | 0.1 | 244.22 / 244.22 | 232.18 / 232.18 | 258.51 / 258.51 |
| own step largest magnitude, mV | 1 | 27.14 / 26.83 | 12.84 / 12.83 | 29.68 / 29.73 |
| divider edge errors; start drift, ps | equal; 0.1 | 0; 0.10 / 0.10 | 0; 0.23 / 0.23 | 0; 0.58 / 0.58 |
| trained pu, pd, trim | equal | 21, 22, 16 both | 42, 44, 7 both | 8, 10, 23 both |
| trained refs; delay code | equal | 27 27 28 28; 0 both | 27 28 28 28; 5 both | 28 28 29 29; 8 both |
| model eye width, UI | 0.01 | 0.7584 / 0.7584 | 0.7824 / 0.7824 | 0.7872 / 0.7896 |
| model eye height, mV | 2 | 126.35 / 127.06 | 120.01 / 120.48 | 114.13 / 113.98 |
| training margin, mV | 1 | 100.83 / 100.86 | 83.77 / 83.73 | 88.66 / 88.70 |
| extraction CPU s (ngspice, one thread) | | 362 / 247 | 361 / 252 | 359 / 259 |

CPU s by deck, before / after. The runs shared the machine with other ngspice runs.
clk.sp and slicer_ofs.sp did not change, and their CPU moved by up to 23 %: that is the
noise of the load, not of the decks.

| deck | tt | ss | ff |
|---|---|---|---|
| step.sp (far and own) | 120 / 63 | 121 / 57 | 118 / 61 |
| clk.sp (unchanged) | 100 / 78 | 97 / 84 | 101 / 95 |
| drv_r.sp | 61 / 41 | 60 / 44 | 60 / 42 |
| slicer_ofs.sp, 6 rounds (unchanged) | 45 / 38 | 45 / 40 | 43 / 37 |
| slicer_ap.sp, 2 rounds | 16 / 11 | 17 / 12 | 17 / 9 |
| zq_ofs.sp, 2 rounds | 10 / 7 | 11 / 6 | 10 / 6 |
| dc.sp, ref.sp, zq_r.sp | 10 / 9 | 9 / 9 | 12 / 8 |

The step run of four own steps (2.3) replaced the far and own runs on 2026-12-21. Its CPU
at tt, measured beside the runs it replaced on the same loaded machine (signoff
netlists of the clean-clone CI run of d0234eb, mux4_ea and predrv extracted, pu 21 pd 23
trim 16): the former own run 26.8 to 32.9 CPU s (four 16.5 UI runs, one for each own
step), so the former far and own pair about 60 s; the step run 75.5 to 79.0 s (40.5 UI).
Four own steps and the far step cost 1.3 times the former pair, the own steps alone
(less one 16.5 UI far run) 1.5 to 1.6 times the former own run. In the extraction at each
corner (6.3): tt 75.5, ss 76.7, ff 78.5 CPU s for step.sp, 297 / 300 / 306 CPU s for the
set.

#### Sources without breakpoints (tried 2026-12-21, not kept)

A PULSE or PWL source sets a breakpoint at each corner, and ngspice restarts with a
small step after each. The lane's and echo benches' decks lost 41 to 45 % of their
transient CPU by writing their sources as B sources of the same corners (clamped ramps).
clk.sp, step.sp, slicer_ofs.sp and slicer_ap.sp were tried the same way (a periodic
clock as a B source with floor() for its phase in the period; the same levels, times and
30 / 50 / 10 ps edges) and stay as they were. At these caps the runs are bound by the
cap, not by the breakpoints: in the B decks of clk.sp, step.sp and slicer_ofs.sp 97 to
100 % of the steps are at the cap, and the PULSE and PWL corners add only 6 to 23 % of
the points. At the same cap a B source is mostly further from a quarter-cap run than the
PULSE or PWL deck (clk.sp at every corner): the steps no longer land on its corners,
which the breakpoints hit. So the points saved must be spent again on a finer cap. Not
one version was both cheaper and at least as close to the reference, and several moved a
trained code.

Runs: schematic, mux4_ea and predrv extracted (signoff's netlists: the cells.spice of
the blocks run of 2026-12-21 20:06 UTC, the same at every corner, with each corner's
header). Baseline (committed decks): benches/blocks.py's model and training alone, no
block decks, three block runs at a time. ss ran at 21:01 UTC, tt at 21:04 and ff at
21:05. Its tt figures equal that signoff run's. The single decks ran by hand in copies
of those run folders, three at a time, from 21:07 to 21:34 UTC. The load average was 4
to 12, from other benches on the machine. The reference is the committed deck with its
cap at a quarter: 2.5 ps for clk.sp and step.sp, 1.25 ps for slicer_ofs.sp, 1 ps for
slicer_ap.sp.

Points are the run's time points, which the load doesn't move. CPU s is ngspice's own
CPU. "off" is the distance from the reference: the sampling instants' largest (rms)
in ps, and the far and own steps' largest (rms) in mV. Each column gives tt / ss / ff.

| deck and version | points | CPU s | off the reference |
|---|---|---|---|
| clk.sp committed, PULSE + PWL, 10 ps | 6382 / 6388 / 6377 | 34.6 / 38.4 / 39.8 | 4.29 (3.53) / 2.72 (2.23) / 6.22 (5.03) |
| clk.sp B, 10 ps | 5442 / 5442 / 5445 | 31.9 / 37.7 / 35.4 | 4.40 (3.79) / 3.08 (2.58) / 6.78 (5.61) |
| clk.sp B, 9 ps | 6045 | 34.9 / 37.4 / 37.5 | 3.70 (3.05) / 2.86 (2.10) / 5.54 (4.66) |
| clk.sp B, 8 ps | 6800 | 39.1 / 38.1 / 39.3 | 2.75 (2.31) / 1.89 (1.59) / 4.10 (3.48) |
| clk.sp B, 5 ps | 10875 | 59.2 / 51.0 / 58.6 | 0.89 (0.76) / 0.62 (0.53) / 1.28 (1.10) |
| clk.sp reference, 2.5 ps | 22646 | 98.1 / 108.4 / 103.0 | |
| step.sp committed, 10 ps | 2097 / 2092 / 2095 | 40.3 / 46.2 / 59.7 | far 1.36 (0.10) / 1.30 (0.10) / 1.46 (0.11); own 1.09 (0.10) / 1.30 (0.09) / 1.48 (0.16) |
| step.sp B, 10 ps | 1706 / 1703 / 1705 | 35.4 / 38.7 / 49.2 | far 1.38 (0.11) / 1.18 (0.10) / 1.66 (0.13); own 0.98 (0.09) / 1.61 (0.10) / 1.57 (0.15) |
| step.sp B, far step PWL, 10 ps | 1713 / 1712 / 1712 | 33.3 / 35.4 / 44.5 | far 1.24 (0.10) / 1.32 (0.10) / 1.34 (0.11); own 0.98 (0.08) / 1.61 (0.10) / 1.57 (0.14) |
| step.sp B, far step PWL, 9 ps | 1898 / 1897 / 1901 | 45.0 / 39.7 / 47.6 | far 1.26 (0.10) / 1.22 (0.10) / 1.34 (0.11); own 0.76 (0.07) / 1.34 (0.08) / 1.29 (0.13) |
| step.sp B, far step PWL, 8 ps | 2131 / 2131 / 2133 | 46.1 / 45.3 / 51.0 | far 0.94 (0.07) / 0.93 (0.07) / 0.99 (0.07); own 0.59 (0.05) / 1.03 (0.06) / 1.00 (0.09) |
| step.sp data B only, 10 ps | 1998 / 1996 / 1998 | 46.6 / 46.9 / 55.9 | far as committed; own 0.89 (0.08) / 1.35 (0.10) / 1.52 (0.16) |
| step.sp B, 5 ps | 3386 / 3386 / 3387 | 72.5 / 64.8 / 65.8 | far 0.33 (0.02) / 0.26 (0.02) / 0.40 (0.03); own 0.22 (0.02) / 0.39 (0.02) / 0.42 (0.02) |
| step.sp reference, 2.5 ps | 7131 | 114.3 / 139.5 / 137.2 | |
| slicer_ofs.sp committed, 5 ps, 6 rounds | 1705 a round (tt) | 23.0 / 21.6 / 19.4 | offsets, mV: -0.5 -1.5 -0.5 -0.5 / 1.5 1.5 2.5 1.5 / 3.5 5.5 5.5 5.5 |
| slicer_ofs.sp B, 5 ps | 1608 a round (tt) | 23.4 / 20.8 / 17.2 | -0.5 -0.5 -0.5 -0.5 / as committed / as committed |
| slicer_ofs.sp reference, 1.25 ps | 6505 a round (tt) | 62.5 / 64.3 / 61.4 | -0.5 -0.5 0.5 -0.5 / 1.5 1.5 1.5 2.5 / 5.5 5.5 3.5 4.5 |
| slicer_ap.sp committed, 4 ps, 2 rounds | | 4.36 / 4.74 / 4.64 | delay, ps: 38.011 / 57.100 / 27.132; 0.009 / 0.040 / 0.044 off |
| slicer_ap.sp B, 4 ps | | 3.93 / 4.03 / 3.75 | 37.893 / 56.986 / 27.055; 0.109 / 0.074 / 0.121 off |
| slicer_ap.sp reference, 1 ps | | 9.9 / 9.7 / 9.7 | 38.002 / 57.060 / 27.176 |

The trained codes on these records come from each corner's baseline parameter set with
t_sample_s (clk.sp), the five step records (step.sp) or the slicer delay with every
sampling instant moved by its change (slicer_ap.sp) replaced by the trial run's. The set
is then trained by the logic in Icarus (benches/train.py), and its eye comes from
model/stateye.py at the model's worst TX phase. Every other parameter is the baseline's,
since the other decks did not change. Swapping in the committed decks' own trial runs
gives back the baseline's figures exactly. pu, pd and trim did not move in any set.

| parameter set | tt: delay; refs; eye UI / mV; margin mV | ss | ff |
|---|---|---|---|
| committed (baseline) | 9; 28 27 28 28; 0.7680 / 139.44; 93.02 | 5; 27 27 27 28; 0.7344 / 117.78; 76.79 | 11; 29 28 28 28; 0.7632 / 149.44; 91.36 |
| reference, both decks | 9; 28 27 **27** 28; 0.7704 / 138.75; 92.99 | **4**; 0.7536 / 107.26; 71.21 | **9**; 0.7800 / 138.14; 94.91 |
| clk.sp B 10 ps | 9; 0.7680 / 139.43; 93.01 | 5; 0.7368 / 117.78; 76.78 | **9**; 0.7800 / 139.55; 95.50 |
| step.sp B 10 ps | 9; 0.7704 / 139.45; 93.02 | 5; 0.7344 / 117.84; 76.86 | 11; 0.7656 / 149.30; 91.38 |
| step.sp B, far step PWL, 10 ps | **0**; 0.7656 / 141.84; 94.14 | 5; 0.7344 / 117.84; 76.85 | 11; 0.7656 / 149.22; 91.32 |
| clk.sp B 9 ps | **0**; 0.7632 / 141.79; 93.97 | 5; 0.7344 / 117.67; 76.84 | 11; 0.7632 / 149.29; 91.40 |
| step.sp data B only, 10 ps | 9; 0.7680 / 139.64; 93.06 | 5; 0.7320 / 117.88; 76.78 | 11; 0.7632 / 149.40; 91.36 |
| both decks B 5 ps | **0**; 0.7656 / 141.62; 93.35 | **4**; 0.7536 / 107.39; 71.40 | **9**; 0.7800 / 138.40; 95.04 |
| slicer_ap.sp B 4 ps (delay and instants moved) | 9; 0.7680 / 139.43; 93.01 | 5; 0.7344 / 117.77; 76.80 | 11; 0.7632 / 149.43; 91.37 |

Refs are as committed where not given; a moved code is in bold. At tt the model's eye is
flat in the delay code: the reference's clk records alone, or its step records alone,
train delay 0, while both together train 9, 0.005 UI and 3 mV apart. What decides:
clk.sp B at 10 ps is further from the reference than the committed deck at every corner
and moves ff's delay code. step.sp B at 10 ps keeps every code, but at ss (own) and ff
(far and own) it is further from the reference than the committed deck. The cheaper
step.sp versions that are closer at tt move tt's delay code. slicer_ofs.sp saves 6 % of
the points (CPU +2 to -11 %, within the load's noise), and it moves slicer 1's offset at
tt by one bracket. slicer_ap.sp B at 4 ps keeps every code and saves 0.4 to 0.9 CPU s
(its three runs side by side), but its delay is 0.07 to 0.12 ps from the reference where
the committed deck's is 0.01 to 0.04.

The reference also shows the committed decks' own error at 10 ps. It is 2.7 to 6.2 ps in
the sampling instants and 1.3 to 1.5 mV in the steps. On the reference records the logic
trains delay 4 at ss (5 committed) and 9 at ff (11), with a model eye height of 107.26
and 138.14 mV against 117.78 and 149.44, and a training margin of 71.21 mV at ss against
76.79. The committed slicer_ofs.sp is one or two 1 mV brackets off its reference in two
or three slicers at each corner. B sources at 5 ps come within 1.3 ps and 0.5 mV of the
reference, and train the reference's codes at ss and ff (delay 0 at tt, where the eye is
flat). They cost 1.1 to 1.8 times the committed CPU for clk.sp and step.sp (1.6 to 1.7
times the points). This is recorded here and not changed: it moves trained codes, and it
raises CPU.

## 3. Equations

### 3.1 DC network

The DC network has three nodes: pad, rep and sum. The own bit o and the far level f
are 0 or 1, and s is r_scale.

```
pad:  (g_d + g_l + g_p) v_pad            - g_p v_sum  = g_d VDD o + g_l VDD f
rep:  (g_rd + g_rl + g_r) v_rep          - g_r v_sum  = g_rd VDD (1 - o) + g_rl VDD
sum:  - g_p v_pad - g_r v_rep + (g_p + g_r) v_sum     = 0

g_d   = 1 / (s r_pu[pu])        (o = 1)     1 / (s r_pd[pd])       (o = 0)
g_rd  = 1 / (s r_rep_pd[pd])    (o = 1)     1 / (s r_rep_pu[pu])   (o = 0)
g_l   = 1 / (r_line_dc + 50)
g_rl  = 1 / (r_fit_dc + s / (g_leg[pu] + g_trim[trim]))
g_p   = 1 / r_p                 g_r = 1 / r_r
```

The four solutions give sum at DC as `v00 + a·o + b·f + c·o·f`. Here a is the own
bit's DC residue at sum, b the far bit's swing there, and c the cross term (the own
driver's state moves the far bit's termination). The own-echo DC that the logic's
trim minimises is `max(|a|, |a + c|)`, the worse of the far end parked low and high.

### 3.2 Steps and superposition

The steps are reduced to shapes:

```
f(t)       = far_step_v(t) / far_step_v(end)                        far shape, 0 -> 1
t_far      = first t with f(t) >= 0.5                                  far edge reaches sum
t_own      = first t with |own_rise_lo_v(t)| >= 0.2 max |own_rise_lo_v|  own edge reaches sum
o_dc(t)    = 1 - exp(-(t - t_own) / 60 ps)   for t > t_own, else 0    own DC part, 0 -> 1
g_d,F(t)   = own_d_F(t) - own_d_F(end) · o_dc(t)                     glitch, settles to 0 V
             d = rise or fall, F = far end low or high: four glitches
```

The 60 ps is sum's RC (1 kohm x 60 fF), a stated constant. A step is 0 before t = 0 and
holds its last value after its end. A stream of bits x_n, with bit n launched at
t0 + n·UI, gives

```
X(T) = x_(n0-L) · x(end) + sum_(i=0..L-1) (x_(n0-i) - x_(n0-i-1)) · x(T - t0 - (n0-i)·UI)
n0   = floor((T - t0) / UI),      L = ceil(t_end / UI) + 1
```

Far bits use t0 = t_far0 (0 in the frame); near bits use t0 = tx_phase_s. The glitch is
not linear in the bits: each own transition takes the glitch of its direction and of the
far level at its edge,

```
G(T)  = sum_(i=0..L-1) g_(d_i, F_i)(T - t0 - (n0-i)·UI)      over the transitions of bit n0-i
d_i   = rise when x_(n0-i) - x_(n0-i-1) = 1, fall when it is -1 (no term when 0)
F_i   = the far bit n0 - i + k,   k = floor((tx_phase_s - t_far0 + t_own - t_far) / UI)
```

F_i is the far bit whose edge has reached sum (its 50 %) when the own edge does (t_own):
the far level the pad sees at the own edge. The step is chosen at the edge and kept: a far
transition during an own step's tail does not change its glitch; the own DC part still
follows the far level through the cross term c·O·F. The sum is

```
v_sum(T) = v00 + a·O(T) + b·F(T) + c·O(T)·F(T) + G(T)
```

where F comes from the far bits through f and O from the near bits through o_dc (in
volts, not scaled). The DC terms come from 3.1 at the codes in use, so a code change
moves the levels. The shapes are the ones simulated at the codes named in `run`.
`rx_word`, `sum_at` and the echo residue use the same G; a test holds rx_word's decisions
to sum_at's on a set whose four glitches flip decisions.

### 3.3 Slicer decisions and RX words

Slicer k samples at `t_k + 4·UI·m`, where t_k is its unwrapped instant at the delay
code plus `far_phase_s`. It decides

```
1  when  v_sum(t) + n > vref_v[ref_k] - slicer_offset_v[k],      n ~ N(0, noise_v) each decision
```

`rx_word(codes, far_mode, tx_word)` returns 16 decisions, bit 0 earliest; bit i comes
from slicer i mod 4, group i div 4. The streams run on across calls. The far end sends
PRBS7 (x^7 + x^6 + 1, seed 0x7F, benches/measure.py's), the training word 0x0F35 at
the model's rotation, or is parked high or low. A TX word reaches the line 32 bits
(two words) after `rx_word` is given it. The noise is drawn from a seeded generator
(seed 1 unless the caller gives another); noise_v is 3 mV rms unless the caller sets
another (the eye figures build the model with none and add their own, 3.7).

### 3.4 ZQ comparator

The comparator's input is

```
pull-up:    v = VDD · r_bench / (r_bench + s·r_zq_pu[pu])
pull-down:  v = VDD · s·r_zq_pd[pd] / (s·r_zq_pu[pu] + s·r_zq_pd[pd])
d = v - VDD/2 + n                     n ~ N(0, noise_v), 3 mV rms by default
q = [d + zq_offset_v > 0]   (swap 0)       q = [-d + zq_offset_v > 0]   (swap 1)
```

so a pair of decisions (swap 0, then swap 1) disagrees inside a band of width
2·|zq_offset_v| about the trip, and the logic reads that band as "keep the direction".
A target other than pull-up or pull-down, a code out of range, or a swap other than 0
or 1 raises an error.

### 3.5 Worst TX phase

The own contribution at launch-to-instant fraction φ (0 <= φ < UI), with the far end
parked at F (0 or 1), for the own bits b_(m-i) (i = 0 .. L, newest first) is

```
u_F,m(φ) = (a + c·F) · [ b_(m-L) + sum_(i<L) Δ_i · o_dc(φ + i·UI) ] + sum_(i<L) g_(d_i, F)(φ + i·UI)
Δ_i      = b_(m-i) - b_(m-i-1),     d_i its direction (no glitch when Δ_i = 0)
```

A rise and a fall differ, so this is not a sum of pulse cursors. The residue is half its
spread over the 127 shifts m of periodic PRBS7 own data, at each far level
(`echo_residues`), and the worse of the two:

```
r_F(φ) = ½ [ max_m u_F,m(φ) - min_m u_F,m(φ) ],      r(φ) = max_F r_F(φ)
```

The worst TX phase is the phase on 417 points across the UI (1.0 ps apart) with the
largest `max_k r((t_k - φ) mod UI)`; the first of equals wins (`pick_worst`).
`echo_at_phase` gives `max_k r_F((t_k - φ) mod UI)` for F low and high at one phase: the
lane and echo benches print it as `model_echo_low_mv` and `model_echo_high_mv`.

### 3.6 The optimum

`optimum()` gives the codes that an ideal calibration and training would reach,
noise-free. pu is the code nearest r_bench on the ZQ pull-up copy, pd the code nearest
that copy, and trim the code with the least echo DC (3.1). Each delay code is then
tried: each slicer's sum is taken over periodic far PRBS7 and own PRBS7 (seed 0x2D)
at the model's tx_phase_s, labelled by the far bit of the largest cursor. Each slicer
gets the reference code with the largest `min(lowest 1 - vref, vref - highest 0)`
(offset included). The delay with the largest smallest margin wins. The logic bench's
checks compare against these codes and this margin.

### 3.7 Statistical eye

For slicer k, the model takes times t over `t_k ± (UI + 9·4 ps + 2 ps)` on a 1 ps grid.
Its cursors there are

```
far bit n:  c_n(t) = b · [f(t - n·UI) - f(t - (n+1)·UI)]
own bit m:  d_m(t) = s(t - φ - m·UI) - s(t - φ - (m+1)·UI),      s = a·o_dc + ḡ
ḡ          = ¼ (g_rise,lo + g_rise,hi - g_fall,lo - g_fall,hi)       the glitches' common part
h_d,F      = g_d,F - (±1) ḡ                                         the rest (+ rise, - fall)
```

Here φ is the TX phase (by default the worst phase of 3.5 at these codes). The main
bit is the far bit with the largest cursor at t_k. The bits are taken as independent
and equiprobable, with v = v00 + sum of b_i·cursor_i + sum of each own edge's h + noise.
h ends within a few UI of its edge (`own_split` finds where it falls under 0.05 mV, and
refuses more than 5 UI; the extracted sets' h ends at 4 UI, where their own steps take
the one tail). In each UI of times t, the own bits of the edges whose h reaches t, the far
bits at those edges (3.2's k) and the main bit are enumerated (up to 2^12 patterns); every
other bit is a cursor. The voltage density given the main bit is built on a 0.5 mV grid
from its characteristic function

```
Φ(ω) = exp(-jω(v00 + ½ sum_i c_i)) · prod_i cos(ω c_i / 2) · exp(-(σω)² / 2) · E[exp(-jω u)]
σ = max(3 mV, 3 bins)        i over the cursors outside the patterns
u = the enumerated bits' sum (their cursors and h) in each pattern with the main bit 0 (or 1)
```

E[·] is taken over the patterns, each value split linearly between its two nearest bins.

The two densities are then averaged over a Gaussian sampling jitter of 4 ps rms (a
convolution along t). At the slicer's trained level `vref_v[ref_k] - slicer_offset_v[k]`:

```
BER(t) = ½ [ P(v < level | 1) + P(v > level | 0) ]
width  = the run of t holding t_k with BER <= 1e-12, in UI
height = v_1 - v_0,   ½ P(v < v_1 | 1) = 1e-12,   ½ P(v > v_0 | 0) = 1e-12   (at t_k)
```

`model_eye` gives each slicer's eye. It reports the width of the worst slicer (by width,
then height) and the least height of the four. An open region that reaches the end of
the time span is an error, not a width.

## 4. The stated parameter sets (model/stated.py)

The logic bench runs on three stated sets, "slow", "typical" and "fast", for
ss_1v14_125c, tt_1v20_25c and ff_1v26_m40c. They do not come from the extraction
decks. They are built from the first lane's block figures (schematic), taken from the
block pages, together with stated assumptions and the channel model of
model/channel.py. Each set's `run` field says so ("not a lane run"). For this page,
every number of 4.1 was compared with its page, and each one matches.

### 4.1 Block figures taken

The block figures taken into the sets (ss / tt / ff) and the page and bench that made
each are these. All of them are schematic.

| figure | ss / tt / ff | from |
|---|---|---|
| r_pu at code 0 / 63, ohm | 144.2/37.6, 98.3/25.6, 68.0/17.7 | Transmit driver family, Figures (benches/drv_sst.sp) |
| r_pd at code 0 / 63, ohm | 148.4/38.7, 100.9/26.3, 72.9/19.0 | same |
| nominal pu, pd, trim | 42,44,7; 21,23,16; 8,10,22 | same (benches/drv_sst.sp, benches/rep_line.sp) |
| r_rep_line at trim 0 / 31, ohm | 265.7/340.6, 240.4/337.8, 212.8/331.3 | same (benches/rep_line.sp) |
| r_rep_line at nominal trim; R_legs there, ohm | 278.4; 184.6, 278.6; 189.3, 279.0; 194.3 | same |
| pad-vs-rep skew at sum, own bit rising, ps | 13.3, 0.3, -4.2 | same (benches/drv_skew.sp) |
| pad rise 20-80 %, rep fall 20-80 %, ps | 44.0, 85.4; 49.4, 91.6; 53.8, 97.7 | same |
| mux4_ea clock-to-out, ps | 320.1, 224.8, 163.3 | mux4_ea: edge-acceleration 4:1 MUX, Figures (benches/mux4_ea.sp) |
| refgen at code 0 / 63, V | 0.5155/0.9141, 0.5414/0.9619, 0.5680/1.0102 | refgen: the slicers' reference generator, Figures (benches/refgen.sp) |
| slicer systematic offset at CM 0.75 V / 0.55 V, mV | 5/-9, -1/-11, -5/-15 | slicer_sa, Figures (schematic) (benches/slicer_sa.sp) |
| slicer mean input capacitance, fF | 10.6, 11.1, 11.6 | same |
| slicer fixed-seed mismatch samples 1..4 at tt, mV | 5, -5, -5, 17 | slicer_sa, Offset (before trim) (an ad hoc run, not a bench in the tree) |
| slicer sampling delay after its clock, ps | 66, 43, 30 | lean-duplex (the project's front page), Results: the lane bench's step scan |
| ckrx: input crossing to ck, ps | 372, 231, 146 | Clock receive front: ckrx and ckdly, ckrx (benches/ckrx.sp) |
| ckdly delay by code 0..15, ps | the 16-row table | same, ckdly (benches/ckdly.sp) |
| div2q: rising ck to rising p0, ps | 132.5, 95.7, 69.2 | RX clock dividers and buffers, Figures (schematic) (benches/div2q.sp) |
| ckbuf: p0 to b0, ps | 275.8, 197.3, 144.0 | same |
| phase spacing p0->p90, p90->p180, p180->p270, ps | 418.54/414.83/418.19, 417.97/415.39/417.90, 417.61/415.74/417.60 | same |

### 4.2 Stated assumptions

The assumptions that no block run gives, and where each comes from, are these.

| assumption | value | source |
|---|---|---|
| replica and ZQ legs against the driver | exactly 4x, no mismatch | drv_rep's and zq_rep's design (quarter scale) |
| driver legs between codes 0 and 63 | conductance linear in the code | binary legs add conductance |
| rep_line legs | R_fit = R(nominal T) - R_legs(nominal T); leg conductance scales with the replica's pull-up code; trim conductance linear from T = 0 to 0 at T = 31 | the rep_line rows of 4.1 |
| refgen | linear between codes 0 and 63 | refgen's measured DNL is 0.18 to 0.33 LSB |
| slicer offsets | the four tt mismatch samples, shifted by the corner's systematic offset at 0.75 V less tt's: ss 11, 1, 1, 23 mV; tt 5, -5, -5, 17; ff 1, -9, -9, 13 | 4.1 |
| ZQ comparator offset | the slicer's systematic offset interpolated linearly in CM to VDD/2: ss -7.6, tt -8.5, ff -11.0 mV | 4.1; zq_cmp is slicer_sa with its own input network, not simulated here |
| hybrid arms | 2075 / 2000 ohm at tt, x1.12 at ss and x0.89 at ff (ss 2324 / 2240, ff 1847 / 1780) | circuits/hybrid.sp; rppd's corner shift from the design review, R2 |
| near and far pad | 200 fF each; rep_line's copy 50 fF | the specification (far die and channel); channel, rep_line_fit (what rep_line must add) |
| sum's wire | 15 fF; sum loaded by 4 slicer inputs | the hybrid's estimated wire |
| predriver and driver, MUX out to pad 50 % | 110 ps at tt, scaled with the MUX's clock-to-out | stated |
| pad and rep edges | linear ramps, 0-100 % = 20-80 % / 0.6 | stated |
| far bench edge | 30 ps linear ramp | the specification |
| ZQ bench resistor | 200 ohm | 50 ohm at quarter scale |
| steps | 2 ps grid, 32 UI long (the skin-effect tail is slow) | stated |

### 4.3 How the steps and instants are built

- **Far step**: channel.py's line (RLGC, skin and dielectric loss) between the far
  source (50 ohm // 200 fF, 30 ps ramp) and the near end (driver at r_pd[pd] // 200 fF
  // the hybrid). It passes to sum through R_p, with the rep side at the replica //
  rep_line's DC resistance, into 4 slicer inputs + 15 fF. It is linear, by FFT.
- **Own steps**: the pad ramp (through r_drv = ½(r_pu[pu] + r_pd[pd]) into Zin // 200 fF)
  less the rep ramp (through 4·r_drv into the fitted rep_line // 50 fF, its legs
  trimmed so that the DC cancels exactly). The rep ramp is centred the skew earlier
  than the pad ramp: the rise's skew for the rise, the fall's (drv_skew's second pass:
  0.9 / -1.5 / -5.7 ps at ss / tt / ff) for the fall, which is the same network driven
  down. That pass gives no fall edges, so the pad's fall and rep's rise take the rise's
  20-80 %. The pad's 50 % falls at the MUX's clock-to-out plus the scaled 110 ps. The
  network is linear, so the far end high and low give one step: `own_*_hi_v` equals
  `own_*_lo_v` in the stated sets (no far-level split; the extracted sets have it).
- **Sampling instants**: the far clock's arrival at the near pads (channel.py's line
  and ckrx's 50 ohm termination a side, mean crossing) + ckrx + ckdly(code) + div2q +
  ckbuf + the slicer's delay + the cumulative phase spacing, modulo 4 UI.

### 4.4 Figures of the stated sets

These figures are all **model**. They come from `python3 model/stated.py` (9 s) and
`python3 model/stateye.py` (28 s for the three sets), run for this page on 2026-12-21
at 11:31 UTC with the four own steps (the one-step figures of 2026-12-20 03:28 UTC
before the slash where they differ). The eye is a model estimate at 1e-12 with 4 ps rms jitter and 3 mV rms
noise. It is taken at the model's optimum codes (3.6, found with the TX phase at 0)
and at the model's worst TX phase for those codes.

| figure | slow | typical | fast |
|---|---|---|---|
| far step final at sum, mV | 235.2 | 247.2 | 262.2 |
| far step 50 % after t = 0, ps | 362 | 358 | 354 |
| own residue peak rise / fall, final, mV | 41.4 / 25.0, 1.54 | 26.5 / 24.0, 3.19 | 32.8 / 36.0, 5.22 |
| t_sample at delay code 0, slicers 0..3, UI | 1.249, 2.253, 3.249, 0.253 | 3.823, 0.827, 1.823, 2.826 | 2.889, 3.891, 0.889, 1.891 |
| optimum codes pu, pd, trim, delay | 42, 44, 7, 9 | 21, 22, 18, 8 | 8, 10, 24, 11 |
| optimum references 0..3 | 29, 27, 27, 31 | 28, 27, 27, 30 | 27, 26, 26, 29 |
| worst TX phase, ps | 194.8 / 196.8 | 360.7 / 359.7 | 48.0 / 49.0 |
| model eye width at 1e-12, UI (worst slicer) | 0.768 (2) / 0.782 (3) | 0.802 (1) / 0.790 (2) | 0.782 (0) / 0.782 (3) |
| model eye height at 1e-12, mV (least of four) | 68.3 / 84.7 | 107.9 / 111.2 | 90.2 / 91.1 |

The logic bench's results on these sets are in The logic, section 5. The eye of
the specification's row is judged on each corner's extracted set by the blocks bench
(section 6), not on these sets.

## 5. Limits of the model

The model is linear superposition around a DC solution, and several parts of it are
assumed rather than simulated. Its limits, stated plainly:

- **Four own steps, each at a parked far level.** Each own edge takes the step of its
  direction and of the far bit at its edge (3.2), simulated with the far end parked
  there. A far transition during an own step's first UI (the pad's edge meeting the far
  edge) is not simulated: the glitch stays the one chosen at the own edge, and only the
  DC cross term c follows the far level. Past 4 UI the extracted own steps share the
  first rise's tail, mirrored for a fall (2.3); at tt the four separate runs' tails
  agree within 0.4 mV there.
- **Far step normalised.** Only the far step's shape is used; its size is the DC swing
  b of 3.1 at the codes in use. The shape was simulated with the near driver parked low
  at one pd code, and it serves for the near driver high and at every code. A falling far
  bit is the mirror of the rising one.
- **The own DC part is assumed.** Past the arrival instant it is a first-order 60 ps RC
  (1 kohm x 60 fF, not simulated). Whatever the simulated step does beyond that RC goes
  into the glitch g.
- **Shapes at one set of codes.** The steps are simulated at the codes in `run`.
  codes/nominal.toml holds tt's codes only (pu 21, pd 23, trim 16), so the ss and ff
  steps are also simulated at tt's codes. At ss, pu 21 is 74.1 ohm, not 50
  (`python3 model/extract.py --corner ss_1v14_125c`, schematic, a run before this
  page's). Only the DC terms follow the trained codes. The glitch, in volts, does not
  scale with pu, pd, trim or r_scale. The trim legs' conductance g_trim_s is likewise
  measured at that one pu code and is added unchanged at every pu.
- **Cross term at DC only.** c multiplies the step-shaped O and F. Beyond it, own and
  far interact only through the choice of glitch by far level (3.2). The statistical
  eye leaves c out entirely; it has the glitch's far-level choice (3.7).
- **Resistances at VDD/2.** Driver, replica and ZQ legs are measured with the node held
  at VDD/2. Their change with the pad voltage (the SST driver is not a linear resistor)
  is not in the DC network.
- **One sampling instant a slicer.** The slicer samples v_sum at one instant,
  `slicer_delay_s` after its clock's 50 % rise. There is no aperture window and no
  dependence on overdrive. The delay was found with 80 mV steps from 50 ohm to within
  4 ps, and all four slicers share it. The slicers' kick on sum is not in the model: the
  step deck loads sum with bare NMOS gates, and the offset deck's offsets include the
  kick only as far as it moves the DC trip.
- **Offsets.** The slicer offsets are systematic (schematic, no mismatch), measured at
  one common mode (0.625 VDD) to within 1 mV, and constant in the model whatever the
  level. The ZQ offset is measured with swap 0 only, to within 1 mV. The swap-1 offset
  is assumed equal to it with the swap's sign.
- **One reference table.** vref_v[c] comes from output k = c div 16 at code c. Output
  k's table is taken as every output's, so any difference between the four outputs at
  one code is not in the model.
- **ZQ settling.** The comparator decides on the DC pin voltage, instantly. The pin's
  settling, the comparator's kick and any memory from one decision to the next are not
  modelled. Its noise is the model's 3 mV rms.
- **Clock.** The sampling instants are settled edges at each code from one transient.
  The code-step transient itself (R5) and any clock jitter are not in rx_word. The eye
  adds 4 ps rms random jitter, the same on every slicer.
- **Step length.** A step holds its last value after its end: 12 UI after t = 0 from
  the extraction decks, 32 UI in the stated sets. The slow tail beyond that is not in.
- **Statistical eye.** The bits are treated as independent and equiprobable (every
  pattern over the steps' span, not PRBS7's pattern set). The own bits are uncorrelated
  with the far bits. Random jitter and noise are Gaussian and are the only random
  terms. There is no DC cross term. Each own edge's glitch takes the far bit at its
  edge, which the eye enumerates with the decided bit (3.7). The eye's 1e-12 is a model estimate with the stated
  4 ps rms jitter and 3 mV rms noise: no bit error rate is simulated anywhere.
- **Assumed rather than simulated**, in the extracted sets: the far source's 50 ohm
  at DC, the 60 ps own RC, the ZQ bench resistor and the swap-1 offset. The step deck's
  TX phase clocks and data are bench sources (30 ps and 50 ps edges, from 50 and
  200 ohm), not the lane's TX clock path and latches. In the stated sets, everything
  in 4.2 and the steps of 4.3 (linear, by FFT, not transistors).
- **Few decisions.** The logic bench's margin scan reads 16 decisions of each slicer a
  test, so its runs prove no error rate (The logic, section 5).

## 6. Figures per corner

The per-corner figures (extracted parameters, the logic's codes on each corner's
model, and the model's eye width and height at 1e-12) are filled from the blocks
bench's runs (`signoff sim signoff/lane.toml blocks --corner NAME`, which runs
benches/blocks.py: extraction, training in Icarus, model eye). The runs of
2026-12-20 05:00 UTC at all three corners are in the datasheet, section 2, and the
README's Results (codes, eye width and height at 1e-12, margins, model against the
lane). The two runs below are earlier ones at tt (before the step responses took
each corner's own codes).

### 6.1 Extraction at tt (schematic block runs)

`python3 model/extract.py --corner tt_1v20_25c --out build/extract/tt.json` ran the
decks of 2.3 at tt_1v20_25c, with the steps simulated at pu 21, pd 23 and trim 16
(codes/nominal.toml). It finished on 2026-12-20 at 03:40 UTC in 298 CPU s, 112 of them
in clk.sp and 86 in step.sp. Its figures, printed into build/extract/tt.out, are all
**schematic**, and are these.

| figure | value |
|---|---|
| r_pu at code 0 / 21 / 63, ohm | 98.3 / 50.5 / 25.6 |
| r_pd at code 0 / 23 / 63, ohm | 100.9 / 49.7 / 26.3 |
| replica r_rep_pu at 21, r_rep_pd at 23, ohm | 200.5, 197.4 |
| ZQ copies r_zq_pu at 21, r_zq_pd at 23, ohm | 200.5, 197.4 |
| zq_cmp offset (swap 0), mV | -1.0 |
| rep_line g_leg at pu 21, mS | 4.024 |
| rep_line g_trim at trim 0 / 16, mS | 2.594 / 1.259 |
| rep_line_fit DC resistance, ohm | 89.3 |
| hybrid R_p / R_r, ohm | 2074.2 / 1998.7 |
| channel DC resistance, ohm | 19.66 |
| vref at code 0 / 28 / 63, V | 0.5414 / 0.7292 / 0.9619 |
| slicer offsets 0..3, mV | 2.5, 1.5, 1.5, 2.5 |
| slicer sampling delay after its clock, ps | 38.0 |
| sampling instants at delay code 0, slicers 0..3, ps (modulo 4 UI) | 1582.3, 335.2, 748.4, 1168.4 |
| sampling instants at delay code 15, ps | 566.9, 985.6, 1399.7, 152.3 |
| far step final (= peak), mV | 244.2 |
| own step final / largest magnitude, mV | 2.8 / 21.9 |
| lost or extra divider edges | 0 |
| clock start-up drift: worst of code 0's last period less 4 UI, ps | 0.16 |

Where a block page gives the same figure, the extraction repeats it to its last
digit. That holds for the driver at codes 0, 21 / 23 and 63 (Transmit driver family,
Figures), refgen at codes 0 and 63 (refgen, Figures), and rep_line_fit's DC part
(278.6 - 189.3 ohm there). The hybrid agrees with circuits/hybrid.sp's 2075 / 2000
ohm to within 1.3 ohm. The slicer figures differ more, because the runs measure them
differently. The sampling delay here is 38.0 ps, against 43 ps from the lane bench's
step scan (lean-duplex, Results). The offsets here are 1.5 to 2.5 mV at 0.625 VDD,
with four slicers on one sum. slicer_sa, Figures (schematic) gives -1 mV at 0.75 V and
-11 mV at 0.55 V for one slicer. zq_cmp's offset here is -1.0 mV, where the stated
typical set assumes -8.5 mV (4.2).

### 6.2 Training on the tt set (model, Icarus)

`python3 benches/train.py build/extract/tt.json --workdir build/helper_i/train_tt`
ran the logic in Icarus and cocotb around LaneModel, with the register defaults, on the
parameter set that the run of 6.1 wrote. It ran on 2026-12-20 at 03:41 UTC and took
6.5 s wall. Its figures are all **model**, and are these.

| figure | value |
|---|---|
| codes found: pu, pd, trim | 21, 22, 18 |
| references 0..3 | 28, 28, 28, 28 |
| delay code | 8 |
| failed, out of range | 0, 0 |
| RX words to the end of training | 4579 |
| pu and pd off the optimum, codes | 0, 0 |
| echo DC at the trained codes (model, worst of far low and high), mV | 2.05 |
| references off the optimum, codes | 0 |
| smallest margin, trained / optimum, mV (noise-free, PRBS7) | 101.6 / 101.6 |
| margin loss, reference counts | 0.007 |
| checks failed | 0 |
| mission errors in 600 words of 16 bits (less the few words of each request round), 3 mV rms noise | 0 |

The mission count is a short run at the model's assumed noise and proves no error
rate. The model eye at 1e-12 on this set, at the trained codes, is the blocks bench's
figure and is not run for this page.

### 6.3 Four own steps at each corner (extracted MUX and predriver)

`python3 model/extract.py --corner C --nets build/h5/nets/C --jobs 2 --out
build/h5/extract/C.json` ran the decks of 2.3 at each corner on 2026-12-21 between
11:20 and 11:32 UTC (tt, ss, ff in turn). The netlists are the signoff lane bench's of
the clean-clone CI run of d0234eb (mux4_ea and predrv extracted, the rest schematic;
circuits/ and layout/ have not changed since). The steps are simulated at each corner's
codes nearest 50 ohm and the trim that nulls the DC echo. The figures are
**extracted + schematic** block runs for the steps and **model** for the rest.

| figure | tt | ss | ff |
|---|---|---|---|
| step codes pu, pd, trim | 21, 23, 16 | 42, 44, 8 | 8, 10, 23 |
| own rise, far low: peak / final, mV | 26.83 / 2.99 | 12.83 / 3.74 | 29.73 / 4.42 |
| own fall, far low: peak / final, mV | -23.49 / -2.55 | -30.52 / -3.42 | -46.55 / -4.16 |
| own rise, far high: peak / final, mV | 14.63 / 6.09 | -48.38 / 4.46 | 18.58 / 4.37 |
| own fall, far high: peak / final, mV | 53.38 / -6.07 | 45.37 / -3.28 | 19.86 / -4.41 |
| far step final, mV (one-step set of the same run) | 243.5 (244.2) | 231.5 (232.2) | 257.9 (258.5) |
| step.sp CPU s; the set's CPU s | 75.5; 297 | 76.7; 300 | 78.5; 306 |

The peak is the value of largest magnitude, with its sign. The one-step model took the
first row for all four, mirrored for a fall. The far end's level changes the glitch
by more than the edge's direction does: at ss the rise with the far end high swings
-48 mV where the far-low rise peaks at +13.

The model against the transistor lane, at the instants, bits and codes of that
clean-clone run's lane benches (its lane_model_inputs.json, lane.dat and trained codes;
the lane runs are at the one-step model's worst phase), with the one-step set of the
same run (the run's own params.json, its own step mirrored) and with the four-step set
above. All figures **model** except the lane columns (**extracted + schematic**
transistor lane):

| figure | tt | ss | ff |
|---|---|---|---|
| lane eye height at sum, mV | 174.03 | 136.90 | 156.16 |
| model eye height there, one step / four, mV | 167.67 / 181.42 | 163.97 / 146.01 | 159.03 / 172.86 |
| model_agreement, one step / four, % | 3.66 / 4.25 | 19.78 / 6.65 | 1.84 / 10.69 |
| model less lane at each instant, rms about its mean by label 0 / 1, one step, mV | 9.5 / 34.8 | 21.6 / 14.0 | 6.8 / 8.8 |
| the same, four steps, mV | 3.3 / 6.7 | 5.8 / 10.2 | 2.1 / 2.7 |
| model less lane, mean by label 0 / 1, four steps, mV | -21.8 / -8.8 | -12.7 / -1.8 | -23.8 / -9.2 |
| worst TX phase at the run's codes, one step / four, ps | 313.7 / 296.8 | 367.7 / 393.7 | 332.7 / 343.7 |
| model echo there, far low / high, one step, mV | 27.8 / 27.8 | 22.1 / 22.0 | 25.9 / 25.6 |
| model echo there, far low / high, four steps, mV | 20.2 / 37.7 | 17.0 / 43.3 | 34.1 / 9.2 |
| lane bench's parked windows at its phase, far low / high, mV | 15.9 / 33.1 | 19.9 / 35.8 | 30.1 / 10.5 |
| model at the same phase, far low / high, four steps, mV | 17.9 / 36.2 | 17.2 / 41.2 | 33.5 / 11.1 |

The four steps put the echo on the right far level at every corner and take the ss
agreement from 19.8 to 6.7 %. At ff it grows from 1.8 to 10.7 %, within the 20 % and
above the 10 % aimed at. The instant-by-instant comparison says why: the own-echo part
now follows the lane (rms 2 to 10 mV about the mean, from 7 to 35), and what is left is a
level the model puts 9 to 24 mV below the lane at the PRBS instants, 11 to 15 mV more for
the zeros than for the ones. With the far end parked the model's levels match the
lane's within 0.6 mV (far high) and 6 mV (far low) at tt and ff. That offset is in the
one-step model too (tt: -25.6 / -22.6 mV); the mirrored rising glitch, applied to both
labels, had closed the model's eye by about as much. It is not from the own steps; its
cause is not found (section 8).

The worst TX phase and the echo at the codes the logic finds on these sets
(`python3 benches/train.py build/h5/extract/C.json`, Icarus, 2026-12-21 11:36 UTC; no
check failed, no mission error at any corner), with the model eye of 3.7:

| figure | tt | ss | ff |
|---|---|---|---|
| trained pu, pd, trim; delay | 21, 22, 16; 0 | 42, 44, 8; 10 | 8, 10, 23; 12 |
| trained refs 0..3 | 27 28 28 28 | 27 27 28 27 | 29 28 29 28 |
| model's worst TX phase, ps | 296.8 | 285.8 | 47.0 |
| model echo there, far low / high, mV | 20.16 / 37.70 | 16.59 / 43.66 | 34.05 / 9.93 |
| model eye width at 1e-12, UI (worst slicer) | 0.756 (0) | 0.782 (0) | 0.778 (0) |
| model eye height at 1e-12, mV | 137.5 | 76.4 | 155.4 |
| the one-step blocks bench of the clean-clone run: width, height, phase | 0.758, 127.1, 313.7 | 0.782, 120.5, 367.7 | 0.790, 114.0, 332.7 |

At ss the logic now takes delay 10 (5 with one step), trim 8 (7); at ff delay 12 (8).

The echo bench at ss at that phase (`signoff sim signoff/lane.toml echo --corner
ss_1v14_125c --out build/h5/echo_ss`, 2026-12-21 11:57 UTC, extraction one run at a time,
1,254 CPU s; transistor lane **extracted + schematic**) trained the same codes and read
residue_high_mv = 40.5 and residue_low_mv = 24.9 over 64 instants each (16 a slicer),
with the TX phase at -380.9 ps in the bench's frame. The model at that run's own
instants and bits (model/budget.py's echo terms): 42.2 mV far high, 16.9 mV far low. The
one-step model gave 18.6 mV against the lane's 35.5 far high (Design review, Review of
the drawn lane, E4). The phase the four steps pick is worse for the lane than the
one-step model's: 40.5 mV against the 35.5 that the lane bench's parked windows read at
367.7 ps. The echo row (30 mV) is not met at ss.

The lane bench at ss at the same phase and codes (`signoff sim signoff/lane.toml lane
--corner ss_1v14_125c --out build/h5/lane_ss`, 2026-12-21 12:19 UTC, 1,107 CPU s,
**extracted + schematic**): eye_height_mv = 114.1 (136.9 at the one-step model's phase),
model_eye_height_mv = 120.6, model_agreement_pct = 5.68 (19.78 there), errors 0 over
140 near and 184 far bits, its parked windows echo_high_mv = 38.1 and echo_low_mv =
21.3. Instant by instant the model is 14.6 mV below the lane for the zeros and 3.5 mV
for the ones (rms about that 6.9 and 13.3 mV).

The lane bench at ff likewise (`--out build/h5/lane_ff`, 2026-12-21 12:43 UTC, 1,313 CPU
s, at the model's phase of 47.0 ps, -203.0 ps in the bench's frame): eye_height_mv =
181.8 (156.2 at the one-step model's phase), model_eye_height_mv = 196.6,
model_agreement_pct = 8.10 (1.84 there), errors 0, parked windows echo_high_mv = 9.4
and echo_low_mv = 30.9 (the model's 9.9 and 34.0). Instant by instant the model is
24.4 mV below the lane for the zeros and 10.8 mV for the ones (rms about that 1.9 and
2.2 mV): the level offset of above, and little else.

And at tt (`--out build/h5/lane_tt`, 2026-12-21 13:09 UTC, 1,442 CPU s, at 296.8 ps,
-369.9 ps in the bench's frame): eye_height_mv = 172.1 (174.0 at the one-step model's
phase), model_eye_height_mv = 180.0, model_agreement_pct = 4.56 (3.66 there), errors 0,
parked windows echo_high_mv = 30.5 and echo_low_mv = 18.8 (the model's 37.7 and 20.2
over every instant of the UI's PRBS7 shifts).

## 7. Tests

Quick pytest tests under tests/ cover the model. `python3 -m pytest -q
tests/test_params.py tests/test_lane_model.py tests/test_stateye.py
tests/test_extract.py` passed all 107 on 2026-12-21 at 12:00 UTC (47 s); `python3 -m pytest -q tests/`
passed all 371 (82 s). The tests are these:

- test_params.py: the stated sets validate, a save and load round trip works, garbled
  sets and a missing or garbled file raise; among them a missing own step, the one own
  step of old, an own step not from 0 V, and a fall or rise stored with the other's sign.
- test_lane_model.py: equal totals cancel the own bit and the far bit swings a quarter;
  a weak replica lifts sum when own is high (both signs); r_scale moves the driver, not
  the hybrid; a far step gives the DC levels with its edge where it should be; the own
  bump lands at launch plus its delay; garbled streams are refused; slicers trip at the
  code their offset says; the training word's rotations differ; PRBS7 is the benches';
  PRBS through the trained model is error-free while a bad delay is not; the ZQ flips
  where the resistance crosses, and swap inverts it; the offset shifts the flip and the
  swap takes it out; `pick_worst` in either order; echo residue and worst phase on a
  known bump; eye height on known samples; the stated sets carry the block figures.
  Four own steps with fall != -rise and far high != far low (bumps of +20 / -10 mV far
  low, +5 / +40 mV far high): the residue by hand (15 and 20 mV, against 20 and 20 for
  the mirrored rise); sum_at takes each edge's step at each far level; the far level is
  the far bit at the own edge (the fall's edge 10 ps before or after the far edge);
  rx_word decides as sum_at does, and a set with the edges or the far levels swapped
  decides otherwise.
- test_stateye.py: a clean pulse opens where the level says; jitter and noise close the
  eye by their Gaussian tails; a pulse of the wrong sign is a closed eye; the bathtub is
  lowest at the centre; garbled input raises; the stated typical model has an open eye
  and says what it assumes; the bathtub plot is written; an enumerated group of linear
  bits gives the cursors' density; own bumps on the instant cost nothing when they move
  a 1 up or a 0 down and their size when they move them to the level (the mirrored
  rise too).
- test_extract.py: table reading, known conductances, code decode, flip instant and ZQ
  turn (known answer and wrong sense), crossings, code phases (known staircase, missing
  step, falling delay), a lost divider edge, step response sign, and phase sources; the
  step run split back into five known steps (to 0.05 mV), with a common tail on the
  short records, a run too short refused, the power-law continuation of a tail, and the
  step deck's events and data edges.

## 8. Not run, not done

- The lane bench ran at the four-step model's phase at every corner (6.3: 4.56, 5.68,
  8.10 % at tt, ss, ff), and the echo bench at ss only; tt and ff's echo benches at the
  new phase are not run.
- The model's levels at the PRBS instants sit 3 to 24 mV below the lane's, 11 to 15 mV
  more for the zeros (6.3), in the one-step model too. The cause is not found. With the
  far end parked the levels agree within 0.6 mV high and 6 mV low; the slicers' kick,
  which the model leaves out (section 5), depends on the decisions and is one candidate
  not yet measured. It sets most of what is left of the agreement (5.7 % at ss, 8.1 % at
  ff).
- The per-corner figures of section 6 wait for the blocks bench's runs. Section 6
  quotes tt only: one extraction (6.1) and one training on its parameter set (6.2).
  The model eye on an extracted set is not quoted here.
- The model has no kick, no aperture, and no step shapes at the trained codes (section
  5). None of these has been measured against a transistor lane.
