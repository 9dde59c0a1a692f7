#!/usr/bin/env python3
"""PNG of the drawn core, for the documentation."""
import sys

import klayout.db as db
import klayout.lay as lay

COLOURS = {(65, 20): 0x30c030, (65, 44): 0x208020, (66, 20): 0xd03030, (67, 20): 0xa0a0ff, (68, 20): 0x4060ff,
           (69, 20): 0xc040c0, (70, 20): 0x40c0c0, (71, 20): 0xe0a020, (72, 20): 0x909090, (89, 44): 0xff6060}


def main(gds, png, width=1000):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    layout = view.active_cellview().layout()
    for info, colour in COLOURS.items():
        index = layout.find_layer(*info)
        if index is None:
            continue
        props = lay.LayerProperties()
        props.source = f"{info[0]}/{info[1]}"
        props.fill_color = props.frame_color = colour
        props.dither_pattern = 5 if info[0] in (71, 72) else 1
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.remove_unused_layers()
    view.set_config("background-color", "#ffffff")
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    view.save_image(png, width, int(width * box.height() / box.width()) + 1)


if __name__ == "__main__":
    main(*sys.argv[1:3])
