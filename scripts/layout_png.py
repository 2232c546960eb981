# ---------------------------------------------------------------------------
# layout_png.py  pictures of the drawn cells for the documents
# ---------------------------------------------------------------------------
# Run inside KLayout, from the project root:
#   klayout -zz -r scripts/layout_png.py

import os
import sys

import pya

CELLS      = ["tanrota_mirror", "tanrota_switch", "tanrota_pnp"]
LAYOUT     = "build/layout/{cell}.gds"
PICTURE    = "doc/layout_{name}.png"
WIDTH      = 640
MAX_HEIGHT = 640
PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def picture(cell):
    layout = LAYOUT.format(cell=cell)
    if not os.path.isfile(layout):
        raise SystemExit(f"{layout} is missing; run make layout first")

    view = pya.LayoutView()
    view.load_layout(layout, True)
    view.load_layer_props(PROPERTIES)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    height = min(MAX_HEIGHT, max(200, int(WIDTH * box.height() / box.width())))
    width = int(height * box.width() / box.height()) if height == MAX_HEIGHT else WIDTH
    view.save_image(PICTURE.format(name=cell.removeprefix("tanrota_")), width, height)


def main():
    for cell in CELLS:
        picture(cell)
        print(f"wrote {PICTURE.format(name=cell.removeprefix('tanrota_'))}")


main()
sys.exit(0)
