# ==============================================================================
# run.py  the logic through the kit's stock OpenROAD flow
# ==============================================================================
"""Run ORFS on lane_logic (flow/config.mk) in build/flow/ and print its figures.

    python3 flow/run.py [--plot doc/plots/flow_lane_logic.png]

Prints `name = number` lines: setup_slack_ns and hold_slack_ns (the worst of
the slow and fast corners, each timed alone on the routed design with its
SPEF and the SDC's 5% derates), the same for each corner, route_violations,
cells, cell_area_um2, core_area_um2 and flow_cpu_s.  A step that fails, a
missing report or an unread figure exits non-zero.
"""
import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
WORK = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow" if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM = FLOW_HOME / "platforms" / "ihp-sg13g2"
LIBS = {
    "slow": PLATFORM / "lib" / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": PLATFORM / "lib" / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
THREADS = 2                 # CPU binds CI on 8 cores; four threads cost ~25% more in detailed routing
RESULTS = WORK / "results" / "ihp-sg13g2" / "lane_logic" / "base"
LOGS = WORK / "logs" / "ihp-sg13g2" / "lane_logic" / "base"
NUM = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


class FlowError(Exception):
    """A step failed or a figure could not be read."""


def sh(cmd, log, env=None):
    with open(log, "w") as out:
        rc = subprocess.run(cmd, cwd=ROOT, stdout=out, stderr=subprocess.STDOUT, env=env).returncode
    if rc != 0:
        tail = "".join(Path(log).read_text(errors="replace").splitlines(True)[-15:])
        raise FlowError(f"{' '.join(map(str, cmd[:3]))} ... exited {rc} (see {log}):\n{tail}")
    return Path(log).read_text(errors="replace")


# ------------------------------------------------------------------------------
# steps
# ------------------------------------------------------------------------------
def check_tools():
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not installed")
    if not (FLOW_HOME / "Makefile").is_file():
        raise FlowError(f"no ORFS Makefile under {FLOW_HOME}")
    for lib in LIBS.values():
        if not lib.is_file():
            raise FlowError(f"missing Liberty {lib}")


def check_sdc():
    """The committed SDC must be what flow/sdc.py writes from the committed figures."""
    fresh = WORK / "lane_logic.sdc"
    sh([sys.executable, "flow/sdc.py", "--out", str(fresh)], WORK / "sdc.log")
    if fresh.read_text() != (FLOW / "lane_logic.sdc").read_text():
        raise FlowError("flow/lane_logic.sdc differs from what flow/sdc.py writes: run python3 flow/sdc.py")


def run_orfs():
    for d in ("logs", "objects", "reports", "results"):
        shutil.rmtree(WORK / d, ignore_errors=True)
    sh(["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={WORK}",
        f"NUM_CORES={THREADS}", "finish"], WORK / "make.log")
    for f in ("6_final.odb", "6_final.gds", "6_final.spef", "1_2_yosys.v"):
        if not (RESULTS / f).is_file():
            raise FlowError(f"the flow left no {f}")


def parse_violations(texts):
    """The last detailed-route violation count in the route logs' texts."""
    counts = []
    for text in texts:
        counts += re.findall(r"Number of violations = (\d+)", text)
    if not counts:
        raise FlowError("no detailed-route violation count in the route logs")
    return int(counts[-1])


def parse_slack(text):
    """{'setup': ns, 'hold': ns} from one corner's report.tcl log."""
    got = {}
    for kind, key in (("max", "setup"), ("min", "hold")):
        m = re.findall(rf"^worst slack {kind} {NUM}\s*$", text, re.M)
        if len(m) != 1:
            raise FlowError(f"no single '{kind}' worst slack")
        got[key] = float(m[0])
    m = re.findall(r"^endpoints = (\d+)$", text, re.M)
    if len(m) != 1 or int(m[0]) == 0:
        raise FlowError("no timed endpoint")
    # check_setup: unconstrained endpoints, missing port delays, unclocked registers, loops
    got["check_setup"] = len(re.findall(r"^Warning: There (?:is|are) \d+ ", text, re.M))
    return got


def worst(slack):
    """Worst setup and hold of {corner: {'setup', 'hold'}}, and each corner's."""
    if not slack:
        raise FlowError("no corner timed")
    figs = {"setup_slack_ns": min(s["setup"] for s in slack.values()),
            "hold_slack_ns": min(s["hold"] for s in slack.values())}
    for c, s in slack.items():
        figs[f"setup_slack_{c}_ns"] = s["setup"]
        figs[f"hold_slack_{c}_ns"] = s["hold"]
    figs["check_setup_warnings"] = sum(s.get("check_setup", 0) for s in slack.values())
    return figs


def route_violations():
    logs = sorted(LOGS.glob("5_*route*.log"))
    return parse_violations(log.read_text(errors="replace") for log in logs)


def corner_slack(corner):
    env = dict(os.environ, LANE_LIB=str(LIBS[corner]), LANE_ODB=str(RESULTS / "6_final.odb"),
               LANE_SDC=str(FLOW / "lane_logic.sdc"), LANE_SPEF=str(RESULTS / "6_final.spef"))
    log = WORK / f"report_{corner}.log"
    text = sh(["openroad", "-no_init", "-threads", "1", "-exit", str(FLOW / "report.tcl")], log, env=env)
    try:
        return parse_slack(text)
    except FlowError as e:
        raise FlowError(f"{corner}: {e} in {log}") from None


def cells_and_area():
    text = sh(["openroad", "-no_init", "-threads", "1", "-exit", str(FLOW / "cells.tcl")],
              WORK / "cells.log", env=dict(os.environ, LANE_ODB=str(RESULTS / "6_final.odb")))
    out = {}
    for name in ("cells", "fill_cells", "cell_area_um2", "core_area_um2", "die_area_um2"):
        m = re.findall(rf"^{name} = {NUM}$", text, re.M)
        if len(m) != 1:
            raise FlowError(f"no {name} in {WORK / 'cells.log'}")
        out[name] = float(m[0])
    return out


def plot(png):
    py = os.environ.get("PYTHON_EXE", "python3")
    text = sh([py, "layout/plot.py", str(RESULTS / "6_final.gds"), str(png), "--width", "700",
               "--by", "routed by the stock OpenROAD flow (flow/run.py)", "--hide", "189/0", "189/4"],
              WORK / "plot.log")
    print(text.strip(), file=sys.stderr)


# ------------------------------------------------------------------------------
# main
# ------------------------------------------------------------------------------
def main():
    ap = argparse.ArgumentParser(description="lane_logic through the stock OpenROAD flow")
    ap.add_argument("--plot", type=Path, help="also draw the routed GDS to this PNG")
    a = ap.parse_args()
    WORK.mkdir(parents=True, exist_ok=True)
    try:
        check_tools()
        check_sdc()
        run_orfs()
        viol = route_violations()
        slack = {c: corner_slack(c) for c in LIBS}
        ca = cells_and_area()
        if a.plot:
            plot(a.plot)
    except FlowError as e:
        print(f"flow: {e}", file=sys.stderr)
        return 1
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    figs = worst(slack)
    figs["route_violations"] = viol
    figs.update(ca)
    figs["flow_cpu_s"] = cpu.ru_utime + cpu.ru_stime
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    print(f"(work folder {WORK})", file=sys.stderr)
    if figs["check_setup_warnings"]:
        print(f"flow: check_setup found what the SDC leaves untimed (see {WORK}/report_*.log)", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
