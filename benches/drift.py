# ==============================================================================
# drift.py  the lane on held codes while the supply or the junction moves
# ==============================================================================
import argparse
import os
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import lane  # noqa: E402
import measure as M  # noqa: E402
import spice  # noqa: E402
import train  # noqa: E402
import training  # noqa: E402
from model import extract  # noqa: E402

USAGE = """python3 benches/drift.py --netlist CELLS [--case NAME ...] [--no-cases] [--no-clock] [--workdir DIR]
CELLS: a cells.spice that signoff wrote (mux4_ea and predrv extracted), e.g. a blocks run's.
Figures print as `CASE.name = number`; the run fails on a check that can't run, never on a
figure: the rows it feeds stand in signoff/pending."""

UI = M.UI
PERIOD = 4 * UI             # slicer clock period

# ------------------------------------------------------------------------------
# cases: trained at one condition, run at another inside the specification's ranges
# ------------------------------------------------------------------------------
PRE_BITS = 40               # PRBS bits before the supply moves: the training's word alignment
RAMP_S = 35e-9              # a slow drift, as far as the clock path is concerned (it follows within a few cycles)
POST_BITS = 64              # PRBS bits after the ramp (the periodic ZQ update loads pu/pd early in them)


@dataclass(frozen=True)
class Case:
    name: str
    process: str            # the corner whose model sections (MOS, R, C) stand for the die
    vdd_train: float
    temp_train: float
    vdd_run: float          # the supply at the end of the move
    temp_run: float
    kind: str               # "ramp": the IP's supply moves within the run; "second": a second run at
                            # the run condition; "entry": mission entry at the training condition
    delay: int = -1         # >= 0: the trained delay forced there (the other passing window)

    def ramp(self):
        return self.kind == "ramp"


KINDS = ("ramp", "second", "entry")

CASES = (
    Case("tt_supply_fall", "tt_1v20_25c", 1.20, 25, 1.14, 25, "ramp"),
    Case("ss_supply_rise", "ss_1v14_125c", 1.14, 125, 1.26, 125, "ramp"),
    Case("ff_junction_hot", "ff_1v26_m40c", 1.26, -40, 1.26, 125, "second"),
    # the loop's entry and reach at the slow corner, and the typical corner's other passing window
    Case("ss_entry", "ss_1v14_125c", 1.14, 125, 1.14, 125, "entry"),
    Case("ss_hot_fall", "ss_1v14_125c", 1.26, 125, 1.14, 125, "ramp"),
    Case("ss_cold_fast_to_hot_slow", "ss_1v14_125c", 1.26, -40, 1.14, 125, "second"),
    Case("ss_hot_slow_to_cold_fast", "ss_1v14_125c", 1.14, 125, 1.26, -40, "second"),
    Case("tt_window0_fall", "tt_1v20_25c", 1.20, 25, 1.14, 25, "ramp", delay=0),
)

# the ends of the specification's ranges at which the reach table trains and runs (slow corner)
REACH_PROCESS = "ss_1v14_125c"
REACH_ENDS = ((1.14, -40), (1.14, 125), (1.26, -40), (1.26, 125))


def condition_header(process, vdd, temp):
    """The process corner's model sections at another supply and temperature."""
    h = spice.corner_header(process)
    h, n1 = re.subn(r"^\.temp .*$", f".temp {temp:g}", h, flags=re.M)
    h, n2 = re.subn(r"^\.param vdd=.*$", f".param vdd={vdd:g}", h, flags=re.M)
    if (n1, n2) != (1, 1):
        raise spice.SimError(f"drift: the header of {process} has no single .temp and .param vdd line")
    return h.replace(f"* {process}", f"* {process} models at {vdd:g} V, {temp:g} C", 1)


# ------------------------------------------------------------------------------
# measurements
# ------------------------------------------------------------------------------
def word_grid(edges, origin):
    """Word index of each rck300 edge on the grid of 8 UI from origin (an edge of the training run).

    A word keeps its index however far (under 4 UI) the RX clock moves; an edge
    that lands within 1 UI of the middle between two grid points can't be given one.
    """
    x = (np.asarray(edges, float) - origin) / (8 * UI)
    n = np.round(x).astype(int)
    if np.any(np.abs(x - n) > 0.5 - 1 / 8):
        raise M.MeasureError("drift: an RX word clock edge lies between two word slots of the training run")
    if np.any(np.diff(n) != 1):
        raise M.MeasureError("drift: the RX word clock lost or gained an edge")
    return n


def rx_stream(t, q, rck, vdd_min, origin):
    """RX bits by position on the training's word grid: (positions, bits, their word's latch time)."""
    ck = M.crossings(t, rck, vdd_min / 2, True)
    ck = ck[(ck > 4e-9) & (ck < t[-1] - 0.1e-9)]
    if ck.size < 10:
        raise M.MeasureError("drift: the RX 300 MHz clock does not run")
    n = word_grid(ck, origin)
    bits = np.stack([(M.sample(t, qk, ck) > vdd_min / 2).astype(int) for qk in q], axis=1)
    pos = (8 * n[:, None] + np.arange(8)[None, :]).reshape(-1)
    return pos, bits.reshape(-1), np.repeat(ck, 8)


