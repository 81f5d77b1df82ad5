# Picture of the routed seq: 6_final.gds in the platform's layer colours.
#   klayout -zz -rd gds=6_final.gds -rd lyp=sg13g2.lyp -rd png=out.png -r flow/png.py
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, 600, 600)
