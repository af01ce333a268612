# Design failures

Each design failure met on the way: symptom, cause, fix.  A figure names the run
that made it and says schematic, model or extracted.  Block by block, then the
lane.

## channel: failures met on the way

- Delay came out at 7.10 ps/mm instead of 6.5. Cause: with R = Rdc + Rs*sqrt(f) the skin
  impedance carries an equal internal reactance (17 % more L at 1.2 GHz) and the line's
  R/wL ~ 0.37 adds dispersion. Fix: none to the line; eps_r' = 3.80 keeps 6.50 ps/mm as the
  lossless (T-line) delay and the datasheet gives both delays.
- First realisation (4 sections, one skin branch a decade) was 0.11 dB off at 2.4 GHz and
  3 % off in Zin. Cause: the Foster skin fit rippled +-10 % with poles a decade apart, and the
  loss lumps were too far apart. Fix: 6 sections, two skin branches a decade (7), fitted
  weighted by the whole series impedance; now 0.024 dB and 1.3 % at 2.4 GHz.
- rep_line fit could not reach 3 % (6.2 % best). Cause: 4*Zin is not an RC impedance (its
  real part rises with f through the skin term and its phase turns faster than an RC
  network's); proven by a minimax fit over 30 poles and by trying other cross-sections.
  Fix: none within rppd/cap_cmim; written down as unmet, with a time-domain echo estimate.
- The first minimax fit left DC free (6.2 %) but was 22 ohm high at DC; the echo trim,
  which nulls DC, would then move R_legs and spoil the band (17.6 mV estimated echo).
  Fix: DC held exact (9.4 % in band, 11.7 mV estimated echo).
- Lawson re-weighting zeroed the DC row's weight after one step, so the DC constraint had
  no effect. Fix: the DC row keeps weight 1; only band rows are re-weighted.
- The first echo estimate sliced a partial convolution (too few PRBS repeats) and read
  2.5x low. Fix: enough periodic repeats that every kept sample is in steady state.
- fit_impedance's default R_legs bound the module value at definition, so a changed R_legs
  was ignored in a sweep. Fix: default None, read at call time.

## mux4_ea: design failures met

1. Out one UI late, x stuck at 0.2..0.8 V, 140 uA static current.
   Cause: the splitter's cross-coupled pair (0.4u/0.2u) sat on b, which the transmission gate joins to x.
   Through the gate, the pair fought the three-high branch stacks that drive x.
   Fix: weaken the pair to minimum size (0.3u/0.15u). Tried and dropped: a buffer between x and the
   splitter, which added one stage (~65 ps here, since FO4 is ~65 ps in this kit at tt).

2. Core node x too slow: 20-80% of 190..300 ps at tt.
   Cause: x carries ~60 fF, made of eight top drains, the inner nodes of the branches whose top device
   is on (four at any time), the splitter, and b's load through the gate.
   Fix (partial): a sweep of the stack widths (NMOS 1.5..2u, PMOS 3..5.5u); NMOS 2u / PMOS 5.5u balances
   the rise and fall delays within ~20 ps at tt.
   Still failing at ss_1v14_125c: an isolated 1 after three 0s makes a runt at out. Next steps, not done:
   build the window pulses once per phase (four NAND2s), so that each branch is two high and inactive
   branches attach no inner nodes to x; or hang the splitter on a small buffer and shrink the
   output-stage load on x.

3. Bench: `compose v values $&a $&b` read "a -b" as a difference when a value was negative, so the skew
   vectors collapsed into one number (-94 ps).
   Fix: vectors are built with `let v = vector(n)` and indexed lets.

4. Bench: a fixed search window (boundary - 0.2 UI) caught the previous edge once the delay grew past
   ~0.8 UI. Fix: each search window is placed from that copy's own measured delay of one known edge.

5. Bench: `>` in `let` is read as output redirection, and .param values are not vectors in .control.
   Fix: use `gt`/`lt`, and take vdd from `v(vb)[0]`.

## Second pass (window pulses, two-high branches, buffered splitter)

6. Runt at out at ss_1v14_125c (failure 2 above), fixed.
   Cause: three-high branch stacks on a ~60 fF node x.
   Fix: each window pulse is built once, by one gate of two phases (wn_k = NOR2(ck_(k+1), ck_(k+2)),
   wp_k = NAND2(ck_k, ck_(k+3)), valid for the specified 50% duty phases). Each data branch is now two
   high, with the window device next to x, so the inactive branches' inner nodes no longer load x.
   At ss, x's 20-80% edge dropped from ~300 ps to ~90 ps, and every bit of the bench is right at all
   three corners.

7. Out's high bits ~80 ps wider than its low bits at ss (ui_width_pp 160 ps, clock-to-out 247 ps rising
   vs 327 ps falling); ui_spread_ps (0.1 ps) did not show it, because it averages both polarities.
   Cause: x rose through a 3u PMOS pair at half the speed of its falling edge (170 vs 90 ps at ss).
   Fix: branch PMOS 4.5u, and the buffer's P/N ratio swept (2..2.5), so that out's rising and falling
   delays now agree within a few ps at every corner. A wider branch PMOS (5u) made it worse, since its
   drains slow x's other edge.

8. Out-vs-outb skew -15.7 ps (out rising) at ss, with the splitter hung directly on x.
   Cause: the inverter and the transmission gate of the splitter follow a slow edge differently.
   x's slew changes with corner and edge direction (90..170 ps), so no one size matches them.
   Fix: a buffer z = NOT x feeds the splitter (+2 MOS) and gives it a sharp edge at every corner.
   Then the inverter/gate sizes were swept at all three corners. The NMOS of the splitter inverter
   trims the rising skew, at ~0.5 ps per 10 nm at ss.

9. Predriver input load changed during the work (circuits/predrv.sp, the other block's file: input
   stage 1.6u/1.0u -> 4.8u/2.8u, ~11 fF). The 1.6u/0.8u output inverters then gave 80 ps edges at ss.
   Fix: output inverters 2.6u/1.3u (fan-out ~4 into ~16 fF), splitter and buffer scaled 1.5x, and the
   splitter inverter's NMOS retrimmed (0.855u -> 0.95u). The bench's stand-in loads for the copy without
   acceleration are now read from circuits/predrv.sp by the generator, so they follow such changes.

10. Bench: the figures of the copy without acceleration compared different loads (stand-in vs real
    predriver). Its output edges looked 30 ps faster, which came from the loads and not from the
    acceleration. Fix: the generator copies predrv's real input-stage sizes into that copy's loads.
    Read the acceleration comparison at x (edges, glitch) and on timing spread; at out, the buffer
    and splitter stand between.

11. Check of the bench's wrong-bit stop: a scratch copy of the generated deck, with the product's d0
    and d1 swapped (outside the tree, tt_1v20_25c). It printed `bit_errors = 42` and the error line,
    and it exited with 1. The bench therefore fails loudly on a wrong bit.

## Driver family (predrv, drv_sst, predrv_rep, drv_rep, rep_line): failures met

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

## Third pass (design review R7 at every corner)

Runs: `python3 benches/run_block.py benches/drv_skew.sp --corner X`, schematic.

- An exact-quarter predrv_rep (a quarter of the fingers) was 26..35 ps late at the
  gates. Cause: the kit passes `ng` to its device model as a finger count, and a
  quarter-finger device is not a quarter device (a two-stage inverter test was
  4.7/5.2 ps slower at tt). Fix: predrv is m=4 of predrv_rep's unit devices (0.0 ps in
  the same test).
- With m-units, predrv_rep's node b was still 6.5/9.3/5.0 ps late (tt/ss/ff). Cause:
  the input-load dummy had nothing on its output, so in0b's waveform differed from the
  main copy's. Fix: the dummy carries 3 units of b's gate load and wire; b matches to
  0.3 ps.
- The second pass drifted over corners (13.3 ps at ss). Cause: the replica's output
  stage lags by a fixed 28.6/29.1/29.4 ps (pad-rise edge) and 17.0/13.6/18.6 ps
  (pad-fall edge) with identical ideal gate ramps, a lag that does not move with corner
  (about half from rep_line_fit's slow branch against the real line, about 6 ps from
  rsil perimeter capacitance, 112 fF at rep against a true quarter of 70 fF); the
  second pass balanced it with transistor delay, which grows 1.4x at ss and shrinks
  0.73x at ff. Fix: the copies matched stage for stage, the fixed lag taken by rppd
  resistors in predrv's I0 output (-13%/+4% over corners). Skew at sum now 0.72/1.98 ps
  (tt), 1.65/0.94 ps (ss), 0.98/-3.03 ps (ff), rise/fall.
- A 500 ohm rppd between I1 and b moved the skew by 40 ps and later sizing moved it
  unpredictably. Cause: the slow b edge went straight into the gating gates, whose
  switching points depend on their sizes and the corner. Fix: the resistors moved to
  I0's output, where I1 restores the edge.
- Still open: the pad-fall skew at ff (-3.03 ps against 2 ps); none of the seven sizes
  whose effect was measured moved ff fall without moving ss rise the other way (the
  "what was tried" table in doc/blocks/driver.md). The driver gate edges are slower:
  54.3/75.1/40.0 ps at tt/ss/ff against the plan's 40 ps (gn falling); listed.

## Latch arrays (tx_lat8to4, rx_lat4to8): design failures met

1. rx_lat4to8: the local ck300 complements were 110 ps apart.
   - Symptom: ckb rose 97 ps after ck300, with a 134 ps 20-80% edge; cki fell 209 ps after
     ck300. The two complements overlapped for ~110 ps, and q changed ~250 ps after falling
     ck300. Found at tt_1v20_25c, benches/rx_lat4to8.sp.
   - Cause: the first inverter (n 0.7u / p 1.4u) drove ~45 fF: the TG gates of the 20 latches,
     10 fF of wire, and the second inverter.
   - Fix: two equal inverters, n 2u / p 4u. At tt, q now changes ~176 ps after falling ck300,
     and setup_min rose from 1317 to 1420 ps. All bits were right in both versions.

2. Bench (rx): the check fired "ck300 edge not where the bench put it" for the second copy.
   - Cause: nutmeg vector names are case-insensitive. A window variable `ta` overwrote the
     start time `tA`.
   - Fix: the window variables were renamed (`tw1`, `tw2`).

3. Bench (rx): copying a 4-element vector over a 3-element one inside a `foreach` (`let rr = ry`)
   gave wrong element values in later expressions.
   - Fix: one vector holds all captures, indexed with a per-copy offset.

4. Bench (tx): `min()` is not a nutmeg function, so the run failed.
   - Fix: `vecmin`.

5. Bench (tx): serial_ok was 0 with the real mux4_ea as the load, although q and the MUX
   output were right.
   - Cause: the MUX's own delay is ~0.6 UI at tt. Sampling its output 0.6 UI into the window
     caught its edges.
   - Fix: sample at the end of the window, which is near the middle of the MUX output's bit.
     The latch array's own figures were not affected.

## slicer_sa: failures met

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

## refgen: failures met

- **Device budget: a tap mux per output cannot be small.** A 64-way mux needs at least 64
  switches an output whatever its levels, and a 3-to-8 decoder in static CMOS is ~54
  devices, so two-level muxes with decoders came to 300..550 devices. Fix: a resistive
  subdivider per output (two 8:1 coarse trees driven straight by the code bits, and a
  fine chain of binary-weighted rppd pieces shorted by gate pairs): 55 MOS an output,
  220 in all.
- **Four strings, one per output, considered and dropped.** Each output's own
  complementary binary string would need only 24 MOS, but with 30 uA a string its
  output resistance is ~11 kohm at 5/8 VDD and the 0 -> 32 step needs 21..26 ns.
- **A single NMOS or PMOS cannot pass the whole 0.45..0.80 VDD range.** Measured at 10 mV
  drop: NMOS with VDD on the gate goes from 6 kohm*um at 0.45 VDD to 150 kohm*um at
  0.6 VDD; PMOS from 42 kohm*um at 0.45 VDD to 3 kohm*um at 0.8 VDD (tt; ss ~1.5x).
  Fix: NMOS for taps <= 0.5 VDD, PMOS above, gate pairs where a tree node carries both;
  the fine chain's shorting switches (anywhere in the range) are gate pairs.
- **Boundary DNL of +1.0..+1.6 LSB (first cut, rf = 2.2 kohm).** Cause: the fine chain's
  current through the coarse switch paths (~400 ohm a switch, three in series each end)
  and the shorted gates' residue add ~3.3 kohm, more than one rf, so no trim piece rx
  could make the boundary step equal the inside step. Fix: rf = 3.9 kohm, gate pairs
  40 um, rx = 600 ohm from a code sweep: worst DNL 0.18 LSB at tt, 0.28 at ss, 0.34 at ff.
- **0 -> 32 step settled in 50..75 ns (first cut).** Symptom: a slow tail after the fast
  part. Cause: the step draws 0.12 pC; the string's taps have ~3 kohm Thevenin
  resistance (fixed by the 120 uA limit), and the switches (~9 pF with 200 ohm switches)
  and the other outputs' 0.57 pF capacitors hang on the taps, so the taps dip and
  recover slowly. Smaller switches helped little (43..54 ns). Fix: 10 pF
  cap_cmim reservoir on each tap; the dip stays near 1 LSB: 16 / 19.4 / 14 ns at tt / ss /
  ff. 4 pF a tap gave 37 ns, 8 pF 18.6 ns at tt and 21.7 ns at ss. Raising the string
  current 7% instead gave 20.7 ns at ss with 118 uA at ff (too close to the limit).
- **Bench: vectors lost between analyses.** A vector made with `let` after an analysis
  lives in that analysis' plot and is gone after the next (`Error: no such variable`).
  Fix: every vector is made in the constant plot before the first analysis.
- **Bench: 130 operating points took minutes.** Each `op` in the code loop started from
  nothing and went through gmin stepping. Fix: one `dc` sweep of a bench code source,
  decoded by bench B-sources (checked at codes 8 and 37): the bench runs in ~40 s.
- **Bench: settling against the end of the run under-read the tail.** The reservoirs
  recover over ~100 ns, so the value at the end of a 40 ns run was not the final value.
  Fix: the final value is the operating point at the new code.
- **Bench: with the real slicers clocked, settling read 60 ns and the supply 207 uA.**
  Causes: the slicers' kick leaves 10..16 mV peak-to-peak of ripple on each ref, more
  than the 1 LSB band, so the continuous waveform never stays inside it; and the slicers
  and clock inverters shared refgen's supply source. Fixes: settling and the neighbour's
  disturbance are read where a slicer reads them (20 ps before its clock edge); the
  slicers have their own supply source.

## Design failures: ckrx and ckdly (front of the RX clock path)

Schematic runs with benches/ckrx.sp and benches/ckdly.sp through
benches/run_block.py.

