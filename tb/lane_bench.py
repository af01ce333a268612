# ==============================================================================
# lane_bench.py  cocotb driver: lane_logic around the lane model
# ==============================================================================
import json
import os

import cocotb
import numpy as np
from cocotb.triggers import ClockCycles, FallingEdge, First, RisingEdge, Timer

from model import params as P
from model.lane_model import FAR_MODES as MODEL_FAR_MODES, LaneModel, ModelError, TRAIN_WORD, check_codes

FAR_MODES = ("high", "low", "prbs", "word")

# ------------------------------------------------------------------------------
# register map (doc/logic.md)
# ------------------------------------------------------------------------------
A = dict(CTRL=0x00, STATUS=0x01, FLAGS=0x02, STEP_DONE=0x03, STEP_FAIL=0x04, TO_STEPS=0x05,
         TO_CYCLES=0x06, ZQ_PERIOD=0x07, INIT_PU=0x08, INIT_PD=0x09, INIT_TRIM=0x0A,
         INIT_REF=0x0B, INIT_DLY=0x0C, INIT_ROT=0x0D, MEAS_WORDS=0x0E, HOLD_WORDS=0x0F,
         PU=0x10, PD=0x11, TRIM=0x12, REF0=0x13, DELAY=0x17, ROT=0x18, DLY_SCORE=0x19,
         ERR_COUNT=0x1A, TX_DATA=0x1B, FIFO=0x1C, ZQ_SETTLE=0x1D, TRK_WORDS=0x1E, TRK_STAT=0x1F,
         TRK_MAP=0x20)
CTRL_DEFAULT = 0x02FE
EN_TRK = 1 << 7
TRK_WORDS_DEFAULT = 32
TRK_STATES = {0: "idle", 3: "track", 4: "none"}
RX_RUN, M_ERRS = 2, 2                 # rx_meas: its RUN state; the error count, a tracking decision's mode
ZQ_SETTLE_DEFAULT = 16
EN_ZQ, EN_REF, EN_TRIM, EN_DLY, EN_WORD, EN_PZQ = (1 << b for b in range(1, 7))
ST_DONE, ST_FAIL, ST_TIMEOUT, ST_OOR = 1 << 5, 1 << 6, 1 << 7, 1 << 8
FLAG_NAMES = ("pu", "pd", "trim", "ref0", "ref1", "ref2", "ref3", "delay", "word", "timeout", "trk_none", "trk_end")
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
# the phase detector: ph_q from the delay code
# ------------------------------------------------------------------------------
def _real(v):
    return isinstance(v, (int, float, np.integer, np.floating)) and not isinstance(v, bool)


class PhaseDetector:
    """ph_q at each delay code, noise-free, in training and mission alike; one of three modes.

    table: 16 values, ph_q = table[delay] at any time (a parameter set's ph_map).
    x:     the crossing at code x (float), ph_q = `early` while delay < x, 1 - early above;
           x moves by `drift` codes over `span` words from `start`, words counted from the
           first word with cal_done high (kept through later starts).
    const: 0 or 1, no crossing."""

    def __init__(self, x=None, early=1, drift=0.0, start=0, span=1, table=None, const=None):
        if sum(v is not None for v in (x, table, const)) != 1:
            raise ModelError("PhaseDetector: give exactly one of x, table and const")
        if table is not None:
            if (not isinstance(table, (list, tuple)) or len(table) != 16
                    or any(isinstance(v, bool) or v not in (0, 1) for v in table)):
                raise ModelError("PhaseDetector: table needs 16 values of 0 or 1")
            table = [int(v) for v in table]
        if x is not None and not (_real(x) and np.isfinite(x)):
            raise ModelError(f"PhaseDetector: crossing {x!r} is not a finite code")
        if (early not in (0, 1) or const not in (None, 0, 1) or not _real(drift) or not np.isfinite(drift)
                or not _real(start) or not _real(span) or span < 1):
            raise ModelError("PhaseDetector: early, const, drift, start or span out of range")
        if drift and x is None:
            raise ModelError("PhaseDetector: drift needs a crossing x")
        self.x, self.early, self.table, self.const = x, early, table, const
        self.drift, self.start, self.span = drift, start, span
        self.w0 = None                # first word with cal_done high
        self.log = None               # list of (word, delay, x) in mission when set

    def x_at(self, word):
        """The crossing at this word (None without one)."""
        if self.x is None:
            return None
        if self.w0 is None:
            return self.x
        f = min(1.0, max(0.0, (word - self.w0 - self.start) / self.span))
        return self.x + self.drift * f

    def at(self, delay, word=None):
        """ph_q at this code and word (None: the start, x not yet drifted)."""
        if not 0 <= delay <= 15:
            raise ModelError(f"PhaseDetector: delay code {delay!r} out of 0..15")
        if self.table is not None:
            return self.table[delay]
        if self.const is not None:
            return self.const
        x = self.x if word is None else self.x_at(word)
        return self.early if delay < x else 1 - self.early

    def map(self, word=None):
        """TRK_MAP as the delay step's scan would write it: bit c = ph_q at code c."""
        return sum(self.at(c, word) << c for c in range(16))

    def value(self, delay, word, done):
        if done and self.w0 is None:
            self.w0 = word
        if done and self.log is not None:
            self.log.append((word, delay, self.x_at(word)))
        return self.at(delay, word)


