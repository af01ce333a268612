"""Run one block bench at one corner, outside signoff, while designing.

    python3 benches/run_block.py benches/drv_sst.sp --corner tt_1v20_25c

The run goes in build/bench/NAME/CORNER/ with the corner's header, every
circuit under circuits/ and a one-thread .spiceinit; the figures the deck
prints are shown.  Under signoff the same decks get $SIGNOFF_HEADER and
$SIGNOFF_NETLIST instead.
"""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("deck")
    ap.add_argument("--corner", default="tt_1v20_25c")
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
