# ==============================================================================
# test_logic.py  quick tests of the logic, its bench and the training runner
# ==============================================================================
import json
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches"), str(ROOT / "tb")]

import logic                                    # noqa: E402
import train                                    # noqa: E402
from model.lane_model import TRAIN_WORD         # noqa: E402


def rot16(w, r):
    return ((w >> r) | (w << (16 - r))) & 0xFFFF


# ------------------------------------------------------------------------------
# the training word (S1)
# ------------------------------------------------------------------------------
def test_training_word_rotations_all_differ():
    assert len({rot16(TRAIN_WORD, r) for r in range(16)}) == 16


def test_rotation_check_catches_a_periodic_word():
    assert len({rot16(0x5555, r) for r in range(16)}) == 2
    assert len({rot16(0x00FF, r) for r in range(16)}) == 16      # distinct: the check is not trivially true
    assert len({rot16(0x0F0F, r) for r in range(16)}) == 8


def test_rtl_training_word_is_the_models():
    for f in ("prbs_gen.sv", "rx_meas.sv", "lane_logic.sv"):
        m = re.search(r"TRAIN_WORD\s*=\s*16'h([0-9A-Fa-f]{4})", (ROOT / "rtl" / f).read_text())
        assert m and int(m.group(1), 16) == TRAIN_WORD, f


# ------------------------------------------------------------------------------
# the bench's figures
# ------------------------------------------------------------------------------
def rec(case, ok, **kw):
    return {case: dict(case=case, ok=ok, **kw)}


def test_figures_count_failed_and_missing_cases():
    res = {**rec("a", True), **rec("b", False)}
    fig, failed, missing = logic.figures(res, ["a", "b", "c"])
    assert fig["failures"] == 2 and failed == ["b"] and missing == ["c"]
    fig, _, _ = logic.figures({**rec("b", True), **rec("a", False)}, ["b", "a"])
    assert fig["failures"] == 1


def test_figures_out_of_range_and_unknowns():
    res = {**rec("oor_bench_resistor_high", False, reported=True),
           **rec("oor_bench_resistor_low", True, reported=False),
           **rec("reset_no_unknown", False, unknown_outputs=7)}
    fig, _, _ = logic.figures(res, list(res))
    assert fig["out_of_range_reported"] == 1
    assert fig["unknown_outputs"] == 7
    fig, _, _ = logic.figures({}, ["reset_no_unknown"])
    assert "unknown_outputs" not in fig and fig["failures"] == 1


def test_cases_are_every_case_of_the_bench():
    src = (ROOT / "tb" / "test_lane_logic.py").read_text()
    names = re.findall(r"@cocotb\.test\(\)\s*\nasync def (\w+)", src)
    assert len(names) >= 30 and sorted(names) == sorted(logic.CASES)
    for c in ("trk_from_scan", "trk_map_far", "trk_map_tie", "trk_check_shut"):
        assert c in logic.CASES


def trk(set_map, pair=None):
    t = dict(trk_map=dict(value="1111111111110000" if set_map else "0" * 16, ok=True))
    if pair:
        t["pair_margin_mv"] = dict(value=list(pair), ok=True)
    return t


def test_figures_delay_step_check_both_orders():
    for pair in ((97.4, 50.2), (50.2, 97.4)):
        res = {**rec("close_fast", True, tracking=trk(True, pair), outcome=dict(mission_errors=3),
                     checks=None)}
        fig, _, _ = logic.figures(res, ["close_fast"])
        assert fig["fast_trk_map_set"] == 1 and fig["fast_trk_pair_margin_mv"] == 50.2
        assert fig["fast_mission_errors"] == 3
    fig, _, _ = logic.figures({**rec("trk_check_shut", True, tracking=trk(False), mission_errors=0)},
                              ["trk_check_shut"])
    assert fig["trk_check_shut_trk_map_set"] == 0 and "trk_check_shut_trk_pair_margin_mv" not in fig
    fig, _, _ = logic.figures({**rec("close_slow", False, outcome={}, checks=None)}, ["close_slow"])
    assert "slow_trk_map_set" not in fig and fig["failures"] == 1


