import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
HIDDEN = {(40, 0), (51, 0), (63, 0)}  # markers that carry the PCells' own annotation text


def main(argv=None):
    parser = argparse.ArgumentParser(description="PNG of a drawn layout")
    parser.add_argument("--gds", default=os.path.join(ROOT, "build/layout/core.gds"))
    parser.add_argument("--top", default="core")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc/figures/core_layout.png"))
    parser.add_argument("--width", type=int, default=1200)
    args = parser.parse_args(argv)

    if not os.path.isfile(args.gds):
        sys.exit(f"plot.py: {args.gds}: no such file (make layout writes it)")
    if not os.path.isfile(LAYER_PROPERTIES):
        sys.exit(f"plot.py: {LAYER_PROPERTIES}: no such file")
    layout = db.Layout()
    layout.read(args.gds)
    if layout.cell(args.top) is None:
        sys.exit(f"plot.py: {args.gds} has no cell named {args.top}")
    box = layout.cell(args.top).dbbox()

    view = lay.LayoutView()
    view.set_config("grid-visible", "false")
    view.load_layout(args.gds)
    view.load_layer_props(LAYER_PROPERTIES)
    view.select_cell(layout.cell(args.top).cell_index(), 0)
    view.max_hier()
    for node in view.each_layer():
        if (node.source_layer, node.source_datatype) in HIDDEN:
            node.visible = False

    # frame the top cell with a small margin, at the cell's own aspect ratio
    margin = 0.02 * max(box.width(), box.height())
    view.zoom_box(box.enlarged(margin, margin))
    height = round(args.width * (box.height() + 2 * margin) / (box.width() + 2 * margin))
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    view.save_image(args.out, args.width, height)


if __name__ == "__main__":
    main()
