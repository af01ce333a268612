# ==============================================================================
# test_lane.py  the lane bench's sources, deck, start and figures
# ==============================================================================
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import lane  # noqa: E402
import measure as M  # noqa: E402
import spice  # noqa: E402

UI = M.UI
CODES = dict(pu=21, pd=23, trim=16, ref=[28, 29, 30, 31], delay=7, tx_phase_ps=100)


def pwl_points(text):
    nums = [float(x) for x in text[text.index("PWL(") + 4:text.index(")")].split()]
    return list(zip(nums[0::2], nums[1::2]))


RAMP = re.compile(r"([-+][0-9.eE+-]+)\*min\(max\(\(time-([0-9.eE+-]+)\)/([0-9.eE+-]+),0\),1\)")


def ramp_points(text):
    """The corners of a B source of lane.ramps: its start level at t = 0, then each ramp's two ends."""
    cur = float(re.search(r"V = ([-+0-9.eE]+)", text).group(1))
    pts = [(0.0, cur)]
    for dv, t0, e in RAMP.findall(text):
        pts += [(float(t0), cur), (float(t0) + float(e), cur + float(dv))]
        cur += float(dv)
    return [(a, round(b, 6)) for a, b in pts]


def deck_pwls(deck):
    """Every PWL or ramp source of a deck by the name of the net it drives (Vfar, Bck0 -> far, ck0)."""
    joined = re.sub(r"\n\+ ", " ", deck)
    out = {}
    for ln in joined.splitlines():
        if "PWL(" in ln:
            out[ln.split()[0][1:]] = pwl_points(ln)
        elif re.match(r"^B\S+\s+\S+\s+0\s+V = ", ln):
            out[ln.split()[0][1:]] = ramp_points(ln)
    return out


# ------------------------------------------------------------------------------
# sources
# ------------------------------------------------------------------------------
def test_bits_of_is_lsb_first():
    assert lane.bits_of(21, 6) == [1, 0, 1, 0, 1, 0]
    assert lane.bits_of(23, 6) == [1, 1, 1, 0, 1, 0]


def test_pwl_moves_at_the_given_times_with_the_edge():
    pts = pwl_points(lane.pwl([1e-9, 2e-9, 3e-9], [0.0, 1.2, 1.2], 30e-12, 5e-9))
    assert pts[0] == (0.0, 0.0)
    assert (2e-9, 0.0) in pts and (2.03e-9, 1.2) in pts
    assert pts[-1] == (5e-9, 1.2)


def test_pwl_starts_at_the_level_set_before_zero_and_stops_at_the_end():
    pts = pwl_points(lane.pwl([-1e-9, 1e-9, 4.99e-9, 6e-9], [1.2, 0.0, 1.2, 0.0], 30e-12, 5e-9))
    assert pts[0] == (0.0, 1.2) and pts[1] == (1e-9, 1.2) and pts[2] == (1.03e-9, 0.0)
    assert pts[-1] == (5e-9, 0.0) and len(pts) == 4


def test_pwl_refuses_events_closer_than_an_edge():
    with pytest.raises(ValueError):
        lane.pwl([1e-9, 1.01e-9], [1.2, 0.0], 30e-12, 5e-9, start=0.0)


def ramp_value(expr, tk):
    """A B source value of lane.ramps at time tk, evaluated in Python."""
    return eval(expr.split("=", 1)[1], {"min": min, "max": max, "time": tk})


def test_ramps_give_the_pwl_waveform_at_every_instant():
    pts = lane.pwl_points([1e-9, 2e-9, 2.5e-9], [1.2, 0.0, 1.2], 30e-12, 5e-9, start=0.0)
    expr = lane.ramps(pts)
    ts, vs = zip(*pts)
    for tk in np.linspace(0.0, 5e-9, 2001):
        assert ramp_value(expr, tk) == pytest.approx(np.interp(tk, ts, vs), abs=1e-6)
    assert ramp_value(expr, 1.015e-9) == pytest.approx(0.6)          # half way up its 30 ps edge
    assert ramp_value(expr, 2.0075e-9) == pytest.approx(0.9)         # a quarter of the way down
    assert ramp_points(expr) == pts[:-1]                             # the corners, the end's hold left out


def test_ramps_refuse_corners_out_of_order():
    with pytest.raises(ValueError):
        lane.ramps([(0.0, 0.0), (1e-9, 0.0), (0.9e-9, 1.2)])
    with pytest.raises(ValueError):
        lane.ramps([])


