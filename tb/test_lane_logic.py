# ==============================================================================
# test_lane_logic.py  the logic bench's cases (cocotb, Icarus)
# ==============================================================================
import copy

import cocotb
from cocotb.triggers import ClockCycles, RisingEdge, Timer
from cocotb.utils import get_sim_time

from lane_bench import (BandComparator, LaneModel, PhaseDetector, StillSlicers, TRAIN_WORD, CTRL_DEFAULT, EN_ZQ,
                        EN_REF, EN_DLY, EN_WORD, EN_PZQ, EN_TRK, TRK_REACH, ZQ_SETTLE_DEFAULT, bench_for, bits16,
                        checks, decision_windows, error_regions, loop_latency, margin_mv, nearest_pair, record,
                        sync_lag, thermometer, tracking_check, train, zq_runs, zq_strobes, zq_watch)
from model.lane_model import ModelError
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
    """The register defaults; the codes against the optimum, 0 PRBS errors in mission, and the
    delay step's check against the model (lane_bench.tracking_check): TRK_MAP the scan's map and
    both codes of its pair nearest the trained code at half the optimum's margin or more, or
    TRK_MAP 0, state none, flag 10 and the code held."""
    out, ok = await train(dut, stated_params(kind))
    trk = out["tracking"]
    ok = ok and bool(trk) and all(c["ok"] for c in trk.values())
    o = out["outcome"]
    record(f"close_{kind}", ok, **out)
    assert ok, (o, trk)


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
# mission delay tracking from TRK_MAP on a placed phase detector
# ------------------------------------------------------------------------------
# The fast model at its optimum's references, pu, pd and trim: delay codes 5..11 all keep
# 80 mV or more of margin (model, noise-free), so a moving code there must cost no PRBS error.
TRK_KIND = "fast"
WORD_NS = 6.668
TRK_ENTRY_WORDS = 16                        # mission entry to the loop's state: the hold, no decision (32)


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


def entry_words(ph_log, states):
    """Words from the mission's first to the first with the loop out of idle (None: never)."""
    if not ph_log:
        return None
    w0 = ph_log[0][0]
    return next((n - w0 for n, s in states if n >= w0 and s != 0), None)


async def trk_case(dut, c0, ph, words, ctrl=EN_TRK | FAR_PRBS_MISSION, meas=False):
    """Mission straight from the model's optimum codes with the delay at c0 (no step enabled) and
    TRK_MAP written from the detector before the start; `words` RX words watched (meas: rx_meas
    logged at each, b.meas_log); returns the bench and a summary."""
    b = await bench_for(dut, stated_params(TRK_KIND))
    b.ph = ph
    ph.log = []
    if meas:
        b.meas_log = []
    opt = b.model.optimum()
    states = []
    w = cocotb.start_soon(trk_watch(dut, b, states))
    out = await b.run(regs=preload(dict(opt, delay=c0)) + (("TRK_MAP", ph.map()),), ctrl=ctrl, max_words=4000)
    await b.write("ERR_COUNT", 0)
    await Timer(int(words * WORD_NS), unit="ns")
    w.cancel()
    st = await b.trk_status()
    flags = (await b.outcome(await b.read("STATUS"), False, 0))["flags"]
    errs = await b.read("ERR_COUNT")
    return b, dict(outcome=out, status=st, flags=flags, mission_errors=errs, codes=mission_codes(ph.log),
                   states=states, entry_words=entry_words(ph.log, states),
                   trk_map=bits16(await b.read("TRK_MAP")), moves=len(mission_codes(ph.log)) - 1)


def tracking(summary, pol):
    """Tracking with this polarity, entered at once, no flag."""
    st, n = summary["status"], summary["entry_words"]
    return (st["state"] == "track" and st["pol"] == pol and not {"trk_none", "trk_end"} & set(summary["flags"])
            and n is not None and n <= TRK_ENTRY_WORDS)


def shown(r, n=12):
    """A case summary for its record: the first n codes, no logs."""
    return dict(codes=r["codes"][:n], moves=r["moves"], status=r["status"], flags=r["flags"],
                entry_words=r["entry_words"], trk_map=r["trk_map"], mission_errors=r["mission_errors"])


