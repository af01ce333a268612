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