def model_detector(model):
    """The model's own ckpd (its parameter set's ph_map); a stand-in model without one: ph_q 0."""
    p = getattr(model, "p", None)
    if isinstance(p, dict) and "ph_map" in p:
        return PhaseDetector(table=p["ph_map"])
    return PhaseDetector(const=0)


# ------------------------------------------------------------------------------
# the bench
# ------------------------------------------------------------------------------
class Bench:
    def __init__(self, dut, model):
        self.dut = dut
        self.model = model
        self.zq_stuck = None          # 0/1: a comparator that never trips
        self.ph = model_detector(model)   # the model's ph_map, training and mission
        self.n_words = 0
        self.n_zq = 0
        self.trace = []               # (word, pu, pd, trim, ref0..3, delay)
        self.rx_log = None            # list: mission RX words when set
        self.tx_log = None            # list: TX words when set
        self.meas_log = None          # list: (word, ph_q written, rx_meas's ph_s2, RUN, mode) when set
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
            ph = self.ph.value(self._codes["delay"], self.n_words, int(dut.cal_done.value) == 1)
            dut.ph_q.value = ph
            if self.meas_log is not None:
                m = dut.dut.u_rx_meas
                self.meas_log.append((self.n_words, ph, int(m.ph_s2.value), int(m.st_q.value) == RX_RUN,
                                      int(m.mode.value)))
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
        dut.ph_q.value = 0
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

    async def trk_status(self):
        v = await self.read("TRK_STAT")
        return dict(code=v & 0xF, pol=v >> 4 & 1, state=TRK_STATES.get(v >> 5 & 7, v >> 5 & 7))

    async def trk_map(self):
        """TRK_MAP as a list of 16 bits, code 0 first."""
        v = await self.read("TRK_MAP")
        return [v >> c & 1 for c in range(16)]

    async def codes(self):
        """The codes; the delay is the live one (the tracking loop's in mission)."""
        ref = [await self.read("REF0", k) for k in range(4)]
        return dict(pu=await self.read("PU"), pd=await self.read("PD"), trim=await self.read("TRIM"),
                    ref=ref, delay=await self.read("DELAY"))


# ------------------------------------------------------------------------------
# still slicers: a noise-free stand-in with each slicer's memory
# ------------------------------------------------------------------------------
KICKS_V = (1.0e-3, 2.5e-3, 3.5e-3, 4.5e-3)     # alternation bands, the offset bench's 1..4.5 mV