def test_clock_holds_its_level_until_the_first_edge():
    pts = pwl_points(lane.clock_pwl(-225e-12, 4 * UI, 2 * UI, 1.2, 5e-9))
    assert pts[0] == (0.0, 1.2)                            # high since its rise at -225 ps
    assert pts[1][1] == 1.2 and pts[1][0] == pytest.approx(-225e-12 + 2 * UI, abs=1e-14)
    pts = pwl_points(lane.clock_pwl(100e-12, 4 * UI, 2 * UI, 1.2, 5e-9))
    assert pts[0] == (0.0, 0.0) and pts[1] == (1e-10, 0.0) and pts[2] == (1.3e-10, 1.2)


def test_no_source_of_the_deck_runs_past_the_end_or_back_in_time():
    tl = lane.Timeline(n_hi=6, n_lo=4, n_prbs=20, n_tail=3)
    deck, _, _ = lane.transistor_deck(CODES, -225e-12, 1.2, tl, 20e-12)
    srcs = deck_pwls(deck)
    assert {"far", "fcp", "ckp", "ck0", "ck300b", "d7"} <= set(srcs)
    for name, pts in srcs.items():
        ts = [p[0] for p in pts]
        assert ts[0] == 0.0, name
        assert all(b > a for a, b in zip(ts, ts[1:])), name
        assert ts[-1] <= tl.t_end() * (1 + 1e-5), name


# ------------------------------------------------------------------------------
# deck
# ------------------------------------------------------------------------------
def test_transistor_deck_ties_codes_in_port_order():
    deck, nb, probes = lane.transistor_deck(CODES, 100e-12, 1.2, lane.Timeline(), 20e-12)
    xip = " ".join(l.lstrip("+ ") for l in re.sub(r"\n\+ ", " ", deck).splitlines() if l.startswith("Xip"))
    toks = xip.split()
    i = toks.index("ck270") + 1
    ties = toks[i:i + 6 + 6 + 5 + 24 + 15]
    expect = lane.bits_of(21, 6) + lane.bits_of(23, 6) + lane.bits_of(16, 5)
    expect += sum((lane.bits_of(c, 6) for c in CODES["ref"]), [])
    expect += [1] * 7 + [0] * 8
    assert ties == ["vdd_ip" if b else "0" for b in expect]
    assert toks[i + len(ties):i + len(ties) + 8] == [f"q{k}" for k in range(8)]
    assert ".option klu" in deck and "lane_end" in deck and ".nodeset" in deck


def test_tx_phase_sets_the_phase_clocks():
    tl = lane.Timeline(n_hi=6, n_lo=4, n_prbs=20, n_tail=3)
    for phase in (100e-12, 250e-12):
        srcs = deck_pwls(lane.transistor_deck(CODES, phase, 1.2, tl, 20e-12)[0])
        for k in range(4):
            rise = [a for (a, va), (b, vb) in zip(srcs[f"ck{(0, 90, 180, 270)[k]}"], srcs[f"ck{(0, 90, 180, 270)[k]}"][1:])
                    if va == 0 and vb > 0]
            assert rise[0] == pytest.approx(phase + k * UI, abs=1e-14)


def test_tx_words_hold_each_bit_where_tx_lat8to4_takes_it():
    # bit 0 leaves on the falling ck300 4 UI before its word's rising ck300 R, the others
    # D_DELAY after R; each holds its word's bit at R + 2 + k UI (k < 4) or R + 4 UI
    tl = lane.Timeline(n_hi=6, n_lo=4, n_prbs=40, n_tail=3)
    taken = (2, 3, 4, 5, 4, 4, 4, 4)
    for phase in (100e-12, 250e-12):
        txt, nb, starts = lane.tx_bench(1.2, 40e-9, phase, tl)
        srcs = deck_pwls(txt)
        r = starts - lane.D_DELAY - 8 * UI                 # the rising ck300 that launches each word
        for k in range(8):
            t = np.array([a for a, _ in srcs[f"d{k}"]])
            v = np.array([b for _, b in srcs[f"d{k}"]])
            moves = [a for (a, va), (b, vb) in zip(srcs[f"d{k}"], srcs[f"d{k}"][1:]) if va != vb]
            lead = 4 * UI if k == 0 else 0.0
            for m in moves:                                # every change D_DELAY after its edge
                assert min(abs(m - (r - lead + lane.D_DELAY))) < 0.1e-12   # printed to 5 digits
            for w in range(2, len(r) - 1):
                if r[w] + taken[k] * UI < 40e-9:
                    assert np.interp(r[w] + taken[k] * UI, t, v) == pytest.approx(1.2 * nb[8 * w + k])
    assert lane.D_FALLING == (0,)


def test_far_bench_swings_rail_to_rail_through_50_ohm():
    txt = lane.far_bench(1.2, 10e-9, lane.Timeline())
    assert re.search(r"Rfar\s+fsrc\s+farpad\s+50", txt) and re.search(r"Cfar\s+farpad\s+0\s+200f", txt)
    assert re.search(r"Rfcp\s+fcsrc\s+farcopy\s+50", txt) and re.search(r"Cfcp\s+farcopy\s+0\s+200f", txt)
    assert " 1.2 " in txt and "channel_ck" in txt