def count_at(pos, rx, tx, compare, lat):
    """Errors of rx (at stream positions pos) against tx[pos + lat] where compare: (errors, bits)."""
    pos, rx, tx = np.asarray(pos, int), np.asarray(rx, int), np.asarray(tx, int)
    compare = np.asarray(compare, bool)
    if not (np.isin(rx, (0, 1)).all() and np.isin(tx, (0, 1)).all()):
        raise M.MeasureError("drift: bits must be 0 or 1")
    if pos.shape != rx.shape or compare.shape != tx.shape:
        raise M.MeasureError("drift: positions, bits and mask must match")
    k = pos + lat
    ok = (k >= 0) & (k < tx.size)
    ok[ok] &= compare[k[ok]]
    if not ok.any():
        raise M.MeasureError("drift: no sent bit to compare at the training's alignment")
    return int(np.count_nonzero(rx[ok] != tx[k[ok]])), int(ok.sum())


LAT_SPAN = 40               # bits: the latencies searched, back from the one the word times give


def best_latency(pos, rx, tx, compare, t_pos):
    """The latency (rx position to sent bit) with the fewest errors where compare: (errors, bits, lat).

    PRBS7 repeats every 127 bits, so the search is bounded by time: rx bit m, in a word latched at
    t_pos[m], can only be a far bit sent before then, and no more than LAT_SPAN bits before.
    Latencies that compare fewer than half the bits of the best overlap are not candidates."""
    pos, t_pos = np.asarray(pos, int), np.asarray(t_pos, float)
    if pos.size == 0 or not np.asarray(compare, bool).any() or t_pos.shape != pos.shape:
        raise M.MeasureError("drift: nothing to align")
    top = int(np.median(np.floor((t_pos - lane.T0) / UI) - pos))
    trials = []
    for lat in range(top - LAT_SPAN, top + 1):
        k = pos + lat
        ok = (k >= 0) & (k < len(tx))
        ok[ok] &= np.asarray(compare, bool)[k[ok]]
        if ok.any():
            trials.append((*count_at(pos, rx, tx, compare, lat), lat))
    if not trials:
        raise M.MeasureError("drift: no sent bit to compare at any latency")
    n_max = max(n for _, n, _ in trials)
    return min((x for x in trials if 2 * x[1] >= n_max), key=lambda x: (x[0] / x[1], -x[1]))


def instant_track(ts, t_from, t_to):
    """The sampling instants' phase against the far bit grid, unwrapped in time order: (times, phase s)."""
    ts = np.sort(np.asarray(ts, float))
    ts = ts[(ts >= t_from) & (ts <= t_to)]
    if ts.size < 8:
        raise M.MeasureError("drift: fewer than 8 sampling instants in the window")
    ph = np.unwrap(2 * np.pi * ((ts - lane.T0) % UI) / UI) * UI / (2 * np.pi)
    return ts, ph


def instant_move(ts, before, after):
    """Mean instant phase in window `after` less that in window `before`, unwrapped through time (s)."""
    t, ph = instant_track(ts, before[0], after[1])
    a = ph[(t >= before[0]) & (t <= before[1])]
    b = ph[(t >= after[0]) & (t <= after[1])]
    if a.size < 4 or b.size < 4:
        raise M.MeasureError("drift: fewer than 4 instants before or after the move")
    return float(b.mean() - a.mean())


def matched_move(a, b, window, hint=None):
    """Mean move of each slicer's instants from run a to run b (each (instants, slicer)), within window (s).

    Each instant of b is matched to the same slicer's nearest instant of a; a move of 2 UI
    or more (half a slicer period) can't be matched and raises.  With hint (s, the clock path's move
    from its own runs along the way, clk.sp at conditions on the path), each move is taken modulo
    2 UI nearest the hint: two runs start their dividers apart, and one more or one less ck_d edge
    at start-up moves a slicer's instants by 2 UI, which no continuous move does.  The instants
    must then agree within half a UI, else it raises."""
    moves = []
    for k in range(4):
        ta = np.sort(a[0][a[1] == k])
        tb = b[0][(b[1] == k) & (b[0] >= window[0]) & (b[0] <= window[1])]
        if ta.size < 2 or tb.size < 2:
            raise M.MeasureError(f"drift: slicer {k} has fewer than 2 instants in a run")
        j = np.clip(np.searchsorted(ta, tb), 1, ta.size - 1)
        near = np.where(np.abs(tb - ta[j - 1]) < np.abs(tb - ta[j]), ta[j - 1], ta[j])
        d = tb - near
        if hint is not None:
            d = d + 2 * UI * np.round((hint - d) / (2 * UI))
        elif np.any(np.abs(d) >= 0.45 * PERIOD):
            raise M.MeasureError(f"drift: slicer {k} moved by about half its period; the move can't be told")
        moves.append(d)
    d = np.concatenate(moves)
    if hint is not None and np.ptp(d) > UI / 2:
        raise M.MeasureError(f"drift: the slicers' moves spread {np.ptp(d) / UI:.2f} UI; no one move")
    return float(np.mean(d))


