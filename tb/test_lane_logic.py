# ==============================================================================
# test_lane_logic.py  the logic bench's cases (cocotb, Icarus)
# ==============================================================================
import copy

import cocotb
from cocotb.triggers import ClockCycles, RisingEdge, Timer

from lane_bench import (BandComparator, LaneModel, PhaseDetector, StillSlicers, TRAIN_WORD, EN_ZQ, EN_REF, EN_DLY,
                        EN_WORD, EN_PZQ, EN_TRK, TRK_WORDS_DEFAULT, ZQ_SETTLE_DEFAULT, bench_for, checks,
                        error_regions, record, thermometer, train, zq_runs, zq_strobes, zq_watch)
from model.stated import stated_params
from model.params import UI

KINDS = ("slow", "typical", "fast")
FAR_WORD_MISSION = 3 << 8
FAR_PRBS_MISSION = 2 << 8
TX_FIFO = 1 << 10
T1_PHASES = (0.0, 0.25, 0.5, 0.75)          # UI
S1_ROTATIONS = range(16)
RAMP = (1.0, 1.066, 12)                     # r_scale from, to, steps: 20 K at 0.33 %/K (R4)
RAMP_STEP_US, RAMP_SETTLE_US = 2.5, 6.0
OUTPUTS = ("reg_rdata", "cal_done", "cal_fail", "tx_q", "rx_data", "pu", "pd", "trim", "ref0", "ref1",
           "ref2", "ref3", "dly_therm", "zq_pu", "zq_pd", "zq_sel", "zq_swap", "zq_en", "zq_clk", "far_mode")


def preload(codes):
    """Registers that start the sequence at these codes."""
    ref = round(sum(codes["ref"]) / 4)
    return (("INIT_PU", codes["pu"]), ("INIT_PD", codes["pd"]), ("INIT_TRIM", codes["trim"]),
            ("INIT_REF", ref), ("INIT_DLY", codes["delay"]))


# ------------------------------------------------------------------------------
# reset: no unknown output bit during or after reset
# ------------------------------------------------------------------------------
def unknown_bits(dut):
    n, names = 0, []
    for name in OUTPUTS:
        s = str(getattr(dut, name).value).lower()
        k = s.count("x") + s.count("z")
        if k:
            names.append(name)
        n += k
    return n, names



def learning_walk(c0, reach):
    """The codes the polarity learning visits with no crossing in reach: c0 - w, c0 + w for w = 1 .. reach,
    one unit at a time (clipped to 0..15), then back to c0."""
    codes, cur = [c0], c0
    for tgt in [x for w in range(1, reach + 1) for x in (c0 - w, c0 + w)] + [c0]:
        tgt = min(max(tgt, 0), 15)
        while cur != tgt:
            cur += 1 if tgt > cur else -1
            codes.append(cur)
    return codes

@cocotb.test()
async def reset_no_unknown(dut):
    dut.rst_n.value = 0
    dut.reg_wr.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.zq_q.value = 0
    dut.ph_q.value = 0
    dut.rx_word.value = 0
    await Timer(100, unit="ns")
    n_in, names_in = unknown_bits(dut)
    dut.rst_n.value = 1
    await Timer(1, unit="us")
    n_out, names_out = unknown_bits(dut)
    ok = n_in == 0 and n_out == 0
    record("reset_no_unknown", ok, unknown_outputs=n_in + n_out, during=names_in, after=names_out)
    assert ok, (names_in, names_out)


# ------------------------------------------------------------------------------
# both loops closed at each corner's model, the same register defaults
# ------------------------------------------------------------------------------
async def close(dut, kind):
    out, ok = await train(dut, stated_params(kind))
    record(f"close_{kind}", ok, **out)
    assert ok, out["outcome"]


@cocotb.test()
async def close_slow(dut):
    await close(dut, "slow")


@cocotb.test()
async def close_typical(dut):
    await close(dut, "typical")


@cocotb.test()
async def close_fast(dut):
    await close(dut, "fast")


