# ==============================================================================
# params.py  the lane model's per-corner parameter set
# ==============================================================================
import json
import math
from pathlib import Path

UI = 416.667e-12
N_CODE = 64            # driver, replica, ZQ, rep_line and reference codes
N_TRIM = 32            # echo trim codes
N_DELAY = 16           # clock delay codes
N_SLICER = 4
R_FAR = 50.0           # ohm, the far bench's source (specification)


class ParamsError(ValueError):
    """A parameter set that is missing a field or holds a garbled one."""


# ------------------------------------------------------------------------------
# schema: field -> (kind, length, order)
# ------------------------------------------------------------------------------
# kind:   "text", "num" (finite), "pos" (finite, > 0), "vec" (finite list),
#         "posvec" (finite, > 0), "table" (list of lists), "bits" (list of 0 / 1)
# order:  "dec" strictly falling with code, "inc" strictly rising, None
SCHEMA = {
    "corner":          ("text",   None,      None),
    "vdd":             ("pos",    None,      None),
    "temp":            ("num",    None,      None),
    "ui_s":            ("pos",    None,      None),
    "run":             ("text",   None,      None),
    # driver, replica and ZQ legs: output resistance by code, node held at VDD/2
    "r_pu_ohm":        ("posvec", N_CODE,    "dec"),
    "r_pd_ohm":        ("posvec", N_CODE,    "dec"),
    "r_rep_pu_ohm":    ("posvec", N_CODE,    "dec"),
    "r_rep_pd_ohm":    ("posvec", N_CODE,    "dec"),
    "r_zq_pu_ohm":     ("posvec", N_CODE,    "dec"),
    "r_zq_pd_ohm":     ("posvec", N_CODE,    "dec"),
    "r_bench_ohm":     ("pos",    None,      None),
    "zq_offset_v":     ("num",    None,      None),    # adds to the pin with swap 0
    # rep_line at DC: node b to vdd is g_leg_s[pu] + g_trim_s[trim]
    "g_leg_s":         ("posvec", N_CODE,    "inc"),
    "g_trim_s":        ("vec",    N_TRIM,    "dec"),
    "r_fit_dc_ohm":    ("pos",    None,      None),
    # hybrid and line
    "r_p_ohm":         ("pos",    None,      None),
    "r_r_ohm":         ("pos",    None,      None),
    "r_line_dc_ohm":   ("pos",    None,      None),
    # receiver; t = 0 is a far bit boundary at the far source, instants modulo 4 UI
    "vref_v":          ("posvec", N_CODE,    "inc"),
    "slicer_offset_v": ("vec",    N_SLICER,  None),    # decides 1 when sum + offset > vref
    "slicer_delay_s":  ("num",    None,      None),
    "t_sample_s":      ("table",  (N_DELAY, N_SLICER), None),
    "ph_map":          ("bits",   N_DELAY,   None),    # ckpd's decision (ph_q) at each delay code
    # steps at sum on one grid from t = 0: far source 0 -> vdd at t = 0 (near parked low);
    # own bit 0 -> 1 (rise) or 1 -> 0 (fall) launched by the rising MUX phase clock at
    # t = 0, far end parked low (lo) or high (hi)
    "step_dt_s":       ("pos",    None,      None),
    "far_step_v":      ("vec",    "steps",   None),
    "own_rise_lo_v":   ("vec",    "steps",   None),
    "own_fall_lo_v":   ("vec",    "steps",   None),
    "own_rise_hi_v":   ("vec",    "steps",   None),
    "own_fall_hi_v":   ("vec",    "steps",   None),
}
OWN_STEPS = ("own_rise_lo_v", "own_fall_lo_v", "own_rise_hi_v", "own_fall_hi_v")
OWN_FINAL_TOL = 2e-3       # V: a rise and a fall at one far level settle to opposite values
MIN_STEP_LEN = 64          # samples; the steps must also reach 4 UI (see validate)


# ------------------------------------------------------------------------------
# validation
# ------------------------------------------------------------------------------
def _finite(x, name):
    if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
        raise ParamsError(f"{name}: {x!r} is not a finite number")
    return float(x)


