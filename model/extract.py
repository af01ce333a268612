# ==============================================================================
# extract.py  the model's parameters from block simulations at a corner
# ==============================================================================
import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import spice                  # noqa: E402
from model import params      # noqa: E402

DECKS = ROOT / "benches" / "model"
UI = params.UI
PERIOD = params.N_SLICER * UI        # slicer clock period, 4 UI
STEP_DT = 1e-12                      # step responses' grid
STEP_LEN = 12 * UI                   # and their length after the step
JUMP = 3e-12                         # a delay code step moves the phase more than this
R_BENCH = 200.0                      # ohm, ZQ bench resistor (50 ohm at quarter scale)
OFS_SPAN = 0.032                     # V, slicer offset searched within +-OFS_SPAN
OFS_ROUNDS = 6                       # bisection rounds: 1 mV bracket


class ExtractError(RuntimeError):
    """A deck's output that can't give a parameter."""


# ------------------------------------------------------------------------------
# decks and tables
# ------------------------------------------------------------------------------
def deck_text(name, **subs):
    """A deck of benches/model with its @NAME@ tokens filled; a token left over raises."""
    path = DECKS / f"{name}.sp"
    if not path.exists():
        raise ExtractError(f"no deck {path}")
    text = path.read_text()
    for key, val in subs.items():
        text = text.replace(f"@{key}@", str(val))
    left = sorted(set(re.findall(r"@([A-Z0-9_]+)@", text)))
    if left:
        raise ExtractError(f"{name}: tokens not filled: {', '.join(left)}")
    return text


def table(path, names):
    """The named columns of a wrdata table; a missing column or a non-finite value raises."""
    w = spice.read_wrdata(path)
    out = {}
    for n in names:
        key = n.lower()
        if key not in w:
            raise ExtractError(f"{path}: no column {n}")
        if not np.all(np.isfinite(w[key])):
            raise ExtractError(f"{path}: column {n} is not finite")
        out[n] = w[key]
    return out


CPU = {}                             # CPU seconds of ngspice by deck name, this process
# block runs at a time: the longest chain (drv_r, dc, steps) sets the wall time; no more than the cores
JOBS = int(os.environ.get("EXTRACT_JOBS", str(min(4, os.cpu_count() or 1))))


SPARSE_RETRIES = {}                  # DC decks run again without KLU, by deck name, this process
KLU_LINE = ".option klu"


def run(text, sub, name):
    """spice.run, with this ngspice's own CPU seconds added to CPU[name].

    A DC sweep that stops under KLU ("dc simulation(s) aborted") runs once more on
    ngspice's own sparse solver, counted in SPARSE_RETRIES: at x_ss_1v14_m40c drv_r.sp's
    sweep stops at the carry 15 -> 16 under KLU and completes under Sparse, whose values
    equal KLU's to the digit wherever both converge (doc/failures.md).  Any other failure,
    or a second one, is raised."""
    try:
        return spice.run(text, sub, name, cpu=CPU)
    except spice.SimError:
        said = "".join(f.read_text(errors="replace") for f in (Path(sub) / f"{name}.log", Path(sub) / f"{name}.err")
                       if f.exists())
        if KLU_LINE not in text or "dc simulation(s) aborted" not in said:
            raise
    with spice.CPU_LOCK:
        SPARSE_RETRIES[name] = SPARSE_RETRIES.get(name, 0) + 1
    return spice.run(text.replace(KLU_LINE, "* .option klu: off, the sweep stopped under KLU"), sub, name, cpu=CPU)


def figure(figs, name, deck):
    if name not in figs:
        raise ExtractError(f"{deck}: printed no {name}")
    return figs[name]


def whole_codes(sweep, bits, n):
    """Rows of a code sweep at whole codes 0..n-1, whose decoded bits equal the code."""
    idx = []
    for c in range(n):
        hit = np.nonzero(np.abs(sweep - c) < 1e-6)[0]
        if hit.size != 1:
            raise ExtractError(f"code {c}: {hit.size} rows in the sweep")
        if abs(bits[hit[0]] - c) > 0.01:
            raise ExtractError(f"code {c}: the code nets decode to {bits[hit[0]]:.3f}")
        idx.append(hit[0])
    return np.array(idx)


# ------------------------------------------------------------------------------
# driver, replica, rep_line, hybrid, channel, refgen (DC)
# ------------------------------------------------------------------------------
def drv_resistances(tab):
    i = whole_codes(tab["v-sweep"], tab["bits"], params.N_CODE)
    return {k: [float(x) for x in tab[c][i]] for k, c in
            (("r_pu_ohm", "r_pu"), ("r_pd_ohm", "r_pd"), ("r_rep_pu_ohm", "r_rpu"), ("r_rep_pd_ohm", "r_rpd"))}


