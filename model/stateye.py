# ==============================================================================
# stateye.py  statistical eye at a target bit error rate
# ==============================================================================
import numpy as np
from scipy.signal import fftconvolve

try:
    from . import lane_model as LM, params as P
except ImportError:                     # run as a script
    import lane_model as LM
    import params as P

UI = P.UI
BER = 1e-12
RJ_S = 4e-12                # rms random jitter, the specification's statistical eye
NOISE_V = 3e-3              # rms noise at the slicer input, the same
DT = 1e-12                  # s, grid of sampling times
DV = 0.5e-3                 # V, grid of the voltage densities
SMOOTH_BINS = 3             # least Gaussian width of a density, in bins
N_SIGMA = 9                 # Gaussian kernels reach this many sigma
H_EPS = 0.05e-3             # V: where the own glitches' direction and far-level part ends
H_SPAN_MAX = 7 * UI         # that part's span at most (extracted sets: 4 UI, model/extract.py OWN_SHORT;
                            # a slow summing node lengthens it: 5.2 UI at ss with 15 pF there)
ASSUMES = ("independent equiprobable far and own bits (not PRBS7's pattern set), own bits uncorrelated "
           "with far bits, Gaussian random jitter and noise only, no DC cross term of own and far bits; "
           "each own edge's glitch by its direction and the far bit at its edge")


class EyeError(ValueError):
    """A statistical eye that could not be built from what it was given."""


# ------------------------------------------------------------------------------
# densities
# ------------------------------------------------------------------------------
def _gauss(sigma, step):
    x = np.arange(-N_SIGMA * sigma, N_SIGMA * sigma + step / 2, step)
    g = np.exp(-0.5 * (x / sigma) ** 2)
    return g / g.sum()


def densities(cursors, main, v0, noise_v=NOISE_V, dv=DV, group=None, grid=None):
    """Voltage densities given the decided bit: p0, p1 (rows: times) and the voltage grid.

    v = v0 + sum_i b_i c_i + noise, bits independent and equiprobable, column `main` the
    decided bit.  By characteristic functions on the voltage grid:
        Phi(w) = exp(-j w (v0 + sum_i c_i/2)) prod_i cos(w c_i/2) exp(-(sigma w)^2/2)
    sigma is at least SMOOTH_BINS bins, which keeps the band-limited densities free of
    ringing; frequencies where the Gaussian is below 1e-20 are left at zero.

    group: (vals, lab), bits whose sum is not linear: vals[t, j] their sum in their j-th
    equiprobable pattern, lab[j] the decided bit in it (main is then None and every column
    of cursors is a bit outside the group).  grid: (lo, n), the voltage grid to use.
    """
    c = np.asarray(cursors, float)
    if c.ndim != 2 or c.shape[0] < (1 if group else 3) or not np.all(np.isfinite(c)):
        raise EyeError("densities: cursors must be a finite (times, bits) array")
    if group is None:
        if main is None or not 0 <= main < c.shape[1]:
            raise EyeError("densities: the main bit must be among the cursors")
        isi, gv = np.delete(c, main, axis=1), np.stack([np.zeros(c.shape[0]), c[:, main]], axis=1)
        lab = np.array([0, 1])
    else:
        gv, lab = np.asarray(group[0], float), np.asarray(group[1])
        if main is not None or gv.ndim != 2 or gv.shape[0] != c.shape[0] or lab.shape != gv.shape[1:] \
                or not np.all(np.isfinite(gv)) or not (np.any(lab == 0) and np.any(lab == 1)):
            raise EyeError("densities: a group needs finite values for each time and a 0 and 1 decided bit")
        isi = c
    sigma = max(noise_v, SMOOTH_BINS * dv)
    if grid is None:
        lo, hi = density_span(isi, gv, v0, sigma, dv)
        n = 1 << int(np.ceil(np.log2((hi - lo) / dv + 1)))
    else:
        lo, n = grid
    v = lo + dv * np.arange(n)
    w = 2 * np.pi * np.fft.rfftfreq(n, dv)
    w = w[:int(np.searchsorted(w, 9.6 / sigma)) + 1]
    mag = np.ones((c.shape[0], w.size))
    for ci in isi.T:
        if np.any(ci):
            mag *= np.cos(np.outer(0.5 * ci, w))
    mean = v0 + 0.5 * isi.sum(axis=1)
    phi = mag * np.exp(-1j * np.outer(mean - lo, w) - 0.5 * (sigma * w) ** 2)
    if group is None:
        shift = [np.ones_like(phi), np.exp(-1j * np.outer(c[:, main], w))]
    else:
        shift = [group_spectrum(gv[:, lab == bit], w, dv, n) for bit in (0, 1)]
    p0, p1 = (np.clip(np.fft.irfft(phi * x, n, axis=1), 0, None) for x in shift)
    return p0, p1, v


