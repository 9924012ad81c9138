"""Picture of a drawn layout from its GDS, in KLayout's layout view with the kit's layer colours."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

# metals, capm, diffusion, poly and nwell; implants, contacts and vias stay hidden
SHOWN = {(69, 20), (70, 20), (89, 44), (71, 20), (72, 20), (68, 20), (65, 20), (66, 20), (64, 20)}


def main(arguments):
    if len(arguments) not in (2, 3):
        sys.exit("usage: layout_png.py GDS PNG [WIDTH]")
    gds, png = arguments[:2]
    width = int(arguments[2]) if len(arguments) == 3 else 900
    if not os.path.exists(gds):
        sys.exit(f"layout_png.py: no layout at {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.load_layer_props(properties)
    layout = view.cellview(0).layout()
    for layer in view.each_layer():
        info = layout.get_info(layer.layer_index()) if layer.layer_index() >= 0 else None
        layer.visible = info is not None and (info.layer, info.datatype) in SHOWN
    view.max_hier()
    box = view.cellview(0).cell.dbbox()
    view.zoom_box(box)
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1:])
