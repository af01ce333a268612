# ==============================================================================
# lane_bench.py  cocotb driver: lane_logic around the lane model
# ==============================================================================
import json
import os

import cocotb
import numpy as np
from cocotb.triggers import ClockCycles, FallingEdge, First, RisingEdge, Timer

from model.lane_model import LaneModel, TRAIN_WORD

FAR_MODES = ("high", "low", "prbs", "word")

# ------------------------------------------------------------------------------
# register map (doc/logic.md)
# ------------------------------------------------------------------------------
A = dict(CTRL=0x00, STATUS=0x01, FLAGS=0x02, STEP_DONE=0x03, STEP_FAIL=0x04, TO_STEPS=0x05,
         TO_CYCLES=0x06, ZQ_PERIOD=0x07, INIT_PU=0x08, INIT_PD=0x09, INIT_TRIM=0x0A,
         INIT_REF=0x0B, INIT_DLY=0x0C, INIT_ROT=0x0D, MEAS_WORDS=0x0E, HOLD_WORDS=0x0F,
         PU=0x10, PD=0x11, TRIM=0x12, REF0=0x13, DELAY=0x17, ROT=0x18, DLY_SCORE=0x19,
         ERR_COUNT=0x1A, TX_DATA=0x1B, FIFO=0x1C)
CTRL_DEFAULT = 0x027E
EN_ZQ, EN_REF, EN_TRIM, EN_DLY, EN_WORD, EN_PZQ = (1 << b for b in range(1, 7))
ST_DONE, ST_FAIL, ST_TIMEOUT, ST_OOR = 1 << 5, 1 << 6, 1 << 7, 1 << 8
FLAG_NAMES = ("pu", "pd", "trim", "ref0", "ref1", "ref2", "ref3", "delay", "word", "timeout")
STEP_NAMES = ("zq_pu", "zq_pd", "ref", "trim", "ref2", "delay", "word", "mission")


def popcount(v):
    return bin(v).count("1")


def decode_codes(bus):
    """codes_bus = {far_mode, pu, pd, trim, ref0..3, dly_therm}."""
    therm = bus & 0x7FFF
    ref = [(bus >> (15 + 6 * (3 - k))) & 0x3F for k in range(4)]
    trim = (bus >> 39) & 0x1F
    pd = (bus >> 44) & 0x3F
    pu = (bus >> 50) & 0x3F
    far = (bus >> 56) & 0x3
    return dict(pu=pu, pd=pd, trim=trim, ref=ref, delay=popcount(therm)), FAR_MODES[far]


