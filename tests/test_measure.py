"""Short tests of the lane's measurements: known answers, swapped edges and signs, bad inputs."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure as M  # noqa: E402

UI = M.UI


def nrz(bits, amp, mid, rise, dt=1e-12, t0=0.0):
    """A rail-to-rail-style NRZ wave with linear edges of the given 0-100% rise time."""
    t = np.arange(t0, t0 + len(bits) * UI, dt)
    v = np.full(t.shape, mid - amp)
    levels = mid + amp * (2 * np.asarray(bits) - 1)
    prev = levels[0]
    for n, lv in enumerate(levels):
        a = t0 + n * UI
        seg = (t >= a) & (t < a + UI)
        frac = np.clip((t[seg] - a) / rise, 0, 1) if rise > 0 else np.ones(seg.sum())
        v[seg] = prev + (lv - prev) * frac
        prev = lv
    return t, v


# --- PRBS7 ---------------------------------------------------------------------------------

def test_prbs7_period_and_balance():
    b = M.prbs7(254)
    assert np.array_equal(b[:127], b[127:])
    assert b[:127].sum() == 64
    # no shorter period
    for p in (1, 7, 63):
        assert not np.array_equal(b[:127 - p], b[p:127])


def test_prbs7_zero_seed_fails():
    with pytest.raises(M.MeasureError):
        M.prbs7(10, seed=0)


# --- checker ---------------------------------------------------------------------------------

def test_checker_finds_latency_and_counts_errors():
    tx = M.prbs7(300, seed=0x55)
    rx = tx[5:205].copy()
    rx[[20, 50, 90]] ^= 1
    err, n, lat = M.align_and_count(rx, tx, np.ones(tx.size, bool), max_shift=60)
    assert (err, n, lat) == (3, 200, 5)


def test_checker_inverted_stream_is_all_wrong():
    tx = M.prbs7(300)
    rx = 1 - tx[7:207]
    err, n, _ = M.align_and_count(rx, tx, np.ones(tx.size, bool), max_shift=20)
    assert err > 0.4 * n


def test_checker_compare_mask_and_skip():
    tx = np.concatenate([np.ones(20, int), np.zeros(20, int), M.prbs7(150)])
    mask = np.zeros(tx.size, bool)
    mask[40:] = True
    rx = tx[3:183].copy()
    rx[0] ^= 1          # an error in a skipped start-up bit is not counted
    err, n, lat = M.align_and_count(rx, tx, mask, rx_skip=2, max_shift=40)
    assert lat == 3 and err == 0 and n == 180 - 37


def test_checker_empty_or_garbled_input_fails():
    tx = M.prbs7(100)
    with pytest.raises(M.MeasureError):
        M.align_and_count(np.array([], int), tx, np.ones(100, bool))
    with pytest.raises(M.MeasureError):
        M.align_and_count(np.array([0, 2, 1]), tx, np.ones(100, bool))
    with pytest.raises(M.MeasureError):
        M.align_and_count(tx, tx, np.ones(50, bool))


def test_fewer_bits_both_orders():
    assert M.fewer_bits(130, 200) == 130
    assert M.fewer_bits(200, 130) == 130


def test_far_subtraction_recovers_near_signal():
    t = np.linspace(0, 10e-9, 1001)
    own = 0.3 * np.sign(np.sin(2e9 * t))
    near = 0.2 * np.cos(3e9 * t)
    out = M.subtract_own(own + near, own)
    assert np.allclose(out, near)
    with pytest.raises(M.MeasureError):
        M.subtract_own(own, own[:-1])


def test_eye_centre_phase_known():
    bits = M.prbs7(127)
    t, v = nrz(bits, 0.2, 0.0, 40e-12, t0=0.0)
    # edges at n*UI + 20 ps (mid-edge): the centre lies half a UI later
    ph = M.eye_centre_phase(t, v, 0.0, UI, 0, t[-1])
    assert abs(ph - (20e-12 + UI / 2)) < 3e-12
    # shifting the wave by 100 ps moves the centre by the same amount (sign check)
    ph2 = M.eye_centre_phase(t + 100e-12, v, 0.0, UI, 0, t[-1] + 1e-10)
    assert abs(((ph2 - ph) % UI) - 100e-12) < 3e-12


def test_eye_centre_phase_needs_toggles():
    t = np.linspace(0, 10e-9, 100)
    with pytest.raises(M.MeasureError):
        M.eye_centre_phase(t, np.zeros_like(t), 0.0, UI, 0, 10e-9)


# --- eye ----------------------------------------------------------------------------------------

def _eye_case(amp, rise):
    bits = M.prbs7(127)
    t, v = nrz(bits, amp, 0.75, rise)
    # sample at the middle of each UI (after the first few)
    ts = (np.arange(3, 120) + 0.5) * UI
    lab = bits[3:120]
    return M.eye(t, v, ts, lab)


def test_eye_known_height_and_width():
    e = _eye_case(0.15, 100e-12)
    assert abs(e["height"] - 0.300) < 2e-3          # a factor of 2 in amplitude would be 0.15 or 0.6
    # linear edges 100 ps from level to level cross the middle 50 ps in: open from 50 ps to UI+50 ps
    # around the centre (208 ps): offsets -158..+258 ps -> but clipped by the next edge at +50 ps after UI
    assert abs(e["width_ui"] - 1.0) < 0.01
    e2 = _eye_case(0.15, 300e-12)
    assert abs(e2["width_ui"] - 1.0) < 0.01       # crossing still at the same point each UI
    assert abs(e2["level"] - 0.75) < 2e-3


def test_eye_width_shrinks_with_jittered_edges():
    bits = M.prbs7(127)
    t, v = nrz(bits, 0.15, 0.75, 50e-12)
    t2, v2 = nrz(bits, 0.15, 0.75, 50e-12, t0=80e-12)
    # half the UIs come 80 ps late: the crossing spreads by 80 ps, width drops by 80 ps
    tt = t
    vv = np.where((np.floor(t / UI) % 2) == 0, v, np.interp(t, t2, v2))
    ts = (np.arange(3, 120) + 0.5) * UI + 40e-12
    e = M.eye(tt, vv, ts, bits[3:120])
    assert 0.70 < e["width_ui"] < 0.90


def test_eye_inverted_labels_closed():
    bits = M.prbs7(127)
    t, v = nrz(bits, 0.15, 0.75, 50e-12)
    ts = (np.arange(3, 120) + 0.5) * UI
    e = M.eye(t, v, ts, 1 - bits[3:120])
    assert e["height"] < 0 and e["width_ui"] == 0.0


def test_label_samples_finds_latency():
    bits = M.prbs7(127)
    t, v = nrz(bits, 0.15, 0.75, 50e-12)
    t = t + 3 * UI                  # the node sees the bits 3 UI after they were sent from t=0
    ts = (np.arange(6, 120) + 0.5) * UI
    lab, lat = M.label_samples(ts, bits, 0.0, range(0, 8), t, v)
    assert lat == 3
    e = M.eye(t, v, ts, lab)
    assert abs(e["height"] - 0.3) < 2e-3


def test_eye_garbled_input_fails():
    t = np.linspace(0, 1e-9, 10)
    with pytest.raises(M.MeasureError):
        M.eye(t, np.full(10, np.nan), np.array([0.5e-9]), np.array([1]))
    with pytest.raises(M.MeasureError):
        M.eye(t, np.zeros(10), np.array([0.5e-9, 0.6e-9]), np.array([1]))


# --- echo ------------------------------------------------------------------------------------------

def test_echo_residue_known_and_worst_in_both_orders():
    t = np.linspace(0, 40e-9, 40001)
    glitch_hi = 0.010 * np.sin(2 * np.pi * t / (3 * UI))
    glitch_lo = 0.020 * np.sin(2 * np.pi * t / (3 * UI))
    v = np.where(t < 20e-9, 0.9 + glitch_hi, 0.6 + glitch_lo)
    ts = np.arange(0.1e-9, 40e-9, UI / 7)
    worst, per = M.echo_residue(t, v, ts, [(0, 19.9e-9), (20.1e-9, 40e-9)])
    assert abs(per[0] - 0.010) < 5e-4 and abs(per[1] - 0.020) < 5e-4
    assert abs(worst - 0.020) < 5e-4
    v2 = np.where(t < 20e-9, 0.9 + glitch_lo, 0.6 + glitch_hi)
    worst2, _ = M.echo_residue(t, v2, ts, [(0, 19.9e-9), (20.1e-9, 40e-9)])
    assert abs(worst2 - 0.020) < 5e-4


def test_echo_window_without_samples_fails():
    t = np.linspace(0, 10e-9, 100)
    with pytest.raises(M.MeasureError):
        M.echo_residue(t, np.zeros_like(t), np.array([1e-9]), [(0, 5e-9)])


# --- energy ----------------------------------------------------------------------------------------

def test_energy_known_answer():
    t = np.linspace(0, 100e-9, 1001)
    i = np.full_like(t, -10e-3)            # 10 mA delivered at 1.2 V: 12 mW
    e = M.energy_per_bit(t, i, 1.2, 10e-9, 90e-9)
    assert abs(e - 12e-3 / 4.8e9) < 1e-16   # 2.5 pJ/bit


def test_energy_sign_and_window_errors():
    t = np.linspace(0, 100e-9, 1001)
    with pytest.raises(M.MeasureError):
        M.energy_per_bit(t, np.full_like(t, 10e-3), 1.2, 10e-9, 90e-9)
    with pytest.raises(M.MeasureError):
        M.energy_per_bit(t, np.full_like(t, -10e-3), 1.2, 10e-9, 200e-9)


def test_sampling_outside_run_fails():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(M.MeasureError):
        M.sample(t, t, [2e-9])


# --- slicer sampling instant ----------------------------------------------------------------------

def test_flip_instant_known_and_order_free():
    t = np.arange(-100e-12, 200e-12, 20e-12)
    d = (t < 55e-12).astype(int)              # instant between 40 and 60 ps
    assert abs(M.flip_instant(t, d) - 50e-12) < 1e-15
    assert abs(M.flip_instant(t[::-1], d[::-1]) - 50e-12) < 1e-15


def test_flip_instant_rejects_swapped_or_unbracketed_scans():
    t = np.arange(0, 10) * 1e-11
    with pytest.raises(M.MeasureError):
        M.flip_instant(t, (t > 4e-11).astype(int))      # swapped sense: 0 first
    with pytest.raises(M.MeasureError):
        M.flip_instant(t, np.ones(10, int))              # never flips
    with pytest.raises(M.MeasureError):
        M.flip_instant(t, np.array([1, 1, 0, 1, 0, 0, 0, 0, 0, 0]))
    with pytest.raises(M.MeasureError):
        M.flip_instant(t, np.array([1, 2, 0, 0, 0, 0, 0, 0, 0, 0]))


def test_checker_small_overlap_cannot_hide_errors():
    # A stream that is wrong everywhere except where a short overlap would compare it.
    tx = np.concatenate([np.ones(40, int), np.zeros(20, int), M.prbs7(140)])
    mask = np.zeros(tx.size, bool)
    mask[60:] = True
    rx = 1 - tx[20:180]                      # every PRBS bit inverted
    err, n, _ = M.align_and_count(rx, tx, mask, max_shift=tx.size)
    assert n > 70 and err > 0.3 * n
