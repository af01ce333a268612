# ==============================================================================
# lane_model.py  the lane at the summing node, slicers and ZQ comparator
# ==============================================================================
import math

import numpy as np

try:
    from . import params as P
except ImportError:                     # run as a script
    import params as P

UI = P.UI
NOISE_V = 3e-3              # rms at the slicer input, the specification's statistical eye
TAU_SUM = 60e-12            # s, sum's RC (1 kohm x 60 fF): how the own bit's DC part settles
TRAIN_WORD = 0x0F35         # far training word; its 16 rotations all differ (rotations_differ)
PRBS_SEED = 0x7F
OWN_LAG = 32                # bits: a TX word reaches the line two words after rx_word is given it
FAR_MODES = ("prbs", "word", "high", "low")


_BIT16 = np.arange(16)
_K16 = _BIT16 % 4
_GRP16 = _BIT16 // 4
_POW16 = 1 << _BIT16


def _weights(s, final):
    """Bit weights of a step sampled at i*UI after bits n0 - i: bit n0 - i weighs s_i - s_(i-1),
    the settled bit n0 - L weighs final - s_(L-1); rows per slicer."""
    w = np.diff(s, axis=1, prepend=0.0)
    return np.concatenate([w, final - s[:, -1:]], axis=1)


class ModelError(ValueError):
    """A model input that is missing, out of range or garbled."""


# ------------------------------------------------------------------------------
# words and PRBS7
# ------------------------------------------------------------------------------
def rotate16(w, r):
    r %= 16
    return ((w >> r) | (w << (16 - r))) & 0xFFFF


def rotations_differ(w):
    return len({rotate16(w, r) for r in range(16)}) == 16


class Prbs7:
    """x^7 + x^6 + 1, one bit a step (benches/measure.py's prbs7)."""

    def __init__(self, seed=PRBS_SEED):
        if not seed & 0x7F:
            raise ModelError("PRBS7 seed must be non-zero")
        self.state = seed & 0x7F

    def bit(self):
        b = ((self.state >> 6) ^ (self.state >> 5)) & 1
        self.state = ((self.state << 1) | b) & 0x7F
        return b

    def bits(self, n):
        return np.array([self.bit() for _ in range(n)], dtype=np.int8)


def check_codes(codes, keys=("pu", "pd", "trim", "ref", "delay")):
    """codes: dict(pu, pd, trim, ref=[4], delay), those in keys present and in range; returns it."""
    if not isinstance(codes, dict):
        raise ModelError("codes: not a dict")
    for k, top in (("pu", P.N_CODE), ("pd", P.N_CODE), ("trim", P.N_TRIM), ("delay", P.N_DELAY)):
        if k not in keys:
            continue
        v = codes.get(k)
        if isinstance(v, bool) or not isinstance(v, (int, np.integer)) or not 0 <= v < top:
            raise ModelError(f"codes.{k}: {v!r} is not a code 0..{top - 1}")
    if "ref" not in keys:
        return codes
    ref = codes.get("ref")
    if not isinstance(ref, (list, tuple)) or len(ref) != P.N_SLICER:
        raise ModelError("codes.ref: four reference codes expected")
    for v in ref:
        if isinstance(v, bool) or not isinstance(v, (int, np.integer)) or not 0 <= v < P.N_CODE:
            raise ModelError(f"codes.ref: {v!r} is not a code 0..{P.N_CODE - 1}")
    return codes


