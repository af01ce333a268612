# Clock receive front: ckrx and ckdly

All figures below are from the schematic (kit models, junction areas left to the
kit, estimated wire loads), run with benches/run_block.py; each table names its
bench and corner. Nothing here is extracted layout.

## ckrx: forwarded-clock receiver

`ckrx ckp ckn ck ckb vdd vss`

Function: takes the 1.2 GHz differential forwarded clock from the clock pair and
gives CMOS ck (in phase with ckp) and ckb. 100 ohm differential termination (two
50 ohm rppd to a common node bypassed by a 600 fF cap_cmim), 152 fF cap_cmim AC
coupling on each leg into a self-biased inverter (10 kohm rppd feedback), a second
inverter, a weak cross-coupled pair between the legs (complementary outputs, duty
pulled to 50%), and a two-inverter output taper.

Devices: 20 MOS (sg13_lv), 4 rppd, 3 cap_cmim (27 devices).

Bench (benches/ckrx.sp): far die = complementary rail-to-rail pulses through
50 ohm, 30 ps edges, 200 fF far pad; the clock pair's model `channel_ck`
(circuits/channel.sp); the near pads (pad_io); ckrx; load = the real ckdly at code
0 with the div2q stand-in on its outputs. 14 ns from the DC operating point (ckp
low, ckn high), 14 cycles measured one by one. Settling time: start of the first
cycle after which every cycle's delay is within 2 ps and its duty within 0.5% of the
last cycle's. The deck checks its own input first (period 833.3 ps, 50% duty) and
fails on a missing or out-of-order edge.

| figure (schematic, benches/ckrx.sp) | tt_1v20_25c | ss_1v14_125c | ff_1v26_m40c | limit |
|---|---|---|---|---|
| duty error, worst of ck/ckb (%) | 0.13 | 0.33 | 0.02 | <= 2 |
| ck rise 20-80% (ps) | 25.3 | 35.7 | 18.4 | |
| ck fall 80-20% (ps) | 22.7 | 32.5 | 16.8 | |
| delay, input differential crossing to ck (ps) | 231 | 372 | 146 | |
| settling from the DC state (ns) | 3.7 | 4.6 | 2.9 | ~5 |
| supply power (mW) | 0.26 | 0.22 | 0.32 | budget 2.5 |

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

Bench CPU: about 150..160 s per corner (ckdly, 16 runs of 9.6 ns) and about 30 s (ckrx, tt_1v20_25c) on this machine under load.

Start-up: at high codes the first clock pulses after a static start are
swallowed (at ss_1v14_125c, code 15, ck_d first toggles ~5.6 ns after the clock
starts); steady state is reached after that.

## Not run / not met
- No layout; no mismatch run; no bench stepping the code on the running clock
  (the R5 check of the design review) was run here.
- ckdly's duty error at ck_d reaches 4.7% at ss_1v14_125c, code 15 (2.3% at tt): not
  within 2%; the plan gives no number for it ("small"). The skew between ck_d
  and ckb_d crossings was not measured.
- ckdly's steps alternate short/long (consecutive loads on nodes of opposite
  polarity, NMOS switches load falling edges more); the per-code delays are given
  for the model.
- The ckdly bench uses the div2q stand-in, not circuits/div2q.sp.
