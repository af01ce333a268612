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
T_BUF = 165e-12             # clock path delay (1 kohm, ckbuf) of a sample's first run (tt); later runs measure it
READ_AFTER = 3.5 * UI       # q is read this long after its clock's rising 50 % crossing, half a UI before its next
EDGE = 32e-12               # pad source's step between two decisions' levels, 10-90 % (tanh)
STEP_AT = UI / 2 - 20e-12   # a level's step is centred this long before its slicer's clock
I_TEST = 0.3e-3             # test current into the pad for the Thevenin impedance
RESOLUTION = 2.0e-3         # bracket of each edge at the check (their mean: 1 mV), V at sum
SPAN_PARKED = 36e-3         # the parked sum levels at least 4 times this apart
SPAN_CHECK = 12e-3          # first scan about the predicted threshold, V at sum
N_HOLD = 2                  # decisions read at a held code and parked level, after WARM
MAX_PROBES = 12             # runs at one parked level, at most
MAX_BAND = 6                # codes a slicer may alternate over or keep its run in, at a parked level (~42 mV)
N_CHECK = 7                 # staircase levels a slicer and scan at the centre codes, after its anchor: RESOLUTION apart
NEAR_CHECK = (10e-3, 6)     # an edge's window about the other edge's turn, and its levels
PARKED_SHIFT = {"hi": 7e-3, "lo": -15e-3}   # first code's reference: the level less this, V at sum (12 samples' mean offsets)
CHECK_SHIFT = 0.0           # first check scan's centre, the prediction + this, V at sum
WARM = 1                    # decisions at a run's first level, not read: the first follows the operating point
MAX_DEC = WARM + 4 * (2 + N_CHECK)    # decisions a slicer in one run, at most: warm, four scans of anchor and staircase
CHECK_GROUPS = [[0, 1], [2, 3]]  # slicers scanned together at the check: never k with k + 2
ANCHOR_GAP = 6e-3           # a staircase's anchor beyond its window and both edges, at least, V at sum
HOLD_GAP = 10e-3            # a held slicer's level beyond both its edges, at first, V at sum
MAX_RESETS = 2              # an edge's wide conflicts settled by its last scan alone
MAX_SCANS = 24              # scans for one set of thresholds and group (both edges; room to widen over the range)
PAUSE_POINTS = 25           # time points between looks at a run that may end once its last scan is settled


class OffsetError(RuntimeError):
    """A search or a threshold that could not be found."""


