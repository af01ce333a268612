# The logic: registers, sequencer, TX and RX words

Synthesisable SystemVerilog under `rtl/`, one module a file, compiled by Icarus 13
(`iverilog -g2012`), clean under `verilator --lint-only -Wall` (5.046) and read by
yosys through read_slang (`synth -top lane_logic` gave 6,190 generic cells, 954
flip-flops, no warning, in the run of 2026-12-20 14:22 UTC, before delay tracking; not
repeated; the flow's figures in section 7 are of this version). The stock OpenROAD flow on it
is in doc/flow.md. Every figure below comes from the **model** (model/lane_model.py on the
parameter sets of model/stated.py) or the bench's still-slicer stand-in (section 5);
the logic bench simulates no circuit. Figures are from the run `python3
benches/logic.py` of 2026-12-23 04:26 UTC (Icarus 13, cocotb 2.1, 92 CPU s; 31 of 31
cases pass) unless a section names another; the optimum's margins moved with the model
since the run of 2026-12-20, and the figures of section 5's older rows are that run's
where the table says so. The signoff rows logic_bench,
logic_out_of_range and logic_reset were not run on this version.

## 1. Modules and clocks

The logic is nine modules; the table gives each one's clock and job.

| module | clock | function |
|---|---|---|
| lane_logic | all | top: reset release per clock, TX word source, driver codes on tx_ck150 |
| lane_regs | clk_cfg | register block (section 3) |
| lane_seq | clk_cfg | calibration and training sequence, mission with periodic ZQ and delay tracking (section 4) |
| rx_meas | rx_ck150 | RX measurements for lane_seq, by request and acknowledge; ph_q's words in each |
| prbs_gen | tx_ck150 | PRBS7 (x^7 + x^6 + 1), 16 bits a word, bit 0 first; the training word |
| prbs_chk | rx_ck150 | self-synchronising PRBS7 check of the RX stream |
| tx_ser | tx_ck150 -> tx_ck300 | 16 bits to 8, low byte first; bit 0 of each byte leaves on the falling tx_ck300 before the rest (tx_lat8to4 takes it first; doc/flow.md 2.3) |
| rx_des | rx_ck300 -> rx_ck150 | 8 bits to 16; captures rx_lat4to8's falling-ck300 launch on rising ck300 (S3); word rotation |
| tx_fifo | clk_cfg -> tx_ck150 | 4 words, Gray pointers, two-flop synchronisers |

Crossings: lane_seq asks rx_meas for a measurement by a toggle (`meas_req`), holds
the request's fields until the toggle comes back (`meas_ack`, two flops in clk_cfg),
and reads the held results then. The driver codes cross to tx_ck150 the same way
(`cal_tgl`, three flops): pu and pd are loaded together on one tx_ck150 edge, to
driver, replica and rep_line (R4). The TX mode and the word rotation are held for
many cycles and pass two flops. The reset is asserted at once and released through
two flops in each of the five clocks. The bench runs clk_cfg at 142.9 MHz,
asynchronous to the 300/150 MHz clocks; rx_ck150 follows rx_ck300 by 50 ps.

## 2. Ports

The ports of lane_logic, toward the analog side and the user, are these.

| port | dir | clock | to / from |
|---|---|---|---|
| clk_cfg, rst_n | in | - | configuration clock; asynchronous reset, low |
| reg_addr[5:0], reg_wr, reg_wdata[15:0], reg_rdata[15:0] | in/out | clk_cfg | register bus; rdata follows addr |
| cal_done, cal_fail | out | clk_cfg | status (also in STATUS) |
| tx_ck150, tx_ck300, rx_ck300, rx_ck150 | in | - | word and byte clocks of the TX and RX sides |
| tx_q[7:0] | out | tx_ck300 | tx_lat8to4; bit 0 first in time |
| rx_q[7:0] | in | rx_ck300 | rx_lat4to8 q0..q7, launched on falling ck300 |
| rx_data[15:0] | out | rx_ck150 | mission RX word in the trained rotation |
| pu[5:0], pd[5:0] | out | tx_ck150 | drv_sst, predrv_rep/drv_rep, rep_line legs |
| trim[4:0] | out | clk_cfg | rep_line echo trim (code up: rep_line's DC resistance up) |
| ref0..ref3[5:0] | out | clk_cfg | refgen |
| dly_therm[14:0] | out | clk_cfg | ckdly, 15-unit thermometer, one register bank (R5) |
| zq_pu[5:0], zq_pd[5:0], zq_sel, zq_swap, zq_clk | out | clk_cfg | zq_rep codes; zq_cmp input select (0: pin, 1: pd node), swap, strobe |
| zq_en | out | clk_cfg | zq_rep's en: its legs powered in each ZQ step and periodic update only, ZQ_SETTLE cycles ahead of the first pair (section 4); low after reset |
| zq_q | in | async | zq_cmp decision, two flops (clk_cfg) |
| ph_q | in | async | phase detector: the SR latch after the StrongARM clocked with slicer 0's clock on a phase-lead copy of the forwarded clock; two flops (rx_ck150), one sample a word. Named ph_q, not pd: pd[5:0] is the driver's pull-down code |
| far_mode[1:0] | out | clk_cfg | the far end's mode, which the bench obeys: 0 parked high, 1 parked low, 2 PRBS, 3 training word |

## 3. Registers

Addresses are 6 bits, data 16; reset values are the defaults every case runs with.

| addr | name | access | reset | content |
|---|---|---|---|---|
| 0x00 | CTRL | rw | 0x02FE | [0] start (write 1; reads 0); [1] ZQ, [2] references, [3] echo trim, [4] delay, [5] word, [6] periodic ZQ step enables; [7] delay tracking in mission; [9:8] far mode in mission; [10] TX from the FIFO; [11] TX sends the training word in mission (0x027E before [7]) |
| 0x01 | STATUS | r | - | [3:0] step (0xF idle), [4] busy, [5] done, [6] fail, [7] time-out, [8] out of range |
| 0x02 | FLAGS | r, w1c | 0 | sticky: [0] pu, [1] pd, [2] trim, [6:3] ref0..3 out of range, [7] no open delay code, [8] word, [9] time-out, [10] no ph_q crossing in TRK_MAP within reach of the code at mission entry (no tracking), [11] tracked delay code held at 0 or 15 |
| 0x03 | STEP_DONE | r | 0 | one bit a step (numbers below) |
| 0x04 | STEP_FAIL | r | 0 | one bit a step |
| 0x05 | TO_STEPS | rw | 4000 | iterations allowed in one step |
| 0x06 | TO_CYCLES | rw | 4000 | clk_cfg cycles allowed for one RX measurement |
| 0x07 | ZQ_PERIOD | rw | 2000 | clk_cfg cycles between periodic ZQ decisions in mission |
| 0x08..0x0D | INIT_PU, INIT_PD, INIT_TRIM, INIT_REF, INIT_DLY, INIT_ROT | rw | 32, 32, 16, 32, 0, 0 | start codes; a disabled step keeps them |
| 0x0E | MEAS_WORDS | rw | 4 | RX words a margin-scan test reads |
| 0x0F | HOLD_WORDS | rw | 2 | RX words held after a delay step |
| 0x10..0x16 | PU, PD, TRIM, REF0..REF3 | r | - | driver codes, trim, trained reference centres |
| 0x17, 0x18, 0x19 | DELAY, ROT, DLY_SCORE | r | - | delay code, word rotation, the winning margin score (reference counts) |
| 0x1A | ERR_COUNT | r, w clears | 0 | mission PRBS errors, saturating |
| 0x1B | TX_DATA | w | - | pushes a word into the TX FIFO |
| 0x1C | FIFO | r | - | [0] full |
| 0x1D | ZQ_SETTLE | rw | 16 | [7:0] clk_cfg cycles from zq_en's rise to the first comparator pair of a ZQ step or update |
| 0x1E | TRK_WORDS | rw | 32 | [5:0] RX words a tracking decision reads; 0 writes 1 |
| 0x1F | TRK_STAT | r | - | [3:0] the delay code, [4] polarity (ph_q's value for an early instant, from TRK_MAP), [7:5] state: 0 idle, 3 tracking, 4 no crossing within reach (held at c0) |
| 0x20 | TRK_MAP | rw | 0 | [15:0] ph_q's majority at delay code 0..15 (bit c at code c): the delay step's scan writes it when the step ends; a write sets it for a mission without that step |

There is no codes-per-UI register (S2): the delay is chosen by a margin scan.

## 4. The sequence

A write of CTRL[0] starts the sequence from idle, failure or mission. Steps are
numbered for STATUS, STEP_DONE and STEP_FAIL: 0 ZQ pull-up, 1 ZQ pull-down, 2
references, 3 echo trim, 4 references again, 5 delay, 6 word rotation, 7 mission. A
disabled step is skipped with its INIT code; the delay always walks to INIT_DLY one
unit at a time first.

1. **ZQ pull-up.** zq_rep's pull-up copy at code pu against the off-die bench
   resistor. zq_en rises as the step begins and the first pair starts ZQ_SETTLE cycles
   later (its strobe 8 cycles after that). Each decision is a pair: zq_cmp strobed with
   swap 0, then swap 1 (8 cycles to settle, 4 high, 4 low, the decision through two
   flops). Pin above VDD/2 in both: code down; below in both: code up; the pair
   disagreeing (inside the comparator's offset band) keeps the direction. The walk
   stops at the first change of direction, past the band. An edge scan follows: every
   code from lo, 2 below the lower of the last definite codes either side, to hi, 2
   above the higher (clipped to 0..63), gets 16 pairs, and the band's centre is placed
   from the counts of ones. Over a window that holds both edges whole, the ones of swap
   0 count 16 (hi - e0 + 1/2) on average and those of swap 1 16 (e1 - lo + 1/2), e0 and
   e1 being the codes at which each decision is 1 half the time, so

   32 x centre = 16 (lo + hi) + ones(swap 1) - ones(swap 0),

   rounded to the nearest code, a half to the even code. The comparator's noise spreads
   each edge over a code or two and the counts place it to a fraction of a code; the
   result does not depend on where the window's ends fall, and no rounding leans one
   way. A time-out iteration is one walk step or one scanned code.
2. **ZQ pull-down.** The pull-down copy at pd under a pull-up copy at the calibrated
   pu; node above VDD/2: code up. The same walk and scan, the counts with the other
   sign (swap 0 reads 1 below the band here). Both codes then go to driver, replica and
   rep_line together on one tx_ck150 edge, and zq_en falls; it stays high from the
   pull-up step's start to here, and falls at once on a failure or time-out.
3. **References.** Far parked high, near TX sending PRBS7; the four slicers' references
   are searched at once, each from INIT_REF (32): each step reads 2 RX words, 8
   decisions of each slicer (RX word bit i is slicer i mod 4); more ones than zeros: code
   +1, fewer: code -1, equal: hold. A balanced count puts the reference at the
   threshold, so a hold counts as a change of direction. A slicer stops on its 6th
   change of direction or hold, without moving, and its result is the code then. Far
   parked low, the same. Centre = floor((high + low + 1) / 2). Without the count of
   holds a still, noise-free input whose trip code lies in a slicer's alternation band
   (its threshold moves up after a 1, so the decisions alternate: 4 ones of 8, section
   5) held the search until its time-out. benches/offset.py mirrored the search before
   this rule and does not count holds yet.
4. **Echo trim (R2).** Far parked low, then high; at each the four trips are searched
   (as above, starting from that level's trips) with the own bit held high, then low.
   The difference d is the sum over both levels and four slicers of (trip with own high
   - trip with own low). d > 0 (own high reads higher, the replica swings too little):
   trim up. The trim steps while d keeps its sign; a change of sign, or zero, is
   measured again, and if the two measurements together still show it, the better of
   the last two codes by |d| is kept. The stop is finer than the plan's 1 LSB rule (an
   LSB of every trip): the 1 LSB rule stopped a code short at the fast model's noise.
5. **References again**, as 3.
6. **Delay (T1, T2, R5).** Far PRBS. For codes 0..15 in turn (the code walks one unit
   at a time, HOLD_WORDS held after each), the four references move together up by d
   and down by d from their centres; a test reads MEAS_WORDS RX words after one settling
   word and fails on any self-synchronising PRBS7 error (a bit that breaks
   s[n] = s[n-6] ^ s[n-7], or a run of seven zeros). The code's score is the first d
   that fails (0 if the centres fail), the smallest margin of the eight in reference
   counts; a reference that would leave 0..63 ends the scan there. A threshold between
   two clean ones is clean, so after the first open code the scan starts at the best
   score less one and a code that fails there is not scanned further. The winner is the
   centre of the longest run of codes at the best score (not joined across 15/0). Needs
   no codes-per-UI figure and holds with one, two or no error regions in the sweep. A
   sweep with no clean code fails the step (flag 7). The first test at each code also
   counts ph_q (rx_meas, one sample a word), and its majority at each code makes a map.
   Before the step ends, the crossing that mission would follow (the map's nearest to the
   trained code, as in step 8) is tested: the code walks to each of its two codes, the
   four references move together up and then down by half the best score there, and the
   code walks back. All four tests clean: TRK_MAP takes the map. Any error, a reference
   that would leave 0..63, or no crossing within reach: TRK_MAP is written 0, so mission
   holds the trained code (flag 10). Mission never walks to a code this step did not
   find open at half the best margin.
7. **Word rotation (S1).** The far end repeats the training word 0x0F35, whose 16
   rotations all differ. rx_meas looks for the rotation r with {word, previous
   word}[r +: 16] equal to it; the same r in 8 consecutive words sets ROT, which rx_des
   holds. Repeats until found or time-out.
8. **Mission.** Far mode from CTRL[9:8]; TX from PRBS, the FIFO or the training word.
   The first words after the change are not counted; then PRBS errors are counted over
   16-word measurements into ERR_COUNT. Every ZQ_PERIOD cycles (from one update's start
   to the next) an update raises zq_en, waits ZQ_SETTLE cycles, makes one decision pair
   for pu, then one for pd, and lowers zq_en (108 cycles high at ZQ_SETTLE 40, 84 at the
   default 16): a code moves one LSB only on two equal decisions in a row, both codes go
   out together on one tx_ck150 edge (R4). A code at its end sets its sticky flag and
   stays. Between updates, and in every state outside the ZQ steps, zq_en is low.
   **Delay tracking** (CTRL[7]): the supply and junction move the forwarded clock's
   1.1..1.8 ns of CMOS delay and not the data, and ph_q flips where slicer 0's instant
   crosses a fixed phase of the forwarded clock. rx_meas counts the words with ph_q high
   (two flops in rx_ck150, one sample a word) in every measurement; with tracking on, each
   mission error count runs TRK_WORDS words instead of 16 and serves the loop too. At
   mission entry the loop takes the crossing and its polarity from TRK_MAP (the delay
   step's scan, or a bus write when that step is off), with no code visited: of the code
   pairs (b, b + 1) whose map bits differ, the nearest to the code c0 held then, at
   b - c0 <= 3 above or c0 - 1 - b <= 3 below (the lower pair on a tie); TRK_MAP[b] is
   the value that means early (code up). If no pair lies within reach, flag 10 is set
   and the code stays at c0. Then each count with more than 3/4 of its words early moves
   the code up one, more than 3/4 late down one, else it holds; at 0 or 15 flag 11 is
   set and the code stays. So from c0 the code walks toward the crossing one unit a
   count and dithers between the two codes around it. Every move walks one thermometer
   unit, HOLD_WORDS held after it, as in the delay step (the error count leaves those
   words out). The periodic ZQ update runs between counts. Clearing CTRL[7] holds the
   code; a start (CTRL[0]) stops the loop at once and the next mission starts again
   from TRK_MAP.
   Tracking holds only while the crossing stays within codes 0..15; `make drift` runs
   the entry at the slow corner and moves between the ends of the supply and junction
   ranges (README, Results, and signoff/pending, tracking-reach).

Every step has a time-out (TO_STEPS iterations; TO_CYCLES for each RX measurement),
which ends in the fail state with STATUS[7] and flag 9. A code pinned at its end
(pu, pd, trim, a reference) ends in the fail state with STATUS[8] and its flag; the
driver keeps its codes from before the step (the initial 32/32 after reset), the
calibration copy stays at its end, and nothing waits on a decision that never comes.

## 5. The logic bench and its cases

`python3 benches/logic.py` (command bench `logic`, no corners) runs every case below
in one Icarus simulation (tb/tb_lane.sv around lane_logic, tb/test_lane_logic.py on
LaneModel) and prints `failures`, `out_of_range_reported`, `unknown_outputs` and the
figures in the table. The bench stands in for rx_lat4to8 (bytes launched on falling
rx_ck300), calls `LaneModel.rx_word` once a word with the codes on the ports and the
TX word, and `zq_compare` on each zq_clk edge; tb_lane.sv counts every zq_clk rise
with zq_en low and the fewest clk_cfg edges from zq_en's rise to a strobe. Checks
against `LaneModel.optimum()`:
pu and pd within 1 code; the trained codes' echo DC (model, worst of far parked low
and high) within one reference LSB; each reference within 3 counts; the trained
codes' smallest margin (model, noise-free, PRBS7) within 3 reference counts of the
optimum's (a count is 6.3 to 7.0 mV by corner).

The cases and their results, from the run named at the top, are these.

| case | what | result |
|---|---|---|
| reset_no_unknown | every output bit, zq_en included, x/z during reset and 1 us after it | 0 unknown bits: pass |
| close_slow | both loops, slow model, register defaults (delay tracking on; ph_q from the model's ph_map, 1111000000111111); then 600 mission words | pu 42, pd 44 (optimum 42, 44), trim 6 (7), delay 2 (9); echo 1.49 mV; 19,634 RX words to mission; the crossing 3 \| 4 fails the delay step's check (code 4 shut on the model), so TRK_MAP 0, flag 10, the code held at 2; 0 errors in 599 words: pass |
| close_typical | the same, typical model (ph_map 0000000001111111) | pu 21, pd 22 (21, 22), trim 18 (18), delay 7 (8); echo 0.94 mV; 14,598 words; the crossing 8 \| 9 fails the check (code 9 at ~4 mV on the model): TRK_MAP 0, flag 10, held at 7; 0 errors in 600 words: pass |
| close_fast | the same, fast model (ph_map 1111111111110000) | pu 8, pd 10 (8, 10), trim 24 (24), delay 11 (11); echo 1.05 mV; 16,325 words; the crossing 11 \| 12 passes the check (the model keeps 50.2 mV at code 12 against the 49.1 mV tested: 7 counts, half the best score 15): tracking, polarity 1, dithering 11 / 12; 0 errors in 599 words: pass |
| oor_bench_resistor_high | bench resistor 1 kohm: pu pins at 0 | reported (fail, out of range, flag pu), no hang: pass |
| oor_bench_resistor_low | bench resistor 60 ohm: pu pins at 63 | reported: pass |
| oor_comparator_stuck | zq_q stuck at 0, a comparator that never trips | reported as pu out of range: pass |
| zq_band_centre | ZQ steps alone (INIT_PU, INIT_PD 32) on a noise-free stand-in comparator with placed offset bands (pu, pd as lo..hi, and the fraction of 1s at the code above hi): 19..23 and 40..43; 20..23 and 41..44; 20..22 with 1/4 and 40..43 with 1/4 | centres 21, 41.5; 21.5, 42.5; 21.375, 41.875: pu, pd 21, 42; 22, 42; 21, 42, exactly those wanted (the halves to the even code, one up and one down); 331 to 364 pairs a run: pass |
| timeout_far_silent | the far end's clock stops before the reference step | time-out in step 2 after TO_CYCLES: pass |
| timeout_step_limit | TO_STEPS = 4 | time-out in step 0, not out of range: pass |
| ref_hold_band | reference step alone, register defaults, on still slicers: each trip code's threshold inside that slicer's alternation band (4 ones of 8 there); trips 44, 40, 47, 42 (parked high) and 26, 18, 30, 20 (low) | centres 35, 29, 39, 31, exactly those expected, in 389 RX words: pass (in a copy with the search's previous rule, run of 14:09 UTC: time-out in step 2 after 36,812 words) |
| ref_between_codes | the same with each level between two codes, above one code's band and below the next code's threshold | centres 36, 30, 39, 32 (35..36, 29..30, 39..40, 31..32 allowed: either code of a pair may end a search), 398 words: pass, as before the change |
| r4_temperature_ramp | mission, r_scale 1.0 -> 1.066 in 12 steps of 2.5 us, ZQ_PERIOD 150 | pu 21 -> 24, pd 22 -> 24 (optimum at the end 24, 25); 6 code updates, no step over 1 LSB; 0 PRBS errors: pass |
| s1_word_rotation | LaneModel rotation 0..15; word step alone, then the training word in mission | 16 different rotations found; 32 mission words each equal to 0x0F35: pass |
| t1_far_phase | far phase 0, 0.25, 0.5, 0.75 UI at each model; references and delay | worst margin loss 1.51 counts (slow, 0.75 UI); 12 of 12 within 3; 7 sweeps with one error region, 5 with two: pass |
| t1_no_error_region | typical model, the 16 delay codes squeezed into 0.3 UI (0.25 UI before the optimum's instants to 0.05 after): no code shuts the eye | delay 10 (optimum 12), margin 98.0 against 101.7 mV (0.56 counts): pass |
| r5_thermometer | every dly_therm change in all the runs above, the tracking cases included | 1,228 changes, each one unit of a thermometer: pass |
| tx_fifo_order | 4 words written before start (FIFO full), then TX from the FIFO | the 64 bits leave in order, once: pass |
| trk_lock | fast model at its optimum's codes, delay c0 = 7, no step enabled; TRK_MAP written from the detector: crossing at x = 7.4, early-value 1 (1111111100000000); 1,500 words | tracking 11 words after mission entry, no code visited; codes 7 and 8 only (30 moves); polarity 1, no flag; 0 PRBS errors: pass |
| trk_drift_up | the same from c0 = 5, x from 5.4 to 10.4 over 3,000 words (from word 400); 4,200 words | worst distance code to x 1.09 (limit 1 + the drift over the loop's measured latency: the longest interval between moves, 89 words, plus a decision's span from its first word to its move, 41 words: 1.217); code 11 at x 10.4; 84 moves; 0 errors: pass |
| trk_drift_down | c0 = 10, x from 10.4 to 5.4 | worst 1.09 (limit 1.153: 51 + 41 words); code 5 at x 5.4; 85 moves; 0 errors: pass (with the limit of the interval alone, 1.085, a miss: it left out the words a decision reads) |
| trk_inverted | as trk_lock, ph_q reads 0 while early (0000000011111111) | polarity 0 from TRK_MAP; codes 7 and 8 only; 0 errors: pass |
| trk_no_crossing | c0 = 7, ph_q constant 0, then constant 1 (TRK_MAP all 0, all 1) | state 4 and flag 10 11 words after mission entry, no code visited, TRK_STAT code 7; 0 errors: pass (both) |
| trk_end | c0 = 12, x from 12.4 to 18.4 over 1,200 words | code up to 15 (dithering 12/13, 14/15 on the way), then held at 15 with flag 11: pass; 516 PRBS errors, not judged (the model's eye does not move with x and is shut at 13) |
| trk_off | CTRL[7] clear, x = c0 + 3.4 | the code stays 7 through 1,500 mission words; state idle, no flag; 0 errors: pass |
| trk_restart | x from 5.4 to 10.4 over 1,000 words, then still; once code and x are at 10, INIT_DLY 9 and a start | loop idle from the start on; code walks 10, 9; the new mission tracks from TRK_MAP at once: 9, 10, 11, then 10 / 11 at x 10.4; 0 errors after the restart: pass |
| trk_from_scan | fast model, the delay step on, a table detector (1111111111100000), twice; the first run on the model's own ph_map | both runs train c0 = 8; TRK_MAP read over the bus equals the map (run 1: the model's ph_map, crossing 11 \| 12 at 102.6 / 55.0 mV; run 2: 10 \| 11, 85.3 mV the smaller); codes 8, 9, 10, 11, then 10 / 11, none below c0 or above 11; polarity 1; 0 errors: pass |
| trk_check_shut | typical model, the delay step on, a table detector whose crossing nearest c0 = 8 is 9 \| 10, code 10 shut on the model (-22.9 mV) | the check fails: TRK_MAP 0, flag 10, state none, the code held at 8; 0 errors: pass |
| trk_map_far | TRK_MAP written with its one crossing 3, 4 and 5 codes above and below c0 | at 3 (b - c0 = 3 above, c0 - 1 - b = 3 below): tracking, the walk to it (7 .. 11; 9 .. 5); at 4 and 5: state none, flag 10, the code held; 0 errors: pass |
| trk_map_tie | crossings one code either side of c0 = 8 in both senses, and unequal distances in both orders | the lower pair on a tie (polarity 0, then 1); the nearer pair otherwise; 0 errors: pass |
| zq_enable | ZQ, then mission with periodic ZQ at ZQ_SETTLE 40 and ZQ_PERIOD 400; then periodic ZQ off (CTRL[6] cleared, no start); and every strobe of the runs above | one zq_en pulse over both ZQ steps (10,139 cycles, 594 strobes); 4 updates in 1,800 mission cycles, each 108 cycles high with 4 strobes, at least 310 cycles low between; first strobe 49 or 50 cycles after zq_en's rise (40..52 allowed); no zq_en in 1,200 cycles with periodic ZQ off; 5,366 strobes in all, none with zq_en low, the earliest 25 cycles after its rise at the default 16: pass |

The still slicers (tb/lane_bench.py, `StillSlicers`) stand in for the model in the two
reference cases: a still, noise-free sum at each parked level, and a slicer whose
threshold stands kick_k higher after a 1, kick 1.0, 2.5, 3.5 and 4.5 mV for slicers 0..3
(the offset bench's alternation band, 1..4.5 mV at sum); the own bits play no part.

The phase detector (tb/lane_bench.py, `PhaseDetector`) stands in for ckpd in every
case, in training and in mission alike: ph_q is written once a word at rising rx_ck150
from the code on dly_therm. By default it reads the model's own ph_map (the parameter
set's decision at each code: ckpd on transistors in an extracted set, the pad clock's
phase at slicer 0's instant in a stated one); a case may instead give a table, or a
crossing x (a float, noise-free: the early value below x, the other above) that may
drift linearly over a span of mission words; `const` ties ph_q to 0 or 1. The tracking
cases run the fast model at its optimum's pu, pd, trim and references with the delay
preloaded, TRK_MAP written from the detector and no step enabled, so the mission
starts at once; codes 5..11 there keep 80 mV or more of the model's margin, so their
PRBS count is judged (0), except in trk_end. A close case that ends with TRK_MAP set
is also checked on the model: both codes of the crossing keep at least the references'
move the check tested there (tb/lane_bench.py, `tracking_check`).

The ZQ steps were checked over noise draws outside the bench's seed: the close
cases' calibration (register defaults, no mission words) at LaneModel seeds 1..20 at
each model, in one Icarus simulation of a scratch copy of the bench (model; runs of
2026-12-20 14:18 UTC with the RTL before the edge scan and 14:21 UTC with it). The
table gives the runs with pu and pd both within 1 code of the optimum.

| model | walk only, mean rounded up | walk and edge scan |
|---|---|---|
| slow | 20 of 20 | 20 of 20 (all on the optimum's codes) |
| typical | 12 of 20 (pd 2 codes high in 8) | 20 of 20 (14 on the optimum's codes, 6 with pu and pd 1 high) |
| fast | 17 of 20 (pd 2 codes high in 3) | 20 of 20 (all on the optimum's codes) |

With the edge scan every other check of those 60 runs passed too; before it, 48 of
60 (a fast run also lost more than 3 counts of margin). Typical is the hard case: the
model's pull-up trip lies at code 21.43, so 21 and 22 are nearly as good, and pd
follows pu through copy B. A Python mirror of both searches on
`LaneModel.zq_compare` (a scratch script, not kept; it leaves out the bench's timing)
over seeds 1..400 gave pu and pd within 1 code in 94.3 %, 67.5 % and 87.7 % of them at
slow, typical and fast with the walk alone, and in 100 % at all three with the edge
scan as built (16 pairs a code, 2 codes beyond the walk's definite decisions); 8
pairs a code gave 99.3 % at typical (model). close_typical was a listed miss before
the edge scan (pu 22, pd 24 in the run of 14:10 UTC): the walk's rule, the mean of the
last definite codes either side rounded up, read pu a code high at typical, and the
pull-down step then compared against copy B at that pu.

T1 in detail: delay trained / model optimum, margin trained / optimum in mV, and the
error regions of the sweep (codes where the model's eye at the trained references is
shut, not joined across 15/0).

| model | 0 UI | 0.25 UI | 0.5 UI | 0.75 UI |
|---|---|---|---|---|
| slow | 9/9, 87.4/92.6, 2 | 7/1, 86.1/93.2, 1 | 6/6, 88.1/92.7, 2 | 3/11, 83.6/93.1, 1 |
| typical | 7/8, 95.5/101.5, 2 | 5/5, 95.8/101.1, 1 | 12/3, 100.4/101.7, 2 | 9/10, 95.9/101.4, 2 |
| fast | 11/11, 97.8/102.4, 1 | 2/4, 91.1/100.1, 1 | 1/4, 92.9/99.5, 1 | 0/11, 92.8/100.3, 1 |

Where the delay differs from the optimum's by many codes the eye spans more than one
UI of the sweep or is flat across it: the margin, which is what the check judges,
stays within 1.6 counts. The model adds 3 mV rms noise to each decision; the margin
scan reads 16 decisions of each slicer a test, so these are short runs and no error
rate is claimed.

The planted fault `tests/faults/logic_zq_sense.patch` (the ZQ pull-up search moving
the wrong way) was applied with `patch -p1` to a copy of the project: the bench
there printed failures = 6 (the three close cases, the R4 ramp, zq_enable and
zq_band_centre, whose ZQ steps fail; runs of 2026-12-20 14:29 UTC, and 14:40 UTC
with the patch's context moved to the present line numbers). The reset test
was checked the same way in the run of 2026-12-20 03:09 UTC, not repeated: a copy
whose tx_ser leaves q out of its reset printed unknown_outputs = 8 (tx_q, during
reset).

## 6. The training runner

`benches/train.py` runs the same RTL and bench on one parameter set with the register
defaults (`run_training(params, workdir)`, or `python3 benches/train.py PARAMS.json
[--plot PNG]`, or `--stated KIND`) and returns the codes, status, out-of-range flag,
the trace of codes against RX words, the model's optimum and the checks above; it
raises TrainingError when the parameters are missing or garbled or the simulation
leaves no result. `doc/plots/training_trace_{slow,typical,fast}.png` were made by
`python3 benches/train.py --stated KIND --plot doc/plots/training_trace_KIND.png`
(model), before the ZQ edge scan; they have not been made again, and their ZQ part
is now longer. A training takes 13,900 to 18,800 RX words (93 to 125 us simulated),
20 to 24 CPU s, most of it the ZQ edge scan; run by hand on 2026-12-20 14:31 UTC
(`--stated KIND --workdir DIR`): slow pu 42, pd 44, trim 6, delay 9, margin 85.3 mV
against 92.6; typical 21, 22, 17, 8, 91.8 against 101.5; fast 8, 10, 24, 8, 93.9
against 102.4; pu and pd on the optimum's codes in all three, no check failed, no
mission error in 600 words.

## 7. Not done, and limits

- The flow with delay tracking (`make flow`, 2026-12-22 19:20..19:47 UTC, 1,539 CPU s;
  ph_q added to the SDC's asynchronous inputs by flow/sdc.py): routed with 0
  violations, setup met by 0.0668 ns (slow) and hold by 0.063 ns (fast), 8,190 cells
  (7,899 before), 0 check_setup warnings; doc/plots/flow_lane_logic.png is this run's.
  doc/flow.md's figures are the run below's and were not rewritten.
- The flow in the clean-clone CI run of 0cac715 (the learning reach of four codes;
  2026-12-22 21:11 UTC onwards): setup met by 0.0301 ns (slow), hold by 0.0646 ns (fast),
  0 route violations, 0 check_setup warnings, 8,173 cells.
- The stock OpenROAD flow (doc/flow.md, run of 2026-12-21 07:42..08:03 UTC): routed
  with 0 violations, setup met by 0.053 ns at the slow corner and hold by 0.057 ns at
  the fast one, with tx_q[0] launched on falling tx_ck300 and each tx_q bit timed
  against tx_lat8to4's own taking instant; the logic bench (failures = 0) and the
  lane bench's TX words (bit 0 moved with it) were run after the change.
- The delay window is not joined across codes 15/0 (R6's rule for the old
  window-centring; the margin scan replaced it).
- The ZQ edge scan makes the ZQ steps about 11 times longer than the walk alone
  (10,139 clk_cfg cycles with zq_en high for both steps in zq_enable, 71 us at 142.9
  MHz, against 891 before), and the logic bench's CPU time grew from 63 to 74 s. Its
  16 pairs a code and 2-code margin are set from the model's 3 mV rms comparator noise
  and offset band (2.2 to 3.5 codes wide); a comparator noisier than that spreads the
  edges past the window, which is not checked in hardware. Where the window is clipped
  at code 0 or 63 an edge beyond it is not counted whole.
- pd is searched under copy B at the calibrated integer pu, so an error of pu carries
  into pd; where the model's pull-up trip lies near a half code (typical, 21.43) pu
  and pd both land a code high in some noise draws (section 5).
- Periodic ZQ in mission follows slowly at ZQ_PERIOD 150: in the R4 case pd stayed at
  24 while the optimum moved to 25 (within the 1-code check); no step exceeded one LSB.
- ZQ_SETTLE's default, 16 cycles (112 ns at the bench's 142.9 MHz clk_cfg), is not
  taken from a simulation of zq_rep switched by its en pin; a longer settling only
  needs the register raised.
- benches/offset.py mirrors the reference search without the count of holds.
- The mission error count leaves out the few words of each request/acknowledge round.
- The training word is fixed by a parameter (0x0F35, model.lane_model.TRAIN_WORD).
- Delay tracking moves the live code in mission by design, but only from the trained code
  toward a crossing that the delay step tested at half its best margin, and then
  dithers between the two codes around it. The check reads each code over MEAS_WORDS
  (4) words a side with d = best >> 1 rounded down: on the fast model it passed code
  12, where the model keeps 50.2 mV against 49.1 tested (half the optimum is 51.3). On
  the slow and typical stated models the crossing nearest the trained code is shut or
  narrow, so the check turns tracking off there (flag 10); whether a model's crossing
  lies in its eye is the model's and ckpd's to settle (on the extracted sets of the
  slow corner the check passed at all four ends of the ranges: README, Results).
- The check resolves its shift only statistically, and the bench's model check of it
  (the crossing's codes keep the shift tested) passes in this suite by where the runs
  fall: a copy with the check's up and down tests merged into one state (2026-12-23
  06:30 UTC, not kept) moved the suite's timing, trk_from_scan's first run trained ref3
  30 instead of 29, and the check passed code 12 at 48.9 mV noise-free against 49.1 mV
  tested (the same with 32 words a test).  A test one count stricter held every case
  but turned tracking off at ss_1v14_125c's extracted model (signoff/pending,
  tracking-check-resolution).
- The bench's LaneModel eye does not move with the detector's crossing: in the drift
  cases the codes the loop reaches keep their margin only because the fast model's
  codes 5..11 are all open; trk_end's errors are that, not the loop.
- The fault patch tests/faults/logic_zq_sense.patch still applies (`git apply --check`);
  the fault run with it was not repeated on this version.
