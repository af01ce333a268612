# ==============================================================================
# test_offset.py  the offset bench's search, staircases and readers
# ==============================================================================
import sys
from pathlib import Path

import re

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
        O.sign_sign(lambda codes: [8, 8, 8, 8], max_steps=5)  # still walking up after 5 steps


def test_balanced_counts_count_as_reversals():
    # A still slicer at its threshold: 4 ones of 8 every time.  As lane_seq, each hold is a
    # reversal, so the search ends at its start code after REVERSALS steps, not in a time-out.
    codes, steps = O.sign_sign(lambda codes: [4, 4, 4, 4])
    assert codes == [O.START_CODE] * 4 and steps == O.REVERSALS
    # One up move, then holds: the code stays one above the start.
    seen = []

    def decide(codes):
        seen.append(list(codes))
        return [8, 8, 8, 8] if len(seen) == 1 else [4, 4, 4, 4]
    codes, steps = O.sign_sign(decide)
    assert codes == [O.START_CODE + 1] * 4 and steps == O.REVERSALS + 1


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
# an edge from one staircase
# ------------------------------------------------------------------------------
def test_approach_of_a_known_staircase_rising_and_falling():
    x = 0.700 + 0.0005 * np.arange(60)
    d = (x > 0.7123).astype(int)
    assert O.approach(x, d, True) == pytest.approx((0.7120, 0.7125))
    assert O.approach(x[::-1], d[::-1], False) == pytest.approx((0.7120, 0.7125))


def test_approach_reads_only_the_first_turn():
    x = 0.700 + 0.001 * np.arange(6)
    assert O.approach(x, [0, 0, 1, 0, 1, 1], True) == pytest.approx((0.701, 0.702))
    assert O.approach(x[::-1], [1, 1, 0, 1, 0, 0], False) == pytest.approx((0.703, 0.704))


def test_approach_at_and_beyond_the_ends():
    x = 0.700 + 0.001 * np.arange(6)
    assert O.approach(x, [0] * 6, True) == (pytest.approx(0.705), np.inf)
    assert O.approach(x, [1, 0, 0, 1, 1, 1], True) == (-np.inf, pytest.approx(0.700))
    assert O.approach(x[::-1], [1] * 6, False) == (-np.inf, pytest.approx(0.700))
    assert O.approach(x[::-1], [0, 1, 1, 0, 0, 0], False) == (pytest.approx(0.705), np.inf)


def test_approach_rejects_garbled_input():
    x = 0.700 + 0.001 * np.arange(6)
    d = [0, 0, 1, 1, 1, 1]
    for bad in (lambda: O.approach(x[::-1], d, True),                  # falling levels for a rising edge
                lambda: O.approach(x, d[::-1], False),
                lambda: O.approach(np.where(np.arange(6) == 3, np.nan, x), d, True),
                lambda: O.approach(x, d[:-1], True),
                lambda: O.approach(x, [0, 0, 2, 1, 1, 1], True),
                lambda: O.approach(x, [0, 0, None, 1, 1, 1], True),
                lambda: O.approach([0.7] * 6, d, True),                 # no rise at all
                lambda: O.approach(x[:1], d[:1], True)):
        with pytest.raises(O.OffsetError):
            bad()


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
RANGE = (0.0, 1.2)


def slicers(true, band=0.0, carry=0.0, flip=None, partner=0.0, overdrive=None, first=None):
    """probe() of slicers with thresholds true whose last decisions kick the
    threshold: band/2 up after a 1, down after a 0, each kick keeping carry of
    the one before (and, given overdrive, scaled by |level - threshold| /
    overdrive up to 1); and partner/2 up or down by the last decision of the
    slicer two UI before (k - 2, taken round).  Decisions are made in time
    order, slicer 0 to 3 then the next; the first level is decided once more
    and dropped, as the bench's warm-up decision (given first, that decision
    is first, as an operating point may leave it).  Counts the scans."""
    calls = []
    m = len(true)
    bands = band if isinstance(band, (list, tuple)) else [band] * m

    def probe(levels):
        calls.append(levels)
        rows = [[row[0]] * O.WARM + list(row) for row in levels]
        kick, last, dec = [0.0] * m, [0] * m, [[] for _ in range(m)]
        for i in range(len(rows[0])):
            for k in range(m):
                x = rows[k][i]
                p = (last[(k - 2) % m] - 0.5) * partner
                d = int(x > true[k] + kick[k] + p)
                if flip and i >= O.WARM and flip(k, x, true[k], len(calls)):
                    d = 1 - d
                if first is not None and i < O.WARM:
                    d = first
                size = 1.0 if overdrive is None else min(1.0, abs(x - true[k]) / overdrive)
                kick[k] = carry * kick[k] + (1 - carry) * size * (bands[k] / 2 if d else -bands[k] / 2)
                last[k] = d
                dec[k].append(d)
        return [d[O.WARM:] for d in dec]
    return probe, calls


TRUE = [0.7000, 0.7123, 0.6910, 0.7301]


