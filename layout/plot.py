import sys

import klayout.db as db
import klayout.lay as lay

# metal and cap layers only, so the wiring reads at a glance
LAYERS = [
    ((8, 0), "#3070ff", "Metal1"),
    ((10, 0), "#20b050", "Metal2"),
    ((30, 0), "#e08020", "Metal3"),
    ((50, 0), "#c040c0", "Metal4"),
    ((67, 0), "#909090", "Metal5"),
    ((36, 0), "#d03030", "MIM"),
    ((126, 0), "#805020", "TopMetal1"),
]

source, target = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(source, True)
view.clear_layers()
for (layer, datatype), color, name in LAYERS:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = int(color[1:], 16)
    props.frame_color = int(color[1:], 16)
    props.dither_pattern = 1
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()
view.save_image(target, 1000, 720)