def rep_line_dc(code_tab, trim_tab, pu):
    """g_leg_s[pu] with every trim leg off; g_trim_s[T] = G(pu, T) - G(pu, 31); the fit's DC R."""
    i = whole_codes(code_tab["v-sweep"], code_tab["bits"], params.N_CODE)
    j = whole_codes(trim_tab["v-sweep"], trim_tab["tbits"], params.N_TRIM)
    if np.any(np.abs(trim_tab["pbits"][j] - pu) > 0.01):
        raise ExtractError(f"rep_line: trim sweep not at pull-up code {pu}")
    g_leg = code_tab["g_leg"][i]
    g_all = trim_tab["g_all"][j]
    if abs(g_all[-1] - g_leg[pu]) > 1e-3 * g_leg[pu]:
        raise ExtractError("rep_line: trim code 31 is not the legs alone")
    r_fit = code_tab["r_fit"][i]
    if np.ptp(r_fit) > 0.01 * np.mean(r_fit):
        raise ExtractError("rep_line: the fitted part's DC resistance moves with the code")
    return dict(g_leg_s=[float(x) for x in g_leg], g_trim_s=[float(x) for x in g_all - g_all[-1]],
                r_fit_dc_ohm=float(np.mean(r_fit)))


def vref_codes(tab):
    """Output k of refgen at code 16k + c: one table of 16 whole codes, four outputs."""
    i = whole_codes(tab["v-sweep"], tab["rbits"], 16)
    return [float(tab[f"v(ref{k})"][i[c]]) for k in range(4) for c in range(16)]


# ------------------------------------------------------------------------------
# slicer: sampling delay and offset
# ------------------------------------------------------------------------------
def rising(t, v, level):
    """Rising crossings of level, linearly interpolated."""
    a, b = v[:-1] - level, v[1:] - level
    k = np.nonzero((a < 0) & (b >= 0))[0]
    return t[k] + a[k] / (a[k] - b[k]) * (t[k + 1] - t[k])


def flip_instant(steps, bits):
    """The step time at which the decision turns from 1 (step early) to 0 (step late): the midpoint.

    bits must be all 1 up to one place and all 0 after it.
    """
    b = np.asarray(bits, int)
    if b.size != len(steps) or b.size < 2:
        raise ExtractError("flip_instant: steps and bits differ in length")
    turn = np.nonzero(np.diff(b) != 0)[0]
    if turn.size != 1 or b[0] != 1 or b[-1] != 0:
        raise ExtractError(f"flip_instant: decisions {''.join(map(str, b))} do not turn once from 1 to 0")
    k = turn[0]
    return 0.5 * (steps[k] + steps[k + 1])


def slicer_delay(work, header, netlist, vdd):
    """Sampling instant after the slicer clock's 50% rise, coarse (40 ps) then fine (4 ps) scan."""
    n = 12
    tclk = None
    ts0, dts = -0.1e-9, 40e-12
    for rnd in range(2):
        sub = spice.prepare(work / f"slicer_ap{rnd}", header, netlist)
        figs = run(deck_text("slicer_ap", TS0=f"{{tclk{ts0:+.6e}}}", DTS=f"{dts:.6e}"), sub, "slicer_ap")
        tclk = figure(figs, "tclk_s", "slicer_ap")
        cols = [f"v(sck{i})" for i in range(n)] + [f"v(q{i})" for i in range(n)]
        tab = table(sub / "ap.dat", ["time"] + cols)
        t = tab["time"]
        cross, bits = [], []
        for i in range(n):
            x = rising(t, tab[f"v(sck{i})"], vdd / 2)
            if x.size != 1:
                raise ExtractError(f"slicer_ap: clock {i} rose {x.size} times")
            cross.append(x[0])
            bits.append(int(tab[f"v(q{i})"][-1] > vdd / 2))
        steps = tclk + ts0 + dts * np.arange(n)
        flip = flip_instant(steps, bits)
        ts0, dts = flip - tclk - 5.5 * 4e-12, 4e-12
    return flip - float(np.mean(cross))


OFS_DECISION = 3                     # the fourth decision: the kick on the 0.57 pF references settled


def offset_decisions(tab, tclk, vdd):
    """Each slicer's fourth decision (clock k rises at tclk + k UI and every 4 UI after)."""
    t = tab["time"]
    out = []
    for k in range(params.N_SLICER):
        x = rising(t, tab[f"v(sck{k})"], vdd / 2)
        if x.size < OFS_DECISION + 1:
            raise ExtractError(f"slicer_ofs: clock {k} rose {x.size} times, {OFS_DECISION + 1} or more expected")
        ts = x[OFS_DECISION] + 0.35e-9
        if ts > t[-1]:
            raise ExtractError("slicer_ofs: the run ends before the decision")
        out.append(int(np.interp(ts, t, tab[f"v(q{k})"]) > vdd / 2))
    return out


