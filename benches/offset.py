# ==============================================================================
# offset.py  reference search and residual decision offset, one sample
# ==============================================================================
import argparse
import os
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

ROOT = spice.ROOT
UI = 1.0 / 2.4e9
PERIOD = 4 * UI             # one slicer's clock period
N_SLICERS = 4
N_CODES = 64
START_CODE = 32             # every search starts here (the logic's reset value)
N_DECISIONS = 8             # decisions read for one step of the search
REVERSALS = 6               # a search stops after this many direction reversals
MAX_STEPS = 100             # a search that has not stopped by then did not finish
T_CK = 0.2e-9               # slicer 0's phase crosses 50 % here (offset.sp's Vp0)
T_BUF = 165e-12             # 1 kohm source and ckbuf to the slicer clock (tt): levels centre on it
READ_AFTER = 2 * UI         # q is read this long after its clock's rising 50 % crossing
EDGE = 40e-12               # pad source's step between two decisions' levels
I_TEST = 0.3e-3             # test current into the pad for the Thevenin impedance
RESOLUTION = 1.0e-3         # bracket of each edge at the check (their mean: 0.5 mV), V at sum
RES_PARKED = 3e-3           # bracket of each edge at the parked levels (their mean: 1.5 mV), V at sum
SPAN_PARKED = 36e-3         # first scan about a parked level, V at sum
SPAN_CHECK = 8e-3           # scan about the predicted threshold, V at sum
N_PARKED = 6                # levels a slicer and scan at a parked level
N_CHECK = 9                 # levels a slicer and scan at the centre codes
MAX_SCANS = 8               # scans for one set of thresholds
SPREAD = 4e-3               # decisions that disagree with a threshold lie this near it, V at sum


class OffsetError(RuntimeError):
    """A search or a threshold that could not be found."""


# ------------------------------------------------------------------------------
# sign-sign search, all slicers at once
# ------------------------------------------------------------------------------
def sign_sign(decide, n_slicers=N_SLICERS, start=START_CODE, n_dec=N_DECISIONS,
              reversals=REVERSALS, max_steps=MAX_STEPS, n_codes=N_CODES):
    """Each slicer's code after `reversals` direction reversals, and the steps taken.

    decide(codes) returns each slicer's count of ones in n_dec decisions at
    those codes.  More ones than zeros: code + 1; fewer: code - 1; equal: hold.
    A search stops at the code where its last reversal is seen (as lane_seq);
    a move past code 0 or 63 fails.  A slicer that has stopped keeps its code.
    """
    codes = [start] * n_slicers
    last = [0] * n_slicers
    flips = [0] * n_slicers
    done = [False] * n_slicers
    for step in range(1, max_steps + 1):
        ones = list(decide(list(codes)))
        if len(ones) != n_slicers:
            raise OffsetError(f"search: {len(ones)} counts for {n_slicers} slicers")
        for k in range(n_slicers):
            if done[k]:
                continue
            n1 = ones[k]
            if not (0 <= n1 <= n_dec) or int(n1) != n1:
                raise OffsetError(f"search: slicer {k} count {n1!r} is not 0..{n_dec}")
            move = (2 * n1 > n_dec) - (2 * n1 < n_dec)
            if move == 0:
                continue
            if last[k] and move != last[k]:
                flips[k] += 1
                if flips[k] == reversals:
                    done[k] = True                       # the last reversal is seen, not taken
                    continue
            if not 0 <= codes[k] + move < n_codes:
                raise OffsetError(f"search: slicer {k} runs out of codes at {codes[k]}")
            last[k] = move
            codes[k] += move
        if all(done):
            return codes, step
    stuck = [k for k in range(n_slicers) if not done[k]]
    raise OffsetError(f"search: slicers {stuck} did not stop within {max_steps} steps (codes {codes})")


def centre_code(hi, lo):
    """The logic's rounded mean of the two trip codes."""
    return (hi + lo + 1) // 2


