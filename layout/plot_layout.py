# Plot the drawn OTA core
#
# Run with: klayout -zz -r layout/plot_layout.py -rd gds=build/layout/cauvo_ota.gds -rd png=doc/cauvo_ota_layout.png

import os

import pya

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "li1": (67, 20),
    "met1": (68, 20),
    "met2": (69, 20),
    "met3": (70, 20),
    "capm": (89, 44),
    "met4": (71, 20),
}
COLOURS = {
    "nwell": 0xB0B0B0,
    "diff": 0x30A030,
    "tap": 0x208020,
    "poly": 0xD03030,
    "li1": 0x9060C0,
    "met1": 0x3070E0,
    "met2": 0xE09030,
    "met3": 0x30B0B0,
    "capm": 0xC0C030,
    "met4": 0x806040,
}

gds = globals().get("gds", "build/layout/cauvo_ota.gds")
png = globals().get("png", "doc/cauvo_ota_layout.png")
width = int(globals().get("width", "800"))

# Load the layout
print(f"plot_layout: reading {gds}")
view = pya.LayoutView()
view.load_layout(gds, True)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()

# Show the layers that tell the floorplan, in a fixed order
view.clear_layers()
for name, (layer, datatype) in LAYERS.items():
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = COLOURS[name]
    props.frame_color = COLOURS[name]
    props.dither_pattern = 1 if name in ("nwell", "met3", "met4", "capm") else 0
    props.transparent = name != "diff"
    view.insert_layer(view.end_layers(), props)

# Write the picture at the cell's aspect ratio
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
height = int(width * box.height() / box.width())
os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
view.save_image(png, width, height)
print(f"plot_layout: wrote {png} ({width} x {height})")
