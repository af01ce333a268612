# Design failures: ckrx and ckdly (front of the RX clock path)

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
