# ==============================================================================
# channel.py  the lane's line, its SPICE ladder and the replica's fit
# ==============================================================================
"""The lane's channel: 40 mm of 50 ohm fine-line package stripline.

The line, per metre (the telegrapher's RLGC):

    R(f) = Rdc + Rs*sqrt(f)                      conductor, skin effect
    L(f) = Lx  + Rs*sqrt(f)/(2*pi*f)             external + internal inductance
                                                 (skin impedance (1+j)*Rs*sqrt(f))
    C(f) = Cref * Re eps(f) / eps_ref            dielectric, Djordjevic-Sarkar eps(f)
    G(f) = 2*pi*f * Cref * (-Im eps(f)) / eps_ref
    eps(f) = eps_inf + k*log10((w2 + j*w)/(w1 + j*w))   (causal, tan d ~ const in band)

    Lx = Z0*sqrt(eps_ref)/c0,  Cref = sqrt(eps_ref)/(Z0*c0)   (50 ohm, 6.5 ps/mm)

Rdc follows from the cross-section; Rs is tuned so that the insertion loss
between 50 ohm ends is 3.0 dB at 1.2 GHz (the specification's channel).

The SPICE realisation (circuits/channel.sp, generated here) takes the
delay out: N sections, each a lossless T line (Lx, C at high frequency) with the
loss lumped in its middle:

    series:  Rdc*l + sum_k (R_k || L_k)         skin branches (Foster fit of (1+j)Rs*sqrt(f))
    shunt:   sum_k (R_dk + C_dk) in series       dielectric branches (fit of eps(f) - eps_hf)

The replica of the line (circuits/rep_line_fit.sp) is an rppd/cap_cmim Foster
network Z_fit with Z_fit + Z_legs = 4*Zin, Zin the line's input impedance with
the far pad (50 ohm // 200 fF) at its far end, and Z_legs = R_legs // C_legs:
rep_line's pull-up legs as they load node b (their capacitance is inside the fit).

    python3 model/channel.py           write both netlists and the plots
    python3 model/channel.py --check   also run the ngspice comparisons (non-zero exit on a miss)
"""
import argparse
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, nnls

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import spice  # noqa: E402

try:
    from . import plots as draw
except ImportError:                     # run as a script
    import plots as draw

C0 = 299792458.0

# --- the line --------------------------------------------------------------
LENGTH = 40e-3          # m, the specification's channel
Z0 = 50.0               # ohm, lossless impedance at the reference frequency
EPS_REF = 3.80          # eps_r' at F_REF: delay sqrt(3.8)/c0 = 6.50 ps/mm
TAN_D = 0.02            # loss tangent at F_REF
F_REF = 1.2e9           # Hz, the forwarded clock; the loss target is set here
IL_TARGET_DB = 3.0      # dB at F_REF between 50 ohm ends
DS_M1, DS_M2 = 4, 12    # Djordjevic-Sarkar corner decades (10 kHz .. 1 THz)
# Fine-line trace: 10 um wide, 3.5 um copper, ground return neglected at DC.
RHO_CU = 1.72e-8        # ohm m
W_TRACE, T_TRACE = 10e-6, 3.5e-6
RDC = RHO_CU / (W_TRACE * T_TRACE)   # ohm/m (491 ohm/m: 19.7 ohm over 40 mm)

# --- the ends (specification: far die bench and pads) ---------------------
R_END = 50.0            # ohm, source and load of the loss figure
C_FAR_PAD = 200e-15     # F, the far die's pad and ESD
C_NEAR_PAD = 200e-15    # F, the near pad (pad_io); not in Zin, see rep_line below

# --- the pulse of the checks ---------------------------------------------
UI = 416.667e-12
T_EDGE = 30e-12         # 0-100 % ramps, as the bench's pulse source
T_START = 100e-12       # pulse start

# --- the realisation ----------------------------------------------------
N_SECTIONS = 6                                     # loss lumps, one per T-line section (6.67 mm)
SKIN_POLES_HZ = tuple(np.logspace(7, 10.5, 7))      # R_k/L_k/(2 pi): two branches a decade, 10 MHz .. 32 GHz
DIEL_POLES_HZ = (1e7, 1e8, 1e9, 1e10)              # 1/(2 pi R_dk C_dk)
FIT_BAND = (1e7, 2e10)                             # Hz, where the branches are fitted
T_REL = 10                                         # T line breakpoint control (known traps)

# --- the replica (rep_line's fitted part) -------------------------------
R_LEGS = 190.0                                     # ohm, quarter-scale pull-up legs at nominal (see fit_rep_line)
C_LEGS = 122e-15                                   # F, the legs' capacitance at b (below; check_fit() repeats it)
C_LEGS_TOL = 0.05                                  # relative, C_LEGS against the legs measured at tt
REP_C_MAX = 4e-12                                  # F, largest cap_cmim of the fit (a 52 um square)
REP_BAND = (1e7, 2.4e9)                            # Hz, the fit's band (architecture)
REP_TOL = 0.03                                     # relative, |Z_fit + Z_legs - 4 Zin| / |4 Zin|
REP_POLES_HZ = tuple(np.logspace(6.5, 10.5, 30))  # candidate Foster poles, 7 a decade; NNLS keeps few
REP_DC_WEIGHT = 1e4                                # DC exactness against the band (see fit_rep_line)
REP_ITER = 150                                     # Lawson re-weighting steps (a count, not a time)
# Kit passives measured at tt_1v20_25c by DC and ac runs (kit_check() repeats it):
#   rppd:     R = (RPPD_HEAD + RPPD_SQ*l) / (w + 0.006)   (w, l in um)
#   cap_cmim: C = CMIM_AREA*w*l + CMIM_PERIM*2*(w + l)     (w, l in um)
RPPD_HEAD, RPPD_SQ = 70.0, 257.0
RPPD_MIN = 0.5                                     # um, the kit's minimum w and l
CMIM_AREA, CMIM_PERIM = 1.50e-15, 0.04e-15
CMIM_MIN = 5.0                                     # um, the smallest side used
# The legs (rep_line from b to vdd: code legs at the calibrated pull-up code 21, echo
# trim at mid code 16) measured at tt_1v20_25c by ngspice .ac, b at 0.79 V as in use:
# 192.5 ohm at 10 MHz and Im(Y)/w = 130 fF at 10 MHz, 122 fF at 1.2 GHz, 116 fF at 2 GHz
# (rsil's end capacitances on the code legs 0..3, lumped at each end by the kit's model;
# the rppd trim adds ~4 fF). As R_LEGS // C_LEGS their impedance is within 3.7 % of the
# measured one from 10 MHz to 2.4 GHz.


