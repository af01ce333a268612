# refgen: the slicers' reference generator

All figures are from the schematic (hand-written SPICE, kit devices, estimated wire
loads), run with `python3 benches/run_block.py benches/refgen.sp --corner CORNER`.
Nothing here is extracted.

## Function

`refgen c0_0 .. c0_5 c1_0 .. c1_5 c2_0 .. c2_5 c3_0 .. c3_5 ref0 ref1 ref2 ref3 vdd vss`
(c<k>_<bit>, bit 0 = LSB; static CMOS code inputs from the logic). ref_k = (0.45 +
code_k x 0.35/63) x VDD: code 0 -> 0.45 VDD, code 63 -> 0.80 VDD, LSB = 0.35 VDD/63
(6.67 mV at 1.2 V), monotonic.

- **One rppd string** from VDD to VSS (12.8 kohm at tt, 94 uA) with 9 coarse taps
  t0..t8, one segment (8 LSB, 569 ohm) apart, built of identical w=2u units so that the
  taps' ratios track over process.
- **A subdivider per output** (`refgen_sel`): two 8:1 switch trees, driven directly by
  code[5:3] and their complements, put segment c's bottom tap onto a bus bb and its top
  tap onto tb. Between bb and tb a fine chain of binary-weighted rppd pieces (rf, 2rf, 4rf
  below the output, 4rf, 2rf, rf above it, then rx) sets the tap within the segment:
  gate pairs short the bottom pieces whose bit is 0 and the top pieces whose bit is 1, so
  the output node sits f x rf above bb (f = code[2:0]) and the chain's total stays the
  same at every code. The chain (~31 kohm) is the only load on the string (~1.8 uA an
  output), so the switches carry only that current.
- Switches: taps at or below 0.5 VDD pass through NMOS, taps above through PMOS, nodes
  that carry both through a gate pair; each is sized for ~400 ohm at tt at its own
  voltage. rx (600 ohm) is one rf less the switch paths and the shorted gates' residue,
  so the step across a segment boundary equals the step inside a segment.
- **Output capacitors**: 0.57 pF cap_cmim on each ref (0.513 pF at cap_bcs, so >= 0.5 pF
  at every corner), plus a 5 fF estimated wire. It absorbs the slicer's kick.
- **Tap reservoirs**: 10 pF cap_cmim on each coarse tap. A 0 -> 32 code step moves the
  output capacitor by 0.21 V (0.12 pC); the string's ~3 kohm tap resistance, fixed by the
  120 uA limit, cannot give that fast, and the other outputs' capacitors hang on the same
  taps. The reservoirs keep the taps' dip near 1 LSB so the step settles in < 20 ns.
  Cost: 90 pF of MIM, about 0.06 mm^2 (MIM can sit over the switches).

A direct 64-way tap mux needs at least 64 switches an output plus decoding (over 300
devices for four); the subdivider needs 55 an output.

## Device count

| item | count |
|---|---|
| MOS | 220 = 4 x (15 bottom tree + 16 top tree + 12 fine gate-pair devices + 12 in 6 inverters) |
| rppd | 24 in the string + 4 x 7 in the fine chains = 52 |
| cap_cmim | 9 tap reservoirs (10 pF) + 4 outputs (0.57 pF) |
| estimated wire C | 9 taps x 10 fF, 4 outputs x 5 fF |

Code input load: each code bit drives up to ~120 um of switch gate (about 0.2 pF),
static.

## Bench (benches/refgen.sp)

Codes from ideal levels through 500 ohm (a register's output), 50 ps edges. Each ref is
loaded by its next stage, the real slicer_sa (circuits/slicer_sa.sp), clocked at 600 MHz
(slicer k on phase k, k UI after phase 0, through a bench inverter, 30 ps edges), with
inp on a summing-node stand-in (5/8 VDD through 1 kohm with 60 fF). The slicers have
their own supply source, so the supply current is refgen's alone. Output 0 is swept over
all 64 codes by one dc analysis (the bench decodes one code source to six rail levels and
checks the decode at codes 8 and 37); output 3 sits at code 31 and output 2 at code 36
meanwhile. Output resistance: a 1 uA probe into ref0 at codes 32 and 36. Transient
(40 ns): the slicers' kick on output 3 (mean shift from its operating point over 5..10 ns,
peak-to-peak over 7..10 ns); then output 1 steps from code 0 to 32 at 10 ns. Settling
and the neighbour's disturbance are read where the slicers read them: each output 20 ps
before its own slicer's clock rises, every 4 UI. Settled = the first such sample after
the last one more than 1 LSB from the final value, which is the operating point with
code 32, less the step's 50% time (resolution 1.67 ns). DNL and INL use the endpoint LSB
(code 63 - code 0)/63. The bench fails if the decode is wrong, the transfer spans
nothing, the step is under 16 LSB, output 1 is not within 1 LSB at 40 ns, or a measure
did not run.

