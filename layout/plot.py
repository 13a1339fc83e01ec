import sys
import tempfile
from datetime import datetime, timezone
from pathlib import Path

import klayout.lay as lay
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

# DRAWING LAYERS SHOWN
SHOWN = {(65, 20): "#2ca02c", (66, 20): "#d62728", (67, 20): "#9467bd", (68, 20): "#1f77b4",
         (69, 20): "#ff7f0e", (70, 20): "#8c564b", (71, 20): "#e377c2", (65, 44): "#7f7f7f"}

gds, output, width, height, commit = sys.argv[1], sys.argv[2], int(sys.argv[3]), int(sys.argv[4]), sys.argv[5]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.max_hier()
for layer in view.each_layer():
    key = (layer.source_layer, layer.source_datatype)
    layer.visible = key in SHOWN
    if key in SHOWN:
        layer.fill_color = layer.frame_color = int(SHOWN[key][1:], 16)
        layer.dither_pattern = 5
view.zoom_fit()

# FOOTNOTE
# The drawing is named by the commit whose script drew it and the date of the GDS.
with tempfile.TemporaryDirectory() as folder:
    image = Path(folder) / "view.png"
    view.save_image(str(image), width, height)
    picture = plt.imread(image)
drawn = datetime.fromtimestamp(Path(gds).stat().st_mtime, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
figure = plt.figure(figsize=(width / 100, height / 100 + 0.3), dpi=100)
axis = figure.add_axes((0, 0.3 / (height / 100 + 0.3), 1, height / (height + 30)))
axis.imshow(picture)
axis.axis("off")
figure.text(0.01, 0.01, f"Drawn by make layout at commit {commit}, {drawn}", fontsize=6.5, color="0.35")
figure.savefig(output, dpi=100)