def test_scan_finds_each_slicer_to_the_resolution():
    probe, calls = slicers(TRUE)
    got, mem, _, scans = O.scan_thresholds(probe, [0.705] * 4, 36e-3, 6, 3e-3, RANGE)
    for g, t, m in zip(got, TRUE, mem):
        assert g == pytest.approx(t, abs=1.5e-3)
        assert abs(m) <= 3e-3
    assert scans == len(calls) <= 6
    probe, calls = slicers(TRUE)
    got, mem, _, scans = O.scan_thresholds(probe, [0.705] * 4, 8e-3, 9, 1e-3, RANGE)
    for g, t, m in zip(got, TRUE, mem):
        assert g == pytest.approx(t, abs=0.5e-3)
        assert abs(m) <= 1e-3


def test_scan_finds_the_centre_and_width_of_an_alternating_band_and_a_hysteresis_band():
    bands = [4e-3, -3e-3, 8e-3, -6e-3]                      # after a 1 the threshold is higher / lower
    for first in (True, False):
        for order in (1, -1):
            true, band = TRUE[::order], bands[::order]
            probe, _ = slicers(true, band=band)
            got, mem, _, _ = O.scan_thresholds(probe, [0.705] * 4, 8e-3, 9, 1e-3, RANGE, first_rising=first)
            for g, t, m, b in zip(got, true, mem, band):
                assert g == pytest.approx(t, abs=0.5e-3)
                assert m == pytest.approx(b, abs=1e-3)


def test_scan_measures_memory_over_more_than_one_decision():
    # the kick keeps 30 % of the one before (about 1.4 ns on the reference against 1.67 ns a period);
    # 4.1 mV of memory stopped the bench's first scan
    probe, _ = slicers(TRUE, band=4.1e-3, carry=0.3)
    got, mem, _, _ = O.scan_thresholds(probe, [0.705] * 4, 8e-3, 9, 1e-3, RANGE)
    for g, t, m in zip(got, TRUE, mem):
        assert g == pytest.approx(t, abs=0.501e-3)             # each edge's 1 mV bracket
        assert m == pytest.approx(4.1e-3, abs=1e-3)


def test_scan_in_groups_holds_the_neighbour_in_the_run():
    # a slicer's threshold also moves 3 mV with the last decision of the slicer two UI before
    probe, calls = slicers(TRUE, band=[2e-3, -2e-3, 3e-3, 1e-3], partner=3e-3)
    got, mem, _, scans = O.scan_thresholds(probe, [0.705] * 4, 8e-3, 9, 1e-3, RANGE, groups=[[0, 1], [2, 3]])
    for g, t, m, b in zip(got, TRUE, mem, [2e-3, -2e-3, 3e-3, 1e-3]):
        assert g == pytest.approx(t, abs=0.5e-3)
        assert m == pytest.approx(b + 3e-3, abs=1e-3)
    for lv in calls:                                          # one group moves, the other is held
        moving = [k for k in range(4) if max(lv[k]) > min(lv[k])]
        assert moving in ([0, 1], [2, 3])
    assert scans == len(calls) <= 24


def test_scan_of_slicers_whose_kick_grows_with_the_overdrive_settles_on_the_centre():
    # decisions far from the threshold kick harder than those near it, so a level decided after a far
    # anchor and the same level reached slowly can differ: the scan must not swing between the two
    probe, calls = slicers(TRUE, band=3e-3, carry=0.3, partner=1.5e-3, overdrive=4e-3)
    got, mem, _, scans = O.scan_thresholds(probe, [0.702, 0.714, 0.689, 0.733], 8e-3, 9, 1e-3, RANGE,
                                        groups=[[0, 1], [2, 3]])
    for g, t, m in zip(got, TRUE, mem):
        assert g == pytest.approx(t, abs=0.5e-3)
        assert 0 <= m <= 4.5e-3
    assert scans <= 16


def test_scan_sets_the_run_at_an_anchor_inside_the_alternating_band():
    # the anchor half a millivolt below the threshold, inside a 4 mV band where the decisions alternate:
    # after a warm-up decision of 1 it decides 0 then 1, which is no run of 0s
    for first in (0, 1):
        probe, _ = slicers(TRUE, band=4e-3, first=first)
        got, mem, _, _ = O.scan_thresholds(probe, [t + 4.5e-3 for t in TRUE], 8e-3, 9, 1e-3, RANGE)
        for g, t, m in zip(got, TRUE, mem):
            assert g == pytest.approx(t, abs=0.5e-3)
            assert m == pytest.approx(4e-3, abs=1e-3)


def test_scan_groups_must_hold_each_slicer_once():
    probe, _ = slicers(TRUE)
    for bad in ([[0, 1], [2]], [[0, 1], [1, 2, 3]], [[0, 1, 2, 3, 4]]):
        with pytest.raises(O.OffsetError):
            O.scan_thresholds(probe, [0.705] * 4, 8e-3, 9, 1e-3, RANGE, groups=bad)