@cocotb.test()
async def trk_lock(dut):
    """The crossing 0.4 code above c0 = 7, early-value 1: TRK_MAP 1111111100000000 (code 0
    first), pair 7/8, polarity 1; the code 7, 8, 7, 8 from the first decision and only 7 and 8."""
    c0 = 7
    b, r = await trk_case(dut, c0, PhaseDetector(x=c0 + 0.4), 1500)
    ok = (r["outcome"]["done"] and tracking(r, 1) and r["trk_map"] == "1111111100000000"
          and r["codes"][:5] == [c0, c0 + 1, c0, c0 + 1, c0] and set(r["codes"]) == {c0, c0 + 1}
          and r["mission_errors"] == 0)
    record("trk_lock", ok, **shown(r))
    assert ok, shown(r)


async def trk_drift(dut, name, c0, drift):
    """A crossing from c0 + 0.4 moving `drift` codes over 3,000 words from word 400; the bound
    of trk_drift_down, with the loop's latency measured in this run."""
    words, start, span = 4200, 400, 3000
    b, r = await trk_case(dut, c0, PhaseDetector(x=c0 + 0.4, drift=drift, start=start, span=span), words,
                          meas=True)
    rows = b.ph.log
    w0 = rows[0][0] if rows else None
    meas = [row for row in b.meas_log if w0 is not None and row[0] >= w0]
    trk_words = await b.read("TRK_WORDS")
    try:
        lag = sync_lag([row[1] for row in meas], [row[2] for row in meas])
        wins = decision_windows(meas, lag)
        loop = loop_latency([(n, d) for n, d, _ in rows], wins)
        read = sorted({e - s - lag + 1 for s, e in wins})
    except ModelError as err:
        lag, wins, loop, read = None, [], dict(moves=0, interval_max=None, latency_max=None), [str(err)]
    rate = abs(drift) / span                        # codes a word
    limit = (1.0 + rate * (loop["interval_max"] + loop["latency_max"])
             if loop["interval_max"] is not None and loop["latency_max"] is not None else None)
    off = max((abs(d - x) for _, d, x in rows), default=None)
    worst = max(rows, key=lambda row: abs(row[1] - row[2]), default=None)
    x_end = rows[-1][2] if rows else None
    d_end = rows[-1][1] if rows else None
    ok = (r["outcome"]["done"] and tracking(r, 1) and limit is not None and off is not None and off <= limit
          and rate * loop["interval_max"] < 1.0 and read == [trk_words] and abs(d_end - x_end) < 1.0
          and r["mission_errors"] == 0)
    record(name, ok, c0=c0, drift_codes=drift, worst_code_off=off, limit=limit, decision_words=read,
           sync_lag_words=lag, decisions=len(wins), interval_words_max=loop["interval_max"],
           latency_words_max=loop["latency_max"], worst_at=dict(word=worst[0] - w0, code=worst[1], x=worst[2])
           if worst else None, x_end=x_end, code_end=d_end, **shown(r))
    assert ok, (off, limit, read, loop, x_end, d_end, shown(r))


@cocotb.test()
async def trk_drift_up(dut):
    """The crossing from c0 + 0.4 = 5.4 to 10.4 over 3,000 words (from word 400), TRK_MAP at
    5.4: the code within the bound of trk_drift_down throughout, within one code at the end."""
    await trk_drift(dut, "trk_drift_up", 5, 5.0)


@cocotb.test()
async def trk_drift_down(dut):
    """The crossing from 10.4 to 5.4 over 3,000 words; the code within B = 1 + r * (I + D) of it.

    r is the crossing's speed (5 / 3,000 codes a word), I the longest interval between two moves,
    D the longest span from the first word a decision reads (ph_q as the bench drove it, through
    the synchroniser's lag found in the run) to the move it makes; I and D measured in this run.
    A move up to d at word m follows a decision that read early in some word w at or after its
    first word s: x(w) > d - 1.  Till the next move m' the crossing falls at most r * (m' - s), so
    while the code holds d, d - x < 1 + r * ((m' - m) + (m - s)) <= B.  A move down to d leaves
    d - x a code less than just before it, and the hold after adds at most r * I < 1 (checked):
    never past B.  The other side: x - d grows only at a move down to d, which follows a decision
    that read late (x(w) <= d + 1), and the crossing only falls after, so x - d <= 1.  The entry's
    0.4 lies inside both.  Up (trk_drift_up) is the same with the signs turned."""
    await trk_drift(dut, "trk_drift_down", 10, -5.0)


