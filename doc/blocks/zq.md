# zq_rep and zq_cmp: impedance calibration

All figures are from the schematic (hand-written SPICE, kit devices, junction areas,
estimated wire loads), run with `python3 benches/run_block.py benches/BENCH.sp --corner
CORNER` (the same deck and corner files; the runs recorded here went in build/zq/).
Nothing here is extracted.

## 1. Function

The logic calibrates the driver in two steps (architecture, logic: lane_seq). First the
pull-up: zq_rep's pull-up copy A at code pu drives the calibration pin zq against the
off-die bench resistor (200 ohm = 4 x 50 ohm to vss), and zq_cmp tells whether zq is
above VDD/2, i.e. whether the copy is below 200 ohm. Then the pull-down: copy B, a
second pull-up copy held at the calibrated pu, sits over the pull-down copy at code pd
on the internal node zqm, and zq_cmp tells whether zqm is above VDD/2, i.e. whether the
pull-down copy is above copy B. Each compare is made twice, with the comparator's inputs
swapped, so that the comparator's own offset cancels.

```
        vdd              vdd        vdd                        zq_cmp
         |                |          |               sel        swap
    copy A (pu)     copy B (pu)   divider       zq --TG--+       +--TG-- ip --||200f
         |                |       2 x 8 kohm    zqm -TG--+- x ---+
  pad == zq         zqm --+       vh --||1p              |       X  (crossbar)
  (200 ohm off-die)       |          |                   vh -----+--TG-- in --||200f
         |          pull-down (pd)  vss                           |
        vss               |                             clk -> 2 inverters -> slicer_sa -> q
                         vss
```

