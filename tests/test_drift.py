# ==============================================================================
# test_drift.py  the drift bench's alignment, word grid and instant moves
# ==============================================================================
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import drift  # noqa: E402
import lane  # noqa: E402
import measure as M  # noqa: E402
import spice  # noqa: E402

UI = M.UI
TX = M.prbs7(200, 0x2D)


# ------------------------------------------------------------------------------
# alignment held from training
# ------------------------------------------------------------------------------
def test_count_at_known_latency_is_clean():
    pos = np.arange(20, 180)
    rx = TX[pos + 7]
    assert drift.count_at(pos, rx, TX, np.ones(200, bool), 7) == (0, 160)


def test_count_at_counts_a_one_bit_slip():
    pos = np.arange(20, 180)
    rx = TX[pos + 7].copy()
    rx[80:] = TX[pos[80:] + 8]                    # the second half slips by one bit
    e, n = drift.count_at(pos, rx, TX, np.ones(200, bool), 7)
    assert n == 160 and 25 <= e <= 55             # about half of the 80 slipped bits differ


def test_count_at_mask_and_wrong_latency():
    pos = np.arange(20, 180)
    rx = TX[pos + 7]
    mask = np.zeros(200, bool)
    mask[100:150] = True
    assert drift.count_at(pos, rx, TX, mask, 7) == (0, 50)
    assert drift.count_at(pos, rx, TX, mask, 6)[0] > 10


@pytest.mark.parametrize("bad", ["garbled", "shape", "nothing"])
def test_count_at_refuses_bad_input(bad):
    pos = np.arange(20, 180)
    rx = TX[pos + 7].copy()
    mask = np.ones(200, bool)
    if bad == "garbled":
        rx[3] = 2
    elif bad == "shape":
        rx = rx[:-1]
    else:
        mask[:] = False
    with pytest.raises(M.MeasureError):
        drift.count_at(pos, rx, TX, mask, 7)


def t_of(pos, lat, late=6):
    """Word latch times of rx positions that see far bit pos + lat, `late` bits after it was sent."""
    return lane.T0 + (np.asarray(pos) + lat + late + 0.5) * UI


def test_best_latency_is_bounded_by_time_not_the_prbs_period():
    """PRBS7 repeats every 127 bits: a stream matching both lat and lat - 127 takes the one its times allow."""
    tx = M.prbs7(300, 0x2D)
    pos = np.arange(150, 260)
    rx = tx[pos - 100]
    e, _, lat = drift.best_latency(pos, rx, tx, np.ones(300, bool), t_of(pos, -100))
    assert (e, lat) == (0, -100)
    e, _, lat = drift.best_latency(pos, rx, tx, np.ones(300, bool), t_of(pos, 27))
    assert (e, lat) == (0, 27)


def test_best_latency_refuses_nothing_to_align():
    pos = np.arange(30, 170)
    with pytest.raises(M.MeasureError):
        drift.best_latency(pos, TX[pos], TX, np.zeros(200, bool), t_of(pos, 0))


@pytest.mark.parametrize("lat_true", [-5, 3, 11])
def test_best_latency_finds_the_latency(lat_true):
    pos = np.arange(30, 170)
    rx = TX[pos + lat_true]
    e, n, lat = drift.best_latency(pos, rx, TX, np.ones(200, bool), t_of(pos, lat_true))
    assert (e, lat) == (0, lat_true) and n == 140


@pytest.mark.parametrize("first, lat_best", [(90, 2), (50, 9)])
def test_best_latency_picks_the_longer_clean_part_in_either_order(first, lat_best):
    """The first `first` bits at latency 2, the rest at 9: the latency of the longer part wins,
    whether it comes first or second in the search."""
    pos = np.arange(30, 170)
    rx = np.where(np.arange(pos.size) < first, TX[pos + 2], TX[pos + 9])
    e, n, lat = drift.best_latency(pos, rx, TX, np.ones(200, bool), t_of(pos, 5))
    assert lat == lat_best and 0 < e < 0.4 * n


# ------------------------------------------------------------------------------
# word grid of the training run
# ------------------------------------------------------------------------------
def test_word_grid_keeps_indices_when_the_clock_moves():
    origin = 5e-9
    edges = origin + 8 * UI * np.arange(3, 12)
    assert list(drift.word_grid(edges + 300e-12, origin)) == list(range(3, 12))
    assert list(drift.word_grid(edges - 1.2e-9, origin)) == list(range(3, 12))