def test_figures_tracking_rows_and_drift_limit():
    rows = [dict(mission_errors=0), dict(mission_errors=4), dict(mission_errors=1)]
    res = {**rec("trk_map_far", False, rows=rows),
           **rec("trk_drift_down", False, worst_code_off=1.3, limit=1.215, mission_errors=0)}
    fig, failed, _ = logic.figures(res, list(res))
    assert fig["trk_map_far_mission_errors"] == 5
    assert fig["trk_drift_down_worst_code_off"] == 1.3 and fig["trk_drift_down_code_off_limit"] == 1.215
    assert failed == ["trk_map_far", "trk_drift_down"]


def test_garbled_results_line_fails(tmp_path):
    p = tmp_path / "r.jsonl"
    p.write_text(json.dumps(dict(case="a", ok=True)) + "\n{not json\n")
    with pytest.raises(logic.SimError):
        logic.read_results(p)
    p.write_text(json.dumps(dict(ok=True)) + "\n")
    with pytest.raises(logic.SimError):
        logic.read_results(p)


# ------------------------------------------------------------------------------
# the training runner: a missing or garbled parameter set fails
# ------------------------------------------------------------------------------
def test_run_training_refuses_garbled_params(tmp_path):
    with pytest.raises(train.TrainingError):
        train.run_training({"corner": "tt_1v20_25c", "vdd": 1.2}, tmp_path)
    with pytest.raises(train.TrainingError):
        train.run_training("not a dict", tmp_path)


def test_train_cli_missing_and_garbled_files(tmp_path, capsys):
    assert train.main([str(tmp_path / "none.json")]) == 2
    bad = tmp_path / "bad.json"
    bad.write_text("{ garbled")
    assert train.main([str(bad)]) == 2


# ------------------------------------------------------------------------------
# the reset test in Icarus: no unknown output bit during or after reset
# ------------------------------------------------------------------------------
def test_reset_no_unknown_outputs(tmp_path):
    results = tmp_path / "results.jsonl"
    logic.simulate(tmp_path, "test_lane_logic", {"LOGIC_RESULTS": str(results)}, testcase="reset_no_unknown")
    res = logic.read_results(results)
    assert res["reset_no_unknown"]["unknown_outputs"] == 0
    assert res["reset_no_unknown"]["ok"]


# ------------------------------------------------------------------------------
# the bench's measurements on a stand-in model with known levels
# ------------------------------------------------------------------------------
class LevelsModel:
    """levels() gives each slicer's ones and zeros; the eye is shut at the delays in `shut`."""

    def __init__(self, lows, highs, thr, shut=()):
        self.lows, self.highs, self.thr, self.shut = lows, highs, thr, set(shut)

    def levels(self, codes):
        d = codes["delay"]
        ones = [[h - (0.5 if d in self.shut else 0.0), h + 0.1] for h in self.highs]
        zeros = [[lo, lo - 0.1] for lo in self.lows]
        return [np.array(o) for o in ones], [np.array(z) for z in zeros]

    def thresholds(self, codes):
        return self.thr


def test_margin_is_the_smallest_of_eight_in_both_orders():
    import lane_bench as LB
    codes = dict(pu=0, pd=0, trim=0, ref=[0] * 4, delay=0)
    # slicer 0 worst below its threshold (50 mV), then slicer 3 worst above it (40 mV)
    m = LevelsModel(lows=[0.55, 0.3, 0.3, 0.3], highs=[0.9, 0.9, 0.9, 0.64], thr=[0.6] * 4)
    assert abs(LB.margin_mv(m, codes) - 40.0) < 1e-9
    m = LevelsModel(lows=[0.3, 0.3, 0.3, 0.56], highs=[0.65, 0.9, 0.9, 0.9], thr=[0.6] * 4)
    assert abs(LB.margin_mv(m, codes) - 40.0) < 1e-9
    m = LevelsModel(lows=[0.3] * 4, highs=[0.9] * 4, thr=[0.6] * 4)
    assert abs(LB.margin_mv(m, codes) - 300.0) < 1e-9       # not 150 or 600


def test_error_regions_counts_runs_of_shut_codes():
    import lane_bench as LB
    codes = dict(pu=0, pd=0, trim=0, ref=[0] * 4, delay=0)
    lv = dict(lows=[0.3] * 4, highs=[0.9] * 4, thr=[0.6] * 4)
    assert LB.error_regions(LevelsModel(**lv), codes) == 0
    assert LB.error_regions(LevelsModel(**lv, shut=(3, 4, 5)), codes) == 1
    assert LB.error_regions(LevelsModel(**lv, shut=(0, 9, 10)), codes) == 2
    assert LB.error_regions(LevelsModel(**lv, shut=(0, 15)), codes) == 2  # not joined across 15/0