@cocotb.test()
async def trk_inverted(dut):
    """ph_q reads 0 while early: TRK_MAP 0000000011111111, polarity 0, the same lock 7, 8, 7, 8."""
    c0 = 7
    b, r = await trk_case(dut, c0, PhaseDetector(x=c0 + 0.4, early=0), 1500)
    ok = (r["outcome"]["done"] and tracking(r, 0) and r["trk_map"] == "0000000011111111"
          and r["codes"][:5] == [c0, c0 + 1, c0, c0 + 1, c0] and set(r["codes"]) == {c0, c0 + 1}
          and r["mission_errors"] == 0)
    record("trk_inverted", ok, **shown(r))
    assert ok, shown(r)


@cocotb.test()
async def trk_no_crossing(dut):
    """ph_q constant 0, then 1 (TRK_MAP all 0, all 1): state none and flag 10 at mission entry,
    never tracking, the code held at c0 = 7 throughout."""
    c0, rows, ok_all = 7, [], True
    for v in (0, 1):
        b, r = await trk_case(dut, c0, PhaseDetector(const=v), 1200)
        seen = {s for n, s in r["states"] if r["codes"] and n >= b.ph.log[0][0]}
        ok = (r["outcome"]["done"] and r["status"]["state"] == "none" and "trk_none" in r["flags"]
              and "trk_end" not in r["flags"] and r["status"]["code"] == c0 and r["codes"] == [c0]
              and r["trk_map"] == str(v) * 16 and 3 not in seen and r["entry_words"] is not None
              and r["entry_words"] <= TRK_ENTRY_WORDS and r["mission_errors"] == 0)
        rows.append(dict(ph_q=v, states_seen=sorted(seen), ok=ok, **shown(r)))
        ok_all &= ok
    record("trk_no_crossing", ok_all, rows=rows)
    assert ok_all, rows


@cocotb.test()
async def trk_end(dut):
    """The crossing from 12.4 past the last code (18.4) over 1,200 words: the code stops at 15,
    flag 11."""
    c0 = 12
    b, r = await trk_case(dut, c0, PhaseDetector(x=c0 + 0.4, drift=6.0, start=300, span=1200), 2500)
    st = r["status"]
    ok = (r["outcome"]["done"] and st["state"] == "track" and st["pol"] == 1 and "trk_end" in r["flags"]
          and "trk_none" not in r["flags"] and st["code"] == 15 and max(r["codes"]) == 15
          and r["codes"][-1] == 15 and r["codes"][:3] == [c0, c0 + 1, c0])
    record("trk_end", ok, **shown(r, 40))
    assert ok, shown(r, 40)


@cocotb.test()
async def trk_off(dut):
    """CTRL[7] clear, a crossing 3.4 codes above c0 = 7 (pair 10/11 in reach): the loop never
    leaves idle, the code never moves."""
    c0 = 7
    b, r = await trk_case(dut, c0, PhaseDetector(x=c0 + 3.4), 1500, ctrl=FAR_PRBS_MISSION)
    ok = (r["outcome"]["done"] and r["codes"] == [c0] and r["status"]["state"] == "idle" and not
          {"trk_none", "trk_end"} & set(r["flags"]) and r["trk_map"] == "1111111111100000"
          and r["entry_words"] is None and r["mission_errors"] == 0)
    record("trk_off", ok, **shown(r))
    assert ok, shown(r)


@cocotb.test()
async def trk_restart(dut):
    """Tracking a crossing that drifts from 5.4 to 10.4 and stays; once both are at 10, TRK_MAP
    at 10.4 (pair 10/11), INIT_DLY 9 and a start (CTRL[0]): the loop idles at once, the code
    walks to 9 one unit at a time, and the new mission tracks from TRK_MAP at once: 9, 10, 11,
    10, 11 and only 9..11."""
    c0, c1 = 5, 9
    ph = PhaseDetector(x=c0 + 0.4, drift=5.0, start=300, span=1000)
    b = await bench_for(dut, stated_params(TRK_KIND))
    b.ph = ph
    ph.log = []
    opt = b.model.optimum()
    states = []
    w = cocotb.start_soon(trk_watch(dut, b, states))
    out1 = await b.run(regs=preload(dict(opt, delay=c0)) + (("TRK_MAP", ph.map()),),
                       ctrl=EN_TRK | FAR_PRBS_MISSION, max_words=4000)
    n0 = b.n_words
    while (int(dut.dut.u_seq.delay.value) < 10 or ph.x_at(b.n_words) < 10.4) and b.n_words - n0 < 3000:
        await RisingEdge(dut.rx_ck150)
    moved = int(dut.dut.u_seq.delay.value)
    await b.write("INIT_DLY", c1)
    await b.write("TRK_MAP", ph.map(b.n_words))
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
    walk = mission_codes([(0, d, 0) for d in codes_walk])
    after = mission_codes(ph.log)
    x_end = ph.log[-1][2]
    n_entry = entry_words(ph.log, states[i1:])
    ok = (out1["done"] and moved >= 10 and seen_low and all(s == 0 for _, s in states[i0 + 4:i1])
          and walk == list(range(moved, c1 - 1, -1))
          and after[:5] == [c1, c1 + 1, c1 + 2, c1 + 1, c1 + 2] and set(after) == {c1, c1 + 1, c1 + 2}
          and n_entry is not None and n_entry <= TRK_ENTRY_WORDS
          and st["state"] == "track" and st["pol"] == 1 and abs(st["code"] - x_end) <= 1.0
          and not {"trk_none", "trk_end"} & set(flags) and errs == 0)
    record("trk_restart", ok, moved_to=moved, walk_back=walk, codes_after=after[:16], status=st, x_end=x_end,
           entry_words=n_entry, flags=flags, restart_words=len(codes_walk), mission_errors=errs)
    assert ok, (moved, walk, after[:16], st, x_end, n_entry, flags, errs)


