# ==============================================================================
# run_block.py  one block bench at one corner, outside signoff
# ==============================================================================
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402


# ------------------------------------------------------------------------------
# run folder build/bench/NAME/CORNER: the corner's header, every circuit, one thread
# ------------------------------------------------------------------------------
def main():
    ap = argparse.ArgumentParser(description="python3 benches/run_block.py benches/drv_sst.sp --corner tt_1v20_25c")
    ap.add_argument("deck")
    ap.add_argument("--corner", default="tt_1v20_25c", choices=list(spice.CORNERS),
                    help="a locked corner, or a crossed one (x_..., outside CI)")
    ap.add_argument("--timeout", type=int, default=3600)
    a = ap.parse_args()
    deck = Path(a.deck)
    work = spice.ROOT / "build" / "bench" / deck.stem / a.corner
    spice.prepare(work, spice.corner_header(a.corner), spice.cells_netlist())
    print(f"(corner {a.corner}, every file in circuits/)", file=sys.stderr)
    figs = spice.run(deck.read_text(), work, name=deck.stem, timeout=a.timeout)
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    print(f"(run folder {work})", file=sys.stderr)


if __name__ == "__main__":
    main()
