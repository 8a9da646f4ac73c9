# Run by KLayout: klayout -zz -r layout/plot.py -rd gds=IN.gds -rd png=OUT.png
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

# LAYERS SHOWN
# Drawn bottom to top; the plates and the wells are outlined so that the devices stay visible.
SHOWN = [
    ("NWell.drawing", 0xc8e6c9, 0x2e7d32, False),
    ("Activ.drawing", 0x66bb6a, 0x1b5e20, True),
    ("GatPoly.drawing", 0xe53935, 0xb71c1c, True),
    ("Metal1.drawing", 0x1e88e5, 0x0d47a1, True),
    ("Metal2.drawing", 0xab47bc, 0x6a1b9a, True),
    ("Metal3.drawing", 0xfb8c00, 0xe65100, True),
    ("Metal4.drawing", 0x8d6e63, 0x4e342e, True),
    ("Metal5.drawing", 0x90a4ae, 0x37474f, False),
    ("TopMetal1.drawing", 0x546e7a, 0x263238, False),
    ("TopMetal2.drawing", 0xffca28, 0xff6f00, False),
    ("Metal3.pin", 0x000000, 0x000000, False),
]

layers = kit.layers()
view = pya.LayoutView()
view.load_layout(gds, False)  # noqa: F821 (set by -rd)
view.clear_layers()
for name, fill, frame, filled in SHOWN:
    layer, datatype = layers[name]
    properties = pya.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@1"
    properties.fill_color = fill
    properties.frame_color = frame
    properties.dither_pattern = 0 if filled else 1
    properties.transparent = False
    view.insert_layer(view.end_layers(), properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "3")
view.max_hier()
view.zoom_fit()
view.save_image_with_options(png, 800, 800, 0, 0, 0, pya.DBox(), False)  # noqa: F821
print("wrote", png)  # noqa: F821
