# Clock receive front: ckrx and ckdly

All figures below are from the schematic (kit models, junction areas left to the
kit, estimated wire loads), run with benches/run_block.py; each table names its
bench and corner. Nothing here is extracted layout.

## ckrx: forwarded-clock receiver

`ckrx ckp ckn ck ckb vdd vss`

Function: takes the 1.2 GHz differential forwarded clock from the clock pair and
gives CMOS ck (in phase with ckp) and ckb. Path per leg: 50 ohm rppd to a common
node bypassed by a 600 fF cap_cmim (100 ohm differential termination), 152 fF
cap_cmim AC coupling, a self-biased inverter (10 kohm rppd feedback holds its input
at its own trip point), a second inverter, a weak cross-coupled pair between the
two legs (complementary outputs, duty pulled to 50%), then a two-inverter output
taper (x2 per stage). Every inverter has Wp/Wn = 1.7, so every stage trips near the
first stage's self-bias point at every corner (~0.61 V at tt).

Sizes: the first stage is three units (Wn 3u, Wp 5.1u); every later stage before
the taper, one unit (Wn 1u, Wp 1.7u); the cross-coupled inverters, half a unit. The
first stage was one unit until 20 December; at slow MOS, -40 C and 1.14 V its
transconductance barely exceeds 1/Rf, its gain fell below 1 and the cross-coupled
pair held its state (section "Failures met" below). AC coupling: Cc against
Rf/(1+A) gives an input pole of 0.2..0.4 ns; the bias settles within a few ns from the
DC state, and the swing at the first stage's input is ~0.43 V pp at every corner
(0.37..0.81 V at tt, the same as with the one-unit first stage).

Devices: 20 MOS (sg13_lv), 4 rppd, 3 cap_cmim (27 devices).

Bench (benches/ckrx.sp): far die = complementary rail-to-rail pulses through
50 ohm, 30 ps edges, 200 fF far pad; the clock pair's model `channel_ck`
(circuits/channel.sp); the near pads (pad_io); ckrx; load = the real ckdly at code
0 with the div2q stand-in on its outputs. 14 ns from the DC operating point (ckp
low, ckn high), 14 cycles measured one by one. Settling time: start of the first
cycle after which every cycle's delay is within 2 ps and its duty within 0.5% of the
last cycle's; it moves in whole periods (2.89, 3.73, 4.56 ns are consecutive cycle
starts). The deck checks its own input first (period 833.3 ps, 50% duty), fails
with "ck has no edges" when ck never rises or never falls through mid-rail, and
fails on a missing or out-of-order edge in any cycle.

Figures at the locked corners, schematic, `python3 benches/run_block.py
benches/ckrx.sp --corner CORNER` run on 20 December between 04:22 and 04:26 UTC
with the three-unit first stage (run folders build/bench/ckrx/CORNER):

| figure (schematic, benches/ckrx.sp) | tt_1v20_25c | ss_1v14_125c | ff_1v26_m40c | limit |
|---|---|---|---|---|
| duty error, worst of ck/ckb (%) | 0.12 | 0.26 | 0.07 | <= 2 |
| ck rise 20-80% (ps) | 24.9 | 34.7 | 18.3 | |
| ck fall 80-20% (ps) | 22.4 | 31.7 | 16.7 | |
| delay, input differential crossing to ck (ps) | 155 | 227 | 105 | |
| settling from the DC state (ns) | 3.7 | 4.6 | 2.9 | ~5 |
| supply power (mW) | 0.32 | 0.26 | 0.41 | budget 2.5 |

The same bench at the crossed corners (document "Crossed corners", section 1;
outside CI, nothing here gates), same runs and date:

| figure (schematic, benches/ckrx.sp) | x_ss_1v14_m40c | x_ff_1v14_125c | x_ss_rbcs_1v20_25c | x_ff_rwcs_1v20_25c | limit |
|---|---|---|---|---|---|
| duty error, worst of ck/ckb (%) | 0.46 | 0.13 | 0.31 | 0.08 | <= 2 |
| ck rise 20-80% (ps) | 29.9 | 24.8 | 29.0 | 21.0 | |
| ck fall 80-20% (ps) | 27.9 | 23.1 | 26.3 | 19.1 | |
| delay, input differential crossing to ck (ps) | 256 | 132 | 201 | 123 | |
| settling from the DC state (ns) | 3.7 | 2.9 | 2.9 | 4.6 | ~5 |
| supply power (mW) | 0.24 | 0.38 | 0.29 | 0.35 | budget 2.5 |

