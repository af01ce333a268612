# ckpd: the delay-tracking loop's phase detector

Schematic only (hand-written SPICE, kit devices, estimated wire loads); nothing here is
extracted.

`ckpd ckp ckn sck0 sck1 sck2 sck3 q qb vdd vss`

| port | |
|---|---|
| ckp, ckn | the forwarded clock at the pads (ckrx's inputs, behind its 50 ohm terminations) |
| sck0 | slicer 0's clock: clocks the comparator |
| sck1..sck3 | the other three phases: gate dummies only |
| q, qb | the decision, held by slicer_sa's SR latch until the next sck0 edge (4 UI); q is lane_end's `phq`, the logic's `ph_q` |
| vdd, vss | supply |

## Function

One more `slicer_sa`, clocked with data slicer 0, compares ckp with ckn: q = 1 when the
pad clock is high at slicer 0's instant.  The far die sends its clock with edges aligned
to its data over the matched pair, and the summing node's RC puts the data's eye centre
close to a pad-clock crossing, so q flips within a few delay codes of the trained code.
The delay step reads q at every code of its scan (TRK_MAP); in mission the logic
(doc/logic.md, section 4, steps 6 and 8) takes the crossing nearest the trained code
from that map, with no code visited, and moves the delay code to hold slicer 0's instant
on it: whatever the clock path's CMOS delay does with supply and temperature, the
instant stays where the pad clock crosses, while the delay step's check has passed
(FLAGS[10] clear) and that crossing lies within the delay's range, and the data's path
from the far die has no CMOS in it.  Because the comparator is slicer 0's cell on slicer
0's clock, its aperture moves with slicer 0's.

Devices: one slicer_sa (21 MOS), six dummy MOS (on each of sck1..3 an NMOS w=4u ng=2
as the tail switch XM0 and a PMOS w=4u ng=4 as the four 1u reset PMOS), 6 wire C's.

## Design

- **No lead network.**  The first design (a CR lead, then a crossed three-section RC
  ladder, to put a filtered clock's crossing ~58 ps before the pad's) gave a slope of
  ~0.2 mV/ps at the comparator, where slicer_sa's 6..12 mV of offset sigma is ~60 ps,
  and an aperture of 50..57 ps against slicer 0's 38 (doc/failures.md).  On the pad
  clock itself the slope is steep (a nearly square clock with ~60 ps edges), so the
  comparator's offset is a picosecond or two, and the crossing lies within one code of the
  trained instant at tt and three at ss and ff (table below; the logic takes a crossing
  up to four codes either side from the delay step's scan).
- **Two inverters before the comparator, tried:** the flip moved 1.5 codes before the
  trained code at tt and 2 at ss; taken out.
- The comparator's kick goes into the clock pair's 50 ohm terminations.

## Figures

The comparator's decision at every delay code (model's clk.sp with ckpd in it: the far
clock through the clock pair, pads, ckrx, ckdly, div2q, ckbuf, slicers; 16 codes on the
running clock; schematic with mux4_ea and predrv extracted, by hand 2026-12-22 19:59
UTC), code 0 first; `|` marks where the loop holds (it dithers between the two codes):

| condition | q at codes 0..15 | trained code (before ckpd; with it) | the loop holds |
|---|---|---|---|
| tt_1v20_25c | 1000000000 \| 111111 | 9; 9 | 9 / 10 (q reads 0 when early) |
| tt models at 1.14 V, 25 C | 0000000 \| 111111111 | (9) | 6 / 7 |
| ss_1v14_125c | 111111 \| 0000000111 | 5; 3 | 5 / 6 (q reads 1 when early) |
| ff_1v26_m40c | 1111111111111 \| 000 | 11; 9 | 12 / 13 (q reads 1 when early) |

The lane runs with the loop's codes while the supply or the junction moves are in the
README (Results, held codes) and doc/failures.md.

## Not run

A block bench of its own (kick on the pads, power alone, offset with mismatch), the
loop's decisions with mismatch, and the crossed corners.