# ------------------------------------------------------------------------------
# clock path: the slicers' instants against supply and temperature, every code
# ------------------------------------------------------------------------------
SENS_DV = 0.03              # V either side of the corner's supply
SENS_TEMPS = (-40, 125)     # C, the specification's junction range


def clock_phases(work, process, vdd, temp, far_vdd, netlist, with_pd=False):
    """Each slicer's instant at each delay code (model's clk.sp), the far clock at far_vdd: [code][slicer] s;
    with_pd: (those, the phase detector's output at each code)."""
    text = extract.deck_text("clk")
    text, n = re.subn(r"PULSE\(0 \{vdd\}", f"PULSE(0 {far_vdd:g}", text)
    text, m = re.subn(r"PULSE\(\{vdd\} 0", f"PULSE({far_vdd:g} 0", text)
    if (n, m) != (1, 1):
        raise spice.SimError("drift: clk.sp's far clock sources are not the two PULSEs expected")
    sub = spice.prepare(work, condition_header(process, vdd, temp), netlist)
    figs = spice.run(text, sub, "clk", cpu=CPU)
    tab = extract.table(sub / "clk.dat", ["time", "v(ckd)"] + [f"v(sck{k})" for k in range(4)]
                        + (["v(pdq)"] if with_pd else []))
    ph, bad, _ = extract.sampling_instants(tab, vdd, figs["tf_s"], figs["ts0_s"], figs["tc_s"], 0.0)
    if bad:
        raise M.MeasureError(f"drift: clock at {process} {vdd:g} V {temp:g} C lost or gained {bad} edges")
    if with_pd:
        return ph, np.array(extract.pd_per_code(tab, vdd, figs["tf_s"], figs["ts0_s"], figs["tc_s"]))
    return ph


TRK_REACH = 4              # codes either side of c0 the logic's polarity learning looks at (rtl/lane_seq.sv)


def loop_polarity(pd, c0, reach=TRK_REACH):
    """pd's value when the instant is early (the code must rise), as the logic takes it from the delay
    step's scan at mission entry: the decision at b of the nearest pair (b, b + 1) that differs, at
    b - c0 above or c0 - 1 - b below, under `reach`; the lower pair on a tie; None if none."""
    for d in range(reach):
        for b in (c0 - 1 - d, c0 + d):
            if 0 <= b <= 14 and pd[b] != pd[b + 1]:
                return int(pd[b])
    return None


def lock_code(pd, early, near):
    """The code the loop settles at: c with pd[c] early and pd[c + 1] late (it dithers between the two),
    the nearest such c to `near`; None when pd has no such edge."""
    cs = [c for c in range(15) if pd[c] == early and pd[c + 1] != early]
    return min(cs, key=lambda c: (abs(c + 0.5 - near), c)) if cs else None


def settle(pd, early, start):
    """Where the loop's walk from code `start` stops on decisions pd: up one code where pd reads early,
    down one where late, held at 0 or 15 (flag 11).  Returns (code, at_end): the lower of the two codes
    it dithers between, or the end code it holds."""
    pd = [int(x) for x in pd]
    if len(pd) != 16 or not set(pd) <= {0, 1} or early not in (0, 1) or not 0 <= start <= 15:
        raise M.MeasureError("drift: settle needs 16 decisions of 0 / 1, a polarity and a code")
    c = int(start)
    for _ in range(16):
        up = pd[c] == early
        if (up and c == 15) or (not up and c == 0):
            return c, True
        n = c + 1 if up else c - 1
        if (pd[n] == early) != up:
            return min(c, n), False
        c = n
    raise M.MeasureError("drift: the loop's walk does not stop")     # can't happen on 16 codes


def wrapped(d):
    return (np.asarray(d) + PERIOD / 2) % PERIOD - PERIOD / 2


def clock_sensitivity(work, process, netlist, pool):
    """ps/mV and ps per 100 K of the slicers' instants at each code (mean over the four slicers)."""
    c = spice.CORNERS[process]
    v0, t0 = c["vdd"], c["temp"]
    runs = {"v_lo": (v0 - SENS_DV, t0), "v_hi": (v0 + SENS_DV, t0),
            "t_lo": (v0, SENS_TEMPS[0]), "t_hi": (v0, SENS_TEMPS[1])}
    jobs = {k: pool.submit(clock_phases, work / f"clk_{k}", process, v, t, v0, netlist) for k, (v, t) in runs.items()}
    ph = {k: j.result() for k, j in jobs.items()}
    per_mv = wrapped(ph["v_hi"] - ph["v_lo"]).mean(axis=1) / (2 * SENS_DV * 1e3)
    per_100k = wrapped(ph["t_hi"] - ph["t_lo"]).mean(axis=1) / ((SENS_TEMPS[1] - SENS_TEMPS[0]) / 100)
    return per_mv, per_100k


# ------------------------------------------------------------------------------
# the lane on held codes
# ------------------------------------------------------------------------------
CPU = {}