Before and after the three-unit first stage, worst duty error / delay / settling /
power. "Before" is the one-unit first stage: the runs of document "Crossed
corners", section 4.10 (schematic, same bench, 20 December 02:40..04:10 UTC); the
tt_1v20_25c and x_ss_1v14_m40c ones were rerun at 04:14 UTC with the same result.

| corner | before | after |
|---|---|---|
| tt_1v20_25c | 0.13% / 231 ps / 3.7 ns / 0.26 mW | 0.12% / 155 ps / 3.7 ns / 0.32 mW |
| ss_1v14_125c | 0.33% / 372 ps / 4.6 ns / 0.22 mW | 0.26% / 227 ps / 4.6 ns / 0.26 mW |
| ff_1v26_m40c | 0.02% / 146 ps / 2.9 ns / 0.32 mW | 0.07% / 105 ps / 2.9 ns / 0.41 mW |
| x_ss_1v14_m40c | no clock (ck stays high) | 0.46% / 256 ps / 3.7 ns / 0.24 mW |
| x_ff_1v14_125c | 0.07% / 181 ps / 2.9 ns / 0.28 mW | 0.13% / 132 ps / 2.9 ns / 0.38 mW |
| x_ss_rbcs_1v20_25c | 0.91% / 463 ps / 7.9 ns / 0.26 mW | 0.31% / 201 ps / 2.9 ns / 0.29 mW |
| x_ff_rwcs_1v20_25c | 0.05% / 166 ps / 4.6 ns / 0.28 mW | 0.08% / 123 ps / 4.6 ns / 0.35 mW |

The delay from ckp/ckn to ck is 40..76 ps shorter at the locked corners than
before; the model's clock-path delays and the lane were made with the old figures
and were not rerun here (section "Not run / not met").

### Failures met

- One-unit first stage at x_ss_1v14_m40c: no clock (ck stays high, the bench now
  says "ck has no edges"). The first stage's output swung only 0.39..0.75 V; stage 2,
  driven that little near threshold, lost to the cross-coupled inverter whose gate sat
  at a rail, and the pair stayed latched (ap2 1.00..1.15 V). A scratch AC run of the
  first stage alone (not a project bench) gave a gain of 0.30 at 1.2 GHz there (1.74
  at tt): the 10 kohm feedback takes most of the stage's transconductance (about
  3 uA a unit at its bias point there, against 20 uA at tt).
- Quarter-size cross-coupled pair (Wn 0.25u, Wp 0.42u), one-unit first stage, at
  x_ss_1v14_m40c: still no clock; ap2 swung 0.53..1.15 V, never far enough below
  stage 3's trip point: the first stage's swing, not the pair, is the limit.
- Cross-coupled pair moved from ap2/an2 to ap3/an3, one-unit first stage, at
  x_ss_1v14_m40c: a clock, but duty error 2.50% (over the 2% limit), delay 473 ps,
  settling 7.1 ns.
- Three-unit first stage with 20 kohm feedback at x_ss_1v14_m40c: works (duty 0.44%,
  delay 286 ps) but settles in 7.1 ns: the input pole doubles.
- Two-unit first stage (10 kohm) at x_ss_1v14_m40c: works (duty 0.54%, delay 309 ps,
  settling 3.7 ns); three units were kept for margin over the failing one unit.

## ckdly: 16-code clock delay

`ckdly ck ckb t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 ck_d ckb_d vdd vss`

Function: two identical chains (ck -> ck_d, ckb -> ckb_d): input buffer, fifteen
weak delay stages (Wn 0.5u / Wp 0.85u), two output buffers (18 inversions, ck_d
in phase with ck). Load k = a 3u x 3u cap_cmim (~14 fF) behind an NMOS switch
(gate t<k>) on delay stage k+1's output, alike on both chains; thermometer code
n = t0..t(n-1) high adds one load per step. Weak cross-coupled pairs after
stages 5, 10 and 15.