def density_span(isi, gv, v0, sigma, dv):
    """The voltages a density can reach, with the Gaussian's reach and four bins beyond."""
    pad = N_SIGMA * sigma + 4 * dv
    return (v0 + np.minimum(isi, 0).sum(axis=1).min() + gv.min() - pad,
            v0 + np.maximum(isi, 0).sum(axis=1).max() + gv.max() + pad)


def group_spectrum(vals, w, dv, n):
    """The characteristic function at w of equiprobable values (rows: times), each split
    linearly between its two nearest bins."""
    g0 = vals.min()
    x = (vals - g0) / dv
    i = np.floor(x).astype(int)
    f = x - i
    if i.max() + 1 >= n:
        raise EyeError("densities: the group's values span more than the voltage grid")
    rows = np.arange(vals.shape[0])[:, None] * n
    hist = (np.bincount((rows + i).ravel(), (1 - f).ravel(), vals.shape[0] * n)
            + np.bincount((rows + i + 1).ravel(), f.ravel(), vals.shape[0] * n)).reshape(vals.shape[0], n)
    return np.fft.rfft(hist / vals.shape[1], n, axis=1)[:, :w.size] * np.exp(-1j * w * g0)


def jittered(p, rj_s=RJ_S, dt=DT):
    """Densities averaged over a Gaussian sampling jitter; rows within N_SIGMA*rj_s of the ends are lost."""
    if rj_s <= 0:
        return p, 0
    g = _gauss(rj_s, dt)[:, None]
    cut = (g.shape[0] - 1) // 2
    if p.shape[0] <= 2 * cut:
        raise EyeError("jittered: the time span is shorter than the jitter kernel")
    return np.clip(fftconvolve(p, g, mode="valid", axes=0), 0, None), cut


# ------------------------------------------------------------------------------
# the eye from cursors
# ------------------------------------------------------------------------------
def _crossing(x, c, target):
    """Where a rising cumulative c(x) first reaches target, log-linear between samples."""
    i = int(np.argmax(c >= target))
    if c[i] < target or i == 0:
        return float(x[i])
    la, lb = np.log(max(c[i - 1], 1e-300)), np.log(c[i])
    return float(x[i - 1] + (x[i] - x[i - 1]) * (np.log(target) - la) / (lb - la))


def stat_eye(times, cursors, main, v0, level, t_instant, ber=BER, rj_s=RJ_S, noise_v=NOISE_V, dv=DV):
    """BER against sampling time at a decision level, eye width and height at the target BER.

    times: uniform grid; cursors[t, i]: bit i's contribution at time t (V).
    Returns dict(t, ber, width_ui, height_v, level_v, instant_s, ber_at_instant).
    """
    t = np.asarray(times, float)
    if t.ndim != 1 or t.size < 3 or np.any(np.abs(np.diff(t) - (t[1] - t[0])) > 1e-15):
        raise EyeError("stat_eye: times must be a uniform grid")
    p0, p1, v = densities(cursors, main, v0, noise_v, dv)
    return eye_of(t, p0, p1, v, level, t_instant, ber, rj_s)