## ckdly: operating point fails with switched cap_cmim loads
- Symptom: with every code line low the deck's operating point failed
  ("Transient op failed, timestep too small"; gmin and source stepping failed)
  once five or more loads sat on the chains.
- Cause: the kit's cap_cmim has a 55 mohm series resistor on its PLUS side. With
  PLUS on the switch node, each off switch left a floating plate pair joined by
  18 S next to a node whose only DC path is an off NMOS: the matrix was
  ill-conditioned. The same loads as plain capacitors converged.
- Fix: PLUS (with the series resistor) to vss, MINUS on the switch node. The
  electrical model is the same; no option (rshunt) is needed in any deck.

## ckdly: first clock pulse swallowed at high codes
- Symptom: at tt, code 10 and up, the counted output edge 6 came one period
  late: the delay jumped by 833 ps.
- Cause: the chains start from the DC state (full swing, loads charged to the
  rail), so the first pulse is delayed more than the second and shrinks until it
  vanishes. Real behaviour at clock start-up, harmless in the lane (the divider's
  start state is arbitrary and alignment absorbs it), but it breaks edge counting.
- Fix (bench): the delay is measured as the first output rise after input rise 6,
  taken modulo the period and placed at the multiple nearest to the previous
  code (code 0, unloaded, takes the counted edge, checked to be a whole period
  from the raw one). This assumes a step below half a period (208 ps).

## ckdly: swing collapse at ss with two loads a stage
- Symptom: the first cut (8 delay stages, loads k on stage (k mod 8)+1, two
  loads on most stages) met the span at ff (1.12 UI, ff_1v26_m40c) and tt, but at
  ss_1v14_125c code 15 ck_d stopped toggling: a middle node swung only 0.59..1.15 V.
- Cause: a stage's added delay at ss with two loads (~140 ps plus its own)
  approaches a quarter period (208 ps); the node no longer reaches the rails, the
  NMOS switches (which pass a rising edge only up to vdd - Vth) shift its mean,
  and the next stage stops switching.
- Fix: fifteen delay stages with one load each (plus a second output buffer to
  keep ck_d in phase with ck). 114 MOS instead of 78.

## ckdly: steps alternate between short and long
- Symptom: at tt, steps alternate ~25 / ~60 ps (first cut) on the rising-edge delay.
- Cause: consecutive loads sit on nodes of opposite polarity; an NMOS switch
  loads a falling transition fully and a rising one only until vdd - Vth, so a
  load slows one edge of ck more than the other. The duty alternates with it.
- Status: not fixed; the weak cross-coupled pairs keep the duty error within the
  figures in the datasheet; the bench prints the largest and smallest step and
  every code's delay for the model.

## ckrx: settling 6.2 ns with 20 kohm feedback
- Symptom: with the clock pair's model in place, the bench settled in 6.2 ns
  from the DC state (tt_1v20_25c), above the ~5 ns aim.
- Cause: from the DC state the coupling caps start ~0.5 V apart from their
  running charge (ckp low, ckn high through the line's DC path); the input pole
  Rf/(1+A)*Cc was ~0.5 ns.
- Fix: Rf 20 -> 10 kohm (pole ~0.25 ns).

## Design failures: div2q, div2, ckbuf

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
  assumption, but rx_lat4to8's bench passes with ck300 50, 100 and 250 ps
  after p0 (tt), and the lane reads its words with no error at tt and ff.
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

## Layout of mux4_ea and predrv (layout/mux4_predrv.py): failures met

Figures from `signoff sim signoff/mux4.toml mux4` (benches/mux4_ea.sp, the MUX and predrv extracted,
predrv_rep schematic) unless named otherwise; wire capacitance per net from the extracted netlist,
coupling counted on both nets.

1. First floorplan (one slice, each window's gates beside its branch): x carried 36 fF of wire
   (2 fF estimated), each clock ~25 fF; at tt x's edges were 126 ps (67 schematic), clock-to-out
   374 ps (221), out-outb skew -7/-10 ps. Cause: x's track ran the whole cell, and every stub
   crossed a 20-track channel. Fix: gates of the four windows on the left, the four branches
   together in mirrored pairs, outputs at the right (x 24 fF).
2. That floorplan gave a UI spread of 12.4 ps at tt and 19.5 ps at ss (schematic 0.09). Cause:
   window pulse k ran from gate k to branch k, so the four had 9.5..14.6 fF. Fix: the eight
   pulses length-matched (each track spans the group's whole range), between supply shields.
3. With matched lengths but the pulses ordered wp0 wn2 wp1 wn3 ..., the spread grew to 21.6 /
   36.7 / 14.1 ps (tt / ss / ff). Cause: some neighbours switch at the same instant in opposite
   directions (wn2 rising and wp1 rising at one handover, for instance), so the coupling counted
   double for some windows' opening edges and not for others. Fix: neighbours two windows apart
   (wp0 wn2 wn0 wp2 | wp1 wn3 wn1 wp3), which never switch together; spread 9.4 / 15.3 / 7.1 ps.
4. Pulses on rows nearer the PMOS row had shorter PMOS stubs (wp0 19.7 fF, wp3 21.7 fF). Fix: a
   matched net's stubs all run to the far edge of the group's rows (21.0..22.3 fF). The spread
   stayed at 10.2 / 16.6 / 7.4 ps: window 3 opened ~6 ps late at tt. Cause: each NOR2's clock
   stub and drain stub run side by side in its slot, and how far depended on where that clock's
   track lay (ck0 and ck90 above the pulses, ck180 and ck270 below), so the coupling of a pulse
   to its own opening clock ran from 2.02 fF (wn1) to 2.51 fF (wn3), doubled on that edge. Fix:
   the four clocks side by side between supply shields and matched like the pulses (clocks
   23.3..23.6 fF, pulses 22.35..22.43 fF, each coupled 2.24..2.47 fF to its opening clock).
5. out-outb skew -12.6 / -11.5 ps at tt (rise / fall; schematic -1.2 / -0.04). Cause: the splitter
   was sized with 1 fF on a and b; the layout gives them 13.8 and 16.0 fF, the transmission gate's
   side slower. Fix: the gate 1.15x (1.03u/2.07u, by a sweep of 1.0..2.2x on the extracted
   layout at tt and ss, 1.15 and 1.3 at every corner) and ia's NMOS 1.05u.
6. predrv's finger widths: the first script drew m = 4 units as fewer, wider fingers (up to 3 um),
   and LVS matched on total width; but the replica draws one unit at its schematic width, and
   narrow devices (0.18..0.28 um) are weaker per um than wide ones, so the pad path got faster than
   the replica's. Fix: every device is drawn as the schematic's own fingers (ng x m of w/ng), and
   the 53 widths that were off the kit's grid (0.1825u, 1.0925u ...) are rounded to it, in predrv
   and predrv_rep alike (fingers under 0.3 um to 10 nm, the others to 5 nm).
7. Pad-vs-rep skew at sum -58 / -33 ps at tt (bench drv_skew, rise / fall; schematic 0.72 / 1.98)
   once predrv_rep carried a quarter of predrv's extracted wiring. Cause: the extracted predrv's
   devices use the models' post-layout form (pre_layout=0: less gate overlap, the wiring comes
   from extraction), predrv_rep's kept the pre-layout estimate and then also got the wiring.
   Fix: predrv_rep's devices take pre_layout=0 too (the same drv_skew run then gave +5.7 / +34.2
   ps; without the wiring, +106 / +120 ps).
8. Pad-vs-rep skew after 6 and 7: +8.8 / +31.4 ps at tt, +11.4 / +26.4 at ss, +3.6 / +20.7 at ff
   (drv_skew, rise / fall). Cause: the pad's fall (the main's gn-on path) against the replica's
   rise (its gp-on path) lost the balance that the schematic sizes had. A lumped quarter of the
   main's coupling also acts on the replica as grounded capacitance, while in the main some of it
   lies between nets that switch oppositely. Fix: XRIN shortened from 9.205 um, and a lag
   resistor in the replica's input stage (XRRN, rppd 4 um wide, on in0b's fall, the replica's
   rise). A trial at 5.58 / 12.8 um gave -11.6 / -15.4 ps at tt and -3.3 / -3.7 ps at ss. At
   7.64 / 8.58 um: -1.6 / +1.1 ps at tt, +3.5 / +5.0 at ss, -5.3 / -7.5 at ff.
9. Own-echo residue at the model's worst TX phase (bench echo, limit 30 mV) rose from
   17.8 / 19.2 / 20.6 mV (schematic, tt / ss / ff) to 30.7 / 32.2 / 27.5 mV on the extracted
   MUX and predriver (attempt 1: XRIN 7.64 um, XRRN 8.58 um, ia's NMOS 1.05u). The residue is
   half the spread of sum at the sampling instants in a parked window. A few instants lie ~55 mV
   from the rest (tt: far parked high, 916..925 mV against 854..874 mV). The model's worst TX
   phase puts the sampling instants 10..55 ps from the near pad's edges, so these instants see
   the pad and replica mid-edge. There the shape mismatch (pad fall 62 ps, replica rise 98 ps,
   20-80%) and the remaining skew show. The skew (MUX out-outb plus pad-vs-rep) changes between
   attempts; the edge shapes do not.
   - Attempt 2 (ia's NMOS 1.08u, XRIN 8.88 um, XRRN 8.81 um, for the summed rise skew):
     32.0 / 34.3 / 23.3 mV.
   - Attempt 3 (the clocks matched, item 4; MUX UI spread 4.1 / 6.5 / 3.0 ps):
     35.1 / 36.2 / 25.4 mV.
   - Attempt 4 (XRRN 12.0 um): 24.2 / 35.9 / 21.9 mV.
   - Attempt 5 (XRIN 6.5 um): 31.9 / 27.6 / 33.8 mV.

   The residue at far parked high and at far parked low move in opposite directions with each
   lag, and each corner moves by a different amount: an RC lag does not scale with MOS speed.
   Attempt 6 (XRIN 7.10 um, XRRN 9.45 um, interpolated from 3 to 5): 30.5 / 28.9 / 33.2 mV (the committed sizes).

   Each lag traded one corner or one parked state against another. The next attempts went
   at the replica's edge shape and at MOS lags that track process, supply and temperature.
   "High / low" is the far end parked high / low. A quick deck (two copies of the near end,
   stand-in MUX inverters with 35 ps edges, extracted predriver, 27 bits, far end high and
   low) read half the spread of sum at the phases where each corner's instants fall; for the
   committed replica it gave 36 / 22, 38 / 29 and 13 / 33 mV (tt, ss, ff).
   - Attempt 7 (quick deck, tt): predrv_rep's final inverters 1.6x, the others 1.2x. rep got
     ~6 ps later on both edges and its 20-80% edge no shorter: 28 / 35 mV. rep's edge is set
     at the rep node, not by how fast its gates switch.
   - Measured then (AC at tt, 2.4 GHz): rep carries 459 fF against 213 fF for a quarter of
     the pad side; drv_rep 212 against 154 fF (drv_sst / 4), rep_line 244 against 62 fF
     (pad_io and channel / 4). rep_line's legs on node b add ~147 fF, its 50 fF pad copy most
     of the rest. And the pad's own edge moves with the far end: on the pad's fall, rep's 50%
     point is 10.7 ps before the pad's with the far end high and 11.5 ps after it with the far
     end low, so a replica that cannot see the far end can only centre the two.
   - Attempt 8 (quick deck): a charge boost in drv_rep (a split inverter on gp6/gn6 into a
     200 or 300 fF MIM capacitor at rep). Low better (tt 22 -> 18, ff 33 -> 19 mV), high worse
     (tt 36 -> 48, ff 24 -> 38 mV): rep's 80% point came 35..45 ps earlier, past the pad's.
   - Attempt 9 (quick deck): a smaller boost (121 fF): 40 / 16, 51 / 24, 26 / 22 mV. High
     worse at tt and ss.
   - Attempt 10 (echo bench, 14:48..15:06 UTC): predrv_rep's rppd lag XRRN replaced by
     always-on MOS at the input stage's sources (NMOS 2.8 um, PMOS 25 um): 31.07 / 28.08 /
     33.47 mV (high / low 31.1 / 22.4, 23.1 / 28.1, 14.1 / 33.5). The MOS lag on the
     replica's rise grows at ss, where that rise was already late with the far end low.
   - Attempt 11 (echo bench, 15:06..15:28 UTC): XRRN back, only the PMOS lag: ss 27.08, ff
     39.79 mV (high / low 9.1 / 27.1, 16.9 / 39.8); at tt the bench stopped ("near launch: no
     clock edge lines up the pad's edges with the near bits (best 0.89)", in a tree carrying
     other uncommitted bench edits); lane.py's functions on its waveform gave 30.1 mV.
   - Diagnostic (scratch lane decks at the CI codes): rep_line's 50 fF pad copy cut to ~0:
     32.5 / 32.9 / 26.0 mV (high 32.5 / 32.9 / 7.8, low 15.1 / 19.6 / 26.0). A faster rep
     helps with the far end low and hurts with it high.

   Not met after eleven attempts; predrv_rep and drv_rep stay at their committed sizes (the
   figures of attempt 6). Analysis: the residue is the worse of far end high and low, and on
   the extracted MUX and predriver the pad's own edge at the worst TX phase differs between
   the two by ~22 ps (the far end's level loads the pad), which the replica cannot follow;
   every change to the replica's speed moved one parked state against the other. Not tried:
   a rep_line refit that moves its legs' ~150 fF off node b together with a new lag, and a
   TX phase rule that keeps the sampling instants off the near pad's edges. The row stands
   in signoff/pending with these attempts.

## zq_rep and zq_cmp: failures met

Schematic runs of benches/zq_rep.sp and benches/zq_cmp.sp through benches/run_block.py,
and one scratch deck.

- **The first zq_cmp tripped about 30 mV above VDD/2 with either swap** (+28 / +31 mV,
  zq_cmp bench). Cause: slicer_sa's gate kick landed, unequally, on bare gates behind the
  transmission gates; the error follows the pin, so the swap cannot cancel it. Fix: an
  equal 200 fF cap_cmim on both slicer inputs; the trip is now +0.75 to +1.25 mV
  (zq_cmp bench).
- **With a 40 kohm VDD/2 divider the trip moved +2.5 mV with either swap** (zq_cmp
  bench). Cause: the divider recovers from the reset kick with a 10 ns time constant,
  against 13 ns until the next decision. Fix: 16 kohm (4 ns).
- **A ramp's trip wandered over about 3 mV at ss** (0.125 mV steps, zq_cmp bench,
  ss_1v14_125c). Cause: ngspice's default reltol (1e-3 of 0.6 V) is the size of the
  decision. Fix: `.option reltol=1e-4 vntol=1e-7` in the zq_cmp bench; 1e-5 gives the
  same trip.
- **"timestep too small" on node clk at ss** (scratch deck). Cause: a 200 ohm source into
  about 2 fF. Fix: the estimated 10 fF of wire on the clock line.
- **The zq_rep netlist failed with "device already exists".** Cause: XDN0 named both a
  code inverter and a leg switch. Fix: the inverters renamed.

## Extraction of the model's parameters (model/extract.py, benches/model/): failures met

Schematic runs of the extraction decks in benches/model/, driven by model/extract.py.

- **refgen's 64-code DC sweep took 74 CPU s.** Cause: every code step fell back to gmin
  stepping, because the code bits jump rail to rail and the switch trees have isolated
  nodes. Fix: the four outputs sit at codes 16k + c, so one point gives four codes, and
  the bits move linearly between codes in eighth steps: 4.4 s, with identical values at
  whole codes.
- **The drv_r sweep needed gmin stepping at all 64 codes at ss_1v14_125c** (over
  100 CPU s). Cause: the same rail-to-rail bit jumps. Fix: half steps with the bits
  interpolated: 24 s.
- **With .nodeset, the slicer's SR latch sat at its balanced point** (q = 0.59 V) after
  the operating point, and its first decisions were wrong. Cause: a nodeset only guides
  the operating point and is then released. Fix: `.ic`, which holds the nodes through
  the operating point.
- **Slicer offsets read from the second decision after a DC start disagreed by several
  mV** (at ss, slicers 0/1 and 2/3 were 9 mV apart). Cause: the kick had not yet settled
  on the reference (0.57 pF behind 2.5 kohm, tau 1.4 ns). Fix: the fourth decision is
  read.
- **A .nodeset on a net that does not exist aborted ngspice with "syntax error".** Fix:
  only nets that exist are listed.
- **`$&name` of a .param fails inside .control.** Fix: `.csparam`.
- **Delay-code steps on the running clock read up to 26 ps off.** The edge that was in
  the delay line as a load switched on came out up to 26 ps off, and a step reached the
  slicers 1..3 UI later. Cause: fixed time windows picked those edges. Fix: all slicer
  edges are read as one stream; each step's burst of moved edges is detected and each
  code's last edge before the next burst is taken; each code is held 6.5 UI.
- **At ss the slicer clocks were still drifting 3..9 ps a period** 6..7.5 ns after the
  clock started. Cause: ckrx's bias settles slowly at ss. Fix: the first code step at
  10 ns; the drift is printed as clk_start_drift_ps (0.42 ps at ss).
- **The step responses at ss and ff were simulated at the typical corner's codes** (pu 21
  is 74 ohm at ss), giving an own-step residue of -33.5 mV at ss and +42 mV at ff. Cause:
  codes/nominal.toml held typical codes only. Fix: extract.py takes each corner's own
  codes from its driver sweep (nearest 50 ohm) and the trim that nulls the DC echo in
  the DC network.

## The model (model/lane_model.py, model/stateye.py): failures met

Model runs: the lane model's step model and statistical eye, on parameter sets
extracted from the schematic.

- **Own residue at sum settled at -9.8 mV after DC trim** (step model). Cause: the arms
  were fed ideal pad and rep voltages, without the 25 ohm and 100 ohm source impedances
  that the equal-total rule counts. Fix: Thevenin sources with their impedances into the
  arms.
- **Steps had not settled within 16 UI** (far 1.5% short, own 5 mV left at 6.7 ns).
  Cause: the skin effect's slow tail. Fix: a 32-UI record, with the DC network giving the
  settled level.
- **The statistical eye took about 40 s a corner.** Cause: a fractional shift of every
  row for every cursor. Fix: characteristic functions (a real cosine product with a
  truncated band): about 4 s, the same widths within 0.002 UI.
- **The training word's rotation came out with the wrong sign** (rotation 5 gave -5).
  Cause: the far word was indexed n - r. Fix: n + r; a test caught it.
- **Two tt extractions seven minutes apart trained to delay 7, then delay 8** (margins
  95.5 then 101.6 mV; model trained on two schematic extractions at tt_1v20_25c).
  Cause (inferred, not checked): t_sample_s moved by up to 6.1 ps on pairs of slicers at
  delay codes 2, 6 and 9, while benches/model/clk.sp held code 0 for 7.5 ns and ckrx's
  bias was still drifting. Fix: a 10 ns hold and the clk_start_drift_ps check (0.16 ps
  at tt, schematic).

## Logic (rtl/, tb/): failures met

Model runs: the RTL on the lane model through tb/ (Icarus, cocotb), typical model.

- **The delay scan found errors at every code.** Cause: the bench's codes vector was 57
  bits for 58 bits of fields, so the far end was "parked high" when the logic asked for
  PRBS. Fix: the vector widened to 58 bits.
- **ZQ pd landed 3 codes off the optimum** (19 against 22). Cause: inside the
  comparator's offset band the search kept going and stopped past the band. Fix: stop at
  the first change of direction; take the mean of the last definite codes either side.
- **4 PRBS errors in the first mission words.** Cause: the far end's switch from the
  training word to PRBS fell inside the first error count. Fix: the first words of
  mission are not counted.
- **Echo trim stopped early:** slow trim 15 against 7 (7.4 mV), fast 18 against 24
  (12.5 mV). Cause: the 1 LSB stop was met by noise, and only far-low was balanced. Fix:
  a sign-change stop with a re-measure, summed over both parked levels (now 0.59 /
  3.68 mV).
- **The logic bench took 172 CPU s.** Cause: benches created within one cocotb test left
  the earlier model loops running, and the delay scan was fully linear. Fix: each new
  bench cancels the old loops, and the scan starts at the best score less one (now about
  56 s).

## Offset bench (benches/offset.py), first version: failures met

Schematic runs of the offset bench's first version.

- **One 14 ns step of the whole offset bench took 118 CPU s.** Cause: about 610 PSP
  devices, static predrivers included; the largest time step defaulted to 5 ps. Fix:
  the predrivers replaced by the levels they hold, KLU, a 50 ps largest step, one
  ngspice session per sample and two decisions per step: about 11 s a step.
- **The first signoff samples 1 and 2 failed** with "threshold: 1 decisions disagree
  with any single threshold". Cause: within 0.6..2.5 mV of its threshold a slicer's
  decision depends on its neighbours' codes and decisions (their kick on the shared sum
  node). Fix: the threshold is the split that disagrees with the fewest runs (at most 2).
