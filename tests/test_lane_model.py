# ==============================================================================
# test_lane_model.py  known answers of the lane model
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from model import lane_model as LM    # noqa: E402
from model import params as P         # noqa: E402
from model.stated import stated_params  # noqa: E402
import measure as M                   # noqa: E402

UI = P.UI
VDD = 1.2


# ------------------------------------------------------------------------------
# a synthetic set with hand-checkable numbers
# ------------------------------------------------------------------------------
def bump(mv, at=500e-12, n=2400, dt=2e-12):
    """A bump of mv at `at`, 20 ps wide, 0 at t = 0."""
    t = np.arange(n) * dt
    own = mv * 1e-3 * np.exp(-((t - at) / 20e-12) ** 2)
    own[0] = 0.0
    return list(own)


def ideal(r_rep_scale=1.0, rise_lo=20.0, fall_lo=-20.0, rise_hi=20.0, fall_hi=-20.0):
    """50 ohm driver, no line loss, 200 ohm replica and rep_line, arms R_p = R_r + 75; each own
    step a bump at 500 ps (mV: rise and fall, far end low and high)."""
    dt, n = 2e-12, 2400
    t = np.arange(n) * dt
    far = np.clip((t - 200e-12) / 100e-12, 0, 1) * VDD / 4           # ramp 200..300 ps to VDD/4
    r = 50.0 * (1 + 0.01 * (31.5 - np.arange(64)))                    # falls with code; 50 ohm at 31.5
    mid = 0.5 * (r[31] + r[32])
    r = r * 50.0 / mid
    return dict(
        corner="tt_1v20_25c", vdd=VDD, temp=25.0, ui_s=UI, run="synthetic set (tests)",
        r_pu_ohm=list(r), r_pd_ohm=list(r),
        r_rep_pu_ohm=list(4 * r * r_rep_scale), r_rep_pd_ohm=list(4 * r * r_rep_scale),
        r_zq_pu_ohm=list(4 * r), r_zq_pd_ohm=list(4 * r),
        r_bench_ohm=200.0, zq_offset_v=0.0,
        g_leg_s=list(np.linspace(4e-3, 8e-3, 64)), g_trim_s=list(np.linspace(4e-3, 0.0, 32)),
        r_fit_dc_ohm=100.0,
        r_p_ohm=2075.0, r_r_ohm=2000.0, r_line_dc_ohm=1e-9,
        vref_v=list(0.5 + 0.01 * np.arange(64)), slicer_offset_v=[0.0] * 4, slicer_delay_s=40e-12,
        t_sample_s=[[(600e-12 + k * UI) % (4 * UI) for k in range(4)] for _ in range(16)], ph_map=[0] * 8 + [1] * 8,
        step_dt_s=dt, far_step_v=list(far), own_rise_lo_v=bump(rise_lo), own_fall_lo_v=bump(fall_lo),
        own_rise_hi_v=bump(rise_hi), own_fall_hi_v=bump(fall_hi),
    )


def exact(p):
    """Driver and replica exactly 50 and 200 ohm at code 31, rep_line 200 ohm: no own DC, no cross term."""
    p = rep_line_200(p, 31, 16)
    r = p["r_pu_ohm"][31]
    p["r_pu_ohm"] = p["r_pd_ohm"] = [x * 50.0 / r for x in p["r_pu_ohm"]]
    p["r_rep_pu_ohm"] = p["r_rep_pd_ohm"] = [4 * x for x in p["r_pu_ohm"]]
    return p


def rep_line_200(p, pu, trim):
    """Set r_fit_dc so that rep_line is exactly 200 ohm at these codes."""
    p["r_fit_dc_ohm"] = 200.0 - 1 / (p["g_leg_s"][pu] + p["g_trim_s"][trim])
    return p


def codes(**kw):
    c = dict(pu=31, pd=31, trim=16, ref=[20] * 4, delay=0)
    c.update(kw)
    return c


# ------------------------------------------------------------------------------
# DC network
# ------------------------------------------------------------------------------
def test_equal_totals_cancel_the_own_bit_and_far_swings_a_quarter():
    p = exact(ideal())
    v00, a, b, c = LM.dc_terms(p, 31, 31, 16)
    assert v00 == pytest.approx(VDD / 2, abs=2e-5)
    assert a == pytest.approx(0.0, abs=2e-5)
    assert b == pytest.approx(VDD / 4, abs=2e-5)
    assert c == pytest.approx(0.0, abs=2e-5)