def slicer_offsets(work, header, netlist, vdd):
    """Bisect each reference about the common mode: offset = the reference level, less sum, at the turn."""
    lo = np.full(params.N_SLICER, -OFS_SPAN)
    hi = np.full(params.N_SLICER, OFS_SPAN)
    for rnd in range(OFS_ROUNDS):
        x = 0.5 * (lo + hi)
        sub = spice.prepare(work / f"slicer_ofs{rnd}", header, netlist)
        figs = run(deck_text("slicer_ofs", **{f"X{k}": f"{x[k]:.6e}" for k in range(params.N_SLICER)}),
                   sub, "slicer_ofs")
        tab = table(sub / "ofs.dat", ["time"] + [f"v(sck{k})" for k in range(4)] + [f"v(q{k})" for k in range(4)])
        q = offset_decisions(tab, figure(figs, "tclk_s", "slicer_ofs"), vdd)
        for k in range(params.N_SLICER):
            if q[k]:
                lo[k] = x[k]
            else:
                hi[k] = x[k]
    # A bracket still on an end of the span never saw the turn: the offset may lie beyond.
    for k in range(params.N_SLICER):
        if lo[k] == -OFS_SPAN or hi[k] == OFS_SPAN:
            raise ExtractError(f"slicer {k}: offset at or beyond +-{OFS_SPAN * 1e3:.0f} mV")
    return [float(v) for v in 0.5 * (lo + hi)]


# ------------------------------------------------------------------------------
# clock path: sampling instants at every delay code
# ------------------------------------------------------------------------------
def code_phases(edges, t_steps, tf):
    """Each slicer's settled clock phase (frame, unwrapped) at every delay code.

    edges: each slicer's rising clock crossings; t_steps: the times of the 15 code
    steps.  All four slicers' edges form one stream, one edge a UI.  A step shows at
    the slicers some latency after it as a burst of changed edges: each slicer's
    first edge, and once more the slicer whose edge was in the delay line while the
    load switched on.  A burst starts at the first edge after the step that moves
    more than 3 JUMP and no sooner than 4.5 UI after the last burst's start; a
    code's phase is each slicer's last edge before the next burst.
    """
    stream = []
    for k, x in enumerate(edges):
        x = np.asarray(x, float)
        if x.size < 2:
            raise ExtractError(f"clock: slicer {k} has {x.size} edges")
        ph = np.unwrap((x - tf) % PERIOD * 2 * np.pi / PERIOD) * PERIOD / (2 * np.pi)
        moved = np.concatenate([[0.0], np.abs(np.diff(ph))])
        stream += [(xi, k, pi, mi) for xi, pi, mi in zip(x, ph, moved)]
    stream.sort()
    starts, last = [], -np.inf
    for T in t_steps:
        s = next((e[0] for e in stream if e[0] > T and e[0] > last + 4.5 * UI and e[3] > 3 * JUMP), None)
        if s is None or s - T > 8 * UI:
            raise ExtractError(f"clock: the code step at {T * 1e9:.2f} ns does not reach the slicers")
        starts.append(s)
        last = s
    out = np.zeros((len(t_steps) + 1, len(edges)))
    bounds = [-np.inf] + starts + [np.inf]
    for c in range(len(t_steps) + 1):
        for k in range(len(edges)):
            mine = [e for e in stream if e[1] == k and bounds[c] <= e[0] < bounds[c + 1]]
            if not mine:
                raise ExtractError(f"clock: slicer {k} has no edge at code {c}")
            out[c, k] = mine[-1][2]
    if np.any(np.diff(out, axis=0) <= JUMP):
        raise ExtractError("clock: a code step moves a slicer by less than 3 ps (or backwards)")
    return out, starts


def edge_errors(t, ck, phases, vdd, t_from):
    """Lost or extra divider edges: every interval off its nominal by more than 1 UI, and the
    count of each phase's rises against half of ck_d's."""
    n_ck = rising(t, ck, vdd / 2)
    n_ck = n_ck[n_ck > t_from]
    bad = int(np.sum(np.abs(np.diff(n_ck) - 2 * UI) > UI))
    for x in phases:
        x = x[x > t_from]
        bad += int(np.sum(np.abs(np.diff(x) - PERIOD) > UI))
        bad += max(0, abs(2 * x.size - n_ck.size) - 2)
    return bad