## Figures

Schematic, benches/refgen.sp, each corner as named.

| figure | tt_1v20_25c | ss_1v14_125c | ff_1v26_m40c | limit |
|---|---|---|---|---|
| ref at code 0, mV (fraction of VDD) | 541.4 (0.4512) | 515.5 (0.4522) | 568.0 (0.4508) | 0.45 VDD |
| ref at code 31, mV | 748.2 | 711.2 | 786.0 | |
| ref at code 32, mV | 755.3 | 719.1 | 792.2 | |
| ref at code 63, mV (fraction of VDD) | 961.9 (0.8016) | 914.1 (0.8018) | 1010.2 (0.8017) | 0.80 VDD |
| LSB, mV (ideal) | 6.675 (6.667) | 6.327 (6.333) | 7.018 (7.000) | ~6.7 |
| worst DNL, LSB (most negative) | 0.18 (-0.18) | 0.28 (-0.08) | 0.33 (-0.33) | monotonic |
| worst INL, LSB | 0.17 | 0.22 | 0.23 | |
| monotonic | yes | yes | yes | yes |
| supply current, uA | 94.4 | 80.9 | 109.8 | <= 120 |
| output resistance at code 32, ohm | 4432 | 5359 | 3654 | |
| output resistance at code 36 (mid-segment, highest), ohm | 10384 | 11818 | 9142 | |
| settling 0 -> 32 to within 1 LSB (as sampled), ns | 12.0 | 15.4 | 8.7 | <= 20 |
| neighbour (output 2, code 36) moved by that step (as sampled), LSB | 0.72 | 0.62 | 0.84 | |
| output 3 moved by output 0's whole code sweep (DC), LSB | 0.15 | 0.14 | 0.15 | |
| slicers' kick on output 3: mean shift, mV | -1.43 | -1.47 | -1.44 | |
| slicers' kick on output 3: ripple peak-to-peak, mV | 12.2 | 9.7 | 15.7 | |
| nominal code (nearest 0.625 VDD), error mV | 31, -1.77 | 31, -1.32 | 31, -1.47 | |
| bench CPU, s (user, one thread; three corners run at once) | 108 | 105 | 87 | |

Nominal code: the lane's nominal reference is the midpoint of the far end's parked
levels at the summing node, 5/8 VDD = 0.625 VDD; code 31 is the nearest at all three
corners (ideal code 31.5; code 31 sits 0.2..0.3 LSB below 0.625 VDD).

The whole transfer sits ~0.2..0.3 LSB high at code 0 (0.451 instead of 0.450 VDD): the
switch paths' offset, only partly taken out of the string's bottom piece.

Before the slicers were in the bench (static 10 fF stand-ins), the same step settled on
the continuous waveform in 16.1 / 19.4 / 14.2 ns (tt / ss / ff); with the clocked
slicers the continuous waveform carries the kick ripple (10..16 mV peak-to-peak, more
than 1 LSB), so only the sampled figure is meaningful.

## Not run / not met

- The kick was measured on one output at one code (31); its mean shift (-1.4 mV) is
  common to the slicer's decisions and absorbed by the logic's reference search. At a
  mid-segment code (higher output resistance) the shift will be larger (not run).
- Mismatch (resistor and switch) was not run; the string's units are identical w=2u
  pieces, and the fine chain's pieces are single w=1u resistors of 1x, 2x, 4x length.
- Settling was measured for the 0 -> 32 step only. A step ending mid-segment (e.g. to
  code 36) sees the higher output resistance (~10 kohm, tau ~6 ns); such a 36-code jump
  was not measured here (in training the codes move one LSB at a time).
- The reservoir (10 pF a tap) was sized on the continuous-waveform measure. With the
  sampled measure, 6 pF a tap gave 13.7 ns (tt) and 17.0 ns (ss), and 4 pF 20.4 ns (ss),
  in trial runs of this bench with only the reservoir changed (ff not run); 10 pF is kept
  for margin. 6 pF would save 36 pF of MIM.
- A 32-code step on one output moves a parked neighbour by up to 0.84 LSB as its slicer
  samples it (row above); a reference search should not judge a neighbour's decisions
  during another output's large code jump.
- No layout; the reservoirs' area (~0.06 mm^2 of MIM) is an estimate.