def thevenin_sum(p, own, far, pu, pd, trim):
    """The same network by Thevenin sources into the arms (a second derivation)."""
    rd = p["r_pu_ohm"][pu] if own else p["r_pd_ohm"][pd]
    rl = p["r_line_dc_ohm"] + P.R_FAR
    vp, zp = (VDD * own * rl + VDD * far * rd) / (rd + rl), rd * rl / (rd + rl)
    rr = p["r_rep_pd_ohm"][pd] if own else p["r_rep_pu_ohm"][pu]
    rline = p["r_fit_dc_ohm"] + 1 / (p["g_leg_s"][pu] + p["g_trim_s"][trim])
    vr, zr = (VDD * (1 - own) * rline + VDD * rr) / (rr + rline), rr * rline / (rr + rline)
    gp, gr = 1 / (p["r_p_ohm"] + zp), 1 / (p["r_r_ohm"] + zr)
    return (vp * gp + vr * gr) / (gp + gr)


@pytest.mark.parametrize("scale, sign", [(1.1, +1), (0.9, -1)])
def test_a_weak_replica_lifts_sum_when_own_is_high(scale, sign):
    p = rep_line_200(ideal(scale), 31, 16)
    for own in (0, 1):
        for far in (0, 1):
            assert LM.dc_sum(p, own, far, 31, 31, 16) == pytest.approx(thevenin_sum(p, own, far, 31, 31, 16), abs=1e-9)
    a = LM.dc_terms(p, 31, 31, 16)[1]
    assert np.sign(a) == sign and 0.003 < abs(a) < 0.03


def test_r_scale_moves_the_driver_not_the_hybrid():
    p = rep_line_200(ideal(), 31, 16)
    v1 = LM.dc_terms(p, 31, 31, 16, r_scale=1.0)
    v2 = LM.dc_terms(p, 31, 31, 16, r_scale=1.2)
    assert v2[2] > v1[2]                       # weaker driver: the far source moves the pad more
    assert v2[2] == pytest.approx(thevenin_far_swing(p, 1.2), rel=1e-6)


def thevenin_far_swing(p, s):
    rd, rl = s * p["r_pd_ohm"][31], P.R_FAR + p["r_line_dc_ohm"]
    rr = s * p["r_rep_pu_ohm"][31]
    rline = p["r_fit_dc_ohm"] + s / (p["g_leg_s"][31] + p["g_trim_s"][16])
    zp, zr = rd * rl / (rd + rl), rr * rline / (rr + rline)
    gp, gr = 1 / (p["r_p_ohm"] + zp), 1 / (p["r_r_ohm"] + zr)
    return VDD * rd / (rd + rl) * gp / (gp + gr)


# ------------------------------------------------------------------------------
# dynamic sum
# ------------------------------------------------------------------------------
def test_a_far_step_gives_the_dc_levels_and_its_edge_where_it_should():
    p = rep_line_200(ideal(), 31, 16)
    m = LM.LaneModel(p, noise_v=0.0)
    c = codes()
    v00, a, b, cc = LM.dc_terms(p, 31, 31, 16)
    far = np.array([0] * 10 + [1] * 30 + [0] * 30)
    near = np.zeros(80, int)
    t0 = 1e-9
    t_up, t_dn = t0 + 10 * UI, t0 + 40 * UI
    v = m.sum_at([t_up - 1e-12, t_up + 250e-12, t_up + 400e-12, t_dn + 150e-12, t_dn + 250e-12, t_dn + 5e-9],
                 far, near, c, 0.0, t0)
    assert v[0] == pytest.approx(v00, abs=1e-6)                       # before the step
    assert v[1] == pytest.approx(v00 + 0.5 * b, abs=1e-4)             # mid-ramp (200..300 ps)
    assert v[2] == pytest.approx(v00 + b, abs=1e-6)                   # settled high
    assert v[3] == pytest.approx(v00 + b, abs=1e-6)                   # falling edge not yet there
    assert v[4] == pytest.approx(v00 + 0.5 * b, abs=1e-4)             # falling mid-ramp
    assert v[5] == pytest.approx(v00, abs=1e-6)


