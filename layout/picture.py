import os
import sys

import klayout.lay as lay

CELLS = ["adsm_dac", "adsm_comparator"]


def picture(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(properties):
        view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(200, min(760, int(600 * box.height() / box.width()) + 40))
    view.save_image(png, 600, height)


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/layout"
    out = sys.argv[2] if len(sys.argv) > 2 else "doc"
    for cell in CELLS:
        picture(os.path.join(folder, cell + ".gds"), os.path.join(out, cell + ".png"))


if __name__ == "__main__":
    main()