# ------------------------------------------------------------------------------
# TRK_MAP from the delay step's scan; the reach and the tie
# ------------------------------------------------------------------------------
SCAN_ABOVE = 2                              # the table's pair b/b + 1 at c0 + 2 (c0 the trained code)
SCAN_WORDS = 1000
CLOCKS_REPEAT_PS = 11_669_000               # clk_cfg 7 ns and ck150 6.668 ns (tb_lane.sv) in step again


async def clocks_in_step():
    """Wait for the next whole number of CLOCKS_REPEAT_PS: a run started there meets the bench's
    clocks as every other run started so, and trains the same codes."""
    wait = -int(get_sim_time("ps")) % CLOCKS_REPEAT_PS
    if wait:
        await Timer(wait, unit="ps")


@cocotb.test()
async def trk_from_scan(dut):
    """Calibration and training with the register defaults on the fast model, twice with the
    same seed.  Run 1 (tracking off): the trained code c0, and TRK_MAP the model's own ph_map
    (1111111111110000) with its pair at half the optimum's margin or more, or 0; 0 when the
    pair 11/12 lies out of c0's reach.  Run 2: a table, ph_q 1 at codes 0..c0 + 2 and 0 above (pair
    c0 + 2 / c0 + 3, polarity 1), both codes at half the optimum's margin or more in the model
    (the delay step's check passes); the scan must write it to TRK_MAP bit for bit, run 2 must
    train c0 again, and the mission tracks with polarity 1, walks c0, c0 + 1, c0 + 2, c0 + 3,
    c0 + 2 and visits nothing below c0 or above c0 + 3; 0 PRBS errors over 1,000 words."""
    p = stated_params(TRK_KIND)
    await clocks_in_step()
    b = await bench_for(dut, p)
    out1 = await b.run(ctrl=CTRL_DEFAULT & ~EN_TRK)
    c0 = out1["codes"]["delay"]
    m1 = await b.read("TRK_MAP")
    map1 = bits16(m1)
    want1 = "".join(str(v) for v in p["ph_map"])
    b1 = nearest_pair(b.ph.map(), c0)
    half1 = 0.5 * b.model.optimum()["margin_mv"]
    pair1_mv = [margin_mv(b.model, dict(out1["codes"], delay=d)) for d in (b1, b1 + 1)] if b1 is not None else []
    run1_ok = (map1 == want1 and min(pair1_mv, default=-1.0) >= half1) or (m1 == 0)
    hi = min(c0 + SCAN_ABOVE, 14)
    table = [int(c <= hi) for c in range(16)]
    await clocks_in_step()
    b = await bench_for(dut, p)
    b.ph = PhaseDetector(table=table)
    b.ph.log = []
    states = []
    w = cocotb.start_soon(trk_watch(dut, b, states))
    out2 = await b.run()
    m2 = await b.read("TRK_MAP")
    map2 = bits16(m2)
    await b.write("ERR_COUNT", 0)
    await Timer(int(SCAN_WORDS * WORD_NS), unit="ns")
    w.cancel()
    st = await b.trk_status()
    flags = (await b.outcome(await b.read("STATUS"), False, 0))["flags"]
    errs = await b.read("ERR_COUNT")
    codes = mission_codes(b.ph.log)
    n_entry = entry_words(b.ph.log, states)
    c0_2 = codes[0] if codes else None
    opt = b.model.optimum()
    trk = (tracking_check(b.model, out2["codes"], opt, m2, b.ph.map(), st, flags, codes,
                          out2["dly_score"] >> 1)
           if codes else {})
    ok = (out1["done"] and not out1["fail"] and run1_ok and out2["done"] and not out2["fail"]
          and map2 == "".join(map(str, table)) and c0_2 == c0 and hi - c0 == SCAN_ABOVE
          and bool(trk) and all(c["ok"] for c in trk.values()) and "pair_margin_mv" in trk
          and st["state"] == "track" and st["pol"] == 1 and n_entry is not None and n_entry <= TRK_ENTRY_WORDS
          and codes[:5] == [c0, c0 + 1, c0 + 2, c0 + 3, c0 + 2] and min(codes) == c0 and max(codes) == hi + 1
          and not {"trk_none", "trk_end"} & set(flags) and errs == 0)
    record("trk_from_scan", ok, c0=c0, c0_run2=c0_2, trk_map_run1=map1, ph_map=want1, pair_run1=b1,
           pair_margin_mv_run1=pair1_mv, table="".join(map(str, table)),
           trk_map_run2=map2, codes=codes[:12], code_min=min(codes, default=None), code_max=max(codes, default=None),
           status=st, entry_words=n_entry, flags=flags, mission_errors=errs, codes_run1=out1["codes"],
           codes_run2=out2["codes"], tracking=trk)
    assert ok, (c0, c0_2, map1, map2, codes[:12], st, flags, errs, trk)


