# ==============================================================================
# test_params.py  the model's parameter schema, validation and files
# ==============================================================================
import copy
import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import params as P          # noqa: E402
from model.stated import stated_params  # noqa: E402


@pytest.fixture(scope="module")
def good():
    return stated_params("typical")


def test_stated_sets_are_valid():
    for kind in ("slow", "typical", "fast"):
        assert P.validate(stated_params(kind))["corner"].split("_")[0] in ("ss", "tt", "ff")


def test_save_and_load_round_trip(good, tmp_path):
    P.save(good, tmp_path / "p.json")
    assert P.load(tmp_path / "p.json") == json.loads(json.dumps(good))


@pytest.mark.parametrize("edit", [
    lambda p: p.pop("r_pu_ohm"),                                     # missing
    lambda p: p.update(extra_field=1.0),                            # unknown
    lambda p: p["r_pd_ohm"].pop(),                                   # 63 codes
    lambda p: p["vref_v"].__setitem__(10, math.nan),                 # not finite
    lambda p: p["r_pu_ohm"].__setitem__(30, p["r_pu_ohm"][29] + 1),  # pull-up not falling with code
    lambda p: p["g_leg_s"].__setitem__(5, p["g_leg_s"][4]),          # legs not rising with code
    lambda p: p["vref_v"].reverse(),                                 # references falling
    lambda p: p["t_sample_s"][3].__setitem__(2, -1e-12),             # instant outside 4 UI
    lambda p: p["t_sample_s"].pop(),                                 # 15 delay codes
    lambda p: p.update({k: p[k][:40] for k in ("far_step_v",) + P.OWN_STEPS}),   # too short
    lambda p: p.update(own_fall_hi_v=p["own_fall_hi_v"][:-1]),       # grids differ
    lambda p: p.pop("own_rise_hi_v"),                                # a step missing
    lambda p: p.pop("own_fall_lo_v"),
    lambda p: p.update(own_step_v=p.pop("own_rise_lo_v")),           # the one step of old
    lambda p: p["own_fall_lo_v"].__setitem__(0, 0.01),               # not from 0 V
    lambda p: p.update(own_fall_lo_v=[-x for x in p["own_fall_lo_v"]]),  # a fall with a rise's sign
    lambda p: p.update(own_rise_hi_v=[-x for x in p["own_rise_hi_v"]]),
    lambda p: p.update(far_step_v=[0.0] * len(p["far_step_v"])),     # no far bit at sum
    lambda p: p.update(vdd="1.2"),                                   # text for a number
    lambda p: p.update(vdd=True),                                    # a flag for a number
    lambda p: p.update(r_p_ohm=-2000.0),                             # negative resistor
    lambda p: p.update(ui_s=2 * P.UI),                               # another rate
    lambda p: p.update(run=""),                                      # no run named
    lambda p: p.pop("ph_map"),                                       # no detector decisions
    lambda p: p["ph_map"].pop(),                                     # 15 codes
    lambda p: p["ph_map"].__setitem__(4, 2),                         # not a decision
    lambda p: p["ph_map"].__setitem__(4, 0.5),
    lambda p: p["ph_map"].__setitem__(4, True),                      # a flag for a decision
])
def test_garbled_sets_raise(good, edit):
    p = copy.deepcopy(good)
    edit(p)
    with pytest.raises(P.ParamsError):
        P.validate(p)


def test_missing_or_garbled_file_raises(tmp_path):
    with pytest.raises(P.ParamsError):
        P.load(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text("{ not json")
    with pytest.raises(P.ParamsError):
        P.load(tmp_path / "bad.json")
    (tmp_path / "list.json").write_text("[1, 2]")
    with pytest.raises(P.ParamsError):
        P.load(tmp_path / "list.json")