@pytest.mark.parametrize("bad", ["missing", "between"])
def test_word_grid_refuses_lost_edges_and_ambiguous_slots(bad):
    origin = 5e-9
    edges = origin + 8 * UI * np.arange(3, 12)
    if bad == "missing":
        edges = np.delete(edges, 4)
    else:
        edges = edges + 4 * UI
    with pytest.raises(M.MeasureError):
        drift.word_grid(edges, origin)


# ------------------------------------------------------------------------------
# the sampling instants' move
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("move", [300e-12, -300e-12, 40e-12])
def test_instant_move_unwraps_a_slow_drift(move):
    n = np.arange(400)
    t0, t1 = lane.T0 + 100 * UI, lane.T0 + 300 * UI
    base = lane.T0 + (n + 0.5) * UI
    ts = base + move * np.clip((base - t0) / (t1 - t0), 0, 1)
    got = drift.instant_move(ts, (lane.T0 + 10 * UI, t0), (t1, lane.T0 + 390 * UI))
    assert got == pytest.approx(move, abs=1e-13)


def test_instant_move_needs_instants_on_both_sides():
    ts = lane.T0 + (np.arange(50) + 0.5) * UI
    with pytest.raises(M.MeasureError):
        drift.instant_move(ts, (0, 1e-9), (lane.T0 + 10 * UI, lane.T0 + 49 * UI))


def run_instants(offsets):
    ts = np.concatenate([lane.T0 + (4 * np.arange(60) + k) * UI + o for k, o in enumerate(offsets)])
    ks = np.concatenate([np.full(60, k) for k in range(4)])
    return ts, ks


@pytest.mark.parametrize("moves", [(120e-12,) * 4, (-120e-12,) * 4, (10e-12, 20e-12, 30e-12, 40e-12),
                                   (40e-12, 30e-12, 20e-12, 10e-12)])
def test_matched_move_per_slicer(moves):
    a = run_instants((0.0,) * 4)
    b = run_instants(moves)
    got = drift.matched_move(a, b, (lane.T0 + 20 * UI, lane.T0 + 200 * UI))
    assert got == pytest.approx(np.mean(moves), abs=1e-14)


def test_matched_move_refuses_half_a_period():
    a = run_instants((0.0,) * 4)
    b = run_instants((1.9 * UI,) * 4)
    with pytest.raises(M.MeasureError):
        drift.matched_move(a, b, (lane.T0 + 20 * UI, lane.T0 + 200 * UI))


def test_wrapped_to_half_a_slicer_period():
    assert drift.wrapped(3.5 * UI) == pytest.approx(-0.5 * UI)
    assert drift.wrapped(-100e-12) == pytest.approx(-100e-12)


# ------------------------------------------------------------------------------
# headers and decks
# ------------------------------------------------------------------------------
def test_condition_header_moves_supply_and_temperature():
    h = drift.condition_header("ss_1v14_125c", 1.26, 125)
    assert ".temp 125" in h and ".param vdd=1.26" in h and "mos_ss" in h
    assert ".param vdd=1.14" not in h


def test_condition_header_refuses_a_header_without_them(monkeypatch):
    monkeypatch.setattr(spice, "corner_header", lambda c: "* nokit\n.lib x mos_tt\n")
    with pytest.raises(spice.SimError):
        drift.condition_header("tt_1v20_25c", 1.2, 25)


def test_clock_deck_without_its_far_sources_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(drift.extract, "deck_text", lambda name: "* clk without sources\n.end\n")
    with pytest.raises(spice.SimError):
        drift.clock_phases(tmp_path, "tt_1v20_25c", 1.2, 25, 1.2, "")


