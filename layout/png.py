"""Draw a small PNG of a GDS with the kit's layer colours."""
import os
import sys

import klayout.lay as lay

WIDTH = 900
HEIGHT = 700


def main(gds, png):
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if not os.path.isfile(lyp):
        sys.exit(f"layer properties not found: {lyp}")
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(lyp)
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)
    print(f"wrote {png} ({os.path.getsize(png)} bytes)")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
