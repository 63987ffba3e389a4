import pathlib
import sys

import klayout.lay as lay

# layer colours for the picture, by gds layer and datatype
COLOURS = {
    (31, 0): 0x9fd49f, (32, 0): 0xd8d8f0, (1, 0): 0x2e8b57, (14, 0): 0xe8b04a,
    (5, 0): 0xd03030, (6, 0): 0x202020, (8, 0): 0x3060d0, (19, 0): 0x101060,
    (10, 0): 0xa040c0, (29, 0): 0x400040, (30, 0): 0x20a0a0, (50, 0): 0x808000, (67, 0): 0xc06060,
    (36, 0): 0xf0d0a0, (126, 0): 0x906030, (28, 0): 0xff8040,
}


def picture(gds, png, width=1400, height=1000):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.clear_layers()
    for (layer, datatype), colour in COLOURS.items():
        node = lay.LayerProperties()
        node.source = f"{layer}/{datatype}"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 0 if (layer, datatype) in ((31, 0), (32, 0), (36, 0)) else 5
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)


if __name__ == "__main__":
    gds = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/rarray.gds")
    png = pathlib.Path(sys.argv[2] if len(sys.argv) > 2 else "doc/rarray_layout.png")
    picture(gds, png)
    print(png, png.stat().st_size)
