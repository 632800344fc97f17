"""Picture of the drawn ring for the documentation, run under $PYTHON_EXE (klayout module)."""

import argparse
import os
import subprocess
import sys

import klayout.db as db
import klayout.lay as lay

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "sizing"))
from gmid import kit_path  # noqa: E402

SHOWN = {
    (65, 20): "diff", (65, 44): "tap", (66, 20): "poly", (67, 20): "li", (68, 20): "met1",
    (69, 20): "met2", (70, 20): "met3", (89, 44): "capm", (71, 20): "met4",
}
TITLE_LAYER = (255, 0)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default="build/layout/ring.gds")
    parser.add_argument("--out", default="doc/plots/layout.png")
    parser.add_argument("--commit", help="commit the GDS was drawn from (default: HEAD)")
    parser.add_argument("--width", type=int, default=1100)
    args = parser.parse_args()

    layer_properties = kit_path("libs.tech", "klayout", "tech", "sky130A.lyp")
    if not os.path.isfile(args.gds):
        sys.exit(f"{args.gds} is missing; run make layout first")
    commit = args.commit or subprocess.run(
        ["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True
    ).stdout.strip()

    view = lay.LayoutView()
    index = view.load_layout(args.gds, True)
    layout = view.cellview(index).layout()
    top = layout.top_cell()
    box = top.dbbox()

    # title as a text shape in a scratch layer of the loaded copy
    title = f"ring layout from commit {commit}, {box.width():.0f} x {box.height():.0f} um"
    title_layer = layout.layer(*TITLE_LAYER)
    top.shapes(title_layer).insert(db.DText(title, db.DTrans(box.left + 2.0, box.top + 3.0)))

    view.load_layer_props(layer_properties)
    view.add_missing_layers()
    for node in view.each_layer():
        key = (node.source_layer, node.source_datatype)
        node.visible = key in SHOWN or key == TITLE_LAYER
        if key == TITLE_LAYER:
            node.frame_color = 0x000000
            node.fill_color = 0x000000
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", f"{box.width() / len(title) * 1.05:.2f}")
    view.set_config("text-font", "1")
    view.set_config("text-color", "#000000")
    view.set_config("apply-text-trans", "true")
    view.set_config("grid-visible", "false")
    view.max_hier()

    frame = db.DBox(box.left - 5.0, box.bottom - 3.0, box.right + 3.0, box.top + 10.0)
    height = int(args.width * frame.height() / frame.width())
    view.save_image_with_options(args.out, args.width, height, 0, 1, 0, frame, False)
    print(f"{args.out}: {args.width} x {height} px, commit {commit}")


if __name__ == "__main__":
    main()