class ChannelError(RuntimeError):
    """A check that could not run or whose input is missing or garbled."""


# =========================================================================
# The line's equations
# =========================================================================

def _ds_k_einf():
    """Djordjevic-Sarkar constants so that eps(F_REF) = EPS_REF*(1 - j*TAN_D)."""
    g = _ds_log(np.array([F_REF]))[0]
    k = -EPS_REF * TAN_D / g.imag
    return k, EPS_REF - k * g.real


def _ds_log(f):
    w = 2 * np.pi * np.asarray(f, float)
    w1, w2 = 2 * np.pi * 10.0 ** DS_M1, 2 * np.pi * 10.0 ** DS_M2
    return np.log10((w2 + 1j * w) / (w1 + 1j * w))


def eps_r(f):
    """Complex relative permittivity eps' - j*eps'' (Djordjevic-Sarkar)."""
    k, einf = _ds_k_einf()
    return einf + k * _ds_log(f)


C_REF = np.sqrt(EPS_REF) / (Z0 * C0)   # F/m at F_REF
L_X = Z0 ** 2 * C_REF                  # H/m, external inductance


def skin_rs():
    """Rs (ohm/m/sqrt(Hz)) that gives IL_TARGET_DB at F_REF between 50 ohm ends."""
    return brentq(lambda rs: insertion_loss_db(np.array([F_REF]), rs)[0] - IL_TARGET_DB, 0.0, 0.2, xtol=1e-9)


def series_z(f, rs):
    """Z = R + j*w*L per metre: Rdc + (1+j)*Rs*sqrt(f) + j*w*Lx."""
    f = np.asarray(f, float)
    return RDC + (1 + 1j) * rs * np.sqrt(f) + 2j * np.pi * f * L_X


def shunt_y(f):
    """Y = G + j*w*C per metre: j*w*Cref*eps(f)/eps_ref."""
    f = np.asarray(f, float)
    return 2j * np.pi * f * C_REF * eps_r(f) / EPS_REF


def rlgc(f, rs=None):
    """R, L, G, C per metre at frequencies f (f > 0)."""
    rs = skin_rs() if rs is None else rs
    f = np.asarray(f, float)
    w = 2 * np.pi * f
    z, y = series_z(f, rs), shunt_y(f)
    return z.real, z.imag / w, y.real, y.imag / w


def line_abcd(f, rs=None, length=LENGTH):
    """ABCD of the uniform line: [[ch, Zc sh], [sh/Zc, ch]] with gamma = sqrt(ZY)."""
    rs = skin_rs() if rs is None else rs
    z, y = series_z(f, rs), shunt_y(f)
    g, zc = np.sqrt(z * y), np.sqrt(z / y)
    ch, sh = np.cosh(g * length), np.sinh(g * length)
    return np.array([[ch, zc * sh], [sh / zc, ch]])


def s21_from_abcd(m, r=R_END):
    a, b, c, d = m[0, 0], m[0, 1], m[1, 0], m[1, 1]
    return 2 / (a + b / r + c * r + d)


def zin_from_abcd(m, zl):
    a, b, c, d = m[0, 0], m[0, 1], m[1, 0], m[1, 1]
    return (a * zl + b) / (c * zl + d)


def far_load(f):
    """The far die: 50 ohm source (ac ground) in parallel with its 200 fF pad."""
    return 1 / (1 / R_END + 2j * np.pi * np.asarray(f, float) * C_FAR_PAD)


def insertion_loss_db(f, rs=None):
    return -20 * np.log10(np.abs(s21_from_abcd(line_abcd(f, rs))))


def skrf_line(f, rs=None):
    """The same RLGC as a scikit-rf line (50 ohm ports); f > 0."""
    import skrf as rf
    from skrf.media import DistributedCircuit
    r, l, g, c = rlgc(f, rs)
    media = DistributedCircuit(rf.Frequency.from_f(np.asarray(f, float), unit="Hz"), z0_port=R_END, R=r, L=l, G=g, C=c)
    return media.line(LENGTH, unit="m")


def s21(f, rs=None):
    """S21 of the line between 50 ohm ends, from scikit-rf."""
    return skrf_line(f, rs).s[:, 1, 0]


def zin(f, rs=None):
    """Input impedance of the line with the far pad at its far end, from scikit-rf."""
    import skrf as rf
    f = np.asarray(f, float)
    ntw = skrf_line(f, rs)
    gl = (far_load(f) - R_END) / (far_load(f) + R_END)
    load = rf.Network(frequency=ntw.frequency, s=gl.reshape(-1, 1, 1), z0=R_END)
    return (ntw ** load).z[:, 0, 0]


def delay_ps_per_mm(f=F_REF, rs=None):
    """Phase delay per mm at f: Im(gamma)/w."""
    rs = skin_rs() if rs is None else rs
    g = np.sqrt(series_z([f], rs) * shunt_y([f]))[0]
    return g.imag / (2 * np.pi * f) * 1e-3 * 1e12


# =========================================================================
# Pulses
# =========================================================================

def source_pulse(t):
    """1-UI source pulse of 1 V: 30 ps ramps, 50 % width = UI (the bench's PULSE)."""
    t = np.asarray(t, float)
    top = UI - T_EDGE
    return np.clip(np.minimum((t - T_START) / T_EDGE, (T_START + T_EDGE + top + T_EDGE - t) / T_EDGE), 0, 1)


def fft_pulse(dt=1e-12, n=16384, rs=None):
    """Load voltage of the 1-UI pulse through the line, 50 ohm source and load: Vout = S21/2 * Vs."""
    t = np.arange(n) * dt
    f = np.fft.rfftfreq(n, dt)
    f[0] = 1.0                                # DC: the model at 1 Hz
    h = s21(f, rs) / 2
    return t, np.fft.irfft(np.fft.rfft(source_pulse(t)) * h, n)