# ------------------------------------------------------------------------------
# threshold from decisions at rising sum levels
# ------------------------------------------------------------------------------
def threshold(levels, decisions, spread=SPREAD):
    """The sum level at which decisions turn from 0 to 1 as the level rises.

    The split that disagrees with the fewest decisions; the threshold is the
    midpoint of the two levels either side of it.  Fails when the scan does not
    cross the threshold or when a decision that disagrees lies further than
    spread from it.
    """
    x = np.asarray(levels, dtype=float)
    d = np.asarray(decisions)
    if x.ndim != 1 or d.shape != x.shape or x.size < 2:
        raise OffsetError("threshold: levels and decisions must be equal 1-D arrays of 2 or more")
    if not np.all(np.isfinite(x)) or np.any(np.diff(x) <= 0):
        raise OffsetError("threshold: the levels must be finite and rising")
    if not np.all((d == 0) | (d == 1)):
        raise OffsetError("threshold: decisions must be 0 or 1")
    d = d.astype(int)
    ones_before = np.concatenate([[0], np.cumsum(d)])
    zeros_after = np.concatenate([np.cumsum((1 - d)[::-1])[::-1], [0]])
    wrong = ones_before + zeros_after
    i = int(np.argmin(wrong))
    if i == 0 or i == x.size:
        raise OffsetError("threshold: the levels do not cross the threshold")
    t = 0.5 * (x[i - 1] + x[i])
    bad = np.concatenate([x[:i][d[:i] == 1], x[i:][d[i:] == 0]])
    if bad.size and np.max(np.abs(bad - t)) > spread:
        raise OffsetError(f"threshold: a decision {np.max(np.abs(bad - t)) * 1e3:.2f} mV from the threshold "
                          f"disagrees with it")
    return t


def worst(values):
    """The value of largest magnitude, with its index."""
    v = np.asarray(values, dtype=float)
    if v.size == 0 or not np.all(np.isfinite(v)):
        raise OffsetError("worst: no values, or a value that is not finite")
    i = int(np.argmax(np.abs(v)))
    return float(v[i]), i