ENTRY_BITS = 24            # PRBS bits at each code of a mission entry (a decision of the loop is 512)
ENTRY_GUARD = 4            # bits at a segment's start left out of its own count (the clock path's latency)


def timeline(case=None, n_seg=0):
    """The far end's bits: the ramp's for "ramp" and "second", PRE_BITS and n_seg segments for "entry"."""
    if case is not None and case.kind == "entry":
        return lane.Timeline(n_prbs=PRE_BITS + n_seg * ENTRY_BITS + 8)
    return lane.Timeline(n_prbs=PRE_BITS + int(np.ceil(RAMP_S / UI)) + POST_BITS)


def entry_steps(tl, seq):
    """Delay steps for a mission entry: seq[0] from t = 0, seq[i] from the i-th segment's start."""
    t_a = lane.T0 + (tl.n_hi + tl.n_lo + PRE_BITS) * UI
    return [(0.0, int(seq[0]))] + [(t_a + (i - 1) * ENTRY_BITS * UI, int(c)) for i, c in enumerate(seq) if i]


def ramp_times(tl):
    t_a = lane.T0 + (tl.n_hi + tl.n_lo + PRE_BITS) * UI
    return t_a, t_a + RAMP_S


def lane_deck(case, codes, pupd_run, tx_phase, tl, run_temp_deck, delay_steps=None):
    """The lane deck on the trained codes; the IP's supply ramps (case.ramp()) and pu/pd move to
    pupd_run on the first tx_ck150 edge after the ramp (or hold pupd_run from the start, run_temp_deck).
    delay_steps [(time, code), ...] from t = 0: the delay code the loop holds (else the trained one)."""
    t_end = tl.t_end()
    if case.ramp():
        t_a, t_b = ramp_times(tl)
        edge = float(lane.tx_ck150_rise(tx_phase, t_b)) + lane.CODE_DELAY
        times, pu, pd = [0.0, edge], [codes["pu"], pupd_run["pu"]], [codes["pd"], pupd_run["pd"]]
    else:
        times = [0.0]
        pu, pd = ([pupd_run["pu"]], [pupd_run["pd"]]) if run_temp_deck else ([codes["pu"]], [codes["pd"]])
    steps = dict(times=times, pu=pu, pd=pd)
    if delay_steps:
        # one sequence: every time at which pu/pd or the delay changes, each code as it stands then
        at = sorted(set(times) | {t for t, _ in delay_steps})
        def pick(seq, tt, t):
            return seq[max(i for i, x in enumerate(tt) if x <= t)]
        dt, dc = [t for t, _ in delay_steps], [c for _, c in delay_steps]
        steps = dict(times=at, pu=[pick(pu, times, t) for t in at], pd=[pick(pd, times, t) for t in at],
                     delay=[pick(dc, dt, t) for t in at])
    start = dict(codes, pu=steps["pu"][0], pd=steps["pd"][0], delay=steps.get("delay", [codes["delay"]])[0])
    v_deck = case.vdd_run if run_temp_deck else case.vdd_train      # the run deck: both dies at the run supply
    deck, nb, _ = lane.transistor_deck(start, tx_phase, v_deck, tl, lane.TSTEP, code_steps=steps)
    if case.ramp():
        old = "Vip    vdd_ip  0  {vdd}"
        if deck.count(old) != 1:
            raise spice.SimError("drift: the lane deck's IP supply line is not the one expected")
        deck = deck.replace(old, f"Vip    vdd_ip  0  PWL(0 {case.vdd_train:g} {t_a:.6e} {case.vdd_train:g} "
                                 f"{t_b:.6e} {case.vdd_run:g})   $ the IP's supply moves; the far die's does not")
    return deck, nb


LOOP_POINTS = 4            # supplies along a ramp (ends included) at which the loop's code is found


def loop_steps(locks, t_a, t_b):
    """The loop's delay code through a ramp: locks[i] holds at the i-th of len(locks) evenly spaced
    instants from t_a to t_b; between two, one unit at a time at even spacing.  [(time, code), ...] from 0."""
    steps = [(0.0, int(locks[0]))]
    tau = np.linspace(t_a, t_b, len(locks))
    for i in range(1, len(locks)):
        d = int(locks[i]) - int(locks[i - 1])
        for j in range(1, abs(d) + 1):
            steps.append((float(tau[i - 1] + j / (abs(d) + 1) * (tau[i] - tau[i - 1])),
                          int(locks[i - 1]) + int(np.sign(d)) * j))
    return steps


def path_conditions(case, n=LOOP_POINTS):
    """n (supply, temperature) points from the training condition to the run condition, ends included."""
    return [(float(v), float(T)) for v, T in zip(np.linspace(case.vdd_train, case.vdd_run, n),
                                                 np.linspace(case.temp_train, case.temp_run, n))]


def loop_walk(pds, early, start):
    """The loop through successive decision sets: settle on each from where the last one left it.
    Returns ([code at each], [at an end at each])."""
    codes, ends, c = [], [], int(start)
    for pd in pds:
        c, end = settle(pd, early, c)
        codes.append(c)
        ends.append(end)
    return codes, ends