def pulse_error(t_ref, v_ref, t_test, v_test):
    """Worst |v_test - v_ref| relative to the reference pulse's peak, on the reference's time grid.

    Raises ChannelError on empty, non-finite or inconsistent input.
    """
    arrs = [np.asarray(a, float) for a in (t_ref, v_ref, t_test, v_test)]
    if any(a.ndim != 1 or a.size < 2 for a in arrs):
        raise ChannelError("pulse_error: each input must be a 1-D array of at least two samples")
    if arrs[0].size != arrs[1].size or arrs[2].size != arrs[3].size:
        raise ChannelError("pulse_error: time and value arrays differ in length")
    if not all(np.all(np.isfinite(a)) for a in arrs):
        raise ChannelError("pulse_error: non-finite sample")
    if np.any(np.diff(arrs[2]) <= 0) or np.any(np.diff(arrs[0]) <= 0):
        raise ChannelError("pulse_error: time is not increasing")
    peak = np.max(np.abs(arrs[1]))
    if peak == 0:
        raise ChannelError("pulse_error: the reference pulse is zero")
    inside = (arrs[0] >= arrs[2][0]) & (arrs[0] <= arrs[2][-1])
    if inside.sum() < 2:
        raise ChannelError("pulse_error: the two pulses do not overlap in time")
    vt = np.interp(arrs[0][inside], arrs[2], arrs[3])
    return float(np.max(np.abs(vt - arrs[1][inside])) / peak)


# =========================================================================
# The SPICE realisation: T-line sections with lumped skin and dielectric loss
# =========================================================================

def _fit_nonneg(cols, target, weight):
    """Non-negative least squares of complex columns to a complex target, weighted."""
    a = np.vstack([np.real(cols * weight[:, None]), np.imag(cols * weight[:, None])])
    b = np.concatenate([np.real(target * weight), np.imag(target * weight)])
    x, _ = nnls(a, b)
    return x


def fit_skin(rs=None):
    """R_k (ohm/m) of the parallel R-L branches: sum_k R_k*(jf/f_k)/(1 + jf/f_k) ~ (1+j)Rs*sqrt(f).

    Weighted by the whole series impedance, whose error is what the line sees.
    """
    rs = skin_rs() if rs is None else rs
    f = np.logspace(np.log10(FIT_BAND[0]), np.log10(FIT_BAND[1]), 400)
    fk = np.array(SKIN_POLES_HZ)
    cols = (1j * f[:, None] / fk) / (1 + 1j * f[:, None] / fk)
    rk = _fit_nonneg(cols, (1 + 1j) * rs * np.sqrt(f), 1 / np.abs(series_z(f, rs)))
    return [(r, r / (2 * np.pi * fkk)) for r, fkk in zip(rk, fk) if r > 0]   # (R_k, L_k) per metre


def fit_dielectric():
    """C_hf (F/m) and series R-C branches (R_k ohm*m, C_k F/m): j*w*C_hf + sum j*w*C_k/(1 + j*w*R_k*C_k) ~ Y."""
    f = np.logspace(np.log10(FIT_BAND[0]), np.log10(FIT_BAND[1]), 400)
    w = 2 * np.pi * f
    fk = np.array(DIEL_POLES_HZ)
    cols = np.hstack([(1j * w)[:, None], (1j * w[:, None]) / (1 + 1j * f[:, None] / fk)])
    x = _fit_nonneg(cols, shunt_y(f), 1 / np.abs(shunt_y(f)))
    return x[0], [(1 / (2 * np.pi * fkk * ck), ck) for ck, fkk in zip(x[1:], fk) if ck > 0]


def ladder(rs=None):
    """The realised line: per-section element values and the T lines' z0 and delay."""
    rs = skin_rs() if rs is None else rs
    dl = LENGTH / N_SECTIONS
    c_hf, diel = fit_dielectric()
    return dict(
        rs=rs, n=N_SECTIONS,
        t_z0=np.sqrt(L_X / c_hf), t_td=np.sqrt(L_X * c_hf) * dl,
        r0=RDC * dl,
        skin=[(r * dl, l * dl) for r, l in fit_skin(rs)],
        diel=[(r / dl, c * dl) for r, c in diel],
    )


def ladder_section_abcd(f, lad):
    """One section: T(td/2) - series lumps - shunt lumps - T(td/2)."""
    w = 2 * np.pi * np.asarray(f, float)
    zs = lad["r0"] + sum(r * 1j * w * l / (r + 1j * w * l) for r, l in lad["skin"])
    ys = sum(1j * w * c / (1 + 1j * w * r * c) for r, c in lad["diel"])
    th = w * lad["t_td"] / 2
    one, zero = np.ones_like(w), np.zeros_like(w)
    t = np.array([[np.cos(th), 1j * lad["t_z0"] * np.sin(th)], [1j * np.sin(th) / lad["t_z0"], np.cos(th)]], dtype=complex)
    z = np.array([[one, zs], [zero, one]], dtype=complex)
    y = np.array([[one, zero], [ys, one]], dtype=complex)
    return _mul(_mul(_mul(t, z), y), t)


def _mul(a, b):
    return np.einsum("ijf,jkf->ikf", a, b)


def ladder_abcd(f, lad=None):
    lad = ladder() if lad is None else lad
    sec = ladder_section_abcd(f, lad)
    m = sec
    for _ in range(lad["n"] - 1):
        m = _mul(m, sec)
    return m


