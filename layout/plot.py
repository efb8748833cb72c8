# Picture of a layout for the documents
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1200
height = int(sys.argv[4]) if len(sys.argv) > 4 else 900

# draw every layer with the kit's colours, the whole hierarchy, on white
view = lay.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props("/opt/pdk/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.set_config("background-color", "#ffffff")
view.max_hier()
view.zoom_fit()
view.save_image(png, width, height)
print(f"plot: {png} from {gds}")