def test_lane_deck_ramps_the_ip_supply_and_steps_the_codes():
    case = drift.Case("t", "tt_1v20_25c", 1.20, 25, 1.14, 25, "ramp")
    codes = dict(pu=21, pd=22, trim=16, ref=[28, 27, 28, 28], delay=9)
    tl = drift.timeline()
    deck, _ = drift.lane_deck(case, codes, dict(pu=24, pd=25), -225e-12, tl, False)
    t_a, t_b = drift.ramp_times(tl)
    assert f"Vip    vdd_ip  0  PWL(0 1.2 {t_a:.6e} 1.2 {t_b:.6e} 1.14)" in deck
    assert "Bpu0 pu0s 0 V = v(vdd_ip)*(" in deck and "Bpd5 pd5s 0 V = v(vdd_ip)*(" in deck
    # pu 21 -> 24: bit 0 falls, bits 2 and 3 ... the code after the edge is 24
    pts = lane_pwl(deck, "Bpu3")
    assert pts[0][1] == 0 and pts[-1][1] == pytest.approx(1.2)
    assert pts[-1][0] > t_b


def lane_pwl(deck, name):
    """A stepped code's B source (V = v(vdd_ip)*(ramps)) as (time, level at 1.2 V) corners."""
    line = next(ln for ln in deck.replace("\n+ ", " ").splitlines() if ln.startswith(name + " "))
    assert "V = v(vdd_ip)*(" in line
    cur = float(re.search(r"v\(vdd_ip\)\*\(([-+0-9.eE]+)", line).group(1))
    pts = [(0.0, cur * 1.2)]
    for dv, t0, e in re.findall(r"([-+][0-9.eE+-]+)\*min\(max\(\(time-([0-9.eE+-]+)\)/([0-9.eE+-]+),0\),1\)", line):
        cur += float(dv)
        pts.append((float(t0) + float(e), cur * 1.2))
    return pts


def test_lane_deck_steps_the_delay_with_the_codes():
    case = drift.Case("t", "tt_1v20_25c", 1.20, 25, 1.14, 25, "ramp")
    codes = dict(pu=21, pd=22, trim=16, ref=[28, 27, 28, 28], delay=9)
    tl = drift.timeline()
    t_a, t_b = drift.ramp_times(tl)
    steps = [(0.0, 8), (t_a + 10e-9, 7), (t_a + 20e-9, 6)]
    deck, _ = drift.lane_deck(case, codes, dict(pu=24, pd=25), -225e-12, tl, False, delay_steps=steps)
    # dk6 is on while the code is above 6: on, on, then off; dk7: on, off
    assert [v for _, v in lane_pwl(deck, "Bdk6")][0] == pytest.approx(1.2)
    assert lane_pwl(deck, "Bdk6")[-1][1] == 0 and lane_pwl(deck, "Bdk7")[-1][1] == 0
    assert lane_pwl(deck, "Bdk5")[-1][1] == pytest.approx(1.2)
    assert "dk0 dk1" in deck.replace("\n+ ", " ")
    # pu still steps after the ramp: bit 3 of 21 is 0, of 24 is 1
    assert lane_pwl(deck, "Bpu3")[0][1] == 0 and lane_pwl(deck, "Bpu3")[-1][1] == pytest.approx(1.2)


# ------------------------------------------------------------------------------
# the loop's polarity and lock code from the phase detector's decisions
# ------------------------------------------------------------------------------
PD_RISE = np.array([0] * 7 + [1] * 9)             # crossing between codes 6 and 7, pd rises with the code
PD_FALL = 1 - PD_RISE


@pytest.mark.parametrize("pd, early", [(PD_RISE, 0), (PD_FALL, 1)])
def test_loop_polarity_and_lock_either_way(pd, early):
    assert drift.loop_polarity(pd, 7) == early
    assert drift.loop_polarity(pd, 5) == early         # widened to c0 +- 2
    assert drift.lock_code(pd, early, 7) == 6


def test_loop_polarity_none_without_a_crossing_in_reach():
    assert drift.loop_polarity(PD_RISE, 10) == 0         # 6 | 7 lies within four codes of 10
    assert drift.loop_polarity(PD_RISE, 12) is None
    assert drift.loop_polarity(np.zeros(16, int), 7) is None
    assert drift.lock_code(np.zeros(16, int), 0, 7) is None


def test_lock_code_nearest_of_two_edges():
    pd = np.array([0, 0, 1, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0, 1, 1, 1])   # early-to-late edges at 1|2 and 12|13
    assert drift.lock_code(pd, 0, 3) == 1 and drift.lock_code(pd, 0, 11) == 12


