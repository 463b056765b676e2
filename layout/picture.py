# ----------------------------------------------------------------------------
# picture.py   small PNG of the integrator1 layout
# ----------------------------------------------------------------------------

import pya

# Run as: klayout -zz -r layout/picture.py -rd gds=IN.gds -rd png=OUT.png
view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()

# Layers shown, from the bottom up, with their colours
shown = [
    ((1, 0),   0x40a040, "Activ"),
    ((5, 0),   0xd04040, "GatPoly"),
    ((31, 0),  0x808080, "NWell"),
    ((8, 0),   0x4060d0, "Metal1"),
    ((10, 0),  0xc0a000, "Metal2"),
    ((30, 0),  0x00a0a0, "Metal3"),
    ((50, 0),  0xa000a0, "Metal4"),
    ((67, 0),  0x6080ff, "Metal5"),
    ((36, 0),  0xff8000, "MIM"),
    ((126, 0), 0x202020, "TopMetal1"),
    ((134, 0), 0xb0b0b0, "TopMetal2"),
    ((128, 0), 0xff0000, "RES"),
]
view.clear_layers()
for (layer, datatype), colour, name in shown:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 5 if layer not in (1, 5) else 0
    view.insert_layer(view.end_layers(), props)

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, 900, 700)
