# Writes doc/int1_layout.png from build/int1.gds (make plot, KLayout in batch mode):
#   klayout -b -r layout/plot_int1.py -rd gds=build/int1.gds -rd png=doc/int1_layout.png
import os
import sys

import klayout.lay as lay

# COLOURS
LAYERS = [
    ((64, 20), 0x9fc5e8, "nwell"), ((65, 20), 0x38761d, "diff"), ((65, 44), 0x6aa84f, "tap"),
    ((66, 20), 0xcc0000, "poly"), ((67, 20), 0xb4a7d6, "li"), ((68, 20), 0x3d85c6, "met1"),
    ((69, 20), 0xe69138, "met2"), ((70, 20), 0x8e7cc3, "met3"), ((89, 44), 0xc27ba0, "capm"),
    ((71, 20), 0x45818e, "met4"),
]


def fail(message):
    # klayout -b swallows SystemExit, so leave with a status of our own
    print(f"plot_int1.py: {message}", file=sys.stderr)
    os._exit(1)


gds = globals().get("gds")
png = globals().get("png")
if not gds or not png:
    fail("give -rd gds=LAYOUT -rd png=IMAGE")
if not os.path.isfile(gds):
    fail(f"{gds} not found, run make layout first")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, True)
view.max_hier()
for (layer, datatype), colour, name in LAYERS:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@{index + 1}"
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 0 if layer in (89, 71) else 5
    props.transparent = True
    view.insert_layer(view.end_layers(), props)
view.zoom_fit()
view.save_image(png, 560, 1000)
