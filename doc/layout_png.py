# generates doc/afe_layout.png from build/gds/afe.gds
import pya

view = pya.LayoutView()
view.load_layout("build/gds/afe.gds", 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image("doc/afe_layout.png", 1100, 480)
