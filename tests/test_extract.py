# ==============================================================================
# test_extract.py  the parameter extraction's parsers and post-processing
# ==============================================================================
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import spice                       # noqa: E402
from model import extract as E    # noqa: E402

CASES = ROOT / "tests" / "cases"
UI = E.UI


# ------------------------------------------------------------------------------
# tables and logs
# ------------------------------------------------------------------------------
def test_table_reads_known_columns():
    tab = E.table(CASES / "extract_table.dat", ["time", "v(sum)", "v(q0)"])
    assert tab["time"][1] == pytest.approx(1e-12)
    assert list(tab["v(sum)"]) == pytest.approx([0.75, 0.76, 0.78, 0.81])
    assert tab["v(q0)"][0] == 0.0 and tab["v(q0)"][3] == pytest.approx(1.2)


@pytest.mark.parametrize("case", ["extract_garbled.dat", "extract_nan.dat", "extract_short.dat", "extract_none.dat"])
def test_table_garbled_or_missing_raises(case):
    with pytest.raises((E.ExtractError, spice.SimError)):
        E.table(CASES / case, ["time", "v(sum)"])


def test_table_missing_column_raises():
    with pytest.raises(E.ExtractError):
        E.table(CASES / "extract_table.dat", ["time", "v(rep)"])


def test_log_without_figure_raises():
    figs = spice.parse_figures((CASES / "extract_log_missing.log").read_text())
    assert E.figure(figs, "ts0_s", "step") == pytest.approx(6.5e-9)
    with pytest.raises(E.ExtractError):
        E.figure(figs, "tf_s", "step")


def test_every_deck_fills_its_tokens():
    for name, subs in (("drv_r", {}), ("ref", {}), ("clk", {}), ("dc", dict(PU=21)),
                       ("slicer_ap", dict(TS0="1n", DTS="4p")),
                       ("slicer_ofs", dict(X0=0, X1=0, X2=0, X3=0))):
        text = E.deck_text(name, **subs)
        assert ".include header.spice" in text and ".include cells.spice" in text
    text = E.step_deck(1.2, dict(pu=21, pd=23, trim=16))
    assert "@" not in text
    with pytest.raises(E.ExtractError):
        E.deck_text("dc")                 # @PU@ left over


# ------------------------------------------------------------------------------
# DC sweeps
# ------------------------------------------------------------------------------
def sweep(n, sub=8):
    """An eighth-step sweep with its decoded bits (whole at whole codes)."""
    s = np.arange(0, n - 1 + 1e-9, 1 / sub)
    return s, np.floor(s + 1e-9)


def test_whole_codes_picks_whole_rows_and_checks_the_decode():
    s, b = sweep(64)
    i = E.whole_codes(s, b, 64)
    assert list(s[i]) == list(range(64))
    b[8 * 40] = 41                        # garbled decode at code 40
    with pytest.raises(E.ExtractError):
        E.whole_codes(s, b, 64)
    with pytest.raises(E.ExtractError):
        E.whole_codes(s[:-8], b[:-8], 64)  # code 63 missing


def test_drv_resistances_by_code():
    s = np.arange(64.0)
    r = 100.0 / (1 + s / 21)
    tab = {"v-sweep": s, "bits": s, "r_pu": r, "r_pd": 1.02 * r, "r_rpu": 4 * r, "r_rpd": 4.08 * r}
    p = E.drv_resistances(tab)
    assert p["r_pu_ohm"][21] == pytest.approx(50.0)
    assert p["r_pd_ohm"][21] == pytest.approx(51.0)
    assert p["r_rep_pu_ohm"][21] == pytest.approx(200.0)
    assert p["r_rep_pd_ohm"][0] == pytest.approx(408.0)