- **A sample cost 790..920 CPU s** against an aim of about 60 s (20 samples, about
  16,000 CPU s). Cause: about 51 search steps from code 32, plus 6 reversals each and
  about 20 threshold runs, each an operating point plus a 4.35 ns transient. Fix: the
  bench's second version runs the search on each sample's measured decision function
  (its own entries are not yet in this file).
- **The first search took the 6th reversal's move; lane_seq stops before it.** Fix: the
  bench stops as lane_seq does.

## Offset bench (benches/offset.py), second version: failures met

Runs: `signoff sim signoff/lane.toml offset --corner tt_1v20_25c --samples 3`, schematic
with the kit's mismatch models.

- One sample cost 790..920 CPU s (about 16,000 s for the 20 samples CI runs). Cause:
  about 70 transistor runs, each with its own operating point and one decision read,
  and the channel's transmission lines in every run. Fix: a Thevenin pad arm (the pad
  network solved at DC alone), decisions with a sum level per decision for all four
  slicers at once, trip codes from operating points, and the sign-sign search in
  Python on the measured decisions, as lane_seq does it; 284..385 CPU s a sample.
  Still over the ~150 s aimed at (about 2.2 CPU s per simulated ns, refgen's 285
  devices most of the matrix).
- An operating point took about 10 s with the channel in the circuit against 2.5 s
  with its DC resistance. Cause: the channel's T-line elements slow the DC solution
  (gmin stepping). Fix: the pad network is solved alone in its own session.
- A DC sweep of refgen codes on the whole bench took over 2 minutes for 253 points,
  with singular-matrix warnings. Fix: operating points at the few codes the search
  needs, stepping towards the trip and then bisecting.
- Decision levels sat 107 ps off the slicer clock and the run failed its clock check.
  Cause: the 1 kohm source plus ckbuf is about 165 ps at tt, not the 60 ps assumed.
  Fix: T_BUF = 165 ps, and a run fails if a clock is more than UI/4 from its level's
  centre (an ss delay above about 270 ps would fail rather than mis-read; the bench
  runs at tt only).
- With one decision per level, decisions alternated 0101 over a band of about 1..4.5 mV
  at sum. Cause: a slicer's threshold depends on its last decision (the kick left on
  its reference, up to +2.6 mV after a 1). Fix: decisions are filed by the one before,
  the threshold is the mean of the two edges, the memory is printed, and a contrary
  decision may lie up to 4 mV from an edge.
- Each slicer's offset differs by 20..35 mV between the parked high (~845 mV) and low
  (~595 mV) sum levels, so a midpoint prediction from their mean is good only to about
  +-5 mV. Fix: none needed; the residual is measured on transistors at the centre codes
  (the predicted figure is printed beside it).
- A finding for the logic, not tested there: with a still, noise-free input, a code
  inside the alternation band gives 4 ones of 8, a hold, which never counts a
  reversal, so the search would end in its time-out (a defined state). Listed
  (signoff/pending, ref-search-hold).

- In the clean-clone CI run of 2026-12-20, 6 of the 20 samples gave no value. Samples 9,
  13, 14, 17 and 18: "threshold: the levels do not cross the threshold". Cause: the
  scan's bracket rule (split()) clamps a best split that falls at the end of the scanned
  levels to the nearest interior one, so the scan counts the slicer as bracketed, while
  the final threshold() rejects a split at the end. Fix: not made (the bracket should
  stay open on that side so the scan moves on); the row stands open. Sample 19: "a
  decision 4.10 mV from the threshold disagrees with it", slicer memory beyond the
  bench's 4 mV allowance; not mended.

## Crossed corners: failures met

