import os
import sys

import klayout.lay as lay


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/adsm_dac.gds"
    png = sys.argv[2] if len(sys.argv) > 2 else "doc/adsm_dac.png"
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
    view.save_image(png, 600, 760)


if __name__ == "__main__":
    main()