def test_rep_line_dc_known_conductances():
    s, b = sweep(64)
    g_leg = 2e-3 + 1e-4 * b                       # S, legs alone at code c
    code_tab = {"v-sweep": s, "bits": b, "g_leg": g_leg, "r_fit": np.full(s.size, 89.3)}
    t, tb = sweep(32)
    g_all = 2e-3 + 1e-4 * 21 + 5e-5 * (31 - tb)   # trim adds (31 - T) x 50 uS
    trim_tab = {"v-sweep": t, "tbits": tb, "pbits": np.full(t.size, 21.0), "g_all": g_all}
    p = E.rep_line_dc(code_tab, trim_tab, 21)
    assert p["g_leg_s"][21] == pytest.approx(4.1e-3)
    assert p["g_trim_s"][0] == pytest.approx(31 * 5e-5)
    assert p["g_trim_s"][31] == 0.0
    assert p["g_trim_s"][1] < p["g_trim_s"][0]
    assert p["r_fit_dc_ohm"] == pytest.approx(89.3)
    with pytest.raises(E.ExtractError):
        E.rep_line_dc(code_tab, trim_tab, 22)     # trim sweep at another pull-up code


def test_vref_codes_order():
    s, b = sweep(16)
    tab = {"v-sweep": s, "rbits": b}
    for k in range(4):
        tab[f"v(ref{k})"] = 0.54 + 0.0066 * (16 * k + b)
    v = E.vref_codes(tab)
    assert len(v) == 64
    assert v[17] == pytest.approx(0.54 + 0.0066 * 17)
    assert np.all(np.diff(v) > 0)


# ------------------------------------------------------------------------------
# slicer
# ------------------------------------------------------------------------------
def test_flip_instant_known_midpoint():
    steps = 1e-9 + 4e-12 * np.arange(12)
    bits = [1] * 7 + [0] * 5
    assert E.flip_instant(steps, bits) == pytest.approx(1e-9 + 26e-12)


@pytest.mark.parametrize("bits", [[0] * 7 + [1] * 5, [1] * 12, [1, 1, 0, 1, 0, 0], [1, 0, 1, 0]])
def test_flip_instant_wrong_sense_or_no_single_turn_raises(bits):
    with pytest.raises(E.ExtractError):
        E.flip_instant(1e-9 + 4e-12 * np.arange(len(bits)), bits)


def test_zq_turn_known_level_and_sense():
    levels = -0.028 + 0.008 * np.arange(8)
    assert E.zq_turn(levels, [0, 0, 0, 1, 1, 1, 1, 1]) == pytest.approx(-0.008)
    with pytest.raises(E.ExtractError):
        E.zq_turn(levels, [1, 1, 1, 0, 0, 0, 0, 0])     # swapped sense
    with pytest.raises(E.ExtractError):
        E.zq_turn(levels, [0] * 8)                       # no turn within the span


def test_rising_crossings():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.2, 1.2, 0.0, 0.6])
    assert list(E.rising(t, v, 0.6)) == pytest.approx([0.5, 4.0])


def clocks_and_q(decisions, tclk=1e-9, t_end=7.8e-9, vdd=1.2):
    """Four slicer clocks (50% crossings at tclk + k UI, every 4 UI) and q holding each decision."""
    t = np.arange(0, t_end, 1e-12)
    tab = {"time": t}
    for k in range(4):
        ph = (t - tclk - k * UI) % (4 * UI)
        tab[f"v(sck{k})"] = np.where((t >= tclk + k * UI - 10e-12) & (ph < 2 * UI), vdd, 0.0)
        q = np.zeros_like(t)
        for n, d in enumerate(decisions[k]):
            q[t >= tclk + k * UI + n * 4 * UI + 100e-12] = vdd * d
        tab[f"v(q{k})"] = q
    return tab


def test_offset_decisions_take_the_fourth():
    tab = clocks_and_q([[0, 0, 0, 1], [1, 1, 1, 0], [1, 0, 1, 0], [0, 1, 0, 1]])
    assert E.offset_decisions(tab, 1e-9, 1.2) == [1, 0, 0, 1]


def test_offset_decisions_missing_clock_raises():
    tab = clocks_and_q([[0, 1, 1, 1]] * 4)
    tab["v(sck2)"] = np.zeros_like(tab["time"])
    with pytest.raises(E.ExtractError):
        E.offset_decisions(tab, 1e-9, 1.2)


