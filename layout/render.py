# ----------------------------------------------------------------------------
# render.py    PNG view of each built block GDS
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH = 900
HEIGHT = 700
CAPTION_LAYER = (255, 0)

# layers shown, with fill colours
SHOWN = {
    (31, 0): 0x9fc5e8,   # NWell
    (1, 0): 0x6aa84f,    # Activ
    (5, 0): 0xcc0000,    # GatPoly
    (128, 0): 0xc27ba0,  # PolyRes, the rppd body
    (8, 0): 0x3d85c6,    # Metal1
    (10, 0): 0xe69138,   # Metal2
    (30, 0): 0x8e7cc3,   # Metal3
    (50, 0): 0x38761d,   # Metal4
    (67, 0): 0xb45f06,   # Metal5
    (36, 0): 0x76a5af,   # MIM
    (126, 0): 0x999999,  # TopMetal1
}


def render(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), False)
    view.clear_layers()
    for (layer, datatype), colour in SHOWN.items():
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    # caption below the block, on a layer of its own, in the view's copy only
    cellview = view.active_cellview()
    layout = cellview.layout()
    box = cellview.cell.dbbox()
    caption = layout.layer(CAPTION_LAYER[0], CAPTION_LAYER[1])
    text = f"{cellview.cell.name}: rendered by layout/render.py from {Path(gds).as_posix()}"
    shown = box.enlarged(0.04 * box.width(), 0.1 * box.height())
    visible_width = max(shown.width(), shown.height() * WIDTH / HEIGHT)
    visible_height = visible_width * HEIGHT / WIDTH
    left = shown.center().x - 0.48 * visible_width
    # a wide, flat block leaves room below it, so the gap follows the view
    cellview.cell.shapes(caption).insert(
        db.DText(text, db.DTrans(left, box.bottom - 0.05 * visible_height)))
    props = lay.LayerPropertiesNode()
    props.source = f"{CAPTION_LAYER[0]}/{CAPTION_LAYER[1]}@1"
    props.frame_color = 0x000000
    props.fill_color = 0x000000
    view.insert_layer(view.end_layers(), props)
    view.zoom_box(shown)
    view.max_hier()
    view.save_image(str(png), WIDTH, HEIGHT)


if __name__ == "__main__":
    output = Path(sys.argv[1])
    for gds in sys.argv[2:]:
        render(gds, output / f"layout_{Path(gds).stem}.png")
        print(output / f"layout_{Path(gds).stem}.png")