def sampling_instants(tab, vdd, tf, ts0, tc, delay):
    """t_sample_s[code][k] = slicer k's clock 50% rise + delay, in the frame, modulo 4 UI."""
    t = tab["time"]
    t_from = ts0 - 2 * PERIOD               # two periods of code 0 before the first step
    edges = []
    for k in range(params.N_SLICER):
        x = rising(t, tab[f"v(sck{k})"], vdd / 2)
        edges.append(x[x > t_from])
    ph, starts = code_phases(edges, ts0 + tc * np.arange(params.N_DELAY - 1), tf)
    bad = edge_errors(t, tab["v(ckd)"], edges, vdd, t_from)
    # start-up drift: code 0's last two edges of each slicer (one period apart)
    drift = 0.0
    for x in edges:
        x0 = x[x < starts[0]]
        if x0.size < 2:
            raise ExtractError("clock: fewer than two edges at code 0")
        drift = max(drift, abs(((x0[-1] - x0[-2]) - PERIOD)))
    return (ph + delay) % PERIOD, bad, drift


def pd_per_code(tab, vdd, tf, ts0, tc):
    """ckpd's decision (0/1) at each delay code of clk.sp, read 1 ns after slicer 0's last clock
    edge at the code (its SR latch holds the decision until the next edge, 4 UI later)."""
    t = tab["time"]
    edges = [rising(t, tab[f"v(sck{k})"], vdd / 2) for k in range(params.N_SLICER)]
    edges = [x[x > ts0 - 2 * PERIOD] for x in edges]
    _, starts = code_phases(edges, ts0 + tc * np.arange(params.N_DELAY - 1), tf)
    bounds = list(starts) + [t[-1] - 1e-9]
    out = []
    for c in range(params.N_DELAY):
        x = edges[0][edges[0] < bounds[c]]
        if x.size == 0:
            raise ExtractError(f"clock: no slicer-0 clock edge at code {c}")
        v = float(np.interp(x[-1] + 1e-9, t, tab["v(pdq)"]))
        if 0.25 * vdd < v < 0.75 * vdd:
            raise ExtractError(f"clock: ckpd's output at code {c} sits mid-rail ({v:.3f} V)")
        out.append(int(v > vdd / 2))
    return out


# ------------------------------------------------------------------------------
# step responses at sum
# ------------------------------------------------------------------------------
def pulse(v0, v1, t_first, width, period):
    """A PULSE source text from level v0 moving to v1 at t_first, 30 ps edges."""
    return f"PULSE({v0:.4g} {v1:.4g} {t_first:.6e} 30p 30p {width - 30e-12:.6e} {period:.6e})"


def phase_sources(vdd, tf):
    """ck_k high during [tf + k UI, tf + (k+2) UI) modulo 4 UI, each starting at its running level."""
    out = {}
    for k in range(4):
        rise = (tf + k * UI) % PERIOD
        fall = (rise + 2 * UI) % PERIOD
        if rise < fall:
            out[f"CK{k}"] = pulse(0, vdd, rise, 2 * UI, PERIOD)
        else:
            out[f"CK{k}"] = pulse(vdd, 0, fall, 2 * UI, PERIOD)
    return out


def pwl_steps(levels, times, edge):
    """PWL from levels[0], moving to levels[i] at times[i - 1] with linear edges."""
    pts = [f"0 {levels[0]:.4g}"]
    for v0, v1, t in zip(levels, levels[1:], times):
        pts += [f"{t:.6e} {v0:.4g}", f"{t + edge:.6e} {v1:.4g}"]
    return "PWL(" + " ".join(pts) + ")"


