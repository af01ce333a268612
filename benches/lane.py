# ==============================================================================
# lane.py  one end on transistors, far die bench, PRBS7 both ways
# ==============================================================================
import argparse
import os
import re
import resource
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure as M  # noqa: E402
import spice  # noqa: E402
import training  # noqa: E402

USAGE = """python3 benches/lane.py [--corner C] [--seeds FAR NEAR] [--echo [--echo-bits N]] [--zq-step] [--behavioural]
Under signoff it reads $SIGNOFF_HEADER, $SIGNOFF_NETLIST and works in $SIGNOFF_DIR; figures print as `name = number`."""

ROOT = spice.ROOT
UI = M.UI

# ------------------------------------------------------------------------------
# timeline
# ------------------------------------------------------------------------------
T0 = 1.0e-9                 # far bit 0 and the far clock's first edge
EDGE = 30e-12               # far bench edges (specification)
CK_EDGE = 30e-12            # bench TX phase and 300 MHz clock edges
D_EDGE = 50e-12             # bench TX data edges
D_DELAY = 100e-12           # TX word after rising ck300 (the RTL's flop and wire)
D_FALLING = (0,)            # bits the logic launches on falling ck300, 4 UI earlier (rtl/tx_ser.sv)
SUM_RC_DELAY = 40e-12       # hybrid's 50% delay (1 kohm x ~60 fF x 0.69), own edge pad -> sum
CK150_DELAY = 50e-12        # tx_ck150 after its rising ck300 (the divider, as in the logic's bench)
CODE_DELAY = 100e-12        # driver codes after rising tx_ck150 (the logic's code flops and wire)
FAR_SEED, NEAR_SEED = 0x2D, 0x7F
TSTEP = 10e-12              # largest time step: the clock path's instants within ~3 ps of a 5 ps run (doc/failures.md)


@dataclass
class Timeline:
    """Far end: parked high n_hi bits, parked low n_lo bits, then PRBS7 n_prbs bits; n_tail bits after."""
    n_hi: int = 26
    n_lo: int = 16
    n_prbs: int = 140
    n_tail: int = 20
    far_seed: int = FAR_SEED
    near_seed: int = NEAR_SEED

    def far_bits(self):
        prbs = M.prbs7(self.n_prbs, self.far_seed) if self.n_prbs else np.zeros(0, int)
        return np.concatenate([np.ones(self.n_hi, int), np.zeros(self.n_lo, int), prbs])

    def near_bits(self, n):
        return M.prbs7(n, self.near_seed)

    def t_end(self):
        return T0 + (self.n_hi + self.n_lo + self.n_prbs + self.n_tail) * UI


ECHO_SETTLE_UI = 20         # an echo window starts this long after the far step (the line's tail, E3)
ECHO_MIN_INSTANTS = 64      # sampling instants in each echo window, at least: 16 a slicer
ECHO_BITS = ECHO_SETTLE_UI + ECHO_MIN_INSTANTS + 2      # bits in each parked segment of --echo


def echo_timeline(n=ECHO_BITS, far_seed=FAR_SEED, near_seed=NEAR_SEED):
    """Far end parked high n bits then low n bits, no PRBS; a short tail for the sum's latency."""
    return Timeline(n_hi=n, n_lo=n, n_prbs=0, n_tail=6, far_seed=far_seed, near_seed=near_seed)


def seed(text):
    """A PRBS7 seed as hex (0x..) or decimal; 1..127."""
    v = int(str(text), 0)
    if not 0 < v < 128:
        raise argparse.ArgumentTypeError(f"PRBS7 seed {text} is not in 1..127")
    return v


# ------------------------------------------------------------------------------
# sources
# ------------------------------------------------------------------------------
def pwl_points(times, levels, edge, t_end, start=None):
    """A source's corners: levels[i] from times[i] on, linear edges; held until its first edge, nothing past t_end.

    An event at or before t = 0 sets the start level; an event whose edge would
    end after t_end is left out.  Raises ValueError when two events fall within
    one edge of each other (the point list would not increase).
    """
    times, levels = np.asarray(times, float), np.asarray(levels, float)
    if times.shape != levels.shape:
        raise ValueError("pwl: one level per time")
    order = np.argsort(times, kind="stable")
    times, levels = times[order], levels[order]
    cur = levels[0] if start is None else start
    for tk, lv in zip(times, levels):
        if tk <= 0:
            cur = lv
    pts = [(0.0, cur)]
    for tk, lv in zip(times, levels):
        if tk <= 0 or lv == cur:
            continue
        if tk + edge > t_end:
            break
        if tk <= pts[-1][0]:
            raise ValueError(f"pwl: events closer than one edge at {tk:.5e} s")
        pts += [(tk, cur), (tk + edge, lv)]
        cur = lv
    if t_end > pts[-1][0]:
        pts.append((t_end, cur))
    return pts


def pwl_text(pts):
    """A PWL source's value of these corners."""
    return "PWL(" + " ".join(f"{a:.5e} {b:.4g}" for a, b in pts) + ")"


def pwl(times, levels, edge, t_end, start=None):
    """PWL text of pwl_points."""
    return pwl_text(pwl_points(times, levels, edge, t_end, start))


def ramps(pts):
    """The same waveform as a PWL of these corners, as a B source's value: its start level plus one clamped
    linear ramp an edge.  A PWL source sets a breakpoint at every corner (about 15 a ns in the lane's
    clocks), after which the solver restarts with a small step; a B source sets none."""
    if len(pts) < 1 or any(b[0] <= a[0] for a, b in zip(pts, pts[1:])):
        raise ValueError("ramps: the corners' times must increase")
    terms = [f"{v1 - v0:+.4g}*min(max((time-{t0:.5e})/{t1 - t0:.5e},0),1)"
             for (t0, v0), (t1, v1) in zip(pts, pts[1:]) if v1 != v0]
    return f"V = {pts[0][1]:.4g}" + " ".join([""] + terms)


def clock_points(t_rise, period, high, vdd, t_end, edge=CK_EDGE):
    """A clock that rises at t_rise + n*period and falls `high` later, at its own level from t = 0: its corners."""
    n0 = int(np.floor(-t_rise / period)) - 1
    n1 = int(np.ceil((t_end - t_rise) / period)) + 1
    rises = t_rise + period * np.arange(n0, n1)
    times = np.sort(np.concatenate([rises, rises + high]))
    levels = np.isin(times, rises).astype(float) * vdd
    return pwl_points(times, levels, edge, t_end)


def clock_pwl(t_rise, period, high, vdd, t_end, edge=CK_EDGE):
    """PWL text of clock_points."""
    return pwl_text(clock_points(t_rise, period, high, vdd, t_end, edge))


def wrap(line, width=200):
    """Continue a long SPICE line with '+'."""
    out, cur = [], ""
    for tok in line.split(" "):
        if len(cur) + len(tok) + 1 > width and cur:
            out.append(cur)
            cur = "+ " + tok
        else:
            cur = f"{cur} {tok}" if cur else tok
    out.append(cur)
    return "\n".join(out)


# ------------------------------------------------------------------------------
# codes and TX phase
# ------------------------------------------------------------------------------
def nominal_codes(corner):
    """Hand-set codes and TX phase from codes/nominal.toml (--nominal): (codes, tx_phase_ps, source text)."""
    path = ROOT / "codes" / "nominal.toml"
    if not path.exists():
        raise SystemExit(f"lane: no codes file {path}")
    data = tomllib.loads(path.read_text())
    key = corner if corner in data else "tt_1v20_25c"
    if key not in data:
        raise SystemExit(f"lane: no codes for {corner} in {path}")
    codes = data[key]
    for k in ("pu", "pd", "trim", "ref", "delay", "tx_phase_ps"):
        if k not in codes:
            raise SystemExit(f"lane: codes/nominal.toml [{key}] has no {k}")
    return codes, float(codes["tx_phase_ps"]), f"codes/nominal.toml [{key}]"


def bench_tx_phase(model_phase_s):
    """The bench's TX phase for a model phase: near bit launches at model_phase + n*UI after far bit 0 (T0)."""
    return (T0 + model_phase_s) % UI - UI


