# divtap core layout picture
import pya

GDS = globals().get("gds", "build/gds/divtap_core.gds")
PNG = globals().get("png", "doc/plots/core_layout.png")
WIDTH = int(globals().get("width", 900))

view = pya.LayoutView()
view.load_layout(GDS, "sg13g2")
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
bbox = view.box()
height = int(WIDTH * bbox.height() / bbox.width())
view.save_image(PNG, WIDTH, height)
print(f"plot_layout: wrote {PNG} ({WIDTH} x {height})")