def test_far_sequence_parks_then_prbs():
    tl = lane.Timeline()
    fb = tl.far_bits()
    assert fb[:tl.n_hi].all() and not fb[tl.n_hi:tl.n_hi + tl.n_lo].any()
    assert np.array_equal(fb[tl.n_hi + tl.n_lo:], M.prbs7(tl.n_prbs, lane.FAR_SEED))


def test_echo_sequence_parks_high_then_low_only():
    tl = lane.echo_timeline(24)
    fb = tl.far_bits()
    assert fb.size == 48 and fb[:24].all() and not fb[24:].any()
    assert lane.echo_timeline().n_hi == lane.echo_timeline().n_lo == 86


def test_seeds_change_the_bits_and_the_deck():
    a, b = lane.Timeline(), lane.Timeline(far_seed=0x11, near_seed=0x5A)
    assert not np.array_equal(a.far_bits(), b.far_bits())
    assert not np.array_equal(a.near_bits(64), b.near_bits(64))
    assert np.array_equal(b.near_bits(64), M.prbs7(64, 0x5A))
    da = lane.transistor_deck(CODES, 0.0, 1.2, lane.Timeline(n_prbs=30), 20e-12)[0]
    db = lane.transistor_deck(CODES, 0.0, 1.2, lane.Timeline(n_prbs=30, far_seed=0x11, near_seed=0x5A), 20e-12)[0]
    assert deck_pwls(da)["far"] != deck_pwls(db)["far"] and deck_pwls(da)["d0"] != deck_pwls(db)["d0"]
    assert '.nodeset' in da and '.nodeset' in db


def test_seed_reads_hex_and_decimal_and_refuses_zero():
    assert lane.seed("0x5A") == 0x5A and lane.seed("17") == 17
    for bad in ("0", "128", "0x80", "x"):
        with pytest.raises((ValueError, lane.argparse.ArgumentTypeError)):
            lane.seed(bad)


def test_nominal_codes_give_the_tx_phase_and_their_source():
    codes, phase_ps, source = lane.nominal_codes("tt_1v20_25c")
    assert phase_ps == float(codes["tx_phase_ps"]) and "nominal.toml" in source


def test_bench_tx_phase_puts_the_launch_at_the_model_phase_after_far_bit_0():
    for ph in (0.0, 100e-12, 300e-12):
        b = lane.bench_tx_phase(ph)
        assert -UI <= b < 0
        assert abs(((b - lane.T0) % UI) - ph) < 1e-15 or abs(((b - lane.T0) % UI) - ph - UI) < 1e-15
    # a later model phase gives a later bench phase (not the mirror image)
    assert (lane.bench_tx_phase(150e-12) - lane.bench_tx_phase(50e-12)) % UI == pytest.approx(100e-12)


class _FakeModel:
    """sum = 0.5 V + 60 mV x (2 far - 1) at every instant: a 120 mV eye; own bits ignored."""

    def sum_at(self, times, far_bits, near_bits, codes, tx_phase_s, t_far0_s):
        n = np.floor((np.asarray(times) - t_far0_s) / UI).astype(int)
        return 0.5 + 0.06 * (2 * np.asarray(far_bits)[n] - 1)


def _inputs(h_lane):
    fb = np.array([0, 1, 1, 0, 1, 0, 0, 1])
    ts = lane.T0 + (np.arange(8) + 0.5) * UI
    return dict(sample_s=ts, far_bits=fb, near_bits=fb, near_launch_s=[lane.T0], far_t0_s=lane.T0,
                sample_label=fb, eye_height_v=h_lane)


def test_model_agreement_known_answer_both_ways():
    t = {"model": _FakeModel()}
    a = lane.model_agreement(t, {}, _inputs(0.100))
    assert a["model_eye_height_mv"] == pytest.approx(120.0)
    assert a["model_agreement_pct"] == pytest.approx(20.0)
    b = lane.model_agreement(t, {}, _inputs(0.240))        # model half the lane: 50%, not 100%
    assert b["model_agreement_pct"] == pytest.approx(50.0)


def test_model_agreement_fails_on_a_shut_lane_eye():
    with pytest.raises(M.MeasureError):
        lane.model_agreement({"model": _FakeModel()}, {}, _inputs(-0.01))


