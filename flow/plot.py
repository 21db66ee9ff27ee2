"""Picture of the routed logic from the final layout: the cells' first metal and the routing layers."""
import re
import sys

import klayout.lay as lay

COLOURS = {1: 0x9e9e9e, 2: 0x1f77b4, 3: 0xd62728, 4: 0x2ca02c, 5: 0x9467bd, 6: 0xff7f0e, 7: 0x17becf}

gds, layers, png = sys.argv[1:4]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(layers)

# Metals only, each in its own colour with a light fill
entry = view.begin_layers()
while not entry.at_end():
    props = entry.current()
    metal = re.match(r"\d+\s*/\s*0\s+M(\d) drawing$", props.name)
    props.visible = bool(metal) and int(metal.group(1)) in COLOURS
    if props.visible:
        props.fill_color = props.frame_color = COLOURS[int(metal.group(1))]
        props.dither_pattern = 1
        props.transparent = True
    view.set_layer_properties(entry, props)
    entry.next()

view.max_hier()
view.zoom_fit()
view.update_content()
view.save_image(png, 640, 640)
print(f"plot: {png} written from {gds}")
