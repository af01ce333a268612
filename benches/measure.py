"""The lane's measurements: PRBS, checkers, eye, echo residue and energy.

Product code: every function either returns a figure computed from the
waveform it is given or raises MeasureError.  Nothing here returns a zero or a
pass for an input it could not read.

Conventions: times in seconds, voltages in volts, bits as numpy int arrays of
0 and 1.  UI is 1/2.4 GHz.
"""
import numpy as np

UI = 1.0 / 2.4e9
BITRATE_ONE_END = 2 * 2.4e9     # 4.8 Gb/s through one end: 2.4 out plus 2.4 in


class MeasureError(ValueError):
    """A measurement that could not be made from what it was given."""


# --- PRBS7 -------------------------------------------------------------------

def prbs7(n, seed=0x7F):
    """n bits of PRBS7, x^7 + x^6 + 1, from a non-zero 7-bit seed."""
    state = seed & 0x7F
    if state == 0:
        raise MeasureError("PRBS7 seed must be non-zero")
    out = np.empty(n, dtype=int)
    for i in range(n):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        out[i] = bit
    return out


# --- waveform helpers ------------------------------------------------------------

def _check_wave(t, v, name="waveform"):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape or t.size < 2:
        raise MeasureError(f"{name}: time and value must be equal 1-D arrays of 2 or more points")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(v)):
        raise MeasureError(f"{name}: holds NaN or infinite values")
    if np.any(np.diff(t) < 0):
        raise MeasureError(f"{name}: time is not increasing")
    return t, v


def sample(t, v, times, name="waveform"):
    """v at the given instants, by linear interpolation; all must lie inside the run."""
    t, v = _check_wave(t, v, name)
    times = np.asarray(times, dtype=float)
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise MeasureError(f"{name}: sampling instants outside the simulated time")
    return np.interp(times, t, v)


def crossings(t, v, level, rising=True, name="waveform"):
    """Times at which v crosses level upward (rising) or downward, linearly interpolated."""
    t, v = _check_wave(t, v, name)
    a, b = v[:-1] - level, v[1:] - level
    idx = np.nonzero((a < 0) & (b >= 0))[0] if rising else np.nonzero((a > 0) & (b <= 0))[0]
    frac = a[idx] / (a[idx] - b[idx])
    return t[idx] + frac * (t[idx + 1] - t[idx])


# --- checkers ------------------------------------------------------------------------

def align_and_count(rx, tx, compare, rx_skip=0, max_shift=None):
    """Align a received stream to the sent one and count errors.

    rx[m] is compared with tx[m + L] for the latency L (in bits) that gives the
    fewest errors.  Only positions where compare[m + L] is true (the sent bits
    that are to be checked) and m >= rx_skip are counted, and only latencies
    that compare at least half as many bits as the largest overlap are
    candidates, so a near-empty overlap can't pass a broken stream.  Returns
    (errors, bits_compared, L).  Raises MeasureError when nothing can be
    compared.
    """
    rx = np.asarray(rx, dtype=int)
    tx = np.asarray(tx, dtype=int)
    compare = np.asarray(compare, dtype=bool)
    if rx.size == 0 or tx.size == 0:
        raise MeasureError("checker: an empty bit stream")
    if compare.shape != tx.shape:
        raise MeasureError("checker: the compare mask must match the sent stream")
    if not (np.isin(rx, (0, 1)).all() and np.isin(tx, (0, 1)).all()):
        raise MeasureError("checker: bits must be 0 or 1")
    lo = -(rx.size - 1)
    hi = tx.size - 1
    if max_shift is not None:
        lo, hi = max(lo, -max_shift), min(hi, max_shift)
    m = np.arange(rx.size)
    trials = []
    for L in range(lo, hi + 1):
        k = m + L
        ok = (k >= 0) & (k < tx.size) & (m >= rx_skip)
        ok[ok] &= compare[k[ok]]
        n = int(ok.sum())
        if n == 0:
            continue
        err = int(np.count_nonzero(rx[m[ok]] != tx[k[ok]]))
        trials.append((err, n, L))
    if not trials:
        raise MeasureError("checker: no sent bit to compare at any latency")
    # A latency that overlaps only a few bits can't win by luck: only those that
    # compare at least half as many bits as the best overlap are candidates.
    n_max = max(n for _, n, _ in trials)
    err, n, L = min((t for t in trials if 2 * t[1] >= n_max), key=lambda t: (t[0] / t[1], -t[1]))
    return err, n, L