def test_scan_finds_a_crossing_at_or_just_beyond_the_scans_end():
    g, span, n = 0.705, 8e-3, 9
    ends = [g + span / 2, g - span / 2, g + span / 2 + 0.2e-3, g - span / 2 - 0.2e-3]
    for band in (0.0, 3e-3, -3e-3):
        probe, calls = slicers(ends, band=band)
        got, mem, _, scans = O.scan_thresholds(probe, [g] * 4, span, n, 1e-3, RANGE)
        for x, e in zip(got, ends):
            assert x == pytest.approx(e, abs=0.501e-3)         # half the 1 mV bracket
        for m in mem:
            assert m == pytest.approx(band, abs=1e-3)
        assert scans <= 8


def test_scan_moves_on_to_a_far_crossing():
    true = [0.300, 1.100, 0.705, 0.0105]
    probe, _ = slicers(true, band=2e-3)
    got, mem, _, _ = O.scan_thresholds(probe, [0.705] * 4, 36e-3, 6, 1e-3, RANGE)
    for g, t, m in zip(got, true, mem):
        assert g == pytest.approx(t, abs=0.5e-3)
        assert m == pytest.approx(2e-3, abs=1e-3)


def test_scan_fails_only_when_no_crossing_lies_in_the_input_range():
    probe, calls = slicers([1.3, 0.7, 0.7, 0.7])
    with pytest.raises(O.OffsetError, match="up to 1.2000 V, the end of its input range"):
        O.scan_thresholds(probe, [0.705] * 4, 36e-3, 6, 1e-3, RANGE)
    assert max(max(c[0]) for c in calls) == pytest.approx(1.2)
    probe, calls = slicers([0.7, 0.7, 0.7, -0.01])
    with pytest.raises(O.OffsetError, match="0.0000 V, the end of its input range"):
        O.scan_thresholds(probe, [0.705] * 4, 36e-3, 6, 1e-3, RANGE)
    assert min(min(c[3]) for c in calls) == pytest.approx(0.0)
    probe, _ = slicers([1.19, 0.7, 0.7, 0.01])                      # just inside: found
    got, _, _, _ = O.scan_thresholds(probe, [0.705] * 4, 36e-3, 6, 1e-3, RANGE)
    assert got[0] == pytest.approx(1.19, abs=0.5e-3) and got[3] == pytest.approx(0.01, abs=0.5e-3)


def test_scan_of_a_slicer_of_the_wrong_sense_fails():
    def probe(levels):
        return [[int(x < 0.7) for x in row] for row in levels]      # 1 below its threshold
    with pytest.raises(O.OffsetError):
        O.scan_thresholds(probe, [0.705] * 4, 36e-3, 6, 1e-3, RANGE)


def test_scan_that_never_settles_fails():
    calls = []

    def probe(levels):                                                 # a slicer whose crossing runs away
        calls.append(levels)
        return [[int(x > 0.7 + 0.05 * len(calls) * (-1) ** len(calls)) for x in row] for row in levels]
    with pytest.raises(O.OffsetError):
        O.scan_thresholds(probe, [0.705] * 4, 36e-3, 6, 1e-3, RANGE)
    assert len(calls) <= O.MAX_SCANS


def test_scan_rejects_garbled_decisions_and_guesses():
    for bad in (lambda lv: [[0] * 8] * 3,
                lambda lv: [[0] * 7] * 4,
                lambda lv: [[2] * 8] * 4,
                lambda lv: [[0, 0, 0, 0, None, 1, 1, 1]] * 4,
                lambda lv: [[2, 0, 0, 0, 0, 1, 1, 1]] * 4):
        with pytest.raises(O.OffsetError):
            O.scan_thresholds(bad, [0.705] * 4, 36e-3, 6, 1e-3, RANGE)
    probe, _ = slicers(TRUE)
    with pytest.raises(O.OffsetError):
        O.scan_thresholds(probe, [0.705, 0.705, 0.705, 1.5], 36e-3, 6, 1e-3, RANGE)


def test_scan_with_a_wide_first_window_then_a_narrow_one():
    # 13 levels 3 mV apart, then 5 about the first edge's turn: one scan a direction
    bands = [2e-3, -3e-3, 4e-3, 0.0]
    true = [0.705 + d for d in (-14e-3, 15e-3, 0.4e-3, 9.7e-3)]
    for order in (1, -1):
        t, b = true[::order], bands[::order]
        probe, calls = slicers(t, band=b, carry=0.3)
        got, mem, _, scans = O.scan_thresholds(probe, [0.705] * 4, 36e-3, 13, 3e-3, RANGE,
                                               near_span=12e-3, near_n=5)
        for g, x, m, bb in zip(got, t, mem, b):
            assert g == pytest.approx(x, abs=1.5e-3)
            assert m == pytest.approx(bb, abs=3e-3)
        assert scans == len(calls) == 2
        assert [len(c[0]) for c in calls] == [13 + 2, 5 + 2]


def test_scan_in_groups_one_scan_at_a_time_then_narrow_windows():
    bands = [2e-3, -2e-3, 3e-3, 1e-3]
    probe, calls = slicers(TRUE, band=bands, partner=3e-3)
    guess = [t + d for t, d in zip(TRUE, (-4.5e-3, 3e-3, 4.5e-3, -2e-3))]   # within half the first window
    got, mem, _, scans = O.scan_thresholds(probe, guess, O.SPAN_CHECK, O.N_CHECK, O.RESOLUTION, RANGE,
                                           groups=O.CHECK_GROUPS, near_span=O.NEAR_CHECK[0], near_n=O.NEAR_CHECK[1])
    for g, t, m, b in zip(got, TRUE, mem, bands):
        assert g == pytest.approx(t, abs=1e-3)
        assert m == pytest.approx(b + 3e-3, abs=2e-3)
    assert scans == len(calls) <= 5                          # slicer 2's 6 mV of memory lies past the narrow window
    assert [len(c[0]) for c in calls[:4]] == [O.N_CHECK + 2] * 2 + [O.NEAR_CHECK[1] + 2] * 2


