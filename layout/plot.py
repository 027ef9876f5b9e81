# ------------------------------------------------------------------------------
# plot.py    PNG view of a drawn cell
# ------------------------------------------------------------------------------
import os
import sys

import klayout.lay as lay

PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
SHOWN = {"64/18", "64/20", "65/20", "65/44", "66/20", "67/20", "68/20", "69/20", "70/20", "89/44", "71/20"}


def plot(gds, png, pixels):
    view = lay.LayoutView()
    for key, value in (("background-color", "#ffffff"), ("grid-visible", "false"), ("text-visible", "false")):
        view.set_config(key, value)
    view.load_layout(gds, True)
    if os.path.exists(PROPERTIES):
        view.load_layer_props(PROPERTIES)
    for layer in view.each_layer():
        layer.visible = f"{layer.source_layer}/{layer.source_datatype}" in SHOWN
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
    view.zoom_box(box)
    view.save_image(png, pixels, round(pixels * box.height() / box.width()))
    print(f"wrote {png}: {os.path.getsize(png) // 1024} kB")


if __name__ == "__main__":
    plot(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) > 3 else 900)