def test_loop_steps_one_unit_at_a_time():
    st = drift.loop_steps([9, 9, 7, 8], 10e-9, 40e-9)
    assert st[0] == (0.0, 9)
    codes = [c for _, c in st]
    assert codes == [9, 8, 7, 8]
    times = [t for t, _ in st]
    assert all(b > a for a, b in zip(times, times[1:]))
    assert 20e-9 < times[1] < times[2] < 30e-9 < times[3] < 40e-9


# ------------------------------------------------------------------------------
# the loop's walk, its ends, the learning's visits and a mission entry's segments
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("pd, early", [(PD_RISE, 0), (PD_FALL, 1)])
def test_settle_walks_to_the_crossing_from_either_side(pd, early):
    assert drift.settle(pd, early, 2) == (6, False)
    assert drift.settle(pd, early, 13) == (6, False)
    assert drift.settle(pd, early, 6) == (6, False)


def test_settle_holds_an_end_when_the_crossing_has_left():
    late = np.ones(16, int)                          # early reads 0: every code late, the walk goes down
    assert drift.settle(late, 0, 9) == (0, True)
    assert drift.settle(1 - late, 0, 9) == (15, True)
    # a crossing of the other sense repels: from 8 the walk runs up to 15, from 5 down to 0
    assert drift.settle(PD_RISE, 1, 8) == (15, True) and drift.settle(PD_RISE, 1, 5) == (0, True)


@pytest.mark.parametrize("bad", ["short", "value", "polarity", "start"])
def test_settle_refuses_bad_input(bad):
    pd, early, start = list(PD_RISE), 0, 7
    if bad == "short":
        pd = pd[:15]
    elif bad == "value":
        pd[3] = 2
    elif bad == "polarity":
        early = 2
    else:
        start = 16
    with pytest.raises(M.MeasureError):
        drift.settle(pd, early, start)


def test_loop_walk_follows_a_moving_crossing_and_stops_at_an_end():
    maps = [np.array([0] * x + [1] * (16 - x)) for x in (7, 5, 3, 0)]    # crossing 6|7, 4|5, 2|3, gone below 0
    assert drift.loop_walk(maps, 0, 7) == ([6, 4, 2, 0], [False, False, False, True])


def test_loop_polarity_takes_the_lower_pair_on_a_tie():
    pd = np.array([0, 0, 0, 0, 1, 1, 1, 0, 0, 0, 0, 0, 0, 0, 0, 0])   # 3|4 rises, 6|7 falls
    assert drift.loop_polarity(pd, 6) == 1             # 6|7 at d 0 above, 3|4 at d 2 below
    assert drift.loop_polarity(pd, 5) == 0             # both at d 1: the lower, 3|4, early reads 0
    assert drift.loop_polarity(pd[::-1], 10) == 0      # mirrored (8|9 rises, 11|12 falls): the lower again
    assert drift.loop_polarity(pd[::-1], 11) == 1      # 11|12 at d 0 above


def test_path_conditions_move_supply_and_temperature_together():
    c = drift.Case("t", "ss_1v14_125c", 1.26, -40, 1.14, 125, "second")
    pts = drift.path_conditions(c)
    assert pts[0] == (1.26, -40.0) and pts[-1] == (1.14, 125.0) and len(pts) == drift.LOOP_POINTS
    assert all(a[0] > b[0] and a[1] < b[1] for a, b in zip(pts, pts[1:]))


def test_entry_steps_hold_each_code_a_segment():
    c = drift.Case("e", "ss_1v14_125c", 1.14, 125, 1.14, 125, "entry")
    tl = drift.timeline(c, 3)
    assert tl.n_prbs == drift.PRE_BITS + 3 * drift.ENTRY_BITS + 8
    st = drift.entry_steps(tl, [3, 2, 4, 1])
    t_a = lane.T0 + (tl.n_hi + tl.n_lo + drift.PRE_BITS) * UI
    assert st[0] == (0.0, 3) and [c for _, c in st] == [3, 2, 4, 1]
    assert st[1][0] == pytest.approx(t_a) and st[3][0] - st[2][0] == pytest.approx(drift.ENTRY_BITS * UI)


def test_segment_errors_counts_only_its_segment():
    pos = np.arange(0, 190)
    rx = TX[pos + 5].copy()
    rx[100:124] = 1 - rx[100:124]                    # far bits 105..128 wrong
    run = dict(pos=pos, rx=rx)
    assert drift.segment_errors(run, TX, 5, 105, 24, guard=0) == (24, 24)
    assert drift.segment_errors(run, TX, 5, 129, 24, guard=0) == (0, 24)
    assert drift.segment_errors(run, TX, 5, 105, 24) == (20, 20)


