# The logic (not built yet)

The SystemVerilog logic is not written yet; `signoff/pending` lists it.  This
page is its description: the modules of the plan and the rules they must keep,
including three found by a second reading of the plan (S1..S3 in
doc/design_review.rst).

| module | clock | function |
|---|---|---|
| lane_regs | clk_cfg | codes, mode, status, error counts, time-out limits |
| lane_seq | clk_cfg | reset -> ZQ pull-up (bench resistor) -> ZQ pull-down (calibrated pull-up copy) -> references (far parked high, then low; sign-sign from the model's nominal codes, fixed reversal count) -> echo trim -> references again -> delay (far PRBS, 16-code sweep) -> word rotation (far fixed word) -> mission with periodic ZQ. Every step has a time-out and a done/fail status; a code pinned at its end is reported out of range |
| prbs_gen | tx_ck150 | PRBS7, 16 bits a word; and the far end's fixed training word |
| prbs_chk | rx_ck150 | error count against PRBS7 |
| tx_ser, rx_des | tx_ck300/150, rx_ck300/150 | 16 <-> 8 bits |
| tx_fifo | clk_cfg -> tx_ck150 | 4 words, Gray pointers |

Rules:

1. **Word rotation from a fixed word, not from PRBS (S1).**  Any run of
   consecutive 16-bit slices of PRBS7 is itself valid PRBS7 (16 and 127 share
   no factor), so a PRBS checker locks at any of the 16 rotations with zero
   errors.  After delay training the far end repeats one fixed 16-bit word
   whose 16 rotations all differ (for example 0x0F35); rx_des takes the
   rotation that reproduces it, holds it in mission, and the logic bench checks
   mission words that are not PRBS.
2. **Codes per UI from the sweep itself (S2).**  The delay spans about 1 UI at
   ff/-40 C and 2.3 UI at ss (circuits/ckdly.sp: 1.07, 1.59 and 2.25 UI at ff,
   tt and ss, schematic, benches/ckdly.sp), so codes per UI run from about 15
   to 6.5, and the die's corner is unknown to its user.  lane_seq derives codes
   per UI from the spacing of the error regions in its own 16-code sweep; where
   only one error region shows, the span is taken as at most 1 UI and the
   window is centred without wrapping.  The logic bench runs every corner's
   model with the same register defaults.
3. **The 300 MHz hand-over (S3).**  rx_lat4to8 launches q0..q7 on falling
   ck300 (built so: circuits/rx_lat4to8.sp) and rx_des captures on rising
   ck300, half a period later.  The flow's minimum and maximum input delays for
   q0..q7, and the offset between the 300 and 150 MHz clocks, come from block
   simulations at each corner, not from defaults.
4. **Delay steps (design review R5, R6).**  The 4-bit delay code is decoded to
   the 15-unit thermometer and registered in one bank; the RX side is held and
   realigned after each step; the window is joined across codes 15/0 and
   centred modulo 1 UI.
5. **Code updates in mission (R4).**  pu/pd move one LSB at a time on a
   tx_ck150 edge, to driver, replica and rep_line together.