# ------------------------------------------------------------------------------
# DC: driver, line, replica, rep_line and hybrid
# ------------------------------------------------------------------------------
def dc_sum(p, own, far, pu, pd, trim, r_scale=1.0):
    """sum at DC for own bit `own` and far level `far` (0/1): nodal solution of pad, rep, sum.

      pad:  own driver (r_pu to vdd or r_pd to 0), line + far source to far*vdd, R_p to sum
      rep:  complement (r_rep_pd to 0 or r_rep_pu to vdd), rep_line to vdd, R_r to sum
      sum:  R_p and R_r only
    """
    vdd = p["vdd"]
    g_d = 1 / (r_scale * (p["r_pu_ohm"][pu] if own else p["r_pd_ohm"][pd]))
    g_rd = 1 / (r_scale * (p["r_rep_pd_ohm"][pd] if own else p["r_rep_pu_ohm"][pu]))
    g_l = 1 / (p["r_line_dc_ohm"] + P.R_FAR)
    g_rl = 1 / (p["r_fit_dc_ohm"] + r_scale / (p["g_leg_s"][pu] + p["g_trim_s"][trim]))
    g_p, g_r = 1 / p["r_p_ohm"], 1 / p["r_r_ohm"]
    v_d, v_rd = vdd * own, vdd * (1 - own)
    y = np.array([[g_d + g_l + g_p, 0.0,               -g_p],
                  [0.0,             g_rd + g_rl + g_r, -g_r],
                  [-g_p,            -g_r,              g_p + g_r]])
    i = np.array([g_d * v_d + g_l * vdd * far, g_rd * v_rd + g_rl * vdd, 0.0])
    return float(np.linalg.solve(y, i)[2])


def dc_terms(p, pu, pd, trim, r_scale=1.0):
    """sum = v00 + a*own + b*far + c*own*far at DC."""
    v = {(o, f): dc_sum(p, o, f, pu, pd, trim, r_scale) for o in (0, 1) for f in (0, 1)}
    return v[0, 0], v[1, 0] - v[0, 0], v[0, 1] - v[0, 0], v[1, 1] - v[1, 0] - v[0, 1] + v[0, 0]


# ------------------------------------------------------------------------------
# steps: far normalised to 1, own DC part normalised to 1, four own glitches settling to 0
# ------------------------------------------------------------------------------
def own_arrival(t, own):
    """When the own edge reaches sum: the residue's first crossing of a fifth of its peak."""
    peak = np.abs(own).max()
    if peak == 0:
        raise ModelError("own_rise_lo_v: no own edge at sum (all zero)")
    return float(t[np.argmax(np.abs(own) >= 0.2 * peak)])


RISE, FALL = 0, 1                       # glitch[direction][far level]


class Steps:
    """far: the far step's shape; own_dc: the own DC part's shape (60 ps RC after t_own);
    glitch[d][f]: own step of direction d (RISE, FALL) with the far end at f (0 low, 1 high),
    less its final value times own_dc, so that it settles to 0 V."""

    def __init__(self, p):
        self.dt = p["step_dt_s"]
        far = np.asarray(p["far_step_v"], float)
        self.t = np.arange(far.size) * self.dt
        self.far = far / far[-1]
        self.t_far = float(self.t[np.argmax(self.far >= 0.5)])      # far edge's 50 % at sum
        own = {(d, f): np.asarray(p[f"own_{dn}_{fn}_v"], float)
               for d, dn in ((RISE, "rise"), (FALL, "fall")) for f, fn in ((0, "lo"), (1, "hi"))}
        self.t_own = own_arrival(self.t, own[RISE, 0])
        self.own_dc = np.where(self.t > self.t_own, 1 - np.exp(-(self.t - self.t_own) / TAU_SUM), 0.0)
        self.glitch = np.array([[own[d, f] - own[d, f][-1] * self.own_dc for f in (0, 1)] for d in (RISE, FALL)])
        self.n_cur = int(math.ceil(self.t[-1] / UI)) + 1

    def at(self, name, tau):
        """A step at tau (s): 0 before 0, its last value after its end."""
        s = getattr(self, name)
        return np.interp(tau, self.t, s, left=0.0, right=s[-1])

    def glitch_at(self, d, f, tau):
        """glitch[d][f] at tau: 0 before 0 and after its end."""
        return np.interp(tau, self.t, self.glitch[d][f], left=0.0, right=0.0)

    def far_lag(self, t0_own, t0_far):
        """Own bit m meets far bit m + far_lag at the pad: the far bit whose edge has passed
        (its 50 % at sum) when the own edge of bit m reaches sum (t_own)."""
        return int(math.floor((t0_own - t0_far + self.t_own - self.t_far) / UI + 1e-9))


