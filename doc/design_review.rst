Design review of the plan
=========================

One review of the plan was held before any design work: three reviews, each
hunting one kind of failure (ordinary operation; limits, errors and mode
changes; the budgets), worked concrete cases by hand and by frequency-domain
arithmetic; no circuit was simulated for it.  The fifteen faults found merge into
R1..R9.  A second reading of the plan added three cases (S1..S3).  The fixes are
in the plan; this table keeps, for each, the failing case, its severity, the
fix, and the test or run that covers it, and says which have not run yet.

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
     - ``model/channel.py --check`` (run): the fit is 9.3% at tt, 8.9% at ss,
       10.5% at ff, not 3%: an rppd/cap_cmim network's real part can only fall
       with frequency, and 4 x Zin's rises with the skin effect (doc/failures.md).
       Still open, listed.  The lane's ``echo_mv`` (far parked high and low,
       worst TX phase, schematic) is printed at every corner.  The binding echo
       bench: not built yet (pending).
   * - R2
     - An untrimmed rep load plus independent pull-up/pull-down errors:
       33..36 mV of echo at ss and ff with the far end parked low.
     - Breaks echo_residue at both extremes
     - rep_line's DC part is quarter-scale pull-up legs at the calibrated code;
       ZQ pull-down against a calibrated pull-up copy; 5-bit echo trim.
     - benches/rep_line.sp (run at three corners, schematic): the trim reaches
       the 278.6 ohm target at tt (code 16), ss (7) and ff (22).  The echo
       bench at both parked levels and the cocotb echo-trim case: not built yet.
   * - R3
     - Base 12 mS + 31 x 0.48 mS can't reach 50 ohm at ss/125 C (55..61 ohm).
     - Breaks driver_pull_up/down at ss
     - Base ~10 mS + 6-bit binary legs of ~0.45 mS (~100..26 ohm typical).
     - benches/drv_sst.sp, in the ``blocks`` bench at all three corners
       (schematic): pull-up 98/26 ohm at codes 0/63 at tt, 144/38 at ss, 68/18
       at ff; 50 ohm is bracketed at every corner, step <= 4%.  Calibration by
       the logic: not built yet.
   * - R4
     - Calibration once at 25 C; 20 K of warming moves a leg +6.6%, over the
       10% budget with the rest.
     - Degrades a binding row in use
     - Periodic ZQ in mission; codes move one LSB on a tx_ck150 edge to driver,
       replica and rep_line together.
     - Not built yet: the cocotb temperature-ramp case and the transistor run
       of a code update during PRBS (pending).
   * - R5
     - A binary delay code changing on the running clock swallows edges
       (7 -> 8 spans up to 8 steps, more than half a period at ss).
     - Blocks training at ss
     - 15-unit thermometer, one load per step, registered in one bank; the RX
       side is held and realigned after each step.
     - circuits/ckdly.sp is a 15-unit thermometer (benches/ckdly.sp: every
       code's delay, monotonic, three corners).  The transistor bench stepping
       the code under a running clock and the cocotb sequence check: not built
       yet.
   * - R6
     - At ff the 1-UI delay span splits the eye across the sweep's ends; the
       widest-window rule picks a code 0.12..0.15 UI off.
     - Degrades timing margin at ff
     - codes_per_ui and a window joined across 15/0, centred modulo 1 UI.
       S2 below shows codes_per_ui must come from the sweep itself.
     - Not built yet (the logic; pending).
   * - R7
     - Main-vs-replica skew becomes a glitch at the summing node: ~8.6 ps,
       ~25 mV.
     - Breaks echo_residue with the DC residue
     - Matched predriver paths, pad-vs-rep skew at sum <= 2 ps, both edges,
       every corner; a switched-load trim as fallback.
     - benches/drv_skew.sp, in the ``blocks`` bench (schematic): pad-vs-rep
       skew at sum 0.3/-1.5 ps (rise/fall) at tt, 13.3/0.9 at ss, -4.2/-5.7 at
       ff.  Met at tt only; still open at ss and ff (listed).
   * - R8
     - A slicer's reset kicks sum during a neighbour's aperture by 10..23 mV,
       depending on its last decision.
     - Degrades eye height at ss
     - Cross-coupled neutralising devices in slicer_sa make the kick the same
       for either decision (difference <= 2 mV).
     - benches/slicer_kick.sp, in the ``blocks`` bench (schematic): the
       difference of the kick at the neighbour's sampling instant is under
       0.01 mV at every corner, and at most 1.6 mV from -30 to +100 ps.
   * - R9
     - The CPU tally left out the offset run, fault reruns and unseeded
       searches: CI near 60 min on 8 cores.
     - CI misses its 30-minute aim
     - Seeded searches, offset samples at typical only, faults on short
       benches.
     - CI wall time on a clean clone, recorded in the README: 12 min 50 s on
       8 cores for this first lane (no logic, model, offset run or faults
       yet).
   * - S1
     - PRBS7 can't mark a 16-bit word's start: every rotation of the RX word
       checks clean, so prbs_chk may lock 5 UI off and mission words come out
       rotated, while every PRBS row reports zero errors.
     - Breaks mission data (no row shows it)
     - A far training mode repeating one fixed 16-bit word whose 16 rotations
       all differ; rotation set from it after delay training, held in mission;
       tests with non-PRBS words.  The lane's own checkers compare bit streams
       against the known sent bits, so they are not fooled by this.
     - Not built yet (the logic; pending).
   * - S2
     - codes_per_ui loaded from the model for a corner the die's user does not
       know: a slow die loaded with typical's 10 centres at the edge of its eye.
     - Degrades timing margin to near zero
     - lane_seq derives codes per UI from the spacing of error regions in its
       own sweep, with a rule for a single region; every corner's model tested
       with the same register defaults.
     - Not built yet (the logic; pending).
   * - S3
     - rx_lat4to8 and rx_des both on rising ck300: the latch outputs change
       ~0.15 ns after the edge that reaches the RTL's flops 0.2..0.5 ns later,
       so some bits come from the next group.  Same gap at 300 -> 150 MHz.
     - Breaks mission data at some corners
     - rx_lat4to8 launches q0..q7 on falling ck300; the RTL captures on
       rising.  The flow's input delays and the 300/150 MHz offset are to be
       taken from block simulations at each corner.
     - rx_lat4to8 launches on falling ck300 (benches/rx_lat4to8.sp, three
       corners); the lane's near checker reads q0..q7 at rising rck300.  The
       flow's input delays: not built yet.
