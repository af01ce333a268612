"""The lane bench: one end of the IP on transistors, the far die as a bench, the
channel between them, PRBS7 both ways at once.

Under signoff (command bench `lane`) it reads $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, works in $SIGNOFF_DIR and prints the lane's figures as
`name = number`.  By hand:

    python3 benches/lane.py --corner tt_1v20_25c            # the transistor lane
    python3 benches/lane.py --behavioural                   # the behavioural lane

Timeline (far end): parked high for N_HI bits (start-up, then the echo window),
parked low for N_LO bits (echo window), then PRBS7 for N_PRBS bits.  The near
end sends PRBS7 from the start.  The far checker subtracts the bench's own
contribution (a copy of its source into 50 ohm and 200 fF) and samples at the
centre of the near data's eye; the near checker reads the RX word q0..q7 at
rising rck300, as the RTL does.

The RX sampling instants are the slicer clocks' rising 50% crossings plus the
slicer's own sampling delay, found at the corner by a step scan of the slicer
on its clock buffer (aperture()).  Before the lane itself, a short lane up to
the end of the far end's parked-high segment measures the near TX's own edges
against those instants and moves the bench's TX clock phase so that they
coincide (the worst phase, as the plan asks).  The eye, echo and energy are
then taken from the full run.

Exit status is non-zero when a simulation or a measurement fails.
"""
import argparse
import os
import resource
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure as M  # noqa: E402
import spice  # noqa: E402

ROOT = spice.ROOT
UI = M.UI
T0 = 1.0e-9                 # far bit 0 and the far clock's first edge
N_HI, N_LO, N_PRBS = 26, 16, 140
N_TAIL = 20                 # bits simulated after the far PRBS, for the RX latency
EDGE = 30e-12               # far bench edges (specification)
FAR_SEED, NEAR_SEED = 0x2D, 0x7F
SUM_RC_DELAY = 40e-12       # hybrid's 50% delay (1 kohm x ~60 fF x 0.69), own edge pad -> sum


def far_bits():
    return np.concatenate([np.ones(N_HI, int), np.zeros(N_LO, int), M.prbs7(N_PRBS, FAR_SEED)])


def near_bits(n):
    return M.prbs7(n, NEAR_SEED)


def pwl(times, levels, edge, t_end):
    """PWL text for a signal that moves to levels[i] at times[i] with linear edges."""
    pts = [(0.0, levels[0])]
    cur = levels[0]
    for tk, lv in zip(times, levels):
        if lv == cur:
            continue
        pts.append((tk, cur))
        pts.append((tk + edge, lv))
        cur = lv
    pts.append((t_end, cur))
    body = " ".join(f"{a:.5e} {b:.4g}" for a, b in pts)
    return "PWL(" + body + ")"


def wrap(line, width=200):
    """Continue a long SPICE line with '+'."""
    out, cur = [], ""
    for tok in line.split(" "):
        if len(cur) + len(tok) + 1 > width and cur:
            out.append(cur)
            cur = "+ " + tok
        else:
            cur = f"{cur} {tok}" if cur else tok
    out.append(cur)
    return "\n".join(out)


def load_codes(corner):
    path = ROOT / "codes" / "nominal.toml"
    if not path.exists():
        raise SystemExit(f"lane: no codes file {path}")
    data = tomllib.loads(path.read_text())
    key = corner if corner in data else "tt_1v20_25c"
    if key not in data:
        raise SystemExit(f"lane: no codes for {corner} in {path}")
    return data[key], key


def bits_of(value, n):
    return [(int(value) >> i) & 1 for i in range(n)]