class StillSlicers:
    """The four slicers on a still sum, noise-free; the own bits are ignored.

    Slicer k decides 1 when level > vref[ref_k] - offset_k + kick_k * (its last decision):
    after a 1 its threshold stands kick_k higher, so a level less than kick_k above the
    threshold alternates 1, 0, 1, 0 (the alternation band).  The far end's PRBS and
    training word are a still level midway between the parked ones."""

    def __init__(self, params, level_high, level_low, kicks=KICKS_V):
        self.vref = np.asarray(params["vref_v"], float)
        self.off = np.asarray(params["slicer_offset_v"], float)
        self.kick = np.asarray(kicks, float)
        hi, lo = np.asarray(level_high, float), np.asarray(level_low, float)
        for name, a in (("level_high", hi), ("level_low", lo), ("kicks", self.kick)):
            if a.shape != (4,) or not np.all(np.isfinite(a)):
                raise ModelError(f"StillSlicers: {name} needs four finite values")
        if np.any(self.kick < 0):
            raise ModelError("StillSlicers: a kick is negative")
        mid = 0.5 * (hi + lo)
        self.level = dict(high=hi, low=lo, prbs=mid, word=mid)
        self.last = np.zeros(4, int)

    def threshold(self, k, code):
        return self.vref[code] - self.off[k]

    @classmethod
    def placed(cls, params, trips_high, trips_low, where, kicks=KICKS_V):
        """Levels that put slicer k's trip at code trips_*[k]: `band`, the level in the middle
        of that code's alternation band; `between`, halfway from the top of that band to the
        next code's threshold."""
        m = cls(params, [0.0] * 4, [0.0] * 4, kicks)
        if where not in ("band", "between"):
            raise ModelError(f"StillSlicers.placed: {where!r} is not 'band' or 'between'")
        lsb = np.diff(m.vref)
        if where == "between" and np.any(m.kick >= lsb.min()):
            raise ModelError("StillSlicers.placed: a band as wide as a code leaves no gap between codes")

        def level(k, c):
            if not 0 <= c < m.vref.size - 1:
                raise ModelError(f"StillSlicers.placed: trip code {c!r} has no code above it")
            t = m.threshold(k, c)
            return t + 0.5 * m.kick[k] if where == "band" else 0.5 * (t + m.kick[k] + m.threshold(k, c + 1))

        hi = [level(k, c) for k, c in enumerate(trips_high)]
        lo = [level(k, c) for k, c in enumerate(trips_low)]
        return cls(params, hi, lo, kicks)

    def rx_word(self, codes, far_mode, tx_word):
        """16 decisions, bit i by slicer i mod 4, bit 0 earliest."""
        if far_mode not in MODEL_FAR_MODES:
            raise ModelError(f"rx_word: far_mode {far_mode!r} is not one of {', '.join(MODEL_FAR_MODES)}")
        check_codes(codes, ("ref",))
        v = self.level[far_mode]
        word = 0
        for i in range(16):
            k = i % 4
            d = int(v[k] > self.threshold(k, codes["ref"][k]) + self.kick[k] * self.last[k])
            self.last[k] = d
            word |= d << i
        return word

    def zq_compare(self, target, pu, pd, swap):
        raise ModelError("StillSlicers: no calibration comparator (run the reference step alone)")


# ------------------------------------------------------------------------------
# a ZQ comparator with a placed offset band: known centres
# ------------------------------------------------------------------------------
class BandComparator:
    """A noise-free ZQ comparator whose offset band is placed in codes; RX words are 0.

    For each target ("pu", "pd") a band (lo, hi, frac): inside lo..hi both decisions of a pair
    are 0.  pu: swap 0 reads 1 above hi (the pin high), swap 1 below lo; pd the other way round
    (a stronger pull-down lowers the node).  At hi + 1 the side whose 1s lie above hi reads 1 in
    frac of its decisions, deterministically: 1 when the count of its calls at that code, mod 4,
    is below 4 * frac.  The edge's centre then stands at hi + 1.5 - frac, so the band's centre
    is (lo - 0.5 + hi + 1.5 - frac) / 2."""

    def __init__(self, pu=(19, 23, 1.0), pd=(40, 43, 1.0)):
        self.band = {}
        for name, b in (("pu", pu), ("pd", pd)):
            if len(b) != 3:
                raise ModelError(f"BandComparator: {name} needs (lo, hi, frac)")
            lo, hi, frac = b
            if not (isinstance(lo, int) and isinstance(hi, int) and 0 < lo <= hi < P.N_CODE - 2):
                raise ModelError(f"BandComparator: {name} band {lo!r}..{hi!r} is not inside the codes")
            if frac not in (0.25, 0.5, 0.75, 1.0):
                raise ModelError(f"BandComparator: {name} frac {frac!r} is not 0.25, 0.5, 0.75 or 1")
            self.band[name] = (lo, hi, frac)
        self.calls = {}

    def centre(self, target):
        lo, hi, frac = self.band[target]
        return (lo - 0.5 + hi + 1.5 - frac) / 2

    def zq_compare(self, target, pu, pd, swap):
        if target not in self.band:
            raise ModelError(f"zq_compare: target {target!r} is not 'pu' or 'pd'")
        if swap not in (0, 1):
            raise ModelError(f"zq_compare: swap {swap!r} is not 0 or 1")
        code = pu if target == "pu" else pd
        lo, hi, frac = self.band[target]
        upper = 0 if target == "pu" else 1           # the swap whose 1s lie above the band
        if swap == upper:
            if code == hi + 1:
                n = self.calls.get((target, swap), 0)
                self.calls[(target, swap)] = n + 1
                return int(n % 4 < 4 * frac)
            return int(code > hi)
        return int(code < lo)

    def rx_word(self, codes, far_mode, tx_word):
        return 0

    def optimum(self):
        raise ModelError("BandComparator: no optimum (the ZQ steps alone)")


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


