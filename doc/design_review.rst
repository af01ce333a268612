Design review of the plan
=========================

One review of the plan was held before any design work: three reviews, each
hunting one kind of failure (ordinary operation; limits, errors and mode
changes; the budgets), worked concrete cases by hand and by frequency-domain
arithmetic; no circuit was simulated for it.  The fifteen faults found merge into
R1..R9.  A second reading of the plan added three cases (S1..S3), and a review of
the training chain four more (T1..T4).  The fixes are in the plan; this table
keeps, for each, the failing case, its severity, the fix, and the test or run
that covers it, and says which have not run yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by (status)
   * - R1
     - A flat 200 ohm replica load against the lossy line (55..75 ohm from
       10 MHz to 600 MHz with the far pad) leaves 50..100 mV of own echo at the
       sampling instants (PRBS7, ss).
     - Breaks echo_residue, eye_height, model_agreement
     - rep_line = calibrated quarter-scale pull-up legs plus rppd/cap_cmim
       branches fitted by model/channel.py to 4 x Zin(f), 10 MHz..2.4 GHz, 3%.
     - ``model/channel.py --check`` (run): the fit is 9.3% at tt, 8.9% at ss, 10.5% at ff,
       not 3% (an rppd/cap_cmim network's real part can only fall with frequency; 4 x
       Zin's rises with the skin effect); listed.  The requirement is the echo row:
       the ``echo`` bench (benches/lane.py --echo, every corner, far parked high and
       low, trained codes, the model's worst TX phase, schematic) prints
       echo.residue_mv; run in CI, figures in the README.
   * - R2
     - An untrimmed rep load plus independent pull-up/pull-down errors:
       33..36 mV of echo at ss and ff with the far end parked low.
     - Breaks echo_residue at both extremes
     - rep_line's DC part is quarter-scale pull-up legs at the calibrated code;
       ZQ pull-down against a calibrated pull-up copy; 5-bit echo trim.
     - The logic's echo-trim step (doc/logic.md), in the ``logic`` bench's close cases
       on the stated slow/typical/fast models (echo DC after trim 0.59 / 0.93 /
       3.68 mV, model) and in each corner's training (``blocks``, ``lane``, ``echo``
       benches; train_echo_dc_mv); the ``echo`` bench at both parked levels.  Run in
       CI.
   * - R3
     - Base 12 mS + 31 x 0.48 mS can't reach 50 ohm at ss/125 C (55..61 ohm).
     - Breaks driver_pull_up/down at ss
     - Base ~10 mS + 6-bit binary legs of ~0.45 mS (~100..26 ohm typical).
     - benches/drv_sst.sp in the ``echo`` bench at all three corners (codes 0/63
       bracket 50 ohm at every corner, step <= 4%), then blocks.r_pu_ohm and
       blocks.r_pd_ohm at the codes the logic found on each corner's model
       (driver_pull_up/down rows).  Run in CI.
   * - R4
     - Calibration once at 25 C; 20 K of warming moves a leg +6.6%, over the
       10% budget with the rest.
     - Degrades a binding row in use
     - Periodic ZQ in mission; codes move one LSB on a tx_ck150 edge to driver,
       replica and rep_line together.
     - The logic's periodic ZQ in mission: the ``logic`` bench's r4_temperature_ramp
       case (r_scale 1.0 -> 1.066, codes follow one LSB at a time, no PRBS error;
       model).  The transistor run of a code update during PRBS: not built
       (pending, r4-periodic-zq).
   * - R5
     - A binary delay code changing on the running clock swallows edges
       (7 -> 8 spans up to 8 steps, more than half a period at ss).
     - Blocks training at ss
     - 15-unit thermometer, one load per step, registered in one bank; the RX
       side is held and realigned after each step.
     - The logic: the ``logic`` bench's r5_thermometer case (every thermometer change one
       unit).  Transistors: the model's clock deck (benches/model/clk.sp, in every
       ``blocks``, ``lane`` and ``echo`` run) steps the thermometer one unit at a
       time on the running clock through all 16 codes and counts lost or extra
       divider edges (blocks.div_edge_errors, 0 at tt, ss and ff).  Run in CI.
   * - R6
     - At ff the 1-UI delay span splits the eye across the sweep's ends; the
       widest-window rule picks a code 0.12..0.15 UI off.
     - Degrades timing margin at ff
     - codes_per_ui and a window joined across 15/0, centred modulo 1 UI.
       S2 below shows codes_per_ui must come from the sweep itself.
     - Superseded by T1/T2: no codes-per-UI figure and no window centring; the margin
       scan picks the code.  The ``logic`` bench's t1_far_phase case covers sweeps
       with one and two error regions at each stated model (model).  Codes 15 and 0
       are not joined (doc/logic.md).
   * - R7
     - Main-vs-replica skew becomes a glitch at the summing node: ~8.6 ps,
       ~25 mV.
     - Breaks echo_residue with the DC residue
     - Matched predriver paths, pad-vs-rep skew at sum <= 2 ps, both edges,
       every corner; a switched-load trim as fallback.
     - benches/drv_skew.sp in the ``blocks`` bench at every corner (schematic): pad-vs-rep
       skew at sum 0.72/1.98 ps (tt), 1.65/0.94 ps (ss), 0.98/-3.03 ps (ff),
       rise/fall, after the third pass (doc/blocks/driver.md); the ff pad-fall edge
       is over the 2 ps (listed, r7-skew-corners).  With predrv drawn and extracted
       (blocks runs of 2026-12-20, 10:28 UTC): -4.3/-2.4 ps (tt), 1.7/2.9 ps (ss),
       -7.8/-10.7 ps (ff), set by input lags that do not scale with MOS speed.  The
       ``echo`` bench at the model's worst TX phase judges what the skew costs:
       30.5 / 28.9 / 33.2 mV against 30 with the MUX and predriver extracted, unmet
       after six recorded attempts (doc/failures.md; lane:spec:echo_residue pending).
   * - R8
     - A slicer's reset kicks sum during a neighbour's aperture by 10..23 mV,
       depending on its last decision.
     - Degrades eye height at ss
     - Cross-coupled neutralising devices in slicer_sa make the kick the same
       for either decision (difference <= 2 mV).
     - benches/slicer_kick.sp in the ``blocks`` bench (schematic): the difference of
       the kick at the neighbour's sampling instant is under 0.01 mV at every
       corner.  Run in CI.
   * - R9
     - The CPU tally left out the offset run, fault reruns and unseeded
       searches: CI near 60 min on 8 cores.
     - CI misses its 30-minute aim
     - Seeded searches, offset samples at typical only, faults on short
       benches.
     - Searches seeded, offset samples at typical only, faults aimed at the
       ``blocks`` and ``logic`` benches; each bench's CPU seconds and the clean-clone
       wall time are in the README.  The offset bench's first version cost
       ~850 CPU s a sample; its second runs the logic's search on each sample's
       measured decision function (doc/failures.md).
   * - S1
     - PRBS7 can't mark a 16-bit word's start: every rotation of the RX word
       checks clean, so prbs_chk may lock 5 UI off and mission words come out
       rotated, while every PRBS row reports zero errors.
     - Breaks mission data (no row shows it)
     - A far training mode repeating one fixed 16-bit word whose 16 rotations
       all differ; rotation set from it after delay training, held in mission;
       tests with non-PRBS words.  The lane's own checkers compare bit streams
       against the known sent bits, so they are not fooled by this.
     - The logic's word step on the far training word 0x0F35 (16 different
       rotations): the ``logic`` bench's s1_word_rotation case over all 16 divider
       start states, then mission words that are not PRBS arrive intact (model).
       Run in CI.
   * - S2
     - codes_per_ui loaded from the model for a corner the die's user does not
       know: a slow die loaded with typical's 10 centres at the edge of its eye.
     - Degrades timing margin to near zero
     - lane_seq derives codes per UI from the spacing of error regions in its
       own sweep, with a rule for a single region; every corner's model tested
       with the same register defaults.
     - No codes-per-UI figure at all (T1): the ``logic`` bench runs the slow,
       typical and fast stated models with the same register defaults, and each
       corner's training (``blocks``) runs the same logic on that corner's model
       from block runs.  Run in CI.
   * - S3
     - rx_lat4to8 and rx_des both on rising ck300: the latch outputs change
       ~0.15 ns after the edge that reaches the RTL's flops 0.2..0.5 ns later,
       so some bits come from the next group.  Same gap at 300 -> 150 MHz.
     - Breaks mission data at some corners
     - rx_lat4to8 launches q0..q7 on falling ck300; the RTL captures on
       rising.  The flow's input delays and the 300/150 MHz offset are to be
       taken from block simulations at each corner.
     - rx_lat4to8 launches on falling ck300 (benches/rx_lat4to8.sp, three corners:
       setup >= 1.31 ns, hold >= 1.79 ns); rx_des captures on rising ck300, and the
       logic bench's stand-in launches on falling rx_ck300.  The flow's input delays
       and the 300/150 MHz offset: not built (the flow; pending).
   * - T1
     - Centring the delay window by S2's rule trains to the wrong code: at ff 74%
       of far-data phases show one error region and centring a clean piece lands
       0.18 UI off; at tt the noiseless model's region falls between codes in 11%
       of phases.
     - Breaks eye_height, prbs_corners
     - The delay is chosen by a margin scan: the largest smallest vertical margin
       over the 16 codes.
     - The ``logic`` bench's t1_far_phase case: the far-data phase stepped over
       0, 0.25, 0.5 and 0.75 UI at each stated model; worst margin loss 1.07
       reference counts against the model's optimum (model); and t1_no_error_region.
       Each corner's training is checked against its model's optimum
       (train_margin_loss_counts).  Run in CI.
   * - T2
     - The window centre is not where the eye is tallest (~0.26 UI off on this
       channel; 121 mV at ss becomes ~92 mV).
     - Breaks eye_height at ss
     - As T1: the margin scan maximises the height.
     - The trained code against the model's height maximum (train.py's checks, in
       every corner's ``blocks`` bench); the eye rows at every corner on the
       transistor lane.  Run in CI.
   * - T3
     - The CPU tally assumed 1 CPU s a bit; the lane measures 3.5.
     - CI misses its 30-minute aim
     - Per-corner training inside each corner's benches; the logic bench on stated
       models; echo and offset timed before being sized.
     - Each bench's CPU seconds and the clean-clone CI wall time in the README.
       The 30-minute aim is not met (README).
   * - T4
     - The lane's "own edges on the sampling instants" is a mild phase; the skew
       glitch peaks later.
     - Breaks model_agreement at ss; echo and eye rows judged at a mild phase
     - The model names the worst TX phase; lane and echo bench run there; the model
       is evaluated at the lane's exact phase, bits and instants.
     - LaneModel.worst_tx_phase at each corner (blocks.model_worst_tx_phase_ps);
       the ``lane`` and ``echo`` benches run at that phase; lane.model_agreement_pct
       at every corner.  Run in CI.

