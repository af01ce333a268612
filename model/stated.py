# ==============================================================================
# stated.py  stated parameter sets spanning the three corners
# ==============================================================================
from functools import lru_cache

import numpy as np

try:
    from . import channel as ch, params as P
except ImportError:                     # run as a script
    import channel as ch
    import params as P

UI = P.UI
KINDS = {"slow": "ss_1v14_125c", "typical": "tt_1v20_25c", "fast": "ff_1v26_m40c"}

# ------------------------------------------------------------------------------
# first-lane block figures, schematic (each names its page and bench)
# ------------------------------------------------------------------------------
# Numbers are per corner in the order ss, tt, ff unless a line says otherwise.
BLOCK = {
    #                     ss            tt            ff
    "vdd":            (1.14,         1.20,         1.26),        # corner
    "temp":           (125.0,        25.0,         -40.0),       # corner
    # driver (doc/blocks/driver.md, benches/drv_sst.sp): ohm at codes 0 / 63
    "r_pu_0_63":      ((144.2, 37.6), (98.3, 25.6), (68.0, 17.7)),
    "r_pd_0_63":      ((148.4, 38.7), (100.9, 26.3), (72.9, 19.0)),
    "codes":          ((42, 44, 7),  (21, 23, 16), (8, 10, 22)),  # nominal pu, pd, trim (drv_sst.sp, rep_line.sp)
    # rep_line (doc/blocks/driver.md, benches/rep_line.sp): rep to vdd, ohm, pu nominal
    "r_rep_line_t0":  (265.7,        240.4,        212.8),
    "r_rep_line_t31": (340.6,        337.8,        331.3),
    "r_rep_line_nom": (278.4,        278.6,        279.0),       # at the nominal trim
    "r_legs_nom":     (184.6,        189.3,        194.3),       # b to vdd at the nominal trim
    # driver pair (doc/blocks/driver.md, benches/drv_skew.sp, its second pass), own bit rising
    "skew_rise_s":    (13.3e-12,     0.3e-12,      -4.2e-12),    # pad rise less rep fall at sum
    "skew_fall_s":    (0.9e-12,      -1.5e-12,     -5.7e-12),    # pad fall less rep rise at sum
    "pad_rise_2080":  (44.0e-12,     49.4e-12,     53.8e-12),
    "rep_fall_2080":  (85.4e-12,     91.6e-12,     97.7e-12),
    # mux4_ea (doc/blocks/mux4_ea.md, benches/mux4_ea.sp): phase clock to out
    "mux_ck_to_out":  (320.1e-12,    224.8e-12,    163.3e-12),
    # refgen (doc/blocks/refgen.md, benches/refgen.sp): ref at codes 0 / 63
    "vref_0_63":      ((0.5155, 0.9141), (0.5414, 0.9619), (0.5680, 1.0102)),
    # slicer_sa (doc/blocks/slicer_sa.md, benches/slicer_sa.sp)
    "slicer_sys_075": (5e-3,         -1e-3,        -5e-3),       # systematic offset, CM 0.75 V
    "slicer_sys_055": (-9e-3,        -11e-3,       -15e-3),      # systematic offset, CM 0.55 V
    "slicer_cin":     (10.6e-15,     11.1e-15,     11.6e-15),    # mean input capacitance
    "slicer_delay":   (66e-12,       43e-12,       30e-12),      # lane bench's step scan (README)
    # clock path (doc/blocks/clock_rx.md, dividers.md)
    "ckrx":           (372e-12,      231e-12,      146e-12),     # differential crossing to ck
    "div2q":          (132.5e-12,    95.7e-12,     69.2e-12),    # rising ck to rising p0
    "ckbuf":          (275.8e-12,    197.3e-12,    144.0e-12),   # p0 to b0
    "spacing":        ((418.54e-12, 414.83e-12, 418.19e-12),     # p0->p90, p90->p180, p180->p270
                       (417.97e-12, 415.39e-12, 417.90e-12),
                       (417.61e-12, 415.74e-12, 417.60e-12)),
}
# ckdly delay by code, ps (doc/blocks/clock_rx.md, benches/ckdly.sp)
CKDLY_PS = {
    "ss": (1046.4, 1102.3, 1159.3, 1227.3, 1292.9, 1354.0, 1403.0, 1476.0,
           1526.5, 1609.6, 1655.5, 1726.0, 1774.6, 1850.6, 1915.3, 1983.0),
    "tt": (731.7, 769.7, 810.8, 857.4, 906.6, 947.5, 983.9, 1033.6,
           1072.0, 1128.2, 1162.3, 1209.4, 1247.4, 1297.3, 1347.8, 1392.1),
    "ff": (520.2, 544.9, 573.3, 604.3, 638.7, 665.5, 690.8, 723.7,
           750.6, 788.0, 811.4, 843.1, 868.9, 902.7, 937.6, 967.0),
}
# Fixed-seed mismatch samples 1..4 at tt, CM 0.75 V (doc/blocks/slicer_sa.md), V.
SLICER_SAMPLES_TT = (5e-3, -5e-3, -5e-3, 17e-3)