# ------------------------------------------------------------------------------
# clock path
# ------------------------------------------------------------------------------
def stream(plateau, latency, tf=1e-9, ts0=6.5e-9, tc=6.5 * UI, n_codes=16, disturb=8e-12):
    """Slicer clock edges: slicer k's phase is plateau[c][k] at code c; a step reaches the
    slicers `latency` after it; the first edge after that is off by `disturb` toward the new code."""
    steps = ts0 + tc * np.arange(n_codes - 1)
    edges = []
    for k in range(4):
        x, n = [], 0
        while True:
            base = tf + k * UI + n * 4 * UI
            n += 1
            if base < ts0 - 4 * UI:
                continue
            c = int(np.sum(base > steps + latency))
            t = base + plateau[c][k]
            if t > steps[-1] + tc + 3e-9:
                break
            first = c > 0 and base - (steps[c - 1] + latency) < UI
            x.append(t - (disturb if first else 0.0))
        edges.append(np.array(x))
    return edges, steps


def test_code_phases_known_staircase():
    plateau = [[20e-12 + 41e-12 * c + 1e-12 * k for k in range(4)] for c in range(16)]
    edges, steps = stream(plateau, latency=2.3 * UI)
    ph, starts = E.code_phases(edges, steps, 1e-9)
    assert ph.shape == (16, 4)
    assert ph[0, 0] % (4 * UI) == pytest.approx(20e-12, abs=1e-15)
    assert ph[15, 3] % (4 * UI) == pytest.approx((3 * UI + 20e-12 + 41e-12 * 15 + 3e-12) % (4 * UI), abs=1e-15)
    assert np.diff(ph[:, 2]) == pytest.approx(np.full(15, 41e-12), abs=1e-15)
    assert np.all(np.array(starts) > steps)


def test_code_phases_missing_step_raises():
    plateau = [[20e-12 + 41e-12 * c for k in range(4)] for c in range(16)]
    plateau[8] = plateau[7]                        # code 8 does not move the clock
    edges, steps = stream(plateau, latency=2.3 * UI)
    with pytest.raises(E.ExtractError):
        E.code_phases(edges, steps, 1e-9)


def test_code_phases_falling_delay_raises():
    plateau = [[700e-12 - 41e-12 * c for k in range(4)] for c in range(16)]
    edges, steps = stream(plateau, latency=2.3 * UI)
    with pytest.raises(E.ExtractError):
        E.code_phases(edges, steps, 1e-9)


def test_edge_errors_counts_a_lost_edge():
    t = np.arange(0, 33.4e-9, 2e-12)
    ck = np.where(((t - 0.1e-9) % (2 * UI)) < UI, 1.2, 0.0)
    good = [0.2e-9 + k * UI + 4 * UI * np.arange(20) for k in range(4)]
    assert E.edge_errors(t, ck, good, 1.2, 0.0) == 0
    lost = [good[0], np.delete(good[1], 9), good[2], good[3]]
    assert E.edge_errors(t, ck, lost, 1.2, 0.0) >= 1


# ------------------------------------------------------------------------------
# step responses
# ------------------------------------------------------------------------------
def test_step_response_known_answer_and_sign():
    t0, tau, a = 2e-9, 150e-12, 0.285
    t = np.linspace(0, 8e-9, 4001)
    v = 0.75 + np.where(t > t0, a * (1 - np.exp(-(t - t0) / tau)), 0.0)
    y = E.step_response(t, v, t0, 1e-12, 5000)
    assert y[0] == 0.0
    assert y[150] == pytest.approx(a * (1 - np.exp(-1)), rel=2e-3)
    assert y[-1] == pytest.approx(a, rel=1e-6)
    down = E.step_response(t, 1.5 - v, t0, 1e-12, 5000)
    assert down[-1] == pytest.approx(-a, rel=1e-6)