def test_own_bump_lands_at_launch_plus_its_delay():
    p = rep_line_200(ideal(), 31, 16)
    m = LM.LaneModel(p, noise_v=0.0)
    near = np.array([0] * 5 + [1] * 20)
    far = np.zeros(30, int)
    tx = 37e-12
    t_edge = tx + 5 * UI
    v00 = LM.dc_terms(p, 31, 31, 16)[0]
    v = m.sum_at([t_edge + 500e-12, t_edge + 400e-12], far, near, codes(), tx, 0.0)
    assert v[0] - v00 == pytest.approx(0.02, abs=5e-4)                # the bump's peak
    assert abs(v[1] - v00) < 0.001


def test_sum_at_refuses_garbled_streams():
    m = LM.LaneModel(ideal(), noise_v=0.0)
    with pytest.raises(LM.ModelError):
        m.sum_at([1e-9], [0, 2, 1], [0, 1], codes(), 0.0, 0.0)
    with pytest.raises(LM.ModelError):
        m.sum_at([1e-9], [], [0, 1], codes(), 0.0, 0.0)
    with pytest.raises(LM.ModelError):
        m.sum_at([np.nan], [0, 1], [0, 1], codes(), 0.0, 0.0)
    with pytest.raises(LM.ModelError):
        m.sum_at([1e-9], [0, 1], [0, 1], dict(codes(), pu=64), 0.0, 0.0)


def test_streams_hold_their_first_bit_before_and_last_bit_after():
    p = rep_line_200(ideal(), 31, 16)
    m = LM.LaneModel(p, noise_v=0.0)
    v00, a, b, c = LM.dc_terms(p, 31, 31, 16)
    v = m.sum_at([-20e-9, 50e-9], [1, 0, 0, 1], [0, 0], codes(), 0.0, 0.0)
    assert v[0] == pytest.approx(v00 + b, abs=1e-6) and v[1] == pytest.approx(v00 + b, abs=1e-6)


# ------------------------------------------------------------------------------
# slicers and rx_word
# ------------------------------------------------------------------------------
def test_slicers_trip_at_the_code_their_offset_says():
    p = rep_line_200(ideal(), 31, 16)
    p["slicer_offset_v"] = [0.02, 0.0, -0.02, 0.041]
    v_hi = sum(LM.dc_terms(p, 31, 31, 16)[:1] + LM.dc_terms(p, 31, 31, 16)[2:3])   # far parked high, own 0
    trips = []
    for ref in range(64):
        m = LM.LaneModel(p, noise_v=0.0)
        for _ in range(6):
            w = m.rx_word(codes(ref=[ref] * 4), "high", 0x0000)
        trips.append([(w >> k) & 1 for k in range(4)])
    trips = np.array(trips)
    for k in range(4):
        assert list(trips[:, k]) == sorted(trips[:, k], reverse=True)      # 1..1 then 0..0
    last_one = [int(trips[:, k].sum()) - 1 for k in range(4)]
    expect = [int(np.floor((v_hi + o - 0.5) / 0.01)) for o in p["slicer_offset_v"]]
    assert last_one == expect
    assert expect[0] - expect[2] == 4                                  # +-20 mV is 4 codes apart


def test_training_word_rotations_all_differ():
    assert LM.rotations_differ(LM.TRAIN_WORD)
    assert not LM.rotations_differ(0x0F0F)                             # period 8
    assert LM.rotate16(0x0001, 1) == 0x8000 and LM.rotate16(0x8000, 15) == 0x0001


def test_prbs7_is_the_benches_prbs7():
    assert list(LM.Prbs7().bits(300)) == list(M.prbs7(300))


def test_rx_words_are_rotations_of_the_training_word_and_follow_rotation():
    p = stated_params("typical")
    found = []
    for rot in (0, 5):
        m = LM.LaneModel(p, seed=3, rotation=rot, noise_v=0.0)
        c = m.optimum()
        c = dict(pu=c["pu"], pd=c["pd"], trim=c["trim"], ref=c["ref"], delay=c["delay"])
        ws = [m.rx_word(c, "word", 0xA5C3) for _ in range(8)]
        assert len(set(ws[4:])) == 1
        r = [s for s in range(16) if LM.rotate16(LM.TRAIN_WORD, s) == ws[-1]]
        assert len(r) == 1
        found.append(r[0])
    assert (found[1] - found[0]) % 16 == 5