def lane_codes(corner, work, header, netlist, vdd, temp):
    """Codes the logic found on this corner's model and the model's worst TX phase: (codes, tx_phase_ps, source, t)."""
    t = training.train_at_corner(Path(work) / "train", header, netlist, corner, vdd, temp)
    for k, v in training.code_figures(t["codes"]).items():
        print(f"{k} = {v}")
    for k, v in training.train_figures(t["training"]).items():
        print(f"{k} = {v:.6g}")
    print(f"model_worst_tx_phase_ps = {t['tx_phase_s'] * 1e12:.6g}")
    # the model's own-echo residue there, from its four own steps (rise, fall; far low, high)
    lo, hi = t["model"].echo_at_phase(t["codes"], t["tx_phase_s"])
    print(f"model_echo_low_mv = {lo * 1e3:.6g}")
    print(f"model_echo_high_mv = {hi * 1e3:.6g}")
    print(f"cpu_extract_s = {t['cpu_extract_s']:.4g}")
    print(f"cpu_training_s = {t['cpu_training_s']:.4g}")
    src = f"the logic's training on the {corner} model (benches/train.py), model's worst TX phase"
    return dict(t["codes"]), bench_tx_phase(t["tx_phase_s"]) * 1e12, src, t


def model_agreement(t, codes, inputs):
    """The model at exactly the lane's TX phase, bits and sampling instants: its eye height and the agreement."""
    from model.lane_model import eye_height
    v = t["model"].sum_at(inputs["sample_s"], inputs["far_bits"], inputs["near_bits"], codes,
                          inputs["near_launch_s"][0], inputs["far_t0_s"])
    h_model = eye_height(v, inputs["sample_label"])
    h_lane = inputs["eye_height_v"]
    if not h_lane > 0:
        raise M.MeasureError(f"model agreement: the lane's eye is shut ({h_lane * 1e3:.1f} mV)")
    return dict(model_eye_height_mv=h_model * 1e3, model_agreement_pct=abs(h_model - h_lane) / h_lane * 100.0)


def bits_of(value, n):
    return [(int(value) >> i) & 1 for i in range(n)]


# ------------------------------------------------------------------------------
# code step in mission (R4): pu and pd one LSB away and back during the PRBS
# ------------------------------------------------------------------------------
def tx_ck150_rise(tx_phase, t):
    """The first rising tx_ck150 at or after t: every other rising ck300 (tx_phase + 16 UI n) plus CK150_DELAY."""
    t0 = tx_phase + CK150_DELAY
    return t0 + np.ceil((t - t0) / (16 * UI) - 1e-9) * 16 * UI


def zq_step_edges(tx_phase, tl):
    """The tx_ck150 edges that load the stepped codes (a third into the PRBS) and the trained ones (two thirds)."""
    t_prbs = T0 + (tl.n_hi + tl.n_lo) * UI
    up = tx_ck150_rise(tx_phase, t_prbs + tl.n_prbs * UI / 3)
    back = tx_ck150_rise(tx_phase, t_prbs + 2 * tl.n_prbs * UI / 3)
    if back + CODE_DELAY + 16 * UI > t_prbs + tl.n_prbs * UI:
        raise ValueError(f"zq step: {tl.n_prbs} PRBS bits leave no tx_ck150 word after the code comes back")
    return float(up), float(back)


def stepped(code):
    """One LSB from the code: up, or down from the top code."""
    return int(code) + 1 if int(code) < 63 else int(code) - 1


def code_step_bench(times, pu_seq, pd_seq, vdd, t_end, title, delay_seq=None, supply=None):
    """pu0..pu5 and pd0..pd5 from the logic's registers: code pu_seq[i] (pd_seq[i]) from times[i];
    with delay_seq, the delay's thermometer dk0..dk14 too (delay_seq[i] units on from times[i]).
    A bit's high level is vdd, or with `supply` that net's voltage (the logic's registers on a
    supply that moves with the IP's), as a B source."""
    lines = ["*------------------------------------------------------------------------------",
             f"* codes from the logic's registers: {title}",
             "*------------------------------------------------------------------------------"]

    def source(name, bits, r):
        if supply is None:
            lines.append(wrap(f"V{name} {name}s 0 {pwl(times, [b * vdd for b in bits], D_EDGE, t_end)}"))
        else:
            level = ramps(pwl_points(np.asarray(times, float), np.asarray(bits, float), D_EDGE, t_end))
            lines.append(wrap(f"B{name} {name}s 0 V = v({supply})*({level[4:]})"))
        lines.append(f"R{name} {name}s {name} {r}")

    for name, seq in (("pu", pu_seq), ("pd", pd_seq)):
        for i in range(6):
            source(f"{name}{i}", [(int(c) >> i) & 1 for c in seq], 200)
    if delay_seq is not None:
        for i in range(15):
            source(f"dk{i}", [int(int(c) > i) for c in delay_seq], "1k")
    return "\n".join(lines)


def zq_step_bench(codes, tx_phase, vdd, t_end, tl):
    """pu0..pu5 and pd0..pd5 from the logic's registers: the trained codes, one LSB away from the first
    edge of zq_step_edges and back from the second, every bit CODE_DELAY after the edge.
    Returns (text, edges)."""
    up, back = zq_step_edges(tx_phase, tl)
    times = [0.0, up + CODE_DELAY, back + CODE_DELAY]
    seqs = [[int(codes[n]), stepped(codes[n]), int(codes[n])] for n in ("pu", "pd")]
    return code_step_bench(times, *seqs, vdd, t_end, "one LSB away and back in the PRBS"), (up, back)


CODE_PINS = tuple(f"{n}{i}" for n in ("pu", "pd") for i in range(6))


def zq_step_check(w, vdd, codes, edges):
    """The codes read back from pu0..pd5: trained, stepped, trained; returns the step's figures.

    Read at each edge and 1 ns after the code's delay.  Every bit that moves
    crosses mid-rail once within 1 ns of the edge's CODE_DELAY; the skew is
    the spread of those crossings over both steps and both codes.  Raises
    MeasureError on a code that is not the expected one or a bit that moves
    more than once, late or not at all.
    """
    t = wave(w, "time")
    bits = {p: wave(w, f"v({p})") for p in CODE_PINS}
    up, back = edges

    def code_at(name, tk):
        return sum(int(M.sample(t, bits[f"{name}{i}"], [tk])[0] > vdd / 2) << i for i in range(6))

    cross = []
    for name in ("pu", "pd"):
        expect = [int(codes[name]), stepped(codes[name]), stepped(codes[name]), int(codes[name])]
        got = [code_at(name, tk) for tk in (up, up + CODE_DELAY + 1e-9, back, back + CODE_DELAY + 1e-9)]
        if got != expect:
            raise M.MeasureError(f"zq step: {name} reads {got} at the edges, not {expect}")
        for i in range(6):
            v = bits[f"{name}{i}"]
            xs = np.sort(np.concatenate([M.crossings(t, v, vdd / 2, True), M.crossings(t, v, vdd / 2, False)]))
            moves = ((expect[0] >> i) ^ (expect[1] >> i)) & 1
            for edge in (up, back):
                near = xs[(xs > edge) & (xs < edge + CODE_DELAY + 1e-9)]
                if near.size != moves:
                    raise M.MeasureError(f"zq step: {name}{i} crosses mid-rail {near.size} times at the edge "
                                         f"{edge * 1e9:.3f} ns, not {moves}")
                cross += near.tolist()
            if xs.size != 2 * moves:
                raise M.MeasureError(f"zq step: {name}{i} crosses mid-rail {xs.size} times in the run, not {2 * moves}")
    cross = np.array(cross)
    up_x, back_x = cross[cross < back], cross[cross > back]
    skew = max(np.ptp(up_x), np.ptp(back_x))
    return dict(zq_step_up_ps=up * 1e12, zq_step_back_ps=back * 1e12, zq_step_bit_skew_ps=skew * 1e12,
                pu_code_stepped=stepped(codes["pu"]), pd_code_stepped=stepped(codes["pd"]))


def zq_step_eyes(aux, edges):
    """The eye at sum before the step, with the stepped codes, and after they are back: height and width."""
    t, v, ts, lab = aux["t"], aux["v_sum"], np.asarray(aux["ts"]), np.asarray(aux["lab"])
    a, b = edges[0] + CODE_DELAY, edges[1] + CODE_DELAY
    figs = {}
    for name, sel in (("before_step", ts < a), ("stepped", (ts >= a) & (ts < b)), ("after_step", ts >= b)):
        e = M.eye(t, v, ts[sel], lab[sel])
        figs[f"eye_height_{name}_mv"] = e["height"] * 1e3
        figs[f"eye_width_{name}_ui"] = e["width_ui"]
    return figs


