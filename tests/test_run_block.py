# ==============================================================================
# test_run_block.py  the block runner's range check (--within)
# ==============================================================================
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import run_block as R  # noqa: E402


def test_a_figure_inside_its_range_passes():
    assert R.out_of_range({"zq_dc_drv_r_pu_ohm": 49.3}, [("zq_dc_drv_r_pu_ohm", "45", "55")]) == []


def test_a_figure_twice_too_high_or_half_too_low_misses():
    hi = R.out_of_range({"r": 98.6}, [("r", "45", "55")])
    lo = R.out_of_range({"r": 24.7}, [("r", "45", "55")])
    assert len(hi) == 1 and "98.6 outside 45..55" in hi[0]
    assert len(lo) == 1 and "24.7 outside 45..55" in lo[0]


def test_only_the_missed_check_is_named_in_either_order():
    figs = {"a": 50.0, "b": 65.3}
    for checks in ([("a", 45, 55), ("b", 45, 55)], [("b", 45, 55), ("a", 45, 55)]):
        misses = R.out_of_range(figs, checks)
        assert len(misses) == 1 and misses[0].startswith("b = 65.3")


def test_a_missing_or_non_finite_figure_or_an_empty_range_misses():
    assert "printed no such figure" in R.out_of_range({}, [("r", 45, 55)])[0]
    assert "not a number" in R.out_of_range({"r": math.nan}, [("r", 45, 55)])[0]
    assert "is empty" in R.out_of_range({"r": 50.0}, [("r", 55, 45)])[0]