def eye_of(t, p0, p1, v, level, t_instant, ber=BER, rj_s=RJ_S):
    """stat_eye's figures from the densities given 0 and 1 (rows: the uniform times t)."""
    dt = t[1] - t[0]
    dv = v[1] - v[0]
    p0, cut = jittered(p0, rj_s, dt)
    p1, _ = jittered(p1, rj_s, dt)
    t = t[cut:t.size - cut]
    if not t[0] <= t_instant <= t[-1]:
        raise EyeError("stat_eye: the sampling instant lies outside the jitter-free span")
    # tails: a 1 below the level, a 0 above it (the level's bin split linearly)
    x = (level - v[0]) / dv
    if not 0 < x < v.size - 1:
        raise EyeError(f"stat_eye: level {level:.4f} V lies outside the densities")
    k, f = int(np.floor(x)), x - np.floor(x)
    low1 = p1[:, :k].sum(axis=1) + f * p1[:, k]
    high0 = p0[:, k + 1:].sum(axis=1) + (1 - f) * p0[:, k]
    rate = 0.5 * (low1 + high0)
    i0 = int(np.argmin(np.abs(t - t_instant)))
    # width: the run of times with rate <= ber that holds the instant (benches/measure.py's eye())
    ok = rate <= ber
    width = 0.0
    if ok[i0]:
        a = b = i0
        while a > 0 and ok[a - 1]:
            a -= 1
        while b < t.size - 1 and ok[b + 1]:
            b += 1
        if a == 0 or b == t.size - 1:
            raise EyeError("stat_eye: the open region reaches the end of the span; widen it")
        width = (b - a + 1) * dt / UI
    # height at the instant: lowest 1 and highest 0 at the target rate (each class's share),
    # log-interpolated between bin edges
    edges = v + dv / 2
    c1 = 0.5 * np.cumsum(p1[i0])                       # a 1 below each upper edge
    c0 = 0.5 * np.cumsum(p0[i0][::-1])[::-1]           # a 0 above each lower edge
    v1 = _crossing(edges, c1, ber)
    v0_top = _crossing(edges[::-1] - dv, c0[::-1], ber)
    return dict(t=t, ber=rate, width_ui=float(width), height_v=float(v1 - v0_top), level_v=float(level),
                instant_s=float(t_instant), ber_at_instant=float(rate[i0]))


# ------------------------------------------------------------------------------
# the eye of the model at its sampling instants
# ------------------------------------------------------------------------------
def own_split(steps):
    """The own glitches as d * g_mean (the part common to rise and fall at both far levels) and
    h[d][f], the rest, which ends within H_SPAN_MAX: (g_mean, h, the span of h)."""
    g = steps.glitch
    g_mean = 0.25 * (g[LM.RISE][0] + g[LM.RISE][1] - g[LM.FALL][0] - g[LM.FALL][1])
    h = np.array([[g[d][f] - sgn * g_mean for f in (0, 1)] for d, sgn in ((LM.RISE, 1), (LM.FALL, -1))])
    big = np.nonzero(np.abs(h).max(axis=(0, 1)) > H_EPS)[0]
    span = float(steps.t[big[-1]] + steps.dt) if big.size else 0.0
    if span > H_SPAN_MAX:
        raise EyeError(f"the own glitches differ by direction or far level up to {span / UI:.1f} UI after "
                       f"the edge, more than {H_SPAN_MAX / UI:.0f} UI")
    return g_mean, h, span