def fewer_bits(near_bits, far_bits):
    """The lane's `bits`: the fewer of the two checkers' compared bits."""
    return int(min(near_bits, far_bits))


def subtract_own(far_pad, far_copy):
    """The far checker's input: the far pad less the bench's own contribution."""
    far_pad = np.asarray(far_pad, dtype=float)
    far_copy = np.asarray(far_copy, dtype=float)
    if far_pad.shape != far_copy.shape or far_pad.size == 0:
        raise MeasureError("far checker: pad and copy waveforms differ in length or are empty")
    return far_pad - far_copy


def eye_centre_phase(t, v, level, period, t_from, t_to):
    """Phase (0..period) of the eye centre: half a period from the mean crossing phase.

    The crossings of `level` (both edges) between t_from and t_to are folded
    modulo `period`; their circular mean is the crossing phase.
    """
    t, v = _check_wave(t, v)
    xs = np.concatenate([crossings(t, v, level, True), crossings(t, v, level, False)])
    xs = xs[(xs >= t_from) & (xs <= t_to)]
    if xs.size < 4:
        raise MeasureError("eye centre: fewer than 4 crossings; the signal does not toggle")
    ang = 2 * np.pi * (xs % period) / period
    mean = np.angle(np.mean(np.exp(1j * ang)))
    spread = abs(np.mean(np.exp(1j * ang)))
    if spread < 0.3:
        raise MeasureError(f"eye centre: crossings spread over the whole period (coherence {spread:.2f})")
    return ((mean / (2 * np.pi)) * period + period / 2) % period


def slice_uniform(t, v, level, t_first, n, period=UI):
    """Bits from v sampled every period from t_first: 1 where v > level."""
    times = t_first + period * np.arange(n)
    return (sample(t, v, times) > level).astype(int)


# --- eye at the summing node -----------------------------------------------------------

def label_samples(t_samples, bits, t_bit0, lat_range, t, v, period=UI):
    """Give each sampling instant the sent bit it sees, by the latency that opens the eye most.

    The bit sent in the slot starting t_bit0 + n*period reaches the node with a
    delay of lat UIs (lat whole, searched in lat_range) plus a fraction; the
    instant ts sees bit floor((ts - t_bit0)/period) - lat.  Returns (labels,
    lat); instants that fall outside the sent stream get label -1.
    """
    vs = sample(t, v, t_samples)
    best = None
    for lat in lat_range:
        n = np.floor((np.asarray(t_samples) - t_bit0) / period).astype(int) - lat
        ok = (n >= 0) & (n < len(bits))
        if ok.sum() < 8:
            continue
        lab = np.where(ok, np.asarray(bits)[np.clip(n, 0, len(bits) - 1)], -1)
        ones, zeros = vs[lab == 1], vs[lab == 0]
        if ones.size == 0 or zeros.size == 0:
            continue
        opening = ones.min() - zeros.max()
        if best is None or opening > best[0]:
            best = (opening, lab, lat)
    if best is None:
        raise MeasureError("eye: no latency gives both ones and zeros at the sampling instants")
    return best[1], best[2]


def eye(t, v, t_samples, labels, period=UI, step=1e-12):
    """Eye height at the sampling instants and eye width around them.

    height: lowest 1 less highest 0 at the sampling instants themselves (V).
    width: the span of offsets around the sampling instants over which every
    1 stays above and every 0 below the decision level (the middle of the eye
    at the sampling instant), in UI.  A closed eye has height <= 0 and width 0.
    Returns dict(height, width_ui, level, best_height, best_offset).
    """
    t, v = _check_wave(t, v, "eye")
    labels = np.asarray(labels)
    t_samples = np.asarray(t_samples, dtype=float)
    if labels.shape != t_samples.shape:
        raise MeasureError("eye: one label per sampling instant")
    keep = labels >= 0
    ts, lab = t_samples[keep], labels[keep]
    if np.count_nonzero(lab == 1) < 2 or np.count_nonzero(lab == 0) < 2:
        raise MeasureError("eye: needs at least two ones and two zeros")
    offs = np.arange(-period, period + step / 2, step)
    grid = ts[:, None] + offs[None, :]
    ok = (grid[:, 0] >= t[0]) & (grid[:, -1] <= t[-1])
    if ok.sum() < 4:
        raise MeasureError("eye: sampling instants too close to the ends of the run")
    return eye_of_grid(np.interp(grid[ok], t, v), lab[ok], offs, period, step)


