"""Draws doc/plots/logic_layout.png: pll_ctrl as routed by the stock flow (M2 to M9 of 6_final.gds)."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent.parent
GDS = ROOT / "build" / "flow" / "results" / "asap7" / "pll_ctrl" / "base" / "6_final.gds"
OUT = ROOT / "doc" / "plots" / "logic_layout.png"
SIZE_PX = 640

# Layers below 20 are the cells' own (fins, gates, M1), which fill the picture without showing
# the routing. SDT (88) is a device layer inside that range and is left out for the same reason.
FIRST_LAYER = 20
LAST_LAYER = 90
HIDDEN = {88}


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        print("logic_layout: FLOW_HOME is not set", file=sys.stderr)
        return 1
    properties = Path(flow_home) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"
    for path in (GDS, properties):
        if not path.is_file():
            print(f"logic_layout: missing {path}", file=sys.stderr)
            return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(properties))
    view.max_hier()

    shown = 0
    for layer in view.each_layer():
        number = layer.source_layer
        keep = FIRST_LAYER <= number <= LAST_LAYER and number not in HIDDEN
        layer.visible = keep
        shown += keep
    if shown == 0:
        print("logic_layout: no layer between 20 and 90 in the layer properties", file=sys.stderr)
        return 1

    view.zoom_fit()
    view.save_image(str(OUT), SIZE_PX, SIZE_PX)
    print(f"logic_layout: wrote {OUT.relative_to(ROOT)} ({OUT.stat().st_size // 1024} kB)",
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