# ------------------------------------------------------------------------------
# delay tracking: the crossing followed, the delay step's check against the model
# ------------------------------------------------------------------------------
TRK_REACH = 3                         # farthest pair taken: b - c0 above, c0 - 1 - b below (lane_seq)


def _code(c):
    if isinstance(c, bool) or not isinstance(c, (int, np.integer)) or not 0 <= c <= 15:
        raise ModelError(f"delay code {c!r} is not 0..15")
    return int(c)


def _map16(m):
    if isinstance(m, bool) or not isinstance(m, (int, np.integer)) or not 0 <= m <= 0xFFFF:
        raise ModelError(f"map {m!r} is not 16 bits")
    return int(m)


def bits16(m):
    """A 16-bit map as text, code 0 first."""
    m = _map16(m)
    return "".join(str(m >> c & 1) for c in range(16))


def nearest_pair(m, c, reach=TRK_REACH):
    """lane_seq's nearest_flip: of the pairs b, b + 1 whose bits differ in map m (bit c: code c),
    the nearest to code c within reach (b - c above, c - 1 - b below; the lower on a tie); None
    when there is none."""
    m, c = _map16(m), _code(c)
    best = None
    for b in range(15):
        if m >> b & 1 != m >> (b + 1) & 1:
            dist = b - c if b >= c else c - 1 - b
            if dist <= reach and (best is None or dist < best[0]):
                best = (dist, b)
    return None if best is None else best[1]


def shift_mv(model, codes, shift):
    """The largest move of any slicer's reference, in mV, when its code moves shift counts either way
    (the model's own reference table)."""
    v = model.p["vref_v"]
    out = 0.0
    for r in codes["ref"]:
        for c in (r - shift, r + shift):
            if not 0 <= c < len(v):
                raise ModelError(f"shift_mv: reference code {c} outside the table")
            out = max(out, abs(v[c] - v[r]))
    return 1e3 * out