# ------------------------------------------------------------------------------
# stated assumptions (no block run gives these yet)
# ------------------------------------------------------------------------------
REP_SCALE = 4.0            # drv_rep and zq_rep legs exactly 4x drv_sst (quarter scale, no mismatch)
R_BENCH = 200.0            # ohm, ZQ bench resistor: 50 ohm at quarter scale
R_P, R_R = 2075.0, 2000.0  # ohm at tt, hybrid arms (circuits/hybrid.sp)
RPPD_SCALE = (1.12, 1.00, 0.89)   # rppd at ss/125 C and ff/-40 C against tt (design review, R2)
C_PAD = 200e-15            # near and far pad (specification)
C_REP = 50e-15             # the near pad's quarter at rep, carried by drv_rep's rsil ends (no pad copy)
C_SUM_WIRE = 15e-15        # hybrid's estimated wire at sum
PREDRV_TT = 110e-12        # MUX out to pad 50%, predriver and driver: 4 stages, scaled with the MUX
# The pass of the skews gives no fall edges: the pad's fall and rep's rise take the rise's
# 20-80 % (pad rise, rep fall).  The line is linear, so the far end high and low give one step.
RAMP_PER_2080 = 1 / 0.6    # a linear ramp's 0-100% time from its 20-80%
FAR_EDGE = 30e-12          # far bench edges (specification)
STEP_DT = 2e-12            # s, grid of the stored steps
STEP_LEN = 32 * UI         # stored length of each step: the skin-effect tail is slow
FFT_N, FFT_DT = 19200, UI / 400   # 20 ns; one UI is 400 samples


def _pick(name, i):
    return BLOCK[name][i]


# ------------------------------------------------------------------------------
# driver legs: binary legs add conductance linearly with the code
# ------------------------------------------------------------------------------
def legs(r0, r63):
    g = 1 / r0 + np.arange(P.N_CODE) * (1 / r63 - 1 / r0) / (P.N_CODE - 1)
    return 1 / g


# ------------------------------------------------------------------------------
# channel pieces shared by the three sets
# ------------------------------------------------------------------------------
@lru_cache(maxsize=None)
def _line():
    rs = ch.skin_rs()
    return rs, ch.fit_rep_line(rs)


def _grid():
    f = np.fft.rfftfreq(FFT_N, FFT_DT)
    f[0] = 1.0
    return f


def _ramp_spectrum(t50, t_ramp):
    """Spectrum of the derivative of a 0 -> 1 linear ramp centred at t50 (unit area)."""
    t = np.arange(FFT_N) * FFT_DT
    d = ((t >= t50 - t_ramp / 2) & (t < t50 + t_ramp / 2)).astype(float)
    return np.fft.rfft(d / d.sum())