# ------------------------------------------------------------------------------
# the bench
# ------------------------------------------------------------------------------
class Bench:
    def __init__(self, dut, model):
        self.dut = dut
        self.model = model
        self.zq_stuck = None          # 0/1: a comparator that never trips
        self.n_words = 0
        self.n_zq = 0
        self.trace = []               # (word, pu, pd, trim, ref0..3, delay)
        self.rx_log = None            # list: mission RX words when set
        self.tx_log = None            # list: TX words when set
        self._bus = None
        self._codes = None
        self._far = None

    # ---- loops ---------------------------------------------------------------
    async def words(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.rx_ck150)
            bus = int(dut.codes_bus.value)
            if bus != self._bus:
                self._bus = bus
                self._codes, self._far = decode_codes(bus)
                c = self._codes
                self.trace.append((self.n_words, c["pu"], c["pd"], c["trim"], *c["ref"], c["delay"]))
            txw = int(dut.tx_word.value)
            dut.rx_word.value = self.model.rx_word(self._codes, self._far, txw)
            if self.rx_log is not None:
                self.rx_log.append(int(dut.rx_data.value))
            if self.tx_log is not None:
                self.tx_log.append(txw)
            self.n_words += 1

    async def zq(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.zq_clk)
            v = int(dut.zq_bus.value)
            sel, swap, pu, pd = (v >> 13) & 1, (v >> 12) & 1, (v >> 6) & 0x3F, v & 0x3F
            if self.zq_stuck is None:
                q = self.model.zq_compare("pd" if sel else "pu", pu, pd, swap)
            else:
                q = self.zq_stuck
            self.n_zq += 1
            dut.zq_q.value = q

    # ---- reset and bus ---------------------------------------------------------
    async def reset(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.reg_wr.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.zq_q.value = 0
        dut.rx_word.value = 0
        dut.rx_run.value = 1
        await Timer(40, unit="ns")
        dut.rst_n.value = 1
        await ClockCycles(dut.clk_cfg, 8)

    async def write(self, name, value):
        dut = self.dut
        await FallingEdge(dut.clk_cfg)
        dut.reg_addr.value = A[name]
        dut.reg_wdata.value = value
        dut.reg_wr.value = 1
        await FallingEdge(dut.clk_cfg)
        dut.reg_wr.value = 0

    async def read(self, name, offset=0):
        dut = self.dut
        await FallingEdge(dut.clk_cfg)
        dut.reg_addr.value = A[name] + offset
        await RisingEdge(dut.clk_cfg)
        return int(dut.reg_rdata.value)

    # ---- a whole run -------------------------------------------------------------
    async def run(self, regs=(), ctrl=CTRL_DEFAULT, max_words=60000):
        """Start the sequence; wait until done, failed or in mission; return the outcome."""
        for name, v in regs:
            await self.write(name, v)
        w0 = self.n_words
        await self.write("CTRL", ctrl | 1)
        # cal_done, or a bound on words: a hang is a result, not a stuck bench
        word_ns = 6.668
        await First(RisingEdge(self.dut.cal_done), Timer(int(max_words * word_ns), unit="ns"))
        st = await self.read("STATUS")
        hung = not st & ST_DONE
        return await self.outcome(st, hung, self.n_words - w0)

    async def outcome(self, st, hung, words):
        flags = await self.read("FLAGS")
        out = dict(status=st, hung=hung, words=words,
                   done=bool(st & ST_DONE), fail=bool(st & ST_FAIL),
                   timeout=bool(st & ST_TIMEOUT), out_of_range=bool(st & ST_OOR),
                   step=st & 0xF, flags=[n for i, n in enumerate(FLAG_NAMES) if flags >> i & 1],
                   step_done=await self.read("STEP_DONE"), step_fail=await self.read("STEP_FAIL"))
        out["codes"] = await self.codes()
        out["rot"] = await self.read("ROT")
        out["dly_score"] = await self.read("DLY_SCORE")
        return out

    async def codes(self):
        ref = [await self.read("REF0", k) for k in range(4)]
        return dict(pu=await self.read("PU"), pd=await self.read("PD"), trim=await self.read("TRIM"),
                    ref=ref, delay=await self.read("DELAY"))


# ------------------------------------------------------------------------------
# checks against the model
# ------------------------------------------------------------------------------
TOL = dict(pu=1, pd=1, ref=3, margin_counts=3)   # doc/logic.md, section 5


def vref_lsb(model):
    v = model.p["vref_v"]
    return (v[-1] - v[0]) / (len(v) - 1)


def margin_mv(model, codes):
    """Smallest vertical margin of the four slicers at these codes (model, noise-free)."""
    ones, zeros = model.levels(codes)
    thr = model.thresholds(codes)
    return 1e3 * min(min(o.min() - t, t - z.max()) for o, z, t in zip(ones, zeros, thr))


def error_regions(model, codes):
    """Runs of delay codes (not joined across 15/0) where the model's eye at these references is shut."""
    shut = [margin_mv(model, dict(codes, delay=d)) <= 0 for d in range(16)]
    return sum(1 for d in range(16) if shut[d] and (d == 0 or not shut[d - 1]))


def checks(model, codes, opt):
    """Trained codes against the model's optimum: {name: (value, limit, ok)}."""
    from model.lane_model import dc_terms, echo_dc
    lsb_mv = 1e3 * vref_lsb(model)
    m = margin_mv(model, codes)
    echo = 1e3 * echo_dc(dc_terms(model.p, codes["pu"], codes["pd"], codes["trim"], model.r_scale))
    out = {
        "pu_off_codes": (abs(codes["pu"] - opt["pu"]), TOL["pu"]),
        "pd_off_codes": (abs(codes["pd"] - opt["pd"]), TOL["pd"]),
        "echo_dc_mv": (echo, lsb_mv),
        "ref_off_codes": (max(abs(a - b) for a, b in zip(codes["ref"], opt["ref"])), TOL["ref"]),
        "margin_loss_counts": ((opt["margin_mv"] - m) / lsb_mv, TOL["margin_counts"]),
    }
    res = {k: dict(value=float(v), max=float(lim), ok=bool(v <= lim)) for k, (v, lim) in out.items()}
    res["margin_mv"] = dict(value=float(m), ok=True)
    res["optimum_margin_mv"] = dict(value=float(opt["margin_mv"]), ok=True)
    return res


def record(case, ok, **info):
    """One line of the results file named by $LOGIC_RESULTS."""
    path = os.environ.get("LOGIC_RESULTS")
    if path:
        with open(path, "a") as f:
            f.write(json.dumps(dict(case=case, ok=bool(ok), **info), default=_plain) + "\n")


def _plain(o):
    if isinstance(o, (np.integer,)):
        return int(o)
    if isinstance(o, (np.floating,)):
        return float(o)
    raise TypeError(type(o))


# ------------------------------------------------------------------------------
# a fresh bench, and one training with the register defaults
# ------------------------------------------------------------------------------
_running = []


async def bench_for(dut, params, **kw):
    """A fresh model behind the reset DUT; the previous bench's loops end."""
    while _running:
        _running.pop().cancel()
    b = Bench(dut, LaneModel(params, seed=1, **kw))
    await b.reset()
    _running.extend([cocotb.start_soon(b.words()), cocotb.start_soon(b.zq())])
    return b


def thermometer(dut):
    return dict(therm_steps=int(dut.therm_steps.value), therm_bad=int(dut.therm_bad.value))


MISSION_US = 4.0


async def train(dut, params):
    """Calibration and training with the register defaults, checked against the model's optimum,
    then PRBS in mission; returns (result, ok)."""
    b = await bench_for(dut, params)
    out = await b.run()
    opt = b.model.optimum()
    ok = out["done"] and not out["fail"] and not out["hung"]
    chk = checks(b.model, out["codes"], opt) if ok else {}
    ok = ok and all(c["ok"] for c in chk.values())
    if ok:
        await b.write("ERR_COUNT", 0)
        w0 = b.n_words
        await Timer(MISSION_US, unit="us")
        out["mission_words"] = b.n_words - w0
        out["mission_errors"] = await b.read("ERR_COUNT")
        ok = out["mission_errors"] == 0
    out.update(thermometer(dut))
    return dict(outcome=out, optimum=opt, checks=chk, trace=b.trace), ok


__all__ = ["Bench", "LaneModel", "TRAIN_WORD", "A", "CTRL_DEFAULT", "checks", "record", "margin_mv",
           "EN_ZQ", "EN_REF", "EN_TRIM", "EN_DLY", "EN_WORD", "EN_PZQ", "STEP_NAMES", "bench_for", "train", "error_regions",
           "thermometer"]