def tracked(trk_map):
    """Whether the training left the loop a crossing: TRK_MAP as the training read it (16 characters
    0 / 1, code 0 first), 0 when the delay step's check failed or found no crossing."""
    if not isinstance(trk_map, str) or len(trk_map) != 16 or set(trk_map) - {"0", "1"}:
        raise M.MeasureError(f"drift: the training's TRK_MAP {trk_map!r} is not 16 decisions")
    return "1" in trk_map


def loop_codes(work, case, c0, netlist, pool, far_vdd=None, on=True):
    """Where the loop holds the delay: the phase detector's decisions at every code on transistors (clk.sp)
    at LOOP_POINTS conditions from training to the run condition; the crossing and polarity taken at c0
    as the logic takes them from TRK_MAP.  Returns (figures, codes at each condition, decisions, early);
    with no crossing (or on False: the training's TRK_MAP 0) the code stays c0."""
    conds = path_conditions(case) if case.kind != "entry" else [(case.vdd_train, case.temp_train)]
    far = case.vdd_train if far_vdd is None else far_vdd
    jobs = [pool.submit(clock_phases, work / f"loop_{i}", case.process, v, T, far, netlist, True)
            for i, (v, T) in enumerate(conds)]
    res = [j.result() for j in jobs]
    phs, pds = [r[0] for r in res], [r[1] for r in res]
    early = loop_polarity(pds[0], c0) if on else None
    figs = {"loop_tracking": int(early is not None)}
    for i, pd in enumerate(pds):
        figs[f"loop_pd_bits_{i}"] = int("".join(map(str, pd[::-1])), 2)
    if early is None:
        codes, ends = [c0] * len(conds), [False] * len(conds)
    else:
        codes, ends = loop_walk(pds, early, c0)
        figs.update(loop_early_pd=early)
    figs.update(loop_code_start=codes[0], loop_code_end=codes[-1], loop_at_end=int(any(ends)),
                path_move_ps=path_move(phs, codes) * 1e12)
    return figs, codes, pds, early


def path_move(phs, codes):
    """The slicers' mean instant move along a path (s): phs[i][code][slicer] at the i-th condition
    (modulo the slicer period), codes[i] held there; each step between two conditions is taken
    as the nearest equivalent, so the moves add up through several UI."""
    if len(phs) != len(codes) or len(phs) < 1:
        raise M.MeasureError("drift: a path needs one instant table and one code at each condition")
    move = 0.0
    for i in range(1, len(phs)):
        d = np.asarray(phs[i][codes[i]], float) - np.asarray(phs[i - 1][codes[i - 1]], float)
        move += float(np.mean(wrapped(d)))
    return move


def read_run(work, name, vdd_min, tau_a, origin=None):
    """RX stream, instants and the sum from one lane run; origin defaults to its own first word edge."""
    w = spice.read_wrdata(work / f"{name}.dat")
    t = lane.wave(w, "time")
    rck = lane.wave(w, "v(rck300)")
    if origin is None:
        ck = M.crossings(t, rck, vdd_min / 2, True)
        ck = ck[ck > 4e-9]
        if ck.size == 0:
            raise M.MeasureError("drift: the RX 300 MHz clock does not run")
        origin = float(ck[0])
    pos, rx, t_pos = rx_stream(t, [lane.wave(w, f"v(q{k})") for k in range(8)], rck, vdd_min, origin)
    ts, k = lane.slicer_instants(w, vdd_min, tau_a, 4e-9, t[-1] - UI - tau_a)
    return dict(w=w, t=t, pos=pos, rx=rx, t_pos=t_pos, ts=ts, k=k, origin=origin)


def run_lane(work, name, deck):
    spice.run(deck, work, name=name, timeout=3 * 3600, cpu=CPU)
    lane.check_start(lane.run_log(work, name))
    lane.check_nodesets(deck, lane.run_log(work, name))


def far_errors(r, nb):
    """The far checker: far pad less the bench's own contribution, best alignment: (errors, bits)."""
    w, t = r["w"], r["t"]
    d = M.subtract_own(lane.wave(w, "v(farpad)"), lane.wave(w, "v(farcopy)"))
    ph = M.eye_centre_phase(t, d, 0.0, UI, 8e-9, t[-1])
    first = 8e-9 + ((ph - 8e-9) % UI)
    rx = M.slice_uniform(t, d, 0.0, first, int((t[-1] - 0.2e-9 - first) / UI))
    e, n, _ = M.align_and_count(rx, nb, np.ones(len(nb), bool), rx_skip=0, max_shift=len(nb))
    return e, n


class Trainings:
    """The logic's training on the model at each condition, once however many cases ask (futures)."""

    def __init__(self, work, netlist, pool):
        self.work, self.netlist, self.pool = Path(work), netlist, pool
        self.jobs = {}
        self.lock = threading.Lock()

    def get(self, process, vdd, temp):
        key = (process, round(float(vdd), 3), round(float(temp), 1))
        with self.lock:
            if key not in self.jobs:
                d = self.work / f"{process}_{vdd:g}v_{temp:g}c".replace("-", "m")
                self.jobs[key] = self.pool.submit(training.train_at_corner, d, condition_header(process, vdd, temp),
                                                  self.netlist, process, vdd, temp)
            job = self.jobs[key]
        return job.result()