def channel_netlist(lad=None):
    """circuits/channel.sp: the data line and the clock pair (two uncoupled copies)."""
    lad = ladder() if lad is None else lad
    n_el = 2 + 1 + 2 * len(lad["skin"]) + 2 * len(lad["diel"])
    lines = [
        "* GENERATED by model/channel.py -- do not edit; change the generator and rerun",
        "*   python3 model/channel.py",
        "* The lane's channel: 40 mm of 50 ohm fine-line package stripline (the specification's",
        "* channel), RLGC with skin (Rdc + Rs*sqrt(f)) and dielectric (Djordjevic-Sarkar, tan d",
        f"* {TAN_D} at {F_REF/1e9:g} GHz) loss; {IL_TARGET_DB:g} dB at {F_REF/1e9:g} GHz between 50 ohm ends.",
        f"* Rdc = {RDC:.1f} ohm/m, Rs = {lad['rs']:.5g} ohm/m/sqrt(Hz), eps_r' = {EPS_REF} at {F_REF/1e9:g} GHz,",
        f"* delay {np.sqrt(EPS_REF)/C0*1e9:.3f} ps/mm lossless, {delay_ps_per_mm():.3f} ps/mm phase delay at {F_REF/1e9:g} GHz",
        f"* ({delay_ps_per_mm()*LENGTH*1e3:.1f} ps over {LENGTH*1e3:g} mm).",
        f"* Realised as {lad['n']} sections: the delay in lossless T lines (z0 and td from the",
        "* high-frequency L and C, rel=10), the loss lumped in the middle of each section:",
        "* Rdc piece, parallel R-L skin branches in series, series R-C dielectric shunts.",
        f"* {n_el} elements a section, {n_el * lad['n']} a line; channel_ck is two uncoupled copies.",
        "* Checked by `python3 model/channel.py --check` (pulse against an FFT of S21, ac loss).",
        "",
        "* one section: T(td/2) - loss lumps - T(td/2)",
        ".subckt channel_sec in out vss",
        f"T1 in vss m1 vss z0={lad['t_z0']:.6g} td={lad['t_td']/2:.6g} rel={T_REL}   $ lossless half section: Lx and C at high frequency",
        f"R0 m1 s0 {lad['r0']:.6g}   $ Rdc of the section ({RDC:.1f} ohm/m)",
    ]
    node = "s0"
    for k, (r, l) in enumerate(lad["skin"], 1):
        nxt = f"s{k}"
        fk = r / (2 * np.pi * l)
        lines += [f"RS{k} {node} {nxt} {r:.6g}   $ skin branch {k}: corner {fk/1e9:.3g} GHz",
                  f"LS{k} {node} {nxt} {l:.6g}"]
        node = nxt
    for k, (r, c) in enumerate(lad["diel"], 1):
        fk = 1 / (2 * np.pi * r * c)
        lines += [f"RD{k} {node} d{k} {r:.6g}   $ dielectric branch {k}: corner {fk/1e9:.3g} GHz",
                  f"CD{k} d{k} vss {c:.6g}"]
    lines += [f"T2 {node} vss out vss z0={lad['t_z0']:.6g} td={lad['t_td']/2:.6g} rel={T_REL}   $ lossless half section",
              ".ends channel_sec", "",
              "* the data line", ".subckt channel in out vss"]
    nodes = ["in"] + [f"n{i}" for i in range(1, lad["n"])] + ["out"]
    for i in range(lad["n"]):
        lines.append(f"X{i+1} {nodes[i]} {nodes[i+1]} vss channel_sec   $ section {i+1} of {lad['n']}, {LENGTH/lad['n']*1e3:g} mm")
    lines += [".ends channel", "",
              "* the forwarded clock pair: two copies of the same line, uncoupled",
              ".subckt channel_ck inp inn outp outn vss",
              "XP inp outp vss channel   $ clock true",
              "XN inn outn vss channel   $ clock complement",
              ".ends channel_ck", ""]
    return "\n".join(lines)


# =========================================================================
# The replica's fitted part: Z_fit + Z_legs = 4*Zin
# =========================================================================

def legs_impedance(f, r_legs=None):
    """Z_legs: rep_line's pull-up legs from b to vdd, R_legs // C_legs."""
    r_legs = R_LEGS if r_legs is None else r_legs
    return r_legs / (1 + 2j * np.pi * np.asarray(f, float) * r_legs * C_LEGS)


def rep_target(f, rs=None):
    """4*Zin - Z_legs: what the rppd/cap_cmim network must be between a and b."""
    return 4 * zin(f, rs) - legs_impedance(f)


def inductive_from(rs=None):
    """Frequency from which 4*Zin - Z_legs stays inductive up to the band's top (Hz); inf if not at the top."""
    f = np.linspace(REP_BAND[0], REP_BAND[1], 2400)
    x = rep_target(f, rs).imag
    if x[-1] <= 0:
        return float("inf")
    down = np.nonzero(x <= 0)[0]
    return float(f[down[-1] + 1]) if down.size else float(f[0])


def fit_rep_line(rs=None):
    """Foster network R_inf + sum_k R_k/(1 + j*w*R_k*C_k) fitted to 4*Zin - Z_legs.

    Minimax of |Z_fit + Z_legs - 4*Zin| / |4*Zin| over the band: non-negative
    least squares (every R and C positive: a passive rppd/cap_cmim network)
    re-weighted REP_ITER times by Lawson's rule towards the smallest worst error.
    Candidate poles below 1/(2 pi (4 Zin(0) - R_legs) REP_C_MAX) are left out (their
    capacitor would exceed REP_C_MAX); one whose capacitor still does is dropped and
    the fit repeated (at most once a candidate).
    Returns (R_inf, [(R_k, C_k), ...]).
    """
    f = np.logspace(np.log10(REP_BAND[0]), np.log10(REP_BAND[1]), 300)
    z4 = 4 * zin(f, rs)
    target, weight = z4 - legs_impedance(f), 1 / np.abs(z4)
    # DC row, weighted hard: the echo trim nulls the echo at DC, so the fit must be
    # exact there or the trim would move R_legs and spoil every other frequency.
    z4dc = 4 * zin(np.array([1.0]), rs)[0].real
    target = np.concatenate([[z4dc - R_LEGS], target])
    weight = np.concatenate([[REP_DC_WEIGHT / z4dc], weight])
    fk = np.array(REP_POLES_HZ)
    fk = fk[fk >= 1 / (2 * np.pi * (z4dc - R_LEGS) * REP_C_MAX)]   # R_k <= the DC budget: C_k > REP_C_MAX below
    for _ in range(len(REP_POLES_HZ) + 1):
        cols = np.hstack([np.ones((f.size, 1)), 1 / (1 + 1j * f[:, None] / fk)])
        cols = np.vstack([np.hstack([[1.0], np.ones(fk.size)]), cols])
        lawson = np.ones(f.size + 1)
        for _ in range(REP_ITER):
            x = _fit_nonneg(cols, target, weight * np.sqrt(lawson))
            err = np.abs(cols @ x - target) * weight
            lawson[1:] = lawson[1:] * err[1:] / np.sum(lawson[1:] * err[1:])   # the DC row keeps weight 1
        c = np.array([1 / (2 * np.pi * q * r) if r > 0.5 else 0.0 for r, q in zip(x[1:], fk)])
        if c.max(initial=0.0) <= REP_C_MAX:
            break
        fk = np.delete(fk, np.argmax(c))
    else:
        raise ChannelError("fit_rep_line: no fit within REP_C_MAX")
    branches = [(r, 1 / (2 * np.pi * fkk * r)) for r, fkk in zip(x[1:], fk) if r > 0.5]
    return x[0], branches


def fit_impedance(f, fit, r_legs=None):
    """Z_fit + Z_legs of a fit (R_inf, [(R_k, C_k)]) with ideal R and C."""
    w = 2 * np.pi * np.asarray(f, float)
    r_inf, br = fit
    return r_inf + sum(r / (1 + 1j * w * r * c) for r, c in br) + legs_impedance(f, r_legs)


