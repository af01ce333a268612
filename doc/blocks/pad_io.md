# pad_io: the lane's signal pad

All figures are from the schematic (hand-written SPICE, the kit's ESD diodes, an
estimated pad metal), run with `python3 benches/run_block.py benches/pad_io.sp --corner
CORNER`. Nothing here is extracted or drawn.

## 1. Function

`pad_io pad core vdd vss`. The data pad at each lane end, the two clock pads and the
ZQ pins' pads in the model's decks are all this block. The kit's bondpad model is
empty (known traps, SG13G2), so the pad is modelled as what hangs on it:

| element | what it is | value |
|---|---|---|
| XDP | diodevdd_2kv, pad to vdd (kit ESD, 2 kV class) | 25.9 fF at mid-rail, tt |
| XDN | diodevss_2kv, vss to pad (kit ESD, 2 kV class) | 25.9 fF at mid-rail, tt |
| Cpad | pad metal to substrate, estimated | 148.2 fF |
| Rw | wire from the pad to the driver and the hybrid, 40 um of TopMetal1, estimated | 0.3 ohm |

The specification asks for 200 fF of pad and ESD capacitance on the near pad, as on
the far die. pad_io totals 200.0 fF at mid-rail at tt (section 3).

## 2. The pad metal estimate

The metal is set from an AC measurement of the diodes, not from their datasheet: the
earlier estimate (125 fF) assumed ~38 fF a diode, and the pad then measured 176.8 fF
at tt, 179.6 at ss and 174.1 at ff (benches/pad_io.sp on the old Cpad; design review of
the drawn lane, E5). The diodes measure 51.8 fF together at tt, so the metal is 200 less
51.8 = 148.2 fF.

A plate estimate shows that 148 fF is a plausible pad: a 60 um x 60 um stack whose
lowest plate is Metal1 gives 126.1 fF of area (35.0 aF/um^2) and 9.5 fF of fringe
(39.6 aF/um over 240 um) to substrate, 135.6 fF, with the kit's Magic extraction
rules' nominal values. The remaining 12.6 fF stands for the wiring from the pad to the
two diodes and the stack's sides to its neighbours; it is not computed, and the value
is chosen so the total meets the specification at the typical corner.

Cpad is a plain capacitor: it does not move with the kit's capacitor corners (those
sections apply to cap_cmim). Only the diodes move with corner and bias.

## 3. Figures (schematic, benches/pad_io.sp)

Each column is that corner's `run_block` run; the blocks bench prints the same figures
as `pad_io_<name>` (benches/blocks.py, deck pad_io). C is read from the imaginary part
of the pad's admittance, C = Im(Y)/(2 pi f).

| figure | tt_1v20_25c | ss_1v14_125c | ff_1v26_m40c |
|---|---|---|---|
| pad bias, mV (VDD/2) | 600 | 570 | 630 |
| pad_c_ff, at 1.2 GHz (Nyquist), mid-rail | **199.99** | 202.84 | 197.30 |
| pad_c_100mhz_ff | 199.99 | 202.84 | 197.30 |
| pad_c_2400mhz_ff | 199.98 | 202.84 | 197.30 |
| diodes_c_ff (both), mid-rail | 51.78 | 54.64 | 49.10 |
| metal_c_ff (pad less diodes) | 148.20 | 148.20 | 148.20 |
| diodes_share_pct | 25.9 | 26.9 | 24.9 |
| pad_c_at_vss_ff, pad at 0 V | 202.78 | 207.11 | 199.59 |
| pad_c_at_vdd_ff, pad at VDD | 202.81 | 207.28 | 199.55 |

The pad is 200 fF at mid-rail at tt, +1.4 % at ss and -1.4 % at ff; as it swings to
either rail it gains up to 2.8 fF at tt (one diode's reverse bias falls to zero while
the other's doubles). The capacitance is flat from 100 MHz to 2.4 GHz: the diodes'
series resistance does not show up to 2.4 GHz.

## 4. Bench (benches/pad_io.sp)

pad_io alone, its pad driven from a bench source through 50 ohm (the channel's
impedance) at DC VDD/2 with 1 V of AC; its core port carries only its own wire
resistor. Y = I(pad)/V(pad), with the current taken from the source. One AC sweep in
100 MHz steps from 100 MHz to 2.4 GHz, so every figure's frequency is a point of the
sweep. Four copies of pad_io run in the same sweep:

| instance | bias | gives |
|---|---|---|
| XPAD | VDD/2 | pad_c_ff, pad_c_100mhz_ff, pad_c_2400mhz_ff |
| XDIO | VDD/2, its Cpad altered to zero | diodes_c_ff; metal_c_ff and diodes_share_pct with XPAD |
| XLO | 0 V | pad_c_at_vss_ff |
| XHI | VDD | pad_c_at_vdd_ff |

The deck stops with `error: ...` when a pad does not sit at its bias (1 mV), when
pad_io has no Cpad or the alter does not take, and when any measure fails (each
measure starts from a value no pad gives, since a failed measure keeps its old value).
It runs in under a second at each corner.

## 5. Checks

tests/test_bench_decks.py runs the whole deck on stand-in pads (each with pad_io's
ports):

- a plain 200 fF capacitor reads 200 +- 1 fF at every frequency and bias with no
  diodes' share; 400 fF reads 400 (a factor of 2 or a swapped sign shows);
- junction stand-ins of known Cj0, Vj and m (100 fF to vss, 40 fF to vdd, 100 fF of
  metal) give the diodes' share and the two rails' figures of the junction equation,
  which differ (223.1 at 0 V, 197.7 at VDD), so swapped rails show;
- 200 fF behind 300 ohm gives 199.7 / 166.0 / 110.0 fF at 0.1 / 1.2 / 2.4 GHz, so a
  figure read at the wrong frequency shows;
- a sweep that ends below 1.2 GHz, a pad_io without Cpad, and a missing pad_io each
  fail.

tests/test_blocks.py checks that the deck is a row of the blocks bench and that its
`_ff` figures are printed.

## 6. Not run

- No drawn pad and no extraction: the metal is an estimate (section 2).
- The pad metal's own process spread is not modelled (a fixed capacitor at every
  corner).
- The ESD diodes' protection (HBM discharge, clamp voltage) is not simulated; only
  their capacitance is.
- The lane, echo and model figures elsewhere in the documents were taken with the old
  176.8 fF pad (125 fF of metal) and have not been rerun with 200 fF in this change.
