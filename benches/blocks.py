# ==============================================================================
# blocks.py  block benches, model and the logic's training at a corner
# ==============================================================================
import argparse
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice      # noqa: E402
import training   # noqa: E402

# ------------------------------------------------------------------------------
# block decks: deck -> {figure printed by the deck: row figure name}
# zq_cmp's own deck (~340 CPU s) runs by hand (make bench-zq_cmp); the model's
# extraction measures the comparator at every corner in each bench.
# ------------------------------------------------------------------------------
# Longest first.  The transmit path's decks that carry no row of this bench (drv_skew: R7's
# pad-vs-rep skew, gate edges, power; drv_sst: R3's codes 0 and 63; zq_rep: the ZQ copies)
# run in the echo bench (benches/lane.py --echo), so the circuit fault's reruns of this
# bench at three corners don't repeat them.
DECKS = {
    "mux4_ea":     {"ui_spread_ps": "ui_spread_ps"},
    "ckdly":       {"delay_span_ui": "delay_span_ui"},
    "slicer_kick": {},
    "pad_io":      {},
}
DECK_JOBS = min(2, os.cpu_count() or 1)

# A deck's raw measures (times, levels) stay in its log; figures carry a unit in their name.
UNITS = ("_ps", "_mv", "_ohm", "_pct", "_ui", "_mw", "_uw", "_ff", "_code", "_steps", "_errors")


def is_figure(name):
    return name.endswith(UNITS)


def drawn_loads(deck_text):
    """The MUX deck with a second predrv in place of predrv_rep on outb: the same input
    stage and input wire, so that the drawn block's own bench holds drawn cells only."""
    lines = deck_text.splitlines(True)
    hits = [i for i, ln in enumerate(lines) if ln.split()[-1:] == ["predrv_rep"] and not ln.startswith("*")]
    if len(hits) != 1:
        raise spice.SimError(f"blocks: expected one predrv_rep instance in the MUX deck, found {len(hits)}")
    i = hits[0]
    lines[i] = lines[i].rstrip("\n")[: -len("predrv_rep")] + "predrv\n"
    return "".join(lines)


def run_deck(deck, base, header, netlist, drawn):
    """One block deck in its own folder: its figures, or the SimError that stopped it."""
    path = spice.ROOT / "benches" / f"{deck}.sp"
    work = spice.prepare(base / deck, header, netlist)
    try:
        if not path.exists():
            raise spice.SimError(f"no bench deck {path}")
        text = path.read_text()
        figs = spice.run(drawn_loads(text) if drawn and deck == "mux4_ea" else text, work, name=deck)
        if not figs:
            raise spice.SimError(f"{deck}: the deck printed no figure")
    except spice.SimError as err:
        return err
    return figs


def start_decks(pool, base, header, netlist, only, drawn=False):
    """Every block deck submitted to the pool, in DECKS order."""
    return {deck: pool.submit(run_deck, deck, base, header, netlist, drawn)
            for deck in DECKS if not only or deck in only}


def print_decks(futures):
    """Each deck's figures in DECKS order; returns the names of the decks that failed."""
    failed = []
    for deck, fut in futures.items():
        figs = fut.result()
        if isinstance(figs, spice.SimError):
            print(f"blocks: {figs}", file=sys.stderr)
            failed.append(deck)
            continue
        rows = DECKS.get(deck, {})              # a deck of another bench (drv_skew): figures only
        for k, v in figs.items():
            if k in rows or is_figure(k):
                print(f"{rows.get(k, deck + '_' + k)} = {v:.6g}")
    return failed


