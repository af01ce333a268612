# mux4_ea: edge-acceleration 4:1 MUX

## Function
Quarter-rate 4:1 MUX. Window k = ck_k high AND ck_(k+1) low, 1 UI = 416.7 ps. During window k,
out = d_k (out high = bit 1) and outb = its complement. Both come from one core node `x` (= NOT bit).

Window pulses: each is built once, by one gate of two phases. With the specified 50% duty phases,
ck_(k+1) low = ck_(k+3) high and ck_k high = ck_(k+2) low, so:
`wn_k = NOR2(ck_(k+1), ck_(k+2))` (high in window k) and `wp_k = NAND2(ck_k, ck_(k+3))` (low in window k).
Each window opens through the gate's series pair and closes through a parallel device, so every
handover is break-before-make. A duty-cycle error of the phases would move one edge of each pulse.

Core: four branches on `x`, each two high, with the window device next to `x`:
NMOS `x -[wn_k]- n_k -[d_k]- vss`, PMOS `x -[wp_k]- p_k -[d_k]- vdd`.

Edge acceleration (own realisation of the technique in the "Edge-Acceleration 4:1 MUX" section of
"A 2-40 Gb/s PAM4/NRZ Dual-mode Wireline Transmitter with 4:1 MUX in 65-nm CMOS", JSTS 2018):
- An acceleration PMOS (vdd to n_k, gate d_k) precharges n_k to vdd as soon as d_k goes low, at
  least 1 UI before the window.
- An acceleration NMOS (p_k to vss, gate d_k) predischarges p_k when d_k is high.

So when window k opens, both inner nodes already sit at the level that `x` must take. A rising `x`
is pulled through both window devices of the branch, and so is a falling `x`. No inner node holds
charge from an older bit, so `x` does not glitch and its timing does not depend on earlier bits.
The devices have no clock input: they add no clock load and draw no crowbar current.

Outputs: a buffer `z = NOT x` gives the splitter a sharp edge at every corner. The splitter is an
inverter (a = NOT z) and an always-on transmission gate (b = z), with a weak cross-coupled pair
between a and b. Two equal output inverters follow: out = NOT a, outb = NOT b. Past z, each output
edge passes one NMOS-driven and one PMOS-driven stage, so a P/N strength shift moves out and outb alike.

## Ports
`mux4_ea d0 d1 d2 d3 ck0 ck90 ck180 ck270 out outb vdd vss`

## Devices
70 MOS:
- 32 in the window gates (4 NOR2, 4 NAND2);
- 16 in the branches (NMOS 2u, PMOS 4.5u);
- 8 acceleration devices (PMOS 1u, NMOS 0.6u);
- 2 in the buffer (3.45u/1.5u);
- 8 in the splitter (inverter 2.4u/0.95u, gate 0.9u/1.8u, pair 0.3u/0.15u);
- 4 in the output inverters (2.6u/1.3u).

Estimated wire: window pulses 1 fF each, x 2 fF, z/a/b 1 fF each, out and outb 5 fF each.

## Loads
In the bench, out drives the real predrv and outb the real predrv_rep, both from circuits/. Their
input stage is 4.8u/2.8u; predrv_rep keeps its input stage at full size, with a dummy load.
Every code leg is enabled. The switch gates carry only the predrivers' own wire estimates: drv_sst and
drv_rep are not attached, and three inverter stages lie between them and the MUX.

## Figures (schematic, benches/mux4_ea.sp)
The bench runs 56 bits, of which 52 are checked, at mid-UI, on out and outb. Timing is measured from
bit 8 on, and bits 28..47 are a PRBS7 section used for the supply figure. Clocks come from 40 ps pulse
sources through transistor inverters. Data change 60 ps after rising ck_(k+2). Crossings are taken at
vdd/2, and edges are 20-80%. Skew is out's vdd/2 crossing minus outb's, at the same boundary.

