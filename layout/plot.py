"""Picture of the bdota layout: doc/plots/bdota_layout.png from build/gds/bdota.gds (make gds first).

Run: $PYTHON_EXE layout/plot.py   (klayout.lay's LayoutView, no display needed)
"""
import os
import klayout.db as db
import klayout.lay as lay

GDS, PNG = "build/gds/bdota.gds", "doc/plots/bdota_layout.png"
# (layer, datatype, name, colour, stipple index): the wells and implants that show the structure,
# diffusion, poly and the metals of the wiring scheme; contacts and cuts are left out at this size
SHOWN = [
    (64, 20, "nwell", 0x9090ff, 2), (125, 44, "lvtn", 0xc000c0, 2),
    (65, 20, "diff", 0x00c000, 0), (65, 44, "tap", 0x00a0a0, 0),
    (66, 20, "poly", 0xff0000, 0), (67, 20, "li", 0x8a5a00, 5),
    (68, 20, "met1", 0x0060ff, 5), (69, 20, "met2", 0xe0a000, 5),
    (70, 20, "met3", 0x00c0c0, 5), (89, 44, "capm", 0xa0a0a0, 3), (71, 20, "met4", 0x606060, 6),
]

view = lay.LayoutView()
view.load_layout(GDS, True)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("text-color", "#000000")
view.set_config("default-text-size", "2")
view.clear_layers()
for ln, dt, name, colour, dither in SHOWN:
    p = lay.LayerPropertiesNode()
    p.source = f"{ln}/{dt}@1"
    p.name = name
    p.fill_color = p.frame_color = colour
    p.dither_pattern = dither
    p.width = 0
    view.insert_layer(view.end_layers(), p)
t = lay.LayerPropertiesNode()        # port labels (met3 text)
t.source = "70/5@1"
t.name = "labels"
t.frame_color = 0x000000
view.insert_layer(view.end_layers(), t)
view.max_hier()
view.zoom_fit()
os.makedirs(os.path.dirname(PNG), exist_ok=True)
view.save_image(PNG, 1000, 820)
print(f"{PNG}: {os.path.getsize(PNG)} bytes")