def step_response(t, v, t0, dt, n):
    """v on the grid t0 + i*dt (i < n) less its value at t0."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2 or np.any(np.diff(t) <= 0):
        raise ExtractError("step: time must rise and match the values")
    grid = t0 + dt * np.arange(n)
    if grid[0] < t[0] or grid[-1] > t[-1]:
        raise ExtractError("step: the grid runs outside the simulated time")
    y = np.interp(grid, t, v)
    return y - y[0]


# One run, far end parked low at the start, near low; every event on a rising ck0.
# (name, UI recorded after it): the first own rise is recorded long and gives the
# own tail, the others are recorded OWN_SHORT and take that tail after it.
OWN_SHORT = 4 * UI
STEP_EVENTS = (("own_rise_lo_v", STEP_LEN), ("own_fall_lo_v", OWN_SHORT), ("far_step_v", STEP_LEN),
               ("own_rise_hi_v", OWN_SHORT), ("own_fall_hi_v", OWN_SHORT))
STEP_TF = 4.5 * UI                   # the first event: every phase clock has risen once


def step_times(tf=STEP_TF):
    """Each event's time, and the run's end."""
    t, out = tf, {}
    for name, rec in STEP_EVENTS:
        out[name] = t
        t += rec
    return out, t


def step_deck(vdd, codes):
    times, tend = step_times()
    subs = dict(PU=codes["pu"], PD=codes["pd"], TRIM=codes["trim"], TEND=f"{tend + 10e-12:.6e}",
                **phase_sources(vdd, STEP_TF))
    own = [times[k] for k in ("own_rise_lo_v", "own_fall_lo_v", "own_rise_hi_v", "own_fall_hi_v")]
    for k in range(4):
        subs[f"D{k}"] = pwl_steps([0, vdd, 0, vdd, 0], [t + (k - 1.5) * UI for t in own], 50e-12)
    subs["FAR"] = pwl_steps([0, vdd], [times["far_step_v"]], 30e-12)
    return deck_text("step", **subs)


def continued(y, n, per):
    """y (held after its end in the model) continued to n samples for the record split.

    Past its end the line's tail moves by a power of time: each period's move is the last
    period's times (t / t_last)^-q, q from the last two periods' moves (t from the step).
    """
    y = np.asarray(y, float)
    if n <= y.size:
        return y[:n]
    d1, d0 = y[-1] - y[-1 - per], y[-1 - per] - y[-1 - 2 * per]
    k = (y.size - 1) / per                                  # periods from the step to the end
    if d0 * d1 <= 0 or abs(d1) >= abs(d0):
        return np.pad(y, (0, n - y.size), "edge")
    q = np.log(d0 / d1) / np.log((k - 0.5) / (k - 1.5))
    j = np.arange(1, n - y.size + 1) / per                 # periods past the end
    # the integral of d1 ((k - 0.5 + x) / (k - 0.5))^-q dx from 0 to j
    a = k - 0.5
    move = d1 * a / (1 - q) * (((a + j) / a) ** (1 - q) - 1) if abs(q - 1) > 1e-6 else d1 * a * np.log((a + j) / a)
    return np.concatenate([y, y[-1] + move])


def split_steps(t, v, tf, dt=STEP_DT):
    """The far step and four own steps from the run's v(sum), each on the grid dt for STEP_LEN.

    Each event's record is v less its value at the event, less what the events before it
    still add: their steps, continued past STEP_LEN by `continued`.  A record shorter than
    STEP_LEN is continued by the long own rise's tail: the line's settling after the own
    edges is linear, so every own step's tail past OWN_SHORT is the rise's, mirrored for a
    fall (at tt the four agree to 0.4 mV from 4 UI on in 12 UI runs: The lane model, 2.3).
    """
    times, tend = step_times(tf)
    n = int(round(STEP_LEN / dt))
    per = int(round(UI / dt))
    if tend > t[-1] + dt:
        raise ExtractError(f"step: the run ends at {t[-1] * 1e9:.3f} ns, before its last event's record")
    done = {}
    for name, rec in STEP_EVENTS:
        te = times[name]
        k = int(round(rec / dt))
        seg = step_response(t, v, te, dt, k)
        for prev, y in done.items():                 # the earlier steps' moves over this record
            i0 = int(round((te - times[prev]) / dt))
            y = continued(y, i0 + k, per)
            seg = seg - (y[i0:] - y[i0])
        if k < n:
            if not name.startswith("own_"):
                raise ExtractError(f"step: {name} recorded shorter than {STEP_LEN / UI:.0f} UI")
            sign = 1.0 if "_rise_" in name else -1.0
            tail = np.asarray(done["own_rise_lo_v"])
            seg = np.concatenate([seg, seg[-1] + sign * (tail[k:] - tail[k - 1])])
        done[name] = seg
    return {name: [float(x) for x in y] for name, y in done.items()}


def steps(work, header, netlist, vdd, codes):
    """The far step and the four own steps at sum, from one run of step.sp."""
    sub = spice.prepare(work / "step", header, netlist)
    figs = run(step_deck(vdd, codes), sub, "step")
    tf = figure(figs, "tf_s", "step")
    if abs(tf - STEP_TF) > 1e-13:
        raise ExtractError(f"step: the deck's tf {tf:.6e} is not extract.py's {STEP_TF:.6e}")
    tab = table(sub / "step.dat", ["time", "v(sum)"])
    return split_steps(tab["time"], tab["v(sum)"], tf)


# ------------------------------------------------------------------------------
# the parameter set
# ------------------------------------------------------------------------------
def operating_codes(p):
    """The step responses' codes at this corner: pull-up and pull-down nearest 50 ohm in the sweep."""
    pu = int(np.argmin(np.abs(np.asarray(p["r_pu_ohm"]) - 50.0)))
    pd = int(np.argmin(np.abs(np.asarray(p["r_pd_ohm"]) - 50.0)))
    return dict(pu=pu, pd=pd)


def null_trim(p, pu, pd):
    """The echo trim with the smallest DC own echo (worst of far parked low and high) in the DC network."""
    from model.lane_model import dc_terms, echo_dc
    q = dict(p, r_bench_ohm=R_BENCH)
    return int(np.argmin([echo_dc(dc_terms(q, pu, pd, t)) for t in range(32)]))