# ------------------------------------------------------------------------------
# deck
# ------------------------------------------------------------------------------
def far_bench(vdd, t_end, tl):
    """The far die: its bits and the 1.2 GHz clock, rail to rail through 50 ohm and 200 fF."""
    fb = tl.far_bits()
    src = ramps(pwl_points(T0 + UI * np.arange(len(fb)), fb * vdd, EDGE, t_end))
    ck_times = T0 + UI * np.arange(int((t_end - T0) / UI))
    ck_lv = (np.arange(ck_times.size) % 2 == 0).astype(int)
    ckp = ramps(pwl_points(ck_times, ck_lv * vdd, EDGE, t_end))
    ckn = ramps(pwl_points(ck_times, (1 - ck_lv) * vdd, EDGE, t_end))
    return "\n".join([
        "*------------------------------------------------------------------------------",
        "* far die (bench) and channel",
        "*------------------------------------------------------------------------------",
        wrap(f"Bfar   fsrc    0  {src}"),
        "Rfar   fsrc    farpad  50",
        "Cfar   farpad  0       200f",
        "Xch    farpad  pad  0  channel",
        "* far checker's copy of its own source, terminated in 50 ohm to mid-rail",
        wrap(f"Bfcp   fcsrc   0  {src}"),
        "Rfcp   fcsrc   farcopy  50",
        "Cfcp   farcopy 0        200f",
        "Rfct   farcopy vmid     50",
        "Vmid   vmid    0  {vdd/2}",
        "* forwarded clock, edges aligned with the data, matched pair",
        wrap(f"Bckp   fckps   0  {ckp}"),
        wrap(f"Bckn   fckns   0  {ckn}"),
        "Rckp   fckps   fckp  50",
        "Rckn   fckns   fckn  50",
        "Cckp   fckp    0     200f",
        "Cckn   fckn    0     200f",
        "Xchc   fckp fckn ckpad_p ckpad_n 0 channel_ck",
    ])


TX_CLOCKS = ("ck0", "ck90", "ck180", "ck270", "ck300", "ck300b")
TX_DATA = tuple(f"d{k}" for k in range(8))


def tx_bench(vdd, t_end, tx_phase, tl):
    """The near TX's bench inputs: four 600 MHz phases, 300 MHz clocks, the 8-bit words.

    ck_k rises at tx_phase + k*UI (+ n*4 UI); ck300 rises with every other
    rising ck0 (tx_lat8to4's stated relation); d0..d7 change D_DELAY after
    rising ck300, the bits of D_FALLING D_DELAY after the falling ck300 before it.
    Returns (text, near bits, word start times).
    """
    lines = ["*------------------------------------------------------------------------------",
             "* near TX bench inputs (their energy is printed apart from the IP's)",
             "*------------------------------------------------------------------------------"]
    for k, name in enumerate(TX_CLOCKS[:4]):
        lines.append(wrap(f"B{name} {name}s 0 {ramps(clock_points(tx_phase + k * UI, 4 * UI, 2 * UI, vdd, t_end))}"))
        lines.append(f"R{name} {name}s {name} 50")
    ck300 = ramps(clock_points(tx_phase, 8 * UI, 4 * UI, vdd, t_end))
    ck300b = ramps(clock_points(tx_phase + 4 * UI, 8 * UI, 4 * UI, vdd, t_end))
    lines += [wrap(f"Bck300 ck300s 0 {ck300}"), wrap(f"Bck300b ck300bs 0 {ck300b}"),
              "Rck300  ck300s  ck300  50", "Rck300b ck300bs ck300b 50"]
    td300 = tx_phase % (8 * UI)
    nw = int((t_end - td300) / (8 * UI)) + 2
    nb = tl.near_bits(8 * nw)
    starts = td300 + D_DELAY + 8 * UI * np.arange(nw)      # word w presented after the w-th rising ck300
    for k in range(8):
        lead = 4 * UI if k in D_FALLING else 0.0
        lines.append(wrap(f"Bd{k} d{k}s 0 {ramps(pwl_points(starts - 8 * UI - lead, nb[k::8][:nw] * vdd, D_EDGE, t_end))}"))
        lines.append(f"Rd{k} d{k}s d{k} 200")
    return "\n".join(lines), nb, starts


T0_LEVEL = re.compile(r"^B\S+\s+(\S+)s\s+0\s+V\s*=\s*([-+0-9.eE]+)", re.M)


def bench_levels(bench, vdd):
    """Logic level (0 or 1) at t = 0 of each net a bench source drives through its resistor (node 'Xs' drives 'X')."""
    return {m.group(1): int(float(m.group(2)) > vdd / 2) for m in T0_LEVEL.finditer(bench)}


