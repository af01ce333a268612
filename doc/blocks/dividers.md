# RX clock dividers and buffers: div2q, div2, ckbuf

All figures below are from the schematic (hand-written SPICE, estimated wire
loads, no extracted layout), IHP SG13G2 PSP models, ngspice, one thread.
"div2q bench" means `benches/div2q.sp`; "div2 bench" means `benches/div2.sp`.
Each run: `python3 benches/run_block.py benches/<bench>.sp --corner <corner>`.

## Function

- **div2q** `div2q ck ckb p0 p90 p180 p270 vdd vss`: static master-slave
  divide-by-two on the 1.2 GHz complementary CMOS clock from ckdly. Two
  differential static latches in a loop; each latch is two clocked (C2MOS)
  inverters, one per rail, with a weak cross-coupled inverter pair (keeper) on
  its outputs. The master is transparent while ck is low, the slave while ck
  is high. p0 = slave true output (rises on a rising ck), p90 = master
  complement (rises on the next rising ckb), p180 = complement of p0,
  p270 = complement of p90. Four 600 MHz phases 1 UI (416.667 ps) apart.
  p0/p180 also clock the 300 MHz div2; an equal dummy gate load on p90/p270
  keeps the four latch nodes equally loaded. No reset: the start state is
  arbitrary (the RX word alignment absorbs it).
