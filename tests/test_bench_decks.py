# ==============================================================================
# test_bench_decks.py  slicer_sa, rep_line, drv_skew and pad_io measures, known answers
# ==============================================================================
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import spice  # noqa: E402

BENCHES = ROOT / "benches"


# ------------------------------------------------------------------------------
# deck text and runs
# ------------------------------------------------------------------------------
def deck_lines(name):
    return (BENCHES / name).read_text().splitlines()


def find_once(lines, marker, start=0):
    """Index of the one line (from start) whose stripped text is marker."""
    hits = [i for i in range(start, len(lines)) if lines[i].strip() == marker]
    assert len(hits) == 1, f"marker {marker!r}: {len(hits)} lines, not one"
    return hits[0]


def cut(lines, first, last, start=0):
    """Lines from the marker first to the marker last, both kept."""
    i0 = find_once(lines, first, start)
    i1 = find_once(lines, last, i0)
    return lines[i0:i1 + 1]


def drop_once(lines, text):
    """A copy of lines without the one line whose stripped text is text."""
    i = find_once(lines, text)
    return lines[:i] + lines[i + 1:]


def ngspice(tmp_path, deck_text, name="deck"):
    """Run a deck in tmp_path, one thread, with the project's runner.
    Returns (figures or None, SimError or None, log text)."""
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    figs, err = None, None
    try:
        figs = spice.run(deck_text, tmp_path, name=name, timeout=120)
    except spice.SimError as e:
        err = e
    log = "".join((tmp_path / f"{name}.{ext}").read_text(errors="replace") for ext in ("log", "err"))
    return figs, err, log


def passes(run):
    figs, err, log = run
    assert err is None, f"{err}\n{log[-2000:]}"
    return figs


def stops(run, message):
    """The deck itself stopped (quit 1) with message."""
    figs, err, log = run
    assert err is not None and "exited 1" in str(err), f"the deck did not stop: {err}\n{log[-2000:]}"
    assert message in log, f"no {message!r}\n{log[-2000:]}"


def fails(run, reason):
    """The runner refused the run (non-zero exit or an error in the log), for reason."""
    figs, err, log = run
    assert err is not None, f"the run gave figures {figs}"
    assert reason in log, f"no {reason!r}\n{log[-2000:]}"


# ------------------------------------------------------------------------------
# slicer_sa: clock-to-q and resolution on synthetic clk0 and q0
# ------------------------------------------------------------------------------
# XS0's clock rises 4..15 carry +20 -20 +20 -20 +5 -5 +10 -10 +2 -2 +1 -1 mV; the
# figures are read on rises 6..15.
T_CK = 1666.667e-12
T_CK0 = 1015e-12                                        # clk0's first 50% rise
VDD = 1.2
SIGN = {4: 1, 5: 0, 6: 1, 7: 0, 8: 1, 9: 0, 10: 1, 11: 0, 12: 1, 13: 0, 14: 1, 15: 0}
FIGURE_RISE = {"p20": 6, "m20": 7, "p5": 8, "m5": 9, "p10": 10, "m10": 11,
               "p2": 12, "m2": 13, "p1": 14, "m1": 15}
# Each rise has its own delay, so that a swapped edge or a figure read on the wrong
# cycle shows; all are short, so that a window opened after the clock shows too.
DELAY = {n: d * 1e-12 for n, d in {4: 130, 5: 170, 6: 60, 7: 190, 8: 110, 9: 230, 10: 90,
                                    11: 250, 12: 150, 13: 270, 14: 80, 15: 210}.items()}


def slicer_measure(patch=None):
    lines = deck_lines("slicer_sa.sp")
    if patch:
        lines = patch(lines)
    body = cut(lines, "tran 1p 26.0000n 0 2p", 'echo "resolution_mv = $&res"')
    return "\n".join(body)


def q_pwl(decide):
    """q0 from decide[rise] = (level, delay); q holds when a rise is missing or
    asks for the level q already has.  20 ps edges centred on the delay."""
    pts, lev = [(0.0, 0.0)], 0
    for n in range(1, 16):
        d = decide.get(n)
        if d is None or d[0] == lev:
            continue
        tq = T_CK0 + (n - 1) * T_CK + d[1]
        pts += [(tq - 10e-12, lev * VDD), (tq + 10e-12, d[0] * VDD)]
        lev = d[0]
    return " ".join(f"{t * 1e12:.3f}p {v:.4f}" for t, v in pts)


