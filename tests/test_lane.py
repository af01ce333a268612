"""Short tests of the lane bench's own parts: code ties, sources, the far bench and bad inputs."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import lane  # noqa: E402
import measure as M  # noqa: E402

CODES = dict(pu=21, pd=23, trim=16, ref=[28, 29, 30, 31], delay=7, tx_phase_ps=100)


def test_bits_of_is_lsb_first():
    assert lane.bits_of(21, 6) == [1, 0, 1, 0, 1, 0]
    assert lane.bits_of(23, 6) == [1, 1, 1, 0, 1, 0]


def test_pwl_moves_at_the_given_times_with_the_edge():
    txt = lane.pwl(np.array([1e-9, 2e-9, 3e-9]), np.array([0.0, 1.2, 1.2]), 30e-12, 5e-9)
    nums = [float(x) for x in txt[4:-1].split()]
    pts = list(zip(nums[0::2], nums[1::2]))
    assert pts[0] == (0.0, 0.0)
    assert (2e-9, 0.0) in pts and (2.03e-9, 1.2) in pts
    assert pts[-1] == (5e-9, 1.2)
    assert all(b[0] >= a[0] for a, b in zip(pts, pts[1:]))


def test_transistor_deck_ties_codes_in_port_order():
    deck, nb, probes = lane.transistor_deck(CODES, 1.2, 20e-9, 20e-12)
    xip = " ".join(l.lstrip("+ ") for l in deck.splitlines() if l.startswith("Xip") or l.startswith("+ "))
    toks = xip.split()
    i = toks.index("ck270") + 1
    ties = toks[i:i + 6 + 6 + 5 + 24 + 15]
    one, zero = "vdd_ip", "0"
    expect = lane.bits_of(21, 6) + lane.bits_of(23, 6) + lane.bits_of(16, 5)
    expect += sum((lane.bits_of(c, 6) for c in CODES["ref"]), [])
    expect += [1] * 7 + [0] * 8
    assert ties == [one if b else zero for b in expect]
    assert toks[i + len(ties):i + len(ties) + 8] == [f"q{k}" for k in range(8)]
    assert ".option klu" in deck and "lane_end" in deck


def test_far_bench_swings_rail_to_rail_through_50_ohm():
    txt = lane.far_bench(1.2, 10e-9)
    assert "Rfar fsrc farpad 50" in txt and "Cfar farpad 0 200f" in txt
    assert "Rfcp fcsrc farcopy 50" in txt and "Cfcp farcopy 0 200f" in txt
    assert " 1.2 " in txt and "channel_ck" in txt


def test_far_sequence_parks_then_prbs():
    fb = lane.far_bits()
    assert fb[:lane.N_HI].all() and not fb[lane.N_HI:lane.N_HI + lane.N_LO].any()
    assert np.array_equal(fb[lane.N_HI + lane.N_LO:], M.prbs7(lane.N_PRBS, lane.FAR_SEED))


def test_measure_lane_fails_on_a_missing_waveform():
    t = np.linspace(0, 90e-9, 1000)
    w = {"time": t, "v(xip.sum)": np.full_like(t, 0.7)}
    with pytest.raises(M.MeasureError):
        lane.measure_lane(w, 1.2, M.prbs7(200), False)


def test_measure_lane_fails_when_the_rx_clock_does_not_run():
    t = np.linspace(0, 90e-9, 1000)
    w = {"time": t, "v(xip.sum)": np.full_like(t, 0.7)}
    for k in range(4):
        w[f"v(xip.sck{k})"] = np.zeros_like(t)
    with pytest.raises(M.MeasureError, match="slicer clock"):
        lane.measure_lane(w, 1.2, M.prbs7(200), False)


def test_blocks_keeps_figures_with_units_only():
    import blocks
    assert blocks.is_figure("skew_rise_ps") and blocks.is_figure("r_pu_code0_ohm")
    assert not blocks.is_figure("mr_t") and not blocks.is_figure("qa")