def prbs7(n=127, seed=0x7F):
    """PRBS7 (x^7 + x^6 + 1) as 0/1, from a fixed seed."""
    state, out = seed, []
    for _ in range(n):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        out.append(bit)
    return np.array(out)


def echo_residue(zr_of_f, vdd=1.2, dt=1e-12, n=16384):
    """Model estimate of the own echo at the summing node from a replica impedance Zr(f).

    Own bit at the pad (Thevenin): Hp = Zpad/(Zpad + 50), Zpad = Zin // near pad;
    at the replica:                Hr = Zr'/(Zr' + 200), Zr' = Zr // (near pad / 4);
    equal hybrid arms: sum = (pad - rep)/2, through the sum node's 1 kohm // 60 fF.
    Zr is first trimmed at DC (R_legs moved so Zr(0) = 4*Zin(0), as the echo trim does).
    The PRBS7 own data (+-vdd/2) is summed over 127 bits at every 1-ps phase of the UI;
    returns the worst |echo| in volts (an estimate: linear, no driver edges).
    """
    f = np.fft.rfftfreq(n, dt)
    f[0] = 1.0
    w = 2 * np.pi * f
    zc_near = 1 / (1j * w * C_NEAR_PAD)
    zpad = 1 / (1 / zin(f) + 1 / zc_near)
    zr = zr_of_f(f)
    zr = zr + (4 * zin(f[:1])[0].real - zr[0].real)          # the DC trim
    zr = 1 / (1 / zr + 1 / (4 * zc_near))
    h = 0.5 * (zpad / (zpad + R_END) - zr / (zr + 4 * R_END)) / (1 + 1j * w * 1e3 * 60e-15)
    t = np.arange(n) * dt
    pulse = np.fft.irfft(np.fft.rfft(source_pulse(t)) * h, n)
    bits = prbs7() * 2 - 1.0
    spu = int(round(UI / dt))
    worst = 0.0
    for ph in range(spu):
        hk = pulse[np.arange(ph, n, UI / dt).astype(int)]   # the echo pulse one UI apart
        reps = hk.size // bits.size + 3                     # periodic PRBS, steady state
        e = np.convolve(np.tile(bits, reps), hk)[bits.size * (reps - 1): bits.size * reps]
        worst = max(worst, float(np.max(np.abs(e))))
    return worst * vdd / 2


def _fit_model_error(fit):
    f = np.logspace(np.log10(REP_BAND[0]), np.log10(REP_BAND[1]), 200)
    return fit_error(fit_impedance(f, fit), 4 * zin(f))[0]


def rppd_size(r):
    """(w, l) in um of one rppd of value r at tt: r = (HEAD + SQ*l)/(w + 0.006), l, w >= 0.5 um."""
    if r <= 0:
        raise ChannelError(f"rppd_size: {r} ohm is not a resistor")
    w = RPPD_MIN
    while (RPPD_HEAD + RPPD_SQ * RPPD_MIN) / (w + 0.006) > r:
        w += 0.5
    l = (r * (w + 0.006) - RPPD_HEAD) / RPPD_SQ
    return w, round(l, 3)


def rppd_r(w, l):
    return (RPPD_HEAD + RPPD_SQ * l) / (w + 0.006)


def cmim_size(c):
    """(w, l) in um of one square-ish cap_cmim of value c, side >= CMIM_MIN."""
    side = (-4 * CMIM_PERIM + np.sqrt(16 * CMIM_PERIM ** 2 + 4 * CMIM_AREA * c)) / (2 * CMIM_AREA)
    if side < CMIM_MIN:
        raise ChannelError(f"cmim_size: {c*1e15:.1f} fF is below the {CMIM_MIN} um square")
    return round(side, 2), round(side, 2)


def cmim_c(w, l):
    return CMIM_AREA * w * l + CMIM_PERIM * 2 * (w + l)


def rep_line_netlist(fit=None):
    r_inf, br = fit_rep_line() if fit is None else fit
    lines = [
        "*==============================================================================",
        "* rep_line_fit.sp  fitted part of the replica line, legs inside",
        "*==============================================================================",
        "* GENERATED by model/channel.py -- do not edit; change the generator and rerun",
        "*   python3 model/channel.py",
        f"* Z_fit(a to b) + Z_legs ~ 4*Zin(f), {REP_BAND[0]/1e6:g} MHz to {REP_BAND[1]/1e9:g} GHz; Z_legs = R_legs // C_legs,",
        f"* rep_line's pull-up legs from b to vdd: {R_LEGS:g} ohm (echo trim 5 % below the calibrated",
        f"* 200 ohm) and {C_LEGS*1e15:.0f} fF, measured at tt (model/channel.py, the legs).",
        f"* Exact at DC (4*Zin(0) = {4*zin(np.array([1.0]))[0].real:.1f} ohm) because the echo trim nulls DC;",
        f"* worst error in band {100*_fit_model_error((r_inf, br)):.1f} % with ideal R and C (3 % aimed at, NOT met).",
        f"* The legs roll off faster than 4*Zin: above ~{inductive_from()/1e9:.1f} GHz 4*Zin - Z_legs is inductive, which",
        "* no RC network reaches. The minimax's branches sat below the band with tens of pF (they",
        f"* only move DC, as the trim does); with cap_cmim held to {REP_C_MAX*1e12:g} pF none is left.",
        "* Zin: the 40 mm line with the far pad (50 ohm // 200 fF) at its far end. The near",
        "* pad is not in it: rep_line's pad copy sits at rep (node a).",
        "* Kit rppd and cap_cmim only (rppd R = (70 + 257*l)/(w + 0.006) ohm, cap_cmim",
        "* 1.50 fF/um^2 + 0.04 fF/um of perimeter, measured at tt_1v20_25c; substrate on vss).",
        "* Checked by `python3 model/channel.py --check` (ngspice .ac of fit + legs against 4*Zin).",
        ".subckt rep_line_fit a b vss",
    ]
    node = "a"
    parts = ([("inf", r_inf, None)] if r_inf > 0.5 else []) + [(str(k), r, c) for k, (r, c) in enumerate(br, 1)]
    for i, (name, r, c) in enumerate(parts):
        nxt = "b" if i == len(parts) - 1 else f"f{i+1}"
        w, l = rppd_size(r)
        if c is None:
            lines.append(f"XR{name} {node} {nxt} vss rppd w={w}u l={l}u b=0   $ R_inf {r:.1f} ohm" + (": 4*Zin(0) - R_legs" if not br else ""))
        else:
            cw, cl = cmim_size(c)
            fk = 1 / (2 * np.pi * r * c)
            lines.append(f"XR{name} {node} {nxt} vss rppd w={w}u l={l}u b=0   $ R_{name} {r:.1f} ohm, branch corner {fk/1e6:.0f} MHz")
            lines.append(f"XC{name} {node} {nxt} cap_cmim w={cw}u l={cl}u   $ C_{name} {c*1e15:.0f} fF across R_{name}")
        node = nxt
    lines += [".ends rep_line_fit", ""]
    return "\n".join(lines)