def test_step_response_outside_run_or_garbled_raises():
    t = np.linspace(0, 4e-9, 101)
    with pytest.raises(E.ExtractError):
        E.step_response(t, np.zeros_like(t), 2e-9, 1e-12, 5000)
    with pytest.raises(E.ExtractError):
        E.step_response(t[::-1], np.zeros_like(t), 0.0, 1e-12, 100)


def pulse_level(text, t):
    v1, v2, td, tr, tf, pw, per = (float(x) for x in re.findall(r"PULSE\((.*)\)", text)[0].replace("p", "e-12").split())
    ph = t - td
    if ph < 0:
        return v1
    ph %= per
    return v2 if tr <= ph < tr + pw else (v1 if ph >= tr + pw + tf else None)


def test_phase_sources_rise_at_their_phase():
    tf = 4.5 * UI
    src = E.phase_sources(1.2, tf)
    for k in range(4):
        for n in range(3):
            rise = tf + (k + 4 * n) * UI
            assert pulse_level(src[f"CK{k}"], rise + 0.5 * UI) == 1.2
            assert pulse_level(src[f"CK{k}"], rise + 2.5 * UI) == 0.0
            assert pulse_level(src[f"CK{k}"], rise - 0.5 * UI) == 0.0


# ------------------------------------------------------------------------------
# the one step run split into the far step and four own steps
# ------------------------------------------------------------------------------
def known_steps(tail_mv=0.0):
    """Five distinct steps on the 1 ps grid (V); the own ones share a tail of tail_mv that
    falls as 1/t from 1 UI on (a rise's, mirrored for a fall)."""
    tau = np.arange(int(round(E.STEP_LEN / E.STEP_DT))) * E.STEP_DT

    def bump(mv, at):
        return mv * 1e-3 * np.exp(-((tau - at) / 30e-12) ** 2)

    def dc(mv):
        return mv * 1e-3 * np.where(tau > 200e-12, 1 - np.exp(-(tau - 200e-12) / 80e-12), 0.0)

    tail = tail_mv * 1e-3 * np.where(tau > UI, UI / np.maximum(tau, UI), 1.0) - tail_mv * 1e-3
    out = dict(own_rise_lo_v=bump(20, 300e-12) + dc(5) + tail, own_fall_lo_v=bump(-15, 320e-12) + dc(-5) - tail,
               far_step_v=0.24 * np.clip((tau - 200e-12) / 300e-12, 0, 1),
               own_rise_hi_v=bump(8, 350e-12) + dc(7) + tail, own_fall_hi_v=bump(50, 280e-12) + dc(-7) - tail)
    return {k: v - v[0] for k, v in out.items()}


def run_of(steps, t, tf):
    """sum in the step run: the five steps at their events, each held after its end, plus 0.7 V."""
    times, _ = E.step_times(tf)
    v = np.full(t.size, 0.7)
    for name, y in steps.items():
        x = (t - times[name]) / E.STEP_DT
        v += np.interp(x, np.arange(y.size), y, left=0.0, right=y[-1])
    return v


def test_split_steps_gives_back_five_known_steps():
    steps = known_steps()
    tf = E.STEP_TF
    _, tend = E.step_times(tf)
    t = np.arange(0, tend + 20e-12, 0.25e-12)                          # the run's points off the steps' grid
    got = E.split_steps(t, run_of(steps, t, tf), tf)
    assert set(got) == set(steps)
    for k, y in steps.items():
        assert np.max(np.abs(np.array(got[k]) - y)) < 0.05e-3, k         # interpolation at the far ramp's corners


def test_split_steps_gives_the_short_records_the_rises_tail():
    steps = known_steps(tail_mv=4.0)
    tf = E.STEP_TF
    _, tend = E.step_times(tf)
    t = np.arange(0, tend + 20e-12, 1e-12)
    got = E.split_steps(t, run_of(steps, t, tf), tf)
    # the run holds each step after 12 UI, as split_steps' continuation does not: each step
    # comes back within a tenth of the tail's last move (the continuation's error)
    for k, y in steps.items():
        assert np.max(np.abs(np.array(got[k]) - y)) < 0.5e-3, k
    assert np.array(got["own_fall_hi_v"])[-1] == pytest.approx(steps["own_fall_hi_v"][-1], abs=0.5e-3)