def segment_errors(run, fb, lat, first, n, guard=ENTRY_GUARD):
    """Errors of the far bits first + guard .. first + n at the alignment lat: (errors, bits)."""
    mask = np.zeros(len(fb), bool)
    mask[first + guard:first + n] = True
    return count_at(run["pos"], run["rx"], fb, mask, lat)


def entry_walk(pd, early, c0):
    """The codes from c0 as the loop holds them, one a decision: to the crossing, then the other code
    of its dither; to an end code and no further when the crossing lies past it."""
    lock, at_end = settle(pd, early, c0)
    walk = [c0]
    while walk[-1] != lock:
        walk.append(walk[-1] + (1 if lock > walk[-1] else -1))
    return walk if at_end else walk + [lock + 1]


def run_entry(case, codes, tx_phase, netlist, work, pool, figs, h_train, tau_a, loop):
    """Mission entry at the training condition: c0, then the codes the loop walks on its way to the
    crossing, one a segment, and the other code of its dither."""
    c0 = int(codes["delay"])
    lf, _, pds, early = loop_codes(work, case, c0, netlist, pool, on=loop)
    figs.update(lf)
    walk = entry_walk(pds[0], early, c0) if loop and early is not None else [c0]
    seq = [c0] + walk
    figs.update(entry_segments=len(seq) - 1, entry_bits_a_segment=ENTRY_BITS)
    tl = timeline(case, len(seq) - 1)
    fb = tl.far_bits()
    n_park = tl.n_hi + tl.n_lo
    base_dir = work / "base"
    deck, nb = lane_deck(case, codes, dict(pu=codes["pu"], pd=codes["pd"]), tx_phase, tl, False,
                         delay_steps=entry_steps(tl, seq))
    run_lane(base_dir, "lane", deck)
    run = read_run(base_dir, "lane", case.vdd_train, tau_a)
    pre = np.zeros(len(fb), bool)
    pre[n_park + 2:n_park + PRE_BITS] = True
    e0, n0, lat = best_latency(run["pos"], run["rx"], fb, pre, run["t_pos"])
    figs.update(errors_before=e0, bits_before=n0)
    first = n_park + PRE_BITS
    for i, c in enumerate(seq[1:]):
        e, n = segment_errors(run, fb, lat, first + i * ENTRY_BITS, ENTRY_BITS)
        figs.update({f"seg{i}_code": c, f"seg{i}_errors": e, f"seg{i}_bits": n})
    mask = np.zeros(len(fb), bool)
    mask[first:first + (len(seq) - 1) * ENTRY_BITS] = True
    e, n = count_at(run["pos"], run["rx"], fb, mask, lat)
    figs.update(errors_entry=e, bits_entry=n)
    fe, fn = far_errors(run, nb)
    figs.update(far_errors=fe, far_bits=fn)
    return figs