def test_each_subcircuit_once():
    a = ".subckt ch in out vss\nR1 in out 1\n.ends ch\n"
    b = ".subckt rl a b vss\nR1 a b 2\n.ends rl\n"
    out = lane.unique_subckts("* one\n" + a + b + "* two\n" + a)
    assert out.count(".subckt ch") == 1 and out.count(".subckt rl") == 1 and "* two" in out
    with pytest.raises(spice.SimError, match="two different"):
        lane.unique_subckts(a + a.replace("R1 in out 1", "R1 in out 3"))
    with pytest.raises(spice.SimError, match="no .ends"):
        lane.unique_subckts(".subckt x a b\nR1 a b 1\n")


def test_start_fails_on_a_fall_back_and_names_dynamic_gmin():
    assert lane.check_start("Initial Transient Solution\n") == "direct"
    assert lane.check_start("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n") \
        == "dynamic gmin"
    for text in ("Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n",
                 "Note: Starting source stepping\nNote: Source stepping completed\n"):
        with pytest.raises(spice.SimError):
            lane.check_start(text)


def bench_at_t0(levels, vdd=1.2):
    """Bench source lines holding each named net at its level (0 or 1) from t = 0."""
    return "\n".join(f"B{n} {n}s 0 {lane.ramps([(0.0, b * vdd), (1e-9, b * vdd)])}" for n, b in levels.items())


QUIET = {**{c: 0 for c in lane.TX_CLOCKS}, **{d: 0 for d in lane.TX_DATA}, "ck0": 1, "ck270": 1}


def nodesets(text):
    return dict(re.findall(r"v\(([^)]+)\)=([-0-9.eE]+)", text))


def test_bench_levels_reads_the_level_at_t0():
    lv = lane.bench_levels(bench_at_t0({"ck0": 1, "d3": 0}) + "\nBck90 ck90s 0 " + lane.ramps([(0, 1.2), (1e-9, 1.2), (1.03e-9, 0)]), 1.2)
    assert lv == {"ck0": 1, "d3": 0, "ck90": 1}


def test_start_state_needs_every_tx_input_level():
    with pytest.raises(spice.SimError, match="ck300"):
        lane.start_state(1.2, CODES, bench_at_t0({k: v for k, v in QUIET.items() if k != "ck300"}), 1)


def test_start_state_gates_the_legs_by_the_codes():
    codes = dict(CODES, pu=0b101011, pd=0b101101)
    ns = nodesets(lane.start_state(1.2, codes, bench_at_t0(QUIET), 1))
    assert ns["xip.mo"] == "0" and ns["xip.mob"] == "1.2"
    assert [ns[f"xip.gn{i}"] for i in range(7)] == ["1.2", "0", "1.2", "1.2", "0", "1.2", "1.2"]
    assert all(ns[f"xip.gp{i}"] == "1.2" for i in range(7))
    assert [ns[f"xip.rgp{i}"] for i in range(7)] == ["0", "0", "1.2", "0", "1.2", "0", "0"]
    assert all(ns[f"xip.rgn{i}"] == "0" for i in range(7))
    assert 0 < float(ns["pad"]) < 0.6 and float(ns["xip.rep"]) > 1.1


def test_start_state_passes_the_open_window_and_flop():
    # ck0 and ck270 high open window 0; ck300 high passes d0 to m0; ck180 low opens xr0's master
    lv = dict(QUIET, ck300=1, d0=1, d6=1)
    ns = nodesets(lane.start_state(1.2, CODES, bench_at_t0(lv), 0))
    assert ns["xip.xlat.m0"] == "1.2" and ns["xip.m0"] == "1.2" and ns["xip.mo"] == "1.2"
    assert ns["xip.xlat.h2"] == "1.2" and ns["xip.xlat.h2b"] == "0"
    assert ns["xip.xlat.h0"] == "0"
    assert ns["xip.xmux.wn0"] == "1.2" and ns["xip.xmux.wp0"] == "0" and ns["xip.xmux.wn1"] == "0"
    assert float(ns["pad"]) > 0.6


def test_start_state_rx_chain_follows_its_latches():
    ns = nodesets(lane.start_state(1.2, CODES, bench_at_t0(QUIET), 1))
    assert ns["xip.s0"] == "0" and ns["xip.xrl48.a0"] == "0" and ns["xip.xrl48.ha0"] == "1.2"
    assert ns["q0"] == "0" and ns["xip.xrl48.q0z"] == "1.2" and ns["xip.xrl48.xq0.x"] == "1.2"