def launches(steps, times, t0, bits, pre):
    """The bits whose launches reach each time: the slot n0 of each time, the last n_cur
    launches n before it, the time since each (tau) and the bit of a launch, b(n)."""
    times = np.asarray(times, float)
    bits = np.asarray(bits, float)
    n0 = np.floor((times - t0) / UI).astype(int)
    n = n0[:, None] - np.arange(steps.n_cur)[None, :]
    tau = times[:, None] - t0 - n * UI

    def b(idx):
        return np.where(idx < 0, pre, bits[np.clip(idx, 0, bits.size - 1)])

    return n0, n, tau, b


def superpose(steps, names, times, t0, bits, pre):
    """For each step: pre*final + sum_n (b_n - b_(n-1)) step(T - t0 - n*UI), bit n launched at t0 + n*UI.

    bits: 0/1 array for n >= 0; bits before 0 are `pre`, after the last the last bit holds.
    Returns {name: array over times}.
    """
    n0, n, tau, b = launches(steps, times, t0, bits, pre)
    delta = b(n) - b(n - 1)
    base = b(n0 - steps.n_cur)
    out = {}
    for name in names:
        fin = getattr(steps, name)[-1]
        out[name] = base * fin + np.sum(delta * steps.at(name, tau), axis=1)
    return out


def glitch_sum(steps, tau, delta, far):
    """sum_i of glitch[rise or fall][far_i](tau_i) over the transitions delta_i = +1 or -1 (0: none)."""
    g = 0.0
    for d, sel in ((RISE, delta > 0), (FALL, delta < 0)):
        for f in (0, 1):
            g = g + np.where(sel & (far == f), steps.glitch_at(d, f, tau), 0.0)
    return g.sum(axis=-1)


def own_glitch(steps, times, t0, bits, pre, far_of):
    """G(T): each own transition's glitch, by its direction and far_of(n), the far level at its edge
    (bits and launches as in superpose)."""
    _, n, tau, b = launches(steps, times, t0, bits, pre)
    return glitch_sum(steps, tau, b(n) - b(n - 1), far_of(n))


