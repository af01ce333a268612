# channel (model/channel.py; generated circuits/channel.sp and circuits/rep_line_fit.sp)

## Function
The lane's channel: 40 mm of 50 ohm fine-line package stripline (the specification's
channel) as an RLGC line with skin and dielectric loss, 3.0 dB at 1.2 GHz between 50 ohm
ends, and the fitted part of the replica line (`rep_line_fit`) built from the same RLGC.
Channels are the project's own models; no compliance with a standard is claimed.

Per metre: R(f) = Rdc + Rs*sqrt(f) with internal reactance Rs*sqrt(f) (skin impedance
(1+j)Rs*sqrt(f)); L = Lx + internal; C and G from a Djordjevic-Sarkar (causal) permittivity,
eps_r' = 3.80 and tan d = 0.02 at 1.2 GHz. Lx and C give 50 ohm and 6.50 ps/mm without loss.
Rdc = 491 ohm/m (10 um x 3.5 um copper); Rs = 0.01188 ohm/m/sqrt(Hz), tuned to 3.0 dB.

SPICE realisation: the delay is taken out into lossless T lines (rel=10) and the loss is
lumped in 6 sections of 6.67 mm: each section is T(td/2) - Rdc piece - 7 parallel R-L skin
branches in series - 4 series R-C dielectric shunts - T(td/2). R, L, C and T only.

## Ports
- `channel in out vss` (data line)
- `channel_ck inp inn outp outn vss` (forwarded clock pair: two uncoupled copies of `channel`)
- `rep_line_fit a b vss` (fitted replica network; rep_line puts its legs from b to vdd, and the fit holds them)

## Element count
25 elements a section, 150 a line (12 T, 72 R, 42 L, 24 C), 450 for `channel` plus
`channel_ck`. `rep_line_fit`: 1 rppd. A 100 ns transient of the line alone with
a pulse source: 0.7 s, 10,023 time points (ngspice, one thread).

## Figures
| figure | value | run |
|---|---|---|
| delay, lossless (high-frequency) | 6.50 ps/mm, 260 ps | model, `python3 model/channel.py` |
| phase delay at 1.2 GHz | 7.10 ps/mm, 284.1 ps | model, same |
| insertion loss at DC / 0.6 / 1.2 / 2.4 GHz | 1.56 / 2.47 / 3.00 / 3.86 dB | model (scikit-rf and closed form agree), same |
| insertion loss at 0.6 / 1.2 / 2.4 GHz | 2.467 / 3.002 / 3.885 dB | ngspice .ac of circuits/channel.sp, `--check`, tt_1v20_25c |
| dielectric part of the loss at 1.2 GHz | ~0.17 dB (test with Rdc = Rs = 0) | model, tests/test_channel.py |
| 1-UI pulse peak (1 V source, 50 ohm ends) | 390.9 mV | model (FFT of S21) |
| pulse, worst ngspice - FFT difference | 1.16 % of peak (limit 3 %) | ngspice transient, `--check`, tt_1v20_25c |
| Zin with far pad, 10 MHz .. 2.4 GHz | 52.1 .. 75.3 ohm | model |
| Zin, ngspice against model at 0.6 / 1.2 / 2.4 GHz | 0.23 / 0.56 / 1.29 % | ngspice .ac, `--check`, tt_1v20_25c |
| T line z0 / td of a section | 51.16 ohm / 42.36 ps | generated netlist |
| rppd sizing formula vs kit, cap_cmim formula vs kit | 0.92 % / 0.00 % worst | ngspice DC and .ac, `--check`, tt_1v20_25c |

The kit's rppd measured here is R = (70 + 257*l)/(w + 0.006) ohm (w, l in um): the common
note "28 + 271*l at w = 1u" is right at l = 3u only (327 ohm at l = 1u, not 299).
cap_cmim: 1.50 fF/um^2 + 0.04 fF/um of perimeter (38.3 fF at 5u x 5u).

### rep_line_fit (R1 and E2 of the design review)
The fit's target is 4 Zin as seen from rep through the fit and rep_line's legs: the
legs are part of the fitted network, as R_legs // C_legs (190 ohm, 122 fF; design review
E2). The table gives the ngspice .ac of rep_line_fit with the legs cut from
circuits/rep_line.sp behind it (`python3 model/channel.py --check`, schematic, on the work
tree of the E2 change: trim in rppd, legs resized); the legs at trim 16 and the pull-up code
that brings them nearest 190 ohm (21 / 44 / 6, the calibrated code at tt only). In brackets,
the same with the legs before (trim in rsil, 194 fF).