def run_case(case, netlist, work, pool, tau_pool, trainings, loop=True):
    """Train at the training condition (all codes) and at the run condition (pu/pd), run, count.
    loop: the delay code where the tracking loop holds it; else the trained code held."""
    if case.kind not in KINDS:
        raise ValueError(f"drift: case kind {case.kind!r}")
    work.mkdir(parents=True, exist_ok=True)
    h_train = condition_header(case.process, case.vdd_train, case.temp_train)
    h_run = condition_header(case.process, case.vdd_run, case.temp_run)
    tr = trainings.get(case.process, case.vdd_train, case.temp_train)
    te = trainings.get(case.process, case.vdd_run, case.temp_run)
    codes = dict(tr["codes"])
    figs = {f"train_{k}": v for k, v in training.code_figures(codes).items()}
    trk_map = tr["training"]["trk_map"]
    on = tracked(trk_map)
    figs.update(train_trk_map=int(trk_map[::-1], 2), train_trk_on=int(on))
    if case.delay >= 0:
        codes["delay"] = case.delay
        figs["delay_forced"] = case.delay
    pupd_run = dict(pu=te["codes"]["pu"], pd=te["codes"]["pd"])
    tx_phase = lane.bench_tx_phase(tr["tx_phase_s"])
    vdd_min = min(case.vdd_train, case.vdd_run)
    figs.update(pu_run=pupd_run["pu"], pd_run=pupd_run["pd"])

    base_dir = work / "base"
    spice.prepare(base_dir, h_train, netlist)
    tau_job = tau_pool.submit(lane.aperture, base_dir, h_train, netlist, case.vdd_train)
    if case.kind == "entry":
        return run_entry(case, codes, tx_phase, netlist, work, pool, figs, h_train, tau_job.result(), loop and on)
    tl = timeline(case)
    fb = tl.far_bits()
    n_park = tl.n_hi + tl.n_lo
    locks = None
    if loop:
        lf, locks, _, _ = loop_codes(work, case, int(codes["delay"]), netlist, pool, on=on)
        figs.update(lf)
    tau_a = tau_job.result()
    if case.ramp():
        steps = loop_steps(locks, *ramp_times(tl)) if loop else None
        deck, nb = lane_deck(case, codes, pupd_run, tx_phase, tl, False, delay_steps=steps)
        run_lane(base_dir, "lane", deck)
        base = run = read_run(base_dir, "lane", vdd_min, tau_a)
        t_a, t_b = ramp_times(tl)
        pre = np.zeros(len(fb), bool)
        pre[n_park + 2:n_park + PRE_BITS] = True
        moved = np.zeros(len(fb), bool)
        moved[n_park + PRE_BITS:] = True
        after = np.zeros(len(fb), bool)
        after[n_park + PRE_BITS + int(np.ceil(RAMP_S / UI)):] = True
        w_before, w_after = (lane.T0 + (n_park + 4) * UI, t_a), (t_b + 4 * UI, run["t"][-1] - 2 * UI)
    else:
        run_dir = work / "run"
        spice.prepare(run_dir, h_run, netlist)
        d_base = [(0.0, locks[0])] if loop else None
        d_run = [(0.0, locks[-1])] if loop else None
        jb = pool.submit(lambda: run_lane(base_dir, "lane", lane_deck(case, codes, pupd_run, tx_phase, tl, False,
                                                                       delay_steps=d_base)[0]))
        deck, nb = lane_deck(case, codes, pupd_run, tx_phase, tl, True, delay_steps=d_run)
        tau_run = tau_pool.submit(lane.aperture, run_dir, h_run, netlist, case.vdd_run).result()
        run_lane(run_dir, "lane", deck)
        jb.result()
        base = read_run(base_dir, "lane", case.vdd_train, tau_a)
        # its own word grid: a second run starts its dividers anew (the 300 MHz one may take the other
        # phase, a power-up's choice that the word step absorbs); the slip is read from the instants
        run = read_run(run_dir, "lane", case.vdd_run, tau_run)
        pre = np.zeros(len(fb), bool)
        pre[n_park + 2:] = True
        moved = after = pre
        w_before = w_after = (lane.T0 + (n_park + 4) * UI, run["t"][-1] - 2 * UI)
    # the training's word alignment: the fewest errors over the bits before the move (its own run)
    e0, n0, lat0 = best_latency(base["pos"], base["rx"], fb, pre, base["t_pos"])
    figs.update(errors_before=e0, bits_before=n0)
    e2, n2, lat2 = best_latency(run["pos"], run["rx"], fb, after, run["t_pos"])
    if case.ramp():
        move = instant_move(run["ts"], w_before, w_after)
        held, slip = lat0, lat2 - lat0
    else:
        move = matched_move((base["ts"], base["k"]), (run["ts"], run["k"]), w_after,
                            hint=figs["path_move_ps"] * 1e-12 if loop else None)
        slip = int(np.round(move / UI))
        held = lat2 - slip                    # instants one UI later see the next bit: lat2 = held + 1
    e1, n1 = count_at(run["pos"], run["rx"], fb, moved, held)
    figs.update(errors_held_alignment=e1, bits_held_alignment=n1)
    figs.update(errors_after_best_alignment=e2, bits_after=n2, slip_bits=slip, instant_move_ps=move * 1e12)
    fe, fn = far_errors(run, nb)
    figs.update(far_errors=fe, far_bits=fn)
    return figs


def reach_table(work, netlist, pool, trainings, process=REACH_PROCESS, ends=REACH_ENDS):
    """The loop at every move between two ends of the ranges, both ways, from the detector's transistor
    decisions along the straight path (LOOP_POINTS conditions) and the delay trained at the start.
    Returns {(start, end): dict(c0, start, end, at_end, learnt)} and the decisions at the ends."""
    pts = {}
    for a in ends:
        for b in ends:
            if a < b:
                for v, T in path_conditions(Case("", process, *a, *b, "second")):
                    pts.setdefault((round(v, 4), round(T, 2)), None)
    jobs = {}
    for (v, T) in pts:
        jobs[(v, T)] = pool.submit(clock_phases, work / f"{v:g}v_{T:g}c".replace("-", "m"), process, v, T,
                                   spice.CORNERS[process]["vdd"], netlist, True)
    pd = {k: j.result()[1] for k, j in jobs.items()}
    out = {}
    for a in ends:
        tr = trainings.get(process, *a)
        c0 = int(tr["codes"]["delay"])
        on = tracked(tr["training"]["trk_map"])
        early = loop_polarity(pd[(round(a[0], 4), round(a[1], 2))], c0) if on else None
        for b in ends:
            if a == b:
                continue
            seq = [pd[(round(v, 4), round(T, 2))] for v, T in path_conditions(Case("", process, *a, *b, "second"))]
            if early is None:
                out[(a, b)] = dict(c0=c0, start=c0, end=c0, at_end=0, learnt=0)
                continue
            codes, at = loop_walk(seq, early, c0)
            out[(a, b)] = dict(c0=c0, start=codes[0], end=codes[-1], at_end=int(any(at)), learnt=1)
    return out, {k: pd[(round(k[0], 4), round(k[1], 2))] for k in ends}


