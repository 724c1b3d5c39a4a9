# The plan view in doc/core_layout.png is generated from the GDS by this script.
import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/gds/malup_core.gds"
PICTURE = "doc/core_layout.png"

# layer, colour, stipple (0 solid, 1 hollow, 5 sparse dots)
LAYERS = [
    ((31, 0), "NWell", 0x8fb0d0, 5),
    ((1, 0), "Activ", 0x30a040, 0),
    ((5, 0), "GatPoly", 0xd03020, 0),
    ((8, 0), "Metal1", 0x2050d0, 5),
    ((10, 0), "Metal2", 0xc0a000, 5),
    ((30, 0), "Metal3", 0x30b0b0, 5),
    ((50, 0), "Metal4", 0xa040c0, 5),
    ((67, 0), "Metal5", 0x808080, 5),
    ((36, 0), "MIM", 0xe08030, 1),
    ((126, 0), "TopMetal1", 0x602000, 1),
]


def main(width=1000):
    view = lay.LayoutView()
    view.load_layout(sys.argv[1] if len(sys.argv) > 1 else GDS, False)
    view.clear_layers()
    for (number, datatype), name, colour, stipple in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = "%d/%d@1" % (number, datatype)
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = stipple
        node.width = 1
        view.insert_layer(view.end_layers(), node)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    box = view.cellview(0).cell.dbbox().enlarged(4, 4)
    height = int(width * box.height() / box.width())
    view.save_image_with_options(PICTURE, width, height, 0, 0, 0, box, False)


main()