def start_state(vdd, codes, bench, far_bit):
    """Nodesets: Newton's first guess at t = 0, every node at the level its codes and inputs at t = 0 set.

    The forwarded-clock path has no DC state of its own: ckrx is AC-coupled and
    self-biased, so at DC its stages sit at their trip point, ck and ckb are
    both high and div2q rests at its balanced point until the clock arrives.
    A latch that holds at t = 0 is guessed to hold what its input stage
    holds, so no latch's guess fights its own input: the slicers in reset
    hold 0 and the RX chain carries it; each TX flop holds its data input
    where its master is open, else 0.  The MUX passes the data of the window
    its phases open, the predrivers gate it by the codes, and the pad, the
    replica and sum sit at the drivers' and the far source's divider.  The
    delay line's loads and the reference selectors follow their codes.  The
    reference ladder's own nodes get none: with KLU a nodeset needs a diagonal
    element, and a node between two rppd resistors has none.
    """
    lv = bench_levels(bench, vdd)
    missing = [n for n in TX_CLOCKS + TX_DATA if n not in lv]
    if missing:
        raise spice.SimError(f"lane: start state: no level at t = 0 for {', '.join(missing)}")
    v = lambda b: f"{vdd:.4g}" if b else "0"  # noqa: E731
    trip, mid = f"{0.51 * vdd:.4g}", f"{0.45 * vdd:.4g}"
    ns = {}

    # ---- forwarded clock, delay line, phases (no DC state of their own)
    for n in ("ip", "in", "ap1", "an1", "ap2", "an2"):
        ns[f"xip.xckrx.{n}"] = trip
    ns.update({"xip.ck": v(1), "xip.ckb": v(1), "xip.ckd": v(1), "xip.ckdb": v(1)})
    dly = int(codes["delay"])
    for c in "ab":
        ns.update({f"xip.xdly.{c}{k}": v(k % 2) for k in range(16)})
        ns.update({f"xip.xdly.{c}o": v(0)})
        # load k hangs on stage k + 1 (high at odd k + 1) through a switch on while k < delay
        ns.update({f"xip.xdly.{c}c{k}": f"{(0.9 if k < dly else 0.2) * vdd:.4g}" if k % 2 == 0 else v(0)
                   for k in range(15)})
    ns.update({f"xip.p{p}": mid for p in (0, 90, 180, 270)})

    # ---- slicers in reset hold 0; the RX chain carries it (latch: x = d, y = not d, z = d)
    rl = "xip.xrl48"
    for k in range(4):
        ns.update({f"xip.sck{k}": v(0), f"xip.s{k}": v(0), f"xip.s{k}b": v(1)})
        ns.update({f"xip.xs{k}.{n}": v(1) for n in ("xp", "xn", "op", "on")})
    lat = [("xs0", f"{rl}.s0n", f"{rl}.s0d", 0)]
    lat += [(f"xa{k}", f"{rl}.a{k}n", f"{rl}.a{k}", 0) for k in range(4)]
    lat += [(f"xh{p}{k}", f"{rl}.h{p}{k}", f"{rl}.h{p}{k}z", 0) for p in "ab" for k in range(4)]
    lat += [(f"xq{k}", f"q{k}", f"{rl}.q{k}z", 1) for k in range(8)]
    for inst, y, z, d in lat:
        ns.update({f"{rl}.{inst}.x": v(d), y: v(1 - d), z: v(d)})

    # ---- TX flops (master open while ck is low) and 2:1 muxes
    tx = "xip.xlat"

    def flop(inst, q, qb, d, ck):
        m = d if not ck else 0
        ns.update({f"{tx}.{inst}.m": v(m), f"{tx}.{inst}.mb": v(1 - m), f"{tx}.{inst}.mf": v(m),
                   f"{tx}.{inst}.s": v(1 - m), q: v(m), qb: v(1 - m)})
        return m

    h = [flop(f"xh{k}", f"{tx}.h{k}", f"{tx}.h{k}b", lv[f"d{4 + k}"], lv["ck300b"]) for k in range(4)]
    sel2 = flop("xsd", f"{tx}.sel2", f"{tx}.sel2b", lv["ck300"], lv["ck180"])
    sel = [lv["ck300"], lv["ck300"], sel2, sel2]
    mx = [lv[f"d{k}"] if sel[k] else h[k] for k in range(4)]
    ns.update({f"{tx}.m{k}": v(mx[k]) for k in range(4)})
    rck = ("ck180", "ck270", "ck0", "ck90")
    m = [flop(f"xr{k}", f"xip.m{k}", f"{tx}.r{k}b", mx[k], lv[rck[k]]) for k in range(4)]

    # ---- 4:1 MUX: window k open while ck_k and ck_k-90 are high and the other two low
    ck = [lv[c] for c in TX_CLOCKS[:4]]
    wn = [int(not (ck[(k + 1) % 4] or ck[(k + 2) % 4])) for k in range(4)]
    wp = [int(not (ck[k] and ck[(k + 3) % 4])) for k in range(4)]
    open_ = [k for k in range(4) if wn[k] and not wp[k]]
    mo = m[open_[0]] if open_ else 0
    mux = "xip.xmux"
    ns.update({f"{mux}.wn{k}": v(wn[k]) for k in range(4)})
    ns.update({f"{mux}.wp{k}": v(wp[k]) for k in range(4)})
    ns.update({f"{mux}.x": v(1 - mo), f"{mux}.z": v(mo), f"{mux}.a": v(1 - mo), f"{mux}.b": v(mo),
               "xip.mo": v(mo), "xip.mob": v(1 - mo)})

    # ---- predrivers: leg i pulls up while in and pu_i, down while not in and pd_i (base leg: always)
    pu = bits_of(codes["pu"], 6) + [1]
    pd = bits_of(codes["pd"], 6) + [1]
    for blk, gp, gn, b in (("xpd", "gp", "gn", mo), ("xpdr", "rgp", "rgn", 1 - mo)):
        p = f"xip.{blk}"
        ns.update({f"{p}.in0b": v(1 - b), f"{p}.b": v(b)})
        ns.update({f"{p}.pdb{i}": v(1 - pd[i]) for i in range(6)})
        for i in range(7):
            x, y = 1 - (b and pu[i]), int(not b and pd[i])
            ns.update({f"{p}.x{i}": v(x), f"{p}.z{i}": v(1 - x), f"xip.{gp}{i}": v(x),
                       f"{p}.y{i}": v(y), f"{p}.w{i}": v(1 - y), f"xip.{gn}{i}": v(y)})

    # ---- pad, replica and sum: the drivers' divider (tt leg conductances, far end 50 ohm and the channel)
    g_code = lambda c: 10e-3 + 0.45e-3 * c  # noqa: E731
    g_far, g_drv = 1 / 70.0, g_code(codes["pu"] if mo else codes["pd"])
    pad = vdd * (far_bit * g_far + mo * g_drv) / (g_far + g_drv)
    g_line, g_rep = g_far / 4, g_code(codes["pu"] if not mo else codes["pd"]) / 4
    rep = vdd * (g_line + (1 - mo) * g_rep) / (g_line + g_rep)
    ns.update({"pad": f"{pad:.4g}", "xip.padc": f"{pad:.4g}", "xip.rep": f"{rep:.4g}",
               "xip.sum": f"{(pad + rep) / 2:.4g}"})
    for drv, out, gp, gn in (("xdrv", pad, "gp", "gn"), ("xdrr", rep, "rgp", "rgn")):
        for i in range(7):
            on_up, on_dn = ns[f"xip.{gp}{i}"] == "0", ns[f"xip.{gn}{i}"] != "0"
            ns[f"xip.{drv}.up{i}"] = f"{(vdd - 0.2 * (vdd - out)) if on_up else out:.4g}"
            ns[f"xip.{drv}.dn{i}"] = f"{0.2 * out if on_dn else out:.4g}"
    ns.update({f"xip.xrl.pub{i}": v(1 - pu[i]) for i in range(6)})

    # ---- reference selectors: a tree of switches on the taps, bit 3 first; bits 0..2 step between its two ends
    tap = lambda j: vdd * (0.45 + 0.0444 * j)  # noqa: E731
    for k, c in enumerate(codes["ref"]):
        p, b = f"xip.xref.xs{k}", bits_of(c, 6)
        lo_ = [tap(j + b[3]) for j in range(0, 8, 2)]                   # n01 n23 n45 n67
        hi_ = [tap(j + b[3]) for j in range(1, 9, 2)]                   # k12 k34 k56 k78
        m_lo, m_hi = [lo_[j + b[4]] for j in (0, 2)], [hi_[j + b[4]] for j in (0, 2)]
        bb, tb, ref = m_lo[b[5]], m_hi[b[5]], tap(c / 8)
        ns.update({f"{p}.{n}": v(1 - b[i]) for i, n in enumerate(("f0b", "f1b", "f2b", "c0b", "c1b", "c2b"))})
        lv_ = dict(zip(("n01", "n23", "n45", "n67", "k12", "k34", "k56", "k78"), lo_ + hi_))
        lv_.update(m03=m_lo[0], m47=m_lo[1], j14=m_hi[0], j58=m_hi[1], bb=bb, tb=tb, x1=bb, x2=ref,
                   y2=(ref + tb) / 2, y1=(ref + tb) / 2, y0=(ref + tb) / 2)
        ns.update({f"{p}.{n}": f"{x:.4g}" for n, x in lv_.items()})
        ns[f"xip.ref{k}"] = f"{ref:.4g}"
    return wrap(".nodeset " + " ".join(f"v({n})={x}" for n, x in ns.items()))


def run_and_write(tstep, t_end, probes, data):
    """The deck's end: the transient, then the probes written as one table for read_wrdata."""
    return "\n".join([
        f".tran {tstep:.3e} {t_end:.5e} 0 {tstep:.3e}",
        ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=8", "run",
        wrap(f"wrdata {data} " + " ".join(probes)), ".endc", ".end"])


def transistor_deck(codes, tx_phase, vdd, tl, tstep, zq_step=False, code_steps=None):
    """The whole lane on transistors; returns (deck, near bits, probes).  zq_step: pu and pd from zq_step_bench;
    code_steps dict(times, pu, pd[, delay]): those codes from code_step_bench, each from its time."""
    t_end = tl.t_end()
    if code_steps is not None:
        if zq_step:
            raise ValueError("lane deck: zq_step and code_steps both given")
        step = code_step_bench(code_steps["times"], code_steps["pu"], code_steps["pd"], vdd, t_end,
                               "the codes in mission", code_steps.get("delay"), supply="vdd_ip")
    tx, nb, _ = tx_bench(vdd, t_end, tx_phase, tl)
    pu, pd, trim = bits_of(codes["pu"], 6), bits_of(codes["pd"], 6), bits_of(codes["trim"], 5)
    refs = [bits_of(c, 6) for c in codes["ref"]]
    dly = int(codes["delay"])
    therm = [1 if i < dly else 0 for i in range(15)]
    tie = lambda b: "vdd_ip" if b else "0"  # noqa: E731
    if code_steps is None:
        step = zq_step_bench(codes, tx_phase, vdd, t_end, tl)[0] if zq_step else None
    pupd = list(CODE_PINS) if step else [tie(b) for b in pu + pd]
    stepped_delay = code_steps is not None and code_steps.get("delay") is not None
    dk = [f"dk{i}" for i in range(15)] if stepped_delay else [tie(b) for b in therm]
    code_nets = pupd + [tie(b) for b in trim] + [tie(b) for r in refs for b in r] + dk
    ip = ("Xip pad ckpad_p ckpad_n d0 d1 d2 d3 d4 d5 d6 d7 ck300 ck300b ck0 ck90 ck180 ck270 "
          + " ".join(code_nets) + " q0 q1 q2 q3 q4 q5 q6 q7 rck300 rck150 phq vdd_ip 0 lane_end")
    probes = ["v(pad)", "v(xip.padc)", "v(xip.rep)", "v(xip.sum)", "v(farpad)", "v(farcopy)",
              "v(xip.sck0)", "v(xip.sck1)", "v(xip.sck2)", "v(xip.sck3)", "v(rck300)"] + \
             [f"v(q{k})" for k in range(8)] + ["i(vip)"] + [f"i(b{s})" for s in TX_CLOCKS + TX_DATA]
    if step:
        probes += [f"v({p})" for p in CODE_PINS]
    deck = "\n".join([
        "* lean-duplex lane: one end on transistors, far die bench, 40 mm channel",
        ".include header.spice",
        ".include cells.spice",
        f".include {ROOT / 'circuits' / 'top' / 'lane_end.sp'}",
        "Vip    vdd_ip  0  {vdd}",
        far_bench(vdd, t_end, tl),
        tx,
        *([step] if step else []),
        "*------------------------------------------------------------------------------",
        "* the IP, codes tied to its supply",
        "*------------------------------------------------------------------------------",
        wrap(ip),
        *[f"Cq{k}    q{k}  0  5f   $ RTL flop input and wire" for k in range(8)],
        "Cphq   phq  0  3f   $ the logic's synchroniser flop input",
        start_state(vdd, codes, tx, tl.far_bits()[0]),
        ".option klu   $ sparse solver: about 1.6x faster on the whole lane (no .noise, no HBT here)",
        ".option gminfactor=3   $ gentler dynamic gmin steps: with KLU the default factor 10 failed at ss",
        ".option itl1=400   $ DC Newton iterations before gmin stepping (100): a lane from a good guess needed more",
        run_and_write(tstep, t_end, probes, "lane.dat"),
    ])
    return deck, nb, probes