def main():
    ap = argparse.ArgumentParser(usage=USAGE)
    ap.add_argument("--netlist", required=True, help="cells.spice as signoff writes it")
    ap.add_argument("--case", action="append", choices=[c.name for c in CASES])
    ap.add_argument("--no-cases", action="store_true", help="no lane case")
    ap.add_argument("--no-clock", action="store_true", help="no clock-path sensitivity")
    ap.add_argument("--no-reach", action="store_true", help="no reach table")
    ap.add_argument("--held", action="store_true", help="the delay code held from training (no tracking loop)")
    ap.add_argument("--workdir", default=str(spice.ROOT / "build" / "drift"))
    a = ap.parse_args()
    netlist_path = Path(a.netlist)
    if not netlist_path.exists():
        ap.error(f"no netlist {netlist_path}")
    netlist = lane.unique_subckts(netlist_path.read_text())
    work = Path(a.workdir)
    cases = [c for c in CASES if not a.case or c.name in a.case]
    jobs = int(os.environ.get("DRIFT_JOBS", str(min(8, os.cpu_count() or 1))))
    extract.JOBS = 1                          # the cases' trainings run side by side, one deck each
    failed = []
    print(f"* drift: {spice.netlist_kind(netlist)}; codes trained on the model at the training condition, "
          f"pu/pd trained at the run condition; far die at the training supply (a second run: both at the run supply)")
    with ThreadPoolExecutor(jobs) as pool, ThreadPoolExecutor(jobs) as inner, ThreadPoolExecutor(jobs) as tpool:
        trainings = Trainings(work / "train", netlist, tpool)
        if not a.no_clock:
            for process in ("tt_1v20_25c", "ss_1v14_125c", "ff_1v26_m40c"):
                try:
                    per_mv, per_100k = clock_sensitivity(work / "clock" / process, process, netlist, inner)
                except (spice.SimError, M.MeasureError, extract.ExtractError) as err:
                    print(f"drift: clock at {process}: {type(err).__name__}: {err}", file=sys.stderr)
                    failed.append(f"clock {process}")
                    continue
                for c in (0, 5, 10, 15):
                    print(f"clock_{process}.ps_per_mv_code{c} = {per_mv[c] * 1e12:.4g}")
                    print(f"clock_{process}.ps_per_100k_code{c} = {per_100k[c] * 1e12:.4g}")
        jobs_c = {}
        if not a.no_cases:
            jobs_c = {c.name: pool.submit(run_case, c, netlist, work / c.name, inner, inner, trainings, not a.held)
                      for c in cases}
        if not a.no_reach and not a.held:
            try:
                table, ends = reach_table(work / "reach", netlist, inner, trainings)
            except (spice.SimError, M.MeasureError, extract.ExtractError, training.TrainingError, train.TrainingError, ValueError) as err:
                print(f"drift: reach: {type(err).__name__}: {err}", file=sys.stderr)
                failed.append("reach")
            else:
                name = lambda x: f"{x[0]:g}v_{x[1]:g}c".replace(".", "v").replace("-", "m")  # noqa: E731
                print(f"* reach: {REACH_PROCESS} models; the delay trained at the first end, the loop walked "
                      f"through {LOOP_POINTS} conditions to the second; at_end 1: held at 0 or 15 (flag 11)")
                for x, pd in ends.items():
                    print(f"reach.pd_bits_{name(x)} = {int(''.join(map(str, pd[::-1])), 2)}   "
                          f"$ codes 0..15: {''.join(map(str, pd))}")
                for (x, y), r in table.items():
                    for k, v in r.items():
                        print(f"reach.{name(x)}_to_{name(y)}.{k} = {v}")
        for c in cases:
            try:
                figs = jobs_c[c.name].result()
            except (spice.SimError, M.MeasureError, extract.ExtractError, training.TrainingError, train.TrainingError, ValueError) as err:
                print(f"drift: {c.name}: {type(err).__name__}: {err}", file=sys.stderr)
                failed.append(c.name)
                continue
            how = "held from training" if a.held else "where the tracking loop holds it"
            if c.kind == "entry":
                what = "mission entry at the training condition: the codes the logic holds on its way in"
            elif c.ramp():
                what = f"while the supply moves to {c.vdd_run:g} V in {RAMP_S * 1e9:g} ns"
            else:
                what = f"at {c.vdd_run:g} V {c.temp_run:g} C"
            print(f"* {c.name}: {c.process} models, trained at {c.vdd_train:g} V {c.temp_train:g} C, delay {how}, "
                  f"run {what}")
            for k, v in figs.items():
                print(f"{c.name}.{k} = {v:.6g}")
    print(f"cpu_s = {sum(CPU.values()) + sum(extract.CPU.values()):.4g}")
    if failed:
        print(f"drift: failed: {', '.join(failed)}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