def far_bench(vdd, t_end):
    """The far die: PRBS7 data and the 1.2 GHz clock, rail to rail through 50 ohm and 200 fF."""
    fb = far_bits()
    tb = T0 + UI * np.arange(len(fb))
    src = pwl(tb, fb * vdd, EDGE, t_end)
    ck_times = T0 + UI * np.arange(int((t_end - T0) / UI))
    ck_lv = (np.arange(ck_times.size) % 2 == 0).astype(int)
    ckp = pwl(ck_times, ck_lv * vdd, EDGE, t_end)
    ckn = pwl(ck_times, (1 - ck_lv) * vdd, EDGE, t_end)
    return "\n".join([
        "* --- far die (bench): ideal PRBS7 source through 50 ohm, 200 fF pad",
        wrap(f"Vfar fsrc 0 {src}"),
        "Rfar fsrc farpad 50",
        "Cfar farpad 0 200f",
        "Xch farpad pad 0 channel",
        "* the far checker's copy of its own source into 50 ohm and 200 fF (terminated in 50 ohm to mid-rail)",
        wrap(f"Vfcp fcsrc 0 {src}"),
        "Rfcp fcsrc farcopy 50",
        "Cfcp farcopy 0 200f",
        "Rfct farcopy vmid 50",
        "Vmid vmid 0 {vdd/2}",
        "* the forwarded clock: 1.2 GHz, edges aligned with the data, through 50 ohm and 200 fF, matched pair",
        wrap(f"Vckp fckps 0 {ckp}"),
        wrap(f"Vckn fckns 0 {ckn}"),
        "Rckp fckps fckp 50",
        "Rckn fckns fckn 50",
        "Cckp fckp 0 200f",
        "Cckn fckn 0 200f",
        "Xchc fckp fckn ckpad_p ckpad_n 0 channel_ck",
    ])


def tx_bench(vdd, t_end, tx_phase):
    """The near TX's bench inputs: four 600 MHz phases, 300 MHz clocks and the 8-bit words.

    ck_k rises at tx_phase + k*UI (+ 4 UI periods); ck300 rises with every other
    rising ck0 (tx_lat8to4's stated relation); d0..d7 change 100 ps after rising
    ck300 through a 200 ohm source (the RTL's flop and wire), 50 ps edges.
    """
    lines = ["* --- near TX bench inputs (bench clocks are not counted in the energy)"]
    per = 4 * UI
    for k, name in enumerate(("ck0", "ck90", "ck180", "ck270")):
        td = (tx_phase + k * UI) % per
        lines.append(f"V{name} {name}s 0 PULSE(0 {vdd} {td:.5e} 30p 30p {2 * UI - 30e-12:.5e} {per:.5e})")
        lines.append(f"R{name} {name}s {name} 50")
    td300 = tx_phase % (8 * UI)
    lines.append(f"Vck300 ck300s 0 PULSE(0 {vdd} {td300:.5e} 30p 30p {4 * UI - 30e-12:.5e} {8 * UI:.5e})")
    lines.append(f"Vck300b ck300bs 0 PULSE({vdd} 0 {td300:.5e} 30p 30p {4 * UI - 30e-12:.5e} {8 * UI:.5e})")
    lines += ["Rck300 ck300s ck300 50", "Rck300b ck300bs ck300b 50"]
    nw = int((t_end - td300) / (8 * UI)) + 2
    nb = near_bits(8 * nw)
    starts = td300 + 100e-12 + 8 * UI * np.arange(nw)      # word w presented after the w-th rising ck300
    for k in range(8):
        lv = nb[k::8][:nw] * vdd
        lines.append(wrap(f"Vd{k} d{k}s 0 {pwl(starts - 8 * UI, lv, 50e-12, t_end)}"))
        lines.append(f"Rd{k} d{k}s d{k} 200")
    return "\n".join(lines), nb, starts


def run_and_write(tstep, t_end, probes, data):
    """The deck's end: the transient, then the probes written as one table for read_wrdata."""
    return "\n".join([
        f".tran {tstep:.3e} {t_end:.5e} 0 {tstep:.3e}",
        ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=8", "run",
        f"wrdata {data} " + " ".join(probes), ".endc", ".end"])


def transistor_deck(codes, vdd, t_end, tstep):
    tx_phase = float(codes["tx_phase_ps"]) * 1e-12
    tx, nb, starts = tx_bench(vdd, t_end, tx_phase)
    pu, pd, trim = bits_of(codes["pu"], 6), bits_of(codes["pd"], 6), bits_of(codes["trim"], 5)
    refs = [bits_of(c, 6) for c in codes["ref"]]
    dly = int(codes["delay"])
    therm = [1 if i < dly else 0 for i in range(15)]
    tie = lambda b: "vdd_ip" if b else "0"  # noqa: E731
    code_nets = [tie(b) for b in pu + pd + trim] + [tie(b) for r in refs for b in r] + [tie(b) for b in therm]
    ip = ("Xip pad ckpad_p ckpad_n d0 d1 d2 d3 d4 d5 d6 d7 ck300 ck300b ck0 ck90 ck180 ck270 "
          + " ".join(code_nets) + " q0 q1 q2 q3 q4 q5 q6 q7 rck300 rck150 vdd_ip 0 lane_end")
    probes = ["v(pad)", "v(xip.padc)", "v(xip.rep)", "v(xip.sum)", "v(farpad)", "v(farcopy)",
              "v(xip.sck0)", "v(xip.sck1)", "v(xip.sck2)", "v(xip.sck3)", "v(rck300)"] + \
             [f"v(q{k})" for k in range(8)] + ["i(vip)"]
    deck = "\n".join([
        "lean-duplex lane: one end on transistors, far die bench, 40 mm channel, PRBS7 both ways",
        ".include header.spice",
        ".include cells.spice",
        f".include {ROOT / 'circuits' / 'top' / 'lane_end.sp'}",
        "Vip vdd_ip 0 {vdd}",
        far_bench(vdd, t_end),
        tx,
        "* --- the IP, codes tied to its supply (nominal codes, see codes/nominal.toml)",
        wrap(ip),
        "* RX word loads: the RTL's flop inputs and wire",
        *[f"Cq{k} q{k} 0 5f" for k in range(8)],
        ".option klu   $ sparse solver: about 1.6x faster on the whole lane (no .noise, no HBT here)",
        run_and_write(tstep, t_end, probes, "lane.dat"),
    ])
    return deck, nb, probes