| figure | tt_1v20_25c | ss_1v14_125c | ff_1v26_m40c | run |
|---|---|---|---|---|
| worst \|Z_fit + Z_legs - 4 Zin\| / \|4 Zin\|, 10 MHz .. 2.4 GHz | 29.9 % (32.0) | 31.5 % (30.7) | 28.2 % (34.1) | ngspice, `--check` |
| worst magnitude error | 29.0 % (24.5) | 31.2 % (25.8) | 26.2 % (23.6) | same |
| worst phase error | 9.7 deg (15.0) | 10.1 deg (13.3) | 9.8 deg (16.9) | same |
| the legs' Im(Y)/w at 1.2 GHz (model's C_legs 122 fF) | 121.9 fF (193.4) | 107.0 fF (185.2) | 128.1 fF (201.2) | same |
| same error, ideal R and C, legs as R_legs // C_legs | 31.9 % (34.9) | | | model |
| own-echo estimate after DC trim, PRBS7, worst phase | 26.3 mV (22.7; flat replica: 33.3 mV) | | | model estimate, linear, ideal edges |

The network is still one rppd of 88.6 ohm (w=2.5u l=0.592u): 4 Zin(0) less R_legs, exact
at DC, where the echo trim nulls the echo. The legs (130 fF at 10 MHz, 116 fF at 2 GHz,
within 3.7 % of R_legs // 122 fF over the band) roll off faster than 4 Zin falls: from
~1.4 GHz up (1.1 GHz with 194 fF), 4 Zin - Z_legs is inductive, which no RC network
reaches. The minimax put its branches below the band with tens of pF, which only move the
DC point as the trim does; with cap_cmim held to 4 pF (REP_C_MAX) none is left. With no
capacitance on b the same minimax keeps one branch and reaches 9.4 %.

**Not met: the architecture's 3 %.** What stands in the way is the code legs' ~110 fF on
b (rsil at its 0.5 um minimum width; driver datasheet, rep_line), and then the line
itself: 4 Zin's real part rises from 207 to 212 ohm between 1.8 and 2.4 GHz, which no RC
impedance does, and Y_line/4's Im(Y)/w falls 8.6x over the octave 1.2..2.4 GHz, where an
RC one-port's falls at most 4x. The model's echo estimate rose from 22.7 to 26.3 mV with
the legs' capacitance cut (the fit is an rppd alone in both cases); the echo bench, not
the estimate, judges.

Zin includes the far pad (50 ohm // 200 fF at the far end of the line) and not the near
pad. rep_line has no pad copy: drv_rep's rsil ends carry the near pad's quarter at rep
(driver datasheet, rep_line).

## Checks
`python3 model/channel.py --check` runs every ngspice comparison above and exits 1 while the
rep_line fit misses 3 % (it does now: `channel_checks = 0`). The pulse (3 %), ac loss
(0.1 dB), Zin (2 %), kit-formula (1 %) and the legs' capacitance against C_legs (5 %)
checks pass at tt_1v20_25c.
tests/test_channel.py: loss at 1.2 GHz, the dielectric share, the generated netlist
(both subcircuits, R/L/C/T only, equal to the generator's output), the pulse comparison
(identical, factor of 2 both ways, time-reversed, garbled input), the fit error, the fit
check on a missing or garbled netlist, the echo estimate (zero for a perfect replica,
linear in swing) and the PRBS7; the legs' impedance (DC, -45 deg at its corner), the fit
holding the legs, the generated rep_line_fit equal to the generator's output, DC
exactness and the cap bound, the fit without the legs' capacitance keeping a branch, the
legs cut from rep_line (fit and pad copy only; garbled, missing), and where 4 Zin - Z_legs
turns inductive (never with no capacitance on b, lower with more). The rep_line bench's
capacitances on stand-ins of known capacitance, both orders, and a missing line.

## Not run
The pulse and ac comparisons were run at tt_1v20_25c only (the channel has no kit devices;
its corners do not move it). No echo bench with transistors; no channel variation with
temperature (the line is fixed over corners).