Devices: 114 MOS (sg13_lv), 30 cap_cmim (144 devices).

Bench (benches/ckdly.sp): complementary 1.2 GHz pulses, 40 ps edges, into
inverters sized like ckrx's output stage; code lines static through 1 kohm;
load: the div2q stand-in of the plan (10 fF plus an inverter Wp=2u/Wn=1u on each
output; the real div2q was not used). One 9.6 ns run per code. Delay = input rise
9 to the next ck_d rise, unwrapped: code 0 by counting edges from the static
start, each next code to the period multiple nearest the previous code (valid
while a step is below 208 ps). The deck checks its input (period, 50% duty) and
fails on a missing or out-of-order output edge.

| figure (schematic, benches/ckdly.sp) | tt_1v20_25c | ss_1v14_125c | ff_1v26_m40c |
|---|---|---|---|
| delay, code 0 (ps) | 731.7 | 1046 | 520.2 |
| delay, code 15 (ps) | 1392 | 1983 | 967 |
| span, code 15 less code 0 (ps) | 660.4 | 936.6 | 446.8 |
| span (UI; the specification's row delay_span >= 1.0 UI) | 1.585 | 2.248 | 1.072 |
| largest step (ps) | 56.2 | 83.04 | 37.46 |
| smallest step (ps) | 34.16 | 45.95 | 23.38 |
| monotonic (1/0) | 1 | 1 | 1 |
| duty error at ck_d, code 0 (%) | -0.4312 | -0.5451 | -0.2507 |
| duty error at ck_d, code 15 (%) | -2.293 | -4.653 | -1.346 |
| duty error at ck_d, worst code (%) | 2.293 | 4.653 | 1.346 |
| power, code 0 (mW; budget 3) | 0.51 | 0.4537 | 0.5746 |
| power, code 15 (mW; budget 3) | 0.9706 | 0.8454 | 1.078 |

Delay per code (ps; schematic, benches/ckdly.sp; rising edge of ck to rising edge of ck_d), for the model:

| code | tt_1v20_25c | ss_1v14_125c | ff_1v26_m40c |
|---|---|---|---|
| 0 | 731.7 | 1046.4 | 520.2 |
| 1 | 769.7 | 1102.3 | 544.9 |
| 2 | 810.8 | 1159.3 | 573.3 |
| 3 | 857.4 | 1227.3 | 604.3 |
| 4 | 906.6 | 1292.9 | 638.7 |
| 5 | 947.5 | 1354.0 | 665.5 |
| 6 | 983.9 | 1403.0 | 690.8 |
| 7 | 1033.6 | 1476.0 | 723.7 |
| 8 | 1072.0 | 1526.5 | 750.6 |
| 9 | 1128.2 | 1609.6 | 788.0 |
| 10 | 1162.3 | 1655.5 | 811.4 |
| 11 | 1209.4 | 1726.0 | 843.1 |
| 12 | 1247.4 | 1774.6 | 868.9 |
| 13 | 1297.3 | 1850.6 | 902.7 |
| 14 | 1347.8 | 1915.3 | 937.6 |
| 15 | 1392.1 | 1983.0 | 967.0 |

Bench CPU: about 150..160 s per corner (ckdly, 16 runs of 9.6 ns) and about 30 s (ckrx,
tt_1v20_25c) on this machine under load. These were under Sparse with a 4 ps cap; under
KLU at 10 ps ckdly takes 37..43 s (section "ckdly: time step", runs of 21 December,
schematic, mux4_ea and predrv extracted).

Start-up: at high codes the first clock pulses after a static start are
swallowed (at ss_1v14_125c, code 15, ck_d first toggles ~5.6 ns after the clock
starts); steady state is reached after that.

## ckdly: time step (benches/ckdly.sp)

Each code's run is under KLU with a 10 ps cap on the step. It was 4 ps under Sparse.
Before and after ran on the signoff netlists, build/nets/CORNER (mux4_ea and predrv
extracted, the rest schematic). Each deck ran as its own ngspice process through
benches/spice.py (prepare, run), one thread, beside other runs on the machine. The UTC
start times are below the table.

The row is delay_span (min 1.0 UI), and 1.07 UI (ff) to 2.25 UI (ss) is found. ff has 0.07
UI (29 ps) of margin, and the span gets 0.005 UI (2 ps), 7 % of that. The code steps get 1
ps against steps of 23 ps and more, and duty gets 0.2 points. Power gets 1 %. The absolute
delays get 1 %: no row reads them, and the model's sampling instants come from its own
clock-path deck (model, 2.4). Every figure stays within its tolerance. The absolute delay
moves most: code 0 is 2.5 ps later at tt and 3.3 ps later at ff (0.6 %). The error of a
longer step adds up along the 18 inversions. The span moves 1.0 ps at most (ff).

| figure (bench name) | tolerance | tt_1v20_25c before / after | ss_1v14_125c before / after | ff_1v26_m40c before / after |
|---|---|---|---|---|
| delay_code00_ps | 1 % | 731.69 / 734.22 | 1046.4 / 1048.1 | 520.22 / 523.47 |
| delay_code15_ps | 1 % | 1392.1 / 1393.8 | 1983 / 1984.1 | 967.03 / 969.26 |
| delay_span_ps | 2 | 660.39 / 659.59 | 936.62 / 936 | 446.81 / 445.79 |
| delay_span_ui | 0.005 | 1.5849 / 1.583 | 2.2479 / 2.2464 | 1.0723 / 1.0699 |
| delay_step_max_ps | 1 | 56.204 / 56.289 | 83.044 / 82.841 | 37.458 / 37.147 |
| delay_step_min_ps | 1 | 34.159 / 34.124 | 45.955 / 45.923 | 23.383 / 23.324 |
| monotonic | equal | 1 / 1 | 1 / 1 | 1 / 1 |
| duty_err_worst_pct | 0.2 | 2.2927 / 2.3144 | 4.6528 / 4.6661 | 1.3459 / 1.379 |
| power_code0_mw | 1 % | 0.51001 / 0.51002 | 0.4537 / 0.45407 | 0.57457 / 0.57584 |
| power_code15_mw | 1 % | 0.97058 / 0.97105 | 0.84538 / 0.84522 | 1.0783 / 1.0793 |
| CPU s | | 171 / 108 | 161 / 110 | 176 / 131 |

Runs (UTC): before tt 2026-12-21 00:19, ss 00:22, ff 00:22; after tt 2026-12-20 23:52, ss 00:32, ff 00:34.

### B sources in place of PULSE (21 December): not taken

The two PULSE clocks set four breakpoints a period, and the solver restarts with a small step
after each. A copy of the deck had them as B sources of the same waveforms (clamped 40 ps ramps,
the time into the period by floor() on time); those sources alone, at a 1 ps step, gave the PULSE
waveforms to 1e-14 V. The reference is the deck as committed with its cap at 2.5 ps (tstep 10 ps
unchanged). A version was to be kept only if every printed figure (26) stood at least as close to
the reference as the committed deck's, at all three corners.

Runs: schematic, mux4_ea and predrv extracted (ckdly itself schematic): the deck folders
(header.spice, cells.spice, .spiceinit) that `signoff sim signoff/lane.toml blocks --corner C`
writes, from its run of 2026-12-21 20:06 UTC at tt and its runs started 21:17 (ss) and 21:18 UTC
(ff), stopped once the folders were written. Each version ran as `ngspice -b` in a copy of its
folder, one thread, three at a time, 2026-12-21 21:19..21:30 UTC; each corner's versions ran
within 5 minutes of each other, beside other runs on the machine (load average 1..5 on 8 cores).
CPU is ngspice's own, user + system, for the 16 codes.

Each cell: reference / committed (10 ps) / B sources at 10 ps / at 5 ps.

| figure (bench name) | tolerance | tt_1v20_25c | ss_1v14_125c | ff_1v26_m40c |
|---|---|---|---|---|
| delay_code00_ps | 1 % | 731.5 / 734.2 / 733.9 / 731.9 | 1046.2 / 1048.1 / 1048.0 / 1046.6 | 519.8 / 523.5 / 523.6 / 520.5 |
| delay_code15_ps | 1 % | 1391.9 / 1393.8 / 1393.4 / 1392.3 | 1982.9 / 1984.1 / 1985.9 / 1982.7 | 966.7 / 969.3 / 969.1 / 967.3 |
| delay_code00..15_ps, largest move from the reference | 1 % | 0 / 2.77 / 2.49 / 0.48 | 0 / 1.87 / 3.05 / 0.38 | 0 / 3.69 / 3.97 / 0.69 |
| delay_span_ps | 2 | 660.47 / 659.59 / 659.47 / 660.36 | 936.69 / 936.00 / 937.94 / 936.10 | 446.93 / 445.79 / 445.43 / 446.79 |
| delay_span_ui | 0.005 | 1.5851 / 1.5830 / 1.5827 / 1.5849 | 2.2481 / 2.2464 / 2.2511 / 2.2466 | 1.0726 / 1.0699 / 1.0690 / 1.0723 |
| delay_step_max_ps | 1 | 56.20 / 56.29 / 56.12 / 56.18 | 83.06 / 82.84 / 83.00 / 83.06 | 37.48 / 37.15 / 37.45 / 37.41 |
| delay_step_min_ps | 1 | 34.15 / 34.12 / 34.07 / 34.14 | 45.96 / 45.92 / 45.80 / 45.98 | 23.39 / 23.32 / 23.15 / 23.42 |
| monotonic | equal | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 | 1 / 1 / 1 / 1 |
| duty_err_worst_pct | 0.2 | 2.290 / 2.314 / 2.284 / 2.291 | 4.651 / 4.666 / 4.736 / 4.680 | 1.343 / 1.379 / 1.338 / 1.341 |
| power_code0_mw | 1 % | 0.5100 / 0.5100 / 0.5107 / 0.5101 | 0.4536 / 0.4541 / 0.4540 / 0.4537 | 0.5743 / 0.5758 / 0.5761 / 0.5747 |
| power_code15_mw | 1 % | 0.9705 / 0.9710 / 0.9709 / 0.9706 | 0.8454 / 0.8452 / 0.8457 / 0.8454 | 1.0781 / 1.0793 / 1.0792 / 1.0784 |
| figures farther from the reference than the committed deck's (of 26) | | - / - / 6 / 2 | - / - / 11 / 2 | - / - / 15 / 0 |
| CPU s | | 113 / 43 / 41 / 70 | 108 / 37 / 35 / 56 | 116 / 42 / 40 / 64 |

The deck stays as committed. With only two sources there are few breakpoints: at 10 ps the B
sources save 4..5 % of the CPU, within the spread of the load, and stand farther from the
reference on 6..15 figures (span 1.00 / 1.25 / 1.50 ps off against 0.88 / 0.69 / 1.14 ps). At
5 ps they are nearer on all but 0..2 figures (span within 0.6 ps; farther on duty and power at
code 0 at tt, 0.008 against 0.006 points and 0.11 against 0.03 uW, and on duty at code 15 at ss,
0.029 against 0.015 points), but cost 52..62 % more. The committed deck's span stands 1.14 ps
(0.0027 UI) off the reference at ff, within the 2 ps and 0.005 UI above; its absolute delays
stand 1.9..3.7 ps late.

## Not run / not met
- ckrx's three-unit first stage (20 December) changed its delay (tt 231 -> 155 ps,
  ss 372 -> 227 ps, ff 146 -> 105 ps) and power (tt 0.26 -> 0.32 mW). The model's
  clock-path delays, the datasheet's ckrx rows and the lane and clock-path benches
  still carry the old figures; none of them was rerun with it. No mismatch or
  amplitude-margin run of ckrx was made: the only margin shown is that two units also
  work at x_ss_1v14_m40c and one does not.
- No layout; no mismatch run; no bench stepping the code on the running clock
  (the R5 check of the design review) was run here.
- ckdly's duty error at ck_d reaches 4.7% at ss_1v14_125c, code 15 (2.3% at tt): not
  within 2%; the plan gives no number for it ("small"). The skew between ck_d
  and ckb_d crossings was not measured.
- ckdly's steps alternate short/long (consecutive loads on nodes of opposite
  polarity, NMOS switches load falling edges more); the per-code delays are given
  for the model.
- The ckdly bench uses the div2q stand-in, not circuits/div2q.sp.