def behavioural_deck(codes, vdd, t_end, tstep):
    """The behavioural lane: ideal TX and replica, real pad, hybrid and channel, ideal RX sampling."""
    tx_phase = float(codes["tx_phase_ps"]) * 1e-12
    n = int((t_end - tx_phase) / UI) + 2
    nb = near_bits(n)
    src = pwl(tx_phase + UI * np.arange(n), nb * vdd, EDGE, t_end)
    probes = ["v(pad)", "v(xip.padc)", "v(xip.rep)", "v(xip.sum)", "v(farpad)", "v(farcopy)", "v(fckp)", "i(vip)"]
    deck = "\n".join([
        "lean-duplex lane, behavioural near end",
        ".include header.spice",
        ".include cells.spice",
        f".include {ROOT / 'benches' / 'behav' / 'lane_end_behav.sp'}",
        "Vip vdd_ip 0 {vdd}",
        far_bench(vdd, t_end),
        wrap(f"Vtxs txs 0 {src}"),
        "Xip pad txs vdd_ip 0 lane_end_behav",
        run_and_write(tstep, t_end, probes, "lane.dat"),
    ])
    return deck, nb, probes


def aperture_deck(vdd, steps, t_clk=1.0e-9):
    """Slicers on the real clock buffer, each seeing its input step up 80 mV at its own time.

    A step before the slicer's effective sampling instant is decided 1, after
    it 0.  Bench: the clock through 50 ohm with 30 ps edges, each input from a
    50 ohm source with a 10 ps step, each reference through 2.5 kohm with 0.5 pF.
    """
    vref = 0.6 * vdd
    lo, hi = vref - 0.04, vref + 0.04
    lines = ["lean-duplex: slicer sampling instant by step scan", ".include header.spice", ".include cells.spice",
             "Vap vdd_ap 0 {vdd}",
             f"Vck cks 0 PULSE(0 {vdd} {t_clk:.5e} 30p 30p {2 * UI - 30e-12:.5e} {4 * UI:.5e})",
             "Rck cks ckin 50"]
    probes = []
    for i, ts in enumerate(steps):
        lines += [f"Xb{i} ckin sck{i} vdd_ap 0 ckbuf",
                  f"Vin{i} in{i}s 0 PWL(0 {lo:.4f} {ts:.5e} {lo:.4f} {ts + 10e-12:.5e} {hi:.4f})",
                  f"Rin{i} in{i}s in{i} 50",
                  f"Vrf{i} rf{i}s 0 {vref:.4f}", f"Rrf{i} rf{i}s rf{i} 2.5k", f"Crf{i} rf{i} 0 0.5p",
                  f"Xs{i} in{i} rf{i} sck{i} q{i} qb{i} vdd_ap 0 slicer_sa",
                  f"Cq{i} q{i} 0 5f", f"Cqb{i} qb{i} 0 5f"]
        probes += [f"v(sck{i})", f"v(q{i})"]
    lines += [".tran 2e-12 2.5e-9", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=8", "run",
              "wrdata ap.dat " + " ".join(probes), ".endc", ".end"]
    return "\n".join(lines)