# =========================================================================
# ngspice checks
# =========================================================================

def _figure(figs, name):
    if name not in figs:
        raise ChannelError(f"ngspice did not print {name}")
    return figs[name]


def _netlist_text(path, subckts):
    path = Path(path)
    if not path.exists():
        raise ChannelError(f"missing netlist {path}")
    text = path.read_text()
    for s in subckts:
        head = [l for l in text.splitlines() if l.lower().split()[:2] == [".subckt", s]]
        if not head or f".ends {s}" not in text.lower():
            raise ChannelError(f"{path}: no complete subcircuit {s}")
    return text


def check_pulse(workdir, corner="tt_1v20_25c", netlist=ROOT / "circuits" / "channel.sp"):
    """ngspice pulse of the channel (50 ohm source and load) against the FFT pulse of S21.

    Returns (worst difference / FFT peak, ngspice (t, v), FFT (t, v)).
    """
    text = _netlist_text(netlist, ["channel"])
    top = UI - T_EDGE
    deck = f"""channel pulse against an FFT of S21
.include header.spice
.include cells.spice
VS src 0 PULSE(0 1 {T_START} {T_EDGE} {T_EDGE} {top} 100n)   $ 1-UI pulse, 1 V
RS src in 50                                                 $ 50 ohm source
XCH in out 0 channel
RL out 0 50                                                  $ 50 ohm load
.tran 1p 4n 0 1p
.control
run
wrdata pulse.txt v(out)
meas tran vpk max v(out)
if (vpk > 0)
  echo "pulse_peak_v = $&vpk"
else
  echo "error: no pulse at the far end"
  quit 1
end
.endc
.end
"""
    wd = spice.prepare(workdir, spice.corner_header(corner), text)
    (wd / "pulse.txt").unlink(missing_ok=True)
    spice.run(deck, wd, "pulse")
    w = _read_two_col(wd / "pulse.txt")
    t_f, v_f = fft_pulse()
    keep = t_f <= 4e-9
    return pulse_error(t_f[keep], v_f[keep], w[0], w[1]), w, (t_f[keep], v_f[keep])


def _read_two_col(path):
    path = Path(path)
    if not path.exists():
        raise ChannelError(f"no waveform file {path}")
    d = np.loadtxt(path, ndmin=2)
    if d.shape[0] < 10 or d.shape[1] < 2:
        raise ChannelError(f"{path}: garbled waveform {d.shape}")
    t, v = d[:, 0], d[:, 1]
    keep = np.concatenate([[True], np.diff(t) > 0])
    return t[keep], v[keep]


def check_ac(workdir, corner="tt_1v20_25c", netlist=ROOT / "circuits" / "channel.sp", freqs=(0.6e9, 1.2e9, 2.4e9)):
    """ngspice ac loss (2*Vout/Vs) and Zin with the far pad, against the model: dict per f."""
    text = _netlist_text(netlist, ["channel", "channel_ck"])
    lines = []
    for i, f in enumerate(freqs):
        lines += [f"meas ac g{i} find vdb(il_out) at={f:g}", f'echo "il{i}_db = $&g{i}"',
                  f"meas ac zr{i} find zre at={f:g}", f"meas ac zi{i} find zim at={f:g}",
                  f'echo "zre{i}_ohm = $&zr{i}"', f'echo "zim{i}_ohm = $&zi{i}"']
    deck = f"""channel ac loss and input impedance
.include header.spice
.include cells.spice
VS src 0 dc 0 ac 2                        $ 2 V open circuit: Vout/1 V = S21
RS src il_in 50
XCH il_in il_out 0 channel
RL il_out 0 50
IZ 0 z_in dc 0 ac 1                       $ 1 A into the line: V = Zin
XCZ z_in z_out 0 channel
RF z_out 0 50                             $ far die: 50 ohm source at ac ground
CF z_out 0 {C_FAR_PAD:g}                  $ far pad
XCK ckp ckn ckop ckon 0 channel_ck        $ the clock pair must elaborate too
RKP ckp 0 50
RKN ckn 0 50
RKOP ckop 0 50
RKON ckon 0 50
.control
ac lin 401 1e7 4e9
let zre = real(v(z_in))
let zim = imag(v(z_in))
{chr(10).join(lines)}
.endc
.end
"""
    wd = spice.prepare(workdir, spice.corner_header(corner), text)
    figs = spice.run(deck, wd, "ac")
    f = np.array(freqs)
    il_m, z_m = insertion_loss_db(f), zin(f)
    out = {}
    for i, fi in enumerate(freqs):
        zs = _figure(figs, f"zre{i}_ohm") + 1j * _figure(figs, f"zim{i}_ohm")
        out[fi] = dict(il_spice=-_figure(figs, f"il{i}_db"), il_model=il_m[i], zin_spice=zs, zin_model=z_m[i])
    return out


def rep_legs_netlist(text):
    """rep_legs b t0..t4 pu0..pu5 vdd vss: rep_line's subcircuit without its fit, pad copy and rep's wire.

    The legs are measured as drawn, from their own file; a rep_line whose fit is not
    one XFIT from rep to b, or that uses rep anywhere else, is garbled here.
    """
    lines = text.splitlines()
    head = [i for i, l in enumerate(lines) if l.split()[:2] == [".subckt", "rep_line"]]
    ends = [i for i, l in enumerate(lines) if l.split()[:2] == [".ends", "rep_line"]]
    if len(head) != 1 or len(ends) != 1 or ends[0] < head[0]:
        raise ChannelError("rep_line: no complete subcircuit rep_line")
    body = lines[head[0] + 1:ends[0]]
    fit = [l for l in body if l.split()[:1] == ["XFIT"]]
    if len(fit) != 1 or fit[0].split()[1:3] != ["rep", "b"] or fit[0].split()[4:5] != ["rep_line_fit"]:
        raise ChannelError("rep_line: its fit is not one XFIT rep b vss rep_line_fit")
    keep = [l for l in body if l.split()[:1] not in (["XFIT"], ["XCP"], ["Cw_rep"])]
    if any("rep" in l.split("$")[0].split()[1:] for l in keep if l and not l.startswith("*")):
        raise ChannelError("rep_line: node rep is used outside the fit, the pad copy and rep's wire")
    port = lines[head[0]].split()
    if port[2] != "rep":
        raise ChannelError("rep_line: its first port is not rep")
    return "\n".join([" ".join([".subckt", "rep_legs", "b"] + port[3:])] + keep + [".ends rep_legs", ""])


