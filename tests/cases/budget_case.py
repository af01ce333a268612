# ==============================================================================
# budget_case.py  a made-up lane run with hand-checkable terms
# ==============================================================================
"""A run folder as benches/lane.py leaves it, written by `write(folder)`.

Numbers chosen so that every term of model/budget.py has a hand answer:
  driver 50 ohm each way, line + far source 100 ohm, replica 200 ohm, rep_line
  440 ohm (40 + 400), hybrid arms 1 Gohm (they load nothing):
    far swing at the pad 1.2 V x (1/100) / (1/50 + 1/100) = 400 mV, at sum 200 mV
    own DC at sum: pad 0 -> 0.8 V, rep 1.2 -> 0.375 V (1.2 x 200 / 640), so
    (0.8 - 0.825) / 2 = -12.5 mV, no cross term; v00 = (0 + 1.2) / 2 = 600 mV
    supply: own high, far low 8 mA (driver) + 1.875 mA (replica); own high,
    far high the replica's 1.875 mA only
  far step: a 100 ps ramp from 100 ps, flat after 200 ps (no ISI at 300 ps)
  own step: 5 mV from 300 ps, and 8 mV more from 1027 to 1227 ps; a fall its mirror, the
  far end high or low alike (the four own steps of the parameter set)
  instants 300 ps into each far bit; own launches 6.667 ps into it, so the own
  cursors sit at 293 ps (nothing yet), 710 ps (DC part settled to 1e-3) and
  1127 ps (inside the 8 mV bump): G = 8 mV (x[m-1] - x[m-2]), own DC x[m] a.
"""
import json
from pathlib import Path

import numpy as np

UI = 416.667e-12
VDD = 1.2
T0 = 1e-9
DT = 1e-12
N_STEP = 2000
CODES = dict(pu=20, pd=22, trim=16, ref=[40, 40, 40, 40], delay=0)
N_FAR, N_NEAR = 160, 172
FIRST, LAST = 12, 148                   # far bits sampled: 34 a slicer
PHASE = 300e-12                         # instants after each far bit's start
LAUNCH = 6.667e-12                      # near bit 0 after far bit 0
OFFSETS = [1e-3, -2e-3, 0.0, 0.0]       # slicers' systematic offsets
LANE_LEVEL, LANE_HEIGHT = 0.700, 0.180  # the made-up transistor eye
N_PARK = 40                             # echo case: far end parked high, then low


def prbs7(n, seed):
    s, out = seed, []
    for _ in range(n):
        b = ((s >> 6) ^ (s >> 5)) & 1
        s = ((s << 1) | b) & 0x7F
        out.append(b)
    return out


def params(offsets=OFFSETS):
    c = np.arange(64)
    t = np.arange(N_STEP) * DT
    far = np.clip((t - 100e-12) / 100e-12, 0, 1) * 0.2
    own = np.where(t >= 300e-12, 5e-3, 0.0) + np.where((t >= 1027e-12) & (t < 1227e-12), 8e-3, 0.0)
    ts = [[(PHASE + k * UI + d * 40e-12) % (4 * UI) for k in range(4)] for d in range(16)]
    return dict(
        corner="tt_1v20_25c", vdd=VDD, temp=25.0, ui_s=UI, run="made-up set (tests/cases/budget_case.py)",
        r_pu_ohm=list(50 * 1.02 ** (20 - c)), r_pd_ohm=list(50 * 1.02 ** (22 - c)),
        r_rep_pu_ohm=list(200 * 1.02 ** (20 - c)), r_rep_pd_ohm=list(200 * 1.02 ** (22 - c)),
        r_zq_pu_ohm=list(200 * 1.02 ** (20 - c)), r_zq_pd_ohm=list(200 * 1.02 ** (22 - c)),
        r_bench_ohm=200.0, zq_offset_v=0.0,
        g_leg_s=list(1e-3 + 5e-5 * c), g_trim_s=list(0.5e-3 * (31 - np.arange(32)) / 15),
        r_fit_dc_ohm=40.0, r_p_ohm=1e9, r_r_ohm=1e9, r_line_dc_ohm=50.0,
        vref_v=list(0.5 + 0.005 * c), slicer_offset_v=list(offsets), slicer_delay_s=40e-12,
        t_sample_s=ts, ph_map=[0] * 8 + [1] * 8, step_dt_s=DT, far_step_v=list(far),
        own_rise_lo_v=list(own), own_fall_lo_v=list(-own), own_rise_hi_v=list(own), own_fall_hi_v=list(-own))


def lane_inputs(skew=(0.0, 0.0, 0.0, 0.0), jitter=0.0):
    """PRBS segment's instants; slicer k samples far bits n = k mod 4; slicer 0 alternates +-jitter."""
    fb, nb = prbs7(N_FAR, 0x2D), prbs7(N_NEAR, 0x7F)
    n = np.arange(FIRST, LAST)
    k = n % 4
    ts = T0 + n * UI + PHASE + np.array(skew)[k]
    j = np.where(k == 0, np.where((n // 4) % 2 == 0, jitter, -jitter), 0.0)
    return dict(ui_s=UI, tx_phase_s=LAUNCH, slicer_delay_s=40e-12, sum_latency_ui=0, far_t0_s=T0,
                far_edge_s=30e-12, far_bits=fb, near_bits=nb,
                near_launch_s=list(T0 + LAUNCH + UI * np.arange(N_NEAR)),
                sample_s=list(ts + j), sample_slicer=[int(x) for x in k], sample_far_bit=[int(x) for x in n],
                sample_label=[fb[x] for x in n], eye_height_v=LANE_HEIGHT, eye_level_v=LANE_LEVEL,
                corner="tt_1v20_25c", run="made-up lane run")


def echo_inputs():
    fb = [1] * N_PARK + [0] * N_PARK
    inp = lane_inputs()
    n = [x for x in range(FIRST, 2 * N_PARK - 2) if not N_PARK - 2 <= x < N_PARK + 4]
    for key in ("sample_label", "eye_height_v", "eye_level_v"):
        del inp[key]
    inp.update(far_bits=fb, sample_s=[T0 + x * UI + PHASE for x in n], sample_slicer=[x % 4 for x in n],
               sample_far_bit=n)
    return inp


LANE_LOG = """* lane at tt_1v20_25c, made-up
eye_height_mv = 180
eye_width_ui = 0.8
eye_height_best_mv = 190
eye_level_mv = 700
power_mw = 10
energy_pj_per_bit = 2.08333
"""
ECHO_LOG = """* lane echo at tt_1v20_25c, made-up
residue_high_mv = 15
residue_low_mv = 16
"""


def write(folder, echo=False, offsets=OFFSETS, **kw):
    """The run folder: train/params.json, train/train/training.json, lane_model_inputs.json, command.log."""
    folder = Path(folder)
    (folder / "train" / "train").mkdir(parents=True, exist_ok=True)
    (folder / "train" / "params.json").write_text(json.dumps(params(offsets)))
    (folder / "train" / "train" / "training.json").write_text(json.dumps({"outcome": {"codes": CODES}}))
    inp = echo_inputs() if echo else lane_inputs(**kw)
    (folder / "lane_model_inputs.json").write_text(json.dumps(inp))
    (folder / "command.log").write_text(ECHO_LOG if echo else LANE_LOG)
    return folder
