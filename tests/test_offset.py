# ==============================================================================
# test_offset.py  the offset bench's search, threshold and readers
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import offset as O  # noqa: E402

LSB = 6.67e-3
VDD = 1.2


def comparator(level, offsets, ref0=0.54, lsb=LSB):
    """Ones in 8 decisions of ideal slicers with input offsets, sum held at level."""
    def decide(codes):
        return [8 * int(level - os > ref0 + c * lsb) for c, os in zip(codes, offsets)]
    return decide


def trip(level, os, ref0=0.54, lsb=LSB):
    """The code whose reference lies just below level - os."""
    return (level - os - ref0) / lsb


# ------------------------------------------------------------------------------
# sign-sign search
# ------------------------------------------------------------------------------
def test_search_ends_within_one_code_of_the_trip():
    for level in (0.6012, 0.7401, 0.8733):
        codes, steps = O.sign_sign(comparator(level, [0, 0, 0, 0]))
        for c in codes:
            assert abs(c - trip(level, 0)) <= 1.0
        assert steps < O.MAX_STEPS


def test_offsets_of_opposite_sign_move_the_result_opposite_ways():
    x = 3 * LSB
    codes, _ = O.sign_sign(comparator(0.7401, [+x, -x, 0, 0]))
    assert codes[0] < codes[2] < codes[1]
    assert codes[2] - codes[0] in (2, 3, 4)
    assert codes[1] - codes[2] in (2, 3, 4)


def test_search_starts_at_32_and_stops_after_six_reversals():
    seen = []

    def decide(codes):
        seen.append(codes[0])
        return [8 * int(codes[0] < 35)] * 4
    codes, steps = O.sign_sign(decide)
    assert seen[0] == 32
    # 32 -> 35 in 3 steps; reversals seen at 35, 34, 35, 34, 35, 34: it stops at 34
    assert steps == 3 + 6
    assert codes == [34] * 4
    assert seen[-6:] == [35, 34, 35, 34, 35, 34]


def test_majority_of_eight_and_hold_on_a_tie():
    counts = iter([[5, 3, 4, 8]] + [[8, 0, 8, 0], [0, 8, 0, 8]] * 20)
    trace = []

    def decide(codes):
        trace.append(list(codes))
        return next(counts)
    O.sign_sign(decide)
    assert trace[1] == [33, 31, 32, 33]


def test_search_that_runs_out_of_codes_fails():
    with pytest.raises(O.OffsetError):
        O.sign_sign(comparator(2.0, [0, 0, 0, 0]))          # past code 63
    with pytest.raises(O.OffsetError):
        O.sign_sign(comparator(0.3, [0, 0, 0, 0]))          # past code 0


def test_search_that_never_stops_fails():
    with pytest.raises(O.OffsetError):
        O.sign_sign(lambda codes: [4, 4, 4, 4])             # holds for ever


def test_garbled_counts_fail():
    for bad in ([8, 8, 8], [8, 8, 8, 9], [8, 8, 8, -1], [8, 8, 8, 2.5]):
        with pytest.raises(O.OffsetError):
            O.sign_sign(lambda codes, bad=bad: bad)


def test_centre_code_rounds_as_the_logic():
    assert O.centre_code(49, 9) == 29
    assert O.centre_code(50, 9) == 30
    assert O.centre_code(9, 50) == 30
    assert O.centre_code(48, 9) == 29


# ------------------------------------------------------------------------------
# threshold
# ------------------------------------------------------------------------------
def test_threshold_of_a_known_scan():
    x = 0.700 + 0.0005 * np.arange(60)
    d = (x > 0.7123).astype(int)
    assert O.threshold(x, d) == pytest.approx(0.7123, abs=0.00025)


def test_threshold_outvotes_a_near_contrary_decision_and_rejects_a_far_one():
    x = 0.700 + 0.0005 * np.arange(60)
    d = (x > 0.7123).astype(int)
    d[np.argmin(np.abs(x - 0.7138))] = 0                    # 1.5 mV above
    assert O.threshold(x, d) == pytest.approx(0.7123, abs=0.00025)
    d[np.argmin(np.abs(x - 0.7183))] = 0                    # 6 mV above
    with pytest.raises(O.OffsetError):
        O.threshold(x, d)


def test_threshold_rejects_a_falling_or_uncrossed_scan():
    x = 0.700 + 0.0005 * np.arange(60)
    with pytest.raises(O.OffsetError):
        O.threshold(x, (x < 0.7123).astype(int))            # swapped sense
    with pytest.raises(O.OffsetError):
        O.threshold(x, np.zeros(60, int))
    with pytest.raises(O.OffsetError):
        O.threshold(x, np.ones(60, int))


