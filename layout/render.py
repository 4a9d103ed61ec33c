"""Writes a small PNG of each drawn block from its GDS, with the kit's layer colours."""

import os
import sys
from pathlib import Path

import klayout.lay as lay


def render(gds, png, layer_properties, width=600, height=400):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layer_properties))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)


def main(arguments):
    if len(arguments) < 2:
        print("usage: render.py OUTPUT_FOLDER GDS...")
        return 2
    folder = Path(arguments[0])
    layer_properties = Path(os.environ["PDK_ROOT"]) / os.environ.get("PDK", "sky130A") / "libs.tech/klayout/tech/sky130A.lyp"
    if not layer_properties.exists():
        print(f"render.py: no layer properties at {layer_properties}")
        return 1
    for gds in map(Path, arguments[1:]):
        if not gds.exists():
            print(f"render.py: no {gds}")
            return 1
        png = folder / f"layout_{gds.stem}.png"
        render(gds, png, layer_properties)
        print(f"wrote {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