# ------------------------------------------------------------------------------
# codes
# ------------------------------------------------------------------------------
def load_codes(corner, path=ROOT / "codes" / "nominal.toml"):
    """The driver and trim codes the bench holds."""
    path = Path(path)
    if not path.exists():
        raise OffsetError(f"no codes file {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as e:
        raise OffsetError(f"{path}: {e}") from e
    key = corner if corner in data else "tt_1v20_25c"
    if key not in data:
        raise OffsetError(f"no codes for {corner} in {path}")
    c = data[key]
    for name, top in (("pu", 63), ("pd", 63), ("trim", 31)):
        if not isinstance(c.get(name), int) or not 0 <= c[name] <= top:
            raise OffsetError(f"{path} [{key}]: {name} is not a code 0..{top}")
    return c, key


def bits(value, n):
    return [(int(value) >> i) & 1 for i in range(n)]


# ------------------------------------------------------------------------------
# pad source: one level a decision, slicer k's decisions 1 UI after slicer k-1's
# ------------------------------------------------------------------------------
def clock_time(k, n):
    """Nominal rising 50 % crossing of slicer k's clock, decision n (0 first)."""
    return T_CK + k * UI + n * PERIOD + T_BUF


def pad_pwl(pad_levels):
    """PWL points (t, v) holding pad_levels[k][n] for 1 UI about slicer k's clock n."""
    n_dec = len(pad_levels[0])
    if any(len(p) != n_dec for p in pad_levels) or len(pad_levels) != N_SLICERS:
        raise OffsetError("pad levels: every slicer needs the same count of decisions")
    pts = [(0.0, pad_levels[0][0])]
    for n in range(n_dec):
        for k in range(N_SLICERS):
            t0 = clock_time(k, n) - UI / 2
            pts += [(t0, pts[-1][1]), (t0 + EDGE, pad_levels[k][n])]
    return pts


def t_end(n_dec):
    return clock_time(N_SLICERS - 1, n_dec - 1) + READ_AFTER + 0.1e-9


def read_decisions(w, vdd, n_dec):
    """Each slicer's n_dec decisions, read READ_AFTER past its clock's rising 50 % crossings."""
    for name in ["time", "v(sum)"] + [f"v({s}{k})" for s in ("sck", "q") for k in range(N_SLICERS)]:
        if name not in w:
            raise OffsetError(f"run: the waveform {name} was not written")
    t = w["time"]
    dec = []
    for k in range(N_SLICERS):
        ck = w[f"v(sck{k})"]
        up = np.nonzero((ck[:-1] < vdd / 2) & (ck[1:] >= vdd / 2))[0]
        if up.size < n_dec:
            raise OffsetError(f"run: slicer {k}'s clock rose {up.size} times, not {n_dec}")
        row = []
        for n, i in enumerate(up[:n_dec]):
            t50 = t[i] + (vdd / 2 - ck[i]) * (t[i + 1] - t[i]) / (ck[i + 1] - ck[i])
            if abs(t50 - clock_time(k, n)) > UI / 4:
                raise OffsetError(f"run: slicer {k}'s clock {n} at {t50 * 1e12:.0f} ps, "
                                  f"not within UI/4 of its level's centre")
            if t50 + READ_AFTER > t[-1]:
                raise OffsetError(f"run: slicer {k}'s decision {n} is read after the run's end")
            q = float(np.interp(t50 + READ_AFTER, t, w[f"v(q{k})"]))
            if 0.3 * vdd < q < 0.7 * vdd:
                raise OffsetError(f"run: slicer {k} undecided ({q:.3f} V) {READ_AFTER * 1e12:.0f} ps after its clock")
            row.append(int(q > vdd / 2))
        dec.append(row)
    return dec


# ------------------------------------------------------------------------------
# one ngspice session: one mismatch sample
# ------------------------------------------------------------------------------
class Bench:
    """offset.sp in one ngspice session, driven through its command pipe."""

    def __init__(self, work, vdd, nominal, padnet=False):
        self.work, self.vdd, self.n = Path(work), vdd, 0
        self.name = "offset_pad" if padnet else "offset"
        deck = (ROOT / "benches" / "offset.sp").read_text()
        if padnet:
            if deck.count(".param padnet=0") != 1:
                raise OffsetError("offset.sp: no '.param padnet=0' line")
            deck = deck.replace(".param padnet=0", ".param padnet=1")
        (self.work / f"{self.name}.sp").write_text(deck)
        (self.work / f"{self.name}_trace.txt").write_text("")
        self.err = open(self.work / f"{self.name}.err", "w")
        self.log = open(self.work / f"{self.name}.log", "w")
        try:
            self.p = subprocess.Popen(["ngspice", "-p", f"{self.name}.sp"], cwd=self.work, text=True, bufsize=1,
                                      stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=self.err)
        except FileNotFoundError as e:
            raise spice.SimError("ngspice is not installed") from e
        ties = {}
        pu, pd, trim = bits(nominal["pu"], 6), bits(nominal["pd"], 6), bits(nominal["trim"], 5)
        if padnet:
            for i in range(7):
                ties[f"vgp{i}"] = 1                              # pad's pull-ups off
                ties[f"vgn{i}"] = pd[i] if i < 6 else 1          # pad's pull-downs at the code
        else:
            for i in range(7):
                ties[f"vrgp{i}"] = (1 - pu[i]) if i < 6 else 0   # rep's pull-ups at the code
                ties[f"vrgn{i}"] = 0                             # rep's pull-downs off
            ties.update({f"vpu{i}": pu[i] for i in range(6)})
            ties.update({f"vtr{i}": trim[i] for i in range(5)})
        self.command(["set wr_singlescale", "set wr_vecnames", "option numdgt=8"]
                     + [f"alter {name} {b * vdd:.6f}" for name, b in ties.items()])

    def command(self, lines):
        """Send lines, then read up to a marker; ngspice's complaints raise SimError."""
        if self.p.poll() is not None:
            raise spice.SimError(f"ngspice ended (exit {self.p.returncode}); see {self.work / (self.name + '.err')}")
        self.n += 1
        mark = f"offset_done_{self.n}"
        self.p.stdin.write("\n".join(lines) + f"\necho {mark}\n")
        self.p.stdin.flush()
        out = []
        while True:
            line = self.p.stdout.readline()
            if not line:
                raise spice.SimError(f"ngspice ended during command {self.n}; see {self.work / (self.name + '.err')}")
            self.log.write(line)
            if line.rstrip().endswith(mark) and "echo" not in line:
                break
            out.append(line)
        self.log.flush()
        errs = (self.work / f"{self.name}.err").read_text(errors="replace")
        bad = [l for l in out + errs.splitlines() if spice.ERROR.search(l) and "warning" not in l.lower()]
        if bad:
            raise spice.SimError(f"ngspice: {bad[0].strip()} (see {self.work})")
        return out

    def op(self, alters, probes):
        """An operating point after some alters: the probed node voltages."""
        data = f"op{self.n + 1}.dat"
        self.command([f"alter {name} {v:.9g}" for name, v in alters.items()]
                     + ["op", f"wrdata {data} " + " ".join(probes), "destroy all"])
        w = read_op(self.work / data)
        (self.work / data).unlink()
        for p in probes:
            if p not in w:
                raise OffsetError(f"op: {p} was not written")
        return w

    def pad_network(self):
        """Open-circuit pad levels (far high, low) and the Thevenin impedance about each."""
        out = {}
        for tag, far in (("hi", self.vdd), ("lo", 0.0)):
            v0 = self.op({"vfar": far, "itest": 0.0}, ["v(padxc)"])["v(padxc)"]
            v1 = self.op({"itest": I_TEST}, ["v(padxc)"])["v(padxc)"]
            out[tag] = (v0, (v1 - v0) / I_TEST)
        self.command(["alter itest 0"])
        return out

    def refs(self, codes):
        """Each slicer's reference at an operating point with its code."""
        if len(codes) != N_SLICERS or any(not 0 <= c < N_CODES for c in codes):
            raise OffsetError(f"reference codes {codes} out of range")
        w = self.op({f"vr{k}": c for k, c in enumerate(codes)}, [f"v(ref{k})" for k in range(N_SLICERS)])
        return [w[f"v(ref{k})"] for k in range(N_SLICERS)]

    def run(self, codes, pad_levels):
        """One transient: slicer k at codes[k] decides pad_levels[k][n]; its decisions and v(sum) at t = 0."""
        for code in codes:
            if not 0 <= code < N_CODES:
                raise OffsetError(f"reference code {code} out of range")
        n_dec = len(pad_levels[0])
        pwl = " ".join(f"{t:.5e} {v:.7f}" for t, v in pad_pwl(pad_levels))
        data = f"run{self.n + 1}.dat"
        probes = ["v(sum)"] + [f"v(sck{k})" for k in range(N_SLICERS)] + [f"v(q{k})" for k in range(N_SLICERS)]
        self.command([f"alter vr{k} {c}" for k, c in enumerate(codes)]
                     + [f"alter vpad dc {pad_levels[0][0]:.7f}", f"alter @vpad[pwl] = [ {pwl} ]",
                        f"tran 5p {t_end(n_dec):.5e} 0 50p", f"wrdata {data} " + " ".join(probes), "destroy all"])
        w = spice.read_wrdata(self.work / data)
        (self.work / data).unlink()
        dec = read_decisions(w, self.vdd, n_dec)
        with open(self.work / f"{self.name}_trace.txt", "a") as f:
            for k in range(N_SLICERS):
                f.write(f"slicer {k} code {codes[k]:2d}  pad " + " ".join(f"{v:.6f}" for v in pad_levels[k])
                        + "  decisions " + "".join(map(str, dec[k])) + "\n")
        return dec, float(w["v(sum)"][0])

    def close(self):
        if self.p.poll() is None:
            self.p.stdin.write("quit\n")
            self.p.stdin.flush()
            self.p.wait()
        self.err.close()
        self.log.close()


def read_op(path):
    """An operating point written by wrdata: one row of named values."""
    path = Path(path)
    if not path.exists():
        raise OffsetError(f"op: no file {path}")
    rows = [l.split() for l in path.read_text().splitlines() if l.strip()]
    if len(rows) != 2 or len(rows[0]) != len(rows[1]):
        raise OffsetError(f"op: {path} is not one row under its names")
    try:
        out = {h.lower(): float(v) for h, v in zip(rows[0], rows[1])}
    except ValueError as e:
        raise OffsetError(f"op: {path}: {e}") from e
    if not all(np.isfinite(v) for v in out.values()):
        raise OffsetError(f"op: {path} holds a value that is not finite")
    return out


# ------------------------------------------------------------------------------
# trip codes from references at operating points
# ------------------------------------------------------------------------------
def trip_codes(refs, targets, first, lsb, max_ops=16):
    """Each slicer's lowest code whose reference reaches its target (64: none does).

    refs(codes) returns each slicer's reference at those codes; the codes
    start at first and jump towards the target by lsb (V a code), then
    bisect its bracket.
    """
    m = len(targets)
    known = [dict() for _ in range(m)]
    cur = [min(max(int(c), 0), N_CODES - 1) for c in first]
    trips = [None] * m
    for _ in range(max_ops):
        v = refs(list(cur))
        if len(v) != m or not np.all(np.isfinite(v)):
            raise OffsetError(f"references: {v!r} for {m} slicers")
        for k in range(m):
            if trips[k] is not None:
                continue
            known[k][cur[k]] = v[k]
            cs = sorted(known[k])
            if np.any(np.diff([known[k][c] for c in cs]) <= 0):
                raise OffsetError(f"references: slicer {k}'s does not rise with the code ({known[k]})")
            up = [c for c in cs if known[k][c] >= targets[k]]
            dn = [c for c in cs if known[k][c] < targets[k]]
            if up and (up[0] == 0 or (dn and dn[-1] == up[0] - 1)):
                trips[k] = up[0]
            elif dn and dn[-1] == N_CODES - 1:
                trips[k] = N_CODES
            elif not up:
                jump = max(1, int(np.ceil((targets[k] - known[k][dn[-1]]) / lsb[k])))
                cur[k] = min(dn[-1] + jump, N_CODES - 1)
            elif not dn:
                jump = max(1, int(np.ceil((known[k][up[0]] - targets[k]) / lsb[k])))
                cur[k] = max(up[0] - jump, 0)
            else:
                cur[k] = (dn[-1] + up[0]) // 2
        if all(t is not None for t in trips):
            return trips
    raise OffsetError(f"references: trip codes not found in {max_ops} operating points ({trips})")


# ------------------------------------------------------------------------------
# thresholds by scans of the sum level, all slicers in each run
# ------------------------------------------------------------------------------
def scan_thresholds(probe, guess, span, n, resolution, max_scans=MAX_SCANS):
    """Each slicer's threshold in sum level, by scans of n levels a run, and its memory.

    probe(levels) takes each slicer's n sum levels and returns its n
    decisions and the decision before each.  A slicer's threshold depends on
    its last decision (the kick it left on its reference): the decisions that
    follow a 0 give one edge, those that follow a 1 the other.  The first
    scan spans guess +- span/2; while a slicer's decisions do not cross, its
    scan moves a span on; then each scan puts n levels inside the bracket of
    both edges, rising and falling in turn.  Returns the mean of the two
    edges, the second less the first, and the scans.
    """
    m = len(guess)
    seen = [[] for _ in range(m)]
    win = [(g - span / 2, g + span / 2, True) for g in guess]
    done = [False] * m
    for scans in range(1, max_scans + 1):
        levels = []
        for k in range(m):
            if win[k][2] is True:
                x = np.linspace(win[k][0], win[k][1], n)
            elif win[k][2] is False:
                x = win[k][0] + (win[k][1] - win[k][0]) * np.arange(1, n + 1) / (n + 1)
            else:                                                # half the levels inside each edge's bracket
                (a0, b0), (a1, b1) = win[k][2]
                x = np.sort(np.concatenate([a0 + (b0 - a0) * np.arange(1, n // 2 + 1) / (n // 2 + 1),
                                            a1 + (b1 - a1) * np.arange(1, n - n // 2 + 1) / (n - n // 2 + 1)]))
            levels.append([float(v) for v in (x if scans % 2 else x[::-1])])
        dec, prev = probe(levels)
        if len(dec) != m or len(prev) != m or any(len(d) != n or len(p) != n for d, p in zip(dec, prev)):
            raise OffsetError(f"scan: decisions for {len(dec)} slicers, not {m} of {n}")
        for k in range(m):
            if done[k]:
                continue
            for x, p, d in zip(levels[k], prev[k], dec[k]):
                if d not in (0, 1) or p not in (0, 1):
                    raise OffsetError(f"scan: slicer {k} decision {d!r} after {p!r} is not 0 or 1")
                seen[k].append((x, p, d))
            xs = [x for x, _, _ in seen[k]]
            ds = [d for _, _, d in seen[k]]
            if not any(ds):
                win[k] = (max(xs), max(xs) + span, True)
                continue
            if all(ds):
                win[k] = (min(xs) - span, min(xs), True)
                continue
            edges = [bracket([(x, d) for x, p, d in seen[k] if p == c]) for c in (0, 1)]
            lo, hi = bracket([(x, d) for x, _, d in seen[k]])
            w = hi - lo
            for a, b in edges:                                   # an open edge: a bracket's width beyond
                lo = min(lo, a if np.isfinite(a) else lo - w)
                hi = max(hi, b if np.isfinite(b) else hi + w)
            done[k] = all(np.isfinite(a) and np.isfinite(b) and b - a <= resolution * (1 + 1e-9) for a, b in edges)
            if all(np.isfinite(e).all() for e in edges):
                win[k] = (lo, hi, edges)
            else:
                win[k] = (lo, hi, False)
        if all(done):
            thr, mem = [], []
            for k in range(m):
                t = [edge([(x, d) for x, p, d in seen[k] if p == c]) for c in (0, 1)]
                thr.append(0.5 * (t[0] + t[1]))
                mem.append(t[1] - t[0])
            return thr, mem, scans
    stuck = [k for k in range(m) if not done[k]]
    raise OffsetError(f"scan: slicers {stuck} not bracketed to {resolution * 1e3:.2f} mV in {max_scans} scans")


def merged(pts):
    """(level, decision) pairs by level; a level seen with both decisions is dropped."""
    by = {}
    for x, d in pts:
        by.setdefault(x, set()).add(d)
    return sorted((x, ds.pop()) for x, ds in by.items() if len(ds) == 1)


def bracket(pts):
    """The levels either side of the split of (level, decision) pairs; +-inf where a side is empty."""
    pts = merged(pts)
    if not pts:
        return -np.inf, np.inf
    xs, ds = [p[0] for p in pts], [p[1] for p in pts]
    if not any(ds):
        return xs[-1], np.inf
    if all(ds):
        return -np.inf, xs[0]
    i = split(xs, ds)
    return xs[i - 1], xs[i]


def edge(pts):
    """The threshold of (level, decision) pairs."""
    pts = merged(pts)
    return threshold([p[0] for p in pts], [p[1] for p in pts])


def split(xs, ds):
    """Index of the first level above the split that disagrees with the fewest decisions."""
    d = np.asarray(ds, dtype=int)
    wrong = np.concatenate([[0], np.cumsum(d)]) + np.concatenate([np.cumsum((1 - d)[::-1])[::-1], [0]])
    i = int(np.argmin(wrong))
    return min(max(i, 1), len(xs) - 1)


# ------------------------------------------------------------------------------
# decision function and the search on it
# ------------------------------------------------------------------------------
def decide_trips(trips, n_dec=N_DECISIONS):
    """Ones in n_dec decisions: slicer k decides 1 below its trip code, where
    level > vref[k][code] + offset[k] (its reference rising with the code)."""
    def decide(codes):
        return [n_dec * int(c < t) for c, t in zip(codes, trips)]
    return decide


def nearest_code(v0, v63, level):
    """The code whose reference lies nearest level, on the line through codes 0 and 63."""
    return int(min(max(round((level - v0) / (v63 - v0) * (N_CODES - 1)), 0), N_CODES - 1))


# ------------------------------------------------------------------------------
# one sample
# ------------------------------------------------------------------------------
def sample(bench, pad, vdd):
    figs = {}
    net = pad.pad_network()
    pad.close()
    (voc_hi, r_hi), (voc_lo, r_lo) = net["hi"], net["lo"]
    rth = 0.5 * (r_hi + r_lo)
    bench.command([f"alter rth {rth:.6g}"])
    s_hi = bench.op({"vpad": voc_hi}, ["v(sum)"])["v(sum)"]
    s_lo = bench.op({"vpad": voc_lo}, ["v(sum)"])["v(sum)"]
    gain = (s_hi - s_lo) / (voc_hi - voc_lo)
    if not 0.1 < gain < 1 or s_hi - s_lo < 4 * SPAN_PARKED:
        raise OffsetError(f"parked sum levels {s_lo:.4f} and {s_hi:.4f} V: too close, or swapped")
    mid = 0.5 * (s_hi + s_lo)
    r0, r63 = bench.refs([0] * N_SLICERS), bench.refs([N_CODES - 1] * N_SLICERS)
    lsb = [(b - a) / (N_CODES - 1) for a, b in zip(r0, r63)]

    def probe_at(codes):
        # sum levels to pad levels through the DC gain, checked at each run's first level
        def probe(levels):
            pad = [[voc_lo + (s - s_lo) / gain for s in row] for row in levels]
            warm = [[row[0]] + row for row in pad]                # the first decision warms the slicer up
            dec, s0 = bench.run(codes, warm)
            err = s0 - levels[0][0]
            if abs(err) > 0.2e-3:
                raise OffsetError(f"sum at t = 0 is {s0:.6f} V, {err * 1e3:.2f} mV off the DC gain's level")
            return [row[1:] for row in dec], [row[:-1] for row in dec]
        return probe

    offs, mems, trips, scans = {}, {}, {}, 0
    for tag, level in (("hi", s_hi), ("lo", s_lo)):
        codes = [nearest_code(r0[k], r63[k], level) for k in range(N_SLICERS)]
        ref = bench.refs(codes)
        thr, mems[tag], n = scan_thresholds(probe_at(codes), ref, SPAN_PARKED, N_PARKED, RES_PARKED)
        offs[tag] = [thr[k] - ref[k] for k in range(N_SLICERS)]
        target = [level - o for o in offs[tag]]
        trips[tag] = trip_codes(bench.refs, target,
                                [c + int(np.ceil((t - r) / q)) for c, t, r, q in zip(codes, target, ref, lsb)], lsb)
        scans += n

    hi, steps_hi = sign_sign(decide_trips(trips["hi"]))
    lo, steps_lo = sign_sign(decide_trips(trips["lo"]))
    centre = [centre_code(h, l) for h, l in zip(hi, lo)]
    ref_c = bench.refs(centre)
    os_mid = [0.5 * (a + b) for a, b in zip(offs["hi"], offs["lo"])]
    predicted = [ref_c[k] + os_mid[k] for k in range(N_SLICERS)]
    thr, mems["mid"], n = scan_thresholds(probe_at(centre), predicted, SPAN_CHECK, N_CHECK, RESOLUTION)
    scans += n

    for k in range(N_SLICERS):
        figs[f"trip_hi_s{k}_code"] = hi[k]
        figs[f"trip_lo_s{k}_code"] = lo[k]
        figs[f"centre_s{k}_code"] = centre[k]
    for k in range(N_SLICERS):
        figs[f"residual_s{k}_mv"] = (thr[k] - mid) * 1e3
    for k in range(N_SLICERS):
        figs[f"predicted_residual_s{k}_mv"] = (predicted[k] - mid) * 1e3
    for k in range(N_SLICERS):
        figs[f"offset_before_s{k}_mv"] = (thr[k] - ref_c[k]) * 1e3
    for k in range(N_SLICERS):
        figs[f"offset_hi_s{k}_mv"] = offs["hi"][k] * 1e3
        figs[f"offset_lo_s{k}_mv"] = offs["lo"][k] * 1e3
    for k in range(N_SLICERS):
        figs[f"memory_s{k}_mv"] = mems["mid"][k] * 1e3
    w, _ = worst([figs[f"residual_s{k}_mv"] for k in range(N_SLICERS)])
    figs["residual_mv"] = abs(w)
    figs["sum_high_mv"] = s_hi * 1e3
    figs["sum_low_mv"] = s_lo * 1e3
    figs["pad_high_mv"] = voc_hi * 1e3
    figs["pad_low_mv"] = voc_lo * 1e3
    figs["pad_source_ohm"] = rth
    figs["lsb_mv"] = 1e3 * sum(lsb) / N_SLICERS
    figs["search_steps"] = steps_hi + steps_lo
    figs["threshold_scans"] = scans
    return figs


def mismatch_header(corner, seed):
    """By hand: the corner's header with the kit's mismatch sections and a seed, as signoff writes it."""
    text = spice.corner_header(corner)
    out = []
    for line in text.splitlines():
        if line.startswith(".lib") and "cornerDIO" not in line:
            line += "_mismatch"
        if line.startswith(".option seed"):
            line = f".option seed={seed}"
        out.append(line)
    return "\n".join(out) + "\n"


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt_1v20_25c"))
    ap.add_argument("--seed", type=int, default=None, help="by hand: draw this mismatch sample")
    ap.add_argument("--work", default=None, help="by hand: the run folder")
    a = ap.parse_args()
    try:
        if os.environ.get("SIGNOFF_HEADER") and os.environ.get("SIGNOFF_NETLIST"):
            work = Path(os.environ.get("SIGNOFF_DIR", "."))
            header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
            vdd = float(os.environ.get("SIGNOFF_VDD", spice.CORNERS[a.corner]["vdd"]))
        else:
            name = a.corner + (f"_seed{a.seed}" if a.seed is not None else "")
            work = Path(a.work) if a.work else ROOT / "build" / "offset" / name
            header = mismatch_header(a.corner, a.seed) if a.seed is not None else spice.corner_header(a.corner)
            netlist, vdd = spice.cells_netlist(), spice.CORNERS[a.corner]["vdd"]
        nominal, key = load_codes(a.corner)
        spice.prepare(work, header, netlist)
        pad = Bench(work, vdd, nominal, padnet=True)
        try:
            bench = Bench(work, vdd, nominal)
            try:
                figs = sample(bench, pad, vdd)
            finally:
                bench.close()
        finally:
            pad.close()
    except (spice.SimError, OffsetError) as err:
        print(f"offset: {err}", file=sys.stderr)
        sys.exit(1)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"* offset at {a.corner}, schematic; driver codes from codes/nominal.toml [{key}]")
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.4g}")


if __name__ == "__main__":
    main()
