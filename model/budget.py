# ==============================================================================
# budget.py  the eye at sum split into its terms, one lane run
# ==============================================================================
import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

try:
    from . import lane_model as LM, params as P, stateye as SE
except ImportError:                     # run as a script
    import lane_model as LM
    import params as P
    import stateye as SE

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure                          # noqa: E402  the lane bench's eye rule

UI = P.UI
PERIOD = P.N_SLICER * UI
BITRATE = 4.8e9             # bit/s through one end, both directions: the lane's energy figure
SHIFT_STEP = 1e-12          # s, grid of the common sampling shift and of the width scan

LANE_KEYS = ("corner", "ui_s", "far_t0_s", "far_bits", "near_bits", "near_launch_s",
             "sample_s", "sample_slicer", "sample_label", "eye_height_v", "eye_level_v")
ECHO_KEYS = ("corner", "ui_s", "far_t0_s", "far_bits", "near_bits", "near_launch_s",
             "sample_s", "sample_slicer", "sample_far_bit")
LANE_FIGURES = ("eye_height_mv", "eye_width_ui", "eye_height_best_mv", "eye_level_mv",
                "power_mw", "energy_pj_per_bit")
ECHO_FIGURES = ("residue_high_mv", "residue_low_mv")
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")
USAGE = """python3 model/budget.py RUN [--echo ECHO] [--no-stat]
RUN: a lane bench's run folder (train/params.json, train/train/training.json, lane_model_inputs.json,
command.log); ECHO: the echo bench's at the same corner.  Terms are the model's at the lane run's bits,
TX phase and instants unless the name says lane; figures print as `name = number`."""


class BudgetError(ValueError):
    """A run folder whose files are missing, garbled or disagree."""