def test_start_state_follows_the_reference_and_delay_codes():
    tap = lambda j: 1.2 * (0.45 + 0.0444 * j)  # noqa: E731
    codes = dict(CODES, ref=[50, 10, 0, 63], delay=7)
    ns = {k: float(x) for k, x in nodesets(lane.start_state(1.2, codes, bench_at_t0(QUIET), 1)).items()}
    assert ns["xip.xref.xs0.bb"] == pytest.approx(tap(6), abs=1e-3)
    assert ns["xip.xref.xs0.tb"] == pytest.approx(tap(7), abs=1e-3)
    assert ns["xip.xref.xs1.bb"] == pytest.approx(tap(1), abs=1e-3)
    assert ns["xip.xref.xs1.n45"] == pytest.approx(tap(5), abs=1e-3)
    assert ns["xip.ref0"] > ns["xip.ref1"] > ns["xip.ref2"] and ns["xip.ref3"] > ns["xip.ref0"]
    assert ns["xip.xref.xs0.c0b"] == 1.2 and ns["xip.xref.xs0.c1b"] == 0
    assert ns["xip.xdly.ac6"] == pytest.approx(1.08) and ns["xip.xdly.ac8"] == pytest.approx(0.24)
    assert ns["xip.xdly.bc6"] == pytest.approx(1.08) and ns["xip.xdly.ac7"] == 0


def test_nodesets_must_name_nodes_of_the_circuit():
    deck = "* x\n.nodeset v(xip.p0)=1.2 v(xip.p90)=0\n"
    assert lane.check_nodesets(deck, "xip.p0    0.5\nxip.p90   0.5\n") == 2
    with pytest.raises(spice.SimError, match="xip.p90"):
        lane.check_nodesets(deck, "xip.p0    0.5\n")
    with pytest.raises(spice.SimError):
        lane.check_nodesets("* no nodeset\n", "xip.p0    0.5\n")


# ------------------------------------------------------------------------------
# figures on synthetic waveforms
# ------------------------------------------------------------------------------
def ramp_wave(t, times, levels, start, edge):
    """A wave moving to levels[i] at times[i] with linear edges."""
    v = np.full(t.shape, float(start))
    cur = float(start)
    for tk, lv in zip(times, levels):
        frac = np.clip((t - tk) / edge, 0, 1)
        v = np.where(t >= tk, cur + (lv - cur) * frac, v)
        cur = lv
    return v


def echo_waves(a_hi, a_lo, j0=3, d=150e-12, tx_phase=-225e-12, tau=10e-12, n=lane.ECHO_BITS, tail_lo=0.0):
    """A parked-far run with known residues: sum = far level +- a at every sampling instant.

    tail_lo adds that much to sum over the first 19 UI after the far step (the line's
    tail), which the echo bench's low window must not see.
    """
    tl = lane.echo_timeline(n)
    t = np.arange(0, tl.t_end() + 1e-15, 1e-12)
    w = {"time": t}
    n_ck = int(tl.t_end() / (4 * UI)) + 2
    for k in range(4):
        rises = 0.2e-9 + k * UI + 4 * UI * np.arange(n_ck)
        ev = np.sort(np.concatenate([rises, rises + 2 * UI]))
        w[f"v(xip.sck{k})"] = ramp_wave(t, ev, np.isin(ev, rises) * 1.2, 0.0, 20e-12)
    t_step = lane.T0 + tl.n_hi * UI
    far = np.where(t < t_step + 1.3 * UI, 0.8, 0.4)
    sign = np.where(np.floor(t / UI) % 3 == 0, 1.0, -1.0)
    tail = np.where((t > t_step + 1.3 * UI) & (t < t_step + 1.3 * UI + 19 * UI), tail_lo, 0.0)
    w["v(xip.sum)"] = far + tail + sign * np.where(t < t_step + 1.3 * UI, a_hi, a_lo)
    nb = tl.near_bits(2 * n + 16)
    launch = tx_phase + (np.arange(nb.size) + j0) * UI + d
    w["v(xip.padc)"] = ramp_wave(t, launch, 0.3 + 0.6 * nb, 0.3 + 0.6 * nb[0], 20e-12)
    return w, nb, tl


def test_echo_windows_hold_64_instants_16_a_slicer_from_20_ui_after_the_step():
    w, nb, tl = echo_waves(0.01, 0.01)
    figs, _ = lane.measure_echo(w, 1.2, nb, 10e-12, tl, -225e-12)
    assert figs["instants_high"] == figs["instants_low"] == 64
    assert figs["instants_high_per_slicer_min"] == figs["instants_low_per_slicer_min"] == 16
    # the line's tail in the first 19 UI after the step is outside the low window
    w, nb, tl = echo_waves(0.01, 0.01, tail_lo=0.05)
    figs, _ = lane.measure_echo(w, 1.2, nb, 10e-12, tl, -225e-12)
    assert figs["residue_low_mv"] == pytest.approx(10.0, abs=0.05)


def test_echo_refuses_windows_short_of_64_instants():
    w, nb, tl = echo_waves(0.01, 0.01, n=60)
    with pytest.raises(M.MeasureError, match="too few instants"):
        lane.measure_echo(w, 1.2, nb, 10e-12, tl, -225e-12)


