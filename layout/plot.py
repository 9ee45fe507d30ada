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

    # Render every drawn layer with the kit's colours
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    properties = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.save_image_with_options(args.out, 900, 1300, 0, 0, 0, db.DBox(), False)

    print(f"wrote {args.out}: area {area:.0f} um2, extracted wiring {wiring:.1f} fF, layout sha256 {drawn[:12]}")


if __name__ == "__main__":
    main()