def eye_of_grid(vals, lab, offs, period=UI, step=1e-12):
    """eye()'s figures from the samples vals[instant, offset] and each instant's sent bit (0 or 1)."""
    upper = vals[lab == 1].min(axis=0)
    lower = vals[lab == 0].max(axis=0)
    i0 = int(np.argmin(np.abs(offs)))
    height = upper[i0] - lower[i0]
    level = 0.5 * (upper[i0] + lower[i0])
    openv = (upper > level) & (lower < level)
    width = 0.0
    if height > 0 and openv[i0]:
        a = i0
        while a > 0 and openv[a - 1]:
            a -= 1
        b = i0
        while b < len(offs) - 1 and openv[b + 1]:
            b += 1
        width = (offs[b] - offs[a] + step) / period
    ib = int(np.argmax(upper - lower))
    return dict(height=float(height), width_ui=float(width), level=float(level),
                best_height=float(upper[ib] - lower[ib]), best_offset=float(offs[ib]))


# --- echo residue ------------------------------------------------------------------------

def echo_residue(t, v, t_samples, windows):
    """Own-echo residue: in each far-parked window, half the spread of v at the sampling instants.

    windows: list of (t_from, t_to).  Returns (worst residue in V, list per window).
    """
    t, v = _check_wave(t, v, "echo")
    per = []
    for a, b in windows:
        ts = np.asarray(t_samples)
        ts = ts[(ts >= a) & (ts <= b)]
        if ts.size < 4:
            raise MeasureError(f"echo: fewer than 4 sampling instants in the parked window {a:.3g}..{b:.3g} s")
        vs = sample(t, v, ts)
        per.append(0.5 * float(vs.max() - vs.min()))
    if not per:
        raise MeasureError("echo: no parked window")
    return max(per), per


# --- energy --------------------------------------------------------------------------------

def energy_per_bit(t, i_supply, vdd, t_from, t_to, bitrate=BITRATE_ONE_END):
    """Energy per bit (J) from the IP's supply current over a window.

    i_supply is ngspice's current through the supply source (positive into its
    + node, so negative while the source delivers power).  The average power
    over [t_from, t_to] divided by the bit rate through one end.
    """
    t, i = _check_wave(t, i_supply, "supply current")
    if not (t[0] <= t_from < t_to <= t[-1]):
        raise MeasureError("energy: the window lies outside the run")
    if vdd <= 0:
        raise MeasureError("energy: supply voltage must be positive")
    grid = np.linspace(t_from, t_to, 20001)
    p = -vdd * np.interp(grid, t, i)
    avg = float(np.trapezoid(p, grid) / (t_to - t_from))
    if avg <= 0:
        raise MeasureError(f"energy: the supply delivers no power ({avg:.3g} W): sign or probe wrong")
    return avg / bitrate


# --- slicer sampling instant ---------------------------------------------------------------

def flip_instant(step_times, decisions):
    """The effective sampling instant of a slicer from a step scan.

    step_times: times at which the input stepped from below to above the
    reference, one per trial; decisions: the slicer's bit for each trial.  A
    step before the instant is seen as 1, after it as 0.  Returns the midpoint
    between the last 1 and the first 0; raises MeasureError unless the bits run
    1..1 then 0..0 with both present.
    """
    t = np.asarray(step_times, dtype=float)
    d = np.asarray(decisions)
    if t.size < 2 or d.shape != t.shape:
        raise MeasureError("aperture: need one decision per step time, two or more")
    if not np.isin(d, (0, 1)).all():
        raise MeasureError("aperture: decisions must be 0 or 1")
    order = np.argsort(t)
    t, d = t[order], d[order]
    if d[0] != 1 or d[-1] != 0:
        raise MeasureError("aperture: the scan does not bracket the sampling instant (needs 1 first, 0 last)")
    first0 = int(np.argmax(d == 0))
    if d[first0:].any():
        raise MeasureError("aperture: decisions are not monotonic across the scan")
    return 0.5 * (t[first0 - 1] + t[first0])
