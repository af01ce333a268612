# ==============================================================================
# test_stateye.py  known answers of the statistical eye
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import lane_model as LM     # noqa: E402
from model import stateye as SE        # noqa: E402
from model.stated import stated_params  # noqa: E402

UI = SE.UI
A = 1.0


def triangle(span=0.55 * UI + 80e-12, sign=1.0):
    """A triangular pulse of peak A, one UI each side; the bits before and after it."""
    t = np.arange(-span, span + 0.5e-12, 1e-12)
    tri = lambda x: sign * A * np.clip(1 - np.abs(x) / UI, 0, None)   # noqa: E731
    return t, np.stack([tri(t), tri(t - UI), tri(t + UI)], axis=1)


def test_clean_pulse_opens_where_the_level_says():
    t, cur = triangle()
    e = SE.stat_eye(t, cur, 0, 0.0, 0.6 * A, 0.0, rj_s=0.0, noise_v=0.0, dv=0.1e-3)
    assert e["width_ui"] == pytest.approx(0.8, abs=0.006)            # |x| < 0.4 UI: ones above 0.6 A
    e = SE.stat_eye(t, cur, 0, 0.0, 0.3 * A, 0.0, rj_s=0.0, noise_v=0.0, dv=0.1e-3)
    assert e["width_ui"] == pytest.approx(0.6, abs=0.006)            # |x| < 0.3 UI: zeros below 0.3 A


def test_jitter_narrows_the_eye_by_its_gaussian_tail():
    t, cur = triangle()
    e4 = SE.stat_eye(t, cur, 0, 0.0, 0.6 * A, 0.0, rj_s=4e-12, noise_v=0.0, dv=0.1e-3)
    # a 1 fails when the next bit is 0 and the instant moves past 0.4 UI: 0.25 Q(z) = 1e-12, z = 6.835
    assert e4["width_ui"] == pytest.approx(0.8 - 2 * 6.835 * 4e-12 / UI, abs=0.006)
    e8 = SE.stat_eye(t, cur, 0, 0.0, 0.6 * A, 0.0, rj_s=8e-12, noise_v=0.0, dv=0.4e-3)
    assert e8["width_ui"] < e4["width_ui"] - 0.1


def test_noise_closes_the_height_by_its_gaussian_tail():
    t, cur = triangle()
    e = SE.stat_eye(t, cur, 0, 0.0, 0.5 * A, 0.0, rj_s=0.0, noise_v=3e-3)
    # at the centre every 1 is A and every 0 is 0: 0.5 Q(z) = 1e-12, z = 6.934
    assert e["height_v"] == pytest.approx(A - 2 * 6.934 * 3e-3, abs=1e-3)
    assert e["ber_at_instant"] < 1e-13                                # the densities' numerical floor


def test_a_pulse_of_the_wrong_sign_is_a_closed_eye():
    t, cur = triangle(sign=-1.0)
    e = SE.stat_eye(t, cur, 0, 0.5, 0.25, 0.0, rj_s=0.0, noise_v=3e-3)
    assert e["width_ui"] == 0.0 and e["height_v"] < 0 and e["ber_at_instant"] > 0.4


def test_the_bathtub_is_lowest_at_the_centre_and_rises_at_both_edges():
    t, cur = triangle(UI + 60e-12)
    e = SE.stat_eye(t, cur, 0, 0.0, 0.5 * A, 0.0)
    ber, tt = e["ber"], e["t"]
    assert abs(tt[np.argmin(ber)]) < 0.2 * UI
    assert ber[np.argmin(np.abs(tt + 0.5 * UI))] > 1e-6 and ber[np.argmin(np.abs(tt - 0.5 * UI))] > 1e-6


def test_garbled_input_raises():
    t, cur = triangle()
    bad_t = t.copy()
    bad_t[5] += 0.3e-12
    nan_cur = cur.copy()
    nan_cur[3, 1] = np.nan
    for args in ((bad_t, cur, 0, 0.0, 0.5, 0.0), (t, nan_cur, 0, 0.0, 0.5, 0.0), (t, cur, 3, 0.0, 0.5, 0.0),
                 (t, cur, 0, 0.0, 5.0, 0.0), (t, cur, 0, 0.0, 0.5, 2e-9), (t, cur[:, 0], 0, 0.0, 0.5, 0.0)):
        with pytest.raises(SE.EyeError):
            SE.stat_eye(*args)


