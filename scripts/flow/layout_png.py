# ---------------------------------------------------------------------------
# layout_png.py  picture of the routed sequencer
# ---------------------------------------------------------------------------
# Run inside KLayout, from the project root, after the flow:
#   klayout -zz -r scripts/flow/layout_png.py

import os
import sys

import pya

LAYOUT     = "build/flow/results/sky130hd/tanrota_sequencer/base/6_final.gds"
PICTURE    = "doc/flow_sequencer.png"
SIZE       = 480
PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def main():
    if not os.path.isfile(LAYOUT):
        raise SystemExit(f"{LAYOUT} is missing; run scripts/flow.sh first")
    if not os.path.isfile(PROPERTIES):
        raise SystemExit(f"{PROPERTIES} is missing")

    view = pya.LayoutView()
    view.load_layout(LAYOUT, True)
    view.load_layer_props(PROPERTIES)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    height = max(200, int(SIZE * box.height() / box.width()))
    view.save_image(PICTURE, SIZE, height)
    print(f"wrote {PICTURE}")


main()
sys.exit(0)