def slicer_run(tmp_path, decide, q_net="q0"):
    deck = ["slicer_sa measure on synthetic waveforms",
            f"Vdd vdd 0 {VDD}",
            "Vclk clk0 0 PULSE(0 1.2 1000p 30p 30p 803.333p 1666.667p)",
            f"Vq {q_net} 0 PWL({q_pwl(decide)})",
            ".control", slicer_measure(), "quit 0", ".endc", ".end"]
    return ngspice(tmp_path, "\n".join(deck) + "\n", "slicer_sa_measure")


def all_resolved():
    return {n: (SIGN[n], DELAY[n]) for n in SIGN}


def test_slicer_all_resolved(tmp_path):
    figs = passes(slicer_run(tmp_path, all_resolved()))
    assert figs["resolution_mv"] == 1
    for name, n in FIGURE_RISE.items():
        assert figs[f"tclkq_{name}_ps"] == pytest.approx(DELAY[n] * 1e12, abs=0.5), name


def test_slicer_plus2_plus1_unresolved(tmp_path):
    # q stays low on +2 and +1: the -2 and -1 cycles then show no edge (the case
    # that stopped the old deck with a measure error)
    d = all_resolved()
    d[12] = (0, 0)
    d[14] = (0, 0)
    figs, err, log = run = slicer_run(tmp_path, d)
    figs = passes(run)
    assert figs["resolution_mv"] == 5
    for name in ("p2", "m2", "p1", "m1"):
        assert f"tclkq_{name}_ps" not in figs
    for name in ("p20", "m20", "p5", "m5", "p10", "m10"):
        assert figs[f"tclkq_{name}_ps"] == pytest.approx(DELAY[FIGURE_RISE[name]] * 1e12, abs=0.5)
    assert "-2 mV cycle: q already low" in log and "-1 mV cycle: q already low" in log


def test_slicer_minus1_unresolved(tmp_path):
    # the other order: q stays high on -1, +1 is resolved
    d = all_resolved()
    d[15] = (1, 0)
    figs = passes(slicer_run(tmp_path, d))
    assert figs["resolution_mv"] == 2
    assert "tclkq_p1_ps" in figs and "tclkq_m1_ps" not in figs


# The resolution is the smallest amplitude with every larger one resolved.
def test_slicer_plus2_unresolved_plus1_resolved_gives_5mv(tmp_path):
    d = all_resolved()
    d[12] = (0, 0)
    d[13] = (0, 0)
    figs = passes(slicer_run(tmp_path, d))
    assert figs["resolution_mv"] == 5


def test_slicer_minus10_wrong_gives_nothing_finer(tmp_path):
    # q stays high on -10 (and so shows no edge on +2)
    d = all_resolved()
    d[11] = (1, 0)
    figs, err, log = slicer_run(tmp_path, d)
    if err is None:
        assert figs["resolution_mv"] >= 10, f"resolution_mv = {figs['resolution_mv']}"
    else:
        assert "exited 1" in str(err) and "\nerror: " in log, f"{err}\n{log[-2000:]}"


def test_slicer_late_decision_accepted_below_0p9_period(tmp_path):
    d = all_resolved()
    d[6] = (1, 1400e-12)
    figs = passes(slicer_run(tmp_path, d))
    assert figs["tclkq_p20_ps"] == pytest.approx(1400, abs=0.5)


@pytest.mark.parametrize("change, message", [
    ({6: (1, 1600e-12)}, "a +-20 mV input (about the trip point) was decided wrong or late"),
    ({8: (0, 0)}, "a +-5 mV input (about the trip point) was decided wrong or late"),
    ({9: (1, 0)}, "a +-5 mV input (about the trip point) was decided wrong or late"),
], ids=["plus20_late", "plus5_wrong", "minus5_wrong"])
def test_slicer_wrong_or_late_stops(tmp_path, change, message):
    d = all_resolved()
    d.update(change)
    stops(slicer_run(tmp_path, d), message)


def test_slicer_q_stuck_low_stops(tmp_path):
    stops(slicer_run(tmp_path, {}), "decided wrong or late")


def test_slicer_swapped_decisions_stop(tmp_path):
    d = {n: (1 - SIGN[n], DELAY[n]) for n in SIGN}
    stops(slicer_run(tmp_path, d), "decided wrong or late")


def test_slicer_missing_q_fails(tmp_path):
    fails(slicer_run(tmp_path, all_resolved(), q_net="qx"), "find v(q0) at=")


