# ==============================================================================
# sdc.py  lane_logic's SDC from the block benches' figures
# ==============================================================================
"""Write flow/lane_logic.sdc from the figures of three block benches.

    python3 flow/sdc.py --collect   run the benches at the slow and fast corners
                                    (one ngspice run at a time) and write
                                    flow/sdc_figures.txt, then the SDC
    python3 flow/sdc.py             the SDC from the committed flow/sdc_figures.txt

Each figures line is `bench corner figure value run`, run being the UTC time of
`python3 benches/run_block.py benches/BENCH.sp --corner CORNER` (schematic).
A figure that is missing, garbled, or from a run whose own checks failed stops
the generator: no SDC is written from it.
"""
import argparse
import datetime
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURES = ROOT / "flow" / "sdc_figures.txt"
SDC = ROOT / "flow" / "lane_logic.sdc"

# ------------------------------------------------------------------------------
# what is read
# ------------------------------------------------------------------------------
CORNERS = ("ss_1v14_125c", "ff_1v26_m40c")
NEEDED = {
    "rx_lat4to8": ("bits_ok", "setup_min_ps", "hold_min_ps"),
    "div2":       ("divides_600_to_300_to_150", "ck300_to_ck150_ps"),
    "div2q":      ("div2_300_150_ok", "ck300_to_ck150_ps"),
}
CHECKS = {"rx_lat4to8": "bits_ok", "div2": "divides_600_to_300_to_150", "div2q": "div2_300_150_ok"}

# ------------------------------------------------------------------------------
# clocks and budgets that are not bench figures
# ------------------------------------------------------------------------------
UI_NS      = 1.0 / 2.4            # 2.4 Gb/s
T300_NS    = round(8 * UI_NS, 4)  # quarter rate, then two dividers
T150_NS    = 2 * T300_NS          # an exact multiple, or the timer finds no common period
TCFG_NS    = 7.0                  # the logic bench's clk_cfg, 142.9 MHz
# tx_lat8to4 (its header, by construction): d_k of the word launched at rising ck300 R is
# taken at R + 2 + k UI (k = 0..3, on ck_(k+2)) or at R + 4 UI (k = 4..7, falling ck300);
# the header's window keeps 0.5 UI from each (d0..d7 may all change from R - 2.5 to R + 1.5 UI).
TXQ_TAKEN_UI  = (2, 3, 4, 5, 4, 4, 4, 4)
TXQ_MARGIN_UI = 0.5
TXQ_FALLING   = (0,)              # bits tx_ser launches on falling tx_ck300, 4 UI before R
PORT_PCT   = 30                   # user ports: budget outside, % of the period
ASYNC_NS   = T300_NS              # bound on asynchronous inputs: the fastest clock they reach
UNC_SETUP  = 0.10
UNC_HOLD   = 0.05
LOAD_PF    = 0.010
DRIVER     = "sg13g2_buf_4"


class FigureError(Exception):
    """A figure is missing, garbled or from a failed run."""


# ------------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------------
LINE = re.compile(r"^(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\d{4}-\d\d-\d\dT\d\d:\d\d)\s*$")


def parse_figures(text):
    """{(bench, corner, figure): (value, run)} from a figures file's text."""
    figs = {}
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        m = LINE.match(line)
        if not m:
            raise FigureError(f"line {n}: not 'bench corner figure value run': {raw.strip()!r}")
        bench, corner, name, value, run = m.groups()
        try:
            v = float(value)
        except ValueError:
            raise FigureError(f"line {n}: {value!r} is not a number") from None
        if not math.isfinite(v):
            raise FigureError(f"line {n}: {value!r} is not a finite number")
        key = (bench, corner, name)
        if key in figs:
            raise FigureError(f"line {n}: {bench} {corner} {name} given twice")
        figs[key] = (v, run)
    return figs


def need(figs, bench, corner, name):
    if (bench, corner, name) not in figs:
        raise FigureError(f"missing: {bench} {corner} {name}")
    return figs[(bench, corner, name)]


