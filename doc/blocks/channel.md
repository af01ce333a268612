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
- `rep_line_fit a b vss` (fitted replica network; rep_line puts its legs, R_legs, from b to vdd)

## Element count
25 elements a section, 150 a line (12 T, 72 R, 42 L, 24 C), 450 for `channel` plus
`channel_ck`. `rep_line_fit`: 2 rppd + 1 cap_cmim. A 100 ns transient of the line alone with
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

### rep_line_fit (R1 of the design review)
| figure | tt_1v20_25c | ss_1v14_125c | ff_1v26_m40c | run |
|---|---|---|---|---|
| worst \|Z_fit + R_legs - 4 Zin\| / \|4 Zin\|, 10 MHz .. 2.4 GHz | 9.34 % | 8.88 % | 10.51 % | ngspice .ac of circuits/rep_line_fit.sp, `--check` |
| worst magnitude error | 8.69 % | 8.01 % | 9.69 % | same |
| worst phase error | 5.30 deg | 4.91 deg | 5.70 deg | same |
| same, ideal R and C | 9.37 % | | | model |
| own-echo estimate after DC trim, PRBS7, worst phase | 11.7 mV (flat replica: 33.3 mV) | | | model estimate, linear, ideal edges |

R_legs = 190 ohm (the legs' nominal 200 ohm less 5 %, within the echo trim's +-20 %), so
that the series R_inf stays positive. The network: R_inf 5.3 ohm (rppd w=37.5u l=0.508u),
then R_1 83.3 ohm (rppd w=2.5u l=0.54u) across C_1 1.99 pF (cap_cmim 36.4u x 36.4u),
corner 961 MHz. It is exact at DC (278.6 ohm with R_legs) because the echo trim nulls DC.
At ss and ff the kit's rppd and cap_cmim move (+10 % / -10 %); the corner figures above keep
R_legs at 190 ohm and are not re-trimmed at DC.

**Not met: the architecture's 3 % from 10 MHz to 2.4 GHz.** An rppd/cap_cmim network is an
RC one-port, whose real part can only fall with frequency and whose phase is tied to it.
4*Zin rises from 278.6 ohm at DC to 300.6 ohm at 190 MHz (the skin term), then falls to
207 ohm with up to -14 deg of phase by 1 GHz (the line turning from its RC regime into a
50 ohm line, plus the far pad's reflection). The best RC network found by a minimax
(Lawson) fit over 30 candidate poles is 6.2 % when DC is left free and 9.4 % when DC is
held exact; the free-DC fit is worse in the time domain after the DC trim (17.6 mV
against 11.7 mV estimated echo), so the DC-exact fit is the one generated. Cross-sections
from 5 to 30 ohm of Rdc (Rs re-tuned to 3 dB) and a quadrature skin form
sqrt(Rdc^2 + Rs^2 f) were also tried in the model: none brings an RC fit under 5.3 %.
The specification's row that matters is the own-echo residue (<= 30 mV, transistors):
the model estimate above leaves 11.7 mV to the fit, against the architecture's +-12 mV
budget for it; the echo bench with the channel in place has not been run.

What rep_line must add: the fit includes the far pad (50 ohm // 200 fF at the far end of
the line). It does NOT include the near pad: Zr must copy the pad node, which is the line
in parallel with the near pad's 200 fF (pad_io), so rep_line adds its quarter, 50 fF, from
its rep node (node a) to ground, less whatever capacitance at rep is not already a quarter
copy of the pad side's (drv_rep is a quarter copy of drv_sst; the hybrid arms are not).

## Checks
`python3 model/channel.py --check` runs every ngspice comparison above and exits 1 while the
rep_line fit misses 3 % (it does now: `channel_checks = 0`). The pulse (3 %), ac loss
(0.1 dB), Zin (2 %) and kit-formula (1 %) checks pass at tt_1v20_25c.
tests/test_channel.py: loss at 1.2 GHz, the dielectric share, the generated netlist
(both subcircuits, R/L/C/T only, equal to the generator's output), the pulse comparison
(identical, factor of 2 both ways, time-reversed, garbled input), the fit error, the fit
check on a missing or garbled netlist, the echo estimate (zero for a perfect replica,
linear in swing) and the PRBS7.

## Not run
The pulse and ac comparisons were run at tt_1v20_25c only (the channel has no kit devices;
its corners do not move it). No echo bench with transistors; no channel variation with
temperature (the line is fixed over corners).
