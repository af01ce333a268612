# ==============================================================================
# test_lane_bench.py  quick tests of the logic bench's detector, tracking checks and latency
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "tb")]

import lane_bench as LB                         # noqa: E402
import test_lane_logic as T                     # noqa: E402
from model.lane_model import LaneModel, ModelError   # noqa: E402
from model.stated import stated_params          # noqa: E402


def text(m):
    return LB.bits16(m)


# ------------------------------------------------------------------------------
# table, crossing and const: known maps, code 0 first
# ------------------------------------------------------------------------------
def test_table_map_keeps_the_bit_order():
    one_low = [1] + [0] * 15
    assert LB.PhaseDetector(table=one_low).map() == 0x0001
    assert LB.PhaseDetector(table=one_low[::-1]).map() == 0x8000     # not 0x0001: order reversed
    ph = LB.PhaseDetector(table=[int(c) for c in "0000000111000000"])
    assert [ph.at(c) for c in range(16)] == [0] * 7 + [1] * 3 + [0] * 6
    assert text(ph.map()) == "0000000111000000"


def test_crossing_reads_early_below_x_both_polarities():
    assert text(LB.PhaseDetector(x=7.4).map()) == "1111111100000000"
    assert text(LB.PhaseDetector(x=7.4, early=0).map()) == "0000000011111111"
    assert text(LB.PhaseDetector(x=7.0).map()) == "1111111000000000"    # at x: late
    assert text(LB.PhaseDetector(x=-0.5).map()) == "0" * 16
    assert text(LB.PhaseDetector(const=1).map()) == "1" * 16
    assert LB.PhaseDetector(const=0).map() == 0


def test_crossing_reads_in_training_too():
    ph = LB.PhaseDetector(x=7.4)
    assert (ph.value(3, 0, False), ph.value(9, 1, False)) == (1, 0)
    assert ph.w0 is None


def test_drift_counts_from_the_first_word_with_cal_done():
    ph = LB.PhaseDetector(x=5.4, drift=5.0, start=400, span=3000)
    ph.log = []
    ph.value(5, 100, False)
    ph.value(5, 200, True)
    assert ph.w0 == 200 and ph.log == [(200, 5, 5.4)]
    assert ph.x_at(200 + 400) == pytest.approx(5.4)
    assert ph.x_at(200 + 400 + 1500) == pytest.approx(7.9)              # half the span: half the drift
    assert ph.x_at(200 + 400 + 6000) == pytest.approx(10.4)             # held at the end
    ph.value(5, 5000, False)                                            # a later start keeps the anchor
    ph.value(5, 5001, True)
    assert ph.w0 == 200
    assert text(ph.map(200 + 400 + 3000)) == "1111111111100000"
    assert text(ph.map()) == "1111110000000000"                         # the start: x = 5.4
    down = LB.PhaseDetector(x=10.4, drift=-5.0, start=0, span=100)
    down.value(10, 0, True)
    assert down.x_at(50) == pytest.approx(7.9)


def test_model_detector_is_the_parameter_sets_map():
    for kind, want in (("slow", "1111000000111111"), ("typical", "0000000001111111"),
                       ("fast", "1111111111110000")):
        p = stated_params(kind)
        assert "".join(map(str, p["ph_map"])) == want
        assert text(LB.model_detector(LaneModel(p)).map()) == want
    assert LB.model_detector(LB.BandComparator()).map() == 0


@pytest.mark.parametrize("kw", [dict(), dict(x=7.4, const=1), dict(x=7.4, table=[0] * 16),
                                dict(table=[0] * 15), dict(table=[0] * 15 + [2]), dict(table=[True] + [0] * 15),
                                dict(table="0" * 16), dict(x=float("nan")), dict(x="7"), dict(x=7.4, early=2),
                                dict(x=7.4, span=0), dict(const=1, drift=1.0), dict(const=2),
                                dict(x=7.4, drift=float("inf"))])
def test_detector_refuses_garbled_input(kw):
    with pytest.raises(ModelError):
        LB.PhaseDetector(**kw)


def test_detector_refuses_a_code_outside_0_15():
    for ph in (LB.PhaseDetector(x=7.4), LB.PhaseDetector(table=[0] * 16), LB.PhaseDetector(const=0)):
        with pytest.raises(ModelError):
            ph.at(16)
        with pytest.raises(ModelError):
            ph.at(-1)


