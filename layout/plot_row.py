"""Picture of the drawn sense row."""

import sys

import klayout.db as db
import klayout.lay as lay

# Layers shown, as GDS layer/datatype with a colour each
LAYERS = {
    (1, 0): ("Activ", 0x40a040),
    (5, 0): ("GatPoly", 0xd04040),
    (31, 0): ("NWell", 0xc0c0a0),
    (8, 0): ("Metal1", 0x4060d0),
    (10, 0): ("Metal2", 0xc060c0),
    (30, 0): ("Metal3", 0x40b0b0),
    (50, 0): ("Metal4", 0xd09030),
}


def main(gds, png, width=420):
    print(f"reading {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    layout = view.cellview(0).layout()
    top = layout.top_cell()
    box = top.dbbox()
    height = int(width * box.height() / box.width())

    # one layer entry per drawn layer, hatched lightly so the stack stays readable
    view.clear_layers()
    for (layer, datatype), (name, colour) in LAYERS.items():
        entry = lay.LayerPropertiesNode()
        entry.source = f"{layer}/{datatype}@1"
        entry.name = name
        entry.fill_color = colour
        entry.frame_color = colour
        entry.dither_pattern = 5
        view.insert_layer(view.end_layers(), entry)
    view.set_config("background-color", "#ffffff")
    view.zoom_box(box.enlarged(1.0, 1.0))
    view.save_image(png, width, height)
    print(f"wrote {png}: {width} x {height} pixels, {box.width():.1f} um x {box.height():.1f} um")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout/sense_row.gds",
         sys.argv[2] if len(sys.argv) > 2 else "doc/sense_row.png")