Ports (fixed; other blocks' decks are written against them):

| block | ports | meaning |
|---|---|---|
| zq_rep | `zq zqm pu0..pu5 pd0..pd5 en vdd vss` | copy A from vdd to zq at code pu; copy B from vdd to zqm at pu; pull-down copy from zqm to vss at pd; bit 0 the LSB; static CMOS code inputs; en (the logic's zq_en) high: the copies at their codes, low: every leg off |
| zq_cmp | `zq zqm sel swap clk q vdd vss` | input zq (sel = 0) or zqm (sel = 1) against VDD/2; swap = 1 exchanges the comparator's inputs, so q's sense inverts and its offset's sign flips; q = 1 when the input is above VDD/2 with swap = 0; evaluates on clk rising; q held by the SR latch until the next rise |

The calibration pin is a pad: the top level puts pad_io on zq (the benches do).

## 2. Design

### 2.1 zq_rep

Every leg of the three copies is drv_rep's leg, device for device: drv_sst's switch at
1/4 of its fingers (same finger width, junction areas per width as the kit's
shared-drain values) and its rsil at 1/4 of the width and the same length, 1.5% longer
on the narrow legs for exactly 4x the resistance. The switch is 20% of a leg's
resistance and the rsil 80%, so a copy follows drv_sst over code and corner as drv_rep
does. The base leg is on whenever en is high (PMOS gate at vss, NMOS gate at vdd), as
drv_sst's is always.

There is no predriver: the code is static, so the gates only need to sit at the rails,
as predrv holds drv_sst's gates in DC. The pull-up gates are NAND(pu_i, en), one
minimum NAND shared by copies A and B; the pull-down gates are NAND(pd_i, en) followed
by a minimum inverter. en passes two inverters (0.3/0.15 um, then 0.6/0.3 um) to the
twelve NANDs and the pull-down base leg's gate, and a third (1.2/0.6 um) to the two
pull-up base legs' gates (57 um of PMOS). Each code pin and en load the logic with one
minimum gate.

The enable gates the code, not the copies' supply. With en low every leg's gate sits at
its off rail, so no DC path is left from vdd to zq, to zqm or to vss; with en high every
gate sits at the rail it sat at before the enable existed, so the legs' resistance, which
sets the calibrated code, is unchanged (Section 4: within 5 ppm at every code and corner,
where one code step is 1.7..3.9%). A header or footer switch would instead add a
resistance of its own, which moves with the corner, in series with every copy.

### 2.2 zq_cmp

- **Comparator**: slicer_sa, the receiver's StrongARM with its SR latch, instantiated
  unchanged. Its clock comes through two inverters (1u/0.5u, then 4u/2u, the lane's
  clock-buffer edge into ~12 fF), so the logic's clock line sees ~2 fF. q is qb
  inverted (2u/1u) to drive the wire to the logic.
- **Reference**: VDD/2 from eight equal rppd units (2 kohm, w = 2 um for matching; four
  a side, common centroid in layout), 16 kohm in all, 75 uA. A 1 pF cap_cmim holds vh.
- **Input mux and swap crossbar**: transmission gates (NMOS 2 um, PMOS 4 um). At
  mid-rail at ss both devices have only ~0.57 V of gate drive; they are slow, but they
  charge the 200 fF input capacitors long before the next clock at 37.5 MHz. The four crossbar
  gates are equal, so either slicer input sees the same path.
- **Input capacitors**: 200 fF cap_cmim on each slicer input, after the crossbar.

Two choices were forced by the charge that the slicer's input devices draw from their
gates at each evaluation and return at each reset (the kick):

1. Without the input capacitors the bare gates take the kick on a few fF. The input
   on the pin side sits two gates and the pad away; the one on the reference side sits one
   gate from vh's 1 pF. The two kicks therefore differ: the first version tripped
   with the pin ~30 mV above VDD/2 with either swap (swap 0 +28 mV, swap 1 +31 mV).
   Since the error follows the pin, not a comparator input, the swap does not cancel
   it. With equal 200 fF on both inputs the kick is common mode.
2. The reference divider must bring vh back from the reset's kick before the next
   evaluation, 13 ns later. With 40 kohm (tau 10 ns with 1 pF) the trip moved by +2.5 mV
   with either swap. With 16 kohm (tau 4 ns)
   vh is +0.45 mV (tt) to +0.63 mV (ss) above its mean at the decision, and the
   trip moves by +0.75..+1.25 mV (Section 4).

### 2.3 Device count

| block | MOS | rsil | rppd | cap_cmim | estimated wire C |
|---|---|---|---|---|---|
| zq_rep | 87 (21 leg switches; 48 in 12 code NANDs, 12 in 6 code inverters, 6 in 3 en inverters) | 21 | 0 | 0 | 2 |
| zq_cmp | 43 (22 own + slicer_sa's 21, of which 2 dummies) | 0 | 8 | 3 | 6 own + slicer_sa's 4 |

## 3. Benches

**benches/zq_rep.sp** (DC). One code source swept over 0..63 by one dc analysis,
decoded by the bench to six rail levels, through 1 kohm (a register's output) to
zq_rep's pu and pd pins (pu = pd = code). zq and zqm are held at VDD/2 by bench sources,
zq_rep's ground is its own source, and zq_cmp hangs on zq and zqm as their load. So:
R_pu = (VDD - VDD/2)/I(zq source); R_pd = VDD/2 / I(zq_rep's ground); copy B from the
sum of the zqm source's and the ground's currents. The driver at the same code is the
drv_sst bench's arrangement (predrv with its input static, drv_sst, pad held at VDD/2).
Ratio error = R_copy / (4 x R_drv) - 1. It also gives the DC trip codes: the first pu
code with R_pu < 200 ohm, and the first pd code with R_pd below copy B at that pu. It
prints drv_sst's impedance at those codes and the copies' at them. A missing or swapped
side or a wrong decode aborts the run. zq_rep's en is held high from a source through
1 kohm (the logic's register).

The same deck holds a second zq_rep as in calibration: zq through pad_io to the 200 ohm
bench resistor, zqm on a zq_cmp, its codes from two more decoded sources through 1 kohm,
en from its own source through 1 kohm, and its own supply source. After the sweep its
codes are set to the DC trip codes and two operating points are solved, en high then en
low; zq_rep's power is read from its own supply. With en high the run aborts when the
power is below 1 mW or the pin is outside 40..60% of VDD (the copy is not on the pin);
with en low when the power is above 1% of that with en high.

**benches/zq_cmp.sp** (transient). The logic's registers are bench counters, one code a
comparator cycle at 37.5 MHz: 100 ps edges through 1 kohm, and the code changes at
k x T. The clock is a 50 ps-edge source through 200 ohm with 10 fF of wire and rises at
k x T + T/2. q is read at k x T + 0.95 T.

- Two calibration pins (zq_rep, pad_io, 200 ohm bench resistor, zq_cmp with swap 0 and
  swap 1). The logic's zq_en is one source through 1 kohm to each zq_rep's en: low at
  the start, up with a 100 ps edge at T/8 (10 ns before the first strobe), then high.
- Run 1: sel = 0, pu counts 0..63. The trip code is the code at which q last changes.
  q must start at 0 and end at 1 (swap 0), or start at 1 and end at 0 (swap 1), else
  the run aborts.
- Run 2: sel = 1, pu held at run 1's swap-0 trip code, pd counts 0..63.
- Two more comparators (swap 0 and swap 1) have their pin ramped through VDD/2 from
  -16 to +15.5 mV, 0.5 mV a cycle, from a 100 ohm source (the pin's resistance at the
  trip) with pad_io. Trip = the middle of the first and last flip. Offset = (trip_swap0
  - trip_swap1)/2, sense of swap 0. Residual after swap = (trip_swap0 + trip_swap1)/2.
  The bench also prints the toggling zone (last flip - first flip) and the decisions at
  VDD/2 -+ 2 mV. These two are separate instances, which is sound with nominal devices
  only; the mismatch check below runs one instance twice.
- drv_sst (pull-up copy at pu, pull-down copy at pd, pad held at VDD/2) sits on the
  same code nets. Its switch gates are at the rails, as predrv holds them in DC, from
  bench inverters. Its impedance is read at the trip codes.
- Clock-to-q is from the clock source's 50% crossing (before its 200 ohm) to q's 50%
  crossing, at the pull-up trip and at the ramp's trip.
- The run uses `.option reltol=1e-4 vntol=1e-7`. At the default reltol (1e-3 of 0.6 V)
  a 1 mV decision is at the simulator's accuracy: the ramp's trip wandered over a 3 mV
  zone at ss, against 0.5 mV with 1e-4 or 1e-5 (scratch ramp deck, ss_1v14_125c).

**The model's extraction** (model/extract.py) runs zq_rep in the zq_r deck of
benches/model. That deck's instance has no en: the extraction adds the pin, driven high
from a source through 1 kohm (the logic's register), before the run, and leaves a deck
that drives en itself as it is. Run at tt on 2026-12-20 (build/h4/after/extract_tt,
13:55 UTC), its ZQ part gave the copies' resistance at every code within 30 ppm of the
same run before the enable (build/h4/before/extract_tt) and the same comparator offset,
-1.0 mV; the whole extraction then ran at tt inside the lane run of Section 6.

## 4. Figures

zq_rep with its enable, benches/zq_rep.sp, schematic, `python3 benches/run_block.py
benches/zq_rep.sp --corner CORNER` on 2026-12-20 14:01..14:02 UTC, run folder
build/bench/zq_rep/CORNER (24 s tt, 19 s ss, 23 s ff, one thread). The rows down to the
drv_sst row are those of the same deck before the enable (build/zq/zq_rep/CORNER) to the
digits shown; the change row compares the printed R_pu and R_pd at all 64 codes with a
run of the deck before the enable made the same day (build/h4/before/zq_rep/CORNER).

| figure | tt_1v20_25c | ss_1v14_125c | ff_1v26_m40c |
|---|---|---|---|
| zq_r_pu code 0 / 32 / 63, ohm | 390.8 / 160.4 / 101.8 | 573.3 / 235.3 / 149.4 | 270.4 / 111.0 / 70.4 |
| zq_r_pd code 0 / 32 / 63, ohm | 401.3 / 164.5 / 104.6 | 590.4 / 242.1 / 154.0 | 290.1 / 118.9 / 75.6 |
| ratio error pu at code 0 / 32 / 63, % | -0.57 / -0.47 / -0.64 | -0.58 / -0.48 / -0.65 | -0.57 / -0.46 / -0.64 |
| ratio error pd at code 0 / 32 / 63, % | -0.54 / -0.44 / -0.60 | -0.55 / -0.45 / -0.61 | -0.51 / -0.42 / -0.57 |
| zq_ratio_err_max_pct (both copies, 64 codes) | -0.79 | -0.81 | -0.79 |
| copy B against copy A, worst, % | 0.0001 | 0.0001 | 0.0001 |
| non-monotonic steps, pu / pd | 0 / 0 | 0 / 0 | 0 / 0 |
| DC trip code pu / pd | 22 / 24 | 42 / 44 | 8 / 11 |
| drv_sst at the DC trip codes, pull-up / pull-down, ohm | 49.33 / 48.43 | 49.90 / 49.80 | 49.95 / 48.83 |
| zq_r_pu_trip_ohm / zq_r_pd_trip_ohm (copies at the DC trip codes, en high) | 195.9 / 192.4 | 198.4 / 198.1 | 198.4 / 194.0 |
| largest change of R_pu / R_pd over 64 codes from before the enable, ppm | 1.0 / 4.7 | 0.7 / 1.1 | 1.0 / 1.0 |
| zq_power_en_high_mw (in calibration, at the DC trip codes) | 7.35 | 6.54 | 8.03 |
| zq_pin_en_high_mv (the pin in that arrangement) | 606.3 | 572.3 | 632.6 |
| zq_power_en_low_uw | 0.006 | 0.061 | 0.003 |

With en high the copies draw 6.5..8.0 mW in calibration (copy A with the bench resistor and
copy B over the pull-down copy, each about VDD/400 ohm), as the resistances predicted;
with en low 3..61 nW, leakage only. The copies' resistance with en high is that of the
copies before the enable within 5 ppm at every code, against a code step of 1.7..3.9%.

The copies track 4 x drv_sst within -0.42..-0.81% over all codes at every corner, inside
the +-2% quarter-scale budget. The error is systematic and the same at every corner.
It sets the driver 0.6% above the target at the calibrated code. It was not trimmed out,
so that every leg stays device for device drv_rep's.

zq_cmp, benches/zq_cmp.sp, schematic, first run in build/zq/zq_cmpv2/CORNER (CPU 341 s
tt, 325 s ss, 342 s ff, one thread; three figures renamed since, and the tt rerun with the
new names, build/zq/zq_cmpv3/tt_1v20_25c, gave the same values). Run again with
zq_rep's enable on 2026-12-20, en rising 10 ns before the first strobe: ss and ff by
`python3 benches/run_block.py benches/zq_cmp.sp --corner CORNER` (build/bench/zq_cmp/CORNER,
14:06..14:18 UTC, 333 s and 355 s), tt by the same deck on a copy of circuits/ equal to
it file for file (build/h4/after/zq_cmp/tt_1v20_25c, 13:56..14:01 UTC, 328 s). Every
figure of the table came out the same as in the first run:

| figure | tt_1v20_25c | ss_1v14_125c | ff_1v26_m40c |
|---|---|---|---|
| zq_trip_code / zq_trip_swap1_code (pull-up) | 22 / 22 | 42 / 42 | 8 / 8 |
| zq_trip_pd_code / zq_trip_pd_swap1_code | 24 / 24 | 44 / 44 | 11 / 11 |
| pin above (pu) / zqm below-above (pd) VDD/2 at the trip code, mV | 6.25 / -5.66 | 2.26 / -0.51 | 2.61 / -7.25 |
| drv_sst pull-up at the pu trip code, ohm (error from 50) | 49.33 (-1.3%) | 49.90 (-0.2%) | 49.95 (-0.1%) |
| drv_sst pull-down at the pd trip code, ohm (error from 50) | 48.43 (-3.1%) | 49.80 (-0.4%) | 48.83 (-2.3%) |
| comparator trip swap 0 / swap 1, mV from VDD/2 | +0.75 / +0.75 | +0.75 / +0.75 | +1.25 / +1.25 |
| zq_cmp_offset_mv (sense of swap 0) | 0 | 0 | 0 |
| residual after swap, mV | +0.75 | +0.75 | +1.25 |
| toggling zone swap 0 / swap 1, mV | 0 / 0 | 0 / 0 | 1.0 / 1.0 |
| q at VDD/2 -2 / +2 mV, swap 0 | 0 / 1 | 0 / 1 | 0 / 1 |
| q at VDD/2 -2 / +2 mV, swap 1 | 1 / 0 | 1 / 0 | 1 / 0 |
| clock-to-q at the pu trip / at the ramp's trip, ps | 540 / 643 | 831 / 925 | 405 / 420 |

The comparator's trip codes agree with the DC trip codes of the zq_rep bench at every
corner, for the pull-up and the pull-down. The pin-to-trip resolution is one code: the
pin moves 5..12 mV a code near 200 ohm (a code step is 1.7..3.9% of R, drv_sst's
datasheet, and the pin moves VDD/4 per unit of ln R), against a residual of +0.75..+1.25 mV after the swap (0.3..0.4% of R).

**The calibrated pull-up and pull-down are within 10% of 50 ohm at every corner** when
applied to drv_sst. The zq_cmp bench shows this directly: drv_sst sits on the same code
nets as the calibration copies and is read at the comparator's trip codes, worst -3.1%.
The zq_rep bench shows it again at the DC trip codes, through drv_sst's real predriver.
Taking the first code whose copy is below 200 ohm leaves the driver up to one code step
below 50 ohm (step <= 4%, drv_sst's datasheet).

With nominal devices the comparator's own offset is zero to the bench's 0.25 mV
resolution. The swap's real work is the mismatch.

Mismatch, a scratch deck (build/zq/exp/mm.sp, not in the tree). One zq_cmp is run
twice on the same draw, swap 0 then swap 1, its pin ramped from -32 to +31.5 mV about
VDD/2 at 0.5 mV a cycle (100 ohm and 200 fF, 37.5 MHz, reltol 1e-4). The corner header
is tt_1v20_25c with `mos_tt` -> `mos_tt_mismatch` (LV devices) and `res_typ` ->
`res_typ_mismatch`, `.option seed=1..4`. The divider's rppd mismatch is in the draw: an
operating point of the divider alone put vh +0.51, -0.39 and -0.32 mV from VDD/2 with
seeds 1..3. Trips in mV from VDD/2:

| seed | trip swap 0 | trip swap 1 | comparator offset | residual after swap |
|---|---|---|---|---|
| 1 | -0.25 | +1.75 | -1.00 | +0.75 |
| 2 | +4.75 | -5.25 | +5.00 | -0.25 |
| 3 | -4.75 | +8.25 | -6.50 | +1.75 |
| 4 | -2.25 | +4.75 | -3.50 | +1.25 |

Offsets of up to 6.5 mV (2.2% of R at the pin) are cancelled to a residual of
-0.25..+1.75 mV (<= 0.6% of R), inside the comparator's +-1% share of the impedance
budget. Four draws are a small sample: the residual's spread is not established.

## 5. Not met, not run

- **Mismatch: four draws at tt only**, from a scratch deck that is not in the tree
  (Section 4). None at ss or ff. zq_rep's copies were not run with mismatch against
  drv_sst.
- **The enable's settling is not measured apart.** en is checked in DC (power with en
  high and low, resistance with en high) and in zq_cmp's bench, where it rises 10 ns
  before the first strobe and every decision came out as before. The time from en's
  rise to a settled pin, against the logic's settling count before its first
  comparator sample, was not run as a figure of its own.
- The toggling zone: near its trip the comparator's decision can alternate from cycle
  to cycle over <= 1 mV (tt 0, ss 0, ff 1.0 mV). The bench records it rather than
  failing. The logic sees it as a one-code dither at most when the pin lies within it.
- The decision at +-2 mV is also read from the ramp, at cycles 28 and 36. A wrong
  decision there is printed, not an error.
- Only the systematic figures at 37.5 MHz were run; no other clock rate.
- A code update during PRBS (R4) is the lane's: Section 6.

## 6. Code update in mission (R4): the lane

`benches/lane.py --zq-step` drives the lane's code pins pu0..pu5 and pd0..pd5 from
bench sources through 200 ohm (the logic's code registers) with 50 ps edges, in place of
the ties to the supply. Both codes move one LSB (up; down from 63) on the first rising
tx_ck150 at or after a third of the PRBS, and back on the first at or after two thirds;
tx_ck150 is every other rising ck300 of the bench plus 50 ps (the divider, as in the
logic's bench), and every bit of both codes moves 100 ps after that edge (the flops and
wire), so the pins reach driver, replica and rep_line together, as the logic loads them.
Besides the lane's own figures the run prints the code read back from the pins at each
edge and 1 ns after it (an unexpected code, a bit that moves twice or not at all fails
the run), the spread of the moving bits' mid-rail crossings, and the eye at sum over the
instants before the step, with the stepped codes, and after the codes are back.

Run of 2026-12-20 14:49..15:04 UTC at tt_1v20_25c, build/h4/zq_step_ext (823.8 CPU s for
the transient, one thread): the transistor lane of `python3 benches/lane.py --zq-step`
(its deck, sources and measurements) on the netlist and header of the committed tree's
CI lane run at tt (build/ci_ca979ca, *extracted MUX and predriver*, every other block
schematic), at that run's codes and TX phase: pu 21, pd 22, trim 16, references 28,
delay 9, bench TX phase -374.9 ps (the model's worst). The training was not re-run for
it (the logic was being edited). The codes stepped to pu 22 and pd 23 at 39.675 ns and
back at 59.675 ns; 202 UI simulated. The no-step column is the same CI run (no code
step, the same codes, phase, bits and netlist) cut at the same instants.

| figure | with the step | no step (CI run) |
|---|---|---|
| bit errors, near / far checker | **0** / 0 | 0 / 0 |
| bits compared, near / far | 140 / 183 | 140 / 183 |
| eye height at sum before the step / stepped / after, mV | 176.8 / 181.8 / 170.5 | 176.3 / 180.1 / 170.6 |
| eye width at sum before the step / stepped / after, UI | 0.840 / 0.818 / 0.816 | 0.838 / 0.818 / 0.818 |
| eye height / width at sum, whole PRBS, mV / UI | 170.5 / 0.80 | 170.6 / 0.82 |
| own echo in the parked windows, mV | 34.2 | 34.2 |
| spread of the moving bits' crossings at the pins, ps | 4.6 | - |

A one-LSB update of both codes on one tx_ck150 edge in the middle of PRBS gives no bit
error in 140 bits (near) and 183 (far), and moves the eye by less than 2 mV. 140 bits
show the absence of a gross disturbance, not a low error rate. Only the step 21 -> 22
(pull-up, two bits) and 22 -> 23 (pull-down, one bit) ran on transistors; a step across
a binary carry (31 -> 32, all six bits) is tested in the stimulus only
(tests/test_lane.py). Not run at ss or ff.

Outside signoff `benches/lane.py` takes every block from circuits/, the MUX and predriver
included. predrv_rep's wire loads come from predrv's extraction, so that lane has the
replica ~60 ps behind the pad: the same step run that way (build/h4/zq_step_readme, the
same codes, the model's worst phase, 14:37..14:48 UTC) gave an own echo of 123 mV, eyes
of -21 / -17 / -18 mV before the step / stepped / after, and 18 errors in 140 bits: the
eye was shut before the codes moved. The figures above are therefore from the extracted
MUX and predriver.