def test_threshold_rejects_garbled_input():
    x = 0.700 + 0.0005 * np.arange(10)
    d = (x > 0.702).astype(int)
    with pytest.raises(O.OffsetError):
        O.threshold(x[::-1], d)                              # not rising
    with pytest.raises(O.OffsetError):
        O.threshold(np.where(np.arange(10) == 3, np.nan, x), d)
    with pytest.raises(O.OffsetError):
        O.threshold(x, d[:-1])
    with pytest.raises(O.OffsetError):
        O.threshold(x, np.where(d == 1, 2, 0))
    with pytest.raises(O.OffsetError):
        O.threshold(x, [0, 1, 0, 1, 0, 1, 0, 1, 0, 1], spread=1e-3)    # no single threshold
    x = 0.700 + 0.0005 * np.arange(24)
    with pytest.raises(O.OffsetError):
        O.threshold(x, [0, 1] * 12)                          # alternating over 12 mV


def test_worst_in_both_orders():
    assert O.worst([3.0, -5.0, 1.0]) == (-5.0, 1)
    assert O.worst([-5.0, 3.0, 1.0]) == (-5.0, 0)
    assert O.worst([1.0, 4.0, -2.0]) == (4.0, 1)
    with pytest.raises(O.OffsetError):
        O.worst([])
    with pytest.raises(O.OffsetError):
        O.worst([1.0, np.nan])


# ------------------------------------------------------------------------------
# scans of the sum level
# ------------------------------------------------------------------------------
def slicers(true, band=0.0, flip=None):
    """probe() of slicers with thresholds true, each decision's edge moved by
    +-band/2 after a 0 / a 1 (the kick its last decision left); counts the scans."""
    calls = []

    def probe(levels):
        calls.append(levels)
        dec, prev = [], []
        for k, (row, t) in enumerate(zip(levels, true)):
            p, d_row, p_row = 0, [], []
            for x in row:
                d = int(x > t + (band / 2 if p else -band / 2))
                if flip and flip(k, x, t):
                    d = 1 - d
                d_row.append(d)
                p_row.append(p)
                p = d
            dec.append(d_row)
            prev.append(p_row)
        return dec, prev
    return probe, calls


def test_scan_finds_each_slicer_to_the_resolution():
    true = [0.7000, 0.7123, 0.6910, 0.7301]
    probe, calls = slicers(true)
    got, mem, scans = O.scan_thresholds(probe, [0.705] * 4, 36e-3, 6, 3e-3)
    for g, t, m in zip(got, true, mem):
        assert g == pytest.approx(t, abs=1.5e-3)
        assert abs(m) <= 3e-3
    assert scans == len(calls) <= 4


def test_scan_finds_the_centre_and_width_of_an_alternating_band():
    true = [0.7000, 0.7123, 0.6910, 0.7301]
    probe, _ = slicers(true, band=4e-3)
    got, mem, _ = O.scan_thresholds(probe, [0.705] * 4, 36e-3, 6, 1e-3)
    for g, t, m in zip(got, true, mem):
        assert g == pytest.approx(t, abs=0.5e-3)
        assert m == pytest.approx(4e-3, abs=1e-3)


def test_scan_finds_the_centre_of_a_hysteresis_band():
    true = [0.7000, 0.7123, 0.6910, 0.7301]
    probe, _ = slicers(true, band=-3e-3)
    got, mem, _ = O.scan_thresholds(probe, [0.705] * 4, 36e-3, 6, 1e-3)
    for g, t, m in zip(got, true, mem):
        assert g == pytest.approx(t, abs=0.5e-3)
        assert m == pytest.approx(-3e-3, abs=1e-3)


def test_scan_moves_on_when_a_slicer_does_not_cross_either_way():
    true = [0.760, 0.650, 0.705, 0.705]                     # above, below and inside the first span
    probe, calls = slicers(true)
    got, _, _ = O.scan_thresholds(probe, [0.705] * 4, 36e-3, 7, 1e-3)
    for g, t in zip(got, true):
        assert g == pytest.approx(t, abs=0.5e-3)
    assert max(calls[1][0]) > 0.723 and min(calls[1][1]) < 0.687


def test_scan_that_never_brackets_fails():
    probe, _ = slicers([5.0, 0.7, 0.7, 0.7])
    with pytest.raises(O.OffsetError):
        O.scan_thresholds(probe, [0.705] * 4, 36e-3, 7, 1e-3)