def derive(figs):
    """The SDC's bench-derived numbers, each (value_ns, source text)."""
    for bench, names in NEEDED.items():
        for corner in CORNERS:
            for name in names:
                need(figs, bench, corner, name)
            ok, run = need(figs, bench, corner, CHECKS[bench])
            if ok != 1:
                raise FigureError(f"{bench} at {corner} ({run}): {CHECKS[bench]} = {ok:g}, its own check failed")

    def src(bench, corner, name):
        v, run = figs[(bench, corner, name)]
        return f"{bench} {name} = {v:g} at {corner}, run {run} UTC"

    # rx_q: launched on falling ck300, captured on rising ck300; delays count from the rising edge before
    hold = [(figs[("rx_lat4to8", c, "hold_min_ps")][0], c) for c in CORNERS]
    setup = [(figs[("rx_lat4to8", c, "setup_min_ps")][0], c) for c in CORNERS]
    for v, c in hold + setup:
        if v <= 0:
            raise FigureError(f"rx_lat4to8 at {c}: a q change is absent or on the wrong side of rising ck300 ({v:g} ps)")
    h, hc = min(hold)
    s, sc = min(setup)
    rx_min = h / 1000
    rx_max = T300_NS - s / 1000
    if rx_min > rx_max:
        raise FigureError(f"rx_q window inverted: min {rx_min:.4f} ns > max {rx_max:.4f} ns")

    # ck300 to ck150: every divider bench at every corner
    offs = [(figs[(b, c, "ck300_to_ck150_ps")][0], b, c) for b in ("div2", "div2q") for c in CORNERS]
    for v, b, c in offs:
        if not 0 < v < T300_NS * 1000 / 2:
            raise FigureError(f"{b} at {c}: ck300_to_ck150_ps = {v:g} is not a divider's delay")
    lo = min(offs)
    hi = max(offs)
    return {
        "rx_q_min":   (rx_min, src("rx_lat4to8", hc, "hold_min_ps")),
        "rx_q_max":   (rx_max, f"{T300_NS:.4f} ns less " + src("rx_lat4to8", sc, "setup_min_ps")),
        "ck150_early": (lo[0] / 1000, src(lo[1], lo[2], "ck300_to_ck150_ps")),
        "ck150_late":  (hi[0] / 1000, src(hi[1], hi[2], "ck300_to_ck150_ps")),
    }


# ------------------------------------------------------------------------------
# the SDC
# ------------------------------------------------------------------------------
def txq_window(k):
    """tx_q[k]'s output delays (-max, -min), ns, against rising tx_ck300."""
    late = TXQ_TAKEN_UI[k] - TXQ_MARGIN_UI            # UI after R, at the latest
    early = TXQ_TAKEN_UI[k] - 8 + TXQ_MARGIN_UI       # UI after R, at the earliest
    if k in TXQ_FALLING:
        return -late * UI_NS, -(8 + early) * UI_NS
    return T300_NS - late * UI_NS, -early * UI_NS


def txq_line(k, f):
    hi, lo = txq_window(k)
    edge = "falling" if k in TXQ_FALLING else "rising"
    return (f"set_output_delay -clock tx_ck300 -max {f(hi)} [get_ports {{tx_q[{k}]}}]  ;# taken at R + "
            f"{TXQ_TAKEN_UI[k]} UI, {edge} launch\n"
            f"set_output_delay -clock tx_ck300 -min {f(lo)} [get_ports {{tx_q[{k}]}}]")