def test_echo_residue_high_and_low_known_answer_both_orders():
    for a_hi, a_lo in ((0.020, 0.008), (0.008, 0.020)):
        w, nb, tl = echo_waves(a_hi, a_lo)
        figs, aux = lane.measure_echo(w, 1.2, nb, 10e-12, tl, -225e-12)
        assert figs["residue_high_mv"] == pytest.approx(a_hi * 1e3, abs=0.05)
        assert figs["residue_low_mv"] == pytest.approx(a_lo * 1e3, abs=0.05)
        assert figs["residue_mv"] == pytest.approx(max(a_hi, a_lo) * 1e3, abs=0.05)
        assert figs["sum_latency_ui"] == 2                # instants 0.1 UI into a slot, sum falls 1.3 UI after the step


def test_echo_gives_the_model_the_launch_and_the_instants():
    w, nb, tl = echo_waves(0.01, 0.01, j0=3, d=150e-12)
    figs, aux = lane.measure_echo(w, 1.2, nb, 10e-12, tl, -225e-12)
    m = aux["model"]
    # bit j takes MUX branch j mod 4: the pad edges 3 UI + 160 ps after slot j belong to the clock 3 UI before
    assert m["near_launch_s"][0] == pytest.approx(-225e-12, abs=1e-15)
    assert figs["tx_clock_to_pad_ps"] == pytest.approx(160 + 3 * UI * 1e12, abs=2)   # plus half the 20 ps edge
    assert np.all(np.diff(m["sample_s"]) > 0) and set(m["sample_slicer"]) == {0, 1, 2, 3}
    w, nb, tl = echo_waves(0.01, 0.01, j0=5, d=300e-12)
    j0, d = lane.near_launch(w["time"], w["v(xip.padc)"], nb, -225e-12, [(2e-9, 9e-9), (13e-9, 20e-9)])
    assert j0 == 4 and d == pytest.approx(310e-12 + UI, abs=2e-12)
    w, nb, tl = echo_waves(0.01, 0.01, j0=8, d=100e-12)
    j0, d = lane.near_launch(w["time"], w["v(xip.padc)"], nb, -225e-12, [(2e-9, 9e-9), (13e-9, 20e-9)])
    assert j0 == 8 and d == pytest.approx(110e-12, abs=2e-12)


def test_model_inputs_are_written_as_json(tmp_path):
    import json
    w, nb, tl = echo_waves(0.01, 0.01)
    _, aux = lane.measure_echo(w, 1.2, nb, 10e-12, tl, -225e-12)
    lane.write_model_inputs(tmp_path / "m.json", aux["model"], "tt_1v20_25c", "codes/nominal.toml")
    m = json.loads((tmp_path / "m.json").read_text())
    assert m["tx_phase_s"] == -225e-12 and len(m["near_bits"]) == len(m["near_launch_s"]) == nb.size
    assert len(m["sample_s"]) == len(m["sample_far_bit"]) and m["corner"] == "tt_1v20_25c"


def test_echo_fails_without_sum_or_when_the_far_end_does_not_step():
    w, nb, tl = echo_waves(0.01, 0.01)
    bad = dict(w)
    del bad["v(xip.sum)"]
    with pytest.raises(M.MeasureError):
        lane.measure_echo(bad, 1.2, nb, 10e-12, tl)
    bad = dict(w, **{"v(xip.sum)": np.full_like(w["time"], 0.6)})
    with pytest.raises(M.MeasureError, match="step"):
        lane.measure_echo(bad, 1.2, nb, 10e-12, tl)


def test_near_launch_fails_on_a_pad_that_does_not_follow_the_bits():
    w, nb, tl = echo_waves(0.01, 0.01)
    with pytest.raises(M.MeasureError):
        lane.near_launch(w["time"], w["v(xip.padc)"], 1 - nb[::-1], -225e-12, [(2e-9, 9e-9), (13e-9, 20e-9)])


def test_tx_source_energy_known_answer():
    t = np.linspace(0, 10e-9, 10001)
    i = np.where(np.floor(t / 1e-9) % 2 == 0, -1e-3, 1e-3)     # delivers 1 mA half the time, takes it back the rest
    e = lane.source_energy(t, i, 1.2, 0.0, 10e-9)
    assert e == pytest.approx(1.2 * 5e-12 / 10e-9 / 4.8e9, rel=1e-3)
    assert lane.source_energy(t, 2 * i, 1.2, 0.0, 10e-9) == pytest.approx(2 * e, rel=1e-6)
    assert lane.source_energy(t, -i, 1.2, 0.0, 10e-9) == pytest.approx(e, rel=1e-2)
    with pytest.raises(M.MeasureError):
        lane.source_energy(t, np.full_like(t, 1e-3), 1.2, 0.0, 10e-9)   # never delivers: probe or sign wrong
    with pytest.raises(M.MeasureError):
        lane.source_energy(t, i, 1.2, 0.0, 20e-9)


