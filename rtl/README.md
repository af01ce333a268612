# The logic

Synthesisable SystemVerilog, one module a file; Icarus 13 (`iverilog -g2012`) compiles
it and yosys reads it through read_slang. The register map, the ports, the sequence,
the states and status bits and the logic bench's cases and results are in
`doc/logic.md`. The stock OpenROAD flow on it (`flow/run.py`) is in `doc/flow.md`.

| module | clock | function |
|---|---|---|
| lane_logic | all | top: reset release per clock, TX word source, driver codes on tx_ck150 |
| lane_regs | clk_cfg | codes, mode, status, error counts, time-out limits, ZQ settling count, sticky out-of-range flags |
| lane_seq | clk_cfg | reset -> ZQ pull-up (bench resistor) -> ZQ pull-down (calibrated pull-up copy), each a walk past the comparator's offset band, then 16 comparator pairs at each code across it and the band's centre from the counts -> references (far parked high, then low; sign-sign from start code 32, 6 reversals or balanced holds) -> echo trim (far parked low and high; own bit high, then low) -> references again -> delay (far PRBS; margin scan at each of the 16 codes) -> word rotation (far training word) -> mission with periodic ZQ and delay tracking (crossing and polarity from TRK_MAP, the delay step's map of ph_q's majorities, tested there at half the best margin; then one code a TRK_WORDS count on a 3/4 majority, no code visited to learn). zq_en powers zq_rep in the ZQ steps and each periodic update only, ZQ_SETTLE cycles ahead of the first pair. Every step has a time-out and a done/fail status; a code pinned at its end is reported out of range |
| rx_meas | rx_ck150 | RX measurements for lane_seq by request/acknowledge: ones by slicer, PRBS errors, the training word's rotation; in each, the words with ph_q (phase detector, two flops) high |
| prbs_gen | tx_ck150 | PRBS7, 16 bits a word; the fixed training word |
| prbs_chk | rx_ck150 | self-synchronising PRBS7 check of the RX stream |
| tx_ser, rx_des | tx_ck300/150, rx_ck300/150 | 16 <-> 8 bits; rx_des captures on rising ck300 and holds the word rotation |
| tx_fifo | clk_cfg -> tx_ck150 | 4 words, Gray pointers |

Rules the RTL keeps:

1. **Word rotation from a fixed word, not from PRBS (S1).** Every rotation of PRBS7
   checks clean, so the far end repeats 0x0F35, whose 16 rotations all differ; rx_des
   takes the rotation that reproduces it and holds it. The logic bench runs every
   divider start state and checks mission words that are not PRBS.
2. **No codes per UI (S2, T1, T2).** The delay is the code with the largest smallest
   vertical margin of the four references, found by moving them up and down from their
   centres until PRBS errors appear; one, two or no error regions in the sweep are all
   the same to it.
3. **The 300 MHz hand-over (S3).** rx_lat4to8 launches q0..q7 on falling ck300;
   rx_des captures on rising ck300.
4. **Delay steps (R5).** The 4-bit code walks one step at a time and is decoded to the
   15-unit thermometer in one register bank; RX measurements wait HOLD_WORDS words
   after each step.
5. **Code updates in mission (R4).** pu and pd move one LSB at a time and reach driver,
   replica and rep_line together on one tx_ck150 edge.
6. **zq_rep powered only while calibrating (R4).** zq_en is high in the ZQ steps and
   in each periodic update, rises ZQ_SETTLE clk_cfg cycles before the first pair, and is
   low otherwise, in mission between updates too; the logic bench checks every strobe
   against it.
7. **ZQ centre from counted edges.** Each ZQ step counts the ones of 16 comparator
   pairs at every code across the offset band and takes the centre between the two
   edges to the nearest code, a half to the even one: no rounding leans one way, so
   the pull-down step, which compares against the pull-up copy at the calibrated pu,
   inherits no bias.
8. **Delay tracking in mission.** ph_q passes two flops in rx_ck150 and is counted per
   measurement, so a decision reads exactly TRK_WORDS words; the code moves one unit a
   decision through the delay step's walk (rule 4), only in mission, and a start stops
   it. The new input is ph_q, not pd: pd[5:0] is the driver's pull-down code.
9. **No code visited in mission but toward a tested crossing.** The delay step keeps
   ph_q's majority at every code of its scan and tests the two codes of the crossing
   nearest the trained code before mission (TRK_MAP, or 0 when the test fails); mission
   starts tracking from it at once.