def write_sdc(d):
    f = lambda x: f"{x:.4f}"
    cfg_in = TCFG_NS * PORT_PCT / 100
    t150_io = T150_NS * PORT_PCT / 100
    txq = "\n".join(txq_line(k, f) for k in range(8))
    return f"""#==============================================================================
# lane_logic.sdc  clocks and port timing of the lane's logic
#==============================================================================
# Generated by flow/sdc.py from flow/sdc_figures.txt: edit those, not this.
# Bench figures are schematic runs of python3 benches/run_block.py
# benches/BENCH.sp --corner CORNER, at the time given (UTC).

#------------------------------------------------------------------------------
# clocks: 2.4 Gb/s, UI {UI_NS:.6f} ns; ck300 = 8 UI, ck150 = 16 UI
#------------------------------------------------------------------------------
create_clock -name clk_cfg  -period {f(TCFG_NS)} [get_ports clk_cfg]     ;# the logic bench's 142.9 MHz
create_clock -name rx_ck300 -period {f(T300_NS)} [get_ports rx_ck300]
create_clock -name rx_ck150 -period {f(T150_NS)} [get_ports rx_ck150]
create_clock -name tx_ck300 -period {f(T300_NS)} [get_ports tx_ck300]
create_clock -name tx_ck150 -period {f(T150_NS)} [get_ports tx_ck150]

# ck150 is ck300 through a div2: its rising edge follows a rising ck300 by
set_clock_latency -source -early {f(d['ck150_early'][0])} [get_clocks {{rx_ck150 tx_ck150}}]  ;# {d['ck150_early'][1]}
set_clock_latency -source -late  {f(d['ck150_late'][0])} [get_clocks {{rx_ck150 tx_ck150}}]  ;# {d['ck150_late'][1]}

set_clock_uncertainty -setup {UNC_SETUP:.2f} [all_clocks]
set_clock_uncertainty -hold  {UNC_HOLD:.2f} [all_clocks]

if {{[info exists ::clock_tree_built] && $::clock_tree_built}} {{
  set_propagated_clock [all_clocks]
}}

#------------------------------------------------------------------------------
# derates: 5%, early and late, cells and nets
#------------------------------------------------------------------------------
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late  1.05 -cell_delay -net_delay

#------------------------------------------------------------------------------
# drivers and loads
#------------------------------------------------------------------------------
set_driving_cell -lib_cell {DRIVER} [all_inputs]
set_load {LOAD_PF:.3f} [all_outputs]

#------------------------------------------------------------------------------
# rx_q: rx_lat4to8 launches on falling rx_ck300, rx_des captures on rising
#------------------------------------------------------------------------------
set_input_delay -clock rx_ck300 -min {f(d['rx_q_min'][0])} [get_ports {{rx_q[*]}}]  ;# {d['rx_q_min'][1]}
set_input_delay -clock rx_ck300 -max {f(d['rx_q_max'][0])} [get_ports {{rx_q[*]}}]  ;# {d['rx_q_max'][1]}

#------------------------------------------------------------------------------
# tx_q: tx_lat8to4 takes d_k at R + S_k UI after the rising ck300 R that launches
# the word; d_k may change from S_k - 8 + {TXQ_MARGIN_UI} to S_k - {TXQ_MARGIN_UI} UI about R (its header).
# Rising launch at R: setup against R + 8 UI, hold against R.  Falling launch at
# R - 4 UI: setup against R, hold against R - 8 UI.
#------------------------------------------------------------------------------
{txq}

#------------------------------------------------------------------------------
# user and code ports: {PORT_PCT}% of the period outside
#------------------------------------------------------------------------------
set cfg_in  [get_ports {{reg_addr[*] reg_wr reg_wdata[*]}}]
set cfg_out [get_ports {{reg_rdata[*] cal_done cal_fail trim[*] ref0[*] ref1[*] ref2[*] ref3[*] dly_therm[*] zq_pu[*] zq_pd[*] zq_sel zq_swap zq_clk zq_en far_mode[*]}}]
set_input_delay  -clock clk_cfg  -max {f(cfg_in)} $cfg_in
set_input_delay  -clock clk_cfg  -min 0.0000 $cfg_in
set_output_delay -clock clk_cfg  -max {f(cfg_in)} $cfg_out
set_output_delay -clock clk_cfg  -min 0.0000 $cfg_out
set_output_delay -clock tx_ck150 -max {f(t150_io)} [get_ports {{pu[*] pd[*]}}]
set_output_delay -clock tx_ck150 -min 0.0000 [get_ports {{pu[*] pd[*]}}]
set_output_delay -clock rx_ck150 -max {f(t150_io)} [get_ports {{rx_data[*]}}]
set_output_delay -clock rx_ck150 -min 0.0000 [get_ports {{rx_data[*]}}]

#------------------------------------------------------------------------------
# asynchronous inputs and crossings: bounded, no hold
#------------------------------------------------------------------------------
set async_in [get_ports {{rst_n zq_q ph_q}}]
set_input_delay -clock clk_cfg 0.0000 $async_in
# rst_n asserts at once and is released through two flops in each clock; zq_q (clk_cfg) and
# ph_q (rx_ck150) pass two flops.
set_max_delay {f(ASYNC_NS)} -ignore_clock_latency -from $async_in
set_false_path -hold -from $async_in
# clk_cfg runs apart from the TX and RX clocks: toggles, Gray pointers and held words cross,
# each within the shorter of the two periods.
foreach {{a b}} {{clk_cfg tx_ck150 tx_ck150 clk_cfg clk_cfg rx_ck150 rx_ck150 clk_cfg}} {{
  set_max_delay {f(min(TCFG_NS, T150_NS))} -ignore_clock_latency -from [get_clocks $a] -to [get_clocks $b]
  set_false_path -hold -from [get_clocks $a] -to [get_clocks $b]
}}
"""


# ------------------------------------------------------------------------------
# collecting the figures: one ngspice run at a time
# ------------------------------------------------------------------------------
def collect():
    rows = []
    for bench, names in NEEDED.items():
        for corner in CORNERS:
            cmd = [sys.executable, "benches/run_block.py", f"benches/{bench}.sp", "--corner", corner]
            when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%dT%H:%M")
            print(f"(running {' '.join(cmd[1:])})", file=sys.stderr)
            r = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
            if r.returncode != 0:
                raise FigureError(f"{bench} at {corner} failed:\n{r.stderr[-2000:]}")
            got = dict(re.findall(r"^(\w+) = (\S+)$", r.stdout, re.M))
            for name in names:
                if name not in got:
                    raise FigureError(f"{bench} at {corner} printed no {name}")
                rows.append(f"{bench:<11} {corner:<13} {name:<26} {got[name]:<12} {when}")
    head = ["# " + "=" * 78,
            "# sdc_figures.txt  block bench figures behind lane_logic.sdc",
            "# " + "=" * 78,
            "# Written by flow/sdc.py --collect (schematic, run_block.py at the corner).",
            f"# {'bench':<11} {'corner':<13} {'figure':<26} {'value':<12} run (UTC)"]
    return "\n".join(head + rows) + "\n"


def main():
    ap = argparse.ArgumentParser(description="lane_logic.sdc from the block benches' figures")
    ap.add_argument("--collect", action="store_true", help="run the benches first and rewrite the figures")
    ap.add_argument("--figures", type=Path, default=FIGURES)
    ap.add_argument("--out", type=Path, default=SDC)
    a = ap.parse_args()
    try:
        if a.collect:
            a.figures.write_text(collect())
        if not a.figures.exists():
            raise FigureError(f"{a.figures} is missing")
        text = write_sdc(derive(parse_figures(a.figures.read_text())))
    except FigureError as e:
        print(f"sdc: {e}", file=sys.stderr)
        return 1
    a.out.write_text(text)
    print(f"(wrote {a.out})", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
