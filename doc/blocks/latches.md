# Latch arrays: tx_lat8to4 and rx_lat4to8

All figures below are from the schematic (hand-written SPICE, junction areas from the kit,
estimated wire loads, no extracted layout), IHP SG13G2 PSP models, ngspice, one thread.
Each run: `python3 benches/run_block.py benches/<bench>.sp --corner <corner>`.
UI = 416.667 ps. Both blocks are static CMOS: transmission-gate latches and master-slave
flip-flops with clocked feedback (no dynamic storage, no reset).

## tx_lat8to4

`tx_lat8to4 d0 d1 d2 d3 d4 d5 d6 d7 ck300 ck300b ck0 ck90 ck180 ck270 q0 q1 q2 q3 vdd vss`

### Clock phase relation the lane must generate

- ck300 (300 MHz, 8 UI) **rises together with ck0, on every other ck0 rising edge**; ck300b is
  its complement. Call that instant R; ck0, ck90, ck180, ck270 rise at R, R+1, R+2, R+3 UI.
- The RTL launches each word on rising ck300 (d0..d7 change a little after R).
- Bit d_k goes out in MUX window k of the 4-UI period that starts at R+4 UI (the ck0 rise at
  which ck300 falls), d_(k+4) in window k of the period from R+8 UI. From word launch to its
  first bit on the line: 4 UI (plus the MUX's delay).
- Input timing: by construction d may change anywhere from R-2.5 UI to R+1.5 UI (the
  lo half is sampled at R+2..R+5 UI, the hi half captured at R+4 UI).

### Function

- hi half: d4..d7 are captured on falling ck300 (R+4 UI, mid-word) into four flip-flops
  (valid R+4..R+12 UI).
- q_k is a flip-flop on rising ck_(k+2) (ck_k is its complement). It samples d_k at R+2+k UI
  and the hi-half flop at R+6+k UI through a 2:1 transmission-gate mux.
- Each mux selects with ck300 for k = 0, 1, and with ck300 retimed 2 UI later (a flip-flop on
  ck180) for k = 2, 3. Every select edge is at least 1 UI from the sample it serves.
- q_k changes on rising ck_(k+2) (= falling ck_k): 1 UI plus clock-to-q after window k ends,
  2 UI less clock-to-q before the next window k opens.

### Devices and loads

- 160 MOS: 9 flip-flops x 16, 4 muxes x 4. The q_k output inverters are n 1u / p 2u; the rest
  is 0.3..1u.
- Clock inputs, gate width: ck300 ~8.4 um, ck300b ~8.4 um, ck0 and ck180 4.8 um, ck90 and
  ck270 3.2 um. Each carries an estimated wire of 8 fF (ck300, ck300b) or 4 fF (the phases).
- 5 fF of estimated wire on each q_k.

### Bench (`benches/tx_lat8to4.sp`)

- Clocks and data come from pulse/PWL sources with 40 ps edges through transistor inverters.
- Data: four words of the PRBS7 sequence, repeated (two 16-bit RTL words). Every d_j takes both
  values, and no two q_k carry the same sequence.
- Load: the real mux4_ea (circuits/mux4_ea.sp) on the same phases. Its out/outb drive inverter
  stand-ins of the predriver input stage.
- Checks cover 8 periods (32 MUX windows) and 16 q changes.
- order_ok: every q_k holds its expected bit through every MUX window k, with the window taken
  from the clock edges at the block's ports.
- qK_early_ps: worst time from the end of window k to the q_k change that follows it.
- qK_late_ps: worst time from a q_k change to the start of the next window k.
- serial_ok: the MUX output carries the expected bit at the end of every window (end-to-end
  order, d0 first).

### Figures (schematic, benches/tx_lat8to4.sp, each column that corner's run)

| figure | tt_1v20_25c | ss_1v14_125c | ff_1v26_m40c | limit |
|---|---|---|---|---|
| order_ok | 1 | 1 | 1 | 1 |
| serial_ok (with mux4_ea) | 1 | 1 | 1 | 1 |
| worst margin after window end (min over q_k), ps | 534.3 | 582.7 | 502.9 | >= 417 (1 UI) |
| worst margin before next window (min over q_k), ps | 683.1 | 624.0 | 724.1 | >= 417 (1 UI) |
| margin_min_ps | 534.3 | 582.7 | 502.9 | >= 417 |
| power_uw | 55.9 | 50.6 | 63.2 | (within the 1.5 mW budget for MUX, latches and predrivers) |
| bench CPU, s | 72 | 73 | 72 | |

Per-output margins at tt (ps, after / before): q0 538.7 / 683.8, q1 534.3 / 684.6,
q2 538.9 / 683.1, q3 534.7 / 684.6.

## rx_lat4to8

`rx_lat4to8 s0 s1 s2 s3 p0 p90 p180 p270 ck300 q0 q1 q2 q3 q4 q5 q6 q7 vdd vss`

### Timing

- What the block assumes: slicer k is clocked by p_(90k), and s_k changes 100..150 ps after
  rising p_(90k) and holds 4 UI. ck300 (from the div2 on p0/p180) toggles 50..100 ps after a
  rising p0, in either polarity.
- Let P be the rising p0 at which ck300 falls. All eight outputs change together just after
  that falling edge (~180 ps at tt) and hold 8 UI: they are **launched on falling ck300**.
- q0..q3 are the decisions made at P-8..P-5 UI, q4..q7 those made at P-4..P-1 UI (q0 is the
  earliest).
- The RTL captures on rising ck300 with ~4 UI of setup and hold. From the decision of q0's bit
  to the rising ck300 that takes it: 12 UI.
- With the other ck300 polarity, the word starts 4 bits later (the word alignment absorbs it).

### Function

- s0 is first held by a latch that is transparent while p90 is high. It then changes at rising
  p90, 1 UI after the slicer's change, clear of the ck300 edges that sit just after rising p0.
- A bits: a latch transparent while ck300 is low (it closes at rising ck300) holds s0 (from the
  p90 latch), s1, s2 and s3.
- Launch: a latch transparent while ck300 is high, then a latch transparent while ck300 is low.
  Together they are a flip-flop on falling ck300, for all 8 bits.
- ck300 is buffered locally by two equal inverters (n 2u / p 4u).
- p0 and p180 are not used inside; the ports are kept for the agreed interface.

### Devices and loads

- 172 MOS: 21 latches x 8, 2 clock inverters.
- ck300 input: 6 um of gate. p90/p270: one latch's TG gates, ~0.8 um each. p0/p180: no load.
- 10 fF of estimated wire on each q, and 10 fF on each local clock net.

### Bench (`benches/rx_lat4to8.sp`)

- Two copies share the phases and slicer bits. Copy X gets ck300 rising 75 ps after a rising
  p0; copy Y gets the complement.
- Phases and ck300 come from pulse sources (40 ps edges) through transistor inverters. The
  slicer bits come from PWL sources through inverters and change ~125 ps after their phase.
- Bits: 44 PRBS7 bits. Every q_j takes both values in each copy.
- Load: an RTL-flop stand-in (inverter n 0.5u / p 1u, ~3 fF) on each q.
- 7 rising ck300 edges x 8 bits = 56 bits are checked, with 25 q changes measured.

### Figures (schematic, benches/rx_lat4to8.sp, each column that corner's run)

| figure | tt_1v20_25c | ss_1v14_125c | ff_1v26_m40c | limit |
|---|---|---|---|---|
| bits_ok (both ck300 polarities) | 1 | 1 | 1 | 1 |
| setup_min_ps (q change to next rising ck300) | 1420.3 | 1315.6 | 1489.0 | > 0 (design aim ~4 UI = 1667) |
| hold_min_ps (rising ck300 to q change) | 1843.5 | 1917.2 | 1794.8 | > 0 (design aim ~4 UI) |
| power_uw (copy X) | 85.0 | 75.6 | 95.8 | (within the 0.7 mW budget for refgen, slicers, rx latches) |
| bench CPU, s | 97 | 103 | 94 | |

Extra runs at tt (bench copies with one edit, not kept as files): ck300 delay after p0 of 50,
100 and 250 ps gave bits_ok = 1 with the same margins.

## Bench checks

Each check below was run at tt_1v20_25c on a temporary copy of the bench with one edit:

| edit | result |
|---|---|
| tx: d0 and d4 swapped at the block | order_ok 0, serial_ok 0, q0 margins -1000 |
| tx: ck300 and ck300b swapped | order_ok 0, 7 of 16 changes found |
| tx: ck90 and ck270 swapped | order_ok 0, q1/q3 margins -1000 |
| tx: d0 driven with an unrelated waveform | order_ok 0, serial_ok 0 |
| rx: s1 and s2 swapped at copy X | bits_ok 0, margins -1000 |

A meas that finds nothing raises "Error" in ngspice, and the runner then fails the run.

## Not run

- No mismatch run and no extracted layout.
- No sweep of the slicer's clock-to-q: the bench uses 125 ps only.
- In the TX bench the RTL's launch delay is 150 ps only.
- The input-timing tolerance stated above comes from construction, not from a sweep.
- The lane-level check with the real div2 and ckbuf driving ck300 was not run.