def test_split_steps_refuses_a_short_run():
    tf = E.STEP_TF
    _, tend = E.step_times(tf)
    t = np.arange(0, tend - UI, 1e-12)
    with pytest.raises(E.ExtractError):
        E.split_steps(t, run_of(known_steps(), t, tf), tf)


def test_continued_follows_a_power_law_tail():
    per = 417
    k = np.arange(12 * per) / per + 1.0                               # t in UI from 1 UI
    y = -1e-3 / k
    more = -1e-3 / (np.arange(20 * per) / per + 1.0)
    c = E.continued(y, more.size, per)
    assert np.max(np.abs(c - more)) < 0.1 * abs(more[-1] - y[-1])
    flat = E.continued(np.ones(3 * per), 5 * per, per)                # nothing moves: held
    assert np.all(flat == 1.0)


def test_step_deck_events_on_rising_ck0_and_data_before_them():
    times, tend = E.step_times()
    assert [round((x - E.STEP_TF) / UI, 6) % 4 for x in times.values()] == [0.0] * 5
    text = E.step_deck(1.2, dict(pu=21, pd=23, trim=16))
    d0 = re.search(r"^Vd0\s+\S+\s+0\s+PWL\((.*)\)", text, re.M).group(1).split()
    pts = np.array(d0, float).reshape(-1, 2)
    assert list(pts[:, 1]) == [0, 0, 1.2, 1.2, 0, 0, 1.2, 1.2, 0]     # rise, fall, rise, fall
    own = [times[k] for k in ("own_rise_lo_v", "own_fall_lo_v", "own_rise_hi_v", "own_fall_hi_v")]
    assert list(pts[1::2, 0]) == pytest.approx([x - 1.5 * UI for x in own], abs=1e-13)   # 7 digits


# ------------------------------------------------------------------------------
# ZQ comparator decisions and the DC decks' solver retry
# ------------------------------------------------------------------------------
def zq_tab(finals, t_flip=1.5e-9, t_end=4.6e-9, vdd=1.14):
    """Eight q waves from 0 V, each moving to its final level at t_flip (a 50 ps edge)."""
    t = np.linspace(0.0, t_end, 901)
    tab = {"time": t, "v(clk)": np.where(t > 0.5e-9, vdd, 0.0)}
    for k, f in enumerate(finals):
        tab[f"v(q{k})"] = np.interp(t, [0.0, t_flip, t_flip + 50e-12, t_end], [0.0, 0.0, f, f])
    return tab


def test_zq_decisions_read_each_copy_at_the_end():
    assert E.zq_decisions(zq_tab([0, 0, 0, 1.14, 1.14, 1.14, 1.14, 1.14]), 1.14) == [0, 0, 0, 1, 1, 1, 1, 1]
    assert E.zq_decisions(zq_tab([1.14, 0, 0, 0, 0, 0, 0, 0]), 1.14) == [1, 0, 0, 0, 0, 0, 0, 0]


def test_zq_decisions_refuse_an_undecided_or_late_q():
    with pytest.raises(E.ExtractError, match="q3"):
        E.zq_decisions(zq_tab([0, 0, 0, 0.57, 1.14, 1.14, 1.14, 1.14]), 1.14)     # mid-rail at the read
    with pytest.raises(E.ExtractError, match="q0"):
        E.zq_decisions(zq_tab([1.14] * 8, t_flip=4.1e-9), 1.14)                   # still flipping 0.5 ns before
    tab = zq_tab([1.14] * 8)
    del tab["v(q5)"]
    with pytest.raises(KeyError):
        E.zq_decisions(tab, 1.14)