# ------------------------------------------------------------------------------
# the run's files
# ------------------------------------------------------------------------------
def read_json(path):
    path = Path(path)
    if not path.exists():
        raise BudgetError(f"no file {path}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as err:
        raise BudgetError(f"{path}: not JSON ({err})") from err


def read_log(path, names):
    """A bench's `name = number` lines; '*' opens a title line; any other line is an error."""
    path = Path(path)
    if not path.exists():
        raise BudgetError(f"no file {path}")
    figs = {}
    for i, line in enumerate(path.read_text().splitlines(), 1):
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        m = FIGURE.match(s)
        try:
            x = float(m.group(2)) if m else math.nan
        except ValueError:
            x = math.nan
        if not math.isfinite(x):
            raise BudgetError(f"{path}:{i}: not a `name = number` line: {s[:60]!r}")
        figs[m.group(1)] = x
    missing = [n for n in names if n not in figs]
    if missing:
        raise BudgetError(f"{path}: no {', '.join(missing)}")
    return figs


def _array(x, name, kind=float):
    if not isinstance(x, list) or not x:
        raise BudgetError(f"inputs.{name}: not a non-empty list")
    try:
        a = np.array(x, dtype=float)
    except (TypeError, ValueError) as err:
        raise BudgetError(f"inputs.{name}: not numbers") from err
    if a.ndim != 1 or not np.all(np.isfinite(a)):
        raise BudgetError(f"inputs.{name}: not a finite sequence")
    if kind is int:
        if np.any(a != np.round(a)):
            raise BudgetError(f"inputs.{name}: not whole numbers")
        a = a.astype(int)
    return a


def check_inputs(inp, keys):
    """lane_model_inputs.json as arrays; raises BudgetError on a missing or garbled field."""
    if not isinstance(inp, dict):
        raise BudgetError("inputs: not a JSON object")
    missing = [k for k in keys if k not in inp]
    if missing:
        raise BudgetError(f"inputs: no {', '.join(missing)}")
    out = dict(corner=inp["corner"])
    for k in ("ui_s", "far_t0_s", "eye_height_v", "eye_level_v"):
        if k in keys:
            x = inp[k]
            if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
                raise BudgetError(f"inputs.{k}: {x!r} is not a finite number")
            out[k] = float(x)
    if abs(out["ui_s"] - UI) > 1e-15:
        raise BudgetError(f"inputs.ui_s: {out['ui_s']} is not the lane's UI")
    for k in ("far_bits", "near_bits"):
        out[k] = _array(inp[k], k, int)
        if not np.isin(out[k], (0, 1)).all():
            raise BudgetError(f"inputs.{k}: bits must be 0 or 1")
    out["near_launch_s"] = _array(inp["near_launch_s"], "near_launch_s")
    out["sample_s"] = _array(inp["sample_s"], "sample_s")
    n = out["sample_s"].size
    for k in ("sample_slicer", "sample_label", "sample_far_bit"):
        if k not in keys:
            continue
        out[k] = _array(inp[k], k, int)
        if out[k].size != n:
            raise BudgetError(f"inputs.{k}: {out[k].size} values for {n} sampling instants")
    if not np.isin(out["sample_slicer"], range(P.N_SLICER)).all():
        raise BudgetError("inputs.sample_slicer: a slicer outside 0..3")
    if "sample_label" in out and not np.isin(out["sample_label"], (-1, 0, 1)).all():
        raise BudgetError("inputs.sample_label: labels must be 0, 1 or -1 (left out)")
    if "sample_far_bit" in out and not np.all((out["sample_far_bit"] >= 0)
                                              & (out["sample_far_bit"] < out["far_bits"].size)):
        raise BudgetError("inputs.sample_far_bit: an index outside far_bits")
    return out


def load_run(folder, echo=False):
    """Parameters, the logic's codes, the lane's inputs and printed figures of one run folder."""
    folder = Path(folder)
    p = P.load(folder / "train" / "params.json")
    inp = check_inputs(read_json(folder / "lane_model_inputs.json"), ECHO_KEYS if echo else LANE_KEYS)
    if inp["corner"] != p["corner"]:
        raise BudgetError(f"inputs at {inp['corner']}, parameters at {p['corner']}")
    tr = read_json(folder / "train" / "train" / "training.json")
    try:
        codes = tr["outcome"]["codes"]
    except (KeyError, TypeError) as err:
        raise BudgetError("training.json: no outcome.codes") from err
    LM.check_codes(codes)
    figs = read_log(folder / "command.log", ECHO_FIGURES if echo else LANE_FIGURES)
    return dict(folder=folder, params=p, inputs=inp, codes=codes, figures=figs)


# ------------------------------------------------------------------------------
# DC: levels, swings and the driver and replica's supply (lane_model.py, 3.1)
# ------------------------------------------------------------------------------
def conductances(p, own, codes):
    """g_d, g_rd, g_l, g_rl, g_p, g_r of the DC network at the codes (r_scale 1)."""
    pu, pd, trim = codes["pu"], codes["pd"], codes["trim"]
    return (1 / (p["r_pu_ohm"][pu] if own else p["r_pd_ohm"][pd]),
            1 / (p["r_rep_pd_ohm"][pd] if own else p["r_rep_pu_ohm"][pu]),
            1 / (p["r_line_dc_ohm"] + P.R_FAR),
            1 / (p["r_fit_dc_ohm"] + 1 / (p["g_leg_s"][pu] + p["g_trim_s"][trim])),
            1 / p["r_p_ohm"], 1 / p["r_r_ohm"])


def dc_nodes(p, own, far, codes):
    """pad, rep, sum (V): sum from lane_model.dc_sum, pad and rep from their own rows of the network."""
    vdd = p["vdd"]
    v_sum = LM.dc_sum(p, own, far, codes["pu"], codes["pd"], codes["trim"])
    g_d, g_rd, g_l, g_rl, g_p, g_r = conductances(p, own, codes)
    pad = (g_d * vdd * own + g_l * vdd * far + g_p * v_sum) / (g_d + g_l + g_p)
    rep = (g_rd * vdd * (1 - own) + g_rl * vdd + g_r * v_sum) / (g_rd + g_rl + g_r)
    return pad, rep, v_sum


def supply_w(p, own, far, codes):
    """DC power from the IP's supply: (driver, replica with rep_line) in W."""
    vdd = p["vdd"]
    pad, rep, _ = dc_nodes(p, own, far, codes)
    g_d, g_rd, _, g_rl, _, _ = conductances(p, own, codes)
    drv = vdd * g_d * (vdd - pad) if own else 0.0
    rpl = vdd * (g_rl * (vdd - rep) + (0.0 if own else g_rd * (vdd - rep)))
    return drv, rpl


def dc_figures(p, codes):
    node = {(o, f): dc_nodes(p, o, f, codes) for o in (0, 1) for f in (0, 1)}
    v00, a, b, c = LM.dc_terms(p, codes["pu"], codes["pd"], codes["trim"])
    pw = {(o, f): supply_w(p, o, f, codes) for o in (0, 1) for f in (0, 1)}
    drv_low = 0.5 * (pw[0, 0][0] + pw[1, 0][0])
    drv_prbs = 0.25 * sum(x[0] for x in pw.values())
    rep = 0.25 * sum(x[1] for x in pw.values())
    return dict(
        far_swing_pad_mv=(node[0, 1][0] - node[0, 0][0]) * 1e3,
        far_swing_pad_own_high_mv=(node[1, 1][0] - node[1, 0][0]) * 1e3,
        far_swing_sum_mv=b * 1e3,
        echo_dc_far_low_mv=a * 1e3,
        echo_dc_far_high_mv=(a + c) * 1e3,
        drv_dc_power_far_low_mw=drv_low * 1e3,
        drv_dc_power_far_prbs_mw=drv_prbs * 1e3,
        rep_dc_power_mw=rep * 1e3,
        drv_rep_dc_energy_pj_per_bit=(drv_prbs + rep) / BITRATE * 1e12)


# ------------------------------------------------------------------------------
# the sum at the lane's instants, term by term (lane_model.sum_at's superposition)
# ------------------------------------------------------------------------------
def terms_at(model, inp, codes, times):
    """level v00, far b*F, own DC a*O + c*O*F and own edge G at `times`; their sum is sum_at's."""
    st = model.steps
    v00, a, b, c = model.dc(codes)
    fb, nb = inp["far_bits"], inp["near_bits"]
    times = np.asarray(times, float)
    t_own = inp["near_launch_s"][0]
    f = LM.superpose(st, ("far",), times, inp["far_t0_s"], fb, fb[0])["far"]
    o = LM.superpose(st, ("own_dc",), times, t_own, nb, nb[0])["own_dc"]
    g = LM.own_glitch(st, times, t_own, nb, nb[0], model.far_at_own(fb, t_own, inp["far_t0_s"]))
    return dict(level=np.full(times.shape, v00), far=b * f, echo_dc=a * o + c * o * f, echo_edge=g)


def eye_at(v, lab):
    """(height, middle level) at the instants: lowest 1 less highest 0 (lane_model.eye_height)."""
    h = LM.eye_height(v, lab)
    return h, float(v[lab == 1].min()) - 0.5 * h


def eye_scan(v, lab, offs):
    """Height, width (UI), best height over offsets, by benches/measure.py's eye rule: v[instant, offset]."""
    keep = lab >= 0
    e = measure.eye_of_grid(v[keep], lab[keep], offs, UI, SHIFT_STEP)
    return e["height"], e["width_ui"], e["best_height"]


def far_cursors(model, inp, codes, times):
    """The far pulse's cursors (V) at each instant: bit n0 - i weighs b (f(tau + i UI) - f(tau + (i-1) UI))."""
    st = model.steps
    b = model.dc(codes)[2]
    tau = (np.asarray(times) - inp["far_t0_s"]) % UI
    x = tau[:, None] + np.arange(st.n_cur + 1)[None, :] * UI
    s = st.at("far", x)
    return b * np.diff(s, axis=1, prepend=0.0)


# ------------------------------------------------------------------------------
# sampling: jitter, skew and phase of the lane's instants
# ------------------------------------------------------------------------------
def phase_parts(ts, k):
    """Each instant's deviation from its slicer's mean phase (jitter) and each slicer's deviation
    from four phases 1 UI apart about their common phase (skew); s."""
    dev = np.zeros(ts.size)
    mean = np.zeros(P.N_SLICER)
    for s in range(P.N_SLICER):
        sel = k == s
        if sel.sum() < 2:
            raise BudgetError(f"sampling: slicer {s} has fewer than two instants")
        d = ts[sel] - ts[sel][0]
        d -= PERIOD * np.round(d / PERIOD)
        mean[s] = ts[sel][0] + d.mean()
        dev[sel] = d - d.mean()
    e = mean - mean[0] - np.arange(P.N_SLICER) * UI
    e -= PERIOD * np.round(e / PERIOD)
    return dev, e - e.mean()


# ------------------------------------------------------------------------------
# the budget
# ------------------------------------------------------------------------------
def eye_budget(run):
    """The model's eye at the lane run's bits, TX phase and instants, term by term."""
    p, inp, codes, lane = run["params"], run["inputs"], run["codes"], run["figures"]
    model = LM.LaneModel(p, noise_v=0.0)
    ts, lab, k = inp["sample_s"], inp["sample_label"], inp["sample_slicer"]
    out = dc_figures(p, codes)

    # far bits alone, then the own bit's DC part, then its edge part
    t = terms_at(model, inp, codes, ts)
    cur = far_cursors(model, inp, codes, ts)
    main = int(np.argmax(cur.sum(axis=0)))
    h_far, _ = eye_at(t["level"] + t["far"], lab)
    h_dc, _ = eye_at(t["level"] + t["far"] + t["echo_dc"], lab)
    v = t["level"] + t["far"] + t["echo_dc"] + t["echo_edge"]
    h, lv = eye_at(v, lab)
    p_main = cur[:, main].min()
    isi_worst = (cur[:, main] - np.abs(np.delete(cur, main, axis=1)).sum(axis=1)).min()
    edge = t["echo_edge"][lab >= 0]
    out.update(
        far_cursor_main_mv=p_main * 1e3,
        channel_loss_mv=(out["far_swing_sum_mv"] * 1e-3 - p_main) * 1e3,
        eye_far_worst_pattern_mv=isi_worst * 1e3,
        eye_far_mv=h_far * 1e3,
        isi_run_mv=(p_main - h_far) * 1e3,
        echo_dc_eye_loss_mv=(h_far - h_dc) * 1e3,
        echo_edge_half_spread_mv=0.5 * (edge.max() - edge.min()) * 1e3,
        echo_edge_eye_loss_mv=(h_dc - h) * 1e3,
        eye_model_mv=h * 1e3,
        eye_model_level_mv=lv * 1e3,
        eye_lane_mv=inp["eye_height_v"] * 1e3,
        eye_lane_level_mv=inp["eye_level_v"] * 1e3,
        eye_left_mv=(inp["eye_height_v"] - h) * 1e3)

    # sampling: the lane's instants, then without jitter, without skew, at the best common shift
    def height(times):
        return eye_at(model.sum_at(times, inp["far_bits"], inp["near_bits"], codes,
                                   inp["near_launch_s"][0], inp["far_t0_s"]), lab)[0]

    dev, skew = phase_parts(ts, k)
    ts_nj = ts - dev
    ts_ns = ts_nj - skew[k]
    h_nj, h_ns = height(ts_nj), height(ts_ns)
    shifts = np.arange(-UI / 2, UI / 2, SHIFT_STEP)
    hs = np.array([height(ts_ns + d) for d in shifts])
    best = int(np.argmax(hs))
    lag = np.array([ts_nj[k == s][0] for s in range(P.N_SLICER)]) - inp["far_t0_s"] - model.instants(codes["delay"])
    lag = (lag + UI / 2) % UI - UI / 2          # modulo 1 UI: the model's slicer k may be the lane's k + 1
    rms = max(float(np.sqrt(np.mean(dev[k == s] ** 2))) for s in range(P.N_SLICER))
    pp = max(float(np.ptp(dev[k == s])) for s in range(P.N_SLICER))
    out.update(
        instant_lane_less_model_ps=float(lag.mean()) * 1e12,
        jitter_rms_ps=rms * 1e12,
        jitter_pp_ps=pp * 1e12,
        jitter_eye_loss_mv=(h_nj - h) * 1e3,
        skew_pp_ps=float(np.ptp(skew)) * 1e12,
        skew_worst_ps=float(skew[np.argmax(np.abs(skew))]) * 1e12,
        skew_eye_loss_mv=(h_ns - h_nj) * 1e3,
        phase_late_of_best_ps=-float(shifts[best]) * 1e12,
        phase_eye_loss_mv=(hs[best] - h_ns) * 1e3,
        eye_model_best_shift_mv=hs[best] * 1e3)

    # width and best height over offsets around the lane's own instants, as the lane measures them
    offs = np.arange(-UI, UI + SHIFT_STEP / 2, SHIFT_STEP)
    grid = (ts[:, None] + offs[None, :]).ravel()
    vg = model.sum_at(grid, inp["far_bits"], inp["near_bits"], codes, inp["near_launch_s"][0],
                      inp["far_t0_s"]).reshape(ts.size, offs.size)
    _, width, best_h = eye_scan(vg, lab, offs)
    out.update(eye_model_width_ui=width, eye_lane_width_ui=lane["eye_width_ui"],
               eye_model_best_mv=best_h * 1e3, eye_lane_best_mv=lane["eye_height_best_mv"])

    # decision: the references at the trained codes, the slicers' systematic offsets, the lane's eye
    vref = np.array(p["vref_v"])
    ref = np.array(codes["ref"])
    lsb = vref[np.minimum(ref + 1, P.N_CODE - 1)] - vref[np.minimum(ref, P.N_CODE - 2)]
    thr = model.thresholds(codes)
    off = np.array(p["slicer_offset_v"])
    d_lane = inp["eye_level_v"] - thr
    d_model = lv - thr
    out.update(
        ref_lsb_mv=float(lsb.max()) * 1e3,
        slicer_offset_model_worst_mv=float(off[np.argmax(np.abs(off))]) * 1e3,
        lane_level_less_threshold_mv=float(d_lane[np.argmax(np.abs(d_lane))]) * 1e3,
        model_level_less_threshold_mv=float(d_model[np.argmax(np.abs(d_model))]) * 1e3,
        margin_lane_mv=(0.5 * inp["eye_height_v"] - float(np.abs(d_lane).max())) * 1e3,
        lane_power_mw=lane["power_mw"],
        lane_energy_pj_per_bit=lane["energy_pj_per_bit"])
    return out


def stat_budget(run):
    """The model's statistical eye at 1e-12 (its own instants, its worst TX phase) with and without
    the stated random jitter and noise: a model estimate."""
    model = LM.LaneModel(run["params"], noise_v=0.0)
    codes = run["codes"]
    phase = model.worst_tx_phase(codes)
    out = dict(stat_tx_phase_ps=phase * 1e12)
    for name, rj, nv in (("stat", SE.RJ_S, SE.NOISE_V), ("stat_no_jitter", 0.0, SE.NOISE_V),
                         ("stat_no_noise", SE.RJ_S, 0.0), ("stat_deterministic", 0.0, 0.0)):
        e = SE.model_eye(model, codes, phase, rj_s=rj, noise_v=nv)
        out[f"{name}_height_mv"] = e["height_v"] * 1e3
        out[f"{name}_width_ui"] = e["width_ui"]
    return out


def echo_budget(run):
    """The model's own-echo residue at the echo run's parked instants: half the spread of sum in
    each parked window, beside the transistors' figure."""
    p, inp, codes = run["params"], run["inputs"], run["codes"]
    model = LM.LaneModel(p, noise_v=0.0)
    v = model.sum_at(inp["sample_s"], inp["far_bits"], inp["near_bits"], codes,
                     inp["near_launch_s"][0], inp["far_t0_s"])
    level = inp["far_bits"][inp["sample_far_bit"]]
    out = {}
    for lv, name in ((1, "high"), (0, "low")):
        x = v[level == lv]
        if x.size < 4:
            raise BudgetError(f"echo: fewer than 4 instants with the far end parked {name}")
        out[f"echo_model_{name}_mv"] = 0.5 * float(x.max() - x.min()) * 1e3
        out[f"echo_lane_{name}_mv"] = run["figures"][f"residue_{name}_mv"]
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(usage=USAGE)
    ap.add_argument("run", help="the lane bench's run folder")
    ap.add_argument("--echo", default=None, help="the echo bench's run folder at the same corner")
    ap.add_argument("--no-stat", action="store_true", help="leave out the statistical eye")
    a = ap.parse_args(argv)
    try:
        run = load_run(a.run)
        figs = eye_budget(run)
        if not a.no_stat:
            figs.update(stat_budget(run))
        if a.echo:
            echo = load_run(a.echo, echo=True)
            if echo["params"]["corner"] != run["params"]["corner"]:
                raise BudgetError("the echo run is at another corner")
            figs.update(echo_budget(echo))
    except (BudgetError, P.ParamsError, LM.ModelError, SE.EyeError) as err:
        print(f"budget: {type(err).__name__}: {err}", file=sys.stderr)
        return 1
    c = run["codes"]
    print(f"* budget of {a.run} at {run['params']['corner']}: model (lane_model.py) at the lane run's bits, "
          f"TX phase and instants; codes pu {c['pu']} pd {c['pd']} trim {c['trim']} ref {c['ref']} "
          f"delay {c['delay']}; parameters: {run['params']['run']}")
    for k, x in figs.items():
        print(f"{k} = {x:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
