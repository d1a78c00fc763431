"""Draw a small PNG of each drawn cell from its GDS, in the kit's layer colours.

    $PYTHON_EXE scripts/layout_png.py build/gds doc kawmon_divider kawmon_peak_pos kawmon_peak_neg
"""
import os
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH = 900
HEIGHT = 700


def draw(gds, png, layer_props):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds))
    view.load_layer_props(str(layer_props))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), WIDTH, HEIGHT)


def main(argv):
    if len(argv) < 3:
        raise SystemExit("usage: layout_png.py GDS_FOLDER PNG_FOLDER CELL...")
    gds_folder, png_folder, cells = Path(argv[0]), Path(argv[1]), argv[2:]
    layer_props = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not layer_props.is_file():
        raise SystemExit(f"missing layer properties: {layer_props}")
    png_folder.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        gds = gds_folder / f"{cell}.gds"
        if not gds.is_file():
            raise SystemExit(f"missing layout: {gds}")
        draw(gds, png_folder / f"layout_{cell}.png", layer_props)
        print(f"wrote {png_folder / f'layout_{cell}.png'}")


if __name__ == "__main__":
    main(sys.argv[1:])