def _step(h, t50, t_ramp):
    """Step response: the ramp's derivative through h, integrated."""
    return np.cumsum(np.fft.irfft(_ramp_spectrum(t50, t_ramp) * h, FFT_N))


def _to_grid(v):
    t = np.arange(FFT_N) * FFT_DT
    tg = np.arange(0, STEP_LEN, STEP_DT)
    return list(np.round(np.interp(tg, t, v), 7))


def _sum_of(pad, z_pad, rep, z_rep, r_p, r_r, c_sum, f):
    """Sum node from pad and rep (Thevenin, source impedances z_pad, z_rep) through the arms, loaded by c_sum."""
    yp, yr = 1 / (r_p + z_pad), 1 / (r_r + z_rep)
    return (pad * yp + rep * yr) / (yp + yr + 2j * np.pi * f * c_sum)


def far_step(vdd, r_near, r_p, r_r, c_sum):
    """sum's response to the far source stepping 0 -> vdd at t = 0 (30 ps ramp), near end parked."""
    rs, _ = _line()
    f = _grid()
    w = 2 * np.pi * f
    zc = 1 / (1j * w * C_PAD)
    z_th = 1 / (1 / ch.R_END + 1 / zc)                      # far source 50 ohm // far pad
    k_th = zc / (zc + ch.R_END)
    z_l = 1 / (1 / r_near + 1 / zc + 1 / (r_p + r_r))       # near driver // near pad // hybrid
    (a, b), (c, d) = ch.line_abcd(f, rs)
    pad = k_th / (a + b / z_l + z_th * c + z_th * d / z_l)
    z_pad = 1 / (1 / r_near + 1 / zc + 1 / ch.zin_from_abcd(np.array([[a, b], [c, d]]), z_th))
    rep_out = 1 / (1 / (REP_SCALE * r_near) + 1 / (4 * (ch.RDC * ch.LENGTH + ch.R_END)))   # replica // rep_line at DC
    h = _sum_of(pad, z_pad, 0.0, rep_out, r_p, r_r, c_sum, f)
    return vdd * _step(h, FAR_EDGE / 2, FAR_EDGE)


def own_step(vdd, r_drv, r_legs, t_pad, ramp_pad, t_rep, ramp_rep, r_p, r_r, c_sum):
    """sum's own-echo residue for the near bit 0 -> 1, far parked.

    Pad: a ramp through r_drv into Zin // pad; rep: the complement through
    4 r_drv into the fitted rep_line // C_REP, its legs moved from r_legs until the DC
    cancels (the echo trim); the DC left at other codes is the lane model's.
    """
    rs, fit = _line()
    f = _grid()
    w = 2 * np.pi * f
    (a, b), (c, d) = ch.line_abcd(f, rs)
    zin = ch.zin_from_abcd(np.array([[a, b], [c, d]]), ch.far_load(f))
    z_pad = 1 / (1 / zin + 1j * w * C_PAD)
    r0 = zin[0].real
    r_trim = r_legs + (4 * r0 - ch.fit_impedance(f[:1], fit, r_legs)[0].real)   # the echo trim at DC
    zr = ch.fit_impedance(f, fit, r_trim)
    z_rep = 1 / (1 / zr + 1j * w * C_REP)
    hp = z_pad / (z_pad + r_drv)
    hr = z_rep / (z_rep + REP_SCALE * r_drv)
    pad = _ramp_spectrum(t_pad, ramp_pad) * hp
    rep = -_ramp_spectrum(t_rep, ramp_rep) * hr
    z_pad_out = 1 / (1 / z_pad + 1 / r_drv)
    z_rep_out = 1 / (1 / z_rep + 1 / (REP_SCALE * r_drv))
    return vdd * np.cumsum(np.fft.irfft(_sum_of(pad, z_pad_out, rep, z_rep_out, r_p, r_r, c_sum, f), FFT_N))


