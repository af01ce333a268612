# refgen: failures met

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
