"""Render the drawn fd_core to a PNG with KLayout: python layout_png.py LAYOUT.gds OUT.png"""

import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer: fill colour; implants, li and contacts are left out so that the devices stay readable
COLOURS = {
    (64, 20): 0xe4f0e4,  # n-well
    (65, 20): 0x7cc87c,  # diffusion
    (65, 44): 0x4a8a4a,  # tap
    (66, 20): 0xe05050,  # poly
    (68, 20): 0x5a8ae0,  # metal1
    (69, 20): 0xd050d0,  # metal2
    (70, 20): 0x30b0b0,  # metal3
    (71, 20): 0xc09020,  # metal4
}
CAPTION = (255, 0)


def render(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "0.6")
    view.load_layout(gds, True)
    layout = view.cellview(0).layout()
    top = view.cellview(0).cell
    box = top.dbbox()
    note = f"fd_core, {box.width():.2f} um by {box.height():.2f} um; drawn by tools/layout_png.py from {gds}"
    top.shapes(layout.layer(*CAPTION)).insert(db.DText(note, box.left, box.bottom - 1.0))
    view.add_missing_layers()

    layers = view.begin_layers()
    while not layers.at_end():
        properties = layers.current()
        key = (properties.source_layer, properties.source_datatype)
        properties.visible = key in COLOURS or key == CAPTION
        if key in COLOURS:
            properties.fill_color = properties.frame_color = COLOURS[key]
            properties.dither_pattern = 0 if key[0] in (64, 65, 66) else 5
            properties.transparent = key[0] > 66
        view.set_layer_properties(layers, properties)
        layers.next()

    view.max_hier()
    view.zoom_box(box.enlarged(1.0, 2.0))
    view.save_image(png, 1000, 800)


if __name__ == "__main__":
    render(*sys.argv[1:3])