def test_the_stated_typical_model_has_an_open_eye_and_says_what_it_assumes():
    m = LM.LaneModel(stated_params("typical"), noise_v=0.0)
    o = m.optimum()
    c = {k: o[k] for k in ("pu", "pd", "trim", "ref", "delay")}
    r = SE.model_eye(m, c)
    assert 0.5 < r["width_ui"] < 1.0 and 0.05 < r["height_v"] < 0.25
    assert r["rj_s"] == 4e-12 and r["noise_v"] == 3e-3 and r["ber"] == 1e-12 and "independent" in r["assumes"]
    # a delay code that samples on the crossing closes it

    def opening(d):
        ones, zeros = m.levels(dict(c, delay=d))
        return min(a.min() - b.max() for a, b in zip(ones, zeros))

    worst = min(range(16), key=opening)
    k = r["worst_slicer"]
    assert SE.model_eye(m, dict(c, delay=worst), tx_phase_s=r["tx_phase_s"], slicers=[k])["width_ui"] == 0.0


def test_the_bathtub_plot_is_written(tmp_path):
    from model import plots
    t, cur = triangle(UI + 60e-12)
    e = SE.stat_eye(t, cur, 0, 0.0, 0.5 * A, 0.0)
    eye = dict(slicers={0: e}, ber=1e-12, rj_s=4e-12, noise_v=3e-3, width_ui=e["width_ui"])
    plots.bathtub(eye, tmp_path / "b.png", "triangle pulse (tests)")
    assert (tmp_path / "b.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# ------------------------------------------------------------------------------
# four own steps: patterns enumerated with the far bit at each own edge
# ------------------------------------------------------------------------------
def test_a_group_of_linear_bits_gives_the_cursors_density():
    t, cur = triangle()
    p0, p1, v = SE.densities(cur, 0, 0.0, noise_v=3e-3)
    pat = np.array([[b0, b1, b2] for b0 in (0, 1) for b1 in (0, 1) for b2 in (0, 1)])
    vals = cur @ pat.T                                                # all three bits enumerated
    q0, q1, w = SE.densities(np.zeros((t.size, 1)), None, 0.0, noise_v=3e-3, group=(vals, pat[:, 0]),
                             grid=(v[0], v.size))
    assert np.max(np.abs(q0 - p0)) < 0.01 * p0.max() and np.max(np.abs(q1 - p1)) < 0.01 * p1.max()
    with pytest.raises(SE.EyeError):                                  # a group with one decided bit only
        SE.densities(np.zeros((t.size, 1)), None, 0.0, group=(vals[:, :4], pat[:4, 0]))


@pytest.mark.parametrize("bumps, loss_mv", [(dict(rise_lo=-20.0, fall_lo=-20.0, rise_hi=20.0, fall_hi=20.0), 0.0),
                                            (dict(rise_lo=20.0, fall_lo=20.0, rise_hi=-20.0, fall_hi=-20.0), 40.0),
                                            (dict(rise_lo=20.0, fall_lo=-20.0, rise_hi=20.0, fall_hi=-20.0), 40.0)])
def test_own_glitches_close_the_eye_by_the_far_level_at_their_edge(bumps, loss_mv):
    """Own bumps on the instant, the far bit at the own edge the decided bit: a bump that moves a
    1 up or a 0 down costs nothing, one that moves them towards the level costs its size (the
    mirrored rise of the one-step model costs it too)."""
    sys.path.insert(0, str(ROOT / "tests"))
    from test_lane_model import exact, ideal, codes
    m = LM.LaneModel(exact(ideal(**bumps)), noise_v=0.0)
    c = codes(ref=[25] * 4)                                           # 0.75 V, mid-eye
    assert m.steps.far_lag(100e-12, 0.0) == 0
    e = SE.model_eye(m, c, tx_phase_s=100e-12, rj_s=0.0, noise_v=0.0, slicers=[0])
    tiny = dict(rise_lo=0.01, fall_lo=-0.01, rise_hi=0.01, fall_hi=-0.01)
    clean = SE.model_eye(LM.LaneModel(exact(ideal(**tiny)), noise_v=0.0), c,
                         tx_phase_s=100e-12, rj_s=0.0, noise_v=0.0, slicers=[0])
    assert (clean["height_v"] - e["height_v"]) * 1e3 == pytest.approx(loss_mv, abs=1.0)
