# ==============================================================================
# logic.py  the logic bench: lane_logic around the model, and the reset test
# ==============================================================================
"""Command bench `logic` (no corners).  Runs every case of tb/test_lane_logic.py in
one Icarus simulation with cocotb and prints

    failures = N                  cases that failed, or that never reported
    out_of_range_reported = N     calibration cases that can't succeed and were reported
    unknown_outputs = N           output bits x or z during or after reset

and further figures with their unit in the name.  Exits non-zero when the
simulation could not run or a case never reported.  By hand:

    python3 benches/logic.py [--workdir DIR] [--case NAME ...]
"""
import argparse
import json
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ["prbs_gen", "prbs_chk", "tx_ser", "rx_des", "tx_fifo", "rx_meas", "lane_regs", "lane_seq",
       "lane_logic"]
CASES = ["reset_no_unknown", "close_slow", "close_typical", "close_fast", "oor_bench_resistor_high",
         "oor_bench_resistor_low", "oor_comparator_stuck", "timeout_far_silent", "timeout_step_limit",
         "ref_hold_band", "ref_between_codes", "r4_temperature_ramp", "s1_word_rotation", "t1_far_phase",
         "t1_no_error_region", "trk_lock", "trk_drift_up", "trk_drift_down", "trk_inverted", "trk_no_crossing",
         "trk_end", "trk_off", "trk_restart", "trk_from_scan", "trk_check_shut", "trk_map_far", "trk_map_tie",
         "r5_thermometer", "tx_fifo_order", "zq_enable", "zq_band_centre"]
OOR_CASES = ["oor_bench_resistor_high", "oor_bench_resistor_low", "oor_comparator_stuck"]


class SimError(RuntimeError):
    """The simulation could not run or left no result."""


# ------------------------------------------------------------------------------
# one Icarus run with cocotb
# ------------------------------------------------------------------------------
def simulate(workdir, test_module, env, testcase=None):
    """Build rtl/ and tb/tb_lane.sv in workdir/sim and run test_module; returns the results xml."""
    from cocotb_tools.runner import get_runner
    workdir = Path(workdir).resolve()
    sim = workdir / "sim"
    sim.mkdir(parents=True, exist_ok=True)
    for p in (str(ROOT), str(ROOT / "tb")):
        if p not in sys.path:
            sys.path.insert(0, p)
    runner = get_runner("icarus")
    sources = [ROOT / "rtl" / f"{m}.sv" for m in RTL] + [ROOT / "tb" / "tb_lane.sv"]
    for s in sources:
        if not s.exists():
            raise SimError(f"missing source {s}")
    log = workdir / "sim.log"
    try:
        runner.build(sources=sources, hdl_toplevel="tb_lane", build_dir=sim, timescale=("1ps", "1ps"),
                     build_args=["-g2012"], always=True, log_file=workdir / "build.log")
        xml = runner.test(test_module=test_module, hdl_toplevel="tb_lane", build_dir=sim, test_dir=sim,
                          extra_env=dict(env, COCOTB_REWRITE_ASSERTION_FILES="test_*.py"),
                          testcase=testcase, log_file=log)
    except Exception as err:                    # the runner raises on a failed build or simulator
        raise SimError(f"simulation did not run: {err} (see {log})") from err
    if not Path(xml).exists():
        raise SimError(f"no results from the simulation (see {log})")
    return Path(xml)


def read_results(path):
    """Lines of JSON written by the cases: {case: record}; a garbled line is an error."""
    out = {}
    if not Path(path).exists():
        return out
    for n, line in enumerate(Path(path).read_text().splitlines(), 1):
        try:
            rec = json.loads(line)
            out[rec["case"]] = rec
        except (json.JSONDecodeError, KeyError) as err:
            raise SimError(f"{path}:{n}: unreadable result ({err})") from err
    return out


# ------------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------------
def trk_figures(fig, name, trk):
    """The delay step's check: TRK_MAP written (1) or 0, and the smaller margin of its pair."""
    fig[f"{name}_trk_map_set"] = int("1" in trk["trk_map"]["value"])
    if "pair_margin_mv" in trk:
        fig[f"{name}_trk_pair_margin_mv"] = min(trk["pair_margin_mv"]["value"])


