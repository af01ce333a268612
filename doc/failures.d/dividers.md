# Design failures: div2q, div2, ckbuf

- **div2q did not divide (stuck, p0 low, p90 near 1 V).** Cause: the master
  latch's data inputs were wired to two internal node names that nothing
  drove (a naming slip), so the loop was open. The div2q bench failed with
  "meas t0 failed" (no p0 edge), as it should. Fix: master inputs to
  p180/p0.
- **Phase spacing error 10.6 ps at tt (406 / 427 ps).** Cause: p0/p180 also
  clock the 300 MHz div2, so the slave's nodes carried ~4 fF more than the
  master's and the slave was ~11 ps slower. A first dummy of the full div2
  clock gate width (0.6u NMOS + 1.2u PMOS, S/D at the rails) on p90/p270
  overshot to -7.4 ps (a gate with S/D at a rail loads more than a clock
  device inside a stack). Fix: half that dummy (0.3u + 0.6u) and 1 fF of
  wire on p90/p270; error 0.8 ps at tt, 1.2 ps at ss. After div2 was
  doubled in size (next note) the same rule left -3.1 ps; the dummy went to
  0.8u + 1.6u: +1.3 ps at tt, 1.9 ps at ss (not tuned further).
- **ck300 late for rx_lat4to8.** First div2 (0.3u/0.6u latch, 0.8u/1.6u
  output inverter): rising p0 -> rising q300 275 ps at tt, 390 ps at ss,
  where rx_lat4to8 assumes 50..100 ps. Doubling the latch and output
  inverter brought it to 221 / 313 ps (+17 uW); still above that
  assumption, which stays open for the integrator.
- **ckbuf edges too slow (71 / 66 ps at tt with 0.7/1.4u -> 2.8/5.6u).**
  Cause: ~40 fF of load plus the buffer's own drains, driven through a
  two-stage taper from a slow latch node. A sweep of two-stage buffers (up to
  2.5/5u -> 10/20u) flattened at ~40 ps at tt and ~55 ps at ss (scratch runs,
  schematic, stand-in source). Fix: four stages 0.6 -> 2 -> 6 -> 12u NMOS
  (PMOS 2x): 27.6 / 24.7 ps at tt, 37.5 / 34.3 ps at ss, input ~2 fF. Cost:
  ~190 ps of delay at tt and ~0.17 mW a buffer.
- **Start from the DC operating point sits at the keepers' balanced point**
  (p0 = 0.66 V at tt). Not a failure: the unequal loads (div2's ck and ckb
  inputs in different states) pull it off and p0 reaches full swing by
  1.6 ns (2.4 ns at ss). Noted because a perfectly symmetric load would leave
  a simulation there longer; a real divider leaves it by noise.