def zq_present(netlist_text):
    return all(re.search(rf"^\s*\.subckt\s+{n}\b", netlist_text, re.M | re.I) for n in ("zq_rep", "zq_cmp"))


def driver_chain(work, header_text, netlist_text, base):
    """Driver sweep, then the DC network at the code nearest 50 ohm, then the step responses there."""
    p, vdd = dict(base), base["vdd"]
    sub = spice.prepare(work / "drv_r", header_text, netlist_text)
    run(deck_text("drv_r"), sub, "drv_r")
    p.update(drv_resistances(table(sub / "drv_r.dat", ["v-sweep", "bits", "r_pu", "r_pd", "r_rpu", "r_rpd"])))
    codes = operating_codes(p)

    sub = spice.prepare(work / "dc", header_text, netlist_text)
    figs = run(deck_text("dc", PU=codes["pu"]), sub, "dc")
    for k in ("r_p_ohm", "r_r_ohm", "r_line_dc_ohm"):
        p[k] = figure(figs, k, "dc")
    p.update(rep_line_dc(table(sub / "dc_code.dat", ["v-sweep", "bits", "g_leg", "r_fit"]),
                         table(sub / "dc_trim.dat", ["v-sweep", "tbits", "pbits", "g_all"]), int(codes["pu"])))
    codes["trim"] = null_trim(p, codes["pu"], codes["pd"])

    p["step_dt_s"] = STEP_DT
    p.update(steps(work, header_text, netlist_text, vdd, codes))
    return p, codes


def references(work, header_text, netlist_text):
    sub = spice.prepare(work / "ref", header_text, netlist_text)
    run(deck_text("ref"), sub, "ref")
    return vref_codes(table(sub / "dc_ref.dat", ["v-sweep", "rbits"] + [f"v(ref{k})" for k in range(4)]))


def clock_run(work, header_text, netlist_text):
    sub = spice.prepare(work / "clk", header_text, netlist_text)
    figs = run(deck_text("clk"), sub, "clk")
    tab = table(sub / "clk.dat", ["time", "v(ckd)"] + [f"v(sck{k})" for k in range(4)] + ["v(pdq)"])
    return tab, figs


def extract(workdir, header_text, netlist_text, corner, vdd, temp, figures=None):
    """The corner's parameter set, validated; `figures`, when a dict, gets the checks' own figures.

    The independent chains of block runs go side by side, JOBS at a time: the driver
    (sweep, DC network, steps), references, slicer aperture, slicer offsets, clock
    path and ZQ.  A chain that fails fails the set; figures["cpu_s"] is the CPU of
    this set's ngspice runs alone.
    """
    figures = {} if figures is None else figures
    work = Path(workdir)
    if not zq_present(netlist_text):
        raise ExtractError("the netlist has no zq_rep or zq_cmp: the ZQ parameters can't be simulated")
    p = dict(corner=corner, vdd=float(vdd), temp=float(temp), ui_s=UI)
    cpu0, retries0 = dict(CPU), sum(SPARSE_RETRIES.values())
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        jobs = dict(
            driver=pool.submit(driver_chain, work, header_text, netlist_text, dict(p)),
            clk=pool.submit(clock_run, work, header_text, netlist_text),
            offset=pool.submit(slicer_offsets, work, header_text, netlist_text, vdd),
            delay=pool.submit(slicer_delay, work, header_text, netlist_text, vdd),
            zq=pool.submit(zq, work, header_text, netlist_text, vdd),
            ref=pool.submit(references, work, header_text, netlist_text),
        )
        # every chain ends before the first failure (in this fixed order) is raised
        done = {}
        errors = []
        for name, job in jobs.items():
            try:
                done[name] = job.result()
            except Exception as err:          # re-raised below, after the pool has drained
                errors.append(err)
    figures["cpu_s"] = sum(CPU.get(k, 0.0) - cpu0.get(k, 0.0) for k in CPU)
    figures["dc_sparse_retries"] = sum(SPARSE_RETRIES.values()) - retries0
    if errors:
        raise errors[0]
    drv, codes = done["driver"]
    p.update(drv)
    p["vref_v"] = done["ref"]
    p["slicer_delay_s"] = done["delay"]
    p["slicer_offset_v"] = done["offset"]

    tab, figs = done["clk"]
    ts, bad, drift = sampling_instants(tab, vdd, figure(figs, "tf_s", "clk"), figure(figs, "ts0_s", "clk"),
                                       figure(figs, "tc_s", "clk"), p["slicer_delay_s"])
    figures["div_edge_errors"] = bad
    figures["clk_start_drift_ps"] = round(drift * 1e12, 2)
    if bad:
        raise ExtractError(f"clock: {bad} lost or extra divider edges")
    p["t_sample_s"] = ts.tolist()
    p["ph_map"] = pd_per_code(tab, vdd, figure(figs, "tf_s", "clk"), figure(figs, "ts0_s", "clk"),
                              figure(figs, "tc_s", "clk"))

    p.update(done["zq"])
    p["r_bench_ohm"] = R_BENCH
    p["run"] = (f"model/extract.py at {corner}, {spice.netlist_kind(netlist_text)}, "
                f"benches/model decks; step responses at pu {codes['pu']} pd {codes['pd']} "
                f"trim {codes['trim']} (this corner's sweep: nearest 50 ohm, trim nulling the DC echo); "
                f"rep_line trim sweep at pu "
                f"{codes['pu']}; r_bench_ohm is the ZQ bench resistor; divider start: div2q p0 low, p270 high (.ic)")
    return params.validate(p)