def check_fit(workdir, corner="tt_1v20_25c", netlist=ROOT / "circuits" / "rep_line_fit.sp",
              legs=ROOT / "circuits" / "rep_line.sp", n=60):
    """ngspice .ac of rep_line_fit with rep_line's legs behind it, against 4*Zin.

    The legs at mid trim (16) and the pull-up code that puts them nearest R_LEGS (the
    calibrated code at tt), b at its DC in use. Returns (f, Z_spice, 4*Zin, info) with
    info = pull-up code, the legs' DC resistance and C_legs (Im(Y)/w at 1.2 GHz);
    raises ChannelError/SimError on a missing or garbled netlist.
    """
    text = _netlist_text(netlist, ["rep_line_fit"])
    legs_text = rep_legs_netlist(_netlist_text(legs, ["rep_line"]))
    z4dc = 4 * zin(np.array([1.0]))[0].real
    pu = " ".join(f"pu{k}" for k in range(6))
    t = " ".join(f"t{k}" for k in range(5))
    dec = "\n".join(f"Bp{k} pu{k} 0 V = {{vdd}}*(floor(V(code)/{2**k}+1e-3) - 2*floor(V(code)/{2**(k+1)}+1e-3))"
                    for k in range(6))
    deck = f"""rep_line_fit and rep_line's legs against 4*Zin
.include header.spice
.include cells.spice
vd vdd 0 {{vdd}}
vs vss 0 0
vcode code 0 0
{dec}
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 {{vdd}}
vb bl 0 dc {{vdd - vdd/2*{R_LEGS:g}/{z4dc:.2f}}} ac 1
XLG bl {t} {pu} vdd vss rep_legs
va a 0 dc {{vdd/2}} ac 1
XF a b2 vss rep_line_fit
XLG2 b2 {t} {pu} vdd vss rep_legs
.control
set wr_singlescale
set wr_vecnames
dc vcode 0 63 1
let rl = (v(vdd) - v(bl))/i(vb)
if (rl[0] < 100) | (rl[63] >= rl[0])
  echo "error: the legs' resistance out of sense (or not falling with the code)"
  quit 1
end
let best = 0
let c = 0
while c < 64
  if abs(rl[c] - {R_LEGS:g}) < abs(rl[best] - {R_LEGS:g})
    let best = c
  end
  let c = c + 1
end
let x = rl[best]
echo "legs_code = $&best"
echo "legs_r_ohm = $&x"
alter vcode dc = $&best
ac dec {n // 2} {REP_BAND[0]:g} {REP_BAND[1]:g}
let zre = real(1/(-i(va)))
let zim = imag(1/(-i(va)))
let ylre = real(-i(vb))
let ylim = imag(-i(vb))
wrdata fit.txt zre zim ylre ylim
.endc
.end
"""
    wd = spice.prepare(workdir, spice.corner_header(corner), text + "\n" + legs_text)
    (wd / "fit.txt").unlink(missing_ok=True)
    figs = spice.run(deck, wd, "fit")
    p = wd / "fit.txt"
    if not p.exists():
        raise ChannelError(f"no ac data from {netlist}")
    try:
        d = spice.read_wrdata(p)
    except spice.SimError as e:
        raise ChannelError(str(e)) from e
    if any(k not in d for k in ("frequency", "zre", "zim", "ylre", "ylim")) or d["frequency"].size < 10:
        raise ChannelError(f"{p}: garbled ac data")
    f = d["frequency"]
    yl = d["ylre"] + 1j * d["ylim"]
    c_legs = float(np.interp(1.2e9, f, yl.imag / (2 * np.pi * f)))
    info = dict(code=_figure(figs, "legs_code"), r_legs=_figure(figs, "legs_r_ohm"), c_legs=c_legs)
    return f, d["zre"] + 1j * d["zim"], 4 * zin(f), info


def fit_error(z_fit, z_ref):
    """Worst relative complex error, magnitude error and phase error (deg)."""
    z_fit, z_ref = np.asarray(z_fit), np.asarray(z_ref)
    if z_fit.shape != z_ref.shape or z_fit.size == 0 or not np.all(np.isfinite(z_fit)):
        raise ChannelError("fit_error: garbled impedance arrays")
    rel = np.abs(z_fit - z_ref) / np.abs(z_ref)
    mag = np.abs(z_fit) / np.abs(z_ref) - 1
    ph = np.degrees(np.angle(z_fit / z_ref))
    return float(rel.max()), float(np.abs(mag).max()), float(np.abs(ph).max())


def kit_check(workdir, corner="tt_1v20_25c"):
    """DC of rppd and ac of cap_cmim sizes against the sizing formulas: worst relative errors."""
    rs_ = [(1, 3), (1, 1), (2, 0.5), (4, 2), (10, 0.5)]
    cs_ = [(5, 5), (10, 10), (20, 20)]
    net, ctl = [], ["op"]
    for i, (w, l) in enumerate(rs_):
        net.append(f"VR{i} r{i} 0 1\nXR{i} r{i} 0 0 rppd w={w}u l={l}u b=0")
        ctl.append(f'let rr{i} = -1/i(VR{i})\necho "r{i}_ohm = $&rr{i}"')
    ctl.append("ac lin 3 0.9e8 1.1e8")
    for j, (w, l) in enumerate(cs_):
        net.append(f"VC{j} c{j} 0 dc 0 ac 1\nXC{j} c{j} 0 cap_cmim w={w}u l={l}u")
        ctl.append(f"let cc{j} = 1e15*mag(i(VC{j}))/(2*pi*frequency)\nmeas ac cm{j} find cc{j} at=1e8\necho \"c{j}_ff = $&cm{j}\"")
    deck = "kit passives\n.include header.spice\n.include cells.spice\n" + "\n".join(net) + \
        "\n.control\n" + "\n".join(ctl) + "\n.endc\n.end\n"
    wd = spice.prepare(workdir, spice.corner_header(corner), "* kit passives only\n")
    figs = spice.run(deck, wd, "kit")
    er = max(abs(_figure(figs, f"r{i}_ohm") / rppd_r(w, l) - 1) for i, (w, l) in enumerate(rs_))
    ec = max(abs(_figure(figs, f"c{j}_ff") * 1e-15 / cmim_c(w, l) - 1) for j, (w, l) in enumerate(cs_))
    return er, ec