def test_a_dc_sweep_that_klu_aborts_runs_once_more_without_klu(tmp_path, monkeypatch):
    calls = []

    def fake(text, sub, name, cpu=None):
        calls.append(text)
        if ".option klu\n" in text:
            (Path(sub) / f"{name}.err").write_text("doAnalyses: DC: Timestep too small\ndc simulation(s) aborted\n")
            raise spice.SimError(f"{name}: ngspice exited 1")
        return {"ok": 1.0}

    monkeypatch.setattr(spice, "run", fake)
    monkeypatch.setattr(E, "SPARSE_RETRIES", {})
    assert E.run("* deck\n.option klu\n.dc v 0 1 1\n", tmp_path, "drv_r") == {"ok": 1.0}
    assert len(calls) == 2 and ".option klu\n" not in calls[1] and E.SPARSE_RETRIES == {"drv_r": 1}


def failing(said):
    """A stand-in for spice.run whose ngspice always exits 1 with `said` in its log."""
    def run(text, sub, name, cpu=None):
        (Path(sub) / f"{name}.log").write_text(said)
        raise spice.SimError(f"{name}: ngspice exited 1")
    return run


def test_other_failures_and_a_second_one_are_raised(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", failing("doAnalyses: TRAN: Timestep too small\ntran simulation(s) aborted\n"))
    with pytest.raises(spice.SimError):
        E.run("* deck\n.option klu\n.tran 1p 1n\n", tmp_path, "step")          # not a DC sweep
    monkeypatch.setattr(spice, "run", failing("dc simulation(s) aborted\n"))
    with pytest.raises(spice.SimError):
        E.run("* deck\n.dc v 0 1 1\n", tmp_path, "dc")                         # no KLU to turn off
    with pytest.raises(spice.SimError):
        E.run("* deck\n.option klu\n.dc v 0 1 1\n", tmp_path, "drv_r")       # fails on Sparse too


# ------------------------------------------------------------------------------
# ckpd's decision at each delay code
# ------------------------------------------------------------------------------
def pd_record(want, level=1.0):
    """A clk.sp-like record: four slicer clocks, a code step every tc moving them 20 ps, pdq set per code
    (at level x its logic value times the supply)."""
    ui, tf, ts0, tc, vdd = UI, 1e-9, 10e-9, 6.5 * UI, 1.2
    t = np.arange(0, ts0 + 16 * tc + 2e-9, 2e-12)
    tab = {"time": t, "v(pdq)": np.zeros_like(t)}
    code = np.clip(np.floor((t - ts0 - 2 * ui) / tc) + 1, 0, 15).astype(int)
    for k in range(4):
        edges = []
        x = tf + k * ui
        while x < t[-1]:
            c = int(np.clip(np.floor((x - ts0 - 2 * ui) / tc) + 1, 0, 15))
            edges.append((x + 20e-12 * c, c))
            x += 4 * ui
        v = np.zeros_like(t)
        for e, c in edges:
            v[(t >= e) & (t < e + 2 * ui)] = vdd
            if k == 0:                                # the detector decides on slicer 0's edge
                tab["v(pdq)"][t >= e + 200e-12] = vdd * want[c] * level
        tab[f"v(sck{k})"] = v
    assert code.max() == 15
    return tab, (vdd, tf, ts0, tc)


PD_WANT = [0, 0, 1, 0, 1, 1, 1, 0, 0, 1, 0, 1, 1, 0, 0, 1]


def test_pd_per_code_reads_each_code():
    tab, args = pd_record(PD_WANT)
    assert E.pd_per_code(tab, *args) == PD_WANT
    tab, args = pd_record([1 - x for x in PD_WANT])          # the other sense, each code its own
    assert E.pd_per_code(tab, *args) == [1 - x for x in PD_WANT]


def test_pd_per_code_refuses_a_mid_rail_decision():
    tab, args = pd_record(PD_WANT, level=0.5)                 # every 1 reads vdd / 2: no decision
    with pytest.raises(E.ExtractError):
        E.pd_per_code(tab, *args)


def test_pd_per_code_refuses_a_record_without_ckpd():
    tab, args = pd_record(PD_WANT)
    del tab["v(pdq)"]
    with pytest.raises(KeyError):
        E.pd_per_code(tab, *args)