def zq_turn(levels, bits):
    """The pin level at which the comparator turns from 0 (below) to 1 (above): the midpoint."""
    b = np.asarray(bits, int)
    turn = np.nonzero(np.diff(b) != 0)[0]
    if b.size != len(levels) or turn.size != 1 or b[0] != 0 or b[-1] != 1:
        raise ExtractError(f"zq_cmp: decisions {''.join(map(str, b))} do not turn once from 0 to 1")
    return 0.5 * (levels[turn[0]] + levels[turn[0] + 1])


ZQ_DECIDE = 4e-9                     # q read this long after the comparator's clock (zq_ofs.sp runs to it)
ZQ_SETTLED = 1e-9                    # and unchanged over this last part of the run


def zq_decisions(tab, vdd):
    """Each copy's decision at the run's end; a q not at a rail there, or not settled over the
    last ZQ_SETTLED, fails (at x_ss_1v14_m40c the SR latch flips up to ~1 ns after the clock)."""
    t = np.asarray(tab["time"], float)
    out = []
    for k in range(8):
        q = np.asarray(tab[f"v(q{k})"], float)
        late = q[t >= t[-1] - ZQ_SETTLED]
        high = late > vdd / 2
        if late.size < 2 or np.any(np.abs(late - vdd / 2) < 0.4 * vdd) or high.any() != high.all():
            raise ExtractError(f"zq_ofs: q{k} is not decided and settled over the run's last "
                               f"{ZQ_SETTLED * 1e9:.0f} ns ({q[-1]:.3f} V at the end)")
        out.append(int(q[-1] > vdd / 2))
    return out


def zq(work, header, netlist, vdd):
    """zq_rep's legs by code; zq_cmp's offset by two rounds of eight pin levels (8 mV, then 1 mV)."""
    sub = spice.prepare(work / "zq_r", header, netlist)
    run(deck_text("zq_r"), sub, "zq_r")
    tab = table(sub / "zq_r.dat", ["v-sweep", "bits", "r_pu", "r_pd"])
    i = whole_codes(tab["v-sweep"], tab["bits"], params.N_CODE)
    out = dict(r_zq_pu_ohm=[float(x) for x in tab["r_pu"][i]], r_zq_pd_ohm=[float(x) for x in tab["r_pd"][i]])
    levels = -0.028 + 0.008 * np.arange(8)
    for rnd in range(2):
        sub = spice.prepare(work / f"zq_ofs{rnd}", header, netlist)
        figs = run(deck_text("zq_ofs", **{f"V{k}": f"{levels[k]:.6e}" for k in range(8)}), sub, "zq_ofs")
        tab = table(sub / "zq_ofs.dat", ["time", "v(clk)"] + [f"v(q{k})" for k in range(8)])
        x = rising(tab["time"], tab["v(clk)"], vdd / 2)
        if x.size != 1 or tab["time"][-1] < x[0] + ZQ_DECIDE:
            raise ExtractError(f"zq_ofs: the comparator's clock did not rise once with {ZQ_DECIDE * 1e9:.0f} ns to decide")
        turn = zq_turn(levels, zq_decisions(tab, vdd))
        levels = turn - 0.0035 + 0.001 * np.arange(8)
    # q = 1 above VDD/2 - offset: the offset adds to the pin.
    out["zq_offset_v"] = float(0.0 - turn)
    return out


# ------------------------------------------------------------------------------
# by hand
# ------------------------------------------------------------------------------
def peak(y):
    """The value of largest magnitude, with its sign."""
    y = np.asarray(y)
    return float(y[np.argmax(np.abs(y))])


