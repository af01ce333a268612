# ==============================================================================
# training.py  block runs, model and the logic's training at a corner
# ==============================================================================
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model import extract, params as P          # noqa: E402
from model.lane_model import LaneModel          # noqa: E402
import train                                    # noqa: E402


class TrainingError(RuntimeError):
    """Block runs, model or training that did not finish."""


def cpu_children():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    s = resource.getrusage(resource.RUSAGE_SELF)
    return r.ru_utime + r.ru_stime + s.ru_utime + s.ru_stime


# ------------------------------------------------------------------------------
# the chain: block simulations -> model -> logic -> codes -> worst TX phase
# ------------------------------------------------------------------------------
def train_at_corner(work, header, netlist, corner, vdd, temp):
    """Codes found by the logic on this corner's model, the model's worst TX phase, and the model."""
    work = Path(work)
    checks = {}
    prm = extract.extract(work / "extract", header, netlist, corner, vdd, temp, figures=checks)
    P.validate(prm)
    P.save(prm, work / "params.json")
    # cpu_training_s: this process and its children between the marks; where a bench runs
    # block decks beside the training, a deck that ends in between counts here too.
    c1 = cpu_children()
    res = train.run_training(prm, work / "train")
    c2 = cpu_children()
    codes = res["codes"]
    model = LaneModel(prm)
    tx_phase_s = float(model.worst_tx_phase(codes))
    return dict(params=prm, model=model, codes=codes, training=res, tx_phase_s=tx_phase_s,
                cpu_extract_s=checks.pop("cpu_s"), cpu_training_s=c2 - c1, extract_checks=checks)


def code_figures(codes):
    """The trained codes as `name = number` figures."""
    out = {"pu_code": codes["pu"], "pd_code": codes["pd"], "trim_code": codes["trim"],
           "delay_code": codes["delay"]}
    for k, r in enumerate(codes["ref"]):
        out[f"ref{k}_code"] = r
    return out


def train_figures(res):
    """The training's own figures (status, checks against the model's optimum) as train_NAME."""
    codes = {"pu", "pd", "trim", "delay", "ref0", "ref1", "ref2", "ref3"}
    return {f"train_{k}": float(v) for k, v in train.lines(res) if k not in codes}