# ------------------------------------------------------------------------------
# stand-in cells for the code searches
# ------------------------------------------------------------------------------
# Pull-up conductance (code + pu_base)*G_LEG, pull-down (code + pd_base)*G_LEG: with
# the bases below, 50 ohm falls at code 21.4 on the pull-up side (21 nearest, 22 the
# first below) and 23.6 on the pull-down side (24 nearest, 23 the last above).
# rep_line: 88.6 ohm of line from rep to b, legs from b to VDD of r_legs0 + 3 ohm a
# trim step + 1 ohm a pull-up step, 4 ohm lower at trim 8 alone (one non-monotonic
# step). At pull-up 21 and r_legs0 119.8, 278.6 ohm falls at trim 16.4 (16 nearest,
# 17 the first above); at pull-up 24 at 15.4, at pull-up 0 at 23.4.
G_LEG = 0.000625
PU_BASE = 10.6
PD_BASE = 8.4
R_LINE = 88.6
R_LEGS0 = 119.8


def bits(prefix, n, scale="V(vdd)"):
    return " + ".join(f"{2 ** k}*u(V({prefix}{k}) - {scale}/2)" for k in range(n))


def standin_cells(pu_base=PU_BASE, pd_base=PD_BASE, r_legs0=R_LEGS0, trim_step=3.0, pu_falling=True,
                  with_driver=True, c_pad=200e-15, c_rep=50e-15, line=True):
    """Behavioural stand-ins with the real blocks' ports; sg13_lv_* are switches."""
    gp = " ".join(f"gp{k}" for k in range(7))
    gn = " ".join(f"gn{k}" for k in range(7))
    pu = " ".join(f"pu{k}" for k in range(6))
    pd = " ".join(f"pd{k}" for k in range(6))
    on_hi = "u(V(in) - V(vdd)/2)"
    on_lo = "u(V(vdd)/2 - V(in))"
    c = [".subckt sg13_lv_pmos d g s b w=1u l=0.13u ng=1",
         "B1 s d I = V(s,d)*(1m*u(V(s,g) - 0.6) + 1n)",
         ".ends",
         ".subckt sg13_lv_nmos d g s b w=1u l=0.13u ng=1",
         "B1 d s I = V(d,s)*(1m*u(V(g,s) - 0.6) + 1n)",
         ".ends",
         f".subckt predrv in {pu} {pd} {gp} {gn} vdd vss"]
    c += [f"Bp{k} gp{k} vss V = V(vdd)*{on_hi}*u(V(pu{k}) - V(vdd)/2)" for k in range(6)]
    c += [f"Bn{k} gn{k} vss V = V(vdd)*{on_lo}*u(V(pd{k}) - V(vdd)/2)" for k in range(6)]
    c += [f"Bp6 gp6 vss V = V(vdd)*{on_hi}", f"Bn6 gn6 vss V = V(vdd)*{on_lo}", ".ends"]
    pu_legs = bits("gp", 6) if pu_falling else f"63 - ({bits('gp', 6)})"
    if with_driver:
        c += [f".subckt drv_sst {gp} {gn} pad vdd vss",
              f"Bu vdd pad I = V(vdd,pad)*{G_LEG}*({pu_legs} + {pu_base}*u(V(gp6) - V(vdd)/2))",
              f"Bd pad vss I = V(pad,vss)*{G_LEG}*({bits('gn', 6)} + {pd_base}*u(V(gn6) - V(vdd)/2))",
              ".ends"]
    tcode = bits("t", 5)
    pcode = bits("pu", 6)
    c += [f".subckt rep_line rep t0 t1 t2 t3 t4 {pu} vdd vss",
          f"Rline rep b {R_LINE}",
          f"Bl vdd b I = V(vdd,b)/({r_legs0} + {trim_step}*({tcode}) + ({pcode})"
          " - 4*u(V(t3) - V(vdd)/2)*u(V(vdd)/2 - V(t4))*u(V(vdd)/2 - V(t2))"
          "*u(V(vdd)/2 - V(t1))*u(V(vdd)/2 - V(t0)))",
          ".ends"]
    # the rep_line deck's AC loads: pure conductances and capacitors of known value
    c += [".subckt pad_io pad core vdd vss", "R1 pad core 0.3", f"C1 pad vss {c_pad:g}", ".ends",
          ".subckt hybrid pad rep sum vdd vss", "R1 pad sum 2k", "R2 rep sum 2k", ".ends",
          f".subckt drv_rep {gp} {gn} rep vdd vss", "R1 rep vdd 200", f"C1 rep vss {c_rep:g}", ".ends"]
    if line:
        c += [".subckt channel in out vss", "R1 in vss 69.65", "R2 out vss 1e9", ".ends"]
    return "\n".join(c) + "\n"