CHECK_KIND = "typical"                      # the model's eye shut in reach of its trained code
CHECK_WORDS = 600


def shut_pair(model, codes):
    """(lower code of the pair, s): s the code nearest the trained one (codes["delay"], c0) that the
    model calls shut at these codes, paired with its neighbour toward c0, the pair in reach of c0
    (the lower pair on a tie); None without one."""
    c0 = codes["delay"]
    best = None
    for s in range(16):
        if s == c0 or margin_mv(model, dict(codes, delay=s)) > 0.0:
            continue
        lo = s - 1 if s > c0 else s
        dist = lo - c0 if s > c0 else c0 - 1 - lo
        if dist <= TRK_REACH and (best is None or dist < best[0]):
            best = (dist, lo, s)
    return None if best is None else best[1:]


@cocotb.test()
async def trk_check_shut(dut):
    """The delay step's check failing: the typical model with the register defaults, twice with
    the same seed.  Run 1 (tracking off): the trained code c0 and codes; the code s nearest c0
    that the model calls shut there (margin 0 or less), with its pair toward c0 (s - 1 / s
    above, s / s + 1 below) in reach.  Run 2: a table with that one pair (ph_q 1 at codes up to
    its lower code); run 2 trains c0 again, the model calls s shut at run 2's codes, and the
    check must find the pair closed: TRK_MAP 0, state none, flag 10, the code held at c0,
    0 PRBS errors over 600 words."""
    p = stated_params(CHECK_KIND)
    await clocks_in_step()
    b = await bench_for(dut, p)
    out1 = await b.run(ctrl=CTRL_DEFAULT & ~EN_TRK)
    c0 = out1["codes"]["delay"]
    pair = shut_pair(b.model, out1["codes"])
    ok = out1["done"] and not out1["fail"] and pair is not None
    row = dict(c0=c0, codes_run1=out1["codes"], pair=pair)
    if ok:
        lo, s = pair
        table = [int(c <= lo) for c in range(16)]
        await clocks_in_step()
        b = await bench_for(dut, p)
        b.ph = PhaseDetector(table=table)
        b.ph.log = []
        out2 = await b.run()
        map2 = await b.read("TRK_MAP")
        await b.write("ERR_COUNT", 0)
        await Timer(int(CHECK_WORDS * WORD_NS), unit="ns")
        st = await b.trk_status()
        flags = (await b.outcome(await b.read("STATUS"), False, 0))["flags"]
        errs = await b.read("ERR_COUNT")
        codes = mission_codes(b.ph.log)
        opt = b.model.optimum()
        shut_mv = margin_mv(b.model, dict(out2["codes"], delay=s))
        trk = tracking_check(b.model, out2["codes"], opt, map2, b.ph.map(), st, flags, codes,
                                 out2["dly_score"] >> 1) if codes else {}
        ok = (out2["done"] and not out2["fail"] and codes[:1] == [c0] and nearest_pair(b.ph.map(), c0) == lo
              and shut_mv <= 0.0 and map2 == 0 and bool(trk) and all(c["ok"] for c in trk.values())
              and errs == 0)
        row.update(table="".join(map(str, table)), shut_code=s, shut_margin_mv=shut_mv,
                   half_optimum_mv=0.5 * opt["margin_mv"], trk_map=bits16(map2), codes=codes[:12], status=st,
                   flags=flags, mission_errors=errs, codes_run2=out2["codes"], tracking=trk)
    record("trk_check_shut", ok, **row)
    assert ok, row