def batched(true, **kw):
    """The slicers above, each call a batch of scans run one after another in one
    run (the warm-up decision at its start only), which ends after the first slot
    at which settled holds, as the bench's.  Counts the scans of each call, and
    keeps the slots each run left out (probe_batch.ends)."""
    probe, _ = slicers(true, **kw)
    runs = []

    def ending(levels, settled=None):
        # as the bench's run: ends after the first slot at which settled holds
        dec = probe(levels)
        n = next((j for j in range(1, len(dec[0]) + 1) if settled and settled([d[:j] for d in dec])), len(dec[0]))
        ends.append(len(dec[0]) - n)
        return [d[:n] for d in dec]

    def probe_batch(scans, settled=None):
        runs.append([len(sc[0]) for sc in scans])
        return O.run_batch(ending, scans, settled)
    ends = []
    probe_batch.ends = ends
    return probe_batch, runs


def test_scan_as_the_bench_plans_it_at_the_centre_codes():
    # both directions of both groups in one run, then the edges still open in the next
    bands = [2e-3, -2e-3, 3e-3, 1e-3]
    for order in (1, -1):
        t, b = TRUE[::order], bands[::order]
        probe, runs = batched(t, band=b, partner=3e-3)
        guess = [x + d for x, d in zip(t, (-4.5e-3, 3e-3, 4.5e-3, -2e-3))]   # within half the first window
        got, mem, _, scans = O.scan_thresholds(probe, guess, O.SPAN_CHECK, O.N_CHECK, O.RESOLUTION, RANGE,
                                               groups=O.CHECK_GROUPS, near_span=O.NEAR_CHECK[0],
                                               near_n=O.NEAR_CHECK[1], batch=True)
        for g, x, m, bb in zip(got, t, mem, b):
            assert g == pytest.approx(x, abs=1e-3)
            assert m == pytest.approx(bb + 3e-3, abs=2e-3)
        assert runs[0] == [O.N_CHECK + 2] * 4
        assert scans == sum(len(r) for r in runs) and len(runs) <= 3
        assert O.MAX_DEC >= O.WARM + sum(runs[0])                  # a first batch fits one run


def test_scan_in_batches_finds_what_one_at_a_time_finds():
    bands = [2e-3, -1e-3, 1e-3, 0.0]
    one, _ = slicers(TRUE, band=bands)
    many, runs = batched(TRUE, band=bands)
    a = O.scan_thresholds(one, [0.705] * 4, 36e-3, 13, 3e-3, RANGE, groups=[[0, 1], [2, 3]])
    b = O.scan_thresholds(many, [0.705] * 4, 36e-3, 13, 3e-3, RANGE, groups=[[0, 1], [2, 3]], batch=True)
    for x, y, t in zip(a[0], b[0], TRUE):
        assert x == pytest.approx(t, abs=1.5e-3) and y == pytest.approx(t, abs=1.5e-3)
    assert len(runs) < b[3]


def test_scan_in_batches_rejects_a_batch_of_the_wrong_size():
    probe, _ = batched(TRUE)
    with pytest.raises(O.OffsetError):
        O.scan_thresholds(lambda scans, settled: probe(scans, settled)[:-1], [0.705] * 4, 12e-3, 7, 2e-3, RANGE,
                          groups=[[0, 1], [2, 3]], batch=True)


def test_scan_in_batches_ends_a_run_once_its_last_scan_is_settled():
    # as the bench plans the check: the run ends after the last scan's turns, the thresholds as from whole runs
    bands = [2e-3, -2e-3, 3e-3, 1e-3]
    guess = [x + d for x, d in zip(TRUE, (-4.5e-3, 3e-3, 4.5e-3, -2e-3))]
    kw = dict(groups=O.CHECK_GROUPS, near_span=O.NEAR_CHECK[0], near_n=O.NEAR_CHECK[1], batch=True)
    early, _ = batched(TRUE, band=bands, partner=3e-3)
    whole, _ = batched(TRUE, band=bands, partner=3e-3)
    a = O.scan_thresholds(early, guess, O.SPAN_CHECK, O.N_CHECK, O.RESOLUTION, RANGE, **kw)
    b = O.scan_thresholds(lambda scans, settled: whole(scans), guess, O.SPAN_CHECK, O.N_CHECK, O.RESOLUTION,
                          RANGE, **kw)
    assert a == b
    assert early.ends[0] > 0 and whole.ends == [0] * len(whole.ends)
    assert all(0 <= e <= O.N_CHECK for e in early.ends)