def aperture(work, header, netlist, vdd):
    """The slicer's effective sampling instant after its clock's 50% crossing (s), coarse then fine scan."""
    t_clk = 1.0e-9
    steps = t_clk + np.arange(0, 850e-12, 50e-12)
    for rnd in range(2):
        sub = spice.prepare(work / f"aperture{rnd}", header, netlist)
        spice.run(aperture_deck(vdd, steps, t_clk), sub, name="aperture")
        w = spice.read_wrdata(sub / "ap.dat")
        t = wave(w, "time")
        bits, cross = [], []
        for i in range(len(steps)):
            x = M.crossings(t, wave(w, f"v(sck{i})"), vdd / 2, True)
            if x.size != 1:
                raise M.MeasureError(f"aperture: slicer clock {i} rose {x.size} times")
            cross.append(x[0])
            bits.append(int(M.sample(t, wave(w, f"v(q{i})"), [2.45e-9])[0] > vdd / 2))
        inst = M.flip_instant(steps, bits)
        steps = inst + np.arange(-42e-12, 43e-12, 6e-12)
    return inst - float(np.mean(cross))


def find_tx_phase(work, header, netlist, codes, vdd, tau_a, tstep):
    """A short lane (to the end of the far end's parked-high segment) to put the own edges on the sampling instants."""
    tx_phase = float(codes["tx_phase_ps"]) * 1e-12
    t_end = T0 + (N_HI + 1) * UI
    sub = spice.prepare(work / "phase", header, netlist)
    deck, _, _ = transistor_deck(dict(codes, tx_phase_ps=tx_phase * 1e12), vdd, t_end, tstep)
    spice.run(deck, sub, name="lane")
    w = spice.read_wrdata(sub / "lane.dat")
    t = wave(w, "time")
    a, b = T0 + (N_HI - 14) * UI, t_end - UI
    ts = slicer_instants(w, vdd, tau_a, a, b)
    if ts.size < 8:
        raise M.MeasureError(f"lane: only {ts.size} slicer clock edges before {b * 1e9:.1f} ns in the phase run")
    off = own_edge_offset(t, wave(w, "v(xip.padc)"), ts, a, b)
    return tx_phase - off


def wave(w, name):
    key = name.lower()
    if key not in w:
        raise M.MeasureError(f"lane: the waveform {name} was not written")
    return w[key]


def slicer_instants(w, vdd, tau_a, t_from, t_to):
    """The RX sampling instants: each slicer clock's rising 50% crossing plus the slicer's own delay tau_a."""
    t = wave(w, "time")
    ts = np.sort(np.concatenate([M.crossings(t, wave(w, f"v(xip.sck{k})"), vdd / 2, True) for k in range(4)]))
    return ts[(ts > t_from) & (ts < t_to)] + tau_a


def own_edge_offset(t, pad, ts, a, b):
    """Mean phase of the near TX's own edges (pad crossings in [a, b], far parked) less that of the instants ts.

    The own edge reaches the summing node SUM_RC_DELAY after the pad.  Returns
    seconds in (-UI/2, UI/2]; raises MeasureError when the pad does not toggle.
    """
    sel = (t >= a) & (t <= b)
    if sel.sum() < 10:
        raise M.MeasureError("lane: no pad samples in the parked window")
    lvl = 0.5 * (pad[sel].max() + pad[sel].min())
    xs = np.concatenate([M.crossings(t[sel], pad[sel], lvl, True), M.crossings(t[sel], pad[sel], lvl, False)])
    if xs.size < 4:
        raise M.MeasureError("lane: the near TX does not toggle at the pad")
    own = np.angle(np.mean(np.exp(2j * np.pi * ((xs + SUM_RC_DELAY) % UI) / UI)))
    smp = np.angle(np.mean(np.exp(2j * np.pi * (ts % UI) / UI)))
    off = (own - smp + np.pi) % (2 * np.pi) - np.pi
    return off / (2 * np.pi) * UI


