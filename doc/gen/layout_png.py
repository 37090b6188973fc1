# Draws doc/layout.png from the core's GDS (build/layout/wurx_core.gds) with the kit's KLayout
# layer colours. Run by `make doc/layout.png`:  klayout -b -r doc/gen/layout_png.py -rd gds=... -rd png=... -rd lyp=...
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
# only what shows the floorplan: wells, diffusion, poly, metals and the MIM layer
keep = {"64/20", "65/20", "66/20", "67/20", "68/20", "69/20", "70/20", "71/20", "72/20", "89/44", "122/16"}
it = view.begin_layers()
while not it.at_end():
    lp = it.current()
    lp.visible = lp.source.split("@")[0] in keep
    it.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 800, 600)
