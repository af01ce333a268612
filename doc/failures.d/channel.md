# channel: failures met on the way

- Delay came out at 7.10 ps/mm instead of 6.5. Cause: with R = Rdc + Rs*sqrt(f) the skin
  impedance carries an equal internal reactance (17 % more L at 1.2 GHz) and the line's
  R/wL ~ 0.37 adds dispersion. Fix: none to the line; eps_r' = 3.80 keeps 6.50 ps/mm as the
  lossless (T-line) delay and the datasheet gives both delays.
- First realisation (4 sections, one skin branch a decade) was 0.11 dB off at 2.4 GHz and
  3 % off in Zin. Cause: the Foster skin fit rippled +-10 % with poles a decade apart, and the
  loss lumps were too far apart. Fix: 6 sections, two skin branches a decade (7), fitted
  weighted by the whole series impedance; now 0.024 dB and 1.3 % at 2.4 GHz.
- rep_line fit could not reach 3 % (6.2 % best). Cause: 4*Zin is not an RC impedance (its
  real part rises with f through the skin term and its phase turns faster than an RC
  network's); proven by a minimax fit over 30 poles and by trying other cross-sections.
  Fix: none within rppd/cap_cmim; written down as unmet, with a time-domain echo estimate.
- The first minimax fit left DC free (6.2 %) but was 22 ohm high at DC; the echo trim,
  which nulls DC, would then move R_legs and spoil the band (17.6 mV estimated echo).
  Fix: DC held exact (9.4 % in band, 11.7 mV estimated echo).
- Lawson re-weighting zeroed the DC row's weight after one step, so the DC constraint had
  no effect. Fix: the DC row keeps weight 1; only band rows are re-weighted.
- The first echo estimate sliced a partial convolution (too few PRBS repeats) and read
  2.5x low. Fix: enough periodic repeats that every kept sample is in steady state.
- fit_impedance's default R_legs bound the module value at definition, so a changed R_legs
  was ignored in a sweep. Fix: default None, read at call time.
