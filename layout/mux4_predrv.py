# ==============================================================================
# mux4_predrv.py  layout: mux4_ea and predrv, hand-placed rows and tracks
# ==============================================================================
# Run with $PYTHON_EXE (klayout module):  $PYTHON_EXE layout/mux4_predrv.py [OUTDIR]
# Writes OUTDIR/mux4_ea.gds and OUTDIR/predrv.gds (default build/gds).
#
# Each cell is one or more slices, stacked top to bottom:
#   vdd rail (M1, n-taps)  PMOS row  channel (M3 tracks)  NMOS row  vss rail (M1, p-taps)
# A device's gate and drain bars face the channel, its source bar the rail.  A
# PMOS terminal drops to its net's track on M2, an NMOS terminal rises on M4.
# Row order, track order and the columns of the trunks are hand-planned below;
# sizes and nets come from the cell's schematic, so the two are one design.
import os
import re
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KLAYOUT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KLAYOUT, "python"), os.path.join(KLAYOUT, "python", "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the kit's PCell library SG13_dev)

# ------------------------------------------------------------------------------
# layers (GDS layer, datatype) and rules used, nm
# ------------------------------------------------------------------------------
L = {"activ": (1, 0), "psd": (14, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
     "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0), "m4": (50, 0)}
PIN = {"m1": 8, "m2": 10, "m3": 30, "m4": 50}

VIA      = 190     # V1..V3 cut
BAR      = 300     # M1 bar height (cut + 55 each side)
GAP1     = 180     # M1 space; also poly extension past active
PITCH    = 460     # stub pitch in a slot (250 wide pads + 210 space)
PAD_W    = 250     # M2/M3 pad on an NMOS via stack
PAD_H    = 600     # M2/M3 pad length (min area 0.144 um2)
STUB_W   = 200     # M2/M4 stub width
TRK_W    = 200     # M3 track width
TRK_P    = 460     # track pitch
SLOT_GAP = 300     # between device slots
RAIL_H   = 1300    # M1 rail over the 1 um taps
TAP_STEP = 8000    # a tap every 8 um of rail
TRUNK_W  = 400     # M4 trunks between slices

# ------------------------------------------------------------------------------
# schematic: devices of one subcircuit
# ------------------------------------------------------------------------------
def read_devices(cell):
    """{name: (model, {term: net}, {param: value})} from circuits/CELL.sp."""
    text = open(os.path.join(ROOT, "circuits", cell + ".sp")).read()
    body = re.search(r"^\.subckt\s+%s\b.*?$(.*?)^\.ends" % cell, text, re.S | re.M | re.I).group(1)
    devs = {}
    for line in body.splitlines():
        line = line.split("$")[0].strip()
        if not line or line[0] != "X":
            continue
        f = line.split()
        pars = dict(p.split("=") for p in f if "=" in p)
        nodes = [x for x in f[1:] if "=" not in x]
        if nodes[-1] == "rppd":
            devs[f[0]] = ("rppd", {"a": nodes[0], "b": nodes[1]}, pars)
        else:
            d, g, s, b, model = nodes
            devs[f[0]] = (model, {"d": d, "g": g, "s": s, "b": b}, pars)
    return devs

def um(v):
    return float(v.rstrip("u")) * 1000.0


# ------------------------------------------------------------------------------
# drawing
# ------------------------------------------------------------------------------
class Cell:
    def __init__(self, layout, name):
        self.ly = layout
        self.cell = layout.create_cell(name)
        self.lib = db.Library.library_by_name("SG13_dev")

    def box(self, layer, x0, y0, x1, y1):
        li = self.ly.layer(*L[layer])
        self.cell.shapes(li).insert(db.Box(int(min(x0, x1)), int(min(y0, y1)), int(max(x0, x1)), int(max(y0, y1))))

    def via(self, layer, x, y):
        self.box(layer, x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)

    def pcell(self, name, params, trans):
        c = self.ly.create_cell(name, "SG13_dev", params)
        self.cell.insert(db.CellInstArray(c.cell_index(), trans))
        return c

    def label(self, metal, net, x, y):
        li = self.ly.layer(PIN[metal], 25)
        self.cell.shapes(li).insert(db.Text(net, db.Trans(db.Point(int(x), int(y)))))
        lp = self.ly.layer(PIN[metal], 2)
        self.cell.shapes(lp).insert(db.Box(int(x) - 100, int(y) - 100, int(x) + 100, int(y) + 100))


def fingers(w, ng, m):
    """The schematic's own fingers: ng*m of w/ng each (nm).  The kit draws a finger under
    0.3 um only on a 10 nm step, and every finger on its 5 nm grid."""
    wf = um(w) / ng
    step = 10 if wf < 300 else 5
    if abs(wf / step - round(wf / step)) > 1e-6:
        raise ValueError("finger width %.2f nm is off the kit's %d nm step" % (wf, step))
    return ng * m, int(round(wf))


# ------------------------------------------------------------------------------
# a device in its slot, drawn with the channel below (the NMOS row is mirrored)
# ------------------------------------------------------------------------------
SUPPLY = ("vdd", "vss")

class Device:
    def __init__(self, name, dev):
        self.name = name
        self.model, self.nets, self.pars = dev
        self.is_res = self.model == "rppd"
        if self.is_res:
            self.stubs = ["a", "b"]
            self.w = int(um(self.pars["l"])) + 1240
        else:
            self.nf, self.wf = fingers(self.pars["w"], int(self.pars.get("ng", 1)), int(self.pars.get("m", 1)))
            if self.nets["d"] in SUPPLY and self.nets["s"] not in SUPPLY:
                self.nets["d"], self.nets["s"] = self.nets["s"], self.nets["d"]
            self.stubs = ["g", "d"] + ([] if self.nets["s"] in SUPPLY else ["s"])
            self.w = 340 + self.nf * 510 + (160 if self.nf else 0)
        self.w = -(-self.w // 10) * 10
        self.slot = max(self.w, len(self.stubs) * PITCH)


def draw_device(c, dv, x0, base, flip, rail_y):
    """Draw dv in the slot at x0; base is the row's active edge on the far side of
    the channel side (y of active bottom in the unmirrored frame).  Returns
    {terminal: (x, y_of_bar_via)} in cell coordinates."""
    sgn = -1 if flip else 1
    Y = lambda y: base + sgn * y               # local y (up = away from the channel) to cell y
    xs = x0 + (dv.slot - dv.w) // 2           # device origin
    stub_x = [int(x0 + dv.slot // 2 + (i - (len(dv.stubs) - 1) / 2.0) * PITCH) for i in range(len(dv.stubs))]
    sx = dict(zip(dv.stubs, stub_x))
    taps = {}
    if dv.is_res:
        # rppd turned a quarter: body along x, its two contact bars (M1) upright at the ends
        w, l = um(dv.pars["w"]), um(dv.pars["l"])
        tr = db.Trans(db.Trans.R90, db.Vector(int(xs + l + 620), int(base - w if flip else base)))
        pc = c.pcell("rppd", {"w": dv.pars["w"], "l": dv.pars["l"], "b": "0"}, tr)
        bars = sorted([p.bbox() for p in db.Region(pc.begin_shapes_rec(c.ly.layer(*L["m1"])))
                       .merged().transformed(tr).each()], key=lambda b: b.left)
        for term, bb in (("b", bars[0]), ("a", bars[-1])):
            xv = (bb.left + bb.right) // 2
            yv = bb.bottom + 250 if not flip else bb.top - 250
            taps[term] = (xv, yv)
            sx[term] = xv
        return taps, sx
    kind = "pmos" if "pmos" in dv.model else "nmos"
    wt = dv.nf * dv.wf
    tr = db.Trans(db.Trans.M0 if flip else db.Trans.R0, db.Vector(int(xs), int(base)))
    pc = c.pcell(kind, {"w": "%gu" % (wt / 1000.0), "l": dv.pars.get("l", "0.13u"), "ng": str(dv.nf)}, tr)
    m1 = sorted([p.bbox() for p in db.Region(pc.begin_shapes_rec(c.ly.layer(*L["m1"]))).merged().each()],
                key=lambda b: b.left)
    poly = sorted([p.bbox() for p in db.Region(pc.begin_shapes_rec(c.ly.layer(*L["poly"]))).merged().each()],
                  key=lambda b: b.left)
    act = db.Region(pc.begin_shapes_rec(c.ly.layer(*L["activ"]))).bbox()
    yb = min(act.bottom, min(b.bottom for b in m1))
    yt = max(act.top, max(b.top for b in m1))
    # stripes: even index = source, odd = drain
    src = [b for i, b in enumerate(m1) if i % 2 == 0]
    drn = [b for i, b in enumerate(m1) if i % 2 == 1]
    # drain bar (channel side) and gate bar beyond it
    yd0, yd1 = yb - GAP1 - BAR, yb - GAP1
    yg0, yg1 = yd0 - GAP1 - BAR, yd0 - GAP1
    for b in drn:
        c.box("m1", xs + b.left, Y(yd0), xs + b.right, Y(b.bottom))
    xd = [xs + b.left for b in drn] + [xs + b.right for b in drn] + [sx["d"] - 145, sx["d"] + 145]
    c.box("m1", min(xd), Y(yd0), max(xd), Y(yd1))
    taps["d"] = (sx["d"], Y((yd0 + yd1) // 2))
    for p in poly:
        c.box("poly", xs + p.left, Y(yg0), xs + p.right, Y(p.bottom + 10))
        xc = xs + (p.left + p.right) // 2
        c.box("cont", xc - 80, Y(yg0 + 70), xc + 80, Y(yg0 + 230))
    xg = [xs + p.left - 85 for p in poly] + [xs + p.right + 85 for p in poly]
    c.box("poly", min(xg), Y(yg0), max(xg), Y(yg1))
    xg1 = [xs + (p.left + p.right) // 2 - 130 for p in poly] + [xs + (p.left + p.right) // 2 + 130 for p in poly]
    xg1 += [sx["g"] - 145, sx["g"] + 145]
    c.box("m1", min(xg1), Y(yg0), max(xg1), Y(yg1))
    taps["g"] = (sx["g"], Y((yg0 + yg1) // 2))
    # source: to the rail, or a bar on the far side
    if dv.nets["s"] in SUPPLY:
        for b in src:
            c.box("m1", xs + b.left, Y(b.top), xs + b.right, rail_y)
    else:
        ys0, ys1 = yt + GAP1, yt + GAP1 + BAR
        for b in src:
            c.box("m1", xs + b.left, Y(b.top), xs + b.right, Y(ys1))
        xsb = [xs + b.left for b in src] + [xs + b.right for b in src] + [sx["s"] - 145, sx["s"] + 145]
        c.box("m1", min(xsb), Y(ys0), max(xsb), Y(ys1))
        taps["s"] = (sx["s"], Y((ys0 + ys1) // 2))
    return taps, sx


# ------------------------------------------------------------------------------
# a slice: two rows and their channel
# ------------------------------------------------------------------------------
def draw_slice(c, devs, prow, nrow, tracks, top, x_start, ports, trunks, matched=()):
    """One slice with its vdd rail's top at y=top.  prow and nrow are columns:
    a device name, None (empty) or 'TIE' (the row's rail down to its supply track)."""
    D = {n: devs[n] for n in prow + nrow if n and n != "TIE"}
    ph = max(D[n].wf for n in prow if n in D and not D[n].is_res)
    nh = max([D[n].wf for n in nrow if n in D and not D[n].is_res] +
             [um(D[n].pars["w"]) + 400 for n in nrow if n in D and D[n].is_res])
    # y plan, top down
    vdd_top = top
    vdd_bot = top - RAIL_H
    p_act_top = vdd_bot - GAP1 - BAR - GAP1 - 400         # room for source bars
    p_base = p_act_top - ph                               # active bottom of the PMOS row
    p_low = p_base - 2 * (GAP1 + BAR)                     # lowest bar of the PMOS row
    trk0 = p_low - 900 - TRK_W // 2                       # first track's centre
    track_y = {}                                          # a net may hold several rows (supply shields)
    for i, group in enumerate(tracks):
        for net in group.split():
            track_y.setdefault(net, []).append(trk0 - i * TRK_P)
    trk_last = trk0 - (len(tracks) - 1) * TRK_P
    n_high = trk_last - 900 - TRK_W // 2                  # highest bar of the NMOS row
    n_base = n_high - 2 * (GAP1 + BAR)                    # active top of the NMOS row (mirrored)
    n_act_bot = n_base - nh
    vss_top = n_act_bot - GAP1 - BAR - GAP1 - 400
    vss_bot = vss_top - RAIL_H

    stubs = []                                            # (x, y of the bar's via, net, 'p' or 'n')
    x = x_start
    for pn, nn in zip(prow, nrow):
        col = max([D[n].slot for n in (pn, nn) if n in D] + [PITCH + 40])
        for name, base, flip, rail, side in ((pn, p_base, False, vdd_bot, "p"), (nn, n_base, True, vss_top, "n")):
            if name == "TIE":
                xt = x + col // 2
                if side == "p":
                    stubs.append((xt, vdd_bot + 400, "vdd", "p"))
                else:
                    stubs.append((xt, vss_top - 400, "vss", "n"))
            elif name:
                taps, sx = draw_device(c, D[name], x + (col - D[name].slot) // 2, base, flip, rail)
                for t, (tx, ty) in taps.items():
                    stubs.append((tx, ty, D[name].nets[t], side))
        x += col + SLOT_GAP
    right = x
    # rails, taps, well
    c.box("m1", trunks["x0"], vdd_bot, right, vdd_top)
    c.box("m1", trunks["x0"], vss_bot, right, vss_top)
    for tx in range(trunks["x0"] + 600, right - 1200, TAP_STEP):
        c.pcell("ntap1", {"w": "1u", "l": "1u"}, db.Trans(db.Vector(tx, vdd_bot + 150)))
        c.pcell("ptap1", {"w": "1u", "l": "1u"}, db.Trans(db.Vector(tx, vss_bot + 150)))
    c.box("nwell", trunks["x0"] - 400, p_base - 400, right + 400, vdd_top + 400)
    c.box("psd", x_start - 300, p_base - 300, right, p_act_top + 300)     # one implant over the PMOS row
    # stubs and tracks
    # a matched net's stubs all run to the far edge of the group's rows (equal lengths)
    reach = {n: [y for m in g for y in track_y[m]] for g in matched for n in g}
    spans = {}
    for sx_, sy, net, side in stubs:
        rows = reach.get(net, track_y[net])
        if side == "p":
            c.via("v1", sx_, sy)
            c.box("m2", sx_ - STUB_W // 2, sy + 145, sx_ + STUB_W // 2, min(rows) - 145)
            for ty in track_y[net]:
                c.via("v2", sx_, ty)
        else:
            c.via("v1", sx_, sy)
            c.box("m2", sx_ - PAD_W // 2, sy - PAD_H // 2, sx_ + PAD_W // 2, sy + PAD_H // 2)
            c.via("v2", sx_, sy)
            c.box("m3", sx_ - PAD_W // 2, sy - PAD_H // 2, sx_ + PAD_W // 2, sy + PAD_H // 2)
            c.via("v3", sx_, sy)
            c.box("m4", sx_ - STUB_W // 2, sy - 145, sx_ + STUB_W // 2, max(rows) + 145)
            for ty in track_y[net]:
                c.via("v3", sx_, ty)
        lo, hi = spans.get(net, (sx_, sx_))
        spans[net] = (min(lo, sx_), max(hi, sx_))
    # trunks: nets that leave the slice vertically (M4 columns at the left)
    for net, xt in trunks.get("nets", {}).items():
        if net in ("vdd", "vss"):
            yr = (vdd_bot + vdd_top) // 2 if net == "vdd" else (vss_bot + vss_top) // 2
            for lay in ("v1", "v2", "v3"):
                c.via(lay, xt, yr)
            c.box("m2", xt - PAD_W // 2, yr - PAD_H // 2, xt + PAD_W // 2, yr + PAD_H // 2)
            c.box("m3", xt - PAD_W // 2, yr - PAD_H // 2, xt + PAD_W // 2, yr + PAD_H // 2)
        elif net in track_y:
            for ty in track_y[net]:
                c.via("v3", xt, ty)
            lo, hi = spans.get(net, (xt, xt))
            spans[net] = (min(lo, xt), max(hi, xt))
    for net, side in ports.items():
        lo, hi = spans[net]
        if side == "left":
            spans[net] = (trunks["x0"] - 600, hi)
        elif side == "right":
            spans[net] = (lo, right + 600)
    # length-matched groups: every net of a group spans the group's whole range
    for group in matched:
        lo = min(spans[n][0] for n in group)
        hi = max(spans[n][1] for n in group)
        for n in group:
            spans[n] = (lo, hi)
    # shared tracks must not overlap
    for group in tracks:
        nets = sorted(group.split(), key=lambda n: spans[n][0])
        for a, b in zip(nets, nets[1:]):
            assert spans[a][1] + 145 + 250 < spans[b][0] - 145, "track of %s and %s overlaps" % (a, b)
    for net, (lo, hi) in spans.items():
        if hi - lo < 500:
            lo, hi = (lo + hi) // 2 - 250, (lo + hi) // 2 + 250
        for ty in track_y[net]:
            c.box("m3", lo - 145, ty - TRK_W // 2, hi + 145, ty + TRK_W // 2)
        ty = track_y[net][0]
        if net in ports:
            xl = {"left": lo - 45, "right": hi + 45}.get(ports[net], (lo + hi) // 2)
            c.label("m3", net, xl, ty)
    return vss_bot, right, track_y, (vdd_bot, vdd_top, vss_bot, vss_top)


# ------------------------------------------------------------------------------
# mux4_ea: one slice.  Columns, PMOS over NMOS:
#   window gates 0..3 (NOR2 and NAND2 pairs) | branches 0..3 | buffer, splitter, outputs
# Branches in mirrored pairs so the window devices on x sit close; the window pulses
# are length-matched (each track spans the four's whole range); out and outb leave at the right.
# ------------------------------------------------------------------------------
def mux4_ea(ly):
    c = Cell(ly, "mux4_ea")
    devs = {n: Device(n, d) for n, d in read_devices("mux4_ea").items()}
    cols = [("TIE", "TIE")]
    for k in range(4):
        cols += [("XWN%da" % k, "XWN%dc" % k), ("XWN%db" % k, "XWN%dd" % k),
                 ("XWP%dc" % k, "XWP%da" % k), ("XWP%dd" % k, "XWP%db" % k)]
    br = lambda k: [("XA%d" % k, "XB%d" % k), ("XP%db" % k, "XN%db" % k), ("XP%da" % k, "XN%da" % k)]
    cols += br(0) + br(1)[::-1] + br(2) + br(3)[::-1]
    cols += [("XZp", "XZn"), ("XIAp", "XIAn"), ("XTGp", "XTGn"), ("TIE", "TIE"),
             ("XKAp", "XKAn"), ("XKBp", "XKBn"), ("XOp", "XOn"), ("XObp", "XObn")]
    # The clocks side by side between shields (neighbours a quarter period apart), then the window pulses
    # in two groups between supply shields (ties at both ends); in a group, neighbours are
    # two windows apart, so no two neighbours ever switch together.  Both sets are matched.
    tracks = ["mn0 mn1 mn2 mn3 outb", "vdd", "ck0 p0 p1 p2 p3", "ck90 d0 d1 d2 d3", "ck180 n0 n1 n2 n3", "ck270",
              "vss", "wp0 z", "wn2 a", "wn0 b", "wp2 out", "vdd", "wp1", "wn3", "wn1", "wp3", "vss",
              "x", "mp0 mp1 mp2 mp3"]
    ports = {"ck0": "left", "ck90": "left", "ck180": "left", "ck270": "left",
             "d0": "here", "d1": "here", "d2": "here", "d3": "here", "out": "right", "outb": "right"}
    prow, nrow = [p for p, n in cols], [n for p, n in cols]
    matched = (["wn0", "wn1", "wn2", "wn3", "wp0", "wp1", "wp2", "wp3"], ["ck0", "ck90", "ck180", "ck270"])
    bot, right, ty, rails = draw_slice(c, devs, prow, nrow, tracks, 0, 600, ports, {"x0": 0, "nets": {}}, matched)
    c.label("m1", "vdd", 300, (rails[0] + rails[1]) // 2)
    c.label("m1", "vss", 300, (rails[2] + rails[3]) // 2)
    return c


# ------------------------------------------------------------------------------
# predrv: four slices, legs side by side.  Leg k's columns, PMOS over NMOS:
#   code inverter | NOR2 (header, input) | NAND2 (input, keeper) | middle stages | final stages
# b, vdd and vss come down M4 trunks at the left; codes enter at the left edge.
# ------------------------------------------------------------------------------
def leg(k):
    cols = [("XCP%d" % k, "XCN%d" % k)] if k < 6 else [("TIE", "TIE")]
    cols += [("XHH%d" % k, "XHK%d" % k), ("XHP%d" % k, "XHN%d" % k), ("XGP%d" % k, "XGN%d" % k),
             ("XGK%d" % k, "XGF%d" % k), ("XWP%d" % k, "XWN%d" % k), ("XZP%d" % k, "XZN%d" % k),
             ("XEP%d" % k, "XEN%d" % k), ("XFP%d" % k, "XFN%d" % k)]
    return cols


def predrv(ly):
    c = Cell(ly, "predrv")
    devs = {n: Device(n, d) for n, d in read_devices("predrv").items()}
    X_VDD, X_VSS, X_B = 400, 1100, 1800                  # trunk columns (M4)
    trunks = {"x0": 0, "nets": {"vdd": X_VDD, "vss": X_VSS, "b": X_B}}
    local = ("yh", "x", "y", "xf", "z", "w", "gp", "gn")
    slices = [(["in"], [6]), ([], [5]), ([], [4, 3]), ([], [2, 1, 0])]
    top, y_top = 0, 0
    for inp, legs in slices:
        cols, tracks, ports = [], [], {}
        if inp:
            cols += [("XI0P", "XI0N"), ("XI1P", "XI1N")]
            tracks += ["in", "in0b"]
            ports["in"] = "left"
        for k in legs:
            cols += leg(k)
            if k < 6:
                tracks += ["pd%d" % k, "pu%d" % k]
                ports.update({"pd%d" % k: "left", "pu%d" % k: "left"})
            ports.update({"gp%d" % k: "here", "gn%d" % k: "here"})
        tracks += ["b"] + [" ".join(n + str(k) for k in legs) for n in local]
        tracks += [" ".join("pdb%d" % k for k in legs if k < 6)] if legs[-1] < 6 else ["vdd", "vss"]
        prow, nrow = [p for p, n in cols], [n for p, n in cols]
        bot, right, ty, rails = draw_slice(c, devs, prow, nrow, tracks, top, 2600, ports, trunks)
        top = bot - 1200
    for net, xt in (("vdd", X_VDD), ("vss", X_VSS), ("b", X_B)):
        c.box("m4", xt - TRUNK_W // 2, bot, xt + TRUNK_W // 2, y_top)
    c.label("m4", "vdd", X_VDD, y_top - 300)
    c.label("m4", "vss", X_VSS, y_top - 300)
    return c


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "gds")
    os.makedirs(out, exist_ok=True)
    for make in (mux4_ea, predrv):
        ly = db.Layout()
        ly.technology_name = "sg13g2"
        ly.dbu = 0.001
        c = make(ly)
        ly.write(os.path.join(out, c.cell.name + ".gds"))
        bb = c.cell.bbox()
        print("%s: %.2f x %.2f um" % (c.cell.name, bb.width() / 1000.0, bb.height() / 1000.0))


if __name__ == "__main__":
    main()
