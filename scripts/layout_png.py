# ---------------------------------------------------------------------------
# layout_png.py  pictures of the layouts for the documents
# ---------------------------------------------------------------------------
# Run inside KLayout, from the project root:
#   klayout -zz -r scripts/layout_png.py                    the drawn cells
#   klayout -zz -rd only=sequencer -r scripts/layout_png.py the routed sequencer

import os
import sys

import pya

# name: layout, picture, width, labels shown
PICTURES = {
    "mirror":    ("build/layout/tanrota_mirror.gds", "doc/layout_mirror.png", 640, True),
    "switch":    ("build/layout/tanrota_switch.gds", "doc/layout_switch.png", 640, True),
    "pnp":       ("build/layout/tanrota_pnp.gds", "doc/layout_pnp.png", 640, True),
    "rstring":   ("build/layout/tanrota_rstring.gds", "doc/layout_rstring.png", 640, False),
    "trim":      ("build/layout/tanrota_trim.gds", "doc/layout_trim.png", 640, False),
    "amp":       ("build/layout/tanrota_amp.gds", "doc/layout_amp.png", 640, True),
    "startup":   ("build/layout/tanrota_startup.gds", "doc/layout_startup.png", 640, True),
    "filter":    ("build/layout/tanrota_filter.gds", "doc/layout_filter.png", 640, True),
    "buffer":    ("build/layout/tanrota_buffer.gds", "doc/layout_buffer.png", 640, True),
    "sequencer": ("build/flow/results/sky130hd/tanrota_sequencer/base/6_final.gds",
                  "doc/flow_sequencer.png", 480, False),
}
DRAWN      = ["mirror", "switch", "pnp", "rstring", "trim", "amp", "startup", "filter", "buffer"]
MAX_HEIGHT = 640
PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def picture(layout, out, width, labels):
    if not os.path.isfile(layout):
        raise SystemExit(f"{layout} is missing; run make layout or make flow first")
    if not os.path.isfile(PROPERTIES):
        raise SystemExit(f"{PROPERTIES} is missing")

    view = pya.LayoutView()
    view.load_layout(layout, True)
    view.load_layer_props(PROPERTIES)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true" if labels else "false")
    view.max_hier()
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    height = min(MAX_HEIGHT, max(200, int(width * box.height() / box.width())))
    if height == MAX_HEIGHT:
        width = int(height * box.width() / box.height())
    view.save_image(out, width, height)
    print(f"wrote {out}")


def main():
    chosen = globals().get("only")
    names = [chosen] if chosen else DRAWN
    for name in names:
        if name not in PICTURES:
            raise SystemExit(f"no picture named {name!r}, choose one of {', '.join(PICTURES)}")
        picture(*PICTURES[name])


main()
sys.exit(0)