def behavioural_deck(codes, tx_phase, vdd, tl, tstep):
    """The behavioural lane: ideal TX and replica, real pad, hybrid and channel, ideal RX sampling."""
    t_end = tl.t_end()
    n = int((t_end - tx_phase) / UI) + 2
    nb = tl.near_bits(n)
    src = pwl(tx_phase + UI * np.arange(n), nb * vdd, EDGE, t_end)
    probes = ["v(pad)", "v(xip.padc)", "v(xip.rep)", "v(xip.sum)", "v(farpad)", "v(farcopy)", "v(fckp)", "i(vip)"]
    deck = "\n".join([
        "* lean-duplex lane, behavioural near end",
        ".include header.spice",
        ".include cells.spice",
        f".include {ROOT / 'benches' / 'behav' / 'lane_end_behav.sp'}",
        "Vip    vdd_ip  0  {vdd}",
        far_bench(vdd, t_end, tl),
        wrap(f"Vtxs txs 0 {src}"),
        "Xip pad txs vdd_ip 0 lane_end_behav",
        run_and_write(tstep, t_end, probes, "lane.dat"),
    ])
    return deck, nb, probes


SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I)
ENDS = re.compile(r"^\s*\.ends\b", re.I)


def unique_subckts(netlist):
    """The netlist with each subcircuit defined once.

    signoff writes a listed cell together with the subcircuits its file holds
    (rep_line brings rep_line_fit, channel_ck's file brings channel), so a cell
    that is also listed on its own comes twice.  A repeat equal to the first is
    dropped; a different body under the same name raises SimError.
    """
    out, seen, cur, name = [], {}, None, None
    for line in netlist.splitlines():
        m = SUBCKT.match(line)
        if cur is None and m:
            cur, name = [line], m.group(1).lower()
            continue
        if cur is not None:
            cur.append(line)
            if ENDS.match(line):
                body = "\n".join(l.rstrip() for l in cur if l.strip() and not l.lstrip().startswith("*"))
                if name not in seen:
                    seen[name] = body
                    out += cur
                elif seen[name] != body:
                    raise spice.SimError(f"lane: two different definitions of subcircuit {name} in the netlist")
                cur = None
            continue
        out.append(line)
    if cur is not None:
        raise spice.SimError(f"lane: subcircuit {name} has no .ends")
    return "\n".join(out) + "\n"


OP_FALLBACK = re.compile(r"Starting (source|true gmin) stepping", re.I)
OP_DYNAMIC = re.compile(r"Dynamic gmin stepping completed", re.I)


def check_start(text):
    """How the operating point converged: 'direct' or 'dynamic gmin'; source or true gmin stepping raises SimError.

    Dynamic gmin stepping starts from the nodesets' guess; the fall-backs after
    it start from a guess of their own, a start that other inputs change.
    """
    m = OP_FALLBACK.search(text)
    if m:
        raise spice.SimError(f"lane: the operating point fell back to {m.group(1)} stepping (start not defined)")
    return "dynamic gmin" if OP_DYNAMIC.search(text) else "direct"


def check_nodesets(deck, log):
    """Every node a .nodeset names must be in the run's operating point table (a misspelt one does nothing)."""
    names = {n.lower() for line in deck.splitlines() if line.lstrip("+ ").startswith((".nodeset", "v("))
             for n in re.findall(r"v\(([^)]+)\)=", line)}
    table = {m.group(1).lower() for m in re.finditer(r"^\s*(\S+)\s+[-+0-9.eE]+\s*$", log, re.M)}
    missing = sorted(names - table)
    if not names or missing:
        raise spice.SimError(f"lane: nodeset nodes not in the circuit: {', '.join(missing[:5]) or 'none set'}")
    return len(names)


def run_log(workdir, name):
    return "".join((Path(workdir) / f"{name}.{ext}").read_text(errors="replace") for ext in ("log", "err")
                   if (Path(workdir) / f"{name}.{ext}").exists())


# ------------------------------------------------------------------------------
# slicer sampling delay
# ------------------------------------------------------------------------------
def aperture_deck(vdd, steps, t_clk=1.0e-9):
    """Slicers on the real clock buffer, each seeing its input step up 80 mV at its own time.

    A step before the slicer's effective sampling instant is decided 1, after
    it 0.  Bench: the clock through 50 ohm with 30 ps edges, each input from a
    50 ohm source with a 10 ps step, each reference through 2.5 kohm with 0.5 pF.
    """
    vref = 0.6 * vdd
    lo, hi = vref - 0.04, vref + 0.04
    lines = ["* lean-duplex: slicer sampling instant by step scan", ".include header.spice", ".include cells.spice",
             "Vap vdd_ap 0 {vdd}",
             f"Vck cks 0 PULSE(0 {vdd} {t_clk:.5e} 30p 30p {2 * UI - 30e-12:.5e} {4 * UI:.5e})",
             "Rck cks ckin 50"]
    probes = []
    for i, ts in enumerate(steps):
        lines += [f"Xb{i} ckin sck{i} vdd_ap 0 ckbuf",
                  f"Vin{i} in{i}s 0 PWL(0 {lo:.4f} {ts:.5e} {lo:.4f} {ts + 10e-12:.5e} {hi:.4f})",
                  f"Rin{i} in{i}s in{i} 50",
                  f"Vrf{i} rf{i}s 0 {vref:.4f}", f"Rrf{i} rf{i}s rf{i} 2.5k", f"Crf{i} rf{i} 0 0.5p",
                  f"Xs{i} in{i} rf{i} sck{i} q{i} qb{i} vdd_ap 0 slicer_sa",
                  f"Cq{i} q{i} 0 5f", f"Cqb{i} qb{i} 0 5f"]
        probes += [f"v(sck{i})", f"v(q{i})"]
    lines += [".tran 2e-12 2.5e-9", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=8", "run",
              wrap("wrdata ap.dat " + " ".join(probes)), ".endc", ".end"]
    return "\n".join(lines)


def aperture(work, header, netlist, vdd):
    """The slicer's effective sampling instant after its clock's 50% crossing (s), coarse then fine scan."""
    t_clk = 1.0e-9
    steps = t_clk + np.arange(0, 850e-12, 50e-12)
    for rnd in range(2):
        sub = spice.prepare(work / f"aperture{rnd}", header, netlist)
        spice.run(aperture_deck(vdd, steps, t_clk), sub, name="aperture", cpu=RUN_CPU)
        w = spice.read_wrdata(sub / "ap.dat")
        t = wave(w, "time")
        bits, cross = [], []
        for i in range(len(steps)):
            x = M.crossings(t, wave(w, f"v(sck{i})"), vdd / 2, True)
            if x.size != 1:
                raise M.MeasureError(f"aperture: slicer clock {i} rose {x.size} times")
            cross.append(x[0])
            bits.append(int(M.sample(t, wave(w, f"v(q{i})"), [2.45e-9])[0] > vdd / 2))
        inst = M.flip_instant(steps, bits)
        steps = inst + np.arange(-42e-12, 43e-12, 6e-12)
    return inst - float(np.mean(cross))