def test_standin_ports_match_the_blocks():
    blocks = "".join(f.read_text() for f in sorted((ROOT / "circuits").glob("*.sp")))
    for name in ("predrv", "drv_sst", "rep_line"):
        real = [l.split() for l in blocks.splitlines() if l.startswith(f".subckt {name} ")]
        mine = [l.split() for l in standin_cells().splitlines() if l.startswith(f".subckt {name} ")]
        assert len(real) == 1 and len(mine) == 1, name
        assert mine[0] == real[0], name


def standin_folder(tmp_path, **kw):
    (tmp_path / "header.spice").write_text("* stand-in corner\n.param vdd=1.2\n")
    (tmp_path / "cells.spice").write_text(standin_cells(**kw))


def r_rep(trim, pu, r_legs0=R_LEGS0):
    return R_LINE + r_legs0 + 3.0 * trim + pu - (4.0 if trim == 8 else 0.0)


# ------------------------------------------------------------------------------
# rep_line: the whole deck on the stand-ins
# ------------------------------------------------------------------------------
def rep_line_deck(patch=None):
    """The whole deck: its pull-up search and its trim sweep."""
    lines = deck_lines("rep_line.sp")
    if patch:
        lines = patch(lines)
    find_once(lines, "* pull-up code search: a second, DC-only circuit (drv_sst's bench, pull-up side)")
    find_once(lines, "* trim sweep at that code")
    return "\n".join(lines) + "\n"


# The nearest code on either side of the target: pull-up 21.4 -> 21 and trim 16.4 -> 16;
# pull-up 21.6 -> 22 (pu_base 10.4) and trim 16.6 -> 17 (r_legs0 118.2).
@pytest.mark.parametrize("pu_base, r_legs0, pu, trim, r_ohm", [
    (10.6, 119.8, 21, 16, 277.4),
    (10.4, 118.2, 22, 17, 279.8),
], ids=["codes_below_crossing", "codes_above_crossing"])
def test_rep_line_search_and_trim(tmp_path, pu_base, r_legs0, pu, trim, r_ohm):
    standin_folder(tmp_path, pu_base=pu_base, r_legs0=r_legs0)
    figs, err, log = run = ngspice(tmp_path, rep_line_deck(), "rep_line")
    figs = passes(run)
    assert f"code search: pull-up code {pu}," in log
    r = [r_rep(t, pu, r_legs0) for t in range(32)]
    rl = [x - R_LINE for x in r]
    steps = [(r[t + 1] - r[t]) / r[t] for t in range(31)]
    assert figs["pu_code"] == pytest.approx(pu, abs=1e-3)
    assert figs["trim_code"] == trim
    assert figs["r_rep_line_ohm"] == pytest.approx(r_ohm, abs=0.01)
    assert figs["r_legs_ohm"] == pytest.approx(r_ohm - R_LINE, abs=0.01)
    assert figs["r_rep_line_t0_ohm"] == pytest.approx(r[0], abs=0.01)
    assert figs["r_rep_line_t31_ohm"] == pytest.approx(r[31], abs=0.01)
    assert figs["legs_g_t0_pct"] == pytest.approx(100 * (rl[15] / rl[0] - 1), abs=0.01)
    assert figs["legs_g_t31_pct"] == pytest.approx(100 * (rl[15] / rl[31] - 1), abs=0.01)
    assert figs["trim_step_max_pct"] == pytest.approx(100 * max(steps), abs=0.01)   # ~2.8, 8 to 9
    assert figs["trim_nonmonotonic_steps"] == 1


def test_rep_line_pull_up_nets_unset_stops(tmp_path):
    def planted(lines):
        # deliberate test bug: the found pull-up code is never set on the pull-up nets
        lines = drop_once(lines, "alter vpu$&k dc = $&b")
        return lines[:1] + ["* deliberate test bug: pull-up code nets left unset"] + lines[1:]
    standin_folder(tmp_path)
    stops(ngspice(tmp_path, rep_line_deck(planted), "rep_line"),
          "error: the pull-up code nets do not hold the code found")


