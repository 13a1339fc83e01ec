import sys
import klayout.lay as lay

# DRAWING LAYERS SHOWN
SHOWN = {(65, 20): "#2ca02c", (66, 20): "#d62728", (67, 20): "#9467bd", (68, 20): "#1f77b4",
         (69, 20): "#ff7f0e", (70, 20): "#8c564b", (71, 20): "#e377c2", (65, 44): "#7f7f7f"}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(sys.argv[1], True)
view.max_hier()
for layer in view.each_layer():
    key = (layer.source_layer, layer.source_datatype)
    layer.visible = key in SHOWN
    if key in SHOWN:
        layer.fill_color = layer.frame_color = int(SHOWN[key][1:], 16)
        layer.dither_pattern = 5
view.zoom_fit()
view.save_image(sys.argv[2], int(sys.argv[3]), int(sys.argv[4]))