Schematic runs of the block benches at the crossed corners (document "Crossed
corners").

- **ckrx gave no clock at x_ss_1v14_m40c** (ck stuck high; the first stage swings only
  0.39..0.75 V). Cause: at slow, cold MOS and 1.14 V each inverter unit draws about 3 uA
  against 20 uA at tt; its gain only just beats the 10 kohm feedback resistor (0.30 at
  1.2 GHz against 1.74 at tt, from a scratch small-signal run of the first stage alone),
  so the second stage is driven too weakly and the cross-coupled pair stays latched.
  Fix: the first stage three units wide (Wn 3u, Wp 5.1u): gain 2.1 there, swing
  0.08..1.03 V; the clock runs at all seven corners (benches/ckrx.sp, schematic).
  Tried and not kept: a quarter-size cross-coupled pair (still no clock: the first
  stage's swing is the limit); the pair after the third stage (duty error 2.50%, delay
  473 ps, settling 7.1 ns); three units with 20 kohm feedback (settles in 7.1 ns, the
  input pole doubles); two units (works, 0.54%, 309 ps; three kept for margin).
- **ckrx settled in 7.9 ns at x_ss_rbcs_1v20_25c** against the ~5 ns aim. Cause: the
  same low first-stage gain (0.8 at 1.2 GHz). Fix: the same; 2.9 ns.
- **refgen settles in 20.37 ns against 20 ns and has 2.27 LSB DNL at x_ss_1v14_m40c.**
  Cause (likely, not confirmed): NMOS-only switches near mid-rail with little gate
  drive. Fix: none yet; listed.
- **rep_line's trim runs out at the 1.14 V crossed corners.** Cause: the bench picks its
  codes by supply. Fix: take the pull-up code from drv_sst at the same corner (not done;
  the bench is listed in "Crossed corners").
- **The new mux4_ea bench failed its first run with "unknown subckt mux4_ea".** Cause:
  two runs set up the same run folder at once and rewrote cells.spice while ngspice read
  it. Fix: one run folder per deck and corner.

## The lane (benches/lane.py, circuits/top/lane_end.sp)

- **Behavioural lane: the far checker's eye centre was not found** ("crossings
  spread over the whole period").  Cause: the decision level was the median of
  the whole run, which the long parked-high start-up pulls up to the top rail
  of the eye, where the crossings are echo wiggles.  Fix: the mid-level between
  the 5th and 95th percentiles of the PRBS segment.
- **Behavioural lane, flat 200 ohm replica load: 34 mV of own echo** at the
  sampling instants (behavioural near end, real channel, pad and hybrid, tt).
  Cause: the line's input impedance with the far pad is 52..75 ohm, not 50 ohm
  (design review R1; the line's DC resistance alone is 19.7 ohm).  Fix: the
  fitted rep_line; the same behavioural lane then gave 11.4 mV.
- **First transistor lane: the operating point needed source stepping**
  (dynamic and true gmin stepping failed), and the run cost 6.3 CPU s per
  simulated bit with the default solver and a 5 ps step ceiling on a loaded
  machine.  Cause: about 1,300 PSP devices with many bistable latches.  Fix:
  KLU (a 6 ns slice of the lane at tt took 92 s against 152 s with the
  default solver) and a 20 ps step ceiling (66 s for the same slice; the
  edges still set the step); the lane's timeline was cut to 202 UI.
- **The eye at ss read closed (-32 mV) while both checkers counted no error**
  (lane, schematic, ss_1v14_125c, typical codes).  Cause: the eye was taken at
  the slicer clocks' 50% crossings, but a StrongARM decides some tens of
  picoseconds later (66 ps at ss by a step scan, 43 ps at tt, 30 ps at ff).
  Fix: the lane bench measures the slicer's own sampling delay at each corner
  (a step scan of the slicer on its clock buffer) and takes the eye, the echo
  and the worst TX phase at the clock crossing plus that delay.
- **The near checker passed a broken stream on 3 bits** (lane, ss, typical
  codes: near_bits = 3, near_errors = 0).  Cause: the latency search ranked
  latencies by error rate alone, so a latency whose overlap with the PRBS
  segment was 3 bits, all matching by chance, beat the true latency with its
  errors.  Fix: only latencies that compare at least half as many bits as the
  largest overlap are candidates; a test now plants exactly this case.
- **The worst TX phase was set by hand and held at one corner only.**  Cause:
  the TX latency and the RX clock path move apart over corners (own edges
  -73 ps and -82 ps from the sampling instants at ss and ff with the phase
  set at tt).  Fix (first lane): the lane bench ran a short lane first (to
  the end of the far end's parked-high segment), measured the own edges at
  the pad against the sampling instants and moved the bench's TX clock phase
  to match.  Since replaced: the lane now runs at the model's worst TX phase
  at each corner, and tx_edge_offset_ps still shows where the own edges fall
  against the sampling instants.

### Lane bench: deck, checkers and energy

Schematic runs of the lane (benches/lane.py).

- **The lane's operating point needed source stepping, and a phase run with
  other seeds failed.**  Cause: the bench's TX clocks all started low (not a
  legal four-phase state) and the data PWLs started at negative times;
  latches, slicers and flops had no guessed state; the clock path rests at
  its trip points, so Newton started from all zeros; with KLU the default
  dynamic gmin factor failed at ss.  Fix: clocks and data hold their own
  level until the first edge; .nodeset on the clock path's DC point and on
  every latch, slicer and flop; `.option gminfactor=3`.  The bench fails on a
  fall-back to true gmin or source stepping and on a misnamed nodeset.
- **"Non-increasing PWL time points" on vfar, vfcp and vd4..vd6.**  Cause: the
  far bits ran past a short run's end, and the word sources began at negative
  times.  Fix: pwl holds the level set at or before t = 0, leaves out any
  edge that ends after .tran's end and refuses events closer than one edge; a
  test checks every PWL source of the deck.
- **channel, channel_sec and rep_line_fit defined twice in the signoff
  deck.**  Cause: signoff writes each listed cell with the subcircuits from
  its file (rep_line brings rep_line_fit; channel_ck's schematic is the whole
  channel.sp).  Fix: the lane keeps the first of two equal definitions and
  fails on two different ones.
- **The energy left out the bench's TX inputs without saying how much.**
  Fix: the bench prints, separately, what a supply at VDD would spend on the
  charge its TX clock and data sources deliver (0.032 and 0.002 pJ/bit at
  tt).
- **The lane with seeds 0x63/0x2B failed in measurement ("near TX does not
  toggle").**  Cause: only 3 pad crossings in the 11-UI parked-high window
  for those bits.  Fix: pad edges measured over both parked windows.
- **Clock-to-pad read as 74 ps at tt instead of 491 ps.**  Cause: taken
  within one UI.  Fix: each bit tied to its MUX branch's own phase clock.

- The lane at ss_1v14_125c on trained codes (pu 43, pd 45, delay 2) fell back to true gmin,
  then source stepping (benches/lane.py, schematic). Cause: the start guess was fixed for
  all codes and inputs; it set latches against their own inputs, TX flops against their
  data, and gave no guess for the predrivers and drivers, whose levels the pu/pd codes
  set. Fix: `start_state` derives every guess from the codes and the bench's levels at
  t = 0 (latch chains consistent, flops from their open masters, predriver and leg nodes
  from pu/pd, delay loads from the delay code, reference selector trees tap by tap), plus
  `.option itl1=400`; the operating point converges directly (plain Newton) at tt, ss and
  ff for 19 code, phase and seed sets (`op` runs), and the whole ss lane ran so.
- ngspice "doAnalyses: out of memory" after "needed element doesn't exist ... KLU mode
  cannot create a new element". Cause: a `.nodeset` on a node between two rppd
  resistors, which has no diagonal matrix element under KLU. Fix: no nodesets on the
  reference ladder, hybrid or rep_line fit nodes.
- With references at code 50 the lane fell through dynamic gmin to true gmin. Cause: the
  reference selector's unselected branches were guessed at the selected tap, though their
  first switch ties them to their own tap. Fix: the switch tree evaluated tap by tap.

## Closing the specification: logic, ZQ enable, bench measurements, faults and CI time

Runs of 2026-12-20 (model runs of the logic, schematic block runs, and runs on the
clean-clone CI run's netlists of commit ca979ca with mux4_ea and predrv extracted).

### Logic (rtl/lane_seq.sv, the logic bench)

- **The reference search held at a balanced count.**  Still, noise-free slicers whose
  trip code lies inside their alternation band read 4 ones of 8 there for ever; the
  search timed out in step 2 after 36,812 RX words (a finding of the offset bench, not
  seen by the logic bench's noisy model).  Cause: an equal count held the code and never
  counted towards the 6-reversal stop.  Fix: a hold counts as a reversal; the new case
  ref_hold_band ends in 389 words with the exact centres.  benches/offset.py's mirror of
  the search follows it.
- **Periodic ZQ ran back to back.**  With ZQ_PERIOD 400, 13 updates in 1,800 mission
  cycles, zq_en low for as little as 1 cycle between them.  Cause: the timer's restart
  in the mission state was overwritten by its own increment later in the same
  always_ff block (the last non-blocking assignment wins).  Fix: the restart moved into
  the timer statement; 4 updates, at least 310 cycles apart.
- **close_typical: pd 2 codes high once the zq_en settling wait was added** (pu 22,
  pd 24 against the optimum 21, 22; limit 1 code).  Cause: the ZQ walk took the mean of
  its last definite codes either side, rounded up, from single noisy comparator pairs;
  the pull-down step compares against the pull-up copy at that pu, so pd inherited the
  error.  The earlier RTL failed the same case at model seeds 3 and 6 of 1..6: the wait
  only moved the noise draw.  Fix: after the walk an edge scan counts 16 pairs at each
  code across the band +-2 codes, and the centre is (16 (lo + hi) + ones(swap 1) -
  ones(swap 0)) / 32 to the nearest code, halves to even; close cases within 1 code in
  60 of 60 runs at seeds 1..20 (49 of 60 before).  The ZQ steps are ~11 times longer
  (10,139 clk_cfg cycles).

### zq_rep's enable and the R4 lane run

- **The R4 lane run shut its eye outside signoff** (25 and 18 near errors, own echo
  ~123 mV before the step).  Cause: benches/lane.py alone simulates predrv as schematic,
  while predrv_rep carries wire loads from predrv's extraction, so the replica lags the
  pad by 56..69 ps.  (The first run also trained on RTL that was being edited.)  Fix:
  `make lane-ref` runs the lane as signoff does and keeps its netlist;
  `make lane-zq-step` and `make lane-seeds` run benches/lane.py on it.
- **The ZQ deck of the model's extraction was patched as text** to add zq_rep's en pin.
  Fix: benches/model/zq_r.sp drives en itself, and the text patch is gone.

### Bench measurements

- **Offset bench, CI samples 9, 13, 14, 17, 18: "the levels do not cross the
  threshold".**  Cause: the best split at an end of the scanned levels was clamped to an
  interior one, which the threshold then rejected.  Fix: each edge is a staircase
  approached from a run of decisions whose bracket stays open at an end; the window
  moves past it, failing only at the end of the slicer's input range.
- **Offset bench, CI sample 19: "a decision 4.10 mV from the threshold disagrees".**
  Cause: about 30% of the decision before last carries over through the reference, and
  the slicer two UI before kicks the sum, spreading one threshold over ~4 mV.  Fix: each
  edge by a slow approach from a run; the midpoint is the offset and the gap the
  memory, printed as memory_mv; no spread limit.  The six samples measure 2.07..8.41 mV.
- **Offset bench: the check scan swung between two windows** (sample 9, stopped after
  16 scans).  Cause: slicer 1 decided 1 at a level reached from a far anchor and 0 at
  the same level reached slowly; its kick grows with the overdrive before.  Fix: each
  edge keeps the furthest held level and the nearest turn over all scans; conflicts
  within 1 mV are split and printed as conflict_mv.
- **Offset bench: an anchor inside the alternation band** decided 1 then 0 and the 0 was
  read as a run (residual 4.78 against 3.05 mV).  Fix: two anchor decisions at least
  6 mV beyond the window and both known edges; the first decision after the operating
  point (always 0) is never read.
- **Offset bench cost: 608..848 CPU s a sample** against 217..361 before (15..21
  scans).  Not mended: a shorter scan plan moved the figure by up to 0.54 mV, and each
  change needs the 20 samples run again.  The bench's time-out is 30 minutes.
- **rep_line and drv_skew picked their driver codes by supply**
  (`{vdd < 1.17 ? 42 : ...}`), right only at the locked corners; rep_line's trim ran out
  at code 31 at the 1.14 V crossed corners.  Fix: both decks search the codes at the
  corner in a DC-only second circuit, then check that the code nets hold them.
- **slicer_sa: "measure tq12 when: out of interval" at x_ss_rbcs_1v20_25c.**  Cause: the
  SR latch holds q; the +2 mV cycle did not resolve, so the -2 mV cycle had no falling
  edge to time.  Fix: a cycle counts only when q starts at the other level.
- **slicer_sa: a resolution finer than an amplitude that failed** (1 mV with -10 mV
  decided wrong, found by tests/test_bench_decks.py).  Cause: the resolution was the
  smallest resolved pair.  Fix: the smallest amplitude with every larger one resolved;
  +-10 mV decided wrong stops the deck like +-20 and +-5.
- **ngspice `if` on a missing vector takes its else branch**: a rep_line copy with no
  drv_sst ran to its end and printed pull-up code 0.  Fix: the supply guard is written
  `if (good) ... else error`.
- **drv_skew's first mend: `RHS "(vdv - v(rep))/i(vrep)" invalid` after an 11-minute
  run.**  Cause: `let` vectors live in their analysis's plot, and ngspice carries on
  after a control error.  Fix: vdv re-read after each analysis, the codes carried as
  `set` variables, and the code-net check after the transient.

### Datasheet reconciliation (model/budget.py)

- **The trained threshold sits 19..26 mV from the lane's eye middle** while the model
  puts it within 5.5 mV.  Cause: the model's DC level at sum is 23 mV low, 14 mV high and
  22 mV low at tt, ss and ff (one linear DC network with resistances at VDD/2).  Not
  mended: on silicon the reference search runs on the slicers themselves.
- **The blocks' powers summed to 14.3..14.7 mW against the lane's 10.2 mW.**  Cause: the
  driver bench parks the far end low (6.0 mW of driver DC in the model, 3.0 mW with the
  far end sending PRBS).  Corrected in the datasheet with the model; 1.1..1.6 mW stays
  unexplained (the lane has one supply).

### The logic's flow (flow/, doc/flow.md)

Runs of `python3 flow/run.py` and trial runs of the stock ORFS flow on lane_logic.

- **Setup at tx_q: -0.170 ns at the slow corner** (-0.192 after the clock tree, -0.216
  after global routing, repair stuck).  Cause: the tx_ck300 tree 0.26 ns + the
  flip-flop's clock to q 0.27 ns + the port buffer 0.12 ns, against 1.5 UI less 0.10 ns
  of uncertainty = 0.525 ns that tx_lat8to4's window allows after the launching edge.
  Three attempts in a trial run after the clock tree (tx_q[1] at -0.1206 ns there): the
  launching flop at sg13g2_dfrbpq_2, -0.1356 ns; the port buffer at buf_8, -0.1430 ns,
  and at buf_4, -0.1548 ns (more load on the tree and the flop each time).  Not met.
  The fix found and not made: tx_ser launches tx_q on falling tx_ck300 from one more
  register bank (a copy of the RTL so changed, to the clock tree on placement
  parasitics: +0.256 ns setup at slow, +0.057 ns hold at fast), with the lane bench's
  TX word timing and the logic bench's sampling of tx_q moved with it.
- **STA-1010, "no common period" between ck300 and ck150.**  Cause: 8 UI and 16 UI
  each rounded to 4 decimals (3.3333, 6.6667).  Fix: ck150 written as twice the rounded
  ck300 (6.6666 ns).
- **The first trial stuck at -0.920 ns on u_seq.n_cyc_q (142 endpoints).**  Cause: every
  clk_cfg <-> ck150 crossing bounded at 3.0 ns, while lane_seq reads rx_meas's held
  results through ~4 ns of logic a handshake later.  Fix: each crossing bounded by the
  shorter period, 6.6666 ns; the routed slack there is ~0.9 ns.
- **zq_en untimed** (check_setup: no output delay), the port being new.  Fix: added to the
  clk_cfg outputs; flow/run.py fails on any check_setup finding.

### CI wall time (the specification's 30-minute aim)

- **71 min 36 s in the clean-clone CI run of ca979ca.**  Spec 2085 s (the blocks bench
  1466 s a corner, of which drv_skew ~565 s, mux4_ea ~350 s, ckdly ~160 s and the model's
  block runs ~330 s, one after another), the circuit fault's rerun of the blocks bench
  1466 s, mux4.toml 685 s after it.  CPU of the spec phase ~15,500 s on 8 cores.
  - Attempt 1: the blocks bench runs its decks two at a time beside the model's block
    runs (benches/blocks.py, DECK_JOBS = 2); the same bench under the planted
    driver fault at tt took ~1,060 s on a machine loaded ~12 deep, against 1466 s.
  - Attempt 2: the configurations run side by side (Makefile, target signoff), so
    mux4.toml's 685 s no longer follows lane.toml's.
  - Attempt 3: the second circuit fault aims at the blocks bench, the shortest bench
    with a met circuit row (the echo and offset rows are open, the lane bench is
    longer).
  Not met: the work is CPU-bound.  Benches share no results, so the model's block runs
  repeat in the blocks, lane and echo benches (9 x ~330 CPU s); the offset bench's 20
  samples now cost ~14,000 CPU s (above); with two circuit faults rerunning the blocks
  bench at three corners, the whole run needs ~30,000 CPU s, over 60 minutes on 8 cores
  before any wait.  The aim stays in signoff/pending.

### CI within 30 minutes: the CPU cut where it is spent

Runs of 2026-12-20/21 on this machine's 8 cores, shared by four agents' runs (load 4 to
16): CPU seconds move by up to ~25 % with the load, so each figure names its run.  The
netlists are signoff's (build/nets/CORNER: mux4_ea and predrv extracted, every other
block schematic) unless a line says otherwise.  The starting point: the clean-clone run
of 9be5f16, 7,023 s and 43,145 CPU s, with the offset row drawn at tt only.

- **Time steps far below what the figures need.**  Each deck was run before and after
  at all three corners (tables with tolerances: doc/blocks/model.md 2.4,
  doc/blocks/mux4_ea.md, driver.md, clock_rx.md).  Kept: mux4_ea 2 -> 10 ps and KLU
  (377 -> 123 CPU s at tt, ui_spread within 0.14 ps), drv_skew 2 -> 10 ps and KLU
  (682 -> 213, skews within 0.37 ps), ckdly 4 -> 10 ps and KLU (171 -> 108, span within
  1.0 ps), the model's step deck 4 -> 10 ps (120 -> 63 for both steps, 1.3 mV at most),
  slicer_ap 2 -> 4 ps, zq_ofs 5 -> 10 ps, KLU on the DC decks (drv_r 61 -> 41); the
  model's extraction 362 -> 247 CPU s at tt, the trained codes the same at every corner.
  Tried and not kept:
  - clk.sp at 20 ps (from 10): the sampling instants moved 4.9 to 9.6 ps at tt and the
    trained codes with them (trim 16 -> 17, delay 0 -> 9).  Cause: a coarse step's timing
    error adds up along ckrx, ckdly's 18 inversions, div2q and ckbuf.  Kept at 10 ps.
  - slicer_ofs.sp at 10 ps (from 5): three of four offsets moved one 1 mV bracket at tt,
    which alone moved the trained trim 16 -> 17 and two references.  Cause: a decision on
    a sub-mV input depends on the integration error at the clock edge.  Kept at 5 ps.
  - mux4_ea.sp at 20 ps: tr_out +2.7 ps, tf_outb +3.0 ps against the 2 ps run at tt, over
    the 2 ps tolerance.  Kept at 10 ps.
  - slicer_kick.sp at 10 ps: the kick moved 0.55 mV (7 %); the deck costs 4 CPU s and
    keeps 2 ps.  KLU on drv_sst.sp and zq_rep.sp: the same figures, no gain beyond the
    load's noise; not kept.
- **The model's 17 block runs one after another** (~375 CPU s and as long in wall time,
  in each of nine bench runs).  Fix: model/extract.py runs six independent chains four
  runs at a time (doc/blocks/model.md 2.3); each run's CPU is read from its own process
  (benches/spice.py), since parallel runs mix in RUSAGE_CHILDREN.  At tt on the
  committed decks: 354.6 CPU s in 173.6 s of wall time on a machine loaded ~12 deep
  (2026-12-20 23:44 UTC).  The first try failed at once: the driver chain's trim
  search needs the set's vdd, which the chain had not been given.
- **drv_skew in the blocks bench** (682 CPU s a corner before the step cap) serves no row
  of that bench.  Fix: it runs in the echo bench beside the model's block runs (R7's
  skew is the echo's), printed as drv_skew_*; the echo bench at tt (`signoff sim
  signoff/lane.toml echo --corner tt_1v20_25c`, 2026-12-20 23:49..00:08 UTC, drv_skew
  still at its old cap): the same drv_skew figures as the blocks bench's, cpu_s 1,404.
- **Two circuit faults rerunning the blocks bench at three corners** (~10,700 CPU s in
  the run of 9be5f16).  Fix: circuit_sum_wire_cap stays on the blocks row
  model_eye_width (it must move a row of the model); circuit_drv_base_leg becomes a
  command fault, the zq_rep bench at tt with its driver pull-up at the ZQ trip code held
  to 45..55 ohm (benches/run_block.py --within, tests/test_run_block.py): 63.4 ohm on a
  patched copy, 49.3 ohm without (2026-12-21 00:40 UTC, schematic), ~60 CPU s each.
- **The offset bench at ~700 CPU s a sample, now drawn at three corners** (60 runs,
  ~42,000 CPU s: more than the whole CI's time).  The aim was 60 CPU s a sample; the
  bench keeps its method (replica, hybrid, refgen and the four slicers with mismatch,
  the pad network's Thevenin source, parked thresholds -> trip codes -> the logic's
  sign-sign search -> centre codes -> the residual on transistors).  Cost model: ~1.6 to
  2.1 CPU s a simulated ns (~100 time points a ns, ~380 PSP devices, refgen 220), ~1.8 s
  an operating point; a threshold with memory needs both edges, each from its own run.
  - Attempt 1, each decision read as the latch's internal difference and fitted per
    slicer (outside signoff, tt sample 1, 00:10..00:15 UTC): fits of one slicer scattered
    1 to 2 mV between runs and slicer 2 was not measured in 5 runs.  Cause: a slicer's
    threshold moves with every other slicer's last decision (shared sum and refgen), not
    only its own and its partner's.  Not kept.
  - Attempt 2, the references by DC sweeps through a code-set selector (tt samples 1..4,
    00:18..00:52 UTC): sample 1 stopped in "dc simulation(s) aborted"; a DC point costs
    as much as an operating point; sample 3 moved 9.90 -> 3.62 mV with the changed deck.
    Not kept.  Looser tolerances (reltol 3e-3: -12 %, decisions not checked) and slower
    pad steps (120 ps: no gain) not kept either.
  - At ss, decisions read 2 UI after the clock were undecided (0.756 and 0.724 V on q at
    833 ps; 2026-12-21 00:46 UTC).  Fix: q read 3.5 UI after its clock, half a UI before
    the slicer's next evaluation; the clock path's delay (tt 164..166, ss 222..225, ff
    125..126 ps) is measured from each run's clock crossings, not assumed; each corner
    takes its own driver codes (codes/nominal.toml).
  - Attempt 3, kept: fewer decisions where the figure does not need them
    (doc/blocks/offset.md): one 13-level staircase 3 mV apart brackets a parked edge,
    centred where the parked offsets of 12 earlier sample runs lay (+7 mV high, -15 mV
    low); the check at 2 mV (was 1 mV: the figure repeats to about +-2 mV) with 7 levels
    centred 3 mV below the prediction; a slicer's second edge in a narrow window about
    its first.  8 transients and 155 ns a sample against 15 to 20 and 280 to 354 ns:
    281..429 CPU s (`signoff sim signoff/lane.toml offset --samples 4`, 01:35..01:49 UTC).
    tt samples 1..4 against the committed bench: 7.210 (7.413), 6.143 (4.508), 10.085
    (9.902), 1.394 (2.079) mV, so samples 2 (+1.64 mV) and 4 (-0.69 mV) differ by more
    than 0.5 mV at unchanged centre codes.  Cause: the check's 2 mV step changes the
    decisions before an edge (sample 2, slicer 1: a level decided 1 in the 2 mV
    staircase, 0 in the 1 mV one).  ss 1, 2: 5.066, 3.728 mV; ff 1, 2: 5.869, 4.059 mV;
    at ss 2 and ff 1 one trip code moved by one against the previous plan (a parked
    offset within ~3.5 mV of a code boundary).
  - Check without the neighbour hold (tt samples 1..4, outside signoff): 22 % fewer ns,
    the same CPU (a transient costs more a ns when all four slicers decide near their
    thresholds), the figure moved -1.5..+1.0 mV.  Not kept.
  Not met: 281..429 CPU s a sample against 60; about 20,000 CPU s for the 60 runs.  Left
  untried: one transient for both check groups (~17 s a sample), one anchor decision
  (~22 s, weakens the anchor's check).
- **The flow at 4,536..4,829 CPU s.**  Detailed routing rips up the whole die three
  times whatever the violation count; fewer violations make each pass cheaper.  Kept:
  two sites of cell padding, the global-route adjustment 0.8 on Metal2, 0.4 on Metal3
  and 0.1 on Metal4-5 (routed Metal2 78 mm and Metal4 87 mm against 130 and 25), pins on
  the top and bottom edges only (on the left and right a Metal3 pin beside a rail's via
  stack held detailed routing on one spacing violation for ~220 CPU s), two threads
  (four cost ~25 % more CPU for the same routing: 1,507 against 1,203 s); first-pass
  violations 1,453 against 2,895, detailed routing 987 CPU s against 3,775.  Tried and
  not kept: via-in-pin on Metal1 (DRT-0073: no access point on sg13g2_nand4_1 A); a
  smaller die (55 %, density 0.65: the first two passes 643 / 483 CPU s against
  566 / 458).  A diode placed after routing forces a second route (~270..370 CPU s; two
  trials); none did in the kept runs.
- **The setup fix at tx_q (tx_ser launching on falling tx_ck300) broke hold at fast.**
  The window is 1.5..5.5 UI after the falling edge: at least 0.675 ns at fast, at most
  2.192 ns at slow, a ratio the path's ~2.7x slow/fast spread leaves almost no room in.
  Routed runs of the falling launch (2026-12-20 23:40 to 12-21 01:43 UTC, flow/run.py or the
  same make): no change to the hold repair, setup 0.314 / hold -0.0905 ns; hold aimed
  0.20 ns further, 0.196 / -0.082; aimed 0.05 further with dlygate4sd3 barred in global
  routing, 0.0088 / -0.0398; buf_1 padding only, -0.544 / 0.025; dlygate4sd1 only,
  -0.268 / -0.034.  Each traded setup at slow against hold at fast: a fix at the wrong
  depth, and flow_hold was met.  The falling launch is not kept (the RTL, SDC, logic
  bench and lane bench's TX timing are as before); flow_setup stays open.  The cause
  left: the flow's estimate of the padded path moved by up to 0.1 ns between global
  route and the routed extraction; what would fix it (a hold repair on the routed
  extraction, or the eight launch flops placed beside their port buffers so that the
  paths are alike) is not tried.
- **A finding on the training**: with the falling launch in the logic, the training on
  the same tt parameter set found delay code 9 and references 28 28 28 28 where the
  committed logic finds 0 and 27 27 28 28 (the delay code sits in a flat optimum).  Gone
  with the falling launch.
- **The clean-clone CI run of a146d54 (2026-12-21 02:24..03:47 UTC) failed on one offset
  sample: ff sample 4 stopped in "Timestep too small ... trouble with node padc" in its
  eighth transient** (5.88 ns; the other 59 samples, every other row and the three
  faults passed).  Cause: not found; the step collapsed at one pad step while the
  slicers regenerated, the same on a rerun of that sample's header and netlist.  Fix: a
  transient that stops on a collapsed step runs once more with Gear integration,
  counted and printed as gear_retries (benches/offset.py; any other failure, or a
  second one, still stops the sample): that sample then gave 5.03 mV, 8 transients, one
  retry, 357 CPU s (outside signoff on the CI run's sample-4 header and netlist,
  03:46..03:52 UTC).  Not seen in a whole CI run before the commit that carries it.
- **That CI run took 4,969 s (83 min)**: the spec check 4,506 s, the faults 390 s
  (3 of 3 caught), mux4.toml beside it.  CPU by bench (sum of each run's cpu_s): offset
  ~23,900 (59 samples measured, 309..657 a sample), lane 3,889, echo 2,576, blocks
  2,036, flow 1,949, logic 100; against 43,145 CPU s and 7,023 s for the run of 9be5f16
  with the offset at tt only.  Not met: the specification's 30 minutes, and the 60
  aimed at if 30 could not be reached; the offset bench alone is ~50 minutes of the
  machine's 8 cores.
- **The offset bench, round two (2026-12-21 05:20..06:35 UTC): 281..657 CPU s a sample
  against 60.**  Profile first (a 28 ns transient, tt, mismatch sample 1, outside
  signoff, ngspice `rusage all`): 3,040 time points, 9,900 Newton iterations, 48.7 of
  56.4 s in device evaluation (382 PSP MOS and 118 r3_cmc resistors, 1,981
  equations, ~5 ms an iteration); every operating point fails 100 Newton iterations
  from zero and then takes ~300 of gmin stepping (1.3..2.2 s).
  - Attempt 4, kept: the PULSE clocks and the PWL pad source set 24 breakpoints a slicer
    period, after each of which the solver restarts with a small step.  Smooth sources
    (tanh edges, the pad source a sum of steps sized by DC sources the bench alters):
    1,011 points and 5,241 iterations in that run, 33 against 47 CPU s; `option
    noopiter` saves the failing 100 iterations of each operating point (~25 % of it).
    tt samples 1..4: 193, 211, 262, 189 CPU s (by hand, 7 runs at once), residual 8.21,
    6.14, 3.10, 3.14 mV against 7.21, 6.14, 10.09, 1.39 (sample 3's slicer 0 trip code
    moved by one, as between two earlier versions).  About -32 %: not enough.
  - Tried on top, not kept: `option trtol=14`, -20 % CPU but tt samples 1..4 moved to
    6.51, 5.06, 4.87, 6.74 mV (up to 3.6 mV); reltol 2e-3, -26 %, a 1.2 mV DC error at
    the sum; abstol 1e-10 or 1e-9 and vntol 1e-5, no change in iterations; Gear, +50 %;
    a max step of 20 or 100 ps (from 50), no gain.
  - Attempt 5, kept: the parked levels read as the logic reads them.  In place of two
    staircases of the sum a level (rising and falling edges, then the trip codes by
    operating points of refgen), each run holds the sum at the parked level and each
    slicer at its own code for a warm-up and two read decisions; `trip_bands` gallops
    and bisects every slicer at once to the band where its count of ones turns, and the
    sign-sign search runs on the bands.  5..10 runs of 6.6 ns a sample against four of
    about 15..28 ns and about seven operating points (tt sample 1's log).  At tt sample 1 it put slicer 2's high trip code
    at 43 where the staircase threshold gave 41 (the mean of two edges against the
    count at a held level).
  - Attempt 6, kept: the check's scans of a round one after another in one run
    (`scan_thresholds(batch=True)`, the warm-up decision at the run's start only):
    one run of 37 decisions a slicer for the first round's four scans, against four
    runs.  Attempts 4..6 at tt samples 1..4: 105, 123, 153, 103 CPU s (by hand, 4 at
    once, 05:53 UTC); then the whole row, `signoff sim ... offset --samples 20`,
    06:03..06:25 UTC (build/offset5): 96..230 CPU s a sample, 8,867 for the 60 runs,
    residual 2.63..8.90 / 0.85..7.18 / 3.37..11.04 mV at tt / ss / ff.
  - Failure met on the way: ff sample 15 stopped in `trip_bands` ("slicer 2's ones rise
    with the code", none of two at code 44, one of two at 45).  Cause: near its
    threshold a slicer with memory (ff: 2..14 mV) may keep the run its first decision
    set, so the counts need not fall with the code there.  Fix: the band holds every
    code from the lowest short of all ones to the highest with any, and fails only
    above 6 codes; where the counts fall with the code the runs are unchanged (20,000
    random bands and guesses, build/me/eq.py against the rule before), so only ff
    sample 15 ran again: 8.67 mV, band 44..45.
  Not met: 96..230 CPU s a sample against 60.  Left untried: one continuous run a code
  set with ngspice's stop and resume (on a toy deck an alter between `stop when time =
  T` and `resume` took effect), which would save each parked run's operating point and
  let a scan end at its turn: estimated -20..30 %, still over 60 CPU s a sample.
- **The clean-clone CI run of d75c5bf (2026-12-21 06:37..07:36 UTC, empty HOME) took
  3,498 s (58 min), green**: the spec check 3,011 s, the faults 421 s (3 of 3 caught),
  mux4.toml beside it (SIGNOFF PASS); the 60 offset figures as in build/offset5 and
  ff sample 15's rerun.  CPU by bench (sum of each run's cpu_s): offset 10,209 (126..266
  a sample, 1.15 times build/offset5's under CI's load), lane 4,221, echo 2,953, blocks
  2,140, flow 2,130 (33 min of wall time on two threads), logic 106; lane.toml and the
  flow ~21,800 CPU s in the spec check's 50 minutes of runs, so the 8 cores were busy
  throughout and only less CPU shortens it.  Not met: the specification's 30 minutes.
  Met, by 2 minutes: the 60 aimed at if 30 could not be reached.

### CI within 30 minutes: round three (2026-12-21 20:05..)

Runs on this machine's 8 cores shared by up to three agents' runs (load 2 to 9): CPU
seconds move with the load, so each figure names its run.  Netlists are signoff's
(mux4_ea and predrv extracted, the rest schematic).  The starting point: the clean-clone
CI run of c3f0c83, 3,811 s, green; at light load (`signoff sim` of c3f0c83's design,
2026-12-21 20:06..20:28 UTC, three benches at once) the lane bench took 1,045 CPU s at tt
(its transient 781), the echo bench 1,117 (transient 617), the blocks bench 545.

- **The lane's transient was paced by its sources' corners, not by the circuit.**  The
  far die's data and clock and the near TX bench's phase clocks, ck300 and data were
  PWL sources: ngspice sets a breakpoint at each corner (about 15 a ns) and restarts
  with a small step after each, so a 40 ps cap gained nothing (see the lane's
  tolerance trials in the known traps) and a 5 ps cap cost no more than 20 ps (635
  against 617 CPU s on the echo deck).  Variants of the tt echo deck of that run, one
  ngspice each, side by side (20:20..20:56 UTC), against a reference run of the
  committed deck with a 5 ps cap:

  | echo deck at tt | CPU s | residue, mV | instants against the reference, mean, ps | edge-to-edge timing noise, rms, ps |
  |---|---|---|---|---|
  | PWL, 5 ps cap (reference) | 635 | 18.81 | 0 | 0.08 |
  | PWL, 20 ps cap (committed) | 617 | 19.00 | +5.7 | 0.70 |
  | tanh edges, 20 ps | 406 | 19.25 | +11.4 | 1.35 |
  | tanh edges, 20 ps, reltol 2e-3 | 297 | 19.35 | | 1.46 |
  | the same ramps in a B source, 20 ps | 366 | 19.91 | +11.2 | 1.85 |
  | B ramps, 20 ps, reltol 2e-3 | 235 | 18.81 | +14.2 | 1.83 |
  | B ramps, 10 ps (kept) | 365 | 18.83 | +2.8 | 0.29 |

  Kept: every lane source as a B source of the same corners (`ramps` of
  `pwl_points`, benches/lane.py: its start level plus one clamped linear ramp an edge,
  the same waveform; tests/test_lane.py evaluates it against the PWL at 2,001 instants),
  and the step cap 10 ps (TSTEP).  The cheaper cap or a looser reltol moved the clock
  path's instants 11..14 ps from the reference; the committed deck itself was 5.7 ps
  off and is now 2.8.  The lane deck at tt: 430 against 781 CPU s, eye 174.75 against
  175.16 mV and 0.826 against 0.828 UI.
- **The whole lane and echo benches with the kept deck** (`signoff sim signoff/lane.toml
  lane|echo --corner C --out /tmp/v1/...`, six at once, 2026-12-21 21:01..21:14 UTC):
  every row met at every corner; against the runs of 900320e's design (README; tt from
  the light-load run above):

  | figure | tt | ss | ff |
  |---|---|---|---|
  | errors near / far; bits compared | 0 / 0; 140 / 184 | 0 / 0; 140 / 184 | 0 / 0; 140 / 184 |
  | eye height at sum, mV (was) | 174.76 (175.16) | 159.77 (160) | 182.27 (183) |
  | eye width, UI (was) | 0.826 (0.828) | 0.823 (0.83) | 0.866 (0.86) |
  | model agreement, % (was) | 3.29 (3.16) | 0.61 (0.58) | 4.65 (4.78) |
  | energy, pJ/bit (was) | 2.483 (2.484) | 2.454 (2.45) | 2.573 (2.58) |
  | echo residue, mV (was) | 18.83 (19.00) | 19.70 (19.92) | 17.65 (17.65) |
  | trained pu / pd / trim / delay | 21 / 22 / 16 / 9 | 42 / 44 / 12 / 5 | 8 / 10 / 21 / 11 |
  | lane transient, CPU s | 444 | 412 | 460 |
  | echo transient, CPU s | 365 | 339 | 388 |
  | lane / echo bench, CPU s | 596 / 761 | 571 / 717 | 621 / 741 |

  The trained codes are those of the runs before at every corner.  The RX phases'
  spacing spread (printed, no row) reads 6.7 / 8.3 / 5.7 ps against 9.3 at tt before:
  less of the 20 ps cap's timing noise.
- **The circuit fault reran the blocks bench's transmit decks at three corners.**
  drv_sst (R3's codes 0 and 63, 69 CPU s at tt) and zq_rep (the ZQ copies, 97 CPU s)
  carry no row of the blocks bench.  Fix: they run in the echo bench beside drv_skew
  (166 CPU s), one after another while the model's block runs and the transient go
  on; the blocks bench keeps the model, the training, the calibrated impedance, the
  delay span, the MUX's UI spread, the slicer's kick and the pad's capacitance.
- **signoff's eight slots on a machine of two cores.**  `signoff run` defaults to 8
  slots and each bench's `minutes` is wall time.  Fix: the Makefile passes `-j` the
  machine's core count; the model's block runs (four at a time) and the blocks
  bench's decks (two) take no more than the cores.
- **The offset bench: only what keeps every decision** (its own page, section 2, has the
  profile and runs).  At tt sample 1 a sample was 24,703 Newton iterations, 90 % of it
  device evaluation: the check run 42..45 CPU s (64 ns), seven or eight parked runs
  39..40 s, five operating points 2.9..4.3 s.  Kept: the sum levels and the references
  at codes 0 and 63 from two operating points, not four; the check's transient ends
  once its last scan is settled, read at `stop after` pauses every 25 time points (no
  time step changes).  Every figure the same to six digits at tt samples 1..4 and ss
  and ff samples 1..2; 3..9 % fewer iterations.
  - Met: `stop when time = T` sets a breakpoint, and 7 of 148 decisions moved with it.
  - Tried, not kept: the parked search stepping 1, 1, 2, 4 codes: tt the same, but ss 1
    5.11 -> 5.56 mV and ff 1 6.54 -> 8.84, ff 2 8.20 -> 10.97 mV (bands built from other
    codes; ff's memory 2..14 mV), and no fewer runs at ss or ff.
  - Found: the figure follows the time steps (the check run alone on levels rounded to
    1 uV: 7 of 148 decisions differed), so only step-preserving cuts keep it.
  - Found, not mended (pending: offset-ref-settling): after each operating point the
    references sit 1.6..5.8 mV low over 0.4..6.6 ns, where the parked runs read.
  - Found: the page's tt figures (4.44, 8.60, 7.22, 8.90 mV) predate the hybrid's
    circuits; the committed bench gives 6.84, 5.04, 5.03, 2.95 mV at tt samples 1..4.
  Not met: ~45..67 CPU s a sample at light load, ~75..90 at load 8, against 60.
- **The clean-clone CI run of 1b4ca7d (2026-12-21 21:37..21:59 UTC) failed on four offset
  samples, ff 4, 9, 13 and 19: "the transient stopped at 16.473 ns, not at its pause".**
  Cause: the check run's end was compared with its unrounded stop time, while the
  `tran` command carried it to six digits; where the rounding fell more than 1e-9
  below, the ended run read as one paused short.  Fix: `tran_command` gives the stop
  time as ngspice reads it and the command together (a test over 3,000 clock delays).
  ff samples 1..4 then (`signoff sim ... offset --corner ff_1v26_m40c --samples 4`,
  22:03 UTC): 6.54, 8.20, 4.55 and 10.22 mV, samples 1..3 as in that CI run.
- **The clean-clone CI run of 735e1f1 (2026-12-21 22:12..22:35 UTC, empty HOME) took
  1,349 s (22.5 min), green**: lane.toml SIGNOFF PASS (spec 1,136 s, faults 176 s, 3 of
  3 caught), mux4.toml SIGNOFF PASS beside it; every figure of the lane, echo and blocks
  benches the same as in the runs of 21:01..21:14 UTC above; offset 1.32..10.76 mV over
  the 60 samples.  ~9,800 CPU s in all (README, CPU budget of CI): inside the 30 minutes
  on 8 cores, ~82 minutes of CPU on two.  Part of the fall is this session's machine
  (the committed lane deck 781 CPU s here, 1,015..1,127 in earlier sessions' runs).
- **The model's block decks without breakpoints: no cut at equal accuracy, not kept**
  (doc/blocks/model.md 2.4, the subsection on sources without breakpoints; runs on
  signoff's tt netlist with each corner's header, 2026-12-21 21:01..21:35 UTC, load 4 to
  12).  clk.sp and step.sp are bound by their caps, not by their sources' corners: with
  B sources 97..100 % of the steps sit at the cap, and the corners add 6..23 % of the time
  points.  At the committed caps B sources saved 15..19 % of the points (clk 6,382 ->
  5,442, step 2,097 -> 1,706 at tt) but landed further from a 2.5 ps reference (clk
  4.40 / 3.08 / 6.78 ps against 4.29 / 2.72 / 6.22 at tt / ss / ff) and moved ff's delay
  code 11 -> 9; at 8..9 ps, as close as the committed deck, they cost the points again;
  step.sp with the far step left PWL moved tt's delay code 9 -> 0 (tt's delay sits on a
  flat optimum: eye 0.7656 UI / 141.8 mV against 0.7680 / 139.4 between the two);
  slicer_ofs.sp moved slicer 1's offset at tt (-0.5 against -1.5 mV); slicer_ap.sp saved
  under 1 CPU s.  Met on the way: a brace expression inside a B source's value loses its
  grouping (`time-{ts0+11*dts}` reads as `time - (ts0) + 11*(dts)`): bracket it or write
  numbers from Python.
- **mux4_ea.sp and ckdly.sp without breakpoints: not kept** (doc/blocks/mux4_ea.md and
  clock_rx.md, their time-step sections; signoff's netlists, by hand, 2026-12-21
  21:19..21:35 UTC, load 1 to 5, against each deck at a 2.5 ps cap).  mux4_ea at 10 ps:
  17..22 % less CPU (65 -> 53 CPU s at tt) but further from the reference on 24 / 16 /
  14 of its 28 figures (UI widths 0.16..0.27 ps off against 0.006..0.097, ui_spread
  0.36 ps off at ss against 0.019); at 8 ps no saving, at 5 ps +37..53 %.  Cause: the
  breakpoints put steps on the clocks' corners; a B source at 2.5 ps matches the
  reference within 0.024 ps, so the error is the step's.  ckdly at 10 ps: 4..5 % (two
  clock sources, ~46 breakpoints a run), further from the reference on 6 / 11 / 15 of
  26; at 5 ps +52..62 %.  Met on the way: a `.func` taking the period as a brace
  argument gave a clock a period early; a one-argument `.func` with the period from a
  `.param` did not (cause not isolated).
- **Found, not mended (pending: model-step-convergence): the model's 10 ps decks are not
  converged for the codes they train.**  Against 2.5 ps references the sampling
  instants are 2.7..6.2 ps off and the steps 1.3..1.5 mV; on the reference records the
  logic trains delay 4 at ss (5 committed) and 9 at ff (11), with the model's eye at
  107.3 / 138.1 mV against 117.8 / 149.4 and the ss training margin 71.2 against 76.8 mV.

### The cold slow crossing (design review X1; 2026-12-21 22:45..23:10 UTC)

Runs by hand on signoff's netlist (the cells.spice of the CI run of 735e1f1, mux4_ea and
predrv extracted, the rest schematic) under x_ss_1v14_m40c's header, `python3
model/extract.py --corner x_ss_1v14_m40c --nets ...`.

- **drv_r.sp's DC sweep stopped under KLU** ("Timestep too small; vcode = 15.5: trouble
  with node hi", "dc simulation(s) aborted"), at the carry 15 -> 16 where four code bits
  cross mid-rail together.  Tried: `itl2=200` and `gminsteps`/`srcsteps` with KLU, still
  aborted (33 and 31 of 128 points); ngspice's own sparse solver completed the sweep,
  and its values equal KLU's to the digit on every point both reached.  Fix: a DC deck
  that KLU aborts runs once more without it, counted and printed (dc_sparse_retries;
  model/extract.py `run`); any other failure, or a second one, still stops the set.  At
  the locked corners no sweep aborts, so nothing there changed.
- **zq_cmp's decisions 11011010 did not turn once** in the second round (pins 1 mV apart).
  Cause: the extraction deck's timing, not the comparator.  At x_ss_1v14_m40c the
  StrongARM's outputs split ~0.5..1 ns after its clock with 12 mV in (inputs at VDD/2 =
  0.57 V, near the input pair's threshold when cold and slow) and the SR latch flips
  after that; zq_ofs.sp read q at its end, 1.1 ns after the clock, so some copies still
  held their power-up state (the pattern read equals q before the clock).  On an 8.5 ns
  run every copy had decided by 2.5 ns.  Fix: the run goes on 4 ns after the clock and
  each q must be at a rail and unchanged over the last 1 ns, or the extraction fails
  (`zq_decisions`); the logic takes q five of its clocks after the comparator's clock.
  The offsets at the locked corners are unchanged (-1.0 / 0.0 / 0.0 mV at tt / ss / ff,
  zq() alone on the CI run's netlists, 22:50 UTC), so the trained codes and every lane
  figure there are too; zq_ofs costs 4.9 CPU s for both rounds.
- With both, the extraction completes at x_ss_1v14_m40c (377 CPU s, 274 of them drv_r's
  two sweeps) and the blocks bench runs at the four crossings (doc/crossed_corners.md,
  section 7; `make crossed-blocks`, 23:02..23:10 UTC).
- **The lane at x_ss_1v14_m40c does not start** (benches/lane.py on signoff's netlist
  under that header, 23:02..23:18 UTC): it trains (pu 20, pd 21, trim 12, delay 6), then
  Newton from the start state and dynamic gmin stepping fail and the bench refuses the
  operating point of true gmin stepping.  Tried by hand on its deck's operating point:
  itl1 = 2000, gminfactor = 1.5 (the same); the true-gmin point lies within 0.28 V of
  every nodeset (RX latch xs0's node x), so the state is the one aimed at and the
  failure is Newton's path to it.  Not mended (pending: cold-slow-lane).
- **The clean-clone CI run of 8fbcb2e (23:23..23:44 UTC) was green in 1,268 s**, every
  figure of the locked corners as in the run of 735e1f1 (no DC sweep retried there).

### The logic's flow: setup at tx_q met (2026-12-21 06:40..08:05 UTC)

- **Setup at tx_q missed by 0.240 ns at slow, and by more with every bit launched on
  falling tx_ck300 against hold at fast** (above).  Cause: the SDC held all eight
  bits to the header's common window, R - 2.5 UI .. R + 1.5 UI, but tx_lat8to4 takes
  d_k at R + 2 + k UI (k < 4) or R + 4 UI (its hi bank on falling ck300): only bit 0
  needs the change by R + 1.5 UI, and only bit 3 needs it no earlier than R - 2.5 UI.
  The falling launch of all eight failed because it put bit 3's early bound and bit
  0's late one on the same flip-flops.  Fix: each bit's own window (flow/sdc.py,
  `txq_window`, 0.5 UI kept from its taking instant as the header keeps), and tx_ser
  launches bit 0 alone on the falling tx_ck300 before R with the value its rising
  bank takes at R (rtl/tx_ser.sv, `q0_f`); the lane bench's TX words move bit 0 the
  same way (benches/lane.py, D_FALLING).  Routed, `python3 flow/run.py` on a copy of
  the work tree (07:42..08:03 UTC): setup 0.0527 ns at slow, hold 0.0570 ns at fast,
  0 violations, 7,899 cells; the logic bench failures = 0 (`python3
  benches/logic.py`, ended 06:48 UTC); the lane at tt (`signoff sim
  signoff/lane.toml lane --corner tt_1v20_25c`, 07:45..08:05 UTC): 0
  errors, 140 bits, eye 174.03 mV and 0.811 UI, agreement 3.66 %, 2.063 pJ/bit, against
  173.96 mV, 0.814 UI, 3.6 % and 2.063 in the CI run of d75c5bf; at ss (08:05..08:25
  UTC) 0 errors, 136.90 mV, 0.878 UI, agreement 19.78 % against 136.88 mV, 0.878 UI
  and 19.85 %.  The lane at ff was not run before the commit (CI runs it).
- Tried beside it, not kept: the same RTL and SDC with SETUP_SLACK_MARGIN 0.15 ns
  (from 0.05), so that global routing's repair would leave more room for detailed
  routing: setup -0.141 ns at slow, on the new half-period path into q0_f, where that
  repair had put two buffers (1,762 CPU s).  The kept run's 0.053 ns on that path
  rests on one routed run.
- **The clean-clone CI run of d0234eb (2026-12-21 08:26..09:19 UTC) was green in 3,171 s
  (53 min)**, the flow's figures repeated to the digit (setup 0.0527, hold 0.057 ns,
  0 violations).  A finding: the own-echo residue at tt rose from 29.87 to 30.27 mV
  (far end parked high), over the row's 30, and at ff fell from 32.93 to 32.72 mV.
  What changed: the bench's TX bit 0 now changes four UI earlier (D_FALLING), while
  tx_lat8to4's mux passes its hi bank, so the MUX's data is the same; how the earlier
  edge reaches the residue (coupling into the near end is the likely path) was not
  run down.  The echo row was already open; its pending reason now gives these
  figures.  Not mended here.

## The hybrid at every corner (design review of the drawn lane, E1..E5)

### Attempt 0: the echo bench measured honestly (E3)

- **The echo row was over 30 mV at every corner once its windows held enough
  instants.**  The echo bench parked the far end high for 12 sampling instants
  (3 a slicer) and low for 24, the low window from 6 UI after the far step.  It now
  parks each for 86 bits and reads 64 instants in each window (16 a slicer), from 20
  UI after the far step (benches/lane.py, `echo_bench_windows`; the bench prints
  the counts).  On the committed design (f177be0, extracted MUX and predriver),
  `signoff sim signoff/lane.toml echo` at each corner, 2026-12-21 11:14..11:36 UTC:
  33.17 / 37.37 / 33.13 mV at tt / ss / ff (far high 33.17 / 37.37 / 13.51, far low
  17.96 / 22.47 / 33.13), where the short windows had read 30.27 / 28.16 / 32.72.
  The bench's transient grew from 70 to 178 UI: 1,197..1,333 CPU s a corner against
  ~985.
- **drv_skew saw the far end parked low only.**  It now steps the far die's source
  to vdd at 2.5 ns and repeats the pad-only and replica-only edges 20 UI later, in
  the same transient (a second transient after `alter` cost +40 %: the far-high
  operating point alone took ~1,275 Newton iterations).  On the same committed
  netlists (extracted predrv): the pad's 50 % point moves 21.9 / 36.3 / 9.8 ps on
  the rise and 22.9 / 18.9 / 15.3 ps on the fall between far high and far low, and
  the pad-vs-rep skew at sum spreads 11.9 / 13.2 / 6.1 ps (rise) and 16.0 / 9.5 /
  7.4 ps (fall) between the two states: no fixed replica delay can hold both within
  R7's 2 ps.  Twenty UI after the step the pad is still ~7 mV under its DC level
  (the line's tail), which moves the far-high figures by up to 0.55 ps; it is the
  state the echo windows see.

### The design: constant conductance, matched replica node, the pad, the model

Figures extracted (predrv, mux4_ea) unless marked schematic; tt / ss / ff.

- **The pad's own edge moved with the far end's level (E1).**  Cause: the rise's
  turn-on gate led its turn-off gate by 79 / 119 / 52 ps and the fall's lagged by
  26 / 40 / 16 ps (base leg), so through each edge the driver's conductance was not
  constant and the pad met the line's far-level-dependent source.  Fix: in predrv
  and predrv_rep each gate chain has strong devices on its turn-on path and weaker
  ones on its turn-off path, so the lead is a difference of two MOS delays and
  tracks corners: 17.2 / 25.5 / 11.1 ps on the rise, 15.8 / 22.8 / 11.6 on the fall,
  0.56..0.67 of a gate edge; the rppd lags XRIN, XRIP and XRRN are gone.  The pad's
  far-level shift went from 21.5 / 37.9 / 9.6 ps (rise) and 22.8 / 19.3 / 15.2
  (fall) to 1.3 / 1.6 / 0.9 and 0.9 / -1.6 / 1.7 (scratch bench of doc/blocks/predrv.md,
  2 ps step cap).  Trials on the way (each at three corners):
  1. lags removed, final stages x1.6..2.3, middle x1.8..2.5, NOR pull-down x3: the
     rise nulled (-2.7 / -3.9 / -2.7 ps), the fall still 21 ps with its lead at
     -28 ps at tt: the fall's turn-on path (the NOR's series PMOS, w's NMOS) too slow;
  2. NOR pull-up x8, w NMOS x4.5, gating x3.5..6: leads 35 / 29 ps at tt, too long;
     shifts +6.9 ps (rise) and -12.0 ps (fall) at ss;
  3. NOR pull-down x9, w PMOS x5: the base leg nulled (<= 2.1 ps), but leg 0
     switched 90 ps after it with its fall lead at -21 ps: its nets are mostly wire;
     fix (4): each small leg's stages grown for its own net's extracted wire;
  5. final stages +6..8 %: edges unchanged at 39.9 ps at ss (their own drain load);
  6..8. power against edge: 6 met 39.9 ps at ss with 5.6 mW of predrivers (scratch
     bench); 7 (final x0.8, middle x0.9) the same edges for 11 % less, kept; 8 (final
     x0.65, middle x0.8) 40.4 ps at ss, rejected.
- **The replica ran 21..31 ps ahead of the extracted predrv after resizing.**
  Cause: devices written with ng fingers are not the same model device as the
  single-finger devices the extraction returns.  Fix: every device of predrv and
  predrv_rep as single fingers (m = count).
- **The replica still ran ~10 ps ahead (tt).**  Cause: layout/rep_loads.py put all of
  predrv's extracted capacitance to ground, but 233 fF of it couples two nets that
  switch the opposite way (x-z, z-gp, y-w, w-gn, b-in0b), which counts twice in the
  drawn predrv; grounding every coupling capacitor in predrv's extraction brought the
  two within 1 ps.  Fix: couplings of 0.5 fF and more between two of the replica's
  nets stay couplings at the smaller share (86 of them); the gate instants now
  within 1.1..3.2 / 1.4..4.2 / 1.1..2.3 ps.
- **Predriver power rose** from 2.50 to 4.67 mW at tt (drv_skew, extracted): the
  faster gates (<= 40 ps at ss) cost it; the overlap current itself went down, from
  0.17 to 0.03 mW with the far end low and from 0.56 to 0.13 with it high (the old
  rise lead was far too long): 0.006 and 0.027 pJ/bit.
- **The replica node carried twice a quarter of the pad side (E2).**  Refit first,
  with the legs' capacitance (~194 fF on b) inside: 4 x Zin less the legs turns
  inductive above ~1.2 GHz, which no rppd / cap_cmim network follows; with its
  capacitors limited to 4 pF the fit became one 88.6 ohm rppd (32 % against 4 x Zin
  at tt; the old fit measured with the real legs: 51 %).  A branch chosen for the
  least echo (57.8 ohm plus 24.6 ohm across 4 pF) gave 15.3 against 17.4 mV in one
  estimate and 24.7 against 22.7 in channel.py's: not kept.  The pad copy at 0 / 20 /
  50 fF gave 17.4 / 16.4 / 21.3 mV in the estimate.  On the echo bench at tt with the
  predriver's old lags: 36.5 mV, worse.  Then the capacitance was cut at its source:
  the trim legs need not track the driver and went from 1,393 um of 0.5 um rsil to
  rppd (~67 -> ~4 fF on b); the code legs' and drv_rep's larger pieces were sized so
  their capacitance scales with their conductance (rsil's 0.5 um minimum width binds
  the smaller ones); the pad copy went (a 2 fF wire estimate at rep stays).  rep /
  quarter of the pad side: 0.726 / 0.611 / 0.845 at 1.2 GHz and 1.199 / 1.146 / 1.245
  at 2.4 GHz (from 1.007 / 0.927 / 1.144 and 1.48 / 1.45 / 1.53), schematic AC.  Not
  adopted on the way: long code legs split into 4 or 8 series pieces (122 -> 112 fF on
  b); the switch at b's end (its drain junction put 190 fF on b); dropping the low
  code legs (a code step would be coarser than a trim step).
- **Removing the pad copy stopped the echo bench's lane deck** with "doAnalyses: out
  of memory" after a KLU warning on a `.nodeset`: the deck sets a nodeset on rep, then
  touched only by kit resistors.  Fix: the 2 fF wire estimate at rep.
- **The near pad was 177 fF (E5)**: 176.8 / 179.6 / 174.1 fF (benches/pad_io.sp, by
  AC): the metal estimate assumed ~38 fF a diode, the kit's give 25.9.  Fix: 148.2 fF
  of metal; 199.99 / 202.84 / 197.30 fF at mid-rail.
- **The model mirrored one own step (E4).**  At ss the rise with the far end high is
  -48 mV where the rise with it low is +13: the glitch depends on the far level more
  than on the edge.  Fix: four own steps from one block run (benches/model/step.sp);
  agreement at the new worst phase 4.56 / 5.68 / 8.10 % (from 3.66 / 19.78 / 1.84 at
  the old one; lane benches of the committed design with the four-step model).  The
  split of that run held the earlier steps at their 12 UI value first (~1 mV errors:
  the line's tail keeps settling), then a geometric continuation (far rms 0.74 mV);
  a power-law continuation is kept (own rms 0.10..0.21 mV, far 0.54).  At ff the
  agreement at the old instants went from 1.8 to 10.7 %: the mirrored glitch had been
  hiding a level offset of the model (3..24 mV below the lane at the PRBS instants,
  more for zeros), whose cause was not found (the slicers' kick is a candidate, not
  measured).  The statistical eye could no longer take the own part as linear
  cursors; it enumerates the own and far bits of the last 4 UI (<= 4096 patterns).
- **Each fix alone was not enough; together they meet the row.**  Echo bench
  (`signoff sim signoff/lane.toml echo`, 64 instants a window), at the model's worst
  TX phase of each run:

  | design | tt | ss | ff |
  |---|---|---|---|
  | committed f177be0 (attempt 0), old model | 33.17 | 37.37 | 33.13 |
  | constant conductance alone, old model's phase | 23.66 | 17.34 | 34.68 |
  | + replica couplings + four-step model (82764c2), its new phase | 37.31 | 31.64 | 43.87 |
  | + matched replica node (900320e), 13:31..14:08 UTC | **19.00** | **19.92** | **17.65** |

  Without the matched node the replica's fall edge was 88.8 ps against the pad's
  50.7 ps rise (tt) and the skew at sum -17.3 ps; with it 59.6 against 50.7 ps and
  0.6 ps.  Far high and low now agree within 1 mV at every corner.
- **The clean-clone CI run of a628e67 (2026-12-21 14:31..15:36 UTC, 3,892 s) was red on
  a planted fault.**  Every row of the spec check was met (echo 19.00 / 19.92 / 17.65
  mV, agreement 3.2 / 0.6 / 4.8 %, offset 1.32..10.76 mV, as the integration runs), but
  circuit_sum_wire_cap (15 pF on sum) gave no model_eye_width at ss: the blocks bench
  stopped in the statistical eye with "the own glitches differ by direction or far
  level up to 5.2 UI after the edge, more than 5 UI".  Cause: the four-step eye
  enumerates the own edges whose direction-and-far-level part still reaches a time,
  and refused a part longer than 5 UI, a bound set for the extracted sets' 4 UI; a
  slow summing node lengthens that part.  Fix: the bound at 7 UI (model/stateye.py,
  H_SPAN_MAX); the normal runs' parts end within 4 UI, so their figures do not move.
  Checked: `signoff sim signoff/lane.toml blocks --corner ss_1v14_125c` on a copy with
  the fault's patch applied (15:40..15:44 UTC) prints model_eye_width_ui = 0 (missed:
  the fault is caught there; tt and ff gave 0 in the CI run); the whole CI was not run
  again on the fix.

## Bits lost when the supply or the junction moves after training (2026-12-22)

### Attempt 0: the bench shows the fault (benches/drift.py, `make drift`)

Trained on the model at one condition, then the lane on transistors (signoff's netlist of
a tt blocks run: mux4_ea and predrv extracted, the rest schematic) with the trim,
references and delay held, pu/pd where the ZQ update takes them at the run condition
(loaded on a tx_ck150 edge after a supply ramp), PRBS7 both ways, 188 PRBS bits.  Errors
against the word alignment of the bits before the move (`--held`, 18:37..19:10 UTC):

| case | codes (pu/pd, trim, delay) | instants moved | errors, held alignment | after the move, best alignment |
|---|---|---|---|---|
| tt, 1.20 -> 1.14 V in 35 ns, 25 C | 21/22 -> 22/24, 16, 9 | +170 ps | 40 of 148 (slip +1 bit) | 0 of 64 |
| ss, 1.14 -> 1.26 V in 35 ns, 125 C | 42/44 -> 40/41, 12, 5 | -337 ps | 21 of 148 (slip -1 bit) | 14 of 64 |
| ff, 1.26 V, trained -40 C, run 125 C | 8/10 -> 24/28, 21, 11 | +120 ps | 17 of 186 | 17 of 186 |

Before each move: 0 errors (38, 38 and 186 bits).  The far checker: 0 errors in 232
bits in every case (the near TX's timing comes from the bench's clocks).

Clock path, far clock source to the slicers' instants (model's clk.sp on the same
netlist, 30 mV either side of the corner's supply and -40 / 125 C at its supply; the
far clock at the corner's supply), codes 0 / 5 / 10 / 15:

| process | ps per mV | ps per 100 K |
|---|---|---|
| tt_1v20_25c | -2.03 / -2.29 / -2.57 / -2.83 | 31 / 50 / 71 / 92 |
| ss_1v14_125c | -3.15 / -3.43 / -3.67 / -3.88 | 11 / 30 / 51 / 70 |
| ff_1v26_m40c | -1.29 / -1.45 / -1.61 / -1.79 | 40 / 55 / 72 / 88 |

Cause: ~1.1..1.8 ns of CMOS delay from the clock pads to the slicers (at tt code 0:
ckrx 155 ps, ckdly 725, div2q 78, ckbuf 186, by hand at 18:20 UTC) against almost none
on the data's path, and nothing in mission that moves the delay code.
- **The first count was wrong.**  The bench's first pass found the training's alignment
  on the 38 bits before the ramp among all latencies, and PRBS7 repeats every 127 bits:
  at tt it took the slipped stream's match 129 bits away and counted 4 errors in 29 bits.
  Fix: a latency is searched only back from the one the words' latch times allow
  (`best_latency`, LAT_SPAN; tested on a stream that matches at two latencies 127 apart).

### Attempt 1: less and steadier delay inside ckdly (schematic, by hand, 18:30..19:35 UTC)

Aim: the whole path under ~1 ps/mV and ~60 ps over -40..125 C by a delay line with far
less CMOS in it, the code's delay made by R x C (rppd, tc1 170 ppm/K, and cap_cmim).
Nothing was kept; circuits/ckdly.sp is unchanged.
- **Eight RC stages of two switched loads (2u/3.4u inverter, 3 kohm rppd, 14 fF loads):**
  ckdly alone at tt moved 86 / 138 ps over 1.14..1.26 V at codes 0 / 15 against 151 /
  246 for the present line, and the path at tt 1.48 / 1.97 ps/mV against 2.01 / 2.80;
  but at ss_1v14_125c, code 15, its nodes swing only 0.17..0.80 of the supply, the duty
  error reaches 18.5 % and a step 113 ps.  Cause: a node time constant of ~185 ps
  against a 417 ps half period.
- **Bigger or smaller drivers, half R, 24 fF loads, 5..8 fF loads behind 6..10 kohm, a
  restoring inverter a stage, fifteen RC stages of one load, eight CMOS stages of two
  28 fF loads:** none better; the slower an inverter's input ramp, the more its delay
  moves with the supply, and each extra inversion costs 8..10 ps per 120 mV.
- Why it can't reach the aim inside ckdly: the rest of the path (ckrx, div2q, ckbuf)
  alone moves 0.75 ps/mV at tt and 0.90 at ss; full swing at ss with 1.05 UI of span at
  ff needs at least eight restored nodes (ten inversions).  And a drift of a fifth of the
  path over the ranges still exceeds half the eye at ss: a passive path can't hold it.

### Attempt 2: the delay follows the forwarded clock in mission (19:05..)

A loop in the logic moves the delay code in mission to hold slicer 0's instant on a
fixed phase of the forwarded clock at the pads; the sensor is one more slicer_sa on
slicer 0's clock (ckpd, doc/blocks/ckpd.md); the logic learns the sensor's polarity at
mission entry at c0 -+ 1 (then -+ 2) and steps one thermometer unit a decision
(doc/logic.md, section 4, step 8; 27 of 27 logic-bench cases pass, the flow meets
timing with setup 0.0668 ns and hold 0.063 ns, 8,190 cells).
- **A lead network before the comparator failed.**  Aim: the comparator to flip ~58 ps
  before the pad crossing (where slicer 0's trained instant sat at tt).  A CR lead led
  by 14.8 ps, not 58: the pad clock is nearly square (3rd harmonic 27 %, 5th 13 % of the
  fundamental, ~60 ps edges) and a first-order lead passes the edge.  A crossed
  three-section RC ladder led by 57.4 ps at tt and 32.5 at ss, but left ~0.2 mV/ps at
  the comparator (slicer_sa's offset sigma then ~60 ps on the lock point), its kick
  pulled a 10 fF input node's common mode from 0.71 to 0.50 V until 50 fF were added,
  and its aperture read 50..57 ps against slicer 0's 38; the block bench crashed
  ngspice ("free(): invalid next size") after 3..7 transients and gave no figure.  Not
  kept.
- **Two inverters before the comparator** (so it samples a little after slicer 0): on
  the pad clock itself the flip fell at codes 7 | 8 at tt (trained 9) and 3 | 4 at ss
  (trained 5), so the loop would have held the instant 1.5..2 codes early.  Taken out.
- **The comparator on the pad clock at slicer 0's own clock** flips at 9 | 10 at tt
  (trained 9), 5 | 6 at ss (5), 12 | 13 at ff (11), and 6 | 7 at tt models and 1.14 V:
  the crossing follows the data (model's clk.sp with ckpd, 2026-12-22 19:59 UTC).  Kept.
- **The drift bench's first loop runs were wrong twice.**  The bench drove the stepped
  codes at the training supply, so at ss after a rise to 1.26 V the delay's load switches
  saw 1.14 V gates and code 11 acted like ~8.5 (instants -144 ps, 2 errors); the logic's
  registers sit on the moving supply, so stepped codes now follow it (B sources on
  v(vdd_ip)).  And the junction case's second run took the 300 MHz divider's other
  start phase (a power-up's choice), half a word off the first run's grid; its slip is
  now read from the instants' matched move and its words on its own grid.
- **The trained code moved at ss and ff** once ckpd loads sck0 (and its dummies the
  other phases): 3 and 9 against 5 and 11, the margin scan's choice on a flat stretch;
  the detector's crossing stayed at 5 | 6 and 12 | 13, three codes from the trained one,
  outside the first learning reach of two.  The learning now looks up to four codes
  either side (rtl/lane_seq.sv, TRK_REACH; logic bench 27 of 27).
- **Result** (`make drift`'s cases on 0cac715's design, 21:10..22:24 UTC): 0 errors in
  148 / 148 / 186 bits with the loop, instants moved +17 / -10 / -15 ps (README,
  Results).  Learning visits and the loop's own decisions are not run on transistors
  (signoff/pending: drift-loop-bench, tracking-learning-errors).
- **The first clean-clone CI run of the loop (0cac715, 21:11..22:31 UTC) was red**: 19 of
  20 rows met, 3 of 3 faults caught, but the echo bench at tt had not finished after
  signoff's 40 minutes: `make drift` ran beside it (~8,900 CPU s on the same 8 cores).
  Not a design failure; CI was run again alone.

## The tracking loop at mission entry, and its reach (2026-12-23)

### Attempt 0: the bench shows both faults (`make drift`, new cases and the reach table)

benches/drift.py gained a mission-entry case, four moves at the slow corner and the
typical corner's other passing window, and a reach table (run of fe9e102's design with
its polarity learning, 2026-12-23 03:50..04:16 UTC, schematic with mux4_ea and predrv
extracted; ss_cold_fast_to_hot_slow on the mended design, below).
- **ss_entry** (trained at ss_1v14_125c: delay 3; ckpd's decisions on transistors
  1111110000000111): the learning holds codes 2, 4, 1, 5, 0 and 6, then the loop walks
  3, 4, 5, 6; each code 24 bits of PRBS7 both ways (20 counted a code).  At code 0 the
  near end read **10 of 20 bits wrong**; 0 at every other code; 11 of 240 through the
  entry; far checker 0 of 332.
- **ss_hot_fall** (trained at 1.26 V, 125 C: delay 4, the loop holds 3 | 4; the supply
  falls to 1.14 V in 35 ns): the loop's code reaches 0 and stays (flag 11); **16 of 148**
  bits wrong against the training's alignment, one-bit slip, instants +81 ps.
- **ss_hot_slow_to_cold_fast** (trained at 1.14 V, 125 C; run at 1.26 V, -40 C): the
  code reaches 15 and stays, the instants moved -24 ps, 0 of 186 wrong: held at the
  end by luck of where the crossing sits.
- **tt_window0_fall** (delay forced to 0, the passing window one UI before the trained
  9; the supply falls to 1.14 V): the code stays at 0 (flag 11), **39 of 148** wrong,
  one-bit slip, +138 ps.
- **Reach table** (ckpd's transistor decisions at four conditions along each of the 12
  moves between the ends of 1.14..1.26 V and -40..125 C at ss, each from the delay
  trained at its start): **6 of 12** moves keep the crossing inside codes 0..15; every
  move across the whole supply range but 1.14 -> 1.26 V at 125 C and 1.14 V, -40 C ->
  1.26 V, 125 C takes it past 0 or 15.
- **The bench's own fault:** in ss_cold_fast_to_hot_slow the second run's slicer
  instants sat -1.79 UI (modulo 4 UI) from the first run's, which matched instants
  alone can't tell, where the clock path along the move (clk.sp at the four conditions,
  the loop's code at each: `path_move`) moved them +0.196 UI: the two runs' dividers
  started one ck_d edge apart, 2 UI.  The move is now taken modulo 2 UI nearest the
  path's move, and the four slicers must agree within half a UI.  Rerun (this design,
  04:52..05:11 UTC): trained delay 7, the loop walks to 0 and stays, instants +95 ps,
  **29 of 186** bits wrong.

### The mend of the entry: the crossing from the delay step's scan, tested there

The delay step records ph_q's majority at each code of its scan; before the step ends
it walks to the two codes of the crossing nearest the trained code and tests each with
the four references half the scan's best score up and down; clean: TRK_MAP = the map,
else 0 (rtl/lane_seq.sv, S_DLY_END..S_DLY_FIN).  Mission takes crossing and polarity
from TRK_MAP and visits nothing: at ss it walks 3, 4, 5, 6 and dithers 5 / 6.
- **The test was needed.**  With the learning gone, the logic bench's detector became the
  model's own ph_map (the stated sets: the pad clock's phase at slicer 0's instant).  On
  it the loop walked from the trained code to crossings the model calls shut or narrow:
  close_slow dithered 3 / 4 with code 4 shut (902 errors in 600 words), close_typical
  8 / 9 with code 9 at ~4 mV (69 errors).  The old bench's detector, placed 0.4 code
  above the trained code, had hidden this.  With the test both keep the trained code
  (flag 10, 0 errors); close_fast's crossing passes it and is tracked.
- **The bench's drift bound was wrong.**  trk_drift_down's limit took the drift over the
  longest interval between moves only, and a decision reads the 32 words before it:
  1.090 against 1.085.  The limit now adds the measured span from a decision's first
  word to its move (41 words): 1.153.  It passed before only because the learning left
  an 88-word interval.
- **Result** (`make drift`, this design, 04:13..04:51 UTC): ss_entry 0 errors at codes 3,
  4, 5 and 6 (80 bits counted, 96 run); the three moves of the README's first rows 0
  errors, as before; logic bench 31 of 31 (04:26 UTC).

### The reach: three attempts, none holds

1. **The map from the delay step's scan (this design).**  The loop starts on the nearest
   crossing and walks with it; at 0 or 15 it stops (flag 11).  Figure: 6 of the 12 moves
   between the ends of the ranges at ss keep the crossing inside 0..15 (reach table);
   the lane errs in ss_hot_fall (16 of 148), ss_cold_fast_to_hot_slow (29 of 186) and
   tt_window0_fall (39 of 148).  Why short:
   across 1.14..1.26 V at ss the clock path moves ~6 codes, and the crossings of the
   pad clock, one UI apart, are ~7 codes apart: whichever the loop starts on, the far
   end of a full supply move lies past an end from one of the two supply ends.
2. **The crossing with the most room** (of the map's crossings, the one farthest from
   both ends; bench model on the reach run's own transistor decisions, not built in
   the logic).  Figure: it picks the same crossing at all four training ends, 6 of 12.
   Why short: at each end the nearest crossing already has the most room, or ties.
3. **A one-UI hop with the word rotation** (when the code reaches an end, jump by the
   codes of one UI to the next crossing, flip the polarity, and rotate the RX word by one
   bit).  Not built in the logic; one lane run by hand on transistors (2026-12-23
   05:14..05:55 UTC, a script outside the repository on make drift's functions and
   records: tt_window0_fall's codes, mux4_ea and predrv extracted): the supply falls
   1.20 -> 1.14 V in 35 ns, the code reaches 0 at 1.18 V and jumps 0 -> 8 at once (the
   map's crossings 0 | 1 and 9 | 10, nine codes a UI at 1.20 V), then walks 7, 6.
   Figure: with the alignment one bit later from RX word position 111 on, **0 wrong
   bits** in 185, and one far bit, the one at the hop, **never sampled**.  Why short:
   the delay steps up by one UI at the code-0 end, so the four slicers' instants skip
   one bit of the far data, which no word rotation gives back: the lane drops a bit at
   every such hop.  At the code-15 end the hop steps down and samples one bit twice,
   which the logic could drop at the known word; the code-0 end has no such way.
The miss stays in signoff/pending (tracking-reach) until the whole specification is built.

### The crossing check at its resolution (review of the change, 06:25..06:50 UTC)

- **Symptom:** merging the check's up and down tests into one state (a tidy-up, the same
  tests) made trk_from_scan fail: its first run's crossing passed the check with 48.9
  mV of noise-free margin at code 12 against the 49.1 mV tested.  32 words a test
  instead of 4, so that each slicer meets all 127 PRBS7 positions: the same.
- **Cause:** the merge moved the suite's timing, the training took ref3 30 for 29, and a
  noisy test (3 mV rms) of a shift 0.2 mV past the worst pattern passes about half the
  time.  The model check asks a deterministic answer of a statistical test.
- **Tried:** testing one count above half the best score.  Every logic case passed
  (31 of 31), but on the extracted sets (trainings by hand at the drift bench's
  conditions, 06:38..06:44 UTC) the check then failed at ss_1v14_125c (crossing 5 | 6),
  so tracking would be off at the slow corner.
- **Kept:** 785a02b's check (half the best score, MEAS_WORDS a test, separate up and down
  states); not mended (signoff/pending, tracking-check-resolution).

### The documents on tracking's off state (2026-12-23)

- **Symptom:** the README (Results) and the datasheet (section 1) said the delay follows
  the forwarded clock in mission and holds while the crossing stays within codes 0..15;
  a reader took every move that keeps the crossing inside 0..15 as tracked.
- **Cause:** the logic leaves tracking off after training, the delay held and FLAGS[10]
  set, where the delay step's crossing check fails or no crossing lies within four codes
  of the trained code (doc/logic.md, section 4, steps 6 and 8); the logic bench's stated
  slow and typical models end so at their own corners (close_slow, close_typical).  A
  move then slips or errs as with CTRL[7] clear.  The documents left that state out.
- **Fix:** the README, the datasheet and doc/blocks/ckpd.md say when tracking is off and
  what a move then does; signoff/pending's tracking-reach row names the off state with
  the reach.  No circuit or logic changed.
