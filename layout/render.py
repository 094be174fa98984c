# ----------------------------------------------------------------------------
# render.py    PNG view of each built block GDS
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH = 900
HEIGHT = 700

# layers shown, with fill colours
SHOWN = {
    (31, 0): 0x9fc5e8,   # NWell
    (1, 0): 0x6aa84f,    # Activ
    (5, 0): 0xcc0000,    # GatPoly
    (8, 0): 0x3d85c6,    # Metal1
    (10, 0): 0xe69138,   # Metal2
    (30, 0): 0x8e7cc3,   # Metal3
    (67, 0): 0xb45f06,   # Metal5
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
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), WIDTH, HEIGHT)


if __name__ == "__main__":
    output = Path(sys.argv[1])
    for gds in sys.argv[2:]:
        render(gds, output / f"layout_{Path(gds).stem}.png")
        print(output / f"layout_{Path(gds).stem}.png")