# ------------------------------------------------------------------------------
# the tracking cases' rows: the distances they are built on
# ------------------------------------------------------------------------------
def pairs(m):
    """Pairs (b, b + 1) whose bits differ in a map given as text, code 0 first."""
    return [b for b in range(15) if m[b] != m[b + 1]]


def distance(b, c0):
    return b - c0 if b >= c0 else c0 - 1 - b


def test_tie_rows_are_ties_then_unequal_both_ways():
    d = [sorted((distance(b, T.TIE_C0), b) for b in pairs(t)) for t, _, _ in T.TIE_ROWS]
    assert all(len(x) == 2 for x in d)
    # rows 0, 1: one pair each side at distance 1, opposite senses, swapped between the rows
    for x in d[:2]:
        assert x[0][0] == x[1][0] == 1 and x[0][1] < T.TIE_C0 < x[1][1]
    assert T.TIE_ROWS[0][0] == "".join("1" if c == "0" else "0" for c in T.TIE_ROWS[1][0])
    # rows 2, 3: the nearer pair above, then below
    assert d[2][0][1] > T.TIE_C0 and d[2][0][0] < d[2][1][0]
    assert d[3][0][1] < T.TIE_C0 and d[3][0][0] < d[3][1][0]
    # the polarity wanted is the map at the pair taken (the lower on a tie)
    for (t, pol, _), x in zip(T.TIE_ROWS, d):
        b = min(b for dist, b in x if dist == x[0][0])
        assert int(t[b]) == pol


def test_far_rows_straddle_the_reach():
    got = sorted((r[3], distance(r[1], r[0]), r[1] > r[0]) for r in T.FAR_ROWS)
    assert got == [(False, 4, False), (False, 4, True), (False, 5, False), (False, 5, True),
                   (True, 3, False), (True, 3, True)]
    for c0, b, early, tracks in T.FAR_ROWS:
        m = text(LB.PhaseDetector(x=b + 0.5, early=early).map())
        assert pairs(m) == [b] and int(m[b]) == early
        if tracks:
            walk = T.FAR_WALKS[(c0, b)]
            assert walk[0] == c0 and sorted(walk[-2:]) == [b, b + 1]


# ------------------------------------------------------------------------------
# the crossing mission follows: lane_seq's nearest_flip
# ------------------------------------------------------------------------------
def m16(t):
    """A map from text, code 0 first."""
    return int(t[::-1], 2)


def test_nearest_pair_reach_both_sides():
    m = m16("1111111100000000")                                        # pair 7/8
    assert [LB.nearest_pair(m, c) for c in (4, 7, 8, 11)] == [7, 7, 7, 7]
    assert LB.nearest_pair(m, 3) is None and LB.nearest_pair(m, 12) is None     # 4 codes off, either side
    assert LB.nearest_pair(0, 8) is None and LB.nearest_pair(0xFFFF, 8) is None


def test_nearest_pair_tie_takes_the_lower_nearer_wins():
    assert LB.nearest_pair(m16("0000000111000000"), 8) == 6            # 6/7 and 9/10, one code each way
    assert LB.nearest_pair(m16("1111111000111111"), 8) == 6
    assert LB.nearest_pair(m16("0000001111000000"), 8) == 9            # 5/6 two codes off, 9/10 one
    assert LB.nearest_pair(m16("0000000111100000"), 8) == 6            # 6/7 one, 10/11 two
    for t, pol, walk in T.TIE_ROWS:
        b = LB.nearest_pair(m16(t), T.TIE_C0)
        assert int(t[b]) == pol and sorted(walk[-2:]) == [b, b + 1]


@pytest.mark.parametrize("m, c", [(-1, 8), (0x10000, 8), ("0101", 8), (True, 8), (0x00FF, 16), (0x00FF, -1),
                                  (0x00FF, 7.0)])
def test_nearest_pair_refuses_garbled_input(m, c):
    with pytest.raises(ModelError):
        LB.nearest_pair(m, c)