def test_scan_rejects_garbled_decisions():
    for bad in (lambda lv: ([[0] * 7] * 3, [[0] * 7] * 3),
                lambda lv: ([[0] * 6] * 4, [[0] * 6] * 4),
                lambda lv: ([[2] * 7] * 4, [[0] * 7] * 4),
                lambda lv: ([[0] * 7] * 4, [[0] * 6] * 4)):
        with pytest.raises(O.OffsetError):
            O.scan_thresholds(bad, [0.705] * 4, 36e-3, 7, 1e-3)


def test_scan_outvotes_one_contrary_decision_near_the_threshold():
    true = [0.7000, 0.7123, 0.6910, 0.7301]
    hits = []

    def flip(k, x, t):
        if k == 1 and 0 < x - t < 1.5e-3 and not hits:
            hits.append(x)
            return True
        return False
    probe, _ = slicers(true, flip=flip)
    got, _, _ = O.scan_thresholds(probe, [0.705] * 4, 36e-3, 7, 1e-3)
    assert hits
    assert got[1] == pytest.approx(true[1], abs=2e-3)
    for g, t in zip(got[:1] + got[2:], true[:1] + true[2:]):
        assert g == pytest.approx(t, abs=0.5e-3)


# ------------------------------------------------------------------------------
# decision function and the search on it
# ------------------------------------------------------------------------------
VREF = [[0.54 + c * LSB + 0.3e-3 * k for c in range(64)] for k in range(4)]


def model_trips(os, level):
    """Trip codes of slicers with input offsets os at level, from the VREF table."""
    targets = [level - o for o in os]
    ops = []

    def refs(codes):
        ops.append(list(codes))
        return [VREF[k][c] for k, c in enumerate(codes)]
    return O.trip_codes(refs, targets, [32] * 4, [LSB] * 4), ops


def test_trip_codes_find_the_lowest_code_at_or_above_each_target():
    trips, ops = model_trips([0, 10e-3, -10e-3, 0], 0.7401)
    for k, t in enumerate(trips):
        target = 0.7401 - [0, 10e-3, -10e-3, 0][k]
        assert VREF[k][t] >= target > VREF[k][t - 1]
    assert trips[1] < trips[0] < trips[2]
    assert len(ops) <= 4


def test_trip_codes_at_the_ends_of_the_range():
    def refs(codes):
        return [VREF[k][c] for k, c in enumerate(codes)]
    assert O.trip_codes(refs, [0.3, 2.0, 0.3, 2.0], [5, 60, 1, 62], [LSB] * 4) == [0, 64, 0, 64]


def test_trip_codes_reject_a_falling_or_garbled_reference():
    with pytest.raises(O.OffsetError):
        O.trip_codes(lambda codes: [1.0 - 0.01 * c for c in codes], [0.7] * 4, [32] * 4, [LSB] * 4)
    with pytest.raises(O.OffsetError):
        O.trip_codes(lambda codes: [0.7, 0.7, 0.7], [0.7] * 4, [32] * 4, [LSB] * 4)
    with pytest.raises(O.OffsetError):
        O.trip_codes(lambda codes: [np.nan] * 4, [0.7] * 4, [32] * 4, [LSB] * 4)


def test_search_on_trip_codes_ends_within_one_code_of_the_trip():
    os = [0, 10e-3, -10e-3, 0]
    trips, _ = model_trips(os, 0.7401)
    codes, _ = O.sign_sign(O.decide_trips(trips))
    for k in range(4):
        assert abs(codes[k] - trip(0.7401, os[k])) <= 1.0
    assert codes[1] < codes[0] < codes[2]


def test_centre_of_searches_on_trip_codes_cancels_the_offset():
    os = [12e-3, -9e-3, 3e-3, 0]
    hi, _ = O.sign_sign(O.decide_trips(model_trips(os, 0.85)[0]))
    lo, _ = O.sign_sign(O.decide_trips(model_trips(os, 0.60)[0]))
    for k in range(4):
        c = O.centre_code(hi[k], lo[k])
        assert abs(VREF[k][c] + os[k] - 0.725) <= LSB


def test_nearest_code():
    v0, v63 = 0.54, 0.54 + 63 * LSB
    assert O.nearest_code(v0, v63, 0.54 + 28.4 * LSB) == 28
    assert O.nearest_code(v0, v63, 0.54 + 28.6 * LSB) == 29
    assert O.nearest_code(v0, v63, 0.0) == 0
    assert O.nearest_code(v0, v63, 2.0) == 63