# ------------------------------------------------------------------------------
# ZQ: the centre of a placed offset band, both steps
# ------------------------------------------------------------------------------
# (pu band, pd band, pu, pd): bands (lo, hi, frac) as BandComparator; centres 21, 41.5;
# 21.5, 42.5 (halves to the even code, one up, one down); 21.375, 41.875 (a partial edge)
ZQ_BANDS = (((19, 23, 1.0), (40, 43, 1.0), 21, 42),
            ((20, 23, 1.0), (41, 44, 1.0), 22, 42),
            ((20, 22, 0.25), (40, 43, 0.25), 21, 42))


@cocotb.test()
async def zq_band_centre(dut):
    """The ZQ steps alone (INIT_PU, INIT_PD 32) on a noise-free comparator with placed bands."""
    rows, ok_all = [], True
    for pu_band, pd_band, want_pu, want_pd in ZQ_BANDS:
        cmp = BandComparator(pu=pu_band, pd=pd_band)
        b = await bench_for(dut, stated_params("typical"), model=cmp)
        out = await b.run(ctrl=EN_ZQ)
        c = out["codes"]
        ok = (out["done"] and not out["fail"] and not out["hung"] and out["step_done"] & 3 == 3
              and c["pu"] == want_pu and c["pd"] == want_pd)
        rows.append(dict(pu_band=pu_band, pd_band=pd_band, pu=c["pu"], pd=c["pd"], want_pu=want_pu,
                         want_pd=want_pd, centre_pu=cmp.centre("pu"), centre_pd=cmp.centre("pd"),
                         pairs=b.n_zq // 2, ok=ok))
        ok_all &= ok
    record("zq_band_centre", ok_all, rows=rows)
    assert ok_all, rows


# ------------------------------------------------------------------------------
# calibration that can't succeed: reported, never a hang
# ------------------------------------------------------------------------------
async def out_of_range(dut, name, r_bench=None, stuck=None, flag="pu"):
    p = copy.deepcopy(stated_params("typical"))
    if r_bench is not None:
        p["r_bench_ohm"] = r_bench
    b = await bench_for(dut, p)
    b.zq_stuck = stuck
    out = await b.run(max_words=20000)
    c = out["codes"]
    # the driver keeps its initial codes; the calibration copy stops at its end
    ok = (out["done"] and out["fail"] and not out["hung"] and out["out_of_range"]
          and flag in out["flags"] and not out["timeout"] and c["pu"] == 32 and c["pd"] == 32
          and int(dut.zq_pu.value) in (0, 63))
    record(name, ok, outcome=out, reported=bool(out["out_of_range"] and flag in out["flags"]))
    assert ok, out


@cocotb.test()
async def oor_bench_resistor_high(dut):
    await out_of_range(dut, "oor_bench_resistor_high", r_bench=1000.0)


@cocotb.test()
async def oor_bench_resistor_low(dut):
    await out_of_range(dut, "oor_bench_resistor_low", r_bench=60.0)


@cocotb.test()
async def oor_comparator_stuck(dut):
    await out_of_range(dut, "oor_comparator_stuck", stuck=0)


# ------------------------------------------------------------------------------
# time-outs
# ------------------------------------------------------------------------------
@cocotb.test()
async def timeout_far_silent(dut):
    """The far end never answers: its clock stops; the reference step times out."""
    b = await bench_for(dut, stated_params("typical"))
    dut.rx_run.value = 0
    out = await b.run(ctrl=EN_REF, max_words=20000)
    ok = out["done"] and out["fail"] and out["timeout"] and "timeout" in out["flags"] and out["step"] == 2
    record("timeout_far_silent", ok, outcome=out)
    dut.rx_run.value = 1
    assert ok, out


@cocotb.test()
async def timeout_step_limit(dut):
    """A step that needs more iterations than its limit."""
    b = await bench_for(dut, stated_params("typical"))
    out = await b.run(regs=(("TO_STEPS", 4),), max_words=20000)
    ok = out["done"] and out["fail"] and out["timeout"] and out["step"] == 0 and not out["out_of_range"]
    record("timeout_step_limit", ok, outcome=out)
    assert ok, out


# ------------------------------------------------------------------------------
# the reference search on still, noise-free slicers with memory
# ------------------------------------------------------------------------------
TRIPS_HIGH = (44, 40, 47, 42)               # trip codes, far parked high, slicers 0..3
TRIPS_LOW = (26, 18, 30, 20)                # far parked low: centres 35, 29, 39, 31


async def ref_still(dut, name, where):
    """The reference step alone with the register defaults (INIT_REF 32, TO_STEPS 4000).
    `band`: each trip code's threshold lies inside that slicer's alternation band, so it reads
    4 ones of 8 there; `between`: the level lies between two codes, outside both bands."""
    p = stated_params("typical")
    b = await bench_for(dut, p, model=StillSlicers.placed(p, TRIPS_HIGH, TRIPS_LOW, where))
    out = await b.run(ctrl=EN_REF)
    # centre = floor((high + low + 1) / 2); between codes either code of the pair may end a search
    lo = [(h + l + 1) // 2 for h, l in zip(TRIPS_HIGH, TRIPS_LOW)]
    hi = lo if where == "band" else [(h + l + 3) // 2 for h, l in zip(TRIPS_HIGH, TRIPS_LOW)]
    ref = out["codes"]["ref"]
    ok = (out["done"] and not out["fail"] and not out["hung"] and bool(out["step_done"] >> 2 & 1)
          and all(a <= r <= z for a, r, z in zip(lo, ref, hi)))
    record(name, ok, outcome=out, ref=ref, want_min=lo, want_max=hi)
    assert ok, (out, lo, hi)


@cocotb.test()
async def ref_hold_band(dut):
    await ref_still(dut, "ref_hold_band", "band")


@cocotb.test()
async def ref_between_codes(dut):
    await ref_still(dut, "ref_between_codes", "between")


# ------------------------------------------------------------------------------
# R4: a temperature ramp in mission; codes follow one LSB at a time
# ------------------------------------------------------------------------------
@cocotb.test()
async def r4_temperature_ramp(dut):
    p = stated_params("typical")
    b = await bench_for(dut, p)
    start = b.model.optimum()
    out = await b.run(regs=preload(start) + (("ZQ_PERIOD", 150),), ctrl=EN_ZQ | EN_PZQ | (2 << 8))
    ok = out["done"] and not out["fail"]
    jumps0, steps0 = int(dut.code_jumps.value), int(dut.code_steps.value)
    await b.write("ERR_COUNT", 0)
    lo, hi, n = RAMP
    path = []
    for i in range(1, n + 1):
        b.model.r_scale = lo + (hi - lo) * i / n
        await Timer(RAMP_STEP_US, unit="us")
        path.append((b.model.r_scale, int(dut.pu.value), int(dut.pd.value)))
    await Timer(RAMP_SETTLE_US, unit="us")          # settle at the end of the ramp
    opt = b.model.optimum()
    pu, pd = int(dut.pu.value), int(dut.pd.value)
    jumps = int(dut.code_jumps.value) - jumps0
    steps = int(dut.code_steps.value) - steps0
    errs = await b.read("ERR_COUNT")
    ok = (ok and jumps == 0 and steps >= 1 and abs(pu - opt["pu"]) <= 1 and abs(pd - opt["pd"]) <= 1
          and errs == 0)
    record("r4_temperature_ramp", ok, outcome=out, path=path, final=dict(pu=pu, pd=pd), optimum=opt,
           code_jumps=jumps, code_steps=steps, mission_errors=errs)
    assert ok, (path, pu, pd, opt, jumps, errs)


# ------------------------------------------------------------------------------
# S1: every divider start state; mission words that are not PRBS
# ------------------------------------------------------------------------------
@cocotb.test()
async def s1_word_rotation(dut):
    p = stated_params("typical")
    opt = LaneModel(p).optimum()
    rows, ok_all = [], True
    for r in S1_ROTATIONS:
        b = await bench_for(dut, p, rotation=r)
        out = await b.run(regs=preload(opt), ctrl=EN_WORD | FAR_WORD_MISSION, max_words=4000)
        await Timer(200, unit="ns")
        b.rx_log = []
        await Timer(32 * 6668, unit="ps")
        words = b.rx_log
        ok = out["done"] and not out["fail"] and len(words) >= 30 and all(w == TRAIN_WORD for w in words)
        rows.append(dict(rotation=r, found=out["rot"], ok=ok, words=len(words),
                         bad=sum(w != TRAIN_WORD for w in words)))
        ok_all &= ok
    # each start state needs its own rotation
    ok_all &= len({row["found"] for row in rows}) == len(rows)
    record("s1_word_rotation", ok_all, rows=rows)
    assert ok_all, rows


# ------------------------------------------------------------------------------
# T1: far-data phase across a whole UI at each corner's model
# ------------------------------------------------------------------------------
@cocotb.test()
async def t1_far_phase(dut):
    await t1_body(dut)


async def delay_run(dut, p, phase_ui):
    """References and delay from ZQ and trim at the optimum's codes; one row of results."""
    b = await bench_for(dut, p)
    b.model.far_phase_s = phase_ui * UI
    opt = b.model.optimum()
    start = dict(opt, delay=0, ref=[32] * 4)
    out = await b.run(regs=preload(start), ctrl=EN_REF | EN_DLY)
    ok = out["done"] and not out["fail"]
    chk = checks(b.model, out["codes"], opt) if ok else {}
    ok = ok and chk["margin_loss_counts"]["ok"] and chk["ref_off_codes"]["ok"]
    return dict(phase_ui=phase_ui, ok=ok, delay=out["codes"]["delay"], opt_delay=opt["delay"],
                score=out["dly_score"], margin_mv=chk.get("margin_mv", {}).get("value"),
                optimum_margin_mv=opt["margin_mv"], loss_counts=chk.get("margin_loss_counts", {}).get("value"),
                error_regions=error_regions(b.model, out["codes"]) if ok else None)


async def t1_body(dut):
    rows = []
    for kind in KINDS:
        p = stated_params(kind)
        for ph in T1_PHASES:
            rows.append(dict(kind=kind, **await delay_run(dut, p, ph)))
    ok_all = all(r["ok"] for r in rows)
    record("t1_far_phase", ok_all, rows=rows)
    assert ok_all, rows


@cocotb.test()
async def t1_no_error_region(dut):
    """The typical model with its 16 delay codes squeezed into 0.3 UI, from 0.25 UI before the
    optimum's instants to 0.05 UI after (the eye falls steeply later): no code shuts the eye,
    and the scan must still pick a good one."""
    p = copy.deepcopy(stated_params("typical"))
    d0 = LaneModel(p).optimum()["delay"]
    t0 = p["t_sample_s"][d0]
    p["t_sample_s"] = [[(t + (c / 15 * 0.3 - 0.25) * UI) % (4 * UI) for t in t0] for c in range(16)]
    p["run"] = p.get("run", "") + "; delay codes squeezed into 0.3 UI by the logic bench"
    row = await delay_run(dut, p, 0.0)
    ok = row["ok"] and row["error_regions"] == 0
    record("t1_no_error_region", ok, rows=[row])
    assert ok, row


# ------------------------------------------------------------------------------
# mission delay tracking on a placed phase detector crossing
# ------------------------------------------------------------------------------
# The fast model at its optimum's references, pu, pd and trim: delay codes 5..11 all keep
# 80 mV or more of margin (model, noise-free), so a moving code there must cost no PRBS error.
TRK_KIND = "fast"
WORD_NS = 6.668
TRK_DECISION_WORDS = TRK_WORDS_DEFAULT + 10   # a decision: its words, the hold and the handshakes


async def trk_watch(dut, b, log):
    """(word, tracking state) at each rising rx_ck150, until cancelled."""
    while True:
        await RisingEdge(dut.rx_ck150)
        log.append((b.n_words, int(dut.dut.u_seq.trk_q.value)))


def mission_codes(ph_log):
    """The delay codes of the mission in order, repeats dropped."""
    out = []
    for _, d, _ in ph_log:
        if not out or out[-1] != d:
            out.append(d)
    return out


async def trk_case(dut, c0, ph, words, ctrl=EN_TRK | FAR_PRBS_MISSION):
    """Mission straight from the model's optimum codes with the delay at c0 (no step enabled),
    `words` RX words watched; returns the bench and a summary."""
    b = await bench_for(dut, stated_params(TRK_KIND))
    b.ph = ph
    ph.log = []
    opt = b.model.optimum()
    states = []
    w = cocotb.start_soon(trk_watch(dut, b, states))
    out = await b.run(regs=preload(dict(opt, delay=c0)), ctrl=ctrl, max_words=4000)
    await b.write("ERR_COUNT", 0)
    await Timer(int(words * WORD_NS), unit="ns")
    w.cancel()
    st = await b.trk_status()
    flags = (await b.outcome(await b.read("STATUS"), False, 0))["flags"]
    errs = await b.read("ERR_COUNT")
    return b, dict(outcome=out, status=st, flags=flags, mission_errors=errs, codes=mission_codes(ph.log),
                   states=states)


def tracking_words(ph_log, states):
    """(word, delay, x) of the words from the first decision after learning on."""
    first = next((n for n, s in states if s == 3), None)
    if first is None:
        return []
    return [row for row in ph_log if row[0] >= first + TRK_DECISION_WORDS]


def learned(summary, pol):
    st = summary["status"]
    return st["state"] == "track" and st["pol"] == pol and not {"trk_none", "trk_end"} & set(summary["flags"])


@cocotb.test()
async def trk_lock(dut):
    """The crossing 0.4 code above c0 = 7: learns at 6 and 8, then dithers between 7 and 8."""
    c0 = 7
    b, r = await trk_case(dut, c0, PhaseDetector(offset=0.4), 1500)
    after = mission_codes(tracking_words(b.ph.log, r["states"]))
    ok = (r["outcome"]["done"] and learned(r, 1) and r["codes"][:5] == [c0, c0 - 1, c0, c0 + 1, c0]
          and set(after) == {c0, c0 + 1} and r["mission_errors"] == 0)
    record("trk_lock", ok, codes=r["codes"][:12], codes_tracking=sorted(set(after)), moves=len(after) - 1,
           status=r["status"], flags=r["flags"], mission_errors=r["mission_errors"])
    assert ok, r["codes"][:12]


async def trk_drift(dut, name, c0, drift):
    words, start, span = 4200, 400, 3000
    b, r = await trk_case(dut, c0, PhaseDetector(offset=0.4, drift=drift, start=start, span=span), words)
    rows = tracking_words(b.ph.log, r["states"])
    # a deterministic detector moves the code at every decision: the longest run of one code
    # is the loop's longest decision interval, and the crossing may drift that long unanswered
    moves = [n for (n, d, _), (_, d1, _) in zip(rows[1:], rows) if d != d1]
    interval = max((b1 - a1 for a1, b1 in zip(moves, moves[1:])), default=None)
    lag = abs(drift) / span * (interval or 0)
    off = max((abs(d - x) for _, d, x in rows), default=None)
    x_end = rows[-1][2] if rows else None
    d_end = rows[-1][1] if rows else None
    ok = (r["outcome"]["done"] and learned(r, 1) and off is not None and off <= 1.0 + lag
          and abs(d_end - x_end) < 1.0 and r["mission_errors"] == 0)
    ok = ok and interval is not None
    record(name, ok, c0=c0, drift_codes=drift, worst_code_off=off, limit=1.0 + lag, decision_words_max=interval,
           x_end=x_end, code_end=d_end,
           moves=len(mission_codes(rows)) - 1, status=r["status"], flags=r["flags"],
           mission_errors=r["mission_errors"])
    assert ok, (off, x_end, d_end, r["status"], r["flags"], r["mission_errors"])


@cocotb.test()
async def trk_drift_up(dut):
    """The crossing from c0 + 0.4 = 5.4 to 10.4 over 3,000 words: the code follows within one unit."""
    await trk_drift(dut, "trk_drift_up", 5, 5.0)


@cocotb.test()
async def trk_drift_down(dut):
    """The crossing from 10.4 to 5.4 over 3,000 words."""
    await trk_drift(dut, "trk_drift_down", 10, -5.0)


@cocotb.test()
async def trk_inverted(dut):
    """ph_q reads 0 while early: the learned polarity 0, the same lock between 7 and 8."""
    c0 = 7
    b, r = await trk_case(dut, c0, PhaseDetector(offset=0.4, early=0), 1500)
    after = mission_codes(tracking_words(b.ph.log, r["states"]))
    ok = r["outcome"]["done"] and learned(r, 0) and set(after) == {c0, c0 + 1} and r["mission_errors"] == 0
    record("trk_inverted", ok, codes=r["codes"][:12], codes_tracking=sorted(set(after)), status=r["status"],
           flags=r["flags"], mission_errors=r["mission_errors"])
    assert ok, (r["codes"][:12], r["status"])


@cocotb.test()
async def trk_no_crossing(dut):
    """ph_q constant 0, then 1: learning at c0 -+ 1 .. c0 -+ 4, the flag, the code back at c0 and held."""
    c0, rows, ok_all = 7, [], True
    for v in (0, 1):
        b, r = await trk_case(dut, c0, PhaseDetector(const=v), 1200)
        ok = (r["outcome"]["done"] and r["status"]["state"] == "none" and "trk_none" in r["flags"]
              and "trk_end" not in r["flags"] and r["status"]["code"] == c0
              and r["codes"] == learning_walk(c0, 4)
              and r["mission_errors"] == 0)
        rows.append(dict(ph_q=v, codes=r["codes"], status=r["status"], flags=r["flags"],
                         mission_errors=r["mission_errors"], ok=ok))
        ok_all &= ok
    record("trk_no_crossing", ok_all, rows=rows)
    assert ok_all, rows


@cocotb.test()
async def trk_end(dut):
    """The crossing from 12.4 past the last code (18.4): the code stops at 15, the flag set."""
    c0 = 12
    b, r = await trk_case(dut, c0, PhaseDetector(offset=0.4, drift=6.0, start=300, span=1200), 2500)
    ok = (r["outcome"]["done"] and r["status"]["state"] == "track" and "trk_end" in r["flags"]
          and r["status"]["code"] == 15 and max(r["codes"]) == 15 and r["codes"][-1] == 15)
    record("trk_end", ok, codes=r["codes"], status=r["status"], flags=r["flags"], mission_errors=r["mission_errors"])
    assert ok, (r["codes"], r["status"], r["flags"])


@cocotb.test()
async def trk_off(dut):
    """CTRL[7] clear: a crossing 3.4 codes above c0, and the code never moves in mission."""
    c0 = 7
    b, r = await trk_case(dut, c0, PhaseDetector(offset=3.4), 1500, ctrl=FAR_PRBS_MISSION)
    ok = (r["outcome"]["done"] and r["codes"] == [c0] and r["status"]["state"] == "idle" and not
          {"trk_none", "trk_end"} & set(r["flags"]) and r["mission_errors"] == 0)
    record("trk_off", ok, codes=r["codes"], status=r["status"], flags=r["flags"], mission_errors=r["mission_errors"])
    assert ok, (r["codes"], r["status"])


@cocotb.test()
async def trk_restart(dut):
    """Tracking a crossing that drifts from 5.4 to 10.4 and stays; once both are at 10, a
    start (CTRL[0]) with INIT_DLY 9: the loop stops at once, the code walks to 9 one unit at a
    time, and the new mission learns again (the crossing 1.4 codes away: at 9 -+ 2) and tracks."""
    c0, c1 = 5, 9
    ph = PhaseDetector(x=c0 + 0.4, drift=5.0, start=300, span=1000)
    b = await bench_for(dut, stated_params(TRK_KIND))
    b.ph = ph
    ph.log = []
    opt = b.model.optimum()
    states = []
    w = cocotb.start_soon(trk_watch(dut, b, states))
    out1 = await b.run(regs=preload(dict(opt, delay=c0)), ctrl=EN_TRK | FAR_PRBS_MISSION, max_words=4000)
    n0 = b.n_words
    while (int(dut.dut.u_seq.delay.value) < 10 or ph.x_at(b.n_words) < 10.4) and b.n_words - n0 < 3000:
        await RisingEdge(dut.rx_ck150)
    moved = int(dut.dut.u_seq.delay.value)
    await b.write("INIT_DLY", c1)
    i0 = len(states)
    codes_walk = []
    await b.write("CTRL", EN_TRK | FAR_PRBS_MISSION | 1)
    seen_low = False
    while not (seen_low and int(dut.cal_done.value)) and len(codes_walk) < 4000:
        await RisingEdge(dut.rx_ck150)
        seen_low |= not int(dut.cal_done.value)
        codes_walk.append(int(dut.dut.u_seq.delay.value))
    i1 = len(states)
    await b.write("ERR_COUNT", 0)
    ph.log = []
    await Timer(int(1500 * WORD_NS), unit="ns")
    w.cancel()
    st = await b.trk_status()
    flags = (await b.outcome(await b.read("STATUS"), False, 0))["flags"]
    errs = await b.read("ERR_COUNT")
    walk = []
    for d in codes_walk:
        if not walk or walk[-1] != d:
            walk.append(d)
    after = mission_codes(ph.log)
    x_end = ph.log[-1][2]
    ok = (out1["done"] and moved >= 10 and seen_low and all(s == 0 for _, s in states[i0 + 4:i1])
          and walk == list(range(moved, c1 - 1, -1))
          and after[:9] == [c1, c1 - 1, c1, c1 + 1, c1, c1 - 1, c1 - 2, c1 - 1, c1]
          and any(s == 2 for _, s in states[i1:]) and st["state"] == "track" and abs(st["code"] - x_end) <= 1.0
          and not {"trk_none", "trk_end"} & set(flags) and errs == 0)
    record("trk_restart", ok, moved_to=moved, walk_back=walk, codes_after=after[:16], status=st, x_end=x_end,
           flags=flags, restart_words=len(codes_walk), mission_errors=errs)
    assert ok, (moved, walk, after[:16], st, x_end, flags, errs)


# ------------------------------------------------------------------------------
# R5: the thermometer moved one unit a step in every run above
# ------------------------------------------------------------------------------
@cocotb.test()
async def r5_thermometer(dut):
    th = thermometer(dut)
    ok = th["therm_bad"] == 0 and th["therm_steps"] > 100
    record("r5_thermometer", ok, **th)
    assert ok, th


# ------------------------------------------------------------------------------
# TX FIFO: words written on clk_cfg leave in order on tx_ck150
# ------------------------------------------------------------------------------
@cocotb.test()
async def tx_fifo_order(dut):
    b = await bench_for(dut, stated_params("typical"))
    sent = (0x1234, 0xBEEF, 0x0F0F, 0xA5C3)
    for w in sent:
        await b.write("TX_DATA", w)
    full = await b.read("FIFO")
    b.tx_log = []
    await b.run(ctrl=TX_FIFO)
    await Timer(200, unit="ns")
    bits = "".join(format(w, "016b")[::-1] for w in b.tx_log)
    want = "".join(format(w, "016b")[::-1] for w in sent)
    ok = full == 1 and bits.count(want) == 1
    record("tx_fifo_order", ok, full=full, words=len(b.tx_log))
    assert ok, (full, [hex(w) for w in b.tx_log])


# ------------------------------------------------------------------------------
# ZQ enable: zq_rep powered in the ZQ steps and periodic updates only
# ------------------------------------------------------------------------------
ZQ_CASE_SETTLE, ZQ_CASE_PERIOD, ZQ_CASE_UPDATES = 40, 400, 4     # clk_cfg cycles; updates watched
ZQ_PAIR_CYCLES = 32                         # one comparator pair (lane_seq)
ZQ_FIRST_LATE = 12                          # the first strobe at most this long after the settling


@cocotb.test()
async def zq_enable(dut):
    """ZQ, then mission with periodic ZQ at ZQ_SETTLE 40 and ZQ_PERIOD 400; then periodic ZQ off.
    Also judges the strobes of every run above against zq_en (the register default, 16)."""
    b = await bench_for(dut, stated_params("typical"))
    log = []
    watch = cocotb.start_soon(zq_watch(dut, log))
    out = await b.run(regs=(("ZQ_SETTLE", ZQ_CASE_SETTLE), ("ZQ_PERIOD", ZQ_CASE_PERIOD)),
                      ctrl=EN_ZQ | EN_PZQ | FAR_PRBS_MISSION)
    i_mis = len(log)
    await ClockCycles(dut.clk_cfg, ZQ_CASE_UPDATES * ZQ_CASE_PERIOD + 200)
    i_off = len(log)
    await b.write("CTRL", EN_ZQ | FAR_PRBS_MISSION)              # periodic ZQ off, no start
    await ClockCycles(dut.clk_cfg, 2 * ZQ_PAIR_CYCLES + ZQ_CASE_SETTLE + 20)
    i_quiet = len(log)
    await ClockCycles(dut.clk_cfg, 3 * ZQ_CASE_PERIOD)
    watch.cancel()
    runs = zq_runs(log)
    high = [r for r in runs if r["en"]]
    first = [r for r in high if r["start"] < i_mis]
    mis = [r for r in high if i_mis <= r["start"] < i_off]
    gaps = [r["first"] for r in high if r["first"] is not None]
    longest = ZQ_CASE_SETTLE + 2 * ZQ_PAIR_CYCLES + 2 * ZQ_FIRST_LATE
    # low runs in mission between two updates
    lows = [r["cycles"] for r in runs
            if not r["en"] and mis and mis[0]["start"] < r["start"] and r["start"] + r["cycles"] < i_off]
    quiet = sum(en for en, _ in log[i_quiet:])
    duty = sum(en for en, _ in log[i_mis:i_off]) / max(1, i_off - i_mis)
    st = zq_strobes(dut)
    ok = (out["done"] and not out["fail"]
          and len(first) == 1 and first[0]["strobes"] >= 4 and first[0]["strobes"] % 2 == 0
          and ZQ_CASE_UPDATES <= len(mis) <= ZQ_CASE_UPDATES + 1
          and all(r["strobes"] == 4 and r["cycles"] <= longest for r in mis)
          and all(ZQ_CASE_SETTLE <= g <= ZQ_CASE_SETTLE + ZQ_FIRST_LATE for g in gaps)
          and len(lows) >= ZQ_CASE_UPDATES - 1 and min(lows) >= ZQ_CASE_PERIOD - longest
          and quiet == 0
          and st["zq_strobes_off"] == 0 and st["zq_settle_min"] is not None
          and st["zq_settle_min"] >= ZQ_SETTLE_DEFAULT)
    record("zq_enable", ok, outcome=out,
           first_step=dict(strobes=first[0]["strobes"], cycles=first[0]["cycles"]) if first else None,
           mission_updates=len(mis), mission_high_cycles=[r["cycles"] for r in mis], first_strobe_cycles=gaps,
           mission_low_cycles_min=min(lows) if lows else None, mission_duty=duty, quiet_high_cycles=quiet, **st)
    assert ok, (out, runs, st)

