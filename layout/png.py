"""Render the drawn first integrator to doc/fosca_integrator1.png for the README."""

import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "fosca_integrator1.gds")
PNG = os.path.join(ROOT, "doc", "fosca_integrator1.png")
LAYERS = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

# drawing layers only, so that the picture shows devices and wiring
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20), (89, 44)}


def main():
    if not os.path.exists(GDS):
        sys.exit(f"{GDS} is missing: build the layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(GDS, True)
    view.load_layer_props(LAYERS)
    layout = view.cellview(0).layout()
    for node in view.each_layer():
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        node.visible = info is not None and (info.layer, info.datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()
    view.save_image(PNG, 900, 700)
    print(f"png.py generated {os.path.relpath(PNG, ROOT)} from {os.path.relpath(GDS, ROOT)}")


if __name__ == "__main__":
    main()
