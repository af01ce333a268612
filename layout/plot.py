# ==============================================================================
# plot.py  layout plot: one GDS to one PNG
# ==============================================================================
# Run with $PYTHON_EXE (klayout module):
#   $PYTHON_EXE layout/plot.py build/gds/mux4_ea.gds doc/plots/layout_mux4_ea.png
#   $PYTHON_EXE layout/plot.py IN.gds OUT.png --by "routed by ..." --width 700 --hide 189/0
# Draws the GDS's top cell, all hierarchy levels, with the kit's layer colours
# (sg13g2.lyp) and a title line above the cell.  Prints the cell's size in um
# and a caption line to stdout.  Exits non-zero with a one-line message if the
# GDS or the layer properties are missing or unreadable, or the top cell is empty.
import argparse
import os
import sys

try:
    import klayout.db as db
    import klayout.lay as lay
except ImportError as e:
    sys.exit(f"plot.py: klayout module not available ({e}); run with $PYTHON_EXE")

LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# ------------------------------------------------------------------------------
# image
# ------------------------------------------------------------------------------
WIDTH = 1200            # px; height follows the cell's aspect ratio
MAX_HEIGHT = 2400       # px; a taller cell is scaled down to this height
MARGIN = 0.04           # fraction of the cell's larger side added on each side
TITLE_LAYER = (255, 0)  # layer made here for the title text only, not a kit layer

# ------------------------------------------------------------------------------
# layers hidden (clutter); every other layer in sg13g2.lyp stays as the kit sets it
# ------------------------------------------------------------------------------
HIDE = {
    (63, 0):  "TEXT.drawing",
    (51, 0):  "HeatTrans.drawing",
    (52, 0):  "HeatRes.drawing",
    (32, 0):  "nBuLay.drawing",
    (40, 0):  "Substrate.drawing",
    (111, 0): "EXTBlock.drawing",
}


def fail(msg):
    print(f"plot.py: {msg}", file=sys.stderr)
    sys.exit(1)


def layer_pair(text):
    layer, _, datatype = text.partition("/")
    try:
        return int(layer), int(datatype or 0)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a layer/datatype: {text!r}") from None


def main(argv):
    ap = argparse.ArgumentParser(prog="plot.py", description="one GDS's top cell to one PNG")
    ap.add_argument("gds")
    ap.add_argument("png")
    ap.add_argument("--by", default="drawn by layout/mux4_predrv.py, no extraction", help="the title's last words")
    ap.add_argument("--width", type=int, default=WIDTH, help="image width, px")
    ap.add_argument("--hide", type=layer_pair, nargs="*", default=[], help="more layers hidden, L/D")
    a = ap.parse_args(argv[1:])
    gds, png = a.gds, a.png
    hide = set(HIDE) | set(a.hide)
    if not os.path.isfile(gds):
        fail(f"GDS not found: {gds}")
    if not os.path.isfile(LYP):
        fail(f"layer properties not found: {LYP}")

    # -- read the GDS and find its one top cell with shapes
    layout = db.Layout()
    try:
        layout.read(gds)
    except Exception as e:
        fail(f"cannot read {gds}: {str(e).splitlines()[0]}")
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{gds}: expected one top cell, found {len(tops)}")
    top = tops[0]
    shown = [li for li in layout.layer_indexes()
             if (layout.get_info(li).layer, layout.get_info(li).datatype) not in hide]
    if top.bbox().empty() or all(top.begin_shapes_rec(li).at_end() for li in shown):
        fail(f"{gds}: top cell {top.name} has no shapes on the layers drawn")
    box = top.dbbox()
    w_um, h_um = box.width(), box.height()
    print(f"{top.name}: {w_um:.3f} x {h_um:.3f} um (bbox {box})")

    # -- title text on its own layer, just above the cell's top left corner
    title = f"{top.name}  {w_um:.2f} x {h_um:.2f} um  {a.by}"
    if layout.find_layer(*TITLE_LAYER) is not None:
        fail(f"{gds}: layer {TITLE_LAYER[0]}/{TITLE_LAYER[1]} already used, cannot place the title")
    tli = layout.layer(db.LayerInfo(*TITLE_LAYER, "title"))
    top.shapes(tli).insert(db.DText(title, db.DTrans(box.left, box.top + 0.01 * max(w_um, h_um))))
    print(f"caption: {title}")

    # -- view: kit layer colours, clutter hidden, all levels, title layer in black
    # (texts are drawn in the view's default pixel font, a fixed size in the image)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    cv = view.create_layout(True)
    view.cellview(cv).layout().assign(layout)
    view.cellview(cv).set_cell_name(top.name)
    if not view.load_layer_props(LYP):
        fail(f"cannot load layer properties: {LYP}")
    for lp in view.each_layer():
        if (lp.source_layer, lp.source_datatype) in hide:
            lp.visible = False
    tp = lay.LayerProperties()
    tp.source = f"{TITLE_LAYER[0]}/{TITLE_LAYER[1]}@1"
    tp.name = "title"
    tp.frame_color = tp.fill_color = 0x000000
    tp.width = 2
    view.insert_layer(view.end_layers(), tp)
    view.max_hier()
    view.zoom_fit()

    # -- image size: the cell's box (now with the title's anchor point) plus MARGIN;
    #    width fixed, height by aspect
    full = top.dbbox()
    pad = MARGIN * max(full.width(), full.height())
    full = full.enlarged(pad, pad)
    wpx = a.width
    hpx = round(a.width * full.height() / full.width())
    if hpx > MAX_HEIGHT:
        wpx, hpx = round(MAX_HEIGHT * full.width() / full.height()), MAX_HEIGHT
    os.makedirs(os.path.dirname(os.path.abspath(png)), exist_ok=True)
    view.save_image_with_options(png, wpx, hpx, 0, 0, 0, full, False)
    if not os.path.isfile(png) or os.path.getsize(png) == 0:
        fail(f"no image written: {png}")
    print(f"wrote {png}: {wpx} x {hpx} px, {os.path.getsize(png)} bytes")


if __name__ == "__main__":
    main(sys.argv)