# ------------------------------------------------------------------------------
# bad inputs
# ------------------------------------------------------------------------------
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


def test_netlist_kind_names_extracted_cells():
    import spice
    assert spice.netlist_kind("* hybrid\n.subckt hybrid a\n.ends\n") == "schematic"
    text = "* predrv, extracted by Magic\n.subckt predrv a\n.ends\n* mux4_ea, extracted by Magic\n"
    assert spice.netlist_kind(text) == "schematic, predrv and mux4_ea extracted"


def test_drawn_loads_swaps_only_the_replica_instance():
    import blocks
    import pytest
    deck = "* predrv_rep in a comment\nXPm om a\n+ vb 0 predrv\nXPr obm a\n+ vb 0 predrv_rep\n.end\n"
    out = blocks.drawn_loads(deck)
    assert out.count("vb 0 predrv\n") == 2 and "* predrv_rep in a comment" in out
    for bad in ("XPm om a\n+ vb 0 predrv\n", deck + "XPq x\n+ vb 0 predrv_rep\n"):
        with pytest.raises(Exception):
            blocks.drawn_loads(bad)


# ------------------------------------------------------------------------------
# code step in mission (R4)
# ------------------------------------------------------------------------------
def code_at(srcs, name, tk):
    """The code that a deck's <name>0..5 sources hold at tk."""
    return sum(int(np.interp(tk, *zip(*srcs[f"{name}{i}"])) > 0.6) << i for i in range(6))


def step_deck(codes, phase=-225e-12, tl=None):
    tl = tl or lane.Timeline()
    return lane.transistor_deck(codes, phase, 1.2, tl, 20e-12, zq_step=True)[0], tl


def test_zq_step_falls_on_tx_ck150_edges_a_third_and_two_thirds_into_the_prbs():
    for phase in (-225e-12, -50e-12):
        deck, tl = step_deck(CODES, phase)
        up, back = lane.zq_step_edges(phase, tl)
        t_prbs = lane.T0 + (tl.n_hi + tl.n_lo) * UI
        for edge, frac in ((up, 1 / 3), (back, 2 / 3)):
            # a rising ck300 of the deck's own source, CK150_DELAY before, on every other one (16 UI)
            ck = deck_pwls(deck)["ck300"]
            rises = [a for (a, va), (b, vb) in zip(ck, ck[1:]) if va == 0 and vb > 0]
            assert any(abs(r - (edge - lane.CK150_DELAY)) < 1e-15 for r in rises)
            assert ((edge - lane.CK150_DELAY - phase) / (16 * UI)) == pytest.approx(
                round((edge - lane.CK150_DELAY - phase) / (16 * UI)), abs=1e-9)
            target = t_prbs + frac * tl.n_prbs * UI
            assert target <= edge < target + 16 * UI
        for name in ("pu", "pd"):
            for i in range(6):
                pts = deck_pwls(deck)[f"{name}{i}"]
                starts = [a for (a, va), (b, vb) in zip(pts, pts[1:]) if va != vb]
                assert all(s in (up + lane.CODE_DELAY, back + lane.CODE_DELAY) for s in starts)


def test_zq_step_moves_each_code_one_lsb_and_back_on_the_pins_in_port_order():
    deck, tl = step_deck(CODES)
    up, back = lane.zq_step_edges(-225e-12, tl)
    srcs = deck_pwls(deck)
    d = lane.CODE_DELAY + lane.D_EDGE + 1e-12
    for name, c in (("pu", 21), ("pd", 23)):
        got = [code_at(srcs, name, tk) for tk in (0.0, up, up + d, back, back + d, tl.t_end())]
        assert got == [c, c, c + 1, c + 1, c, c]
    xip = " ".join(l.lstrip("+ ") for l in re.sub(r"\n\+ ", " ", deck).splitlines() if l.startswith("Xip")).split()
    i = xip.index("ck270") + 1
    assert xip[i:i + 12] == [f"pu{k}" for k in range(6)] + [f"pd{k}" for k in range(6)]
    assert xip[i + 12:i + 17] == ["0", "0", "0", "0", "vdd_ip"]           # trim 16 still tied
    assert re.search(r"^Rpu0\s+pu0s\s+pu0\s+200$", deck, re.M) and "v(pd5)" in deck