# ------------------------------------------------------------------------------
# pad source and readers
# ------------------------------------------------------------------------------
def test_pad_pwl_holds_each_level_about_its_slicers_clock():
    lv = [[0.1 * k + 0.01 * n for n in range(3)] for k in range(4)]
    pts = O.pad_pwl(lv)
    t = np.array([p[0] for p in pts])
    v = np.array([p[1] for p in pts])
    assert np.all(np.diff(t) >= 0)
    for k in range(4):
        for n in range(3):
            assert np.interp(O.clock_time(k, n), t, v) == pytest.approx(lv[k][n])
            assert np.interp(O.clock_time(k, n) + O.UI / 2 - 1e-12, t, v) == pytest.approx(lv[k][n])
    with pytest.raises(O.OffsetError):
        O.pad_pwl(lv[:3])
    with pytest.raises(O.OffsetError):
        O.pad_pwl([lv[0][:2]] + lv[1:])


def fake_run(qs, n_dec=3, dt=1e-12, t_ck=O.T_CK + O.T_BUF):
    """Clocks rising at t_ck + k UI + n PERIOD; q of slicer k holds qs[k][n] from its clock n."""
    t = np.arange(0.0, O.t_end(n_dec), dt)
    w = {"time": t, "v(sum)": np.full(t.size, 0.72)}
    for k in range(O.N_SLICERS):
        ph = (t - (t_ck + k * O.UI)) % O.PERIOD
        on = t >= t_ck + k * O.UI - 1e-12
        w[f"v(sck{k})"] = np.where(on & (ph < 2 * O.UI), VDD, 0.0)
        n = np.clip(np.floor((t - (t_ck + k * O.UI)) / O.PERIOD).astype(int), 0, n_dec - 1)
        w[f"v(q{k})"] = np.asarray(qs[k], dtype=float)[n] * VDD
    return w


def test_read_decisions_in_order():
    qs = [[1, 0, 0], [0, 1, 1], [0, 0, 1], [1, 1, 0]]
    assert O.read_decisions(fake_run(qs), VDD, 3) == qs


def test_read_decisions_rejects_missing_undecided_short_and_late_clocks():
    qs = [[1, 0, 0], [0, 1, 1], [0, 0, 1], [1, 1, 0]]
    w = fake_run(qs)
    del w["v(q2)"]
    with pytest.raises(O.OffsetError):
        O.read_decisions(w, VDD, 3)
    with pytest.raises(O.OffsetError):
        O.read_decisions(fake_run([[1, 0, 0], [0, 0.5, 1], [0, 0, 1], [1, 1, 0]]), VDD, 3)
    with pytest.raises(O.OffsetError):
        O.read_decisions(fake_run(qs), VDD, 4)                # a run cut short
    with pytest.raises(O.OffsetError):
        O.read_decisions(fake_run(qs, t_ck=O.T_CK + O.T_BUF + O.UI / 2), VDD, 3)


def test_read_op(tmp_path):
    f = tmp_path / "op.dat"
    f.write_text(" v(sum)  v(padxc)\n 7.1e-01  5.0e-01\n")
    assert O.read_op(f) == {"v(sum)": pytest.approx(0.71), "v(padxc)": pytest.approx(0.5)}
    f.write_text(" v(sum)  v(padxc)\n 7.1e-01\n")
    with pytest.raises(O.OffsetError):
        O.read_op(f)
    f.write_text(" v(sum)\n nan?\n")
    with pytest.raises(O.OffsetError):
        O.read_op(f)
    f.write_text(" v(sum)\n nan\n")
    with pytest.raises(O.OffsetError):
        O.read_op(f)
    with pytest.raises(O.OffsetError):
        O.read_op(tmp_path / "none.dat")


def test_codes_missing_or_garbled_fail(tmp_path):
    with pytest.raises(O.OffsetError):
        O.load_codes("tt_1v20_25c", tmp_path / "none.toml")
    bad = tmp_path / "bad.toml"
    bad.write_text("[tt_1v20_25c]\npu = 21\npd = 23\n")
    with pytest.raises(O.OffsetError):
        O.load_codes("tt_1v20_25c", bad)
    bad.write_text("[tt_1v20_25c\npu = 21")
    with pytest.raises(O.OffsetError):
        O.load_codes("tt_1v20_25c", bad)
    good = tmp_path / "good.toml"
    good.write_text("[tt_1v20_25c]\npu = 21\npd = 23\ntrim = 16\n")
    assert O.load_codes("tt_1v20_25c", good)[0]["pu"] == 21