def clock_arrival():
    """Mean delay from a far clock edge's start to the near pads' differential crossing.

    The 1.2 GHz clock, 30 ps edges, through 50 ohm // 200 fF, the line, and the
    near pad // ckrx's 50 ohm a side; periodic, so its own ISI is in.
    """
    rs, _ = _line()
    f = np.fft.rfftfreq(FFT_N, FFT_DT)
    f[0] = 1.0
    w = 2 * np.pi * f
    zc = 1 / (1j * w * C_PAD)
    z_th = 1 / (1 / ch.R_END + 1 / zc)
    k_th = zc / (zc + ch.R_END)
    z_l = 1 / (1 / ch.R_END + 1 / zc)
    (a, b), (c, d) = ch.line_abcd(f, rs)
    h = k_th / (a + b / z_l + z_th * c + z_th * d / z_l)
    t = np.arange(FFT_N) * FFT_DT
    ph = t % (2 * UI)
    src = np.clip(ph / FAR_EDGE, 0, 1) - np.clip((ph - UI) / FAR_EDGE, 0, 1)
    v = np.fft.irfft(np.fft.rfft(src) * h, FFT_N) - 0.5 * (src.max() + src.min()) * h[0].real
    x = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    tx = t[x] - v[x] / (v[x + 1] - v[x]) * FFT_DT
    return float(np.mean(tx % (2 * UI)))