# ------------------------------------------------------------------------------
# the delay step's check against the model: a stand-in with a known margin at each code
# ------------------------------------------------------------------------------
class MarginModel:
    """The eye at delay code d: every slicer's ones and zeros margins_mv[d] from its threshold."""

    def __init__(self, margins_mv):
        self.m = margins_mv
        self.p = dict(vref_v=[0.3 + 0.007 * c for c in range(64)])    # 7 mV a reference code

    def levels(self, codes):
        v = 1e-3 * self.m[codes["delay"]]
        return [np.array([0.5 + v, 0.7])] * 4, [np.array([0.5 - v, 0.3])] * 4

    def thresholds(self, codes):
        return [0.5] * 4


FAST_MAP = m16("1111111111110000")                                     # pair 11/12
OPT = dict(margin_mv=100.0)
CODES = dict(pu=8, pd=10, trim=24, ref=[27, 26, 26, 29], delay=8)
TRACK = dict(state="track", pol=1, code=12)
HELD = dict(state="none", pol=0, code=8)


def margins(**at):
    m = [90.0] * 16
    for c, v in at.items():
        m[int(c[1:])] = v
    return MarginModel(m)


def check(model, trk_map=FAST_MAP, status=TRACK, flags=(), mission=(8, 9, 10, 11, 12, 11, 12), shift=7):
    r = LB.tracking_check(model, CODES, OPT, trk_map, FAST_MAP, status, list(flags), list(mission), shift)
    return all(v["ok"] for v in r.values()), r


def test_check_set_map_needs_the_tested_shift_at_both_codes():
    ok, r = check(margins(c11=60.0, c12=55.0))
    assert ok and r["pair"]["value"] == 11 and r["pair_margin_mv"]["value"] == pytest.approx([60.0, 55.0])
    assert r["tested_shift_mv"]["value"] == pytest.approx(49.0)      # 7 codes of 7 mV
    assert check(margins(c11=60.0, c12=49.5))[0]                        # just over the shift
    assert not check(margins(c11=60.0, c12=48.5))[0]                    # b + 1 short
    assert not check(margins(c11=48.5, c12=60.0))[0]                    # b short: both orders
    assert not check(margins(c11=60.0, c12=30.0), shift=7)[0]
    assert check(margins(c11=60.0, c12=30.0), shift=4)[0]               # 28 mV tested: a smaller best score
    assert not check(margins(c11=60.0, c12=30.0), shift=14)[0]          # twice the shift: a factor of 2


def test_shift_mv_reads_the_reference_table_and_refuses_leaving_it():
    m = margins()
    assert LB.shift_mv(m, CODES, 3) == pytest.approx(21.0)
    m.p["vref_v"][26 + 3] += 0.002                                    # one step 2 mV wider: the largest counts
    assert LB.shift_mv(m, CODES, 3) == pytest.approx(23.0)
    with pytest.raises(ModelError):
        LB.shift_mv(m, dict(CODES, ref=[62, 26, 26, 29]), 3)


def test_check_set_map_needs_tracking_and_codes_in_reach():
    good = margins(c11=60.0, c12=55.0)
    assert not check(good, status=dict(TRACK, pol=0))[0]
    assert not check(good, status=HELD)[0]
    assert not check(good, flags=["trk_none"])[0]
    assert not check(good, mission=(8, 9, 10, 11, 12, 13))[0]          # past the pair
    assert not check(good, mission=(8, 7, 8, 9, 10, 11, 12))[0]        # below c0


def test_check_zero_map_needs_the_code_held_with_flag_10():
    shut = margins(c12=-5.0)
    ok, r = check(shut, trk_map=0, status=HELD, flags=["trk_none"], mission=[8])
    assert ok and "pair_margin_mv" not in r
    assert not check(shut, trk_map=0, status=HELD, flags=[], mission=[8])[0]
    assert not check(shut, trk_map=0, status=HELD, flags=["trk_none"], mission=[8, 9])[0]
    assert not check(shut, trk_map=0, status=dict(HELD, code=9), flags=["trk_none"], mission=[8])[0]
    assert not check(shut, trk_map=0, status=TRACK, flags=["trk_none"], mission=[8])[0]


