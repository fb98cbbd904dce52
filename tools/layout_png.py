# Layout picture

import os
import pya

gds = os.environ["GDS"]
png = os.environ["PNG"]
width = int(os.environ.get("WIDTH", "1200"))

print(f"drawing {png} from {gds}")
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.environ["LYP"])
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()

# Keep the layout's proportions, with a small margin
box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
height = max(200, int(width * box.height() / box.width()))
view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
print(f"wrote {png}, {width} by {height} pixels, {os.path.getsize(png)} bytes")