def test_rep_line_driver_rising_with_code_stops(tmp_path):
    standin_folder(tmp_path, pu_falling=False)
    stops(ngspice(tmp_path, rep_line_deck(), "rep_line"),
          "error: code search: pull-up impedance out of sense")


def test_rep_line_trim_falling_stops(tmp_path):
    standin_folder(tmp_path, trim_step=-3.0)
    stops(ngspice(tmp_path, rep_line_deck(), "rep_line"),
          "error: rep_line resistance out of sense")


def test_rep_line_missing_driver_fails(tmp_path):
    standin_folder(tmp_path, with_driver=False)
    # The deck itself runs on to its end here (an ngspice `if` whose vector is missing
    # takes its else branch); the runner's log scan is what stops it.
    fails(ngspice(tmp_path, rep_line_deck(), "rep_line"), "unknown subckt")


# ------------------------------------------------------------------------------
# drv_skew: the code search and its net check, cut out, on the stand-ins
# ------------------------------------------------------------------------------
DRV_SEARCH_FIRST = ("* code search: drv_sst pull-up and pull-down sides (drv_sst's bench),"
                    " rep_line (its bench)")
DRV_CHECK_LAST = 'echo "error: the code nets do not hold the codes found"'


def drv_skew_search_deck(patch=None):
    """The deck's code bit sources, its search and its net check after `run`, on a
    main circuit of those sources alone."""
    lines = deck_lines("drv_skew.sp")
    if patch:
        lines = patch(lines)
    sources = cut(lines, "* code bits: set by the code search in .control", "vt4 t4 0 0")
    i0 = find_once(lines, DRV_SEARCH_FIRST)
    i1 = find_once(lines, DRV_CHECK_LAST, i0)
    assert [l.strip() for l in lines[i1 + 1:i1 + 3]] == ["quit 1", "end"]
    search = lines[i0:i1 + 3]
    assert "run" in [l.strip() for l in search]
    echoes = [lines[find_once(lines, f'echo "{n}_code_used = ${n}_used"')] for n in ("pu", "pd", "trim")]
    deck = ["drv_skew code search on stand-ins", ".include header.spice", ".include cells.spice",
            "vd vdd 0 {vdd}", "vs vss 0 0", *sources, ".tran 1p 2p", ".control",
            *search, *echoes, "quit 0", ".endc", ".end"]
    return "\n".join(deck) + "\n"


# pull-up 21 (nearest above 50 ohm), pull-down 24 (nearest below); the trim is searched
# at the pull-up code: 16.4 -> 16, or 16.6 -> 17 (r_legs0 119.2); at the pull-down
# code it would be 15, at no code 23.
@pytest.mark.parametrize("r_legs0, trim", [(119.8, 16), (119.2, 17)],
                         ids=["trim_below_crossing", "trim_above_crossing"])
def test_drv_skew_search_picks(tmp_path, r_legs0, trim):
    standin_folder(tmp_path, r_legs0=r_legs0)
    figs = passes(ngspice(tmp_path, drv_skew_search_deck(), "drv_skew_search"))
    assert figs["pu_code_used"] == 21
    assert figs["pd_code_used"] == 24
    assert figs["trim_code_used"] == trim


@pytest.mark.parametrize("line", ["alter vt$&k dc = $&b", "alter vpu$&k dc = $&b", "alter vpd$&k dc = $&b"],
                         ids=["trim", "pull_up", "pull_down"])
def test_drv_skew_code_nets_unset_stop(tmp_path, line):
    def planted(lines):
        # deliberate test bug: one group of code nets is never set to the code found
        lines = drop_once(lines, line)
        return lines[:1] + [f"* deliberate test bug: {line!r} removed"] + lines[1:]
    standin_folder(tmp_path)
    stops(ngspice(tmp_path, drv_skew_search_deck(planted), "drv_skew_search"),
          "error: the code nets do not hold the codes found")


def test_drv_skew_trim_falling_stops(tmp_path):
    standin_folder(tmp_path, trim_step=-3.0)
    stops(ngspice(tmp_path, drv_skew_search_deck(), "drv_skew_search"),
          "error: code search: rep_line resistance out of sense")