def _vector(x, name, length, positive):
    if not isinstance(x, (list, tuple)):
        raise ParamsError(f"{name}: not a list")
    if length is not None and len(x) != length:
        raise ParamsError(f"{name}: {len(x)} values, {length} expected")
    v = [_finite(a, f"{name}[{i}]") for i, a in enumerate(x)]
    if positive and any(a <= 0 for a in v):
        raise ParamsError(f"{name}: a value is not positive")
    return v


def _order(v, name, order):
    d = [b - a for a, b in zip(v, v[1:])]
    bad = {"dec": lambda s: s >= 0, "inc": lambda s: s <= 0}[order]
    for i, s in enumerate(d):
        if bad(s):
            raise ParamsError(f"{name}: not monotonic ({order}) between codes {i} and {i + 1}")


def validate(p):
    """Raise ParamsError on a missing, extra or garbled field; return p."""
    if not isinstance(p, dict):
        raise ParamsError("parameter set is not a dict")
    missing = [k for k in SCHEMA if k not in p]
    extra = [k for k in p if k not in SCHEMA]
    if missing:
        raise ParamsError(f"missing fields: {', '.join(missing)}")
    if extra:
        raise ParamsError(f"unknown fields: {', '.join(extra)}")
    n_step = len(p["far_step_v"]) if isinstance(p["far_step_v"], (list, tuple)) else None
    for name, (kind, length, order) in SCHEMA.items():
        x = p[name]
        if kind == "text":
            if not isinstance(x, str) or not x.strip():
                raise ParamsError(f"{name}: empty or not text")
        elif kind in ("num", "pos"):
            if _finite(x, name) <= 0 and kind == "pos":
                raise ParamsError(f"{name}: {x} is not positive")
        elif kind in ("vec", "posvec"):
            v = _vector(x, name, n_step if length == "steps" else length, kind == "posvec")
            if order:
                _order(v, name, order)
        elif kind == "bits":
            if not isinstance(x, (list, tuple)) or len(x) != length:
                raise ParamsError(f"{name}: {length} values expected")
            if any(isinstance(b, bool) or b not in (0, 1) for b in x):
                raise ParamsError(f"{name}: a value is not 0 or 1")
        elif kind == "table":
            rows, cols = length
            if not isinstance(x, (list, tuple)) or len(x) != rows:
                raise ParamsError(f"{name}: {rows} rows expected")
            for i, row in enumerate(x):
                _vector(row, f"{name}[{i}]", cols, False)

    if abs(p["ui_s"] - UI) > 1e-15:
        raise ParamsError(f"ui_s: {p['ui_s']} is not the lane's UI {UI}")
    if n_step < MIN_STEP_LEN or n_step * p["step_dt_s"] < 4 * p["ui_s"]:
        raise ParamsError(f"steps: {n_step} samples of {p['step_dt_s']} s do not reach 4 UI")
    if any(abs(p[k][0]) > 1e-3 for k in ("far_step_v",) + OWN_STEPS):
        raise ParamsError("steps: a step response must start at 0 V")
    if abs(p["far_step_v"][-1]) < 1e-3:
        raise ParamsError("far_step_v: settles at 0 V; the far bit would not reach sum")
    # The own DC is the same swing either way: a fall stored with a rise's sign leaves the
    # pair apart.
    for lv in ("lo", "hi"):
        r, f = p[f"own_rise_{lv}_v"][-1], p[f"own_fall_{lv}_v"][-1]
        if abs(r + f) > OWN_FINAL_TOL + 0.2 * max(abs(r), abs(f)):
            raise ParamsError(f"own steps, far {lv}: rise settles at {r * 1e3:.2f} mV, fall at {f * 1e3:.2f} mV; "
                              "not opposite")
    period = N_SLICER * p["ui_s"]
    for i, row in enumerate(p["t_sample_s"]):
        if any(not 0 <= t < period for t in row):
            raise ParamsError(f"t_sample_s[{i}]: an instant outside [0, 4 UI)")
    return p


# ------------------------------------------------------------------------------
# files
# ------------------------------------------------------------------------------
def save(p, path):
    validate(p)
    Path(path).write_text(json.dumps(p, indent=1) + "\n")


def load(path):
    path = Path(path)
    if not path.exists():
        raise ParamsError(f"no parameter file {path}")
    try:
        p = json.loads(path.read_text())
    except json.JSONDecodeError as err:
        raise ParamsError(f"{path}: not JSON ({err})") from err
    return validate(p)