def test_check_refuses_a_map_not_the_scans():
    assert not check(margins(), trk_map=m16("1111111111100000"))[0]    # neither the scan's nor 0
    with pytest.raises(ModelError):
        check(margins(), trk_map=0x10000)
    with pytest.raises(ModelError):
        check(margins(), mission=())
    with pytest.raises(ModelError):
        check(margins(), mission=(8, 16))


def test_shut_pair_nearest_shut_code_toward_c0():
    m = [90.0] * 16
    assert T.shut_pair(MarginModel(m), CODES) is None
    m[10] = -3.0
    assert T.shut_pair(MarginModel(m), CODES) == (9, 10)               # above: s - 1 / s
    m[6] = 0.0
    assert T.shut_pair(MarginModel(m), CODES) == (6, 6)                # tie at one code: the lower, s / s + 1
    m[10], m[6] = 90.0, 1.0
    assert T.shut_pair(MarginModel(m), CODES) is None                  # 1 mV is open
    m[12] = -3.0
    assert T.shut_pair(MarginModel(m), CODES) == (11, 12)              # 3 codes: in reach
    m[12], m[13] = 90.0, -3.0
    assert T.shut_pair(MarginModel(m), CODES) is None                  # 4 codes: not


# ------------------------------------------------------------------------------
# the loop's latency: synchroniser lag, decision windows, moves
# ------------------------------------------------------------------------------
WRITTEN = [0, 0, 1, 1, 1, 0, 1, 0, 0, 1, 1, 0, 0, 0, 1, 0, 1, 1, 0, 1]


def test_sync_lag_finds_the_one_shift():
    for lag in (2, 3, 5):
        seen = [0] * lag + WRITTEN[:-lag]
        assert LB.sync_lag(WRITTEN, seen) == lag


@pytest.mark.parametrize("written, seen", [([1] * 20, [1] * 20), (WRITTEN, [1 - v for v in WRITTEN]),
                                           (WRITTEN, WRITTEN[:-1]), (WRITTEN[:5], WRITTEN[:5])])
def test_sync_lag_refuses_none_or_several(written, seen):
    with pytest.raises(ModelError):
        LB.sync_lag(written, seen)


def meas_rows(n, runs):
    """meas_log rows for words 0..n - 1: runs of (first, last, mode) in RUN, else idle."""
    rows = []
    for w in range(n):
        md = next((m for a, z, m in runs if a <= w <= z), None)
        rows.append((w, 0, 0, md is not None, md if md is not None else 0))
    return rows


def test_decision_windows_whole_error_runs_only():
    rows = meas_rows(120, [(0, 5, 2), (10, 41, 2), (45, 48, 0), (60, 91, 2), (110, 119, 2)])
    # open at the first row and at the last: left out; the wait (mode 0): left out
    assert LB.decision_windows(rows, 3) == [(7, 41), (57, 91)]
    assert LB.decision_windows(rows, 0) == [(10, 41), (60, 91)]
    with pytest.raises(ModelError):
        LB.decision_windows(rows[:50] + rows[51:], 3)                  # a word missing


def codes_at(moves, n, d0=8):
    out, d = [], d0
    for w in range(n):
        if w in moves:
            d += moves[w]
        out.append((w, d))
    return out


def test_loop_latency_longest_interval_and_span_both_orders():
    codes = codes_at({100: 1, 150: -1, 230: 1}, 300)
    wins = [(60, 95), (110, 145), (190, 225)]
    assert LB.loop_latency(codes, wins) == dict(moves=3, interval_max=80, latency_max=40)
    wins = [(40, 95), (110, 145), (190, 225)]                          # the longest span first
    assert LB.loop_latency(codes, wins)["latency_max"] == 60
    wins = [(60, 95), (110, 145), (170, 225)]                          # then last
    assert LB.loop_latency(codes, wins)["latency_max"] == 60
    codes = codes_at({100: 1, 180: -1, 230: 1}, 300)                  # the longest interval first
    assert LB.loop_latency(codes, [(60, 95), (110, 145), (190, 225)])["interval_max"] == 80


def test_loop_latency_a_move_with_no_decision_fails():
    with pytest.raises(ModelError):
        LB.loop_latency(codes_at({50: 1}, 100), [(60, 95)])
    assert LB.loop_latency(codes_at({}, 100), []) == dict(moves=0, interval_max=None, latency_max=None)