def model_densities(model, codes, k, tx_phase_s, span_s, noise_v=NOISE_V, dv=DV):
    """Densities given 0 and 1 at times t_k + [-span, span] around slicer k's instant.

    Far bits and the own bits' DC part and g_mean are independent cursors.  Each own edge's
    h (own_split) depends on its direction and the far bit at its edge (lane_model's
    far_lag): in each UI of times, the own bits of the edges whose h reaches there, those
    far bits and the decided far bit are enumerated, and their sums convolved with the rest.
    Returns t, p0, p1, the voltage grid and t_k.
    """
    st = model.steps
    v00, a, b, _ = model.dc(codes)
    t_k = model.instants(codes["delay"])[k]
    t = t_k + np.arange(-span_s, span_s + DT / 2, DT)
    rec = st.t[-1]
    n_far = np.arange(int(np.floor((t[0] - rec) / UI)) - 1, int(np.floor(t[-1] / UI)) + 1)
    far = b * (st.at("far", t[:, None] - n_far * UI) - st.at("far", t[:, None] - (n_far + 1) * UI))
    m_own = np.arange(int(np.floor((t[0] - tx_phase_s - rec) / UI)) - 1,
                      int(np.floor((t[-1] - tx_phase_s) / UI)) + 1)
    tau = t[:, None] - tx_phase_s - m_own * UI
    g_mean, h, span_h = own_split(st)

    def own_step(x):
        return a * st.at("own_dc", x) + np.interp(x, st.t, g_mean, left=0.0, right=0.0)

    own = own_step(tau) - own_step(tau - UI)
    cur = np.concatenate([far, own], axis=1)
    i0 = int(np.argmin(np.abs(t - t_k)))
    main = int(n_far[np.argmax(far[i0])])
    lag = st.far_lag(tx_phase_s, 0.0)
    n_edges = int(np.ceil(span_h / UI))               # own edges whose h reaches a time, at most

    col_far = {int(f): j for j, f in enumerate(n_far)}
    col_own = {int(m): far.shape[1] + j for j, m in enumerate(m_own)}
    # one enumerated group for each UI of times, by the newest own launch before them
    launch = np.floor((t - tx_phase_s) / UI).astype(int)
    chunks = []
    for n in np.unique(launch):
        sel = launch == n
        edges = np.arange(n - n_edges + 1, n + 1) if n_edges else np.arange(0)
        own_bits = list(range(n - n_edges, n + 1)) if n_edges else []
        far_bits = sorted(set((edges + lag).tolist()) | {main})
        nb = len(own_bits) + len(far_bits)
        pat = (np.arange(1 << nb)[:, None] >> np.arange(nb)[None, :]) & 1          # (C, nb)
        ob, fb = pat[:, :len(own_bits)], pat[:, len(own_bits):]
        cols = [col_own.get(m) for m in own_bits] + [col_far.get(f) for f in far_bits]
        lin = np.zeros((sel.sum(), nb))
        for j, c in enumerate(cols):
            if c is not None:
                lin[:, j] = cur[sel, c]
        vals = lin @ pat.T.astype(float)                                           # (T, C)
        for e in edges:
            d = ob[:, own_bits.index(e)] - ob[:, own_bits.index(e - 1)]
            f = fb[:, far_bits.index(e + lag)]
            x = t[sel] - tx_phase_s - e * UI
            for dd, di in ((1, LM.RISE), (-1, LM.FALL)):
                for ff in (0, 1):
                    hit = (d == dd) & (f == ff)
                    if hit.any():
                        vals[:, hit] += np.interp(x, st.t, h[di][ff], left=0.0, right=0.0)[:, None]
        rest = cur[sel].copy()
        rest[:, [c for c in cols if c is not None]] = 0.0
        chunks.append((sel, rest, vals, fb[:, far_bits.index(main)]))

    sigma = max(noise_v, SMOOTH_BINS * dv)
    spans = [density_span(r, g, v00, sigma, dv) for _, r, g, _ in chunks]
    lo, hi = min(x[0] for x in spans), max(x[1] for x in spans)
    n = 1 << int(np.ceil(np.log2((hi - lo) / dv + 1)))
    p0, p1 = np.zeros((t.size, n)), np.zeros((t.size, n))
    for sel, rest, vals, lab in chunks:
        p0[sel], p1[sel], v = densities(rest, None, v00, noise_v, dv, group=(vals, lab), grid=(lo, n))
    return t, p0, p1, v, t_k