def tracking_check(model, codes, opt, trk_map, scan_map, status, flags, mission, shift):
    """The delay step's check against the model, from TRK_MAP after training: {name: dict(value, ok)}.

    TRK_MAP must be the scan's map (scan_map: what the detector reads at each code) or 0.  Set:
    at both codes of the pair b, b + 1 nearest the trained code mission[0] the model (noise-free,
    the trained codes) keeps at least the references' move the RTL tested there (shift counts, half
    the scan's best score), so its test told the truth; mission tracks it with polarity m[b], no
    flag 10, every code between c0 and the pair.  0: state none, flag 10, the code held."""
    m, sm = _map16(trk_map), _map16(scan_map)
    if not mission:
        raise ModelError("tracking_check: no mission codes")
    c0 = _code(mission[0])
    for c in mission:
        _code(c)
    need = shift_mv(model, codes, shift)
    none = "trk_none" in flags
    out = dict(trk_map=dict(value=bits16(m), ok=m in (0, sm)), c0=dict(value=c0, ok=True),
               tested_shift_mv=dict(value=float(need), ok=True),
               half_optimum_mv=dict(value=float(0.5 * opt["margin_mv"]), ok=True))
    if m:
        b = nearest_pair(m, c0)
        out["pair"] = dict(value=b, ok=b is not None)
        if b is not None:
            mv = [float(margin_mv(model, dict(codes, delay=d))) for d in (b, b + 1)]
            out["pair_margin_mv"] = dict(value=mv, ok=min(mv) >= need)
            out["state"] = dict(value=[status["state"], status["pol"]],
                                ok=status["state"] == "track" and status["pol"] == m >> b & 1)
            out["codes_in_reach"] = dict(value=[min(mission), max(mission)],
                                         ok=min(c0, b) <= min(mission) and max(mission) <= max(c0, b + 1))
        out["flag_10"] = dict(value=none, ok=not none)
    else:
        out["state"] = dict(value=[status["state"], status["pol"]], ok=status["state"] == "none")
        out["flag_10"] = dict(value=none, ok=none)
        out["code_held"] = dict(value=list(mission), ok=list(mission) == [c0] and status["code"] == c0)
    return out


# ------------------------------------------------------------------------------
# delay tracking: the loop's latency, measured on the bench's words
# ------------------------------------------------------------------------------
def sync_lag(written, seen, most=8):
    """Words from ph_q as the bench drove it to rx_meas's synchronised copy: the one lag L with
    seen[j] == written[j - L] at every word j; ModelError when none or several fit."""
    if len(written) != len(seen) or len(written) <= most:
        raise ModelError("sync_lag: two equal runs of words, longer than the lags tried, expected")
    fit = [L for L in range(most + 1) if all(seen[j] == written[j - L] for j in range(L, len(seen)))]
    if len(fit) != 1:
        raise ModelError(f"sync_lag: lags {fit} fit (one expected)")
    return fit[0]


def decision_windows(rows, lag, mode=M_ERRS):
    """The tracking decisions in a meas_log: (first word read, last RUN word) of each whole run of
    RUN words in `mode` (one open at either end is left out), the first word read being the first
    RUN word less the synchroniser's lag."""
    out, start, prev = [], None, None
    for n, _, _, run, md in rows:
        if prev is not None and n != prev + 1:
            raise ModelError(f"decision_windows: words {prev} and {n} are not consecutive")
        on = bool(run) and md == mode
        if on and start is None:
            start = n if prev is not None else False       # False: open at the first row
        if not on and start is not None:
            if start is not False:
                out.append((start - lag, prev))
            start = None
        prev = n
    return out


def loop_latency(codes, windows):
    """From (word, delay code) at each mission word and the decisions' windows: the moves (the
    first word at each new code), the longest interval between two moves, and the longest span
    from the first word a decision reads to the move it makes.  ModelError: a move with no
    decision before it."""
    moves = [n for (n, d), (_, d0) in zip(codes[1:], codes) if d != d0]
    spans = []
    for m in moves:
        before = [s for s, e in windows if e < m]
        if not before:
            raise ModelError(f"loop_latency: a move at word {m} with no decision before it")
        spans.append(m - before[-1])
    gaps = [b - a for a, b in zip(moves, moves[1:])]
    return dict(moves=len(moves), interval_max=max(gaps, default=None), latency_max=max(spans, default=None))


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


async def bench_for(dut, params, model=None, **kw):
    """A fresh model (LaneModel(params), or `model`) behind the reset DUT; the previous bench's
    loops end."""
    while _running:
        _running.pop().cancel()
    b = Bench(dut, model if model is not None else LaneModel(params, seed=1, **kw))
    await b.reset()
    _running.extend([cocotb.start_soon(b.words()), cocotb.start_soon(b.zq())])
    return b


def _no_repeats(seq):
    out = []
    for v in seq:
        if not out or out[-1] != v:
            out.append(v)
    return out


def thermometer(dut):
    return dict(therm_steps=int(dut.therm_steps.value), therm_bad=int(dut.therm_bad.value))


MISSION_US = 4.0