def measure_lane(w, vdd, nb, behavioural, tau_a=0.0):
    t = wave(w, "time")
    v_sum = wave(w, "v(xip.sum)")
    fb = far_bits()
    figs = {}
    t_end = t[-1]

    # Sampling instants: rising slicer clocks (transistors), or the ideal bench instants.
    if behavioural:
        t_a = T0 + (N_HI + N_LO + 4) * UI
        sel = t > t_a
        mid = 0.5 * (np.percentile(v_sum[sel], 5) + np.percentile(v_sum[sel], 95))
        ph = M.eye_centre_phase(t, v_sum, mid, UI, t_a, t_end)
        ts = np.arange(ph, t_end - UI, UI)
        ts = ts[ts > 4e-9]
    else:
        ts = slicer_instants(w, vdd, tau_a, 4e-9, t_end - UI - tau_a)
        if ts.size < 100:
            raise M.MeasureError(f"lane: only {ts.size} slicer clock edges: the RX clock path does not run")
        steady = ts[ts > T0 + (N_HI + N_LO) * UI]
        gaps = np.diff(steady)
        figs["phase_spacing_spread_ps"] = (gaps.max() - gaps.min()) * 1e12
    # Labels at sum: which far bit each instant sees.
    lab, lat = M.label_samples(ts, fb, T0, range(0, 16), t, v_sum)
    idx = np.floor((ts - T0) / UI).astype(int) - lat
    prbs = (idx >= N_HI + N_LO + 2) & (idx < len(fb))
    e = M.eye(t, v_sum, ts[prbs], lab[prbs])
    figs["eye_height_mv"] = e["height"] * 1e3
    figs["eye_width_ui"] = e["width_ui"]
    figs["eye_height_best_mv"] = e["best_height"] * 1e3
    figs["eye_level_mv"] = e["level"] * 1e3
    figs["sum_latency_ui"] = lat
    # Echo: far parked high, then low; the last settled part of each.
    hi = (idx >= N_HI - 14) & (idx < N_HI - 2)
    lo = (idx >= N_HI + 6) & (idx < N_HI + N_LO - 2)
    win = [(ts[hi].min(), ts[hi].max()), (ts[lo].min(), ts[lo].max())]
    worst, per = M.echo_residue(t, v_sum, ts, win)
    figs["echo_mv"] = worst * 1e3
    figs["echo_high_mv"] = per[0] * 1e3
    figs["echo_low_mv"] = per[1] * 1e3
    # Own edges against the sampling instants (worst TX phase): pad crossings while the far end is parked.
    figs["tx_edge_offset_ps"] = own_edge_offset(t, wave(w, "v(xip.padc)"), ts, *win[0]) * 1e12

    # Near checker: the RX word (transistors) or the ideal slice of sum (behavioural).
    mask = np.zeros(len(fb), bool)
    mask[N_HI + N_LO:] = True
    if behavioural:
        rx = (M.sample(t, v_sum, ts) > e["level"]).astype(int)
        n_err, n_bits, _ = M.align_and_count(rx, fb, mask, rx_skip=0, max_shift=len(fb))
    else:
        ck = M.crossings(t, wave(w, "v(rck300)"), vdd / 2, True)
        ck = ck[(ck > 4e-9) & (ck < t_end - 0.1e-9)]
        if ck.size < 10:
            raise M.MeasureError("lane: the RX 300 MHz clock does not run")
        words = np.stack([(M.sample(t, wave(w, f"v(q{k})"), ck) > vdd / 2).astype(int) for k in range(8)], axis=1)
        rx = words.reshape(-1)
        n_err, n_bits, _ = M.align_and_count(rx, fb, mask, rx_skip=8, max_shift=len(fb))
    figs["near_errors"], figs["near_bits"] = n_err, n_bits

    # Far checker: far pad less the bench's own contribution, sampled at the centre of the near data's eye.
    d = M.subtract_own(wave(w, "v(farpad)"), wave(w, "v(farcopy)"))
    t_from = 8e-9
    ph = M.eye_centre_phase(t, d, 0.0, UI, t_from, t_end)
    first = t_from + ((ph - t_from) % UI)
    n = int((t_end - 0.2e-9 - first) / UI)
    rx_far = M.slice_uniform(t, d, 0.0, first, n)
    f_err, f_bits, _ = M.align_and_count(rx_far, nb, np.ones(len(nb), bool), rx_skip=0, max_shift=len(nb))
    figs["far_errors"], figs["far_bits"] = f_err, f_bits

    figs["errors"] = n_err + f_err
    figs["bits"] = M.fewer_bits(n_bits, f_bits)

    # Energy: the IP's own supply during the PRBS segment, over 4.8 Gb/s.
    t_a = T0 + (N_HI + N_LO + 4) * UI
    epb = M.energy_per_bit(t, wave(w, "i(vip)"), vdd, t_a, t_end - 0.1e-9)
    figs["energy_pj_per_bit"] = epb * 1e12
    figs["power_mw"] = epb * M.BITRATE_ONE_END * 1e3
    aux = dict(t=t, v_sum=v_sum, ts=ts[prbs], lab=lab[prbs], eye=e)
    return figs, aux