def test_t1_figure_is_the_worst_in_both_orders():
    for losses in ((1.0, 2.5), (2.5, 1.0)):
        rows = [dict(loss_counts=x, error_regions=1, ok=True) for x in losses]
        fig, _, _ = logic.figures({**rec("t1_far_phase", True, rows=rows)}, ["t1_far_phase"])
        assert fig["t1_worst_margin_loss_counts"] == 2.5
        assert fig["t1_runs_with_1_error_regions"] == 2


# ------------------------------------------------------------------------------
# the still-slicer stand-in: alternation inside a band, clean decisions outside
# ------------------------------------------------------------------------------
def still(where, trips_high=(40, 41, 42, 43), trips_low=(20, 21, 22, 23)):
    import lane_bench as LB
    from model.stated import stated_params
    p = stated_params("typical")
    return LB.StillSlicers.placed(p, trips_high, trips_low, where), p


def ones_of_8(m, ref, far="high"):
    """Ones of each slicer in two words at these reference codes."""
    codes = dict(ref=list(ref))
    w = [m.rx_word(codes, far, 0) for _ in range(2)]
    return [sum((x >> i) & 1 for x in w for i in range(k, 16, 4)) for k in range(4)]


def test_still_band_alternates_at_the_trip_code_only():
    m, _ = still("band")
    assert ones_of_8(m, (40, 41, 42, 43)) == [4] * 4
    assert ones_of_8(m, (39, 40, 41, 42)) == [8] * 4
    assert ones_of_8(m, (41, 42, 43, 44)) == [0] * 4
    assert ones_of_8(m, (20, 21, 22, 23), far="low") == [4] * 4
    # unequal codes: each slicer reads its own code
    assert ones_of_8(m, (40, 42, 41, 43)) == [4, 0, 8, 4]


def test_still_between_codes_never_balances():
    m, _ = still("between")
    assert ones_of_8(m, (40, 41, 42, 43)) == [8] * 4
    assert ones_of_8(m, (41, 42, 43, 44)) == [0] * 4


def test_still_band_needs_the_memory():
    import lane_bench as LB
    from model.stated import stated_params
    p = stated_params("typical")
    m = LB.StillSlicers.placed(p, (40,) * 4, (20,) * 4, "band")
    # the same levels with no memory: one side of the threshold, never 4 of 8
    flat = LB.StillSlicers(p, m.level["high"], m.level["low"], kicks=(0.0,) * 4)
    assert ones_of_8(flat, (40,) * 4) == [8] * 4


def test_still_refuses_garbled_input():
    import lane_bench as LB
    from model.lane_model import ModelError
    m, p = still("band")
    with pytest.raises(ModelError):
        m.rx_word(dict(ref=[40, 41, 42]), "high", 0)
    with pytest.raises(ModelError):
        m.rx_word(dict(ref=[40, 41, 42, 64]), "high", 0)
    with pytest.raises(ModelError):
        m.rx_word(dict(ref=[40, 41, 42, 43]), "parked", 0)
    with pytest.raises(ModelError):
        LB.StillSlicers.placed(p, (40,) * 4, (20,) * 4, "inside")
    with pytest.raises(ModelError):
        LB.StillSlicers.placed(p, (63,) * 4, (20,) * 4, "band")
    with pytest.raises(ModelError):
        LB.StillSlicers.placed(p, (40,) * 4, (20,) * 4, "between", kicks=(7e-3,) * 4)
    with pytest.raises(ModelError):
        LB.StillSlicers(p, [0.7] * 3, [0.6] * 4)


# ------------------------------------------------------------------------------
# zq_en runs from (zq_en, zq_clk) samples
# ------------------------------------------------------------------------------
def test_zq_runs_counts_strobes_and_the_first_offset():
    import lane_bench as LB
    log = [(0, 0)] * 3 + [(1, 0)] * 5 + [(1, 1), (1, 1), (1, 0), (1, 1)] + [(0, 0)] * 4 + [(1, 0), (1, 1)]
    runs = LB.zq_runs(log)
    assert [r["en"] for r in runs] == [0, 1, 0, 1]
    assert runs[1] == dict(en=1, start=3, cycles=9, strobes=2, first=5)
    assert runs[2]["cycles"] == 4 and runs[2]["strobes"] == 0 and runs[2]["first"] is None
    assert runs[3]["strobes"] == 1 and runs[3]["first"] == 1
    # a strobe while low is counted in the low run
    runs = LB.zq_runs([(0, 0), (0, 1), (1, 1), (1, 0)])
    assert runs[0]["strobes"] == 1 and runs[1]["strobes"] == 0