# ------------------------------------------------------------------------------
# measurement helpers
# ------------------------------------------------------------------------------
def wave(w, name):
    key = name.lower()
    if key not in w:
        raise M.MeasureError(f"lane: the waveform {name} was not written")
    return w[key]


def slicer_instants(w, vdd, tau_a, t_from, t_to):
    """RX sampling instants: each slicer clock's rising 50% crossing plus tau_a; returns (instants, slicer)."""
    t = wave(w, "time")
    xs = [M.crossings(t, wave(w, f"v(xip.sck{k})"), vdd / 2, True) for k in range(4)]
    ts = np.concatenate(xs) + tau_a
    k = np.concatenate([np.full(x.size, i) for i, x in enumerate(xs)])
    order = np.argsort(ts)
    ts, k = ts[order], k[order]
    sel = (ts > t_from) & (ts < t_to)
    return ts[sel], k[sel]


def pad_edges(t, pad, windows):
    """The pad's crossings of its own mid-level in each window (far end parked, so only the near TX moves it)."""
    xs = []
    for a, b in windows:
        sel = (t >= a) & (t <= b)
        if sel.sum() < 10:
            raise M.MeasureError("lane: no pad samples in a parked window")
        lvl = 0.5 * (pad[sel].max() + pad[sel].min())
        xs += [M.crossings(t[sel], pad[sel], lvl, True), M.crossings(t[sel], pad[sel], lvl, False)]
    xs = np.sort(np.concatenate(xs))
    if xs.size < 4:
        raise M.MeasureError("lane: the near TX does not toggle at the pad")
    return xs


def own_edge_offset(t, pad, ts, windows):
    """Mean phase of the near TX's own edges (pad crossings in the parked windows) less that of the instants ts.

    The own edge reaches the summing node SUM_RC_DELAY after the pad.  Returns
    seconds in (-UI/2, UI/2]; raises MeasureError when the pad does not toggle.
    """
    xs = pad_edges(t, pad, windows)
    own = np.angle(np.mean(np.exp(2j * np.pi * ((xs + SUM_RC_DELAY) % UI) / UI)))
    smp = np.angle(np.mean(np.exp(2j * np.pi * (ts % UI) / UI)))
    off = (own - smp + np.pi) % (2 * np.pi) - np.pi
    return off / (2 * np.pi) * UI


def near_launch(t, pad, nb, tx_phase, windows, max_slot=64):
    """Which phase clock edge launches near bit 0, and the clock-to-pad delay, from the pad's edges in the parked windows.

    Bits d_k and d_(k+4) of a word take MUX branch k, whose window opens at the
    rising phase clock tx_phase + k*UI (+ n*4 UI): near bit j is launched at
    tx_phase + (j + j0)*UI with j0 a multiple of 4, and crosses the pad's
    mid-level the clock-to-pad delay d later (0 <= d < 4 UI).  Returns (j0, d);
    raises MeasureError when the pad does not toggle or no j0 puts most
    crossings on the bits' transitions.
    """
    xs = pad_edges(t, pad, windows)
    ph = np.angle(np.mean(np.exp(2j * np.pi * ((xs - tx_phase) % UI) / UI)))
    d = (ph / (2 * np.pi) * UI) % UI
    slots = np.unique(np.round((xs - tx_phase - d) / UI).astype(int))
    nb = np.asarray(nb)
    trans = np.nonzero(nb[1:] != nb[:-1])[0] + 1            # bit j differs from bit j-1
    seen = np.zeros(0, int)                                 # slots whose edge would fall inside a window
    for a, b in windows:
        seen = np.union1d(seen, np.arange(np.ceil((a - tx_phase - d) / UI), np.floor((b - tx_phase - d) / UI) + 1))
    best = None
    for j0 in range(-max_slot, max_slot + 1):
        pred = np.intersect1d(trans + j0, seen)
        if pred.size < 4:
            continue
        hit = np.intersect1d(pred, slots).size
        score = hit / max(pred.size, slots.size)
        if best is None or score > best[0]:
            best = (score, j0)
    if best is None or best[0] < 0.9:
        raise M.MeasureError(f"near launch: no clock edge lines up the pad's edges with the near bits "
                             f"(best {0 if best is None else best[0]:.2f})")
    j0, r = best[1] - best[1] % 4, best[1] % 4               # the branch's own clock edge: whole UIs into d
    return j0, float(d + r * UI)


def source_energy(t, i_src, vdd, t_from, t_to, bitrate=M.BITRATE_ONE_END):
    """Energy per bit (J) that a supply at vdd spends on the charge a bench source delivers.

    i_src is ngspice's current through the source (positive into its + node):
    the charge it delivers is the integral of -i where -i > 0; a supply at vdd
    that gave the same charge spends vdd times it.  Over [t_from, t_to], per
    bit of `bitrate` (the IP's figure's 4.8 Gb/s, so the two add).
    """
    t, i = M._check_wave(t, i_src, "bench source current")
    if not (t[0] <= t_from < t_to <= t[-1]):
        raise M.MeasureError("source energy: the window lies outside the run")
    if vdd <= 0:
        raise M.MeasureError("source energy: supply voltage must be positive")
    grid = np.linspace(t_from, t_to, 20001)
    q = float(np.trapezoid(np.clip(-np.interp(grid, t, i), 0, None), grid))
    if not q > 0:
        raise M.MeasureError("source energy: the source delivers no charge: sign or probe wrong")
    return vdd * q / (t_to - t_from) / bitrate


def echo_windows(ts, idx, hi_bits, lo_bits, min_count=4):
    """The parked windows' spans of time: the instants that see far bits hi_bits = (from, to) and lo_bits.

    Each window must hold at least min_count instants, or the residue is not measured.
    """
    sel = [(idx >= a) & (idx < b) for a, b in (hi_bits, lo_bits)]
    counts = [int(s.sum()) for s in sel]
    if min(counts) < min_count:
        raise M.MeasureError(f"echo: too few instants in the parked windows ({counts[0]} high, {counts[1]} low; "
                             f"{min_count} needed)")
    return [(ts[s].min(), ts[s].max()) for s in sel]


def lane_windows(n_hi, n_lo):
    """The lane bench's short parked windows (far bits, high then low): a figure beside its eye."""
    return (max(n_hi - 14, 8), n_hi - 2), (n_hi + 6, n_hi + n_lo - 2)


def echo_bench_windows(n_hi, n_lo):
    """The echo bench's windows: each from ECHO_SETTLE_UI after the far end's step (or the run's start) to 2 bits
    before the next."""
    return (ECHO_SETTLE_UI, n_hi - 2), (n_hi + ECHO_SETTLE_UI, n_hi + n_lo - 2)


def step_latency(t, v, ts, n_hi):
    """The sum's latency in whole UIs as label_samples counts it, from the far end's step down after bit n_hi - 1.

    The instant ts sees far bit floor((ts - T0)/UI) - lat; the first instant
    below halfway after the step sees bit n_hi.
    """
    vs = M.sample(t, v, ts, "sum")
    slot = np.floor((np.asarray(ts) - T0) / UI).astype(int)
    hi, lo = vs[(slot >= n_hi - 8) & (slot < n_hi)], vs[slot >= n_hi + 8]
    if hi.size < 4 or lo.size < 4:
        raise M.MeasureError("echo: too few sampling instants around the far end's step")
    v_hi, v_lo = np.median(hi), np.median(lo)
    if not v_hi - v_lo > 0.05:
        raise M.MeasureError(f"echo: sum does not step down with the far end ({(v_hi - v_lo) * 1e3:.1f} mV)")
    down = slot[(slot >= n_hi) & (vs < 0.5 * (v_hi + v_lo))]
    if down.size == 0:
        raise M.MeasureError("echo: sum never falls halfway after the far step")
    return int(down[0] - n_hi)