def summary(p):
    ts = np.array(p["t_sample_s"])
    return "\n".join([
        f"corner = {p['corner']}",
        f"r_pu_ohm[0,21,63] = {p['r_pu_ohm'][0]:.1f} {p['r_pu_ohm'][21]:.1f} {p['r_pu_ohm'][63]:.1f}",
        f"r_pd_ohm[0,23,63] = {p['r_pd_ohm'][0]:.1f} {p['r_pd_ohm'][23]:.1f} {p['r_pd_ohm'][63]:.1f}",
        f"r_rep_pu_ohm[21] = {p['r_rep_pu_ohm'][21]:.1f}   r_rep_pd_ohm[23] = {p['r_rep_pd_ohm'][23]:.1f}",
        f"g_leg_s[21] = {p['g_leg_s'][21] * 1e3:.3f} mS   g_trim_s[0,16] = {p['g_trim_s'][0] * 1e3:.3f} "
        f"{p['g_trim_s'][16] * 1e3:.3f} mS   r_fit_dc_ohm = {p['r_fit_dc_ohm']:.1f}",
        f"r_zq_pu_ohm[21] = {p['r_zq_pu_ohm'][21]:.1f}   r_zq_pd_ohm[23] = {p['r_zq_pd_ohm'][23]:.1f}   "
        f"zq_offset_mv = {p['zq_offset_v'] * 1e3:.1f}",
        f"r_p_ohm = {p['r_p_ohm']:.1f}   r_r_ohm = {p['r_r_ohm']:.1f}   r_line_dc_ohm = {p['r_line_dc_ohm']:.2f}",
        f"vref_v[0,28,63] = {p['vref_v'][0]:.4f} {p['vref_v'][28]:.4f} {p['vref_v'][63]:.4f}",
        "slicer_offset_mv = " + " ".join(f"{x * 1e3:.1f}" for x in p["slicer_offset_v"]),
        f"slicer_delay_ps = {p['slicer_delay_s'] * 1e12:.1f}",
        "t_sample_ps[code 0] = " + " ".join(f"{x * 1e12:.1f}" for x in ts[0]),
        "t_sample_ps[code 15] = " + " ".join(f"{x * 1e12:.1f}" for x in ts[-1]),
        f"far_step_final_mv = {p['far_step_v'][-1] * 1e3:.1f}   far_step_peak_mv = {max(p['far_step_v']) * 1e3:.1f}",
    ] + [f"{k[:-2]}_final_mv = {p[k][-1] * 1e3:.2f}   {k[:-2]}_peak_mv = {peak(p[k]) * 1e3:.2f}"
         for k in params.OWN_STEPS])


def model_figures(p):
    """The model's optimum codes on this set, its worst TX phase there and the own-echo residue at it."""
    from model.lane_model import LaneModel
    m = LaneModel(p, noise_v=0.0)
    o = m.optimum()
    codes = {k: o[k] for k in ("pu", "pd", "trim", "ref", "delay")}
    phase = m.worst_tx_phase(codes)
    lo, hi = m.echo_at_phase(codes, phase)
    return dict(model_pu_code=codes["pu"], model_pd_code=codes["pd"], model_trim_code=codes["trim"],
                model_delay_code=codes["delay"], model_worst_tx_phase_ps=round(phase * 1e12, 2),
                model_echo_low_mv=round(lo * 1e3, 3), model_echo_high_mv=round(hi * 1e3, 3))


def main():
    global JOBS
    ap = argparse.ArgumentParser(description="the model's parameters from block simulations at a corner")
    ap.add_argument("--corner", default="tt_1v20_25c", choices=sorted(spice.CORNERS))
    ap.add_argument("--out", default=None, help="write the parameter set to this JSON file")
    ap.add_argument("--workdir", default=None, help="run folder (default build/extract/CORNER)")
    ap.add_argument("--nets", default=None,
                    help="a folder with the corner's header.spice and cells.spice (a signoff run's; default: "
                         "the kit's corner and circuits/, all schematic)")
    ap.add_argument("--jobs", type=int, default=JOBS, help="ngspice runs at a time")
    a = ap.parse_args()
    c = spice.CORNERS[a.corner]
    work = Path(a.workdir) if a.workdir else ROOT / "build" / "extract" / a.corner
    JOBS = a.jobs
    if a.nets:
        header, netlist = (Path(a.nets) / "header.spice").read_text(), (Path(a.nets) / "cells.spice").read_text()
        if f"* {a.corner}" not in header.splitlines()[0]:
            raise SystemExit(f"extract: {a.nets}/header.spice is not at {a.corner}")
    else:
        header, netlist = spice.corner_header(a.corner), spice.cells_netlist()
    figs = {}
    try:
        p = extract(work, header, netlist, a.corner, c["vdd"], c["temp"], figs)
    except (spice.SimError, ExtractError, params.ParamsError) as err:
        print(f"extract: {err}", file=sys.stderr)
        sys.exit(1)
    if a.out:
        params.save(p, a.out)
        print(f"written {a.out}")
    print(summary(p))
    for k, v in CPU.items():
        print(f"cpu_s_{k} = {v:.1f}")
    figs.update(model_figures(p))
    for k, v in figs.items():
        print(f"{k} = {v}")


if __name__ == "__main__":
    main()
