# divtap layout picture
import pya

GDS = globals().get("gds", "build/gds/divtap_core.gds")
PNG = globals().get("png", "doc/plots/core_layout.png")
WIDTH = int(globals().get("width", 900))

view = pya.LayoutView()
view.load_layout(GDS, "sg13g2")
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
bbox = view.cellview(0).layout().top_cell().dbbox()
height = int(WIDTH * bbox.height() / bbox.width())
view.resize(WIDTH, height)
view.zoom_box(bbox.enlarged(2.0, 2.0))
view.save_image(PNG, WIDTH, height)
print(f"plot_layout: wrote {PNG} ({WIDTH} x {height})")
