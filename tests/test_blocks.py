# ==============================================================================
# test_blocks.py  the blocks bench's deck pool: order, failures, rows
# ==============================================================================
import sys
from concurrent.futures import Future
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import blocks   # noqa: E402
import spice    # noqa: E402


def done(value):
    f = Future()
    f.set_result(value)
    return f


def test_figures_print_in_deck_order_whatever_ends_first(capsys):
    # ckdly is submitted after mux4_ea; the printed order follows submission, not completion.
    futures = {"mux4_ea": done({"ui_spread_ps": 4.1, "t_a": 1e-9}), "ckdly": done({"delay_span_ui": 1.58})}
    assert blocks.print_decks(futures) == []
    out = capsys.readouterr().out.splitlines()
    assert out == ["ui_spread_ps = 4.1", "delay_span_ui = 1.58"]


def test_a_deck_of_the_echo_bench_prints_its_figures_under_its_name(capsys):
    # drv_skew, drv_sst and zq_rep run in the echo bench (benches/lane.py --echo): not rows of DECKS.
    for deck in ("drv_skew", "drv_sst", "zq_rep"):
        assert deck not in blocks.DECKS
    assert blocks.print_decks({"drv_skew": done({"skew_rise_ps": -4.3, "t_pad": 2e-10})}) == []
    assert capsys.readouterr().out.splitlines() == ["drv_skew_skew_rise_ps = -4.3"]


def test_a_failed_deck_is_named_and_the_others_still_print(capsys):
    futures = {"drv_skew": done(spice.SimError("drv_skew: ngspice exited 1")), "ckdly": done({"delay_span_ui": 1.58})}
    assert blocks.print_decks(futures) == ["drv_skew"]
    cap = capsys.readouterr()
    assert "delay_span_ui = 1.58" in cap.out and "ngspice exited 1" in cap.err


def test_a_deck_that_prints_nothing_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda *a, **k: {})
    err = blocks.run_deck("ckdly", tmp_path, "* header\n", "* cells\n", False)
    assert isinstance(err, spice.SimError) and "printed no figure" in str(err)


def test_a_missing_deck_fails(tmp_path, monkeypatch):
    monkeypatch.setitem(blocks.DECKS, "absent_deck", {})
    err = blocks.run_deck("absent_deck", tmp_path, "* header\n", "* cells\n", False)
    assert isinstance(err, spice.SimError) and "no bench deck" in str(err)


def test_the_pad_deck_prints_its_capacitance_under_its_name(capsys):
    # pad_io's deck is a row of DECKS; its figures end in _ff, a unit of the bench.
    assert "pad_io" in blocks.DECKS and blocks.is_figure("pad_c_ff")
    assert blocks.print_decks({"pad_io": done({"pad_c_ff": 199.985, "c_1g2": 2e-13})}) == []
    assert capsys.readouterr().out.splitlines() == ["pad_io_pad_c_ff = 199.985"]
