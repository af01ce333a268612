# ==============================================================================
# run_block.py  one block bench at one corner, outside signoff
# ==============================================================================
import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402


# ------------------------------------------------------------------------------
# --within NAME LO HI: a printed figure held to a range (an own check)
# ------------------------------------------------------------------------------
def out_of_range(figs, checks):
    """Each check (name, lo, hi) that the figures miss, as a sentence; [] when all hold.

    A figure the deck did not print, one that is not finite, or a range whose low
    end lies above its high end is a miss, never a pass.
    """
    misses = []
    for name, lo, hi in checks:
        lo, hi = float(lo), float(hi)
        if not lo <= hi:
            misses.append(f"{name}: range {lo:g}..{hi:g} is empty")
        elif name not in figs:
            misses.append(f"{name}: the deck printed no such figure")
        elif not math.isfinite(figs[name]):
            misses.append(f"{name} = {figs[name]} is not a number")
        elif not lo <= figs[name] <= hi:
            misses.append(f"{name} = {figs[name]:.6g} outside {lo:g}..{hi:g}")
    return misses


# ------------------------------------------------------------------------------
# run folder build/bench/NAME/CORNER: the corner's header, every circuit, one thread
# ------------------------------------------------------------------------------
def main():
    ap = argparse.ArgumentParser(description="python3 benches/run_block.py benches/drv_sst.sp --corner tt_1v20_25c")
    ap.add_argument("deck")
    ap.add_argument("--corner", default="tt_1v20_25c", choices=list(spice.CORNERS),
                    help="a locked corner, or a crossed one (x_..., outside CI)")
    ap.add_argument("--timeout", type=int, default=3600)
    ap.add_argument("--within", nargs=3, action="append", default=[], metavar=("NAME", "LO", "HI"),
                    help="exit 1 unless the printed figure NAME lies in LO..HI (repeatable)")
    a = ap.parse_args()
    deck = Path(a.deck)
    work = spice.ROOT / "build" / "bench" / deck.stem / a.corner
    spice.prepare(work, spice.corner_header(a.corner), spice.cells_netlist())
    print(f"(corner {a.corner}, every file in circuits/)", file=sys.stderr)
    figs = spice.run(deck.read_text(), work, name=deck.stem, timeout=a.timeout)
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    print(f"(run folder {work})", file=sys.stderr)
    misses = out_of_range(figs, a.within)
    for m in misses:
        print(f"run_block: {m}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