# =========================================================================
# Main
# =========================================================================

def summary(lad):
    f = np.array([0.6e9, 1.2e9, 2.4e9])
    il = insertion_loss_db(f)
    il_skrf = -20 * np.log10(np.abs(s21(f)))
    il_d = -20 * np.log10(np.abs(s21_from_abcd(ladder_abcd(f, lad))))
    fz = np.logspace(7, np.log10(2.4e9), 200)
    z = zin(fz)
    n_el = (2 + 1 + 2 * len(lad["skin"]) + 2 * len(lad["diel"])) * lad["n"]
    print(f"rdc_ohm_per_m = {RDC:.2f}")
    print(f"rs_ohm_per_m_sqrthz = {lad['rs']:.6g}")
    print(f"delay_ps_per_mm = {delay_ps_per_mm():.4f}")
    print(f"delay_ps = {delay_ps_per_mm()*LENGTH*1e3:.2f}   (phase delay at 1.2 GHz)")
    print(f"delay_lossless_ps_per_mm = {np.sqrt(EPS_REF)/C0*1e9:.4f}")
    for fi, a, b, c in zip(f, il, il_skrf, il_d):
        print(f"il_{fi/1e9:g}ghz_db = {a:.4f}   (scikit-rf {b:.4f}, realised sections {c:.4f})")
    print(f"il_dc_db = {insertion_loss_db(np.array([1.0]))[0]:.4f}")
    print(f"zin_min_ohm = {abs(z).min():.2f}")
    print(f"zin_max_ohm = {abs(z).max():.2f}")
    print(f"t_z0_ohm = {lad['t_z0']:.3f}")
    print(f"t_td_ps = {lad['t_td']*1e12:.3f}")
    print(f"channel_elements = {n_el}")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--check", action="store_true", help="run the ngspice comparisons")
    ap.add_argument("--corners", default="tt_1v20_25c,ss_1v14_125c,ff_1v26_m40c")
    a = ap.parse_args(argv)
    lad = ladder()
    fit = fit_rep_line(lad["rs"])
    (ROOT / "circuits" / "channel.sp").write_text(channel_netlist(lad))
    (ROOT / "circuits" / "rep_line_fit.sp").write_text(rep_line_netlist(fit))
    plots = ROOT / "doc" / "plots"
    plots.mkdir(parents=True, exist_ok=True)
    f_plot = np.linspace(1e7, 5e9, 300)
    draw.channel_loss(plots / "channel_loss.png", f_plot, s21(f_plot), s21_from_abcd(ladder_abcd(f_plot, lad)),
                      F_REF, IL_TARGET_DB)
    summary(lad)
    rel = _fit_model_error(fit)
    print(f"rep_fit_model_err_pct = {rel*100:.3f}   (ideal R and C, legs R_LEGS // C_LEGS, target 3 %)")
    print(f"rep_fit_r_legs_ohm = {R_LEGS:g}")
    print(f"rep_fit_c_legs_ff = {C_LEGS*1e15:g}")
    print(f"rep_fit_branches = {len(fit[1])}")
    print(f"echo_fit_estimate_mv = {1e3*echo_residue(lambda f: fit_impedance(f, fit)):.2f}   (model, PRBS7, worst phase, after DC trim)")
    print(f"echo_flat_estimate_mv = {1e3*echo_residue(lambda f: 0 * f + R_LEGS):.2f}   (same, flat replica trimmed at DC)")
    if not a.check:
        return 0
    ok = True
    build = ROOT / "build" / "channel"
    er, ec = kit_check(build / "kit")
    print(f"kit_rppd_formula_err_pct = {er*100:.2f}")
    print(f"kit_cmim_formula_err_pct = {ec*100:.2f}")
    ok &= er < 0.01 and ec < 0.01
    err, sp, ff = check_pulse(build / "pulse")
    print(f"pulse_err_pct = {err*100:.3f}   (worst |ngspice - FFT| / FFT peak, limit 3 %)")
    print(f"pulse_peak_mv = {ff[1].max()*1e3:.2f}")
    ok &= err < 0.03
    draw.channel_pulse(plots / "channel_pulse.png", sp, ff, err, "ngspice, tt_1v20_25c")
    for fi, d in check_ac(build / "ac").items():
        print(f"il_spice_{fi/1e9:g}ghz_db = {d['il_spice']:.4f}   (model {d['il_model']:.4f})")
        zrel = abs(d["zin_spice"] / d["zin_model"] - 1)
        print(f"zin_spice_{fi/1e9:g}ghz_ohm = {abs(d['zin_spice']):.2f}   (model {abs(d['zin_model']):.2f}, {zrel*100:.2f} %)")
        ok &= abs(d["il_spice"] - d["il_model"]) < 0.1 and zrel < 0.02
    for corner in a.corners.split(","):
        f, zs, zr, info = check_fit(build / f"fit_{corner}", corner)
        rel, mag, ph = fit_error(zs, zr)
        tag = corner.split("_")[0]
        print(f"rep_fit_{tag}_err_pct = {rel*100:.3f}   (magnitude {mag*100:.2f} %, phase {ph:.2f} deg, {corner}, fit + legs)")
        print(f"rep_legs_{tag}_c_ff = {info['c_legs']*1e15:.1f}   (Im(Y)/w at 1.2 GHz; R {info['r_legs']:.1f} ohm at pull-up code {info['code']:.0f}, trim 16)")
        if corner == "tt_1v20_25c":
            dc = info["c_legs"] / C_LEGS - 1
            print(f"rep_legs_c_vs_model_pct = {100*dc:.2f}   (C_LEGS {C_LEGS*1e15:.0f} fF, limit {100*C_LEGS_TOL:g} %)")
            ok &= abs(dc) < C_LEGS_TOL
            if rel >= REP_TOL:
                print(f"unmet: rep_line fit {rel*100:.1f} % > {REP_TOL*100:g} % at tt (no RC network reaches it; see the channel's datasheet)")
            ok &= rel < REP_TOL
            draw.rep_line_fit(plots / "rep_line_fit.png", f, zs, zr, "ngspice, tt_1v20_25c")
    print("channel_checks = " + ("1" if ok else "0"))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