def test_prbs_through_the_trained_model_is_error_free_and_a_bad_delay_is_not():
    p = stated_params("typical")
    m0 = LM.LaneModel(p, noise_v=0.0)
    opt = m0.optimum()
    assert opt["margin_mv"] > 50
    ref = LM.Prbs7().bits(3000)

    def errors(delay):
        m = LM.LaneModel(p, seed=2)
        c = dict(pu=opt["pu"], pd=opt["pd"], trim=opt["trim"], ref=opt["ref"], delay=delay)
        bits = np.array([(w >> i) & 1 for w in [m.rx_word(c, "prbs", 0x1234) for _ in range(40)] for i in range(16)])
        return min(int(np.count_nonzero(bits[64:] != ref[64 + s:64 + s + bits.size - 64])) for s in range(-16, 16))

    assert errors(opt["delay"]) == 0
    assert max(errors(d) for d in range(16)) > 50                     # some code samples on the crossing


def test_rx_word_refuses_garbled_calls():
    m = LM.LaneModel(ideal())
    with pytest.raises(LM.ModelError):
        m.rx_word(codes(), "bogus", 0)
    with pytest.raises(LM.ModelError):
        m.rx_word(codes(), "prbs", 1 << 16)
    with pytest.raises(LM.ModelError):
        m.rx_word(codes(delay=16), "prbs", 0)
    with pytest.raises(LM.ModelError):
        m.rx_word(codes(ref=[1, 2, 3]), "prbs", 0)
    with pytest.raises(LM.ModelError):
        m.rx_word(dict(pu=1, pd=1, trim=1, ref=[1] * 4), "prbs", 0)
    with pytest.raises(P.ParamsError):
        LM.LaneModel({k: v for k, v in ideal().items() if k != "vref_v"})


# ------------------------------------------------------------------------------
# ZQ comparator
# ------------------------------------------------------------------------------
def flip(m, target, pd, swap):
    out = [m.zq_compare(target, c, pd, swap) if target == "pu" else m.zq_compare(target, pd, c, swap)
           for c in range(64)]
    assert out == sorted(out) or out == sorted(out, reverse=True)
    return out.index(out[-1]), out


def test_zq_pull_up_flips_where_r_crosses_the_bench_resistor_and_swap_inverts():
    p = ideal()
    m = LM.LaneModel(p, noise_v=0.0)
    code, out = flip(m, "pu", 0, 0)
    r = np.array(p["r_zq_pu_ohm"])
    assert r[code] < 200.0 <= r[code - 1]                             # first code stronger than Rb
    assert out[0] == 0
    code1, out1 = flip(m, "pu", 0, 1)
    assert code1 == code and out1 == [1 - x for x in out]


def test_zq_offset_shifts_the_flip_and_swap_takes_it_out():
    p = ideal()
    p["zq_offset_v"] = 0.012
    m = LM.LaneModel(p, noise_v=0.0)
    c0, _ = flip(m, "pu", 0, 0)
    c1, _ = flip(m, "pu", 0, 1)
    r = np.array(p["r_zq_pu_ohm"])
    pin = VDD * 200 / (200 + r)
    assert c0 == int(np.argmax(pin + 0.012 > VDD / 2))                # offset adds with swap 0
    assert c1 == int(np.argmax(pin - 0.012 > VDD / 2))                # and subtracts with swap 1
    assert c0 < c1


def test_zq_pull_down_flips_where_it_matches_the_pull_up_copy():
    p = ideal()
    p["r_zq_pd_ohm"] = [1.003 * r for r in p["r_zq_pd_ohm"]]          # no pull-down equals a pull-up
    m = LM.LaneModel(p, noise_v=0.0)
    code, out = flip(m, "pd", 20, 0)
    assert out[0] == 1 and code == 21                                 # r_pd[c] < r_pu[20] from code 21


def test_zq_refuses_garbled_calls():
    m = LM.LaneModel(ideal())
    for args in (("pq", 1, 1, 0), ("pu", 64, 1, 0), ("pd", 1, -1, 0), ("pu", 1, 1, 2)):
        with pytest.raises(LM.ModelError):
            m.zq_compare(*args)


# ------------------------------------------------------------------------------
# worst TX phase, eye height
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("residues, expect", [([1.0, 2.0, 0.5], 1), ([2.0, 1.0, 0.5], 0), ([0.5, 1.0, 2.0], 2)])
def test_pick_worst_in_either_order(residues, expect):
    phases = [10e-12, 20e-12, 30e-12]
    assert LM.pick_worst(phases, residues) == phases[expect]


def test_echo_residue_of_a_bump_is_its_height_on_it_and_nothing_off_it():
    p = rep_line_200(ideal(), 31, 16)
    m = LM.LaneModel(p, noise_v=0.0)
    on, off = (500e-12 % UI), (500e-12 + UI / 2) % UI
    r = m.echo_residue(codes(), np.array([on, off]))
    # a transition adds +-20 mV at the bump; no transition adds nothing: half the spread is 20 mV
    assert r[0] == pytest.approx(0.020, abs=0.5e-3)
    assert r[1] < 1e-3