# ------------------------------------------------------------------------------
# drv_skew: the far states' measures, cut out, on synthetic edges
# ------------------------------------------------------------------------------
DRV_FAR_FIRST = "* each far state: sum's contributions (M, R) and the pad (M), 50% crossings"
DRV_FAR_LAST = 'echo "rep_swing_at_sum_mv = $swr_lo"'
FAR_OFFSET_PS = 10550                                   # the far-high edges' delay after the far-low ones
# 50% points, ps, far low and far high (the far-high ones less FAR_OFFSET_PS): each edge
# moves by its own amount with the far level, so a swapped edge, copy or state, or a
# sign, shows.
EDGE_PS = {"m_rise": (600, 620), "m_fall": (2200, 2209), "r_fall": (585, 580),
           "r_rise": (2190, 2193), "p_rise": (560, 584), "p_fall": (2160, 2147)}


def drv_far_measure(patch=None):
    lines = deck_lines("drv_skew.sp")
    if patch:
        lines = patch(lines)
    return "\n".join(cut(lines, DRV_FAR_FIRST, DRV_FAR_LAST))


def pulse(rise, fall, hi=True):
    """A 20 ps logistic pulse: up at the rise edge's 50% point, down at the fall edge's,
    in the far-low window and, if hi, again in the far-high window."""
    out = []
    for i, off in enumerate((0, FAR_OFFSET_PS) if hi else (0,)):
        for name, sign in ((rise, "+"), (fall, "-")):
            t = EDGE_PS[name][i] + off
            out.append(f"{sign} 1/(1 + exp(-(time - {t}e-12)/20e-12))")
    return "(" + " ".join(out) + ")"


# The far rail steps at 2.5 ns, as the deck's, and reaches the near end ~300 ps later.
FAR_STEP = "1/(1 + exp(-(time - 2.8e-9)/20e-12))"


def drv_far_run(tmp_path, pad_hi=True, pad_net="padm", m_amp="0.32", far_rail=True, drift="0",
                patch=None):
    """The cut measures on synthetic sum and pad waveforms, 13.1 ns as the deck's run.
    Far node: 50 ohm to the far rail, 50 ohm to ground."""
    rail = "PWL(0 0 2500p 0 2535p 1.2)" if far_rail else "0"
    deck = ["drv_skew far states on synthetic edges",
            f"vd vdd 0 {VDD}",
            f"vfar farsrc 0 {rail}",
            "Rfs farsrc farm 50",
            "Rfg farm 0 50",
            f"Bm summ 0 V = 0.6 + 0.25*{FAR_STEP} + {m_amp}*{pulse('m_rise', 'm_fall')}",
            f"Br sumr 0 V = 0.6 + 0.25*{FAR_STEP} - 0.29*{pulse('r_fall', 'r_rise')}",
            f"Bp {pad_net} 0 V = 0.55*{FAR_STEP} + {drift}*(time - 3e-9)*u(time - 3e-9)"
            f" + 0.7*{pulse('p_rise', 'p_fall', hi=pad_hi)}",
            ".tran 10p 13.1n 0 10p",
            ".control", "run", "let vdv = v(vdd)[0]", drv_far_measure(patch), "quit 0", ".endc", ".end"]
    return ngspice(tmp_path, "\n".join(deck) + "\n", "drv_skew_far")


def test_drv_skew_far_states(tmp_path):
    figs = passes(drv_far_run(tmp_path))
    for i, far in enumerate(("lo", "hi")):
        e = {k: v[i] for k, v in EDGE_PS.items()}
        assert figs[f"skew_rise_{far}_ps"] == pytest.approx(e["m_rise"] - e["r_fall"], abs=0.3)
        assert figs[f"skew_fall_{far}_ps"] == pytest.approx(e["m_fall"] - e["r_rise"], abs=0.3)
    assert figs["skew_rise_lo_ps"] == pytest.approx(15, abs=0.3)
    assert figs["skew_rise_hi_ps"] == pytest.approx(40, abs=0.3)
    assert figs["skew_fall_lo_ps"] == pytest.approx(10, abs=0.3)
    assert figs["skew_fall_hi_ps"] == pytest.approx(16, abs=0.3)
    assert figs["pad_shift_rise_ps"] == pytest.approx(24, abs=0.3)
    assert figs["pad_shift_fall_ps"] == pytest.approx(-13, abs=0.3)
    assert figs["skew_rise_ps"] == figs["skew_rise_lo_ps"]
    assert figs["skew_fall_ps"] == figs["skew_fall_lo_ps"]
    assert figs["pad_swing_at_sum_mv"] == pytest.approx(320, abs=0.5)
    assert figs["rep_swing_at_sum_mv"] == pytest.approx(290, abs=0.5)