# ------------------------------------------------------------------------------
# sign-sign search, all slicers at once
# ------------------------------------------------------------------------------
def sign_sign(decide, n_slicers=N_SLICERS, start=START_CODE, n_dec=N_DECISIONS,
              reversals=REVERSALS, max_steps=MAX_STEPS, n_codes=N_CODES):
    """Each slicer's code after `reversals` direction reversals, and the steps taken.

    decide(codes) returns each slicer's count of ones in n_dec decisions at
    those codes.  More ones than zeros: code + 1; fewer: code - 1; equal: hold, counted
    as a reversal (as lane_seq).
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
            if move == 0 or (last[k] and move != last[k]):
                flips[k] += 1                            # a hold (balanced count) counts as a reversal
                if flips[k] == reversals:
                    done[k] = True                       # the last reversal or hold is seen, not taken
                    continue
                if move == 0:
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
# an edge from one staircase: rising from a run of 0s, falling from a run of 1s
# ------------------------------------------------------------------------------
def approach(levels, decisions, rising):
    """The bracket (lo, hi) of the level where the decisions first turn.

    A rising staircase starts among 0s: the edge lies between the last 0 and
    the first 1.  A falling one starts among 1s: between the first 0 and the
    last 1.  Decisions after the first turn are not read (a slicer with memory
    may alternate there).  A side is -inf or +inf when the edge lies at or
    beyond that end of the staircase.
    """
    x = np.asarray(levels, dtype=float)
    d = np.asarray(decisions)
    if x.ndim != 1 or d.shape != x.shape or x.size < 2:
        raise OffsetError("approach: levels and decisions must be equal 1-D arrays of 2 or more")
    step = np.diff(x) if rising else -np.diff(x)
    if not np.all(np.isfinite(x)) or np.any(step < 0) or not np.sum(step) > 0:
        raise OffsetError(f"approach: the levels must be finite and {'rising' if rising else 'falling'}")
    if not np.all((d == 0) | (d == 1)):
        raise OffsetError("approach: decisions must be 0 or 1")
    turned = np.nonzero(d.astype(int) == (1 if rising else 0))[0]
    if turned.size == 0:
        return (x[-1], np.inf) if rising else (-np.inf, x[-1])
    j = int(turned[0])
    if j == 0:
        return (-np.inf, x[0]) if rising else (x[0], np.inf)
    return (x[j - 1], x[j]) if rising else (x[j], x[j - 1])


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
    """The driver and trim codes the bench holds: the corner's own section."""
    path = Path(path)
    if not path.exists():
        raise OffsetError(f"no codes file {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as e:
        raise OffsetError(f"{path}: {e}") from e
    key = corner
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
def clock_time(k, n, t_buf=T_BUF):
    """Rising 50 % crossing of slicer k's clock, decision n (0 first), for a clock path delay t_buf."""
    return T_CK + k * UI + n * PERIOD + t_buf


def pad_steps(pad_levels):
    """The pad source's first level and its MAX_DEC * N_SLICERS - 1 steps (zeros past
    the run), holding pad_levels[k][n] for 1 UI about slicer k's clock n."""
    n_dec = len(pad_levels[0])
    if any(len(p) != n_dec for p in pad_levels) or len(pad_levels) != N_SLICERS:
        raise OffsetError("pad levels: every slicer needs the same count of decisions")
    if not 1 <= n_dec <= MAX_DEC:
        raise OffsetError(f"pad levels: {n_dec} decisions a slicer, not 1..{MAX_DEC}")
    flat = [pad_levels[k][n] for n in range(n_dec) for k in range(N_SLICERS)]
    steps = [b - a for a, b in zip(flat, flat[1:])]
    return flat[0], steps + [0.0] * (MAX_DEC * N_SLICERS - 1 - len(steps))


def step_time(i, t_buf=T_BUF):
    """Centre of the pad source's step i (1 first), into decision n = i // 4 of slicer k = i % 4."""
    return clock_time(i % N_SLICERS, i // N_SLICERS, t_buf) - STEP_AT


TAU = EDGE / (2 * np.arctanh(0.8))       # tanh time constant of a step


def pad_source_spice():
    """padsrc.spice: the pad source of offset.sp, a smooth step a decision."""
    n = MAX_DEC * N_SLICERS
    t1 = step_time(1, 0.0) - UI                          # step i's centre: t1 + i UI + the clock delay
    lines = ["* padsrc.spice  written by benches/offset.py: the pad's open-circuit level",
             f"* first level, {n - 1} steps (V) and the clock path's delay (ps), each altered for a run",
             "Vpl0  pl0  0  0",
             f"Vptd  ptd  0  {T_BUF * 1e12:.1f}"]
    lines += [f"Vpd{i}  pd{i}  0  0" for i in range(1, n)]
    lines.append("Bpad  psrc  0  V = V(pl0)")
    lines += [f"+ + V(pd{i})*0.5*(1 + tanh((time - {t1 + i * UI:.6e} - V(ptd)*1e-12)/{TAU:.5e}))"
              for i in range(1, n)]
    return "\n".join(lines) + "\n"


def pad_level(t, first, steps, t_buf=T_BUF):
    """The level padsrc.spice gives at times t (as the deck evaluates it)."""
    t = np.asarray(t, dtype=float)
    v = np.full_like(t, first)
    for i, d in enumerate(steps, start=1):
        v += d * 0.5 * (1 + np.tanh((t - step_time(i, t_buf)) / TAU))
    return v


def t_end(n_dec, t_buf=T_BUF):
    return clock_time(N_SLICERS - 1, n_dec - 1, t_buf) + READ_AFTER + 0.1e-9


def tran_command(n_dec, t_buf=T_BUF):
    """A run's stop time as ngspice reads it from the command, and the command: a run that ended
    is told from a paused one by its last time point reaching exactly this stop time."""
    end = float(f"{t_end(n_dec, t_buf):.5e}")
    return end, f"tran 5p {end:.5e} 0 50p"


def read_decisions(w, vdd, n_dec, t_buf=T_BUF):
    """Each slicer's n_dec decisions, read READ_AFTER past its clock's rising 50 % crossings,
    and the clock path's delay each slicer's first clock shows.  Every clock must lie
    within UI/4 of its level's centre as planned (t_buf)."""
    for name in ["time", "v(sum)"] + [f"v({s}{k})" for s in ("sck", "q") for k in range(N_SLICERS)]:
        if name not in w:
            raise OffsetError(f"run: the waveform {name} was not written")
    t = w["time"]
    dec, delay = [], []
    for k in range(N_SLICERS):
        ck = w[f"v(sck{k})"]
        up = np.nonzero((ck[:-1] < vdd / 2) & (ck[1:] >= vdd / 2))[0]
        if up.size < n_dec:
            raise OffsetError(f"run: slicer {k}'s clock rose {up.size} times, not {n_dec}")
        row = []
        for n, i in enumerate(up[:n_dec]):
            t50 = t[i] + (vdd / 2 - ck[i]) * (t[i + 1] - t[i]) / (ck[i + 1] - ck[i])
            if n == 0:
                delay.append(float(t50 - clock_time(k, 0, 0.0)))
            if abs(t50 - clock_time(k, n, t_buf)) > UI / 4:
                raise OffsetError(f"run: slicer {k}'s clock {n} at {t50 * 1e12:.0f} ps, "
                                  f"not within UI/4 of its level's centre")
            if t50 + READ_AFTER > t[-1]:
                raise OffsetError(f"run: slicer {k}'s decision {n} is read after the run's end")
            q = float(np.interp(t50 + READ_AFTER, t, w[f"v(q{k})"]))
            if 0.3 * vdd < q < 0.7 * vdd:
                raise OffsetError(f"run: slicer {k} undecided ({q:.3f} V) {READ_AFTER * 1e12:.0f} ps after its clock")
            row.append(int(q > vdd / 2))
        dec.append(row)
    return dec, delay


# ------------------------------------------------------------------------------
# one ngspice session: one mismatch sample
# ------------------------------------------------------------------------------
class Bench:
    """offset.sp in one ngspice session, driven through its command pipe."""

    def __init__(self, work, vdd, nominal, padnet=False):
        self.work, self.vdd, self.n = Path(work), vdd, 0
        self.t_buf, self.runs, self.sim_ns = T_BUF, 0, 0.0
        self.err_seen, self.gear_retries = 0, 0
        self.name = "offset_pad" if padnet else "offset"
        deck = (ROOT / "benches" / "offset.sp").read_text()
        if padnet:
            if deck.count(".param padnet=0") != 1:
                raise OffsetError("offset.sp: no '.param padnet=0' line")
            deck = deck.replace(".param padnet=0", ".param padnet=1")
        (self.work / f"{self.name}.sp").write_text(deck)
        (self.work / "padsrc.spice").write_text(pad_source_spice())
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
        # noopiter: every operating point of this deck fails its first 100 Newton
        # iterations from zero and converges by gmin stepping; skip the attempt
        self.command(["set wr_singlescale", "set wr_vecnames", "option numdgt=8", "option noopiter"]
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
        bad, self.err_seen = fresh_errors(out, (self.work / f"{self.name}.err").read_text(errors="replace"),
                                          self.err_seen)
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

    def refs(self, codes, pad=None):
        """Each slicer's reference at an operating point with its code, and v(sum) there
        (the pad source at pad, or as the last run left it)."""
        if len(codes) != N_SLICERS or any(not 0 <= c < N_CODES for c in codes):
            raise OffsetError(f"reference codes {codes} out of range")
        alters = {f"vr{k}": c for k, c in enumerate(codes)} | ({} if pad is None else {"vpl0": pad})
        w = self.op(alters, ["v(sum)"] + [f"v(ref{k})" for k in range(N_SLICERS)])
        return [w[f"v(ref{k})"] for k in range(N_SLICERS)], w["v(sum)"]

    def run(self, codes, pad_levels, settled=None):
        """One transient: slicer k at codes[k] decides pad_levels[k][n]; its decisions and v(sum) at t = 0.

        Given settled, the run pauses every PAUSE_POINTS time points and ends once
        settled(decisions so far) holds, read after every slicer's decision of a slot:
        the decisions are then that many a slicer.  A pause changes no time step."""
        for code in codes:
            if not 0 <= code < N_CODES:
                raise OffsetError(f"reference code {code} out of range")
        n_dec = len(pad_levels[0])
        t_buf = self.t_buf
        first, steps = pad_steps(pad_levels)
        data = f"run{self.n + 1}.dat"
        probes = ["v(sum)"] + [f"v(sck{k})" for k in range(N_SLICERS)] + [f"v(q{k})" for k in range(N_SLICERS)]
        end, tran = tran_command(n_dec, t_buf)
        alters = ([f"alter vr{k} {c}" for k, c in enumerate(codes)]
                  + [f"alter vpl0 {first:.7f}", f"alter vptd {t_buf * 1e12:.3f}"]
                  + [f"alter vpd{i} {d:.7f}" for i, d in enumerate(steps, start=1)])
        write = [f"wrdata {data} " + " ".join(probes)]

        def attempt():
            # the decisions read (all, or a settled run's first slots) and the time simulated
            if settled is None:
                self.command(alters + [tran] + write + ["destroy all"])
                return n_dec, end
            looked, count = 0, PAUSE_POINTS
            self.command(alters + [f"stop after {count}", tran])
            while True:
                now, points = self.now()
                if now >= end * (1 - 1e-9):
                    break
                if points != count:
                    raise OffsetError(f"run: the transient stopped at {now * 1e9:.3f} ns, not at its pause")
                slots = sum(clock_time(N_SLICERS - 1, n, t_buf) + READ_AFTER + UI / 4 <= now for n in range(n_dec))
                if slots > looked:
                    looked = slots
                    self.command(write)
                    dec, _ = read_decisions(spice.read_wrdata(self.work / data), self.vdd, slots, t_buf)
                    if settled(dec):
                        self.command(["delete all", "destroy all"])     # the paused transient is dropped
                        return slots, now
                count += PAUSE_POINTS
                self.command(["delete all", f"stop after {count}", "resume"])
            self.command(write + ["delete all", "destroy all"])
            return n_dec, end

        try:
            n_read, t_run = attempt()
        except spice.SimError as err:
            # A transient that stops on "timestep too small" is run once more with Gear
            # integration (counted, printed as gear_retries); any other failure, or a
            # second one, stops the sample.
            if not step_failure(err):
                raise
            self.gear_retries += 1
            self.command(["delete all", "destroy all", "option method=gear"])
            try:
                n_read, t_run = attempt()
            finally:
                self.command(["option method=trap"])
        w = spice.read_wrdata(self.work / data)
        self.runs += 1
        self.sim_ns += t_run * 1e9
        dec, delay = read_decisions(w, self.vdd, n_read, t_buf)   # a run that fails its reading keeps its waveforms
        (self.work / data).unlink()
        self.t_buf = float(np.mean(delay))                         # the next run's levels centre on the measured clocks
        with open(self.work / f"{self.name}_trace.txt", "a") as f:
            for k in range(N_SLICERS):
                f.write(f"slicer {k} code {codes[k]:2d}  pad " + " ".join(f"{v:.6f}" for v in pad_levels[k][:n_read])
                        + "  decisions " + "".join(map(str, dec[k])) + "\n")
        return dec, float(w["v(sum)"][0])

    def now(self):
        """A paused or finished transient's last time point and its count of points."""
        out = self.command(["let offset_now = time[length(time) - 1]", "let offset_points = length(time)",
                            "print offset_now", "print offset_points"])
        got = {}
        for line in out:
            m = spice.FIGURE.match(line)
            if m and m.group(1) in ("offset_now", "offset_points"):
                got[m.group(1)] = float(m.group(2))
        if len(got) != 2:
            raise OffsetError("run: the transient's time and count of points were not printed")
        return got["offset_now"], int(got["offset_points"])

    def stats(self):
        """The session's Newton iterations (every analysis) and transient time points, from ngspice."""
        return read_stats(self.command(["rusage totiter", "rusage tranpoints"]))

    def close(self):
        if self.p.poll() is None:
            self.p.stdin.write("quit\n")
            self.p.stdin.flush()
            self.p.wait()
        self.err.close()
        self.log.close()


def fresh_errors(out, err_text, seen):
    """ngspice's complaints in a command's output and in the error log past `seen`
    characters: (bad lines, the log's new length).  An old complaint is not read twice."""
    if not 0 <= seen <= len(err_text):
        raise OffsetError(f"error log: {seen} characters read of {len(err_text)}")
    lines = list(out) + err_text[seen:].splitlines()
    return [l for l in lines if spice.ERROR.search(l) and "warning" not in l.lower()], len(err_text)


def step_failure(err):
    """A transient that stopped because its time step collapsed."""
    return "Timestep too small" in str(err)


def read_stats(lines):
    """Newton iterations and transient time points as ngspice's rusage prints them."""
    names = {"Total iterations": "newton_iterations", "Transient timepoints": "time_points"}
    got = {}
    for line in lines:
        name, eq, value = line.partition("=")
        if eq and name.strip() in names:
            try:
                got[names[name.strip()]] = int(value)
            except ValueError as e:
                raise OffsetError(f"rusage: {line.strip()!r}: {e}") from e
    if set(got) != set(names.values()):
        raise OffsetError(f"rusage: {', '.join(sorted(set(names) - {k for k in names if names[k] in got}))} not printed")
    return got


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
# trip codes from decisions at a parked level, all slicers at once
# ------------------------------------------------------------------------------
def trip_bands(probe, guess, n_read=N_HOLD, max_probes=MAX_PROBES, n_codes=N_CODES, max_band=MAX_BAND):
    """Each slicer's band (t0, t1) of codes at a parked level, and the runs taken.

    probe(codes) returns each slicer's count of ones in n_read decisions with
    its reference at that code and the sum held.  Away from its threshold a
    slicer decides all ones (low codes) or none (high codes); near it, one
    with memory may alternate, or keep the run its first decision set, so the
    counts there need not fall with the code.  The band holds every code from
    the lowest seen short of n_read ones (t0) to the highest seen with any
    ones (t1 - 1), and needs the codes just outside it seen: all ones at
    t0 - 1 (or t0 = 0), none at t1 (or t1 = 64); t1 == t0 where no code is
    between.  Each slicer starts at its guess and moves out 1, 2, 4 .. codes
    until it sees both sides (1 from a code where it alternates), then
    bisects.  A band wider than max_band codes fails.
    """
    m = len(guess)
    known = [dict() for _ in range(m)]
    cur = [min(max(int(g), 0), n_codes - 1) for g in guess]
    out = [1] * m                                        # the next move's length, out of the known codes
    bands = [None] * m
    for runs in range(1, max_probes + 1):
        counts = list(probe(list(cur)))
        if len(counts) != m:
            raise OffsetError(f"trip bands: {len(counts)} counts for {m} slicers")
        for k in range(m):
            if bands[k] is not None:
                continue
            n1 = counts[k]
            if not (0 <= n1 <= n_read) or int(n1) != n1:
                raise OffsetError(f"trip bands: slicer {k} count {n1!r} is not 0..{n_read}")
            seen = known[k]
            seen[cur[k]] = int(n1)
            cs = sorted(seen)
            short = [c for c in cs if seen[c] < n_read]     # short of all ones
            some = [c for c in cs if seen[c] > 0]           # with any ones
            if not short:                                   # all ones so far: up
                if cs[-1] == n_codes - 1:
                    bands[k] = (n_codes, n_codes)
                    continue
                cur[k], out[k] = min(cs[-1] + out[k], n_codes - 1), 2 * out[k]
                continue
            if not some:                                    # none so far: down
                if cs[0] == 0:
                    bands[k] = (0, 0)
                    continue
                cur[k], out[k] = max(cs[0] - out[k], 0), 2 * out[k]
                continue
            t0, t1 = short[0], some[-1] + 1
            below = [c for c in cs if c < t0]               # all ones, by t0's choice
            above = [c for c in cs if c >= t1]              # none, by t1's choice
            if t1 - t0 > max_band:
                raise OffsetError(f"trip bands: slicer {k}'s band {t0}..{t1 - 1} is wider than {max_band} codes "
                                  f"({dict(sorted(seen.items()))})")
            lo_done = t0 == 0 or (below and below[-1] == t0 - 1)
            hi_done = t1 == n_codes or (above and above[0] == t1)
            if lo_done and hi_done:
                bands[k] = (t0, t1)
            elif not below and t0 > 0:                      # none of all ones seen: down
                step = 1 if seen[t0] > 0 else out[k]
                cur[k], out[k] = max(t0 - step, 0), out[k] * (1 if seen[t0] > 0 else 2)
            elif not above and t1 < n_codes:                # none without ones seen: up
                step = 1 if seen[t1 - 1] < n_read else out[k]
                cur[k], out[k] = min(t1 - 1 + step, n_codes - 1), out[k] * (1 if seen[t1 - 1] < n_read else 2)
            elif not lo_done:                               # between the last of all ones and the band
                cur[k] = (below[-1] + t0) // 2
            else:                                           # between the band and the first without ones
                cur[k] = (t1 - 1 + above[0]) // 2
        if all(b is not None for b in bands):
            return bands, runs
    stuck = [k for k in range(m) if bands[k] is None]
    raise OffsetError(f"trip bands: slicers {stuck} not settled in {max_probes} runs ({known})")


# ------------------------------------------------------------------------------
# thresholds by staircases of the sum level, all slicers in each run
# ------------------------------------------------------------------------------
def scan_thresholds(probe, guess, span, n, resolution, limits, groups=None, max_scans=None, anchor_gap=ANCHOR_GAP,
                    hold_gap=HOLD_GAP, first_rising=True, near_span=None, near_n=None, batch=False):
    """Each slicer's threshold in sum level, its memory, the widest conflict, and the scans taken.

    probe(levels) takes each slicer's n + 2 sum levels, held one decision
    each, and returns its n + 2 decisions.  A slicer's threshold depends on
    its last decisions (the kick they left on its reference, larger the
    further the level was from it), so each edge is found on its own, by a
    slow approach: rising staircases from a run of 0s give the edge after
    0s, falling ones from a run of 1s the edge after 1s, in alternate scans.
    A staircase opens with two decisions at an anchor, anchor_gap beyond its
    window and both edges as far as known, which set the run; an anchor that
    does not decide as the run twice is moved out twice as far.  Each edge keeps the furthest level
    still decided in the run and the nearest level where the run first
    turned, over all its scans; the next window lies about them, or, with no
    turn yet, past the window's end (its width, then twice the last).  The
    edge is their midpoint once they lie within resolution, or once they
    conflict (a turn seen nearer than a level held elsewhere: the kick
    depends on how the run was approached) by no more than resolution; a
    wider conflict keeps the last scan's levels alone, up to MAX_RESETS
    times, and is then taken as it is.  The widest conflict is returned.
    Only an anchor or a window at an end of limits (the input range) that
    sees no turn fails.  The threshold is the mean of the two edges, the
    memory the edge after 1s less the edge after 0s.

    groups (default: all slicers at once) are scanned in turn, the slicers
    outside the group held hold_gap beyond both their edges as far as known,
    so that a slicer's neighbour stays in the same run while it crosses (a
    slicer's reset kicks the sum in the aperture of the slicer two UI later).
    A scan in which a held slicer leaves its run is not read, and that slicer
    is held twice as far out.

    Given near_span and near_n, an edge whose slicer has turned at the other
    edge starts in a window of near_span about that turn, and a scan whose
    open windows all lie within near_span has near_n levels, not n.

    With batch, each round takes every direction and group with an edge open,
    in turn, in one call: probe([levels, levels, ..]) returns their decisions
    in order, the scans run one after another; each scan is planned from what
    was known before the round.
    """
    m = len(guess)
    lo_lim, hi_lim = limits
    if not lo_lim < hi_lim or any(not lo_lim <= g <= hi_lim for g in guess):
        raise OffsetError(f"scan: guesses {guess} outside the input range {limits}")
    groups = [list(range(m))] if groups is None else [list(g) for g in groups]
    if sorted(k for g in groups for k in g) != list(range(m)):
        raise OffsetError(f"scan: groups {groups} do not hold each of {m} slicers once")
    max_scans = MAX_SCANS * len(groups) if max_scans is None else max_scans
    plan = [(d, g) for d in (first_rising, not first_rising) for g in groups]

    def centred(c, w):
        return max(c - w / 2, lo_lim), min(c + w / 2, hi_lim)

    # an edge's levels in the run's own sense: y = x rising, y = -x falling
    win = {up: [centred(g, span) for g in guess] for up in (True, False)}
    held_y = {up: [-np.inf] * m for up in (True, False)}    # the furthest level still in the run
    turn_y = {up: [np.inf] * m for up in (True, False)}     # the nearest level where the run turned
    edge = {up: [None] * m for up in (True, False)}
    conflict = [0.0] * m
    moves = {up: [0] * m for up in (True, False)}
    reach = {up: [1] * m for up in (True, False)}           # the anchor's distance beyond, in steps, if over the gap
    resets = {up: [0] * m for up in (True, False)}
    hold = {up: [hold_gap] * m for up in (True, False)}
    near = [None] * m                                        # the last turn's level, either edge
    if (near_span is None) != (near_n is None) or (near_n is not None and not 2 <= near_n <= n):
        raise OffsetError(f"scan: near_span {near_span} and near_n {near_n}: both or neither, 2 <= near_n <= {n}")
    turn, scans = 0, 0

    def plan_scan(up, group):
        for k in group:
            a, b = win[up][k]
            fresh = held_y[up][k] == -np.inf and turn_y[up][k] == np.inf
            if fresh and near[k] is not None and near_span is not None:
                win[up][k] = centred(near[k], near_span)     # the other edge's turn, a narrow window
            elif fresh and near[k] is not None and not a <= near[k] <= b:
                win[up][k] = centred(near[k], span)          # the other edge's turn, not the guess
        ns = n
        if near_span is not None and all(win[up][k][1] - win[up][k][0] <= near_span * (1 + 1e-9)
                                         for k in group if edge[up][k] is None):
            ns = near_n
        levels = []
        for k in range(m):
            a, b = win[up][k]
            x, step = np.linspace(a, b, ns), (b - a) / (ns - 1)
            known = [v for v in (held_y[True][k], turn_y[True][k], -held_y[False][k], -turn_y[False][k])
                     if np.isfinite(v)]
            if k not in group:                               # beyond both edges as far as known
                held = min([a] + known) - hold[up][k] if up else max([b] + known) + hold[up][k]
                row = [held] * (ns + 2)
            elif up:
                row = [min([a] + known) - max(reach[up][k] * step, anchor_gap)] * 2 + list(x)
            else:
                row = [max([b] + known) + max(reach[up][k] * step, anchor_gap)] * 2 + list(x[::-1])
            levels.append([float(min(max(v, lo_lim), hi_lim)) for v in row])
        return levels, ns

    def settle_slot(up, group, dec):
        """The slot after which the scan's open edges are all known, or None: each slicer
        has left its run at the anchor or turned past it (decisions after are not read)."""
        run, last = int(not up), 0
        for k in group:
            if edge[up][k] is not None:
                continue
            j = next((i for i, d in enumerate(dec[k]) if d != run), None)
            if j is None:
                return None
            last = max(last, j, 1)                           # both anchor decisions, at least
        return last

    def read_scan(up, group, levels, ns, dec):
        """False when a held slicer left its run (the scan is not read).  A scan that
        ended once settled has fewer than ns + 2 decisions."""
        if len(dec) != m or len({len(d) for d in dec}) != 1 or not 0 < len(dec[0]) <= ns + 2:
            raise OffsetError(f"scan: decisions for {len(dec)} slicers, not {m} of {ns + 2} or fewer")
        for k in range(m):
            if any(d not in (0, 1) for d in dec[k]):
                raise OffsetError(f"scan: slicer {k}'s decisions {dec[k]!r} are not all 0 or 1")
        run = int(not up)
        last = settle_slot(up, group, dec)
        if last is None:
            if len(dec[0]) < ns + 2:
                raise OffsetError(f"scan: {len(dec[0])} decisions of {ns + 2} and the scan is not settled")
            last = ns + 1
        # a held slicer's decision reaches the scanned ones up to 2 UI later: the slots to the last read count
        broke = [k for k in range(m) if k not in group and any(d != run for d in dec[k][:last + 1])]
        for k in broke:                                      # a held slicer left its run: hold it further out
            hold[up][k] *= 2
        if broke:
            return False
        sense = 1 if up else -1
        for k in group:
            if edge[up][k] is not None:
                continue
            a, b = win[up][k]
            anchor = levels[k][0]
            if dec[k][0] != run or dec[k][1] != run:         # no run at the anchor: move it out
                if anchor <= lo_lim or anchor >= hi_lim:
                    raise OffsetError(f"scan: slicer {k}'s {'rising' if up else 'falling'} anchor at "
                                      f"{anchor:.4f} V, the end of its input range, does not decide {run}")
                reach[up][k] = 2 * max(reach[up][k], int(np.ceil(anchor_gap * (ns - 1) / max(b - a, 1e-12))))
                continue
            lo, hi = approach(levels[k][1:len(dec[k])], dec[k][1:], up)
            y_held, y_turn = (lo, hi) if up else (-hi, -lo)
            L, H = max(held_y[up][k], y_held), min(turn_y[up][k], y_turn)
            if L - H > resolution and resets[up][k] < MAX_RESETS:   # a wide conflict: this scan's alone
                L, H = y_held, y_turn
                resets[up][k] += 1
            held_y[up][k], turn_y[up][k], reach[up][k] = L, H, 1
            if np.isfinite(H):
                near[k] = sense * H
            if H - L <= resolution * (1 + 1e-9):              # within resolution, or a conflict
                edge[up][k] = sense * 0.5 * (L + H)
                conflict[k] = max(conflict[k], L - H)
            elif np.isfinite(H):                             # a quarter of the gap either side
                q = (H - L) / 4
                win[up][k] = tuple(sorted((sense * (L - q), sense * (H + q))))
                win[up][k] = (max(win[up][k][0], lo_lim), min(win[up][k][1], hi_lim))
            else:                                            # no turn yet: on past the window's end
                w = (b - a) * (2 if moves[up][k] else 1)     # the first move keeps the width, later ones double it
                moves[up][k] += 1
                if (b >= hi_lim) if up else (a <= lo_lim):
                    raise OffsetError(f"scan: slicer {k}'s {'rising' if up else 'falling'} decisions do not "
                                      f"turn anywhere {'up' if up else 'down'} to "
                                      f"{hi_lim if up else lo_lim:.4f} V, the end of its input range")
                win[up][k] = (b, min(b + w, hi_lim)) if up else (max(a - w, lo_lim), a)
        return True

    while scans < max_scans:
        if batch:                                            # every direction and group with an edge open
            todo = [(up, g) for up, g in plan if any(edge[up][k] is None for k in g)][:max_scans - scans]
        else:                                                # the next one, in turn
            for _ in plan:
                up, group = plan[turn % len(plan)]
                turn += 1
                if any(edge[up][k] is None for k in group):
                    break
            todo = [(up, group)]
        planned = [(up, g) + plan_scan(up, g) for up, g in todo]
        if batch:                                            # the round's last scan may end once settled
            end_up, end_g = planned[-1][:2]
            decs = probe([lv for _, _, lv, _ in planned], lambda dec: settle_slot(end_up, end_g, dec) is not None)
            if len(decs) != len(planned):
                raise OffsetError(f"scan: decisions for {len(decs)} scans, not {len(planned)}")
        else:
            decs = [probe(planned[0][2])]
        for (up, g, lv, ns), dec in zip(planned, decs):
            scans += 1
            if not read_scan(up, g, lv, ns, dec) and not batch:
                turn -= 1                                    # the same scan again
        if all(e is not None for e in edge[True] + edge[False]):
            thr = [0.5 * (edge[True][k] + edge[False][k]) for k in range(m)]
            mem = [edge[False][k] - edge[True][k] for k in range(m)]
            return thr, mem, conflict, scans
    stuck = [k for k in range(m) if edge[True][k] is None or edge[False][k] is None]
    raise OffsetError(f"scan: slicers {stuck} not bracketed to {resolution * 1e3:.2f} mV in {max_scans} scans")


def run_batch(probe, scans, settled=None):
    """Scans one after another in one call of probe: each slicer's levels joined, its
    decisions split back by scan.  Given settled (of the last scan's decisions so far),
    probe may end the run once it holds, and the last scan has fewer decisions."""
    i0 = sum(len(sc[0]) for sc in scans[:-1])
    joined = [sum((sc[k] for sc in scans), []) for k in range(len(scans[0]))]
    if settled is None:
        rows = probe(joined)
    else:
        rows = probe(joined, lambda rows: len(rows[0]) > i0 and settled([r[i0:] for r in rows]))
    out, i = [], 0
    for sc in scans:
        n = len(sc[0])
        out.append([row[i:i + n] for row in rows])
        i += n
    return out


# ------------------------------------------------------------------------------
# decision function and the search on it
# ------------------------------------------------------------------------------
def decide_bands(bands, n_dec=N_DECISIONS):
    """Ones in n_dec decisions: slicer k decides 1 below t0 of its band (t0, t1),
    alternates within it (n_dec / 2), 0 from t1 on."""
    if any(not 0 <= t0 <= t1 <= N_CODES for t0, t1 in bands):
        raise OffsetError(f"bands {bands}: not 0 <= t0 <= t1 <= {N_CODES}")

    def decide(codes):
        return [n_dec if c < t0 else (n_dec // 2 if c < t1 else 0) for c, (t0, t1) in zip(codes, bands)]
    return decide


def nearest_code(v0, v63, level):
    """The code whose reference lies nearest level, on the line through codes 0 and 63."""
    return int(min(max(round((level - v0) / (v63 - v0) * (N_CODES - 1)), 0), N_CODES - 1))


# ------------------------------------------------------------------------------
# one sample
# ------------------------------------------------------------------------------
def sample(bench, net, vdd):
    figs = {}
    (voc_hi, r_hi), (voc_lo, r_lo) = net["hi"], net["lo"]
    rth = 0.5 * (r_hi + r_lo)
    bench.command([f"alter rth {rth:.6g}"])
    # two operating points: the sum at each parked level, the references at codes 63 and 0 (refgen
    # drives only slicer gates, so neither moves the other)
    r63, s_hi = bench.refs([N_CODES - 1] * N_SLICERS, pad=voc_hi)
    r0, s_lo = bench.refs([0] * N_SLICERS, pad=voc_lo)
    gain = (s_hi - s_lo) / (voc_hi - voc_lo)
    if not 0.1 < gain < 1 or s_hi - s_lo < 4 * SPAN_PARKED:
        raise OffsetError(f"parked sum levels {s_lo:.4f} and {s_hi:.4f} V: too close, or swapped")
    mid = 0.5 * (s_hi + s_lo)
    lsb = [(b - a) / (N_CODES - 1) for a, b in zip(r0, r63)]

    def probe_at(codes):
        # sum levels to pad levels through the DC gain, checked at each run's first level
        def probe(levels, settled=None):
            pad = [[voc_lo + (s - s_lo) / gain for s in row] for row in levels]
            warm = [[row[0]] * WARM + row for row in pad]
            dec, s0 = bench.run(codes, warm, None if settled is None else
                                lambda d: len(d[0]) > WARM and settled([row[WARM:] for row in d]))
            err = s0 - levels[0][0]
            if abs(err) > 0.2e-3:
                raise OffsetError(f"sum at t = 0 is {s0:.6f} V, {err * 1e3:.2f} mV off the DC gain's level")
            return [row[WARM:] for row in dec]
        return probe

    def batch_at(codes):
        # scans one after another in one run, WARM at its start only
        return lambda scans, settled=None: run_batch(probe_at(codes), scans, settled)

    def held(level):
        # each slicer's ones in N_HOLD decisions at its code, the sum held at a parked level
        def probe(codes):
            return [sum(row) for row in probe_at(codes)([[level] * N_HOLD] * N_SLICERS)]
        return probe

    offs, bands, runs = {}, {}, {}
    for tag, level in (("hi", s_hi), ("lo", s_lo)):
        # the low level's first codes from the high level's offsets: a slicer's own offset is most of both
        shift = PARKED_SHIFT[tag] if tag == "hi" else [o + PARKED_SHIFT["lo"] - PARKED_SHIFT["hi"] for o in offs["hi"]]
        guess = [nearest_code(r0[k], r63[k], level - (shift if tag == "hi" else shift[k])) for k in range(N_SLICERS)]
        bands[tag], runs[tag] = trip_bands(held(level), guess)
        # the offset the band brackets, to half a code: reference at the band's middle, on the line of codes 0 and 63
        offs[tag] = [level - (r0[k] + lsb[k] * 0.5 * (t0 + t1 - 1)) for k, (t0, t1) in enumerate(bands[tag])]

    hi, steps_hi = sign_sign(decide_bands(bands["hi"]))
    lo, steps_lo = sign_sign(decide_bands(bands["lo"]))
    centre = [centre_code(h, l) for h, l in zip(hi, lo)]
    ref_c, _ = bench.refs(centre)
    os_mid = [0.5 * (a + b) for a, b in zip(offs["hi"], offs["lo"])]
    predicted = [ref_c[k] + os_mid[k] for k in range(N_SLICERS)]
    guess = [p + CHECK_SHIFT for p in predicted]
    thr, memory, conflict, scans = scan_thresholds(batch_at(centre), guess, SPAN_CHECK, N_CHECK, RESOLUTION,
                                                   (0.0, vdd), groups=CHECK_GROUPS,
                                                   near_span=NEAR_CHECK[0], near_n=NEAR_CHECK[1], batch=True)

    for k in range(N_SLICERS):
        for tag in ("hi", "lo"):
            figs[f"band_{tag}_s{k}_code"] = bands[tag][k][0]
            figs[f"band_{tag}_s{k}_width"] = bands[tag][k][1] - bands[tag][k][0]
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
        figs[f"memory_s{k}_mv"] = memory[k] * 1e3
    w, _ = worst([figs[f"residual_s{k}_mv"] for k in range(N_SLICERS)])
    figs["residual_mv"] = abs(w)
    figs["memory_mv"], _ = worst([figs[f"memory_s{k}_mv"] for k in range(N_SLICERS)])
    figs["conflict_mv"] = 1e3 * max(conflict)
    figs["sum_high_mv"] = s_hi * 1e3
    figs["sum_low_mv"] = s_lo * 1e3
    figs["pad_high_mv"] = voc_hi * 1e3
    figs["pad_low_mv"] = voc_lo * 1e3
    figs["pad_source_ohm"] = rth
    figs["lsb_mv"] = 1e3 * sum(lsb) / N_SLICERS
    figs["search_steps"] = steps_hi + steps_lo
    figs["parked_runs"] = runs["hi"] + runs["lo"]
    figs["threshold_scans"] = scans
    figs["clock_delay_ps"] = 1e12 * bench.t_buf
    figs["transients"] = bench.runs
    figs["gear_retries"] = bench.gear_retries
    figs["simulated_ns"] = bench.sim_ns
    figs.update(bench.stats())                              # the cost, free of the machine's load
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
            net = pad.pad_network()
        finally:
            pad.close()
        bench = Bench(work, vdd, nominal)                        # after the pad's session: one ngspice at a time
        try:
            figs = sample(bench, net, vdd)
        finally:
            bench.close()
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