# (c0, b, early, tracks): one pair b/b + 1 at the reach's edge, one and two codes beyond it,
# above c0 (b - c0) and below it (c0 - 1 - b); each walk stays inside the open codes 5..11
FAR_ROWS = ((7, 7 + TRK_REACH, 1, True), (7, 7 + TRK_REACH + 1, 1, False),
            (7, 7 + TRK_REACH + 2, 1, False), (9, 9 - 1 - TRK_REACH, 0, True),
            (9, 9 - 1 - TRK_REACH - 1, 0, False), (9, 9 - 1 - TRK_REACH - 2, 0, False))
FAR_WALKS = {(7, 10): [7, 8, 9, 10, 11, 10], (9, 5): [9, 8, 7, 6, 5, 6]}


@cocotb.test()
async def trk_map_far(dut):
    """TRK_MAP with one pair b/b + 1 and a detector crossing there (x = b + 0.5): at 3 codes
    (b - c0 = 3 from c0 = 7; c0 - 1 - b = 3 from c0 = 9) tracking, polarity = the map at b
    (1 above, 0 below), the walk straight to it: 7..11 then 10, or 9..5 then 6; at 4 and 5 codes
    state none, flag 10, the code held; 0 PRBS errors."""
    rows, ok_all = [], True
    for c0, b_pair, early, tracks in FAR_ROWS:
        ph = PhaseDetector(x=b_pair + 0.5, early=early)
        b, r = await trk_case(dut, c0, ph, 500 if tracks else 300)
        if tracks:
            walk = FAR_WALKS[(c0, b_pair)]
            ok = tracking(r, early) and r["codes"][:6] == walk and set(r["codes"]) == set(walk)
        else:
            ok = (r["status"]["state"] == "none" and "trk_none" in r["flags"] and r["codes"] == [c0]
                  and r["status"]["code"] == c0 and r["entry_words"] is not None
                  and r["entry_words"] <= TRK_ENTRY_WORDS)
        ok = ok and r["outcome"]["done"] and r["trk_map"] == bits16(ph.map()) and r["mission_errors"] == 0
        rows.append(dict(c0=c0, b=b_pair, early=early, tracks=tracks, ok=ok, **shown(r)))
        ok_all &= ok
    record("trk_map_far", ok_all, rows=rows)
    assert ok_all, rows


# c0 = 8; (table, code 0 first; polarity; walk): pairs 6/7 and 9/10, one code from c0 each way,
# in both senses (the lower taken); then pairs 5/6 and 9/10, and 6/7 and 10/11 (the nearer taken)
TIE_C0 = 8
TIE_ROWS = (("0000000111000000", 0, [8, 7, 6, 7, 6]),
            ("1111111000111111", 1, [8, 7, 6, 7, 6]),
            ("0000001111000000", 1, [8, 9, 10, 9, 10]),
            ("0000000111100000", 0, [8, 7, 6, 7, 6]))


@cocotb.test()
async def trk_map_tie(dut):
    """Two pairs in reach of c0 = 8 with opposite senses, a table detector reading the same map:
    at equal distance (6/7 and 9/10) the lower pair and its polarity (0, then 1 with the senses
    swapped), the code walking down to dither 6/7; one pair nearer, either way round: that one
    (9/10, polarity 1, dither 9/10; 6/7, polarity 0)."""
    rows, ok_all = [], True
    for table, pol, walk in TIE_ROWS:
        b, r = await trk_case(dut, TIE_C0, PhaseDetector(table=[int(c) for c in table]), 500)
        ok = (r["outcome"]["done"] and tracking(r, pol) and r["trk_map"] == table and r["codes"][:5] == walk
              and set(r["codes"]) == set(walk) and r["mission_errors"] == 0)
        rows.append(dict(table=table, want_pol=pol, want_walk=walk, ok=ok, **shown(r)))
        ok_all &= ok
    record("trk_map_tie", ok_all, rows=rows)
    assert ok_all, rows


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