# Rise and fall, far end low and high, each its own bump at 500 ps (mV), with no own DC:
# at the bump a rise adds its bump, a fall its own, a held bit nothing.
FOUR = dict(rise_lo=20.0, fall_lo=-10.0, rise_hi=5.0, fall_hi=40.0)


def test_echo_residue_of_four_steps_known_by_hand():
    m = LM.LaneModel(exact(ideal(**FOUR)), noise_v=0.0)
    on, off = 500e-12 % UI, (500e-12 + UI / 2) % UI
    r = m.echo_residues(codes(), np.array([on, off]))
    # far low: +20, -10 or 0, half the spread 15 mV; far high: +5, +40 or 0, 20 mV
    assert r[0, 0] == pytest.approx(0.015, abs=0.3e-3) and r[1, 0] == pytest.approx(0.020, abs=0.3e-3)
    assert r[0, 1] < 1e-3 and r[1, 1] < 1e-3
    assert m.echo_residue(codes(), np.array([on]))[0] == pytest.approx(0.020, abs=0.3e-3)
    # the mirror of one rise (the model before four steps) gives 20 mV at both levels
    mirror = LM.LaneModel(exact(ideal()), noise_v=0.0).echo_residues(codes(), np.array([on]))
    assert mirror[:, 0] == pytest.approx([0.020, 0.020], abs=0.3e-3)


@pytest.mark.parametrize("far_level, rise_mv, fall_mv", [(0, 20.0, -10.0), (1, 5.0, 40.0)])
def test_sum_at_takes_the_step_of_each_edge_and_far_level(far_level, rise_mv, fall_mv):
    p = exact(ideal(**FOUR))
    m = LM.LaneModel(p, noise_v=0.0)
    v00 = LM.dc_terms(p, 31, 31, 16)[0] + far_level * LM.dc_terms(p, 31, 31, 16)[2]
    near = np.array([0] * 5 + [1] * 5 + [0] * 10)
    far = np.full(30, far_level)
    tx = 37e-12
    v = m.sum_at([tx + 5 * UI + 500e-12, tx + 10 * UI + 500e-12, tx + 12 * UI + 500e-12], far, near, codes(), tx, 0.0)
    assert (v - v00) * 1e3 == pytest.approx([rise_mv, fall_mv, 0.0], abs=0.3)


@pytest.mark.parametrize("early, expect_mv", [(True, -10.0), (False, 40.0)])
def test_the_far_level_is_the_far_bit_at_the_own_edge(early, expect_mv):
    """The fall's edge reaches sum (t_own) 10 ps before or after the far bit's 50 % at sum."""
    p = exact(ideal(**FOUR))
    m = LM.LaneModel(p, noise_v=0.0)
    st = m.steps
    assert st.t_far == pytest.approx(250e-12, abs=2e-12)               # the ramp's middle
    t_far_up = 20 * UI + st.t_far                                      # far bit 20 (0 -> 1) at sum
    tx = (t_far_up + (-10e-12 if early else 10e-12) - st.t_own) % UI   # fall of near bit 10 + k
    m_fall = int(np.floor((t_far_up - st.t_own) / UI))
    near = np.array([1] * m_fall + [0] * 20)
    far = np.array([0] * 20 + [1] * 20)
    t_fall = tx + m_fall * UI
    v00, a, b, c = LM.dc_terms(p, 31, 31, 16)
    v = m.sum_at([t_fall + 500e-12], far, near, codes(), tx, 0.0)[0]
    far_now = LM.superpose(st, ("far",), [t_fall + 500e-12], 0.0, far, 0)["far"][0]
    assert (v - v00 - b * far_now) * 1e3 == pytest.approx(expect_mv, abs=0.3)


