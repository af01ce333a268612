# slicer_sa: failures met

- **Alone on `sum`, the slicer showed a ~50..60 mV offset.** First bench as planned: the
  slicer with its inp through 1 kohm and a passive 45 fF standing for the hybrid and the
  other three slicers, inn on the reference's 0.5 pF. Trip point at +60 mV (tt, CM 0.75 V,
  ad hoc staircase run of 5 mV steps). Cause: at clk rising the floating tail (which
  rises to ~0.48 V in reset) and the pair drains fall, and pull inp down ~60 mV through
  the input devices' gate capacitance within the ~60 ps the decision takes; inn hardly
  moves on 0.5 pF. Tried: a cap_cmim from clk to each input (1.14u..2.3u squares) to
  put the opposite charge back; alone on `sum` it brought the trip to 2..10 mV over
  corners and CM 0.55..0.95 V. But with all four slicers on `sum` the capacitors made
  things worse (+12 mV instead of +2 mV at tt): in the lane, the slicer that samples
  (ck_k rising) and the one that resets at the same instant (ck_(k+2) falling) kick
  `sum` in opposite directions and largely cancel, and the clk capacitors of the two
  cancel each other too. Fix: no compensation capacitors; the slicer bench puts the
  DUT on `sum` with the three other slicers as transistors (their real load and kick)
  and the hybrid's 15 fF wire, instead of a passive 45 fF. Offset at CM 0.75 V is then
  -1..5 mV over the corners (benches/slicer_sa.sp).
- **Offset depends on the common mode.** Same four-slicer bench: trip at about -9..-15 mV
  at CM 0.55 V and +25 mV at CM 0.95 V (every corner); at CM 0.75 V it is within
  +-5 mV. Not fixed: the reference trim absorbs it at the level where the lane trains,
  but the model should take the offset per level from the bench, not a constant. Cause
  not isolated in the time available (likely the sampling slicer's and the resetting
  slicer's kicks scaling differently with the tail's precharge level, CM - VT).
- **Hysteresis of >10 mV from the SR latch.** With the NAND's op/on-gated NMOS on top
  of the series pair, the gate load that op (or on) sees depends on whether the other
  input (qb or q) holds its NMOS on: the side whose latch output is high loads its
  StrongARM output more, so the last decision is favoured. Seen as -10 mV (about the
  trip point) decided 1 right after a 1. Fix: the op/on-gated NMOS at the bottom of
  each NAND's stack (source on vss), feedback input on top; decisions of +-1 mV about
  the trip point are then right in any order.
- **Kick difference (R8) without neutralisation: 4.1 mV.** Ad hoc run of
  benches/slicer_kick.sp with the two dummies XMD1/XMD2 removed (tt): the kick on `sum`
  within -30..+100 ps of the neighbour's sampling instant differed by up to 4.06 mV
  between the two previous decisions (0.26 mV exactly at the instant). With the
  half-width dummies (drain = source on the opposite pair drain) it is 1.15 mV at tt,
  0.74 mV at ss, 1.57 mV at ff.
- **clk-to-q over the ~150 ps aim (not met).** 230 ps (+20 mV) and 285 ps (-20 mV, q
  falls only after qb rises) at tt; 320/400 ps at ss. About half is the StrongARM's
  regeneration from a shallow (~0.1 V) split of op/on, half the NAND latch driven by a
  slowly falling op. Larger latch and tail devices and 2x NAND gates gained only
  10..40 ps in ad hoc sweeps. Not fixed: an inverter buffer on op/on driving a faster
  set/reset stage would be the next step. The decision is held well within 4 UI at
  every corner (worst 500 ps at ss for 1 mV), so the lane's retiming is not affected.
- **ngspice control: `>` inside `let` and an empty `else` block.** `let ok = (a > b)`
  redirects output to a file named `b)`; use `gt`/`lt`. An `else` followed directly by
  `end` broke the next `if` blocks (the resolution stuck at 5 mV while every smaller
  input was decided right). The bench now uses `gt`/`lt` and no empty `else`.