def test_drv_skew_far_rail_low_stops(tmp_path):
    stops(drv_far_run(tmp_path, far_rail=False), "error: far end not parked hi")


def test_drv_skew_pad_drifting_stops(tmp_path):
    # 3 mV over the ns before the far-high edge: the far step not yet settled
    stops(drv_far_run(tmp_path, drift="3e6"), "error: far end not parked hi, or the pad")


def test_drv_skew_pad_edges_missing_far_high_stops(tmp_path):
    # the pad's edges are there far low only: the far-low measures must not stand in
    stops(drv_far_run(tmp_path, pad_hi=False), "error: meas pr failed, far end hi")


def test_drv_skew_sum_flat_stops(tmp_path):
    stops(drv_far_run(tmp_path, m_amp="0"), "error: meas mr failed, far end lo")


def test_drv_skew_missing_pad_stops(tmp_path):
    stops(drv_far_run(tmp_path, pad_net="padx"), "error: far end not parked lo, or the pad")


def test_drv_skew_far_rail_wired():
    # the rail that steps high is the one behind copies M and R, after their far-low
    # edges and 20 UI before their far-high ones
    lines = {l.split()[0]: l.split("$")[0].split() for l in deck_lines("drv_skew.sp")
             if l.strip() and not l.startswith(("*", "."))}
    assert lines["vfar"] == ["vfar", "farsrc", "0", "PWL(0.0p", "0", "2500.0p", "0", "2535.0p", "{vdd})"]
    assert lines["Rfarm"] == ["Rfarm", "farm", "farsrc", "50"]
    assert lines["Rfarr"] == ["Rfarr", "farr", "farsrc", "50"]
    for src in ("vam", "vbr"):
        times = [float(w.lstrip("PWL(").rstrip("p")) for w in lines[src][3::2]]
        assert times[-4:] == [10850.0, 10885.0, 12450.0, 12485.0], src
        assert times[-4] - 300 == FAR_OFFSET_PS
        assert (times[-4] - 2535) / 416.667 >= 19.9


@pytest.mark.parametrize("cutter, marker", [
    (slicer_measure, 'echo "resolution_mv = $&res"'),
    (rep_line_deck, "* trim sweep at that code"),
    (drv_skew_search_deck, DRV_SEARCH_FIRST),
    (drv_skew_search_deck, DRV_CHECK_LAST),
    (drv_far_measure, DRV_FAR_FIRST),
    (drv_far_measure, DRV_FAR_LAST),
], ids=["slicer_sa", "rep_line", "drv_skew_search", "drv_skew_check", "drv_skew_far_first",
        "drv_skew_far_last"])
def test_missing_marker_fails(cutter, marker):
    with pytest.raises(AssertionError, match="marker"):
        cutter(lambda lines: drop_once(lines, marker))


# ------------------------------------------------------------------------------
# pad_io: capacitance from the AC admittance, on stand-in pads
# ------------------------------------------------------------------------------
PAD_AC = "ac lin 24 100meg 2.4g"


def pad_io_deck(patch=None):
    """The whole deck; patch may replace its AC sweep, which must be there first."""
    lines = deck_lines("pad_io.sp")
    find_once(lines, PAD_AC)
    if patch:
        lines = patch(lines)
    return "\n".join(lines) + "\n"


def pad_io_folder(tmp_path, pad_io, diodes=((), ())):
    """Stand-in kit diodes and pad_io, with the kit's and the block's ports."""
    cells = [".subckt diodevdd_2kv VDD PAD VSS", *diodes[0], ".ends",
             ".subckt diodevss_2kv VDD PAD VSS", *diodes[1], ".ends",
             ".subckt pad_io pad core vdd vss", *pad_io, "Rw pad core 0.3", ".ends"]
    (tmp_path / "header.spice").write_text("* stand-in corner\n.param vdd=1.2\n")
    (tmp_path / "cells.spice").write_text("\n".join(cells) + "\n")


def test_pad_io_standin_ports_match_the_block():
    real = [l.split() for l in (ROOT / "circuits" / "pad_io.sp").read_text().splitlines()
            if l.startswith(".subckt pad_io ")]
    assert real == [".subckt pad_io pad core vdd vss".split()]


