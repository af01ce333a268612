# Driver family (predrv, drv_sst, predrv_rep, drv_rep, rep_line): failures met

- **Code sweep lost its results (bench).** Symptom: an ngspice `.control` loop of
  `alter` + `op` over the 64 codes printed zeros. Cause: each `op` makes a new plot, and
  vectors made with `let` in the earlier plot are not seen in the new one. Fix: one `dc`
  sweep of a single bench code source, decoded to the six code nets by bench B-sources;
  the bench checks the decode at codes 0, 8 and 63 and fails if it is wrong.
- **Impedance and rep_line resistance came out negative / the sanity check failed.**
  Cause: the sign of the current through the bench's holding source (ngspice's i(v) is
  from + to - through the source). Fix: R_pu = (VDD - V)/i, R_pd = V/(-i), rep_line
  R = (VDD - V)/i. Both benches fail if the code-0 value is out of sense or the
  impedance does not fall (rise, for the trim) with code.
- **Echo trim pinned at ss/125 C.** Symptom: with a trim of 0..0.4 of the legs'
  conductance (the plan's +-20% about mid code), the trim that brings rep_line to
  4*Zin(0) = 278.6 ohm was code 1 of 0..31 at ss_1v14_125c. Cause: after calibration the
  pull-up copy legs are ~5 mS at every corner, but the trim legs are fixed rsil and lose
  a third of their conductance at ss/125 C, while rep_line_fit's rppd rises there; and
  rep_line_fit assumes R_legs = 190 ohm (5% below 200). Fix: trim span 0..0.5 of the
  legs' conductance, mid code = 1.05x = 190 ohm. Trim codes now tt 16, ss 7, ff 22.
- **Skew bench measured a disabled leg's gate.** Symptom: `measure ... out of interval`
  on gp5. Cause: at tt the nominal pull-up code 21 leaves leg 5 off (its gate is static).
  Fix: the gate-edge figure uses the base leg (index 6, always on) of both predrivers.
- **Predriver too slow (first cut).** Symptom: at tt the path from the bench edge to the
  switch gates took ~300 ps and the base leg's gate edges were 60..96 ps (10-90%). The pad had
  not finished its edge within the skew bench's 350 ps normalising window, so the first skew
  figures were meaningless. Cause: final inverters were sized at 1/12 (gp) and 1/4 (gn) of
  the switch width using a 1.4 fF/um gate estimate, which is too low for the wide switches.
  Fix so far: final inverters at 1/6 and 1/2, input chain 4.8u/2.8u -> 3.5x -> ~2.5x, and
  the normalising window widened to 600 ps. Edges are still 45..84 ps: not met (datasheet).
- **Pad-vs-rep skew 28..47 ps (not fixed).** Cause: the pull-up-on and pull-down-on paths
  are unequal (30..50 ps at the gates), and the pad's rise is paired with the replica's
  fall, which runs the other path. Replica rsil capacitance at rep is too large for the
  quarter scale (minimum-width legs). Planned fix in the datasheet's "Not met" list.

## Second pass (design review R7, gate edges)

- **Replica slower than the pad at exact quarter scale.** Symptom: with every replica device
  at exactly 1/4 (same finger width, junctions given per width, rsil 1/4 wide at the same
  length) the replica's gates still switched 12..30 ps after predrv's (schematic, tt), stage by
  stage (~10..30% per stage), and its contribution reached the summing node a further ~20 ps
  late on the rising edge. The finger count was ruled out (a 4-finger device and 4 single
  fingers give the same current, and equal junctions changed the delay by < 1 ps). The cause
  was not found. The sum-level lag on the replica's falling edge is probably rep_line_fit's slow
  branch (83 ohm // 2 pF) against the real line (its fit error is 9.4% in band). Fix: fixed
  sizing on predrv_rep (I1 2.5x, leg cells 2.2x gp side / 2.0x gn side) and a weaker gating
  gate in predrv. This is what closes tt. It does not track over corners (below).
- **Pad edge set by the turn-off gate as much as the turn-on gate.** Symptom: slowing predrv's
  gating gate to delay the pad's rise moved skew_fall by +6 ps against the expected -1 ps.
  Cause: the SST pad is the divider of the pull-up and pull-down conductances, so the pad's
  mid crossing follows the mean of the turning-on gate and the turning-off gate, not the
  turning-on gate alone. Fix: the gp side's gating PMOS:NMOS ratio (1.14) sets gp's off edge
  separately from its on edge; tuned with both skews at tt.
- **Skew not met at ss and ff (not fixed).** With the balance tuned at tt, benches/drv_skew.sp gives
  0.3 / -1.5 ps at tt, 13.3 / 0.9 ps at ss and -4.2 / -5.7 ps at ff (schematic). Cause: the
  replica's stages are now 2..2.5x stronger for their load than predrv's, and predrv's gating
  gate is weakened. The two paths no longer have equal delay per stage, so the NMOS/PMOS
  shift with temperature and supply does not cancel. See the datasheet for the next step.
