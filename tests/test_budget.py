# ==============================================================================
# test_budget.py  known answers of the eye budget on a made-up run
# ==============================================================================
import json
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(CASES))
from model import budget as B         # noqa: E402
from model import lane_model as LM    # noqa: E402
from model import params as P         # noqa: E402
from model import stateye as SE       # noqa: E402
import budget_case as C               # noqa: E402

MV = 0.05                              # mV: the case's own-step settling leaves < 0.04 mV


@pytest.fixture(scope="module")
def case(tmp_path_factory):
    run = C.write(tmp_path_factory.mktemp("lane"))
    return B.load_run(run), B.eye_budget(B.load_run(run))


# ------------------------------------------------------------------------------
# known answers (budget_case.py's docstring derives them)
# ------------------------------------------------------------------------------
def test_dc_swings_and_own_echo_sign(case):
    _, f = case
    assert f["far_swing_pad_mv"] == pytest.approx(400.0, abs=1e-3)
    assert f["far_swing_pad_own_high_mv"] == pytest.approx(400.0, abs=1e-3)
    assert f["far_swing_sum_mv"] == pytest.approx(200.0, abs=1e-3)
    assert f["echo_dc_far_low_mv"] == pytest.approx(-12.5, abs=1e-3)     # a weak replica pull: sum falls
    assert f["echo_dc_far_high_mv"] == pytest.approx(-12.5, abs=1e-3)


def test_dc_supply_of_driver_and_replica(case):
    _, f = case
    assert f["drv_dc_power_far_low_mw"] == pytest.approx(4.8, abs=1e-4)   # 9.6 mW half the time
    assert f["drv_dc_power_far_prbs_mw"] == pytest.approx(2.4, abs=1e-4)  # own high, far low: a quarter
    assert f["rep_dc_power_mw"] == pytest.approx(1.125, abs=1e-4)        # 2.25 mW while own is high
    assert f["drv_rep_dc_energy_pj_per_bit"] == pytest.approx(3.525 / 4.8, abs=1e-5)


def test_eye_terms_add_up_to_the_model_eye(case):
    _, f = case
    assert f["far_cursor_main_mv"] == pytest.approx(200.0, abs=MV)
    assert f["channel_loss_mv"] == pytest.approx(0.0, abs=MV)
    assert f["isi_run_mv"] == pytest.approx(0.0, abs=MV)
    assert f["eye_far_mv"] == pytest.approx(200.0, abs=MV)
    assert f["eye_far_worst_pattern_mv"] == pytest.approx(200.0, abs=MV)
    assert f["echo_dc_eye_loss_mv"] == pytest.approx(12.5, abs=MV)
    assert f["echo_edge_half_spread_mv"] == pytest.approx(8.0, abs=MV)
    assert f["echo_edge_eye_loss_mv"] == pytest.approx(16.0, abs=MV)      # +8 on a 0, -8 on a 1
    assert f["eye_model_mv"] == pytest.approx(171.5, abs=MV)
    assert f["eye_model_level_mv"] == pytest.approx(693.75, abs=MV)       # (779.5 + 608) / 2
    assert f["eye_left_mv"] == pytest.approx(8.5, abs=MV)
    total = (f["far_swing_sum_mv"] - f["channel_loss_mv"] - f["isi_run_mv"] - f["echo_dc_eye_loss_mv"]
             - f["echo_edge_eye_loss_mv"])
    assert total == pytest.approx(f["eye_model_mv"], abs=1e-9)


def test_terms_sum_to_the_models_sum(case):
    run, _ = case
    inp, codes = run["inputs"], run["codes"]
    m = LM.LaneModel(run["params"], noise_v=0.0)
    t = B.terms_at(m, inp, codes, inp["sample_s"])
    v = m.sum_at(inp["sample_s"], inp["far_bits"], inp["near_bits"], codes, inp["near_launch_s"][0],
                 inp["far_t0_s"])
    assert np.allclose(sum(t.values()), v, atol=1e-12)