- **div2** `div2 ck ckb q qb vdd vss`: the same loop at smaller sizes, with
  one output inverter per rail (q follows the slave's true node) so the output
  wire does not load the loop. Used twice: 300 MHz from p0/p180, and 150 MHz
  from the 300 MHz q/qb. q rises on a rising ck, once every two.
- **ckbuf** `ckbuf in out vdd vss`: non-inverting taper of four inverters
  (fanout ~3), one per load group. Four stages, not two: a two-stage buffer
  could not reach 40 ps edges at ss without a large input load on the
  divider's latch node (see the failure notes).

## Device count

| block | devices | of which |
|---|---|---|
| div2q | 28 | 2 latches x 12, 4 dummy-load gates |
| div2 | 28 | 2 latches x 12, 4 output inverter devices |
| ckbuf | 8 | 4 inverters |
| div2q + 4 ckbuf + 2 div2 | 116 | |

## Bench loads

- div2q bench: ck/ckb from 1.2 GHz pulse sources (30 ps edges) through
  transistor inverters (4u/2u, a stand-in for ckdly's output), 5 fF of
  estimated wire on each. Each phase drives a real ckbuf; each ckbuf drives a
  load group of transistor stand-ins: a StrongARM clock input (tail NMOS 4u,
  two precharge PMOS 1.5u) and rx_lat4to8 clock inputs (2.5u NMOS + 5u PMOS
  gates, ~10 fF), plus 15 fF of estimated wire (150 um of M2/M3): ~38 fF,
  ~40 fF with the buffer's own drains. p0/p180 clock the real div2 (300 MHz),
  whose q drives the second real div2 (150 MHz) and 30 fF; the 150 MHz q
  drives 30 fF. Four copies of this tree run in one deck: A at 1.2 GHz from
  the DC operating point, B and D at 1.2 GHz from opposite forced states
  (.ic), C at 1.6 GHz. Power is averaged over one 150 MHz period.
- div2 bench: 600 MHz complementary drive through transistor inverters sized
  as the div2q latch's stacked drive with 10 fF (stand-in for a div2q phase
  node), the 300 MHz div2, then the 150 MHz div2, 30 fF on each q. Copies from
  the DC operating point, from two opposite forced states, and at 1.2 GHz in.

## Figures (schematic)

div2q bench (`benches/div2q.sp`), each column the named corner's run:

| figure | tt_1v20_25c | ss_1v14_125c | ff_1v26_m40c | limit |
|---|---|---|---|---|
| spacing p0->p90, ps | 417.97 | 418.54 | 417.61 | 416.667 |
| spacing p90->p180, ps | 415.39 | 414.83 | 415.74 | 416.667 |
| spacing p180->p270, ps | 417.90 | 418.19 | 417.60 | 416.667 |
| spacing p270->p0, ps | 415.40 | 415.10 | 415.72 | 416.667 |
| spacing error, max, ps | 1.30 | 1.87 | 0.95 | <= ~5 at tt |
| spacing spread, ps | 2.58 | 3.71 | 1.89 | |
| spacing spread after the ckbufs, ps | 5.31 | 7.17 | 3.69 | |
| duty p0 / p90 / p180 / p270, % | 49.41 / 49.37 / 49.40 / 49.38 | 49.39 / 49.33 / 49.38 / 49.36 | 49.83 / 49.81 / 49.82 / 49.81 | 50 |
| duty after ckbuf (b0), % | 49.07 | 48.81 | 49.57 | |
| clk-to-out, rising ck -> rising p0, ps | 95.7 | 132.5 | 69.2 | |
| clk-to-out, falling ck -> rising p90, ps | 96.1 | 132.2 | 68.6 | |
| ckbuf delay, p0 -> b0 (50 %), ps | 197.3 | 275.8 | 144.0 | |
| ckbuf rise 10-90 %, ps | 27.7 | 37.3 | 21.0 | <= 40 |
| ckbuf fall 10-90 %, ps | 25.0 | 34.4 | 19.0 | <= 40 |
| rising p0 -> rising q300, ps | 221.4 | 312.9 | 163.5 | |
| divides at 1.2 GHz (1/0) | 1 | 1 | 1 | 1 |
| divides at 1.6 GHz (1/0) | 1 | 1 | 1 | 1 |
| starts from the DC operating point (1/0) | 1 | 1 | 1 | 1 |
| first full-swing p0 from the DC operating point, ns | 1.53 | 1.90 | 1.53 | |
| starts from forced state p0=p270=1 / its opposite (1/0) | 1 / 1 | 1 / 1 | 1 / 1 | 1 |
| 300 and 150 MHz chain divides (1/0) | 1 | 1 | 1 | 1 |
| power div2q, mW | 0.082 | 0.071 | 0.094 | |
| power div2q at 1.6 GHz, mW | 0.109 | 0.095 | 0.126 | |
| power 4 ckbuf (with their loads), mW | 0.669 | 0.585 | 0.772 | |
| power 2 div2, mW | 0.071 | 0.063 | 0.081 | |
| **power div2q + 4 ckbuf + 2 div2, mW** | **0.821** | **0.719** | **0.948** | budget 2.5 |
| bench ck drivers (ckdly's side, not counted above), mW | 0.056 | 0.051 | 0.062 | |
| bench CPU, s (one thread, ~470 devices) | 122 | 119 | 125 | |

The edge measures check themselves on the ideal bench source (known answer:
833.333 ps period, 416.667 ps half period; printed as selfcheck_*).

The DC operating point puts the divider's keepers at their balanced point
(p0 at 0.66 V at tt); the loads' asymmetry (p0 clocks div2's ck input, p180
its ckb input, at different states) pulls it off within two ns. The two
forced starts settle one ck period (2 UI) apart, as they should.

div2 bench (`benches/div2.sp`):

| figure | tt_1v20_25c | ss_1v14_125c | ff_1v26_m40c |
|---|---|---|---|
| period 300 MHz out, ps | 3333.34 | 3333.33 | 3333.33 |
| period 150 MHz out, ps | 6666.66 | 6666.67 | 6666.66 |
| 600 -> 300 -> 150 MHz divides (1/0) | 1 | 1 | 1 |
| starts from forced state / its opposite (1/0) | 1 / 1 | 1 / 1 | 1 / 1 |
| divides with 1.2 GHz in (1/0) | 1 | 1 | 1 |
| clk-to-q, rising ck -> rising q300, ps | 226.3 | 322.5 | 165.2 |
| duty q300 / q150, % | 50.39 / 49.89 | 50.55 / 49.73 | 50.26 / 49.89 |
| power, 300 MHz div2, uW | 47.9 | 42.3 | 54.9 |
| power, 150 MHz div2, uW | 22.9 | 20.3 | 26.1 |
| bench CPU, s | 51 | 51 | 50 |

(The div2 bench's source is a stand-in; in place, rising p0 -> rising q300
is in the div2q bench table.)

## Notes for the neighbours

- Phase spacing follows ck's duty directly: p0->p90 is ck's high time plus
  the master-slave delay difference (< 1 ps here). A duty error of 1 % on
  ck/ckb (8.3 ps) moves p0->p90 and p180->p270 by +8.3 ps and the other two
  by -8.3 ps. The benches drive an exact 50 % duty; the clock receiver's
  allowed 2 % duty error would give ~17 ps of spacing error, beyond the
  ~5 ps aim. The spacing figures above are for the divider alone.
- Each div2q clock input is ~4.8 um of gate (master clock PMOS 2 x 1.6u and
  slave clock NMOS 2 x 0.8u on ck, the mirror on ckb), ~7 fF, for ckdly.
- The clock path delay ck -> slicer clock (div2q + ckbuf) is ~293 ps at tt,
  ~408 ps at ss, ~213 ps at ff.
- ck300 (div2 q) rises 221 ps after rising p0 at tt (313 ps at ss, 163 ps
  at ff): 0.4..0.75 UI, more than the 50..100 ps that rx_lat4to8's comments
  assume. Its timing must be checked against these figures.
- Duty-sensitivity check (scratch run at tt, not a bench): with ck's duty
  moved by 1 % (8.3 ps), the spacings became 409.1 / 424.3 / 409.1 / 424.2 ps
  (an earlier sizing with 0.8 ps error at 50 %), i.e. 8.3 ps a 1 % step.

## Not run

- No extracted layout (none is drawn); wire loads are estimates.
- No mismatch (Monte Carlo) run of the phase spacing.
- No supply noise or jitter run.
- No run with ckdly's real output (not in circuits/ when this was written):
  the bench uses a transistor inverter stand-in.
- div2 has no check of its own above 1.2 GHz in (it is used at 600 MHz).
