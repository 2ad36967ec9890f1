import os
import pathlib
import sys

import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS = ROOT / "build/gds/shaper.gds"
PNG = ROOT / "doc/shaper_layout.png"
LAYER_PROPERTIES = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# drawing layers only, so the figure shows the floorplan rather than every via
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}


def main(width=1600, height=1200, gds=GDS, png=PNG):
    gds, png = pathlib.Path(gds).resolve(), pathlib.Path(png).resolve()
    if not gds.is_file():
        sys.exit(f"plot_shaper: no layout at {gds}")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    for node in view.each_layer():
        info = node.source_layer, node.source_datatype
        node.visible = info in SHOWN
    view.max_hier()
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    print(f"{png}: {png.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main(*[int(value) for value in sys.argv[1:3]], *sys.argv[3:5])