def test_dc_nodes_agree_with_the_model_and_follow_the_own_bit(case):
    run, _ = case
    p, codes = run["params"], run["codes"]
    for own in (0, 1):
        for far in (0, 1):
            pad, rep, s = B.dc_nodes(p, own, far, codes)
            assert s == LM.dc_sum(p, own, far, codes["pu"], codes["pd"], codes["trim"])
    assert B.dc_nodes(p, 1, 0, codes)[0] == pytest.approx(0.8, abs=1e-6)
    assert B.dc_nodes(p, 1, 0, codes)[1] == pytest.approx(0.375, abs=1e-6)


def test_sampling_on_exact_instants_and_the_best_phase(case):
    _, f = case
    assert abs(f["jitter_pp_ps"]) < 1e-3 and abs(f["skew_pp_ps"]) < 1e-3
    assert f["instant_lane_less_model_ps"] == pytest.approx(0.0, abs=1e-3)
    assert f["jitter_eye_loss_mv"] == pytest.approx(0.0, abs=1e-6)
    assert f["eye_model_best_shift_mv"] == pytest.approx(187.5, abs=MV)   # past the 8 mV bump
    assert f["phase_eye_loss_mv"] == pytest.approx(16.0, abs=MV)


def test_decision_terms(case):
    _, f = case
    assert f["ref_lsb_mv"] == pytest.approx(5.0, abs=1e-6)
    assert f["slicer_offset_model_worst_mv"] == pytest.approx(-2.0, abs=1e-9)
    assert f["lane_level_less_threshold_mv"] == pytest.approx(-2.0, abs=1e-6)   # 700 - (700 + 2)
    assert f["model_level_less_threshold_mv"] == pytest.approx(-8.25, abs=MV)   # 693.75 - 702
    assert f["margin_lane_mv"] == pytest.approx(88.0, abs=1e-6)                 # 180 / 2 - 2


@pytest.mark.parametrize("offsets, worst", [([1e-3, -2e-3, 0.0, 0.0], -2.0), ([-2e-3, 1e-3, 0.0, 0.0], -2.0),
                                            ([3e-3, -2e-3, 0.0, 0.0], 3.0), ([-2e-3, 3e-3, 0.0, 0.0], 3.0)])
def test_worst_threshold_in_either_order(tmp_path, offsets, worst):
    f = B.eye_budget(B.load_run(C.write(tmp_path, offsets=offsets)))
    assert f["lane_level_less_threshold_mv"] == pytest.approx(worst, abs=1e-6)       # threshold vref - offset
    assert f["slicer_offset_model_worst_mv"] == pytest.approx(worst, abs=1e-9)


@pytest.mark.parametrize("skew, worst", [((0.0, 5e-12, 0.0, 0.0), 3.75), ((0.0, -5e-12, 0.0, 0.0), -3.75),
                                         ((0.0, 0.0, 5e-12, 0.0), 3.75)])
def test_skew_and_jitter_known(tmp_path, skew, worst):
    f = B.eye_budget(B.load_run(C.write(tmp_path, skew=skew, jitter=2e-12)))
    assert f["skew_pp_ps"] == pytest.approx(5.0, abs=1e-6)
    assert f["skew_worst_ps"] == pytest.approx(worst, abs=1e-6)
    assert f["jitter_pp_ps"] == pytest.approx(4.0, abs=1e-6)
    assert f["jitter_rms_ps"] == pytest.approx(2.0, abs=1e-6)
    assert f["instant_lane_less_model_ps"] == pytest.approx(sum(skew) / 4 * 1e12, abs=1e-6)
    assert f["eye_model_mv"] == pytest.approx(171.5, abs=MV)               # all inside the flat part


def test_echo_residue_known(tmp_path):
    f = B.echo_budget(B.load_run(C.write(tmp_path, echo=True), echo=True))
    for side in ("high", "low"):
        assert f[f"echo_model_{side}_mv"] == pytest.approx(14.25, abs=MV)   # (8 + 12.5 + 8) / 2
    assert f["echo_lane_high_mv"] == 15.0 and f["echo_lane_low_mv"] == 16.0


