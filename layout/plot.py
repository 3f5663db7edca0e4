# pump_core layout picture
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(gds_path, png_path, width=1200, height=900):
    if not os.path.isfile(gds_path):
        raise SystemExit(f"plot: no GDS at {gds_path}; run make layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds_path)
    props = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if os.path.isfile(props):
        view.load_layer_props(props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png_path, width, height)
    print(f"plot: wrote {png_path}")


if __name__ == "__main__":
    main(*sys.argv[1:3])
