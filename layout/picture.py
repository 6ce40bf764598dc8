"""The picture of a GDS for the documentation, from the kit's layer colours."""

import os

import klayout.db as db
import klayout.lay as lay


def save(gds, png, width):
    layout = db.Layout()
    layout.read(gds)
    box = layout.top_cell().dbbox()
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
    view.save_image(png, width, round(width * box.height() / box.width()))
    return layout.top_cell().name, box