def test_scan_reads_a_held_slicer_up_to_the_last_slot_that_settles_the_scan():
    # slicer 1 held in slicer 0's first scan leaves its run once, before or after slicer 0's turn (slot 7)
    true, guess = [0.7004, 0.7100], [0.697, 0.707]

    def scans_with(at):
        probe, calls = slicers(true)

        def probe_once(levels):
            dec = probe(levels)
            if at is not None and len(calls) == 1:
                dec[1][at] = 1 - dec[1][at]
            return dec
        got = O.scan_thresholds(probe_once, guess, 12e-3, 7, 2e-3, RANGE, groups=[[0], [1]])
        return got, calls
    clean, calls = scans_with(None)
    assert slicers(true)[0](calls[0])[0].index(1) == 7
    after, _ = scans_with(8)
    before, _ = scans_with(3)
    assert after == clean
    assert before[3] == clean[3] + 1 and before[0] == pytest.approx(clean[0], abs=1e-3)


def test_scan_that_ended_before_it_settled_fails():
    many, _ = batched(TRUE)

    def short(scans, settled):
        out = many(scans)
        return out[:-1] + [[d[:2] for d in out[-1]]]           # the last scan's anchors only
    with pytest.raises(O.OffsetError, match="not settled"):
        O.scan_thresholds(short, [0.705] * 4, 12e-3, 7, 2e-3, RANGE, groups=[[0, 1], [2, 3]], batch=True)


def test_run_batch_gives_settled_the_last_scans_decisions_alone():
    seen = []

    def probe(levels, settled=None):
        dec = [[int(x > 0.5) for x in row] for row in levels]
        n = next(j for j in range(1, len(dec[0]) + 1) if settled([d[:j] for d in dec]) or j == len(dec[0]))
        return [d[:n] for d in dec]

    def settled(dec):
        seen.append([len(d) for d in dec])
        return any(d[-1] for d in dec)
    scans = [[[0.4] * 3, [0.4] * 3], [[0.4, 0.4, 0.6, 0.6], [0.4] * 4]]
    out = O.run_batch(probe, scans, settled)
    assert out == [[[0, 0, 0], [0, 0, 0]], [[0, 0, 1], [0, 0, 0]]]
    assert seen == [[1, 1], [2, 2], [3, 3]]
    assert O.run_batch(lambda levels: [[0] * len(r) for r in levels], scans) == [[[0] * 3] * 2, [[0] * 4] * 2]


def test_scan_moves_on_from_a_narrow_window_that_misses_the_other_edge():
    # 10 mV of memory: the falling edge lies beyond the 12 mV window about the rising turn
    for band in (10e-3, -10e-3):
        probe, calls = slicers(TRUE, band=band)
        got, mem, _, scans = O.scan_thresholds(probe, [0.705] * 4, 36e-3, 13, 3e-3, RANGE, near_span=12e-3, near_n=5)
        for g, t, m in zip(got, TRUE, mem):
            assert g == pytest.approx(t, abs=1.5e-3)
            assert m == pytest.approx(band, abs=3e-3)
        assert scans == len(calls) > 2


def test_scan_near_window_needs_both_and_no_more_levels():
    probe, _ = slicers(TRUE)
    for span, n in ((12e-3, None), (None, 5), (12e-3, 14), (12e-3, 1)):
        with pytest.raises(O.OffsetError):
            O.scan_thresholds(probe, [0.705] * 4, 36e-3, 13, 3e-3, RANGE, near_span=span, near_n=n)


def test_scan_recovers_from_one_contrary_decision_before_the_edge():
    hits = []

    def flip(k, x, t, scan):
        if k == 1 and scan == 1 and -4e-3 < x - t < -2e-3 and not hits:
            hits.append(x)
            return True
        return False
    probe, _ = slicers(TRUE, flip=flip)
    got, _, _, _ = O.scan_thresholds(probe, [0.705] * 4, 36e-3, 6, 1e-3, RANGE)
    assert hits
    for g, t in zip(got, TRUE):
        assert g == pytest.approx(t, abs=0.5e-3)


# ------------------------------------------------------------------------------
# decision function and the search on it
# ------------------------------------------------------------------------------
VREF = [[0.54 + c * LSB + 0.3e-3 * k for c in range(64)] for k in range(4)]


