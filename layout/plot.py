"""Plot of the drawn core for the documentation: python layout/plot.py GDS PNG"""
import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer: fill colour, drawn bottom to top
LAYERS = {
    (64, 20): 0xc8c800,  # n-well
    (65, 20): 0x00a000,  # diffusion
    (66, 20): 0xd00000,  # poly
    (67, 20): 0x8040ff,  # li
    (68, 20): 0x0070ff,  # met1
    (69, 20): 0xe000e0,  # met2
    (70, 20): 0xff8000,  # met3
    (89, 44): 0x806000,  # MIM top plate
    (71, 20): 0x909090,  # met4
}
WIDTH = 1000


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    iterator = view.begin_layers()
    while not iterator.at_end():
        properties = iterator.current()
        key = (properties.source_layer, properties.source_datatype)
        properties.visible = key in LAYERS
        if properties.visible:
            properties.fill_color = LAYERS[key]
            properties.frame_color = LAYERS[key]
            properties.dither_pattern = 2 if key in ((89, 44), (64, 20)) else 0
        view.set_layer_properties(iterator, properties)
        iterator.next()
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(2.0, 2.0)
    height = int(WIDTH * box.height() / box.width())
    view.zoom_box(box)
    view.save_image(png, WIDTH, height)


if __name__ == "__main__":
    main(*sys.argv[1:3])