# ------------------------------------------------------------------------------
# the model
# ------------------------------------------------------------------------------
class LaneModel:
    def __init__(self, params, seed=1, rotation=0, noise_v=NOISE_V):
        self.p = P.validate(params)
        self.steps = Steps(self.p)
        self.r_scale = 1.0          # on-chip rsil legs against the parameter set (drift, R4)
        self.far_phase_s = 0.0      # clock path against far data: later samples for positive
        self.tx_phase_s = 0.0       # near bit m launched at tx_phase_s + m*UI
        self.noise_v = noise_v
        self.rotation = int(rotation) % 16
        self.rng = np.random.default_rng(seed)
        self._far = np.zeros(4096)
        self._n_far = 0
        self._own = np.zeros(4096)
        self._n_own = 0
        self._n_dec = 0
        self._prbs = Prbs7()
        self._cache = {}
        self._t_unwrapped = self._unwrap(self.p["t_sample_s"])

    # ---- sampling instants ---------------------------------------------------
    @staticmethod
    def _unwrap(ts):
        """t_sample_s made continuous across codes (delay grows) and slicers (k*UI apart)."""
        per = 4 * UI
        t = np.array(ts, float)
        out = np.empty_like(t)
        out[0, 0] = t[0, 0]
        for c in range(1, t.shape[0]):
            out[c, 0] = out[c - 1, 0] + (t[c, 0] - t[c - 1, 0]) % per
        for k in range(1, t.shape[1]):
            out[:, k] = out[:, 0] + (t[:, k] - t[:, 0]) % per
        return out

    def instants(self, delay):
        """Slicer k's sampling instant in group 0 at this delay code, far phase included."""
        return self._t_unwrapped[delay] + self.far_phase_s

    # ---- DC and thresholds ------------------------------------------------------------
    def dc(self, codes):
        return dc_terms(self.p, codes["pu"], codes["pd"], codes["trim"], self.r_scale)

    def thresholds(self, codes):
        """Slicer k decides 1 when v_sum + noise > vref[ref_k] - offset_k."""
        return np.array([self.p["vref_v"][r] - o for r, o in zip(codes["ref"], self.p["slicer_offset_v"])])

    # ---- ZQ ---------------------------------------------------------------------------
    def zq_compare(self, target, pu, pd, swap):
        """The ZQ comparator: 1 when its input is above VDD/2 (swap=0), below it (swap=1)."""
        for name, v in (("pu", pu), ("pd", pd)):
            if isinstance(v, bool) or not isinstance(v, (int, np.integer)) or not 0 <= v < P.N_CODE:
                raise ModelError(f"zq_compare: {name} {v!r} is not a code")
        if swap not in (0, 1):
            raise ModelError(f"zq_compare: swap {swap!r} is not 0 or 1")
        vdd, rb = self.p["vdd"], self.p["r_bench_ohm"]
        r_pu = self.r_scale * self.p["r_zq_pu_ohm"][pu]
        r_pd = self.r_scale * self.p["r_zq_pd_ohm"][pd]
        if target == "pu":
            v = vdd * rb / (rb + r_pu)
        elif target == "pd":
            v = vdd * r_pd / (r_pu + r_pd)
        else:
            raise ModelError(f"zq_compare: target {target!r} is not 'pu' or 'pd'")
        d = v - vdd / 2 + self.rng.normal(0.0, self.noise_v) if self.noise_v else v - vdd / 2
        off = self.p["zq_offset_v"]
        return int(d + off > 0) if swap == 0 else int(-d + off > 0)

    # ---- per-codes precompute for rx_word ------------------------------------------------
    def _prep(self, codes):
        key = (codes["pu"], codes["pd"], codes["trim"], tuple(codes["ref"]), codes["delay"],
               self.r_scale, self.far_phase_s, self.tx_phase_s)
        hit = self._cache.get(key)
        if hit is not None:
            return hit
        if len(self._cache) > 4096:
            self._cache.clear()
        st = self.steps
        L = st.n_cur
        tk = self.instants(codes["delay"])
        nf = np.floor(tk / UI).astype(int)
        no = np.floor((tk - self.tx_phase_s) / UI).astype(int)
        i = np.arange(L)
        tau_f = (tk - nf * UI)[:, None] + i[None, :] * UI
        tau_o = (tk - self.tx_phase_s - no * UI)[:, None] + i[None, :] * UI
        v00, a, b, c = self.dc(codes)
        # per decision of a word (slicer i % 4, group i // 4): bit indices relative to the word's start
        nf16 = nf[_K16] + 4 * _GRP16
        no16 = no[_K16] + 4 * _GRP16 - OWN_LAG
        win = np.arange(L + 1)
        lag = OWN_LAG + st.far_lag(self.tx_phase_s, 0.0)   # own stream index -> far index at its edge
        prep = dict(far_idx=nf16[:, None] - win, own_idx=no16[:, None] - win, lag=lag,
                    nf_last=int(max(nf16.max(), no16.max() + lag)), no_last=int(no16.max()),
                    w_far=_weights(st.at("far", tau_f), 1.0)[_K16],
                    w_own=_weights(st.at("own_dc", tau_o), 1.0)[_K16],
                    w_glitch=np.array([[st.glitch_at(d, f, tau_o)[_K16] for f in (0, 1)] for d in (RISE, FALL)]),
                    dc=(v00, a, b, c), thr=self.thresholds(codes)[_K16], L=L)
        self._cache[key] = prep
        return prep

    # ---- streams ---------------------------------------------------------------------------
    def _far_bit(self, n, mode):
        if mode == "prbs":
            return self._prbs.bit()
        if mode == "word":
            return (TRAIN_WORD >> ((n + self.rotation) % 16)) & 1
        return 1 if mode == "high" else 0

    @staticmethod
    def _grow(buf, need):
        if need <= buf.size:
            return buf
        out = np.zeros(max(need, 2 * buf.size))
        out[:buf.size] = buf
        return out

    def rx_word(self, codes, far_mode, tx_word):
        """16 decisions (bit 0 earliest, bit i by slicer i mod 4); the streams run on across calls."""
        if far_mode not in FAR_MODES:
            raise ModelError(f"rx_word: far_mode {far_mode!r} is not one of {', '.join(FAR_MODES)}")
        if isinstance(tx_word, bool) or not isinstance(tx_word, (int, np.integer)) or not 0 <= tx_word < 1 << 16:
            raise ModelError(f"rx_word: tx_word {tx_word!r} is not a 16-bit word")
        pr = self._prep(check_codes(codes))
        pad = pr["L"] + 1
        # own bits of this word, after `pad` zeros of history
        if pad + self._n_own + 16 > self._own.size:
            self._own = self._grow(self._own, pad + self._n_own + 16)
        self._own[pad + self._n_own:pad + self._n_own + 16] = (tx_word >> _BIT16) & 1
        self._n_own += 16
        # decisions j = 16w + i: slicer i % 4, group j // 4; windows of L + 1 bits, newest first
        shift = self._n_dec + pad
        need = pr["nf_last"] + shift + 1 - pad
        if need > self._n_far:
            if pad + need > self._far.size:
                self._far = self._grow(self._far, pad + need)
            for n in range(self._n_far, need):
                self._far[pad + n] = self._far_bit(n, far_mode)
            self._n_far = need
        if pr["no_last"] + shift >= pad + self._n_own:
            raise ModelError("rx_word: the own stream lags the decisions (OWN_LAG too small)")
        # index 0 of either buffer is history (0): instants before a stream's start read it
        fw = self._far[np.maximum(pr["far_idx"] + shift, 0)]
        ow = self._own[np.maximum(pr["own_idx"] + shift, 0)]
        f_hat = (fw * pr["w_far"]).sum(axis=1)
        o_hat = (ow * pr["w_own"]).sum(axis=1)
        # each own transition's glitch by its direction and the far level at its edge
        delta = ow[:, :-1] - ow[:, 1:]
        fl = self._far[np.maximum(pr["own_idx"][:, :-1] + pr["lag"] + shift, 0)]
        w = pr["w_glitch"]
        g_hat = (np.where(delta > 0, np.where(fl > 0, w[RISE][1], w[RISE][0]), 0.0)
                 + np.where(delta < 0, np.where(fl > 0, w[FALL][1], w[FALL][0]), 0.0)).sum(axis=1)
        v00, a, b, c = pr["dc"]
        v = v00 + a * o_hat + b * f_hat + c * o_hat * f_hat + g_hat
        if self.noise_v:
            v += self.rng.normal(0.0, self.noise_v, 16)
        self._n_dec += 16
        return int(np.dot(v > pr["thr"], _POW16))

    # ---- the sum at given instants ---------------------------------------------------------
    def sum_at(self, times_s, far_bits, near_bits, codes, tx_phase_s, t_far0_s):
        """sum (V) at absolute instants: far bit n from t_far0_s + n*UI at the far source, near bit m
        launched at tx_phase_s + m*UI; each stream holds its first bit before it and its last after it."""
        far_bits, near_bits = np.asarray(far_bits), np.asarray(near_bits)
        for name, b in (("far_bits", far_bits), ("near_bits", near_bits)):
            if b.ndim != 1 or b.size == 0 or not np.isin(b, (0, 1)).all():
                raise ModelError(f"sum_at: {name} must be a non-empty 0/1 sequence")
        times = np.asarray(times_s, float)
        if times.ndim != 1 or times.size == 0 or not np.all(np.isfinite(times)):
            raise ModelError("sum_at: times must be a non-empty finite sequence")
        check_codes(codes, ("pu", "pd", "trim"))
        v00, a, b, c = dc_terms(self.p, codes["pu"], codes["pd"], codes["trim"], self.r_scale)
        f = superpose(self.steps, ("far",), times, t_far0_s, far_bits, far_bits[0])["far"]
        o = superpose(self.steps, ("own_dc",), times, tx_phase_s, near_bits, near_bits[0])["own_dc"]
        g = own_glitch(self.steps, times, tx_phase_s, near_bits, near_bits[0],
                       self.far_at_own(far_bits, tx_phase_s, t_far0_s))
        return v00 + a * o + b * f + c * o * f + g

    def far_at_own(self, far_bits, tx_phase_s, t_far0_s):
        """Own bit index -> the far level at its edge (far_bits held before and after)."""
        far_bits = np.asarray(far_bits)
        lag = self.steps.far_lag(tx_phase_s, t_far0_s)
        return lambda n: far_bits[np.clip(n + lag, 0, far_bits.size - 1)]

    # ---- own-echo residue and the worst TX phase --------------------------------------------
    def own_levels(self, codes, frac, far, bits):
        """The own contribution (V) at instants frac + i*UI after the launches of the newest bits of
        each window, far end parked at `far`: windows (S, L + 1) of own bits, newest first; (F, S)."""
        st = self.steps
        v00, a, b, c = self.dc(codes)
        L = st.n_cur
        tau = np.asarray(frac)[:, None] + np.arange(L)[None, :] * UI          # (F, L)
        delta = bits[:, :-1] - bits[:, 1:]                                     # (S, L)
        o = st.at("own_dc", tau) @ delta.T + bits[:, L][None, :] * st.own_dc[-1]    # (F, S)
        g = np.zeros_like(o)
        for d, sel in ((RISE, delta > 0), (FALL, delta < 0)):
            g += st.glitch_at(d, far, tau) @ sel.T.astype(float)
        return (a + c * far) * o + g

    def echo_residues(self, codes, frac):
        """Half the spread of the own contribution over periodic PRBS7 own data, by launch-to-instant
        fraction of a UI, far end parked low and high: (2, len(frac))."""
        L = self.steps.n_cur
        bits = Prbs7().bits(127).astype(float)
        win = np.array([np.roll(bits, -s)[:L + 1][::-1] for s in range(127)])   # (127, L + 1): bit n - i
        out = []
        for far in (0, 1):
            v = self.own_levels(codes, frac, far, win)
            out.append(0.5 * (v.max(axis=1) - v.min(axis=1)))
        return np.array(out)

    def echo_residue(self, codes, frac):
        """The worse of far parked low and high (echo_residues)."""
        return self.echo_residues(codes, frac).max(axis=0)

    def echo_at_phase(self, codes, tx_phase_s, n_frac=417):
        """The own-echo residue at the sampling instants at this TX phase, worst slicer: (far low, far high)."""
        frac = np.arange(n_frac) * UI / n_frac
        res = self.echo_residues(codes, frac)
        tk = self.instants(codes["delay"])
        return tuple(max(np.interp((t - tx_phase_s) % UI, frac, r, period=UI) for t in tk) for r in res)

    def worst_tx_phase(self, codes, n_phase=417):
        """The near TX phase in [0, UI) with the largest own-echo residue at the sampling instants."""
        check_codes(codes)
        frac = np.arange(n_phase) * UI / n_phase
        res = self.echo_residue(codes, frac)                       # by fraction
        tk = self.instants(codes["delay"])
        worst = np.array([max(np.interp((t - ph) % UI, frac, res, period=UI) for t in tk) for ph in frac])
        return float(pick_worst(frac, worst))

    # ---- the optimum by a full sweep --------------------------------------------------------
    def optimum(self):
        """Codes an ideal calibration and training would reach, noise-free, and the smallest margin."""
        p, rs = self.p, self.r_scale
        rb = p["r_bench_ohm"]
        pu = int(np.argmin(np.abs(rs * np.array(p["r_zq_pu_ohm"]) - rb)))
        pd = int(np.argmin(np.abs(np.array(p["r_zq_pd_ohm"]) - p["r_zq_pu_ohm"][pu])))
        trim = int(np.argmin([echo_dc(dc_terms(p, pu, pd, t, rs)) for t in range(P.N_TRIM)]))
        best = None
        for d in range(P.N_DELAY):
            codes = dict(pu=pu, pd=pd, trim=trim, ref=[0] * 4, delay=d)
            ones, zeros = self.levels(codes)
            refs, margins = [], []
            for k in range(P.N_SLICER):
                hi = ones[k].min() + p["slicer_offset_v"][k]
                lo = zeros[k].max() + p["slicer_offset_v"][k]
                vref = np.array(p["vref_v"])
                m = np.minimum(hi - vref, vref - lo)
                refs.append(int(np.argmax(m)))
                margins.append(float(m.max()))
            if best is None or min(margins) > best[2]:
                best = (d, refs, min(margins))
        d, refs, m = best
        return dict(pu=pu, pd=pd, trim=trim, ref=refs, delay=d, margin_mv=m * 1e3)

    def levels(self, codes, n_groups=127):
        """sum at each slicer's instants over periodic far PRBS7 and own PRBS7 (seed 0x2D) at
        tx_phase_s, labelled by the far bit of the largest cursor: (ones[k], zeros[k])."""
        st = self.steps
        tk = self.instants(codes["delay"])
        L = st.n_cur
        n = 4 * n_groups + 2 * L + 16
        far = np.tile(Prbs7().bits(127), n // 127 + 2)[:n]
        own = np.tile(Prbs7(0x2D).bits(127), n // 127 + 2)[:n]
        t0 = 2 * L * UI
        ones, zeros = [], []
        for k in range(P.N_SLICER):
            T = t0 + tk[k] + 4 * UI * np.arange(n_groups)
            v = self.sum_at(T, far, own, codes, self.tx_phase_s, 0.0)
            frac = tk[k] - np.floor(tk[k] / UI) * UI
            cur = st.at("far", frac + np.arange(L) * UI) - st.at("far", frac + (np.arange(L) - 1) * UI)
            lab = far[np.floor(T / UI).astype(int) - int(np.argmax(cur))]
            if lab.min() == lab.max():
                raise ModelError("levels: one label only")
            ones.append(v[lab == 1])
            zeros.append(v[lab == 0])
        return ones, zeros


# ------------------------------------------------------------------------------
# helpers the benches share
# ------------------------------------------------------------------------------
def echo_dc(terms):
    """Own-echo DC at sum, worst of far parked low and high, from dc_terms."""
    v00, a, b, c = terms
    return max(abs(a), abs(a + c))


def pick_worst(phases, residues):
    """The phase of the largest residue (the first of equals)."""
    phases, residues = np.asarray(phases, float), np.asarray(residues, float)
    if phases.shape != residues.shape or phases.size == 0 or not np.all(np.isfinite(residues)):
        raise ModelError("pick_worst: one finite residue per phase expected")
    return phases[int(np.argmax(residues))]


def eye_height(samples, labels):
    """Smallest 1 less largest 0 (benches/measure.py's eye() at the instants); labels < 0 are left out."""
    v = np.asarray(samples, float)
    lab = np.asarray(labels)
    if v.shape != lab.shape or v.ndim != 1:
        raise ModelError("eye_height: one label per sample")
    if not np.all(np.isfinite(v)):
        raise ModelError("eye_height: a sample is not finite")
    if not np.isin(lab, (-1, 0, 1)).all():
        raise ModelError("eye_height: labels must be 0, 1 or -1 (left out)")
    if np.count_nonzero(lab == 1) < 2 or np.count_nonzero(lab == 0) < 2:
        raise ModelError("eye_height: needs at least two ones and two zeros")
    return float(v[lab == 1].min() - v[lab == 0].max())