def held_slicers(level, os, band=None, n_read=2):
    """Ones in n_read decisions of slicers with input offsets os, the sum held at
    level, each reference the VREF table's; band[k] codes above the last with all
    ones alternate (n_read // 2 ones).  The codes probed are kept in calls."""
    calls = []
    band = band or [0] * len(os)

    def probe(codes):
        calls.append(list(codes))
        out = []
        for k, c in enumerate(codes):
            t0 = next((j for j in range(64) if not level - os[k] > VREF[k][j]), 64)
            out.append(n_read if c < t0 else (n_read // 2 if c < t0 + band[k] else 0))
        return out
    return probe, calls


def band_of(level, os, k):
    """The lowest code whose reference reaches level - os (64: none does)."""
    return next((j for j in range(64) if VREF[k][j] >= level - os), 64)


def test_trip_bands_find_the_lowest_code_whose_reference_reaches_each_target():
    os = [0, 10e-3, -10e-3, 0]
    for guess in ([32] * 4, [20, 40, 25, 29], [28, 28, 31, 28]):
        probe, calls = held_slicers(0.7401, os)
        bands, runs = O.trip_bands(probe, guess)
        for k, (t0, t1) in enumerate(bands):
            assert t0 == t1 == band_of(0.7401, os[k], k)
            assert VREF[k][t0] >= 0.7401 - os[k] > VREF[k][t0 - 1]
        assert bands[1][0] < bands[0][0] < bands[2][0]
        assert runs == len(calls)
    # from a guess one code off, two runs: the guess and its neighbour
    probe, calls = held_slicers(0.7401, [0] * 4)
    t = band_of(0.7401, 0, 0)
    bands, runs = O.trip_bands(probe, [t - 1, t, t - 1, t])
    assert runs == 2 and [b[0] for b in bands] == [band_of(0.7401, 0, k) for k in range(4)]


def test_trip_bands_step_by_one_from_a_code_where_the_slicer_alternates():
    # the guess lies in a band of one code: one run either side, not a gallop
    t0 = band_of(0.7401, 0, 0)
    probe, calls = held_slicers(0.7401, [0] * 4, band=[1] * 4)
    bands, runs = O.trip_bands(probe, [t0] * 4)
    assert bands == [(band_of(0.7401, 0, k), band_of(0.7401, 0, k) + 1) for k in range(4)]
    assert [c[0] for c in calls] == [t0, t0 - 1, t0 + 1] and runs == 3


def test_trip_bands_see_an_alternating_band_of_one_and_of_three_codes():
    probe, _ = held_slicers(0.7401, [0, 0, 5e-3, -5e-3], band=[1, 3, 0, 2])
    bands, _ = O.trip_bands(probe, [32] * 4)
    for k, w in enumerate([1, 3, 0, 2]):
        t0 = band_of(0.7401, [0, 0, 5e-3, -5e-3][k], k)
        assert bands[k] == (t0, t0 + w)


def test_trip_bands_take_a_slicer_that_keeps_its_first_run_into_the_band():
    # ff sample 15 of 2026-12-21 06:25, slicer 2: none at 44 (its run of 0s kept), one of two at 45
    counts = {43: 2, 44: 0, 45: 1, 46: 0}
    for guess, band in ((45, (44, 46)), (46, (44, 46)), (44, (44, 44)), (43, (44, 44))):
        # a search that never holds it at 45 does not see it alternate there
        bands, _ = O.trip_bands(lambda codes: [counts.get(c, 2 if c < 43 else 0) for c in codes], [guess] * 4)
        assert bands == [band] * 4
    d = O.decide_bands([(44, 46)] * 4)
    assert d([43, 44, 45, 46]) == [8, 4, 4, 0]


def test_trip_bands_at_the_ends_of_the_range():
    probe, _ = held_slicers(0.7, [0.5, -0.8, 0.5, -0.8])
    assert O.trip_bands(probe, [5, 60, 1, 62]) == ([(0, 0), (64, 64), (0, 0), (64, 64)], O.trip_bands(probe, [5, 60, 1, 62])[1])


def test_trip_bands_reject_rising_garbled_and_unsettled_counts():
    with pytest.raises(O.OffsetError, match="wider than"):   # ones at every code from 30 up, but 31 and 32
        O.trip_bands(lambda codes: [1 if c == 32 else (0 if c == 31 else 2) for c in codes], [32] * 4)
    with pytest.raises(O.OffsetError):
        O.trip_bands(lambda codes: [2, 2, 2], [32] * 4)
    with pytest.raises(O.OffsetError):
        O.trip_bands(lambda codes: [3] * 4, [32] * 4)
    with pytest.raises(O.OffsetError):
        O.trip_bands(lambda codes: [0.5] * 4, [32] * 4)
    probe, _ = held_slicers(0.7401, [0] * 4)
    with pytest.raises(O.OffsetError):                 # too few runs to settle
        O.trip_bands(probe, [0, 63, 0, 63], max_probes=2)


def test_decide_bands_as_the_counts_and_garbled_bands_fail():
    d = O.decide_bands([(30, 30), (30, 31), (10, 13), (0, 64)])
    assert d([29, 29, 9, 40]) == [8, 8, 8, 4]
    assert d([30, 30, 12, 0]) == [0, 4, 4, 4]
    assert d([31, 31, 13, 63]) == [0, 0, 0, 4]
    for bad in ([(31, 30)] * 4, [(-1, 3)] * 4, [(10, 65)] * 4):
        with pytest.raises(O.OffsetError):
            O.decide_bands(bad)


def test_search_on_bands_ends_within_one_code_of_the_trip():
    os = [0, 10e-3, -10e-3, 0]
    bands, _ = O.trip_bands(held_slicers(0.7401, os)[0], [32] * 4)
    codes, _ = O.sign_sign(O.decide_bands(bands))
    for k in range(4):
        assert abs(codes[k] - trip(0.7401, os[k])) <= 1.0
    assert codes[1] < codes[0] < codes[2]


def test_search_on_an_alternating_band_stops_inside_it():
    bands = [(30, 32), (30, 31), (40, 43), (20, 20)]
    codes, _ = O.sign_sign(O.decide_bands(bands))
    assert 30 <= codes[0] <= 32 and 30 <= codes[1] <= 31 and 40 <= codes[2] <= 43
    assert codes[3] in (19, 20)


def test_centre_of_searches_on_bands_cancels_the_offset():
    os = [12e-3, -9e-3, 3e-3, 0]
    hi, _ = O.sign_sign(O.decide_bands(O.trip_bands(held_slicers(0.85, os)[0], [32] * 4)[0]))
    lo, _ = O.sign_sign(O.decide_bands(O.trip_bands(held_slicers(0.60, os)[0], [32] * 4)[0]))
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
def test_pad_source_holds_each_level_about_its_slicers_clock():
    lv = [[0.1 * k + 0.01 * n for n in range(3)] for k in range(4)]
    first, steps = O.pad_steps(lv)
    assert first == lv[0][0] and len(steps) == O.MAX_DEC * 4 - 1
    assert all(d == 0 for d in steps[11:])
    for t_buf in (O.T_BUF, 240e-12):
        for k in range(4):
            for n in range(3):
                c = O.clock_time(k, n, t_buf)
                assert c == pytest.approx(O.T_CK + k * O.UI + n * O.PERIOD + t_buf)
                for dt in (-O.UI / 2 + 150e-12, 0.0, O.UI / 2 - 110e-12):
                    assert O.pad_level([c + dt], first, steps, t_buf)[0] == pytest.approx(lv[k][n], abs=1e-6)
                # half-way through its step into this level (the first level has none)
                if (k, n) != (0, 0):
                    prev = lv[k - 1][n] if k else lv[3][n - 1]
                    mid = O.pad_level([c - O.STEP_AT], first, steps, t_buf)[0]
                    assert mid == pytest.approx(0.5 * (prev + lv[k][n]), abs=1e-9)
    with pytest.raises(O.OffsetError):
        O.pad_steps(lv[:3])
    with pytest.raises(O.OffsetError):
        O.pad_steps([lv[0][:2]] + lv[1:])
    with pytest.raises(O.OffsetError):
        O.pad_steps([[0.5] * (O.MAX_DEC + 1)] * 4)


def test_pad_source_spice_is_the_level_the_bench_reads():
    """padsrc.spice's step times, less the clock delay, as pad_level's; its step
    edges 10-90 % in EDGE."""
    text = O.pad_source_spice()
    terms = re.findall(r"^\+ \+ V\(pd(\d+)\)\*0\.5\*\(1 \+ tanh\(\(time - ([-0-9.e+]+) - V\(ptd\)\*1e-12\)/([-0-9.e+]+)\)\)$",
                       text, re.M)
    assert [int(i) for i, _, _ in terms] == list(range(1, O.MAX_DEC * 4))
    for t_buf in (O.T_BUF, 240e-12):
        for i, c, tau in terms:
            assert float(c) + t_buf == pytest.approx(O.step_time(int(i), t_buf), abs=1e-14)
            assert float(tau) == pytest.approx(O.TAU, rel=1e-4)
    assert 2 * np.arctanh(0.8) * O.TAU == pytest.approx(O.EDGE)
    assert len(re.findall(r"^Vpd\d+ ", text, re.M)) == O.MAX_DEC * 4 - 1
    assert re.search(r"^Vpl0 ", text, re.M) and re.search(r"^Vptd ", text, re.M)


def deck_clock(k, t):
    """Slicer k's clock source of offset.sp, its .param and .func lines evaluated here."""
    deck = (O.ROOT / "benches" / "offset.sp").read_text()
    env = {"tanh": np.tanh, "floor": np.floor, "np": np}
    for name, val in re.findall(r"^\.param (per|thi|tck)\s*=\s*(\S+)", deck, re.M):
        env[name] = float(val)
    for name, args, body in re.findall(r"^\.func (\w+)\(([^)]*)\) = (.*)$", deck, re.M):
        if name in ("ckx", "ckw"):
            exec(f"def {name}({args}): return {body}", env)
    ton = re.search(rf"^Bp{k}\s+p{k}s\s+0\s+V = \{{vdd\}}\*ckw\(time, ([-0-9.e]+)\)", deck, re.M)
    assert ton, f"offset.sp: no clock source Bp{k}"
    return VDD * env["ckw"](np.asarray(t, dtype=float), float(ton.group(1)))


def test_deck_clocks_rise_1_ui_apart_high_half_a_period_and_low_from_the_start():
    t = np.arange(0.0, 12e-9, 0.1e-12)
    for k in range(4):
        v = deck_clock(k, t)
        up = t[1:][(v[:-1] < VDD / 2) & (v[1:] >= VDD / 2)]
        dn = t[1:][(v[:-1] >= VDD / 2) & (v[1:] < VDD / 2)]
        assert up[0] == pytest.approx(O.T_CK + k * O.UI, abs=0.2e-12)
        assert np.diff(up) == pytest.approx(O.PERIOD, abs=0.2e-12)
        assert dn[0] - up[0] == pytest.approx(O.PERIOD / 2, abs=0.2e-12)
        assert np.all(v[t < up[0] - 150e-12] < 1e-3 * VDD)          # low from t = 0 to its first edge
        r = t[(t > up[0] - 60e-12) & (t < up[0] + 60e-12)]
        vr = v[(t > up[0] - 60e-12) & (t < up[0] + 60e-12)]
        t10, t90 = np.interp([0.1 * VDD, 0.9 * VDD], vr, r)
        assert t90 - t10 == pytest.approx(48e-12, abs=1e-12)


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


def test_tran_command_stops_where_the_bench_looks_for_the_end():
    # the stop time printed in the command is the one the run's end is compared with (a
    # stop rounded below an unrounded end read as a transient stopped short of its pause)
    for n_dec in (3, 17, 37):
        for t_buf in np.linspace(120e-12, 240e-12, 997):
            end, cmd = O.tran_command(n_dec, t_buf)
            assert float(cmd.split()[2]) == end
            assert end == pytest.approx(O.t_end(n_dec, t_buf), rel=1e-5)
    assert O.tran_command(37, 165e-12)[0] > O.tran_command(3, 165e-12)[0]


def test_read_decisions_in_order():
    qs = [[1, 0, 0], [0, 1, 1], [0, 0, 1], [1, 1, 0]]
    dec, delay = O.read_decisions(fake_run(qs), VDD, 3)
    assert dec == qs
    assert delay == pytest.approx([O.T_BUF] * 4, abs=1e-12)


def test_read_decisions_measures_the_clock_delay_and_checks_it_against_the_plan():
    qs = [[1, 0, 0], [0, 1, 1], [0, 0, 1], [1, 1, 0]]
    slow = 245e-12                                            # an ss-like clock path, 80 ps past the first guess
    w = fake_run(qs, t_ck=O.T_CK + slow)
    dec, delay = O.read_decisions(w, VDD, 3, t_buf=slow)
    assert dec == qs and delay == pytest.approx([slow] * 4, abs=1e-12)
    dec, delay = O.read_decisions(w, VDD, 3)                  # within UI/4 of the first guess: read, and measured
    assert delay == pytest.approx([slow] * 4, abs=1e-12)
    with pytest.raises(O.OffsetError):
        O.read_decisions(fake_run(qs, t_ck=O.T_CK + slow + 30e-12), VDD, 3)   # 110 ps > UI/4 past the plan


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


def test_now_reads_the_paused_transients_time_and_points():
    class Paused:
        def __init__(self, out):
            self.out = out

        def command(self, lines):
            assert "print offset_now" in lines and "print offset_points" in lines
            return self.out
    good = ["ngspice 12 -> print offset_now", "offset_now = 1.42458472e-08", "offset_points = 4.00000000e+02"]
    assert O.Bench.now(Paused(good)) == (1.42458472e-08, 400)
    for bad in (good[:2], ["offset_now = 1e-9", "offset_points = x"], []):
        with pytest.raises(O.OffsetError):
            O.Bench.now(Paused(bad))


def test_read_stats_as_ngspice_prints_them():
    out = ["ngspice 20 -> rusage totiter", "Total iterations = 24703", "ngspice 21 -> rusage tranpoints",
           "Transient timepoints = 4063"]
    assert O.read_stats(out) == {"newton_iterations": 24703, "time_points": 4063}
    for bad in (out[:2], ["Total iterations = 2.5e3", out[3]], []):
        with pytest.raises(O.OffsetError):
            O.read_stats(bad)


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
    with pytest.raises(O.OffsetError):                      # no section of its own: never tt's
        O.load_codes("ss_1v14_125c", good)


def test_codes_are_the_corners_own():
    # the codes the logic trained at each corner in the spec run (README)
    for corner, want in (("tt_1v20_25c", (21, 23, 16)), ("ss_1v14_125c", (42, 44, 7)), ("ff_1v26_m40c", (8, 10, 23))):
        c, key = O.load_codes(corner)
        assert key == corner and (c["pu"], c["pd"], c["trim"]) == want


def test_fresh_errors_reads_only_what_the_log_added():
    log = "Note: gmin stepping\ndoAnalyses: TRAN:  Timestep too small; time = 5.9e-09\n"
    bad, seen = O.fresh_errors([], log, 0)
    assert len(bad) == 1 and "Timestep too small" in bad[0] and seen == len(log)
    more = log + "Warning: singular matrix:  check node x\n"
    bad, seen2 = O.fresh_errors(["offset_done_3"], more, seen)
    assert bad == [] and seen2 == len(more)                  # the old complaint is not read again
    bad, _ = O.fresh_errors(["Error: no such vector v(q9)"], more, seen2)
    assert len(bad) == 1 and "no such vector" in bad[0]


def test_fresh_errors_garbled_position_fails():
    with pytest.raises(O.OffsetError):
        O.fresh_errors([], "short", 99)


def test_step_failure_is_the_collapsed_step_alone():
    assert O.step_failure(O.spice.SimError("ngspice: doAnalyses: TRAN:  Timestep too small; time = 5.88e-09"))
    assert not O.step_failure(O.spice.SimError("ngspice: Error: singular matrix"))
    assert not O.step_failure(O.OffsetError("run: slicer 1 undecided (0.756 V)"))
