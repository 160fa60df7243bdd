# Layout picture

import os
import sys

import klayout.lay as lay

WIDTH = 1600
HEIGHT = 1200


def main(arguments):
    # Check the arguments
    if len(arguments) != 2:
        sys.exit("render: usage: render.py CELL.gds CELL.png")
    source, target = arguments
    if not os.path.exists(source):
        sys.exit(f"render: no layout at {source}")
    colours = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech",
                           "klayout", "tech", "sg13g2.lyp")
    if not os.path.exists(colours):
        sys.exit(f"render: no layer colours at {colours}")

    # Draw the whole cell
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(source, True)
    view.load_layer_props(colours)
    view.max_hier()
    view.zoom_fit()
    view.save_image(target, WIDTH, HEIGHT)
    print(f"render: wrote {target}")


if __name__ == "__main__":
    main(sys.argv[1:])