# ------------------------------------------------------------------------------
# the stated sets
# ------------------------------------------------------------------------------
@lru_cache(maxsize=None)
def _stated(kind):
    if kind not in KINDS:
        raise P.ParamsError(f"stated_params: kind {kind!r} is not one of {', '.join(KINDS)}")
    i = ("slow", "typical", "fast").index(kind)
    corner = KINDS[kind]
    tag = corner.split("_")[0]
    vdd = _pick("vdd", i)
    pu, pd, trim = _pick("codes", i)

    r_pu = legs(*_pick("r_pu_0_63", i))
    r_pd = legs(*_pick("r_pd_0_63", i))
    r_rep_pu, r_rep_pd = REP_SCALE * r_pu, REP_SCALE * r_pd

    # rep_line: legs at T = 31 alone, trim legs on top; copy legs scale with the pu code
    g31 = 1 / (_pick("r_rep_line_t31", i) - (_pick("r_rep_line_nom", i) - _pick("r_legs_nom", i)))
    g0 = 1 / (_pick("r_rep_line_t0", i) - (_pick("r_rep_line_nom", i) - _pick("r_legs_nom", i)))
    r_fit_dc = _pick("r_rep_line_nom", i) - _pick("r_legs_nom", i)
    g_leg = g31 * r_rep_pu[pu] / r_rep_pu
    g_trim = (P.N_TRIM - 1 - np.arange(P.N_TRIM)) / (P.N_TRIM - 1) * (g0 - g31)

    v0, v63 = _pick("vref_0_63", i)
    vref = v0 + np.arange(P.N_CODE) * (v63 - v0) / (P.N_CODE - 1)

    sys075, sys055 = _pick("slicer_sys_075", i), _pick("slicer_sys_055", i)
    offsets = [s - BLOCK["slicer_sys_075"][1] + sys075 for s in SLICER_SAMPLES_TT]
    zq_offset = sys055 + (vdd / 2 - 0.55) / 0.20 * (sys075 - sys055)    # CM VDD/2, linear in CM

    r_p, r_r = R_P * RPPD_SCALE[i], R_R * RPPD_SCALE[i]
    c_sum = 4 * _pick("slicer_cin", i) + C_SUM_WIRE

    # own steps: launch at the MUX's phase clock, pad 50% after MUX and predriver; rep leads by the
    # skew; a fall is the same network driven down
    mux = _pick("mux_ck_to_out", i)
    t_pad = mux + PREDRV_TT * mux / BLOCK["mux_ck_to_out"][1]
    r_drv = 0.5 * (r_pu[pu] + r_pd[pd])
    far = far_step(vdd, r_pd[pd], r_p, r_r, c_sum)
    own = {sign: sign * own_step(vdd, r_drv, 1 / (g_leg[pu] + g_trim[trim]),
                                 t_pad, RAMP_PER_2080 * _pick("pad_rise_2080", i),
                                 t_pad - _pick(skew, i), RAMP_PER_2080 * _pick("rep_fall_2080", i), r_p, r_r, c_sum)
           for sign, skew in ((1, "skew_rise_s"), (-1, "skew_fall_s"))}

    # sampling instants: clock arrival, ckrx, ckdly, div2q, ckbuf, phase spacing, slicer
    t_ck = clock_arrival() + _pick("ckrx", i) + _pick("div2q", i) + _pick("ckbuf", i) + _pick("slicer_delay", i)
    spacing = np.concatenate([[0.0], np.cumsum(_pick("spacing", i))])
    t_sample = [[float((t_ck + d * 1e-12 + s) % (4 * UI)) for s in spacing] for d in CKDLY_PS[tag]]
    # ckpd: slicer 0's cell on slicer 0's clock reads the pad clock, high for 1 UI after its rising
    # crossing (clock_arrival, modulo 2 UI)
    ph_map = [int((row[0] - clock_arrival()) % (2 * UI) < UI) for row in t_sample]

    p = dict(
        corner=corner, vdd=vdd, temp=_pick("temp", i), ui_s=UI,
        run=(f"model/stated.py, {kind}: first-lane block figures at {corner} (schematic; doc/blocks/driver.md, "
             "refgen.md, slicer_sa.md, clock_rx.md, dividers.md, mux4_ea.md), steps from model/channel.py's "
             "line with stated pad, hybrid and edge assumptions; not a lane run"),
        r_pu_ohm=list(r_pu), r_pd_ohm=list(r_pd),
        r_rep_pu_ohm=list(r_rep_pu), r_rep_pd_ohm=list(r_rep_pd),
        r_zq_pu_ohm=list(REP_SCALE * r_pu), r_zq_pd_ohm=list(REP_SCALE * r_pd),
        r_bench_ohm=R_BENCH, zq_offset_v=float(zq_offset),
        g_leg_s=list(g_leg), g_trim_s=list(g_trim), r_fit_dc_ohm=float(r_fit_dc),
        r_p_ohm=r_p, r_r_ohm=r_r, r_line_dc_ohm=float(ch.RDC * ch.LENGTH),
        vref_v=list(vref), slicer_offset_v=offsets, slicer_delay_s=_pick("slicer_delay", i),
        t_sample_s=t_sample, ph_map=ph_map,
        step_dt_s=STEP_DT, far_step_v=_to_grid(far),
        own_rise_lo_v=_to_grid(own[1]), own_fall_lo_v=_to_grid(own[-1]),
        own_rise_hi_v=_to_grid(own[1]), own_fall_hi_v=_to_grid(own[-1]),
    )
    p = {k: ([float(x) for x in v] if isinstance(v, list) and v and not isinstance(v[0], list) and k != "ph_map"
             else v) for k, v in p.items()}
    return P.validate(p)


def stated_params(kind):
    """A fresh copy of the stated parameter set: kind is "slow", "typical" or "fast"."""
    import copy
    return copy.deepcopy(_stated(kind))


if __name__ == "__main__":
    for kind in KINDS:
        p = stated_params(kind)
        fs, r, f = (np.array(p[k]) for k in ("far_step_v", "own_rise_lo_v", "own_fall_lo_v"))
        print(f"{kind}: far step final {fs[-1]*1e3:.1f} mV, 50% at {np.argmax(fs > fs[-1]/2)*STEP_DT*1e12:.0f} ps; "
              f"own residue peak rise {np.abs(r).max()*1e3:.1f} fall {np.abs(f).max()*1e3:.1f} mV, "
              f"final {r[-1]*1e3:.2f} mV; "
              f"t_sample[0] {[round(x/UI, 3) for x in p['t_sample_s'][0]]} UI")
