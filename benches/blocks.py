"""The blocks bench: the block decks under benches/ at one corner, in one command.

Under signoff (command bench `blocks`) it reads $SIGNOFF_HEADER and
$SIGNOFF_NETLIST and works in $SIGNOFF_DIR; by hand it takes --corner.  Each
deck runs in its own folder; their figures are printed as `name = number`, the
ones the specification's rows read under their row names (delay_span_ui,
ui_spread_ps), the rest under the deck's name as a prefix (drv_sst_r_pu_code0_ohm);
a deck's raw measures without a unit in their name stay in its log.

Not yet here: the model, the logic's calibration and training on it, and the
calibrated impedance rows (r_pu_ohm, r_pd_ohm), which need the logic's codes.
Exit status is non-zero when any deck fails.
"""
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

# deck -> {figure printed by the deck: row figure name}; other figures get the deck's prefix.
DECKS = {
    "drv_sst": {},
    "drv_skew": {},
    "slicer_kick": {},
    "ckdly": {"delay_span_ui": "delay_span_ui"},
    "mux4_ea": {"ui_spread_ps": "ui_spread_ps"},
}


# A deck's raw measures (times, levels) stay in its log; figures carry a unit in their name.
UNITS = ("_ps", "_mv", "_ohm", "_pct", "_ui", "_mw", "_uw", "_code", "_steps", "_errors")


def is_figure(name):
    return name.endswith(UNITS)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt_1v20_25c"))
    ap.add_argument("--only", nargs="*", default=None)
    a = ap.parse_args()
    if os.environ.get("SIGNOFF_HEADER") and os.environ.get("SIGNOFF_NETLIST"):
        base = Path(os.environ.get("SIGNOFF_DIR", "."))
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    else:
        base = spice.ROOT / "build" / "blocks" / a.corner
        header, netlist = spice.corner_header(a.corner), spice.cells_netlist()
    failed = []
    for deck, rows in DECKS.items():
        if a.only and deck not in a.only:
            continue
        path = spice.ROOT / "benches" / f"{deck}.sp"
        work = spice.prepare(base / deck, header, netlist)
        try:
            if not path.exists():
                raise spice.SimError(f"no bench deck {path}")
            figs = spice.run(path.read_text(), work, name=deck)
            if not figs:
                raise spice.SimError(f"{deck}: the deck printed no figure")
        except spice.SimError as err:
            print(f"blocks: {err}", file=sys.stderr)
            failed.append(deck)
            continue
        for k, v in figs.items():
            if k in rows or is_figure(k):
                print(f"{rows.get(k, deck + '_' + k)} = {v:.6g}")
    if failed:
        print(f"blocks: failed decks: {', '.join(failed)}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