def test_figures_zq_enable():
    zq = dict(zq_strobes=10, zq_strobes_off=2, zq_settle_min=25, mission_duty=0.24)
    fig, _, _ = logic.figures({**rec("zq_enable", False, **zq)}, ["zq_enable"])
    assert fig["zq_strobes_without_enable"] == 2 and fig["zq_enable_to_strobe_min_cycles"] == 25
    assert fig["failures"] == 1


# ------------------------------------------------------------------------------
# the ZQ comparator with a placed band
# ------------------------------------------------------------------------------
def pairs(m, target, code, n=1):
    """Ones of swap 0 and of swap 1 in n pairs at this code (the other code 32)."""
    pu, pd = (code, 32) if target == "pu" else (32, code)
    return (sum(m.zq_compare(target, pu, pd, 0) for _ in range(n)),
            sum(m.zq_compare(target, pu, pd, 1) for _ in range(n)))


def test_band_comparator_reads_its_band_both_ways():
    import lane_bench as LB
    m = LB.BandComparator(pu=(19, 23, 1.0), pd=(40, 43, 1.0))
    assert [pairs(m, "pu", c) for c in (18, 19, 23, 24)] == [(0, 1), (0, 0), (0, 0), (1, 0)]
    # a stronger pull-down lowers the node: swap 0 reads 1 below the band
    assert [pairs(m, "pd", c) for c in (39, 40, 43, 44)] == [(1, 0), (0, 0), (0, 0), (0, 1)]
    assert m.centre("pu") == 21.0 and m.centre("pd") == 41.5


def test_band_comparator_partial_edge():
    import lane_bench as LB
    m = LB.BandComparator(pu=(20, 22, 0.25), pd=(40, 43, 0.75))
    assert pairs(m, "pu", 23, 16) == (4, 0)
    assert pairs(m, "pd", 44, 16) == (0, 12)
    assert pairs(m, "pu", 24, 16) == (16, 0)
    assert m.centre("pu") == 21.375 and m.centre("pd") == 41.625


def test_zq_band_case_wants_the_nearest_code_a_half_to_even():
    import lane_bench as LB
    import test_lane_logic as T
    for pu, pd, want_pu, want_pd in T.ZQ_BANDS:
        m = LB.BandComparator(pu=pu, pd=pd)
        assert (round(m.centre("pu")), round(m.centre("pd"))) == (want_pu, want_pd)
    # halves both ways, so a rule that always rounds one way fails a row
    centres = [LB.BandComparator(pu=pu, pd=pd).centre(t) for pu, pd, _, _ in T.ZQ_BANDS for t in ("pu", "pd")]
    halves = [c for c in centres if c % 1 == 0.5]
    assert any(round(c) > c for c in halves) and any(round(c) < c for c in halves)


def test_band_comparator_refuses_garbled_input():
    import lane_bench as LB
    from model.lane_model import ModelError
    for kw in (dict(pu=(23, 19, 1.0)), dict(pu=(0, 5, 1.0)), dict(pd=(40, 62, 1.0)), dict(pd=(40, 43, 0.3)),
               dict(pu=(19, 23)), dict(pu=(19.0, 23, 1.0))):
        with pytest.raises(ModelError):
            LB.BandComparator(**kw)
    m = LB.BandComparator()
    with pytest.raises(ModelError):
        m.zq_compare("pull", 20, 32, 0)
    with pytest.raises(ModelError):
        m.zq_compare("pu", 20, 32, 2)


def test_figures_zq_band_centre():
    rows = [dict(ok=True), dict(ok=False), dict(ok=True)]
    fig, failed, _ = logic.figures({**rec("zq_band_centre", False, rows=rows)}, ["zq_band_centre"])
    assert fig["zq_band_centres_exact"] == 2 and failed == ["zq_band_centre"]