async def train(dut, params):
    """Calibration and training with the register defaults, checked against the model's optimum,
    then PRBS in mission (delay tracking on, ph_q from the model's ph_map); returns (result, ok)."""
    b = await bench_for(dut, params)
    out = await b.run()
    opt = b.model.optimum()
    ok = out["done"] and not out["fail"] and not out["hung"]
    chk = checks(b.model, out["codes"], opt) if ok else {}
    ok = ok and all(c["ok"] for c in chk.values())
    trk_map = await b.read("TRK_MAP")
    out["trk_map"] = bits16(trk_map)
    out["ph_map"] = bits16(b.ph.map())
    trk = {}
    if ok:
        await b.write("ERR_COUNT", 0)
        w0 = b.n_words
        await Timer(MISSION_US, unit="us")
        out["mission_words"] = b.n_words - w0
        out["mission_errors"] = await b.read("ERR_COUNT")
        d0 = [row[-1] for row in b.trace if row[0] < w0][-1:]
        out["mission_delays"] = _no_repeats(d0 + [row[-1] for row in b.trace if row[0] >= w0])
        out["trk_status"] = await b.trk_status()
        out["mission_flags"] = (await b.outcome(await b.read("STATUS"), False, 0))["flags"]
        out["mission_codes"] = trace_delays(b.trace, b.ph.w0)
        ok = out["mission_errors"] == 0
        # the delay step's check, judged by the caller (benches/train.py reports the checks above)
        trk = tracking_check(b.model, out["codes"], opt, trk_map, b.ph.map(), out["trk_status"],
                             out["mission_flags"], out["mission_codes"], out["dly_score"] >> 1)
    out.update(thermometer(dut))
    return dict(outcome=out, optimum=opt, checks=chk, tracking=trk, trace=b.trace), ok


def trace_delays(trace, w0):
    """The delay codes from the first word with cal_done high (w0) on, repeats dropped."""
    if w0 is None:
        return []
    d0 = [row[-1] for row in trace if row[0] <= w0][-1:]
    return _no_repeats(d0 + [row[-1] for row in trace if row[0] > w0])


# ------------------------------------------------------------------------------
# ZQ enable: comparator strobes against zq_en
# ------------------------------------------------------------------------------
def zq_strobes(dut):
    """Comparator strobes in every run so far: all, those with zq_en low, and the fewest clk_cfg
    cycles from zq_en's rise to a strobe (None before the first)."""
    n = int(dut.zq_strobes.value)
    return dict(zq_strobes=n, zq_strobes_off=int(dut.zq_strobes_off.value),
                zq_settle_min=int(dut.zq_settle_min.value) if n else None)


async def zq_watch(dut, log):
    """zq_en and zq_clk at each falling clk_cfg edge, into log as (en, clk) pairs, until cancelled."""
    while True:
        await FallingEdge(dut.clk_cfg)
        log.append((int(dut.zq_en.value), int(dut.zq_clk.value)))


def zq_runs(log):
    """Runs of zq_en in (en, clk) samples: dicts of en, start, cycles, strobes (zq_clk rises) and
    first (samples from the run's start to its first strobe, None without one)."""
    runs = []
    prev_clk = 0
    for i, (en, clk) in enumerate(log):
        if not runs or runs[-1]["en"] != en:
            runs.append(dict(en=en, start=i, cycles=0, strobes=0, first=None))
        r = runs[-1]
        r["cycles"] += 1
        if clk and not prev_clk:
            r["strobes"] += 1
            if r["first"] is None:
                r["first"] = i - r["start"]
        prev_clk = clk
    return runs


__all__ = ["A", "BandComparator", "Bench", "CTRL_DEFAULT", "EN_DLY", "EN_PZQ", "EN_REF", "EN_TRIM", "EN_TRK",
           "EN_WORD", "EN_ZQ", "LaneModel", "PhaseDetector", "STEP_NAMES", "StillSlicers", "TRAIN_WORD",
           "TRK_REACH", "TRK_WORDS_DEFAULT", "ZQ_SETTLE_DEFAULT", "bench_for", "bits16", "checks",
           "decision_windows", "error_regions", "loop_latency", "margin_mv", "model_detector", "nearest_pair",
           "record", "sync_lag", "thermometer", "trace_delays", "tracking_check", "train", "zq_runs",
           "zq_strobes", "zq_watch"]