def figures(res, cases):
    """The bench's figures from the case records; cases that never reported count as failed."""
    missing = [c for c in cases if c not in res]
    failed = [c for c in cases if c in res and not res[c]["ok"]]
    fig = {"failures": len(failed) + len(missing), "cases": len(cases)}
    fig["out_of_range_reported"] = sum(1 for c in OOR_CASES if c in res and res[c].get("reported"))
    if "reset_no_unknown" in res:
        fig["unknown_outputs"] = res["reset_no_unknown"]["unknown_outputs"]
    for kind in ("slow", "typical", "fast"):
        r = res.get(f"close_{kind}")
        if r and r.get("checks"):
            fig[f"{kind}_margin_mv"] = r["checks"]["margin_mv"]["value"]
            fig[f"{kind}_margin_loss_counts"] = r["checks"]["margin_loss_counts"]["value"]
            fig[f"{kind}_echo_dc_mv"] = r["checks"]["echo_dc_mv"]["value"]
            fig[f"{kind}_mission_words"] = r["outcome"].get("mission_words", 0)
        if r and r.get("tracking"):
            trk_figures(fig, kind, r["tracking"])
            fig[f"{kind}_mission_errors"] = r["outcome"].get("mission_errors")
    t1 = res.get("t1_far_phase")
    if t1:
        loss = [row["loss_counts"] for row in t1["rows"] if row["loss_counts"] is not None]
        fig["t1_phase_runs"] = len(t1["rows"])
        if loss:
            fig["t1_worst_margin_loss_counts"] = max(loss)
        for n in (0, 1, 2):
            fig[f"t1_runs_with_{n}_error_regions"] = sum(1 for row in t1["rows"] if row["error_regions"] == n)
    t0 = res.get("t1_no_error_region")
    if t0 and t0["rows"][0]["loss_counts"] is not None:
        fig["t1_no_region_margin_loss_counts"] = t0["rows"][0]["loss_counts"]
    s1 = res.get("s1_word_rotation")
    if s1:
        fig["s1_rotations_intact"] = sum(1 for row in s1["rows"] if row["ok"])
    r4 = res.get("r4_temperature_ramp")
    if r4:
        fig["r4_code_jumps"] = r4["code_jumps"]
    for c in ("trk_drift_up", "trk_drift_down"):
        r = res.get(c)
        if r and r.get("worst_code_off") is not None:
            fig[f"{c}_worst_code_off"] = r["worst_code_off"]
        if r and r.get("limit") is not None:
            fig[f"{c}_code_off_limit"] = r["limit"]
    for c in ("trk_lock", "trk_drift_up", "trk_drift_down", "trk_inverted", "trk_off", "trk_end", "trk_from_scan",
              "trk_check_shut"):
        r = res.get(c)
        if r and "mission_errors" in r:
            fig[f"{c}_mission_errors"] = r["mission_errors"]
    for c in ("trk_no_crossing", "trk_map_far", "trk_map_tie"):
        r = res.get(c)
        if r and r.get("rows"):
            fig[f"{c}_mission_errors"] = sum(row["mission_errors"] for row in r["rows"])
    for c in ("trk_from_scan", "trk_check_shut"):
        r = res.get(c)
        if r and r.get("tracking"):
            trk_figures(fig, c, r["tracking"])
    r5 = res.get("r5_thermometer")
    if r5:
        fig["r5_thermometer_bad_steps"] = r5["therm_bad"]
    for c in ("ref_hold_band", "ref_between_codes"):
        r = res.get(c)
        if r:
            fig[f"{c}_words"] = r["outcome"]["words"]
    zb = res.get("zq_band_centre")
    if zb:
        fig["zq_band_centres_exact"] = sum(1 for row in zb["rows"] if row["ok"])
    zq = res.get("zq_enable")
    if zq:
        fig["zq_strobes"] = zq["zq_strobes"]
        fig["zq_strobes_without_enable"] = zq["zq_strobes_off"]
        if zq["zq_settle_min"] is not None:
            fig["zq_enable_to_strobe_min_cycles"] = zq["zq_settle_min"]
        fig["zq_mission_enable_duty"] = zq["mission_duty"]
    return fig, failed, missing


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--workdir", type=Path,
                    default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "bench")))
    ap.add_argument("--case", nargs="*", help="run only these cases")
    a = ap.parse_args(argv)
    cases = a.case or CASES
    for c in cases:
        if c not in CASES:
            ap.error(f"unknown case {c}")
    a.workdir = a.workdir.resolve()
    a.workdir.mkdir(parents=True, exist_ok=True)
    results = a.workdir / "results.jsonl"
    results.unlink(missing_ok=True)
    try:
        simulate(a.workdir, "test_lane_logic", {"LOGIC_RESULTS": str(results)}, testcase=a.case or None)
        res = read_results(results)
    except SimError as err:
        print(f"logic: {err}", file=sys.stderr)
        return 2
    fig, failed, missing = figures(res, cases)
    for c in failed:
        print(f"logic: failed: {c}", file=sys.stderr)
    for c in missing:
        print(f"logic: never reported: {c}", file=sys.stderr)
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    fig["cpu_s"] = ru.ru_utime + ru.ru_stime
    for k, v in fig.items():
        print(f"{k} = {v:.4g}" if isinstance(v, float) else f"{k} = {v}")
    if missing or "unknown_outputs" not in fig and "reset_no_unknown" in cases:
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