def pad_io_run(tmp_path, pad_io, diodes=((), ()), patch=None):
    pad_io_folder(tmp_path, pad_io, diodes)
    return ngspice(tmp_path, pad_io_deck(patch), "pad_io")


PAD_DIODES = ["XDP vdd pad vss diodevdd_2kv", "XDN vdd pad vss diodevss_2kv"]


# A plain capacitor reads as itself at every frequency and bias, with no diodes' share;
# twice the capacitor reads twice (a factor of 2 or a swapped sign shows).
@pytest.mark.parametrize("c_ff", [200.0, 400.0])
def test_pad_io_plain_capacitor(tmp_path, c_ff):
    figs = passes(pad_io_run(tmp_path, [f"Cpad pad vss {c_ff}f"]))
    for name in ("pad_c_ff", "pad_c_100mhz_ff", "pad_c_2400mhz_ff", "metal_c_ff",
                 "pad_c_at_vss_ff", "pad_c_at_vdd_ff"):
        assert figs[name] == pytest.approx(c_ff, abs=1.0), name
    assert figs["diodes_c_ff"] == pytest.approx(0.0, abs=0.01)
    assert figs["pad_bias_mv"] == pytest.approx(600.0, abs=1.0)


# Junction stand-ins, C = Cj0/sqrt(1 + Vr/0.6 V): 100 fF from pad to vss, 40 fF from pad
# to vdd, 100 fF of metal.  Mid-rail 199.0 (diodes 99.0), at vss 223.1, at vdd 197.7.
def cj(cj0_ff, vr):
    return cj0_ff / (1 + vr / 0.6) ** 0.5


def test_pad_io_diodes_share_and_rails(tmp_path):
    diodes = (["D1 PAD VDD djp", ".model djp d is=1e-18 cjo=40f vj=0.6 m=0.5"],
              ["D1 VSS PAD djn", ".model djn d is=1e-18 cjo=100f vj=0.6 m=0.5"])
    figs = passes(pad_io_run(tmp_path, PAD_DIODES + ["Cpad pad vss 100f"], diodes))
    dio = cj(100, 0.6) + cj(40, 0.6)
    assert figs["pad_c_ff"] == pytest.approx(100 + dio, abs=0.2)
    assert figs["diodes_c_ff"] == pytest.approx(dio, abs=0.2)
    assert figs["metal_c_ff"] == pytest.approx(100, abs=0.2)
    assert figs["diodes_share_pct"] == pytest.approx(100 * dio / (100 + dio), abs=0.1)
    assert figs["pad_c_at_vss_ff"] == pytest.approx(100 + cj(100, 0) + cj(40, 1.2), abs=0.2)
    assert figs["pad_c_at_vdd_ff"] == pytest.approx(100 + cj(100, 1.2) + cj(40, 0), abs=0.2)


# 200 fF behind 300 ohm: C_eff = C/(1 + (2 pi f R C)^2), 199.7 / 166.0 / 110.0 fF at
# 0.1 / 1.2 / 2.4 GHz, so that a figure read at the wrong frequency shows.
def test_pad_io_each_figure_at_its_frequency(tmp_path):
    figs = passes(pad_io_run(tmp_path, ["Cpad pad x 200f", "Rx x vss 300"]))
    for name, f in (("pad_c_100mhz_ff", 0.1e9), ("pad_c_ff", 1.2e9), ("pad_c_2400mhz_ff", 2.4e9)):
        wrc = 2 * math.pi * f * 300 * 200e-15
        assert figs[name] == pytest.approx(200 / (1 + wrc ** 2), abs=0.2), name


def test_pad_io_sweep_short_of_nyquist_stops(tmp_path):
    def planted(lines):
        # deliberate test bug: the sweep ends below 1.2 GHz, so the measures there fail
        return [("ac lin 10 100meg 1g" if l.strip() == PAD_AC else l) for l in lines]
    stops(pad_io_run(tmp_path, ["Cpad pad vss 200f"], patch=planted),
          "error: a pad capacitance measure failed")


def test_pad_io_without_its_metal_capacitor_stops(tmp_path):
    stops(pad_io_run(tmp_path, ["Cmetal pad vss 200f"]),
          "error: pad_io's metal capacitor Cpad not found or not set to zero")


def test_pad_io_missing_block_fails(tmp_path):
    (tmp_path / "header.spice").write_text("* stand-in corner\n.param vdd=1.2\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    fails(ngspice(tmp_path, pad_io_deck(), "pad_io"), "unknown subckt: xpad")