def test_stat_terms_repeat_the_statistical_eye(case):
    run, _ = case
    f = B.stat_budget(run)
    m = LM.LaneModel(run["params"], noise_v=0.0)
    e = SE.model_eye(m, run["codes"], f["stat_tx_phase_ps"] * 1e-12)
    assert f["stat_height_mv"] == pytest.approx(e["height_v"] * 1e3, abs=1e-9)
    assert f["stat_height_mv"] < f["stat_no_noise_height_mv"] - 10.0          # 3 mV rms: ~7 sigma a side
    assert f["stat_height_mv"] < f["stat_deterministic_height_mv"] - 10.0
    assert f["stat_width_ui"] < f["stat_deterministic_width_ui"]


def test_the_command_prints_named_figures(tmp_path, capsys):
    run = C.write(tmp_path / "lane")
    echo = C.write(tmp_path / "echo", echo=True)
    assert B.main([str(run), "--echo", str(echo), "--no-stat"]) == 0
    lines = [x for x in capsys.readouterr().out.splitlines() if not x.startswith("*")]
    figs = dict(x.split(" = ") for x in lines)
    assert all(B.FIGURE.match(x) for x in lines)
    assert float(figs["eye_model_mv"]) == pytest.approx(171.5, abs=MV)
    assert float(figs["echo_model_high_mv"]) == pytest.approx(14.25, abs=MV)


# ------------------------------------------------------------------------------
# missing and garbled inputs fail
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["train/params.json", "train/train/training.json", "lane_model_inputs.json",
                                  "command.log"])
def test_a_missing_file_fails(tmp_path, name):
    run = C.write(tmp_path)
    (run / name).unlink()
    with pytest.raises((B.BudgetError, P.ParamsError)):
        B.load_run(run)
    assert B.main([str(run), "--no-stat"]) == 1


def test_garbled_inputs_fail(tmp_path):
    run = C.write(tmp_path)
    shutil.copy(CASES / "budget_inputs_garbled.json", run / "lane_model_inputs.json")
    with pytest.raises(B.BudgetError, match="not JSON"):
        B.load_run(run)


def test_garbled_log_fails(tmp_path):
    run = C.write(tmp_path)
    shutil.copy(CASES / "budget_log_garbled.log", run / "command.log")
    with pytest.raises(B.BudgetError, match="not a `name = number` line"):
        B.load_run(run)


@pytest.mark.parametrize("edit, message", [
    (lambda d: d.update(sample_label=d["sample_label"][:-1]), "values for"),
    (lambda d: d["sample_label"].__setitem__(3, 2), "labels"),
    (lambda d: d["far_bits"].__setitem__(0, 2), "bits"),
    (lambda d: d["sample_s"].__setitem__(5, None), "not numbers|finite"),
    (lambda d: d.pop("near_launch_s"), "no near_launch_s"),
    (lambda d: d.update(corner="ss_1v14_125c"), "parameters at"),
    (lambda d: d.update(ui_s=4e-10), "UI"),
])
def test_garbled_fields_fail(tmp_path, edit, message):
    run = C.write(tmp_path)
    d = json.loads((run / "lane_model_inputs.json").read_text())
    edit(d)
    (run / "lane_model_inputs.json").write_text(json.dumps(d))
    with pytest.raises(B.BudgetError, match=message):
        B.load_run(run)


def test_a_log_without_a_figure_fails(tmp_path):
    run = C.write(tmp_path)
    (run / "command.log").write_text(C.LANE_LOG.replace("eye_width_ui = 0.8\n", ""))
    with pytest.raises(B.BudgetError, match="no eye_width_ui"):
        B.load_run(run)


def test_codes_out_of_range_fail(tmp_path):
    run = C.write(tmp_path)
    (run / "train" / "train" / "training.json").write_text(json.dumps({"outcome": {"codes": dict(C.CODES, pu=64)}}))
    with pytest.raises(LM.ModelError):
        B.load_run(run)
