# ==============================================================================
# train.py  the logic's calibration and training on one corner's model
# ==============================================================================
"""run_training(params, workdir) runs rtl/ in Icarus with cocotb around
LaneModel(params) with the register defaults and returns the codes, the status,
the trace and the checks against the model's optimum.  By hand:

    python3 benches/train.py PARAMS.json [--plot PNG] [--workdir DIR]
    python3 benches/train.py --stated typical --plot doc/plots/training_trace_typical.png
"""
import argparse
import json
import sys
import tempfile
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from logic import SimError, simulate          # noqa: E402
from model import params as P                 # noqa: E402

TRACE_COLUMNS = ("word", "pu", "pd", "trim", "ref0", "ref1", "ref2", "ref3", "delay")


class TrainingError(RuntimeError):
    """The training could not run or left no result."""


# ------------------------------------------------------------------------------
# one training
# ------------------------------------------------------------------------------
def run_training(params, workdir):
    """Codes, status, out_of_range, trace, optimum and checks; raises TrainingError."""
    try:
        params = P.validate(params)
    except Exception as err:
        raise TrainingError(f"parameters: {err}") from err
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    pfile, ofile = workdir / "params.json", workdir / "training.json"
    P.save(params, pfile)
    ofile.unlink(missing_ok=True)
    try:
        simulate(workdir, "train_case", {"TRAIN_PARAMS": str(pfile), "TRAIN_OUT": str(ofile)})
    except SimError as err:
        raise TrainingError(str(err)) from err
    if not ofile.exists():
        raise TrainingError(f"the training left no result (see {workdir / 'sim.log'})")
    r = json.loads(ofile.read_text())
    out = r["outcome"]
    return {
        "codes": out["codes"],
        "status": dict(done=out["done"], fail=out["fail"], timeout=out["timeout"], hung=out["hung"],
                       step=out["step"], flags=out["flags"], register=out["status"]),
        "out_of_range": out["out_of_range"],
        "trace": r["trace"],
        "optimum": r["optimum"],
        "checks": r["checks"],
        "ok": r["ok"],
        "run": params.get("run", ""),
        "corner": params.get("corner", ""),
        "mission_errors": out.get("mission_errors"),
        "mission_words": out.get("mission_words"),
        "mission_delays": out.get("mission_delays"),
        "trk_map": out.get("trk_map"),
        "ph_map": out.get("ph_map"),
        "trk_status": out.get("trk_status"),
        "words": out["words"],
    }


# ------------------------------------------------------------------------------
# report and plot
# ------------------------------------------------------------------------------
def lines(res):
    c = res["codes"]
    out = [("pu", c["pu"]), ("pd", c["pd"]), ("trim", c["trim"])]
    out += [(f"ref{k}", v) for k, v in enumerate(c["ref"])]
    out += [("delay", c["delay"]), ("failed", int(res["status"]["fail"] or res["status"]["hung"])),
            ("out_of_range", int(res["out_of_range"])), ("words", res["words"])]
    for k, v in res["checks"].items():
        out.append((k, v["value"]))
    out.append(("checks_failed", sum(1 for v in res["checks"].values() if not v["ok"])))
    if res["mission_errors"] is not None:
        out += [("mission_errors", res["mission_errors"]), ("mission_words", res["mission_words"])]
    return out


def plot(res, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    tr = res["trace"]
    fig, ax = plt.subplots(figsize=(7.0, 3.8), dpi=100)
    for i, name in enumerate(TRACE_COLUMNS[1:], 1):
        x = [row[0] for row in tr] + [res["words"]]
        y = [row[i] for row in tr] + [tr[-1][i]]
        ax.step(x, y, where="post", lw=1, label=name)
    ax.set_xlabel("RX word (16 UI each)")
    ax.set_ylabel("code")
    run = textwrap.shorten(res["run"], 110)
    ax.set_title(f"benches/train.py: the logic's training on the model, {res['corner']}\n{run}", fontsize=7)
    ax.legend(fontsize=6, loc="center left", bbox_to_anchor=(1.01, 0.5))
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("params", nargs="?", type=Path)
    ap.add_argument("--stated", choices=("slow", "typical", "fast"), help="model.stated parameters")
    ap.add_argument("--plot", type=Path)
    ap.add_argument("--workdir", type=Path)
    a = ap.parse_args(argv)
    if (a.params is None) == (a.stated is None):
        ap.error("give PARAMS.json or --stated KIND")
    try:
        if a.stated:
            from model.stated import stated_params
            params = stated_params(a.stated)
        else:
            params = P.load(a.params)
    except Exception as err:
        print(f"train: {err}", file=sys.stderr)
        return 2
    workdir = a.workdir or Path(tempfile.mkdtemp(prefix="train_", dir=ROOT / "build"))
    try:
        res = run_training(params, workdir)
    except TrainingError as err:
        print(f"train: {err}", file=sys.stderr)
        return 2
    for k, v in lines(res):
        print(f"{k} = {v:.4g}" if isinstance(v, float) else f"{k} = {v}")
    if a.plot:
        plot(res, a.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