# ------------------------------------------------------------------------------
# model and training at this corner
# ------------------------------------------------------------------------------
def run_model(base, header, netlist, corner, vdd, temp):
    from model import stateye
    t = training.train_at_corner(base / "model", header, netlist, corner, vdd, temp)
    prm, codes, res = t["params"], t["codes"], t["training"]
    print(f"* codes found by the logic on the {corner} model (benches/train.py, Icarus)")
    for k, v in training.code_figures(codes).items():
        print(f"{k} = {v}")
    for k, v in training.train_figures(res).items():
        print(f"{k} = {v:.6g}")
    # Impedance on transistors at the codes found: the driver's code sweep at this corner.
    print(f"r_pu_ohm = {prm['r_pu_ohm'][codes['pu']]:.6g}")
    print(f"r_pd_ohm = {prm['r_pd_ohm'][codes['pd']]:.6g}")
    e = stateye.model_eye(t["model"], codes, t["tx_phase_s"])
    print(f"model_eye_width_ui = {e['width_ui']:.6g}")
    print(f"model_eye_height_mv = {e['height_v'] * 1e3:.6g}")
    print(f"model_worst_tx_phase_ps = {t['tx_phase_s'] * 1e12:.6g}")
    # R5: the clock path's delay code stepped one unit at a time on the running clock
    print(f"div_edge_errors = {t['extract_checks']['div_edge_errors']}")
    print(f"clk_start_drift_ps = {t['extract_checks']['clk_start_drift_ps']:.4g}")
    print(f"dc_sparse_retries = {t['extract_checks']['dc_sparse_retries']}")
    print(f"cpu_extract_s = {t['cpu_extract_s']:.4g}")
    print(f"cpu_training_s = {t['cpu_training_s']:.4g}")
    return t, e


def main():
    ap = argparse.ArgumentParser(description="block benches, model and training at one corner")
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt_1v20_25c"))
    ap.add_argument("--only", nargs="*", default=None, help="block decks to run (default all)")
    ap.add_argument("--no-model", action="store_true", help="block decks only")
    ap.add_argument("--drawn-loads", action="store_true",
                    help="the MUX deck with predrv on outb too (signoff/mux4.toml: drawn cells only)")
    a = ap.parse_args()
    if os.environ.get("SIGNOFF_HEADER") and os.environ.get("SIGNOFF_NETLIST"):
        base = Path(os.environ.get("SIGNOFF_DIR", "."))
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        vdd = float(os.environ.get("SIGNOFF_VDD", spice.CORNERS[a.corner]["vdd"]))
        temp = float(os.environ.get("SIGNOFF_TEMP", spice.CORNERS[a.corner]["temp"]))
    else:
        base = spice.ROOT / "build" / "blocks" / a.corner
        header, netlist = spice.corner_header(a.corner), spice.cells_netlist()
        vdd, temp = spice.CORNERS[a.corner]["vdd"], spice.CORNERS[a.corner]["temp"]
    # The block decks run beside the model's own block runs: DECK_JOBS ngspice runs at
    # a time, one thread each, plus the model's; figures print in a fixed order.
    pool = ThreadPoolExecutor(max_workers=DECK_JOBS)
    futures = start_decks(pool, base, header, netlist, a.only, a.drawn_loads)
    failed = []
    if not a.no_model:
        try:
            t, e = run_model(base, header, netlist, a.corner, vdd, temp)
        except Exception as err:      # a chain that can't finish fails the bench, never a silent zero
            print(f"blocks: model and training: {type(err).__name__}: {err}", file=sys.stderr)
            failed.append("model")
        else:
            from model import plots
            training.train.plot(t["training"], base / f"training_trace_{a.corner}.png")
            plots.bathtub(e, base / f"bathtub_{a.corner}.png",
                          f"{a.corner}, benches/blocks.py, model from block runs ({spice.netlist_kind(netlist)})")
    failed = print_decks(futures) + failed
    pool.shutdown()
    ru, rs = resource.getrusage(resource.RUSAGE_CHILDREN), resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_s = {ru.ru_utime + ru.ru_stime + rs.ru_utime + rs.ru_stime:.4g}")
    if failed:
        print(f"blocks: failed: {', '.join(failed)}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