def test_a_case_of_no_known_kind_fails(tmp_path):
    c = drift.Case("x", "tt_1v20_25c", 1.2, 25, 1.2, 25, "sideways")
    with pytest.raises(ValueError):
        drift.run_case(c, "", tmp_path, None, None, None)


@pytest.mark.parametrize("m, on", [("0000000011111111", True), ("0" * 16, False), ("1000000000000000", True)])
def test_tracked_reads_the_trainings_map(m, on):
    assert drift.tracked(m) is on


@pytest.mark.parametrize("m", [None, "", "0" * 15, "000000001111111x", 255])
def test_tracked_refuses_a_garbled_map(m):
    with pytest.raises(M.MeasureError):
        drift.tracked(m)


def test_matched_move_with_a_hint_tells_moves_past_half_a_period():
    ta = np.arange(40) * 4 * UI + 1e-9
    a = (np.concatenate([ta + k * UI for k in range(4)]), np.repeat(np.arange(4), 40))
    for move in (2.3 * UI, -2.6 * UI, 0.4 * UI, -0.3 * UI):
        b = (a[0] + move, a[1])
        assert drift.matched_move(a, b, (0, 1), hint=move + 0.3 * UI) == pytest.approx(move, abs=1e-15)
        assert drift.matched_move(a, b, (0, 1), hint=move - 0.3 * UI) == pytest.approx(move, abs=1e-15)
    with pytest.raises(M.MeasureError):
        drift.matched_move(a, (a[0] + 2.3 * UI, a[1]), (0, 1))              # no hint: can't be told


def test_matched_move_with_a_hint_takes_the_divider_starts_2_ui_out():
    ta = np.arange(40) * 4 * UI + 1e-9
    a = (np.concatenate([ta + k * UI for k in range(4)]), np.repeat(np.arange(4), 40))
    b = (a[0] + 0.2 * UI + 2 * UI, a[1])                                  # +0.2 UI, one ck_d edge apart
    assert drift.matched_move(a, b, (0, 1), hint=0.196 * UI) == pytest.approx(0.2 * UI, abs=1e-15)


def test_matched_move_with_a_hint_refuses_slicers_that_disagree():
    ta = np.arange(40) * 4 * UI + 1e-9
    a = (np.concatenate([ta + k * UI for k in range(4)]), np.repeat(np.arange(4), 40))
    b = (a[0] + np.where(a[1] < 2, 0.1, 0.8) * UI, a[1])                   # two slicers 0.7 UI from the others
    with pytest.raises(M.MeasureError):
        drift.matched_move(a, b, (0, 1), hint=0.4 * UI)


def test_path_move_adds_steps_through_several_ui():
    base = np.array([[k * UI + c * 40e-12 for k in range(4)] for c in range(16)])
    phs = [(base + m) % PERIOD_4 for m in (0.0, 0.9 * UI, 1.8 * UI, 2.7 * UI)]
    assert drift.path_move(phs, [5, 5, 5, 5]) == pytest.approx(2.7 * UI, rel=1e-9)
    # the loop's code falls 3 codes on the way: 120 ps less
    assert drift.path_move(phs, [5, 5, 4, 2]) == pytest.approx(2.7 * UI - 120e-12, rel=1e-9)
    with pytest.raises(M.MeasureError):
        drift.path_move(phs, [5, 5])


PERIOD_4 = 4 * UI


def test_entry_walk_to_the_crossing_then_its_dither_either_side():
    ss = np.array([int(c) for c in "1111110000000111"])
    assert drift.entry_walk(ss, 1, 3) == [3, 4, 5, 6]                 # the slow corner's entry
    assert drift.entry_walk(PD_RISE, 0, 9) == [9, 8, 7, 6, 7]          # from above: down, then up once
    assert drift.entry_walk(PD_RISE, 0, 6) == [6, 7]


def test_entry_walk_stops_at_an_end_code():
    assert drift.entry_walk(np.ones(16, int), 1, 13) == [13, 14, 15]    # early everywhere: up to 15, no 16
    assert drift.entry_walk(np.ones(16, int), 0, 2) == [2, 1, 0]
