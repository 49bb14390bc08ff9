"""Layout pictures"""

import argparse
import os
import sys
from pathlib import Path


def draw(gds, png, width, layer_properties):
    """Render the top cell of a GDS file with the kit's layer colours, all levels shown."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    if layer_properties:
        view.load_layer_props(str(layer_properties))
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = max(120, int(width * box.height() / max(box.width(), 1e-9)))
    view.save_image(str(png), width, min(height, 2 * width))
    return height


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw a small PNG of each built layout")
    parser.add_argument("gds", type=Path, nargs="+")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    parser.add_argument("--width", type=int, default=640)
    args = parser.parse_args(argv)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if not kit.is_file():
        print(f"layout_picture: no layer properties at {kit}", file=sys.stderr)
        return 1
    for gds in args.gds:
        if not gds.is_file():
            print(f"layout_picture: {gds}: no such file", file=sys.stderr)
            return 1
        png = args.out / f"layout_{gds.stem}.png"
        draw(gds, png, args.width, kit)
        print(f"layout_picture: drew {png} from {gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