# ------------------------------------------------------------------------------
# the lane's figures
# ------------------------------------------------------------------------------
def measure_lane(w, vdd, nb, behavioural, tau_a=0.0, tl=None, tx_phase=None):
    """Errors, bits, eye, echo, energy; returns (figures, aux).  aux["model"] holds what a model needs."""
    tl = tl or Timeline()
    t = wave(w, "time")
    v_sum = wave(w, "v(xip.sum)")
    fb = tl.far_bits()
    figs = {}
    t_end = t[-1]
    n_park = tl.n_hi + tl.n_lo

    # sampling instants: rising slicer clocks (transistors), or the ideal bench instants
    if behavioural:
        t_a = T0 + (n_park + 4) * UI
        sel = t > t_a
        mid = 0.5 * (np.percentile(v_sum[sel], 5) + np.percentile(v_sum[sel], 95))
        ph = M.eye_centre_phase(t, v_sum, mid, UI, t_a, t_end)
        ts = np.arange(ph, t_end - UI, UI)
        ts = ts[ts > 4e-9]
        kk = np.zeros(ts.size, int)
    else:
        ts, kk = slicer_instants(w, vdd, tau_a, 4e-9, t_end - UI - tau_a)
        if ts.size < 100:
            raise M.MeasureError(f"lane: only {ts.size} slicer clock edges: the RX clock path does not run")
        gaps = np.diff(ts[ts > T0 + n_park * UI])
        figs["phase_spacing_spread_ps"] = (gaps.max() - gaps.min()) * 1e12
    # labels at sum: which far bit each instant sees
    lab, lat = M.label_samples(ts, fb, T0, range(0, 16), t, v_sum)
    idx = np.floor((ts - T0) / UI).astype(int) - lat
    prbs = (idx >= n_park + 2) & (idx < len(fb))
    e = M.eye(t, v_sum, ts[prbs], lab[prbs])
    figs["eye_height_mv"] = e["height"] * 1e3
    figs["eye_width_ui"] = e["width_ui"]
    figs["eye_height_best_mv"] = e["best_height"] * 1e3
    figs["eye_level_mv"] = e["level"] * 1e3
    figs["sum_latency_ui"] = lat
    # echo: far parked high, then low
    win = echo_windows(ts, idx, *lane_windows(tl.n_hi, tl.n_lo))
    worst, per = M.echo_residue(t, v_sum, ts, win)
    figs["echo_mv"] = worst * 1e3
    figs["echo_high_mv"] = per[0] * 1e3
    figs["echo_low_mv"] = per[1] * 1e3
    # own edges against the sampling instants
    figs["tx_edge_offset_ps"] = own_edge_offset(t, wave(w, "v(xip.padc)"), ts, win) * 1e12

    # near checker: the RX word (transistors) or the ideal slice of sum (behavioural)
    mask = np.zeros(len(fb), bool)
    mask[n_park:] = True
    if behavioural:
        rx = (M.sample(t, v_sum, ts) > e["level"]).astype(int)
        n_err, n_bits, _ = M.align_and_count(rx, fb, mask, rx_skip=0, max_shift=len(fb))
    else:
        ck = M.crossings(t, wave(w, "v(rck300)"), vdd / 2, True)
        ck = ck[(ck > 4e-9) & (ck < t_end - 0.1e-9)]
        if ck.size < 10:
            raise M.MeasureError("lane: the RX 300 MHz clock does not run")
        words = np.stack([(M.sample(t, wave(w, f"v(q{k})"), ck) > vdd / 2).astype(int) for k in range(8)], axis=1)
        rx = words.reshape(-1)
        n_err, n_bits, _ = M.align_and_count(rx, fb, mask, rx_skip=8, max_shift=len(fb))
    figs["near_errors"], figs["near_bits"] = n_err, n_bits

    # far checker: far pad less the bench's own contribution, at the centre of the near data's eye
    d = M.subtract_own(wave(w, "v(farpad)"), wave(w, "v(farcopy)"))
    t_from = 8e-9
    ph = M.eye_centre_phase(t, d, 0.0, UI, t_from, t_end)
    first = t_from + ((ph - t_from) % UI)
    n = int((t_end - 0.2e-9 - first) / UI)
    rx_far = M.slice_uniform(t, d, 0.0, first, n)
    f_err, f_bits, _ = M.align_and_count(rx_far, nb, np.ones(len(nb), bool), rx_skip=0, max_shift=len(nb))
    figs["far_errors"], figs["far_bits"] = f_err, f_bits

    figs["errors"] = n_err + f_err
    figs["bits"] = M.fewer_bits(n_bits, f_bits)

    # energy: the IP's own supply during the PRBS segment, over 4.8 Gb/s; the bench's TX inputs apart
    t_a, t_b = T0 + (n_park + 4) * UI, t_end - 0.1e-9
    epb = M.energy_per_bit(t, wave(w, "i(vip)"), vdd, t_a, t_b)
    figs["energy_pj_per_bit"] = epb * 1e12
    figs["power_mw"] = epb * M.BITRATE_ONE_END * 1e3
    if not behavioural:
        e_ck = sum(source_energy(t, wave(w, f"i(b{s})"), vdd, t_a, t_b) for s in TX_CLOCKS)
        e_d = sum(source_energy(t, wave(w, f"i(b{s})"), vdd, t_a, t_b) for s in TX_DATA)
        figs["tx_clocks_energy_pj_per_bit"] = e_ck * 1e12
        figs["tx_data_energy_pj_per_bit"] = e_d * 1e12
        figs["energy_with_tx_inputs_pj_per_bit"] = (epb + e_ck + e_d) * 1e12

    aux = dict(t=t, v_sum=v_sum, ts=ts[prbs], lab=lab[prbs], eye=e)
    if tx_phase is not None:
        j0, d_cp = near_launch(t, wave(w, "v(xip.padc)"), nb, tx_phase, win)
        figs["tx_clock_to_pad_ps"] = d_cp * 1e12
        aux["model"] = dict(
            ui_s=UI, tx_phase_s=tx_phase, slicer_delay_s=tau_a, sum_latency_ui=lat,
            far_t0_s=T0, far_edge_s=EDGE, far_bits=fb,
            near_bits=nb, near_launch_s=tx_phase + (np.arange(len(nb)) + j0) * UI,
            sample_s=ts[prbs], sample_slicer=kk[prbs], sample_far_bit=idx[prbs], sample_label=lab[prbs],
            eye_height_v=e["height"], eye_level_v=e["level"])
    return figs, aux


def measure_echo(w, vdd, nb, tau_a, tl, tx_phase=None):
    """Own-echo residue at the RX sampling instants, far end parked high then low; returns (figures, aux)."""
    t = wave(w, "time")
    v_sum = wave(w, "v(xip.sum)")
    t_end = t[-1]
    ts, kk = slicer_instants(w, vdd, tau_a, 4e-9, t_end - 0.1e-9)
    lat = step_latency(t, v_sum, ts, tl.n_hi)
    idx = np.floor((ts - T0) / UI).astype(int) - lat
    spans = echo_bench_windows(tl.n_hi, tl.n_lo)
    win = echo_windows(ts, idx, *spans, min_count=ECHO_MIN_INSTANTS)
    worst, per = M.echo_residue(t, v_sum, ts, win)
    figs = dict(residue_mv=worst * 1e3, residue_high_mv=per[0] * 1e3, residue_low_mv=per[1] * 1e3,
                sum_latency_ui=lat)
    for name, (a, b) in zip(("high", "low"), spans):
        inw = (idx >= a) & (idx < b)
        figs[f"instants_{name}"] = int(inw.sum())
        figs[f"instants_{name}_per_slicer_min"] = int(min(np.sum(inw & (kk == k)) for k in range(4)))
    figs["tx_edge_offset_ps"] = own_edge_offset(t, wave(w, "v(xip.padc)"), ts, win) * 1e12
    aux = dict(t=t, v_sum=v_sum)
    if tx_phase is not None:
        j0, d_cp = near_launch(t, wave(w, "v(xip.padc)"), nb, tx_phase, win)
        figs["tx_clock_to_pad_ps"] = d_cp * 1e12
        inw = ((ts >= win[0][0]) & (ts <= win[0][1])) | ((ts >= win[1][0]) & (ts <= win[1][1]))
        aux["model"] = dict(
            ui_s=UI, tx_phase_s=tx_phase, slicer_delay_s=tau_a, sum_latency_ui=lat,
            far_t0_s=T0, far_edge_s=EDGE, far_bits=tl.far_bits(),
            near_bits=nb, near_launch_s=tx_phase + (np.arange(len(nb)) + j0) * UI,
            sample_s=ts[inw], sample_slicer=kk[inw], sample_far_bit=idx[inw])
    return figs, aux