Review of the drawn lane
------------------------

After the MUX and predriver were drawn, one review read the driver family, the
hybrid, the echo bench and the model and ran short transients of the pad-side
driver; a second computed the channel and a statistical eye with code of its own.
Five findings on the hybrid (E1..E5); E6, E7 and X1 concern the model and the
crossed corners: X1 is mended (the row below), E6 and E7 are not yet (signoff/pending:
model-far-step-cut, stateye-timing-terms).  The echo figures below are from
`signoff sim signoff/lane.toml echo` at each corner on 900320e's design
(2026-12-21 13:31..14:08 UTC, extracted MUX and predriver, the rest schematic).

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by (status)
   * - E1
     - The pad's own edge moves with the far end's level (21.9 / 36.3 / 9.8 ps on
       the rise, extracted): the driver's conductance is not constant through an
       edge, and no replica can see the far end.
     - Breaks echo_residue at every corner
     - Constant-conductance switching in predrv and predrv_rep: each leg's turn-on
       gate leads its turn-off gate by 0.56..0.67 of a gate edge, set by MOS delays;
       the rppd lags gone (doc/blocks/predrv.md).
     - drv_skew (in every corner's ``echo`` bench) parks the far end high and low and
       prints the pad's shift per edge: 1.10 / 1.65 / 0.24 ps (rise), 0.74 / -1.70 /
       2.09 (fall).  Run in CI.
   * - E2
     - rep carries 459 fF against 213 fF for a quarter of the pad side: a slower
       replica edge and a 17..19 mV floor.
     - Breaks echo_residue
     - rep_line's trim legs in rppd, the legs' and drv_rep's capacitance scaled with
       their conductance, the pad copy gone; rep_line_fit refitted with the legs'
       capacitance inside.
     - The ``rep_line`` deck prints rep's capacitance against a quarter of the pad
       side at 1.2 and 2.4 GHz (run by hand at each corner: 0.73 / 0.61 / 0.85 and
       1.20 / 1.15 / 1.25; not within a few percent, listed in signoff/pending with
       the RC bound that keeps it so); the echo row, met.
   * - E3
     - The echo bench's windows held 12 and 24 instants; read on 64, the row was over
       30 mV at every corner (33.2 / 37.4 / 33.1 mV).
     - The echo row read as met where it was not
     - Each window 64 sampling instants (16 a slicer) from 20 UI after the far step.
     - The ``echo`` bench prints its counts; tests/test_lane.py (counts, the line's
       tail outside the window, a short window refused).  Run in CI: 19.00 / 19.92 /
       17.65 mV.
   * - E4
     - The model takes one own step, rising with the far end low, mirrored: it
       misses the fall's glitch and the far-level split; agreement 19.3 % at ss and
       a worst TX phase that is not the worst.
     - Breaks model_agreement at ss; echo and lane at a mild phase
     - Four own steps from one block run (rise and fall, far high and low); the worst
       phase, echo and statistical eye from them.
     - tests/test_lane_model.py, test_stateye.py (known answers with unequal steps);
       lane.model_agreement_pct at every corner.  Run in CI.
   * - E5
     - The near pad is 177 fF, not 200.
     - Every lane figure taken with 10 % less pad load
     - Pad metal 148.2 fF from the AC measurement of the kit's diodes.
     - The ``pad_io`` deck in every corner's ``blocks`` bench prints
       pad_io_pad_c_ff: 199.99 / 202.84 / 197.30 fF (run_block).  Run in CI.
   * - X1
     - The lane cannot calibrate at the cold slow crossing (x_ss_1v14_m40c): the blocks
       bench stopped in zq_cmp's extraction (decisions 11011010), and since KLU on the DC
       decks first in drv_r.sp's sweep.
     - No codes, so no lane, inside the specified range
     - Not the comparator: its SR latch flips up to ~1 ns after the clock there, and
       zq_ofs.sp read q 1.1 ns after it, so it read the power-up state.  q is read 4 ns
       after the clock (the logic takes q through its two-flop synchroniser five of its
       clocks after the comparator's clock rises: rtl/lane_seq.sv, S_ZC), each q decided
       and settled over the last 1 ns or the extraction fails; a DC sweep that KLU
       aborts runs once more on the sparse solver, counted (the same values to the digit
       where both converge).
     - ``make crossed-blocks`` at the four crossings (doc/crossed_corners.md, section 7,
       2026-12-21 23:02..23:10 UTC): codes found and every blocks row met at each.  The
       lane at x_ss_1v14_m40c trains there but its operating point does not start from
       the defined state (same section; signoff/pending: cold-slow-lane).
       tests/test_extract.py covers the decisions' read and the retry.  Outside CI.
   * - D1
     - Codes held after training: a 5 % supply or -40..125 C junction move slips bits.
     - Breaks the lane in mission
     - ckpd and a logic loop hold slicer 0 on a pad-clock crossing.
     - ``make drift``: 0 errors, three cases.  Outside CI.
   * - D2
     - Polarity learnt in mission by visiting codes near the trained one.
     - ss: 10 of 20 bits wrong at code 0
     - Crossing from the delay scan, tested at half its best margin.
     - ``make drift`` ss_entry; logic bench.
   * - D3
     - A crossing moved past code 0 or 15 is not followed.
     - ss: 6 of 12 range-end moves lose it
     - Not mended (pending: tracking-reach).
     - ``make drift``: reach table, lane cases.