| figure | tt_1v20_25c | ss_1v14_125c | ff_1v26_m40c |
|---|---|---|---|
| bit_errors (52 bits, out and outb) | 0 | 0 | 0 |
| out rise / fall, worst (ps) | 37.2 / 33.7 | 51.0 / 48.0 | 27.2 / 26.0 |
| outb rise / fall, worst (ps) | 40.7 / 39.9 | 55.8 / 56.6 | 30.2 / 30.5 |
| x rise / fall, worst (ps) | 67.3 / 60.6 | 94.4 / 86.6 | 47.1 / 47.1 |
| UI widths 0..3 (ps) | 416.67 / 416.62 / 416.72 / 416.65 | 416.67 / 416.60 / 416.73 / 416.64 | 416.67 / 416.64 / 416.70 / 416.66 |
| ui_spread_ps (per-window mean) | 0.09 | 0.12 | 0.06 |
| ui_width_pp_ps (every single width) | 6.6 | 7.8 | 1.5 |
| skew out-outb, out rising, mean / worst abs (ps) | -1.19 / 1.20 | +0.70 / 0.72 | -1.01 / 1.01 |
| skew out-outb, out falling, mean / worst abs (ps) | -0.05 / 0.06 | -0.14 / 0.15 | -0.31 / 0.32 |
| glitch at out between equal bits (mV) | 0.13 | 0.51 | 0.02 |
| glitch at core node x (mV) | 13.6 | 11.3 | 12.8 |
| clock-to-out, rise / fall (ps) | 224.8 / 227.9 | 320.1 / 323.7 | 163.3 / 163.9 |
| clock-to-out, pattern spread p-p (ps) | 3.4 | 4.0 | 0.8 |
| supply, PRBS section, 2.4 Gb/s (uW) | 212 | 190 | 239 |
| bench CPU (s, one thread) | 178 | 183 | 181 |

With every bit right, the stretch row "four UIs at the driver output, within 20 ps of each other" is
met here at the MUX output: ui_spread_ps is 0.06..0.12 ps. That figure is per-window, and would not show
a rise/fall imbalance; ui_width_pp_ps shows that, at 1.5..7.8 ps. The driver output itself is not
measured here.

Without the acceleration devices (bench-local copy, same run; its loads are copies of predrv's first
two inverters):

| figure | tt no-accel | tt gain | ss no-accel | ss gain | ff no-accel | ff gain |
|---|---|---|---|---|---|---|
| bit errors | 0 | - | 0 | - | 0 | - |
| glitch at x (mV) | 34.5 | 20.9 less | 35.8 | 24.5 less | 37.7 | 25.0 less |
| clock-to-out (ps) | 244.5 | 18.2 faster | 348.1 | 26.2 faster | 177.2 | 13.6 faster |
| clock-to-out pattern spread p-p (ps) | 8.8 | 5.4 less | 13.7 | 9.7 less | 8.3 | 7.5 less |
| ui_spread_ps | 1.08 | 0.99 less | 1.65 | 1.53 less | 0.75 | 0.69 less |
| out rise, worst (ps) | 40.4 | 3.2 faster | 55.5 | 4.4 faster | 29.3 | 2.1 faster |
| glitch at out (mV) | 0.12 | 0.01 more | 3.16 | 2.65 less | 0.02 | 0.00 |
| supply (uW) | 203 | devices cost 9 | 182 | cost 8 | 228 | cost 11 |

The acceleration devices make x's edge faster, and clock-to-out 14..26 ps shorter. Without them, x
glitches about 3x more and the timing depends more on the pattern. Out's own edge gains only 2..4 ps,
because the buffer and output inverters set it. The copy without acceleration has slightly different
loads (input-stage copies instead of the whole predrivers), so its out-edge figures are the least
comparable of this table.

## Not met, not run
- The other block's predrv and predrv_rep files changed while these runs were made. Each corner used
  the version in circuits/ when its run started. The input stage was 4.8u/2.8u, ng=4, in all three.
  The ff run and the current deck use the current version, which has explicit junction areas. The tt
  and ss runs used earlier revisions of the rest of the predriver. The three corners have not yet been
  rerun together against one final predriver.
- Out-vs-outb skew: met against the 2 ps aim of R7 at all three corners, with equal real loads. The
  worst figure is 1.20 ps (tt, out rising). This is skew at the MUX outputs only. The pad-vs-rep skew at
  the summing node belongs to the predrivers, drivers and the echo bench; it was not run here. The
  replica predriver's switched-load trim is not needed for the MUX part as simulated. Mismatch was not
  run, so the random part of the skew is unknown.
- The bench's out and outb edges differ by 3..9 ps (outb slower): predrv_rep's input stage drives a
  dummy load, while predrv's drives its next stage. Both sit inside the skew figures above.
- The window pulses assume 50% duty phases, as specified. No duty-error run was made.
- The bench prints every raw measure too (ngspice echoes each `meas`). The runner reads them as extra
  `name = value` figures. Only the names listed above are the block's figures.
- Wrong-bit check: the bench stops with quit 1 when a bit is wrong. It was tested once, with a planted
  bug in a scratch copy of the deck outside the tree: d0 and d1 swapped, at tt. The run printed
  bit_errors = 42 and exited with 1.
- No separate test with a known answer for the bench's measurements. No mismatch run, no extracted
  layout. Every figure is from the schematic with estimated wire loads.
- Bench: 70 + 70 MUX devices, two real predrivers and bench stand-ins, about 180 CPU s a corner on one
  thread. The deck is generated by benches/gen_mux4_ea_bench.py; regenerate it after any change to
  circuits/mux4_ea.sp, because the copy without acceleration is taken from that file.