def test_zq_step_switches_every_bit_of_a_carry_on_the_same_edge():
    codes = dict(CODES, pu=31, pd=63)
    deck, tl = step_deck(codes)
    up, back = lane.zq_step_edges(-225e-12, tl)
    srcs = deck_pwls(deck)
    for i in range(6):                                     # 31 -> 32 -> 31: all six bits, both edges
        pts = srcs[f"pu{i}"]
        starts = [a for (a, va), (b, vb) in zip(pts, pts[1:]) if va != vb]
        assert starts == [up + lane.CODE_DELAY, back + lane.CODE_DELAY]
    d = lane.CODE_DELAY + lane.D_EDGE + 1e-12
    assert [code_at(srcs, "pd", tk) for tk in (up, up + d, back + d)] == [63, 62, 63]   # the top code steps down


def test_zq_step_needs_prbs_after_the_code_comes_back():
    with pytest.raises(ValueError):
        lane.zq_step_edges(-225e-12, lane.Timeline(n_prbs=30))


def code_waves(codes, tl, skew=0.0, stuck=None, phase=-225e-12):
    """Code pin waves from the deck's own sources; bit pu2 `skew` late; `stuck` a pin held at its start."""
    deck, _ = step_deck(codes, phase, tl)
    srcs = deck_pwls(deck)
    t = np.linspace(0, tl.t_end(), 200001)
    w = {"time": t}
    for p in lane.CODE_PINS:
        ts, vs = zip(*srcs[p])
        w[f"v({p})"] = np.interp(t - (skew if p == "pu2" else 0.0), ts, vs)
        if p == stuck:
            w[f"v({p})"] = np.full_like(t, vs[0])
    return w


def test_zq_step_check_reads_the_codes_and_the_bit_skew():
    tl = lane.Timeline()
    edges = lane.zq_step_edges(-225e-12, tl)
    codes = dict(CODES, pu=31, pd=23)
    figs = lane.zq_step_check(code_waves(codes, tl), 1.2, codes, edges)
    assert figs["zq_step_bit_skew_ps"] == pytest.approx(0.0, abs=0.5)
    assert figs["pu_code_stepped"] == 32 and figs["pd_code_stepped"] == 24
    assert figs["zq_step_up_ps"] == pytest.approx(edges[0] * 1e12)
    late = lane.zq_step_check(code_waves(codes, tl, skew=200e-12), 1.2, codes, edges)
    assert late["zq_step_bit_skew_ps"] == pytest.approx(200.0, abs=1.0)


def test_zq_step_check_fails_on_a_stuck_bit_or_a_missing_pin():
    tl = lane.Timeline()
    edges = lane.zq_step_edges(-225e-12, tl)
    codes = dict(CODES, pu=31)
    with pytest.raises(M.MeasureError):
        lane.zq_step_check(code_waves(codes, tl, stuck="pu5"), 1.2, codes, edges)
    w = code_waves(codes, tl)
    del w["v(pd3)"]
    with pytest.raises(M.MeasureError):
        lane.zq_step_check(w, 1.2, codes, edges)
    with pytest.raises(M.MeasureError):                    # the codes of another run
        lane.zq_step_check(code_waves(codes, tl), 1.2, dict(codes, pu=30), edges)


def test_zq_step_eyes_known_answer_both_orders():
    edges = (40e-9, 80e-9)
    t = np.linspace(0, 120e-9, 120001)
    ts = np.arange(5e-9, 115e-9, UI)
    lab = (np.arange(ts.size) * 7 % 3 == 0).astype(int)
    for a in ((0.10, 0.05, 0.075), (0.05, 0.10, 0.075)):
        half = np.select([t < edges[0] + lane.CODE_DELAY, t < edges[1] + lane.CODE_DELAY], a[:2], a[2]) / 2
        nearest = lab[np.clip(np.round((t - ts[0]) / UI).astype(int), 0, ts.size - 1)]
        v = 0.6 + np.where(nearest == 1, half, -half)
        figs = lane.zq_step_eyes(dict(t=t, v_sum=v, ts=ts, lab=lab), edges)
        assert figs["eye_height_before_step_mv"] == pytest.approx(a[0] * 1e3, abs=0.5)
        assert figs["eye_height_stepped_mv"] == pytest.approx(a[1] * 1e3, abs=0.5)
        assert figs["eye_height_after_step_mv"] == pytest.approx(a[2] * 1e3, abs=0.5)


def test_zq_step_eyes_fail_when_a_segment_has_no_instants():
    t = np.linspace(0, 120e-9, 12001)
    ts = np.arange(5e-9, 60e-9, UI)
    lab = (np.arange(ts.size) % 2).astype(int)
    with pytest.raises(M.MeasureError):
        lane.zq_step_eyes(dict(t=t, v_sum=np.full_like(t, 0.6), ts=ts, lab=lab), (40e-9, 80e-9))