def plot_eye(aux, path, title):
    """The eye at the summing node around the RX sampling instants (PRBS segment)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    t, v = aux["t"], aux["v_sum"]
    offs = np.linspace(-UI, UI, 241)
    fig, ax = plt.subplots(figsize=(5, 3.4), dpi=90)
    for ts, lb in zip(aux["ts"], aux["lab"]):
        g = ts + offs
        if g[0] < t[0] or g[-1] > t[-1]:
            continue
        ax.plot(offs / UI, np.interp(g, t, v) * 1e3, color="tab:blue" if lb else "tab:red", lw=0.4, alpha=0.5)
    e = aux["eye"]
    ax.axvline(0, color="k", lw=0.6, ls="--")
    ax.axhline(e["level"] * 1e3, color="gray", lw=0.6, ls=":")
    ax.set_xlabel("time from the RX sampling instant (UI)")
    ax.set_ylabel("v(sum) (mV)")
    ax.set_title(f"{title}\nheight {e['height'] * 1e3:.0f} mV at the sampling instant, width {e['width_ui']:.2f} UI",
                 fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt_1v20_25c"))
    ap.add_argument("--behavioural", action="store_true")
    ap.add_argument("--tstep", type=float, default=20e-12, help="largest time step, s")
    ap.add_argument("--workdir", default=None, help="run folder (default build/lane/CORNER)")
    ap.add_argument("--plot", default=None, help="write the eye at the summing node to this PNG")
    ap.add_argument("--bits", type=int, default=None, help="PRBS bits at the far end (default 140)")
    a = ap.parse_args()
    global N_PRBS
    if a.bits:
        N_PRBS = a.bits
    codes, code_key = load_codes(a.corner)
    if os.environ.get("SIGNOFF_HEADER") and os.environ.get("SIGNOFF_NETLIST"):
        work = Path(os.environ.get("SIGNOFF_DIR", "."))
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        vdd = float(os.environ.get("SIGNOFF_VDD", spice.CORNERS[a.corner]["vdd"]))
    else:
        work = Path(a.workdir) if a.workdir else ROOT / "build" / "lane" / ("behavioural" if a.behavioural else a.corner)
        header, netlist = spice.corner_header(a.corner), spice.cells_netlist()
        vdd = spice.CORNERS[a.corner]["vdd"]
    spice.prepare(work, header, netlist)
    t_end = T0 + (N_HI + N_LO + N_PRBS + N_TAIL) * UI
    build = behavioural_deck if a.behavioural else transistor_deck
    c0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    tau_a = 0.0
    try:
        if not a.behavioural:
            # The slicer's own sampling delay at this corner, then the worst TX phase, then the lane.
            tau_a = aperture(work, header, netlist, vdd)
            codes = dict(codes, tx_phase_ps=find_tx_phase(work, header, netlist, codes, vdd, tau_a, a.tstep) * 1e12)
        deck, nb, _ = build(codes, vdd, t_end, a.tstep)
        c1 = resource.getrusage(resource.RUSAGE_CHILDREN)
        spice.run(deck, work, name="lane", timeout=3 * 3600)
        c2 = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (c2.ru_utime + c2.ru_stime) - (c1.ru_utime + c1.ru_stime)     # ngspice's own CPU seconds, the lane
        cpu_pre = (c1.ru_utime + c1.ru_stime) - (c0.ru_utime + c0.ru_stime)
        w = spice.read_wrdata(work / "lane.dat")
        figs, aux = measure_lane(w, vdd, nb, a.behavioural, tau_a)
    except (spice.SimError, M.MeasureError) as err:
        print(f"lane: {err}", file=sys.stderr)
        sys.exit(1)
    print(f"* lane at {a.corner}, {'behavioural' if a.behavioural else 'transistors (schematic)'}, "
          f"codes from codes/nominal.toml [{code_key}]")
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    print(f"slicer_delay_ps = {tau_a * 1e12:.6g}")
    print(f"tx_phase_ps = {float(codes['tx_phase_ps']):.6g}")
    # The eye is drawn into the run folder every time (and where --plot says).
    for path in filter(None, [work / "eye_sum.png", a.plot]):
        plot_eye(aux, path, f"lane eye at sum, {'behavioural' if a.behavioural else 'schematic'}, {a.corner}, "
                 f"benches/lane.py, {figs['bits']:.0f} bits")
    sim_bits = (t_end - T0) / UI
    print(f"simulated_bits = {sim_bits:.0f}")
    print(f"cpu_s_per_bit = {cpu / sim_bits:.4g}")
    print(f"cpu_s_before_lane = {cpu_pre:.4g}")


if __name__ == "__main__":
    main()
