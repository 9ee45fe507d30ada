"""CTLE layout plot"""

# Run with $PYTHON_EXE, whose Python has KLayout's module.

import argparse
import json
import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/gds/ctle.gds")
    parser.add_argument("--report", default="build/signoff/ctle/report.json")
    parser.add_argument("--out", default="doc/ctle_layout.png")
    args = parser.parse_args()

    # Figures of the signoff run that extracted this layout
    report = json.loads(Path(args.report).read_text())
    figures = report["figures"]
    area = figures["ctle.area_um2"]
    wiring = figures["ctle.wiring_fF"]
    drawn = report["inputs"].get(args.gds)
    if drawn is None:
        raise SystemExit(f"{args.report} does not name {args.gds}")

    # Caption the drawing with the run's figures
    layout = db.Layout()
    layout.read(args.gds)
    top = layout.top_cell()
    box = top.dbbox()
    caption = layout.layer(255, 0)
    text = f"ctle  {box.width():.1f} x {box.height():.1f} um  area {area:.0f} um2  extracted wiring {wiring:.1f} fF"
    top.shapes(caption).insert(db.DText(text, db.DTrans(box.left, box.top + 1.5), 2.0, 0))

    # Render every drawn layer with the kit's colours
    view = lay.LayoutView()
    view.show_layout(layout, False)
    properties = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    view.load_layer_props(str(properties))
    view.add_missing_layers()
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("apply-text-trans", "true")
    view.set_config("default-text-size", "0.6")
    for layer in view.each_layer():
        if layer.source_layer == 255:
            layer.fill_color = layer.frame_color = 0x000000
    view.zoom_box(db.DBox(box.left - 1, box.bottom - 1, box.right + 1, box.top + 5))
    view.save_image_with_options(args.out, 800, 1250, 0, 0, 0, db.DBox(), False)

    print(f"wrote {args.out}: area {area:.0f} um2, extracted wiring {wiring:.1f} fF, layout sha256 {drawn[:12]}")


if __name__ == "__main__":
    main()