def plot_eye(aux, path, title):
    """The eye at the summing node around the RX sampling instants (PRBS segment)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    t, v = aux["t"], aux["v_sum"]
    offs = np.linspace(-UI, UI, 241)
    fig, ax = plt.subplots(figsize=(5, 3.4), dpi=90)
    for ts, lb in zip(aux["ts"], aux["lab"]):
        g = ts + offs
        if g[0] < t[0] or g[-1] > t[-1]:
            continue
        ax.plot(offs / UI, np.interp(g, t, v) * 1e3, color="tab:blue" if lb else "tab:red", lw=0.4, alpha=0.5)
    e = aux["eye"]
    ax.axvline(0, color="k", lw=0.6, ls="--")
    ax.axhline(e["level"] * 1e3, color="gray", lw=0.6, ls=":")
    ax.set_xlabel("time from the RX sampling instant (UI)")
    ax.set_ylabel("v(sum) (mV)")
    ax.set_title(f"{title}\nheight {e['height'] * 1e3:.0f} mV at the sampling instant, width {e['width_ui']:.2f} UI",
                 fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


# ------------------------------------------------------------------------------
# main
# ------------------------------------------------------------------------------
def write_model_inputs(path, model, corner, source, kind="schematic"):
    """What the model needs to be evaluated at this run's TX phase, bits and instants, as JSON."""
    import json
    out = {k: (v.tolist() if isinstance(v, np.ndarray) else v) for k, v in model.items()}
    out.update(corner=corner, run=f"benches/lane.py, transistors ({kind}), codes from {source}")
    Path(path).write_text(json.dumps(out, indent=1) + "\n")


RUN_CPU = {}                # CPU seconds of this bench's own ngspice runs by name (aperture, lane)


def cpu_total_s():
    """This bench's CPU: its own and every child's (ngspice, Icarus)."""
    r, s = resource.getrusage(resource.RUSAGE_CHILDREN), resource.getrusage(resource.RUSAGE_SELF)
    return r.ru_utime + r.ru_stime + s.ru_utime + s.ru_stime


# The echo bench's block decks, one after another beside the model's block runs: drv_skew's
# pad-vs-rep skew at sum (R7), driver gate edges and the transmit path's power, where the
# skew matters; drv_sst's impedance at codes 0 and 63 (R3) and zq_rep's copies.
ECHO_DECKS = ("drv_skew", "drv_sst", "zq_rep")


def main():
    ap = argparse.ArgumentParser(usage=USAGE)
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt_1v20_25c"))
    ap.add_argument("--behavioural", action="store_true")
    ap.add_argument("--nominal", action="store_true", help="hand-set codes and TX phase of codes/nominal.toml, no training")
    ap.add_argument("--echo", action="store_true", help="far end parked high then low, no PRBS: the echo residue")
    ap.add_argument("--echo-bits", type=int, default=ECHO_BITS, help="bits in each parked segment of --echo")
    ap.add_argument("--zq-step", action="store_true",
                    help="pu and pd one LSB away on a tx_ck150 edge a third into the PRBS, back at two thirds (R4)")
    ap.add_argument("--seeds", nargs=2, type=seed, default=(FAR_SEED, NEAR_SEED), metavar=("FAR", "NEAR"),
                    help="PRBS7 seeds, hex or decimal")
    ap.add_argument("--tstep", type=float, default=TSTEP, help="largest time step, s")
    ap.add_argument("--workdir", default=None, help="run folder (default build/lane/CORNER)")
    ap.add_argument("--plot", default=None, help="write the eye at the summing node to this PNG")
    ap.add_argument("--bits", type=int, default=None, help="PRBS bits at the far end (default 140)")
    a = ap.parse_args()
    if a.echo and a.behavioural:
        ap.error("--echo runs the transistor lane only")
    if a.zq_step and (a.echo or a.behavioural):
        ap.error("--zq-step runs the transistor lane with PRBS only")
    far_seed, near_seed = a.seeds
    if a.echo:
        tl = echo_timeline(a.echo_bits, far_seed, near_seed)
    else:
        tl = Timeline(far_seed=far_seed, near_seed=near_seed)
        if a.bits:
            tl.n_prbs = a.bits
    if os.environ.get("SIGNOFF_HEADER") and os.environ.get("SIGNOFF_NETLIST"):
        work = Path(os.environ.get("SIGNOFF_DIR", "."))
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        vdd = float(os.environ.get("SIGNOFF_VDD", spice.CORNERS[a.corner]["vdd"]))
        temp = float(os.environ.get("SIGNOFF_TEMP", spice.CORNERS[a.corner]["temp"]))
    else:
        mode = "behavioural" if a.behavioural else ("echo_" + a.corner if a.echo else a.corner)
        mode = "zq_step_" + a.corner if a.zq_step else mode
        work = Path(a.workdir) if a.workdir else ROOT / "build" / "lane" / mode
        header, netlist = spice.corner_header(a.corner), spice.cells_netlist()
        vdd, temp = spice.CORNERS[a.corner]["vdd"], spice.CORNERS[a.corner]["temp"]
    pool, decks = None, {}
    try:
        netlist = unique_subckts(netlist)
        spice.prepare(work, header, netlist)
        if a.echo:
            import blocks
            pool = ThreadPoolExecutor(max_workers=1)
            decks = {d: pool.submit(blocks.run_deck, d, work / "decks", header, netlist, False) for d in ECHO_DECKS}
        if a.nominal or a.behavioural:
            codes, tx_phase_ps, source = nominal_codes(a.corner)
            trained = None
        else:
            codes, tx_phase_ps, source, trained = lane_codes(a.corner, work, header, netlist, vdd, temp)
        tx_phase = tx_phase_ps * 1e-12
        build = behavioural_deck if a.behavioural else transistor_deck
        tau_a = 0.0 if a.behavioural else aperture(work, header, netlist, vdd)
        deck, nb, _ = build(codes, tx_phase, vdd, tl, a.tstep, **({"zq_step": True} if a.zq_step else {}))
        spice.run(deck, work, name="lane", timeout=3 * 3600, cpu=RUN_CPU)
        log = run_log(work, "lane")
        op = check_start(log)
        if not a.behavioural:
            check_nodesets(deck, log)
        w = spice.read_wrdata(work / "lane.dat")
        if a.echo:
            figs, aux = measure_echo(w, vdd, nb, tau_a, tl, tx_phase)
        else:
            figs, aux = measure_lane(w, vdd, nb, a.behavioural, tau_a, tl, None if a.behavioural else tx_phase)
        if a.zq_step:
            edges = zq_step_edges(tx_phase, tl)
            figs.update(zq_step_check(w, vdd, codes, edges))
            figs.update(zq_step_eyes(aux, edges))
        elif trained is not None and not a.echo:
            figs.update(model_agreement(trained, codes, aux["model"]))
    except (spice.SimError, M.MeasureError, ValueError, training.TrainingError) as err:
        print(f"lane: {type(err).__name__}: {err}", file=sys.stderr)
        if pool:
            pool.shutdown(cancel_futures=True)
        sys.exit(1)
    figs["op_dynamic_gmin"] = int(op == "dynamic gmin")
    circuit = spice.netlist_kind(netlist)
    kind = "behavioural" if a.behavioural else f"transistors ({circuit})"
    print(f"* lane{' echo' if a.echo else ''} at {a.corner}, {kind}, codes and TX phase from {source}, "
          f"PRBS7 seeds far 0x{far_seed:02X} near 0x{near_seed:02X}")
    if a.zq_step:
        print("* pu and pd one LSB away and back on tx_ck150 edges during the PRBS; the model's agreement is not "
              "computed (the model holds the codes)")
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    print(f"slicer_delay_ps = {tau_a * 1e12:.6g}")
    print(f"tx_phase_ps = {tx_phase_ps:.6g}")
    if not a.echo:
        for path in filter(None, [work / "eye_sum.png", a.plot]):
            plot_eye(aux, path, f"lane eye at sum, {'behavioural' if a.behavioural else circuit}, {a.corner}, "
                     f"benches/lane.py, {figs['bits']:.0f} bits")
    if "model" in aux:
        write_model_inputs(work / "lane_model_inputs.json", aux["model"], a.corner, source, circuit)
    sim_bits = (tl.t_end() - T0) / UI
    print(f"simulated_bits = {sim_bits:.0f}")
    failed = []
    if decks:
        import blocks
        print(f"* {', '.join(decks)} beside the model's block runs ({circuit})")
        failed = blocks.print_decks(decks)
        pool.shutdown()
    print(f"cpu_lane_s = {RUN_CPU['lane']:.4g}")
    print(f"cpu_lane_s_per_bit = {RUN_CPU['lane'] / sim_bits:.4g}")
    print(f"cpu_aperture_s = {RUN_CPU.get('aperture', 0.0):.4g}")
    print(f"cpu_s = {cpu_total_s():.4g}")
    if failed:
        print(f"lane: failed: {', '.join(failed)}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