def model_eye(model, codes, tx_phase_s=None, ber=BER, rj_s=RJ_S, noise_v=NOISE_V, slicers=range(P.N_SLICER)):
    """The statistical eye of each slicer at its trained level; the worst slicer's width and height.

    tx_phase_s: the near TX phase (default: the model's worst phase for these codes).
    """
    LM.check_codes(codes)
    if tx_phase_s is None:
        tx_phase_s = model.worst_tx_phase(codes)
    levels = model.thresholds(codes)
    span = UI + N_SIGMA * max(rj_s, DT) + 2 * DT
    eyes = {}
    for k in slicers:
        t, p0, p1, v, t_k = model_densities(model, codes, k, tx_phase_s, span, noise_v)
        eyes[k] = eye_of(t, p0, p1, v, levels[k], t_k, ber, rj_s)
    if not eyes:
        raise EyeError("model_eye: no slicer asked for")
    worst = min(eyes, key=lambda i: (eyes[i]["width_ui"], eyes[i]["height_v"]))
    return dict(slicers=eyes, width_ui=eyes[worst]["width_ui"],
                height_v=min(e["height_v"] for e in eyes.values()), worst_slicer=worst, tx_phase_s=float(tx_phase_s),
                ber=ber, rj_s=rj_s, noise_v=noise_v, assumes=ASSUMES)


# ------------------------------------------------------------------------------
# figures of a parameter set
# ------------------------------------------------------------------------------
def figures(params, codes=None, plot=None, run=None):
    """The model's eye figures for a parameter set: at `codes` (default: the model's optimum)
    and the model's worst TX phase for them.  Writes the bathtub to `plot` when given."""
    m = LM.LaneModel(params, noise_v=0.0)
    if codes is None:
        o = m.optimum()
        codes = {k: o[k] for k in ("pu", "pd", "trim", "ref", "delay")}
    e = model_eye(m, codes)
    if plot:
        try:
            from . import plots
        except ImportError:
            import plots
        plots.bathtub(e, plot, run or params["run"])
    return dict(model_eye_width_ui=e["width_ui"], model_eye_height_mv=e["height_v"] * 1e3,
                model_tx_phase_ps=e["tx_phase_s"] * 1e12, worst_slicer=e["worst_slicer"], codes=codes,
                assumes=ASSUMES)


if __name__ == "__main__":
    import argparse
    import json
    ap = argparse.ArgumentParser(description="statistical eye of the model at 1e-12")
    ap.add_argument("params", nargs="*", help="parameter files (default: the three stated sets)")
    ap.add_argument("--plot", default=None, help="bathtub PNG (one set only)")
    a = ap.parse_args()
    try:
        from .stated import stated_params
    except ImportError:
        from stated import stated_params
    sets = [(f, P.load(f)) for f in a.params] or [(k, stated_params(k)) for k in ("slow", "typical", "fast")]
    if a.plot and len(sets) != 1:
        raise SystemExit("stateye: --plot takes one parameter set")
    for name, prm in sets:
        r = figures(prm, plot=a.plot)
        print(f"* {name}: {prm['run']}")
        print(f"* model estimate at 1e-12, {RJ_S * 1e12:g} ps rms jitter, {NOISE_V * 1e3:g} mV rms noise; assumes {ASSUMES}")
        for k in ("model_eye_width_ui", "model_eye_height_mv", "model_tx_phase_ps", "worst_slicer"):
            print(f"{k} = {r[k]:.6g}")
        print(f"codes = {json.dumps(r['codes'])}")
