import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# LAYERS SHOWN
# Wells, implants and markers hide the devices at this size, so only the drawn conductors are kept.
SHOWN = {
    (64, 20): "nwell",
    (65, 20): "diff",
    (65, 44): "tap",
    (66, 20): "poly",
    (66, 44): "licon",
    (67, 20): "li",
    (67, 44): "mcon",
    (68, 20): "met1",
    (68, 44): "via1",
    (69, 20): "met2",
    (69, 44): "via2",
    (70, 20): "met3",
    (68, 5): "met1 label",
    (69, 5): "met2 label",
    (70, 5): "met3 label",
}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default="build/layout/ring.gds")
    parser.add_argument("--output", default="doc/ring_layout.png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        sys.exit(f"no layout at {args.gds}; run make layout first")
    layers = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.isfile(layers):
        sys.exit(f"no layer properties at {layers}")

    layout = db.Layout()
    layout.read(args.gds)
    top = layout.top_cell()
    box = top.dbbox()
    print(f"{top.name}: {box.width():.2f} x {box.height():.2f} um = {box.width() * box.height():.1f} um2")

    view = lay.LayoutView()
    view.load_layout(args.gds)
    view.load_layer_props(layers)
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_box(box.enlarged(0.5, 0.5))

    height = int(args.width * (box.height() + 1.0) / (box.width() + 1.0))
    os.makedirs(os.path.dirname(args.output) or ".", exist_ok=True)
    view.save_image(args.output, args.width, height)
    size = os.path.getsize(args.output)
    print(f"wrote {args.output}, {size // 1024} kB")
    if size == 0:
        sys.exit("empty image")


if __name__ == "__main__":
    main()