def test_rx_word_decides_as_sum_at_with_four_steps():
    """Noise-free decisions of rx_word against sum_at at the same instants and streams; the bumps
    (a rise with the far end low lifts a 0 over the threshold, a fall with it high pulls a 1
    under) sit on the instants, so a swapped edge or far level changes decisions."""
    p = exact(ideal(rise_lo=200.0, fall_lo=-100.0, rise_hi=50.0, fall_hi=-200.0))
    m = LM.LaneModel(p, noise_v=0.0)
    m.tx_phase_s = 100e-12                                             # instants 500 ps after launches
    c = codes(ref=[24] * 4)                                           # 0.74 V, between the levels
    words = [int(x) for x in np.random.default_rng(5).integers(0, 1 << 16, 24)]
    got = [m.rx_word(c, "prbs", w) for w in words]
    bits = np.array([(w >> i) & 1 for w in got for i in range(16)])
    n = bits.size
    pre = 40
    far = np.concatenate([np.zeros(pre, int), LM.Prbs7().bits(n + 64)])
    own = np.concatenate([np.zeros(pre, int), np.array([(w >> i) & 1 for w in words for i in range(16)])])
    tk = m.instants(c["delay"])
    T = np.array([tk[j % 4] + 4 * UI * (j // 4) for j in range(n)])
    v = m.sum_at(T, far, own, c, m.tx_phase_s + (LM.OWN_LAG - pre) * UI, -pre * UI)
    thr = m.thresholds(c)[np.arange(n) % 4]
    assert np.min(np.abs(v - thr)) > 1e-4                              # no decision on the threshold
    assert list(bits) == list((v > thr).astype(int))
    for swap in (dict(rise_lo=-100.0, fall_lo=200.0, rise_hi=-200.0, fall_hi=50.0),     # edges swapped
                 dict(rise_lo=50.0, fall_lo=-200.0, rise_hi=200.0, fall_hi=-100.0)):    # far levels swapped
        m2 = LM.LaneModel(exact(ideal(**swap)), noise_v=0.0)
        m2.tx_phase_s = m.tx_phase_s
        other = np.array([(w >> i) & 1 for w in [m2.rx_word(c, "prbs", x) for x in words] for i in range(16)])
        assert np.count_nonzero(other != bits) > 10


@pytest.mark.parametrize("bump_s", [500e-12, 550e-12])
def test_worst_phase_puts_the_own_bump_on_an_instant(bump_s):
    p = rep_line_200(ideal(), 31, 16)
    for k, mv in (("own_rise_lo_v", 20), ("own_fall_lo_v", -20), ("own_rise_hi_v", 20), ("own_fall_hi_v", -20)):
        p[k] = bump(mv, bump_s)
    m = LM.LaneModel(p, noise_v=0.0)
    ph = m.worst_tx_phase(codes())
    expect = (600e-12 - bump_s) % UI
    err = (ph - expect + UI / 2) % UI - UI / 2
    assert abs(err) < 3e-12


def test_eye_height_is_lowest_one_less_highest_zero():
    assert LM.eye_height([0.8, 0.9, 0.5, 0.6, 0.7], [1, 1, 0, 0, -1]) == pytest.approx(0.2)
    assert LM.eye_height([0.5, 0.6, 0.8, 0.9], [1, 1, 0, 0]) == pytest.approx(-0.4)   # labels swapped: closed
    for v, lab in (([0.8, 0.5], [1, 0]), ([0.8, 0.9, 0.5], [1, 1, 2]), ([0.8, np.nan, 0.5, 0.4], [1, 1, 0, 0]),
                   ([0.8, 0.9], [1, 1, 0])):
        with pytest.raises(LM.ModelError):
            LM.eye_height(v, lab)


# ------------------------------------------------------------------------------
# stated sets
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("kind, r0, r63, span", [("typical", 98.3, 25.6, 1.585), ("slow", 144.2, 37.6, 2.248),
                                                  ("fast", 68.0, 17.7, 1.072)])
def test_stated_sets_carry_the_block_figures(kind, r0, r63, span):
    p = stated_params(kind)
    assert p["r_pu_ohm"][0] == pytest.approx(r0) and p["r_pu_ohm"][63] == pytest.approx(r63)
    m = LM.LaneModel(p)
    t = m._t_unwrapped
    assert (t[15, 0] - t[0, 0]) / UI == pytest.approx(span, abs=0.01)
    assert np.all(np.diff(t[:, 0]) > 0)


def test_stated_optimum_calibrates_near_50_ohm():
    for kind in ("slow", "typical", "fast"):
        p = stated_params(kind)
        o = LM.LaneModel(p).optimum()
        assert abs(p["r_pu_ohm"][o["pu"]] - 50) < 2.5 and abs(p["r_pd_ohm"][o["pd"]] - 50) < 2.5
        assert o["margin_mv"] > 50


def test_stated_kind_must_be_known():
    with pytest.raises(P.ParamsError):
        stated_params("nokit")
